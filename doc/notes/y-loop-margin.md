# Y loop margin at 46 degrees, and gain at ff_hot below -1 dB

In cmloop under signoff sim at tt on the circuit of e8862a4, the Y loop's phase margin was 46 deg (limit 45), and in the run on 407f401 the gain at 10 MHz was -1.08 dB at ff_hot. A weaker Y loop made its margin worse (34 to 37 deg with msense 1.5, in cmloop run by hand at tt), because the loop must hold the positive common-mode loop X to Y to X, whose gain falls only as X gets stiffer. The low gain came from Y sitting 6 to 9 mV above vcm at ff_hot, which raised gm2 against gm1. Y's integrator sat about 0.1 V below its reference copy's drain, and the copy's lambda made up the difference.

X's proportional path was made twice as strong (msense 0.6 to 1.2), which raised the Y margin to 53 deg in the same by-hand run. Y's reference count went from 8 to 7 and its msense from 1.95 to 1.7, which put its integrator at the copy's drain voltage. The run on cb182ed gives 53.8 deg worst, and -0.97 dB at ff_hot.
