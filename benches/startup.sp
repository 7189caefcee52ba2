250 MHz gm-C filter, common-mode settling after a supply ramp and from a latched start
.include ../spice/gm_cell.spice
.include ../spice/cmfb.spice
.include ../spice/tune_dac.spice
.include ../spice/buffer.spice
.include ../spice/lpf_core.spice
.include ../spice/lpf_top.spice
.include fixture.spice

* SUPPLY
* A 100 ns ramp, or a fast one for the latched start, where the supply is up before the release.
.param latched=0
.param tramp={latched > 0.5 ? 1n : 100n}
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* LATCHED START
* Until 50 ns, 100 Ohm switches hold X at vss and Y at vdd, then open in 1 ns.
vhold hold 0 pwl(0 {latched} 50n {latched} 51n 0)
bholdxp xdut.xp 0 i=v(hold)*v(xdut.xp)/100
bholdxn xdut.xn 0 i=v(hold)*v(xdut.xn)/100
bholdyp xdut.yp 0 i=v(hold)*(v(xdut.yp)-v(vdd))/100
bholdyn xdut.yn 0 i=v(hold)*(v(xdut.yn)-v(vdd))/100
rhold hold 0 1meg

* COMMON-MODE ERROR
* The largest distance of the two nodes' and the inputs' common modes from the internal reference. X and Y
* are held at vref, and the inputs reach it once the vcm servo has taken up the driver's offset.
berror error 0 v=max(max(abs((v(xdut.xp)+v(xdut.xn))/2-v(xdut.vref)), abs((v(xdut.yp)+v(xdut.yn))/2-v(xdut.vref))),
+ abs((v(inp)+v(inn))/2-v(xdut.vref)))
rerror error 0 1meg

.control
foreach code 0 31
  foreach start 0 1
    foreach load 0.5p 1p
      * Every start has the driving stage 20 mV above the pin, which the servo must take up. The pin is
      * loaded with 0.5 pF and with 1 pF, the most that it allows.
      alterparam bias_follows_supply=1
      alterparam cm_offset=0.02
      alterparam drive_cm_load=$load
      alterparam code=$code
      alterparam latched=$start
      reset
      * No tone runs here, so a 1 ns step limit gives the settling times of a 500 ps limit within 0.06 % (the
      * sixteen starts at ss_cold). A start that settles later than about 0.85 us after its clock starts
      * reads as failed.
      tran 1n 0.95u

      * The clock starts when vdd reaches 90 %, or at the release.
      meas tran vfinal find v(vdd) at=0.95u
      let v90 = 0.9 * vfinal
      meas tran t90 when v(vdd)=$&v90 rise=1
      let tstart = t90
      if $start gt 0
        let tstart = 51n
      end
      * vbb's current comes from a self-biased multiplier in tune_dac, whose start is timed on the ramp by its
      * PMOS gate. vbb itself follows more slowly, as it charges the buffer's coupling capacitors.
      if $start eq 0
        meas tran ptat_final find v(xdut.xdac.ptat_p) at=0.95u
        let ptat_error = abs(v(xdut.xdac.ptat_p) - ptat_final)
        meas tran ptat_last when ptat_error=10m cross=last
        let ptat_settle_us = (ptat_last - tstart) / 1u
        print ptat_settle_us
      end
      meas tran errend find v(error) at=0.95u
      meas tran tlast when v(error)=10m cross=last
      if errend lt 10m
        let settle_us = (tlast - tstart) / 1u
        print settle_us
      else
        echo "settle_us = failed (a common mode ends more than 10 mV from vref)"
      end
      destroy
    end
  end
end
.endc
.end
