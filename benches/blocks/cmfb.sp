cmfb block bench, hold of X and Y at vref over codes 0 and 31, with a step of common-mode current
.include ../../spice/gm_cell.spice
.include ../../spice/cmfb.spice
.include ../../spice/tune_dac.spice
.include ../../spice/buffer.spice
.include bias.spice

vsup vdd 0 {vdd}

* DRIVING STAGES
* The input and the far node of each loop come from vref through 200 Ohm a side.
edrive drive 0 vref 0 1
rinp drive inp 200
rinn drive inn 200
rfarxp drive farxp 200
rfarxn drive farxn 200
rfaryp drive faryp 200
rfaryn drive faryn 200

* NODE X
* gm1, gm2 and gq as in the core. gm2 takes its input from the stand-in for Y.
xgm1_1 inn inp xp xn vcpx vdd 0 gm_cell
xgm1_2 inn inp xp xn vcpx vdd 0 gm_cell
xgm1_3 inn inp xp xn vcpx vdd 0 gm_cell
xgm1_4 inn inp xp xn vcpx vdd 0 gm_cell
xgm2_1 faryp faryn xp xn vcpx vdd 0 gm_cell
xgm2_2 faryp faryn xp xn vcpx vdd 0 gm_cell
xgm2_3 faryp faryn xp xn vcpx vdd 0 gm_cell
xgq_1 xp xn xp xn vcpx vdd 0 gm_cell
xgq_2 xp xn xp xn vcpx vdd 0 gm_cell
xgq_3 xp xn xp xn vcpx vdd 0 gm_cell
xcxp xp 0 cap_cmim w=12.15u l=12.15u
xcxn xn 0 cap_cmim w=12.15u l=12.15u
xcmfbx xp xn irefx vref vref vcpx vdd 0 cmfb nsense=1 msense=2 nref=10.5 ntrack=4 kdiode=20 wint=27u ncint=3

* X's next stage is gm3, whose outputs are held at vref here.
xnextx_1 xn xp drive drive vdd vdd 0 gm_cell
xnextx_2 xn xp drive drive vdd vdd 0 gm_cell
xnextx_3 xn xp drive drive vdd vdd 0 gm_cell

* NODE Y
* gm3 and the feedforward rings as in the core, with their inputs from the stand-in for X.
xgm3_1 farxn farxp yp yn vcpy vdd 0 gm_cell
xgm3_2 farxn farxp yp yn vcpy vdd 0 gm_cell
xgm3_3 farxn farxp yp yn vcpy vdd 0 gm_cell
xcyp yp 0 cap_cmim w=10.65u l=10.65u
xcyn yn 0 cap_cmim w=10.65u l=10.65u
xffp vcpy farxp 0 0 sg13_lv_nmos w=3.04u l=0.3u ng=8 ad=0.5016p pd=4.16u as=1.0336p ps=11.52u
xffn vcpy farxn 0 0 sg13_lv_nmos w=3.04u l=0.3u ng=8 ad=0.5016p pd=4.16u as=1.0336p ps=11.52u
xcmfby yp yn irefy vref vref vcpy vdd 0 cmfb nsense=1 msense=2.0 nref=5.5 ntrack=4 kdiode=16 wint=12u ncint=2

* Y's next stages are gm2, held at vref here, and the buffer into the ADC.
xnexty_1 yp yn drive drive vdd vdd 0 gm_cell
xnexty_2 yp yn drive drive vdd vdd 0 gm_cell
xnexty_3 yp yn drive drive vdd vdd 0 gm_cell
xbuffer yp yn vbb ibuf outp outn vdd 0 buffer
cadcp outp 0 0.5p
cadcn outn 0 0.5p

* WIRE LOADS
xwxp xp 0 cparasitic c=6f
xwxn xn 0 cparasitic c=6f
xwyp yp 0 cparasitic c=10f
xwyn yn 0 cparasitic c=10f
xwvcpx vcpx 0 cparasitic c=8f
xwvcpy vcpy 0 cparasitic c=8f

* COMMON-MODE STEP
* 20 uA a side into each node at 50 ns, about what gm1 gives at code 12 for a driver common mode
* 15 mV away from vref.
.param istep=20u
istepxp 0 xp pwl(0 0 50n 0 51n {istep})
istepxn 0 xn pwl(0 0 50n 0 51n {istep})
istepyp 0 yp pwl(0 0 50n 0 51n {istep})
istepyn 0 yn pwl(0 0 50n 0 51n {istep})

* COMMON-MODE ERROR
berrorx errorx 0 v=abs((v(xp)+v(xn))/2-v(vref))
berrory errory 0 v=abs((v(yp)+v(yn))/2-v(vref))
rerrorx errorx 0 1meg
rerrory errory 0 1meg

.control
foreach code 0 31
  alterparam code=$code
  reset
  tran 200p 1.2u

  * Before the step, at the end and the largest excursion
  meas tran x_before find v(errorx) at=50n
  meas tran y_before find v(errory) at=50n
  meas tran x_after find v(errorx) at=1.2u
  meas tran y_after find v(errory) at=1.2u
  meas tran x_peak max v(errorx) from=50n to=1.2u
  meas tran y_peak max v(errory) from=50n to=1.2u
  let x_error_mv = x_before * 1e3
  let y_error_mv = y_before * 1e3
  let x_step_error_mv = x_after * 1e3
  let y_step_error_mv = y_after * 1e3
  let x_peak_mv = x_peak * 1e3
  let y_peak_mv = y_peak * 1e3
  print x_error_mv y_error_mv x_step_error_mv y_step_error_mv x_peak_mv y_peak_mv

  * Settling into 10 mV after the step
  * The time is the last moment outside 10 mV, which is the end of the run for a node that never
  * comes back and zero for one that never leaves.
  let x_settle_us = 0
  if x_after gt 10m
    let x_settle_us = (1.2u - 50n) / 1u
  else
    if x_peak gt 10m
      meas tran x_last when v(errorx)=10m cross=last
      let x_settle_us = (x_last - 50n) / 1u
    end
  end
  let y_settle_us = 0
  if y_after gt 10m
    let y_settle_us = (1.2u - 50n) / 1u
  else
    if y_peak gt 10m
      meas tran y_last when v(errory)=10m cross=last
      let y_settle_us = (y_last - 50n) / 1u
    end
  end
  print x_settle_us y_settle_us
  destroy
end
.endc
.end
