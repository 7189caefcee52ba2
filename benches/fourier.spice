* FOURIER PRODUCTS OF THE DIFFERENTIAL OUTPUT
* The products of the output with the first and third harmonics of fin. Integrated over whole periods,
* they give the harmonic amplitudes without a window. The hd3 bench and the model's HD3 record both
* include this file, so that the two measure the transistors alike. The including deck sets fin.
bout out 0 v=v(outp)-v(outn)
bs1 s1 0 v=v(out)*sin(2*pi*fin*time)
bc1 c1 0 v=v(out)*cos(2*pi*fin*time)
bs3 s3 0 v=v(out)*sin(6*pi*fin*time)
bc3 c3 0 v=v(out)*cos(6*pi*fin*time)
rs1 s1 0 1meg
rc1 c1 0 1meg
rs3 s3 0 1meg
rc3 c3 0 1meg
rout out 0 1meg
