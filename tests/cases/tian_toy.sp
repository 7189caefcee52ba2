Single-pole loop with a loaded break point, for the loop-gain measurement
* T(s) = 10 rx / (rx + r1) / (1 + s (r1 || rx) c1) = 8.333 / (1 + s 0.8333 ns)
.param vinj=1 iinj=0
e1 m 0 x 0 -10
r1 m y 1k
c1 y 0 1p
rx x 0 5k
vprobe x y dc 0 ac {vinj}
iprobe 0 x dc 0 ac {iinj}
.control
ac dec 40 1meg 100g
wrdata toy_v.txt v(x) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1meg 100g
wrdata toy_i.txt v(x) i(vprobe)
.endc
.end
