Unknown parameter in an expression
xm d g 0 0 sg13_lv_nmos w={wfinger*2} l=0.5u
.end
