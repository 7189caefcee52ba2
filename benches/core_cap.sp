Integrating-node capacitance of lpf_core at 250 MHz
.include ../spice/gm_cell.spice
.include ../spice/lpf_core.spice

* BIAS
* Operating values of the filter at tt and code 7, from a transient of lpf_top in its fixture
* (vcm 0.539 V, X 0.544 V, Y 0.543 V, vcpx 0.638 V, vcpy 0.629 V). Every node is held at vcm by
* its own source, so no loop acts and each node's admittance is its own. C = Im(I) / (2 pi f),
* with the other three nodes at AC ground.
.param vcm=0.54
.param vcpx=0.64
.param vcpy=0.63

vsup vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vbiasx vcpx 0 {vcpx}
vbiasy vcpy 0 {vcpy}
vxp xp 0 dc {vcm} ac 0
vxn xn 0 dc {vcm} ac 0
vyp yp 0 dc {vcm} ac 0
vyn yn 0 dc {vcm} ac 0
xdut inp inn xp xn yp yn vcpx vcpy vdd 0 lpf_core

.control
* ngspice returns a single point for "ac lin 2", so three are run and the middle one (250 MHz) is used.
foreach node xp xn yp yn
  alter @vxp[acmag] = 0
  alter @vxn[acmag] = 0
  alter @vyp[acmag] = 0
  alter @vyn[acmag] = 0
  alter v$node acmag = 1
  ac lin 3 150meg 350meg
  let cap = imag(-i(v$node)[1]) / (2 * pi * real(frequency[1])) * 1e15
  set c$node = "$&cap"
  destroy
end

let cxp_ff = $cxp
let cxn_ff = $cxn
let cyp_ff = $cyp
let cyn_ff = $cyn
print cxp_ff cxn_ff cyp_ff cyn_ff

* Both sides under one name, so that the row judges each
let cx_ff = $cxp
print cx_ff
let cx_ff = $cxn
print cx_ff
let cy_ff = $cyp
print cy_ff
let cy_ff = $cyn
print cy_ff
.endc
.end
