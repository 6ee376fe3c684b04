* kloslope power-down bench: analog supply current with PD high, the reference current on and then off
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc

* converting until tpd, then PD high; the bench reference current goes off 3 us later
* Each case is read in two 1 us windows, whose agreement shows that the current has settled.
.param tpd=3u iref_off={tpd+3u}
.csparam on_early={tpd+1u} on_late={tpd+2u} on_end={tpd+3u}
.csparam off_early={tpd+4u} off_late={tpd+5u} off_end={tpd+6u}
.csparam vdda_half={vdd/2} vddd_half={vddd/2}
VPD pd_src 0 pwl(0 0 {tpd} 0 {tpd+edge} {vddd})
RPD pd_src pd 50
VIN vin_src 0 0.25
RVIN vin_src vin 500

* KLU is used for speed here, since the deck runs no .noise.
.option klu
.tran 0.1n {tpd+6u} 0 1n
.save i(vdda) i(vddd) i(vref) v(xdut.latch_clk) v(xdut.xana.latch_clk_vdda)
.control
set num_threads=1
run

* latch clock through its level shift while converting, from the line at VDDD to the latch's CLK pin
meas tran latch_clock_rise trig v(xdut.latch_clk) val=$&vddd_half rise=10 targ v(xdut.xana.latch_clk_vdda) val=$&vdda_half rise=10
meas tran latch_clock_fall trig v(xdut.latch_clk) val=$&vddd_half fall=10 targ v(xdut.xana.latch_clk_vdda) val=$&vdda_half fall=10
let latch_clock_rise_ps = latch_clock_rise*1e12
let latch_clock_fall_ps = latch_clock_fall*1e12
print latch_clock_rise_ps latch_clock_fall_ps

* reference current on
meas tran idd_on_early avg i(vdda) from=$&on_early to=$&on_late
meas tran idd_on_late avg i(vdda) from=$&on_late to=$&on_end
let idd_iref_on_early_ua = -idd_on_early*1e6
let idd_iref_on_ua = -idd_on_late*1e6
let settling_iref_on_pct = abs(idd_on_early - idd_on_late)/abs(idd_on_late)*100
print idd_iref_on_early_ua idd_iref_on_ua settling_iref_on_pct

* reference current off
meas tran idd_off_early avg i(vdda) from=$&off_early to=$&off_late
meas tran idd_off_late avg i(vdda) from=$&off_late to=$&off_end
let idd_early_ua = -idd_off_early*1e6
let idd_ua = -idd_off_late*1e6
let settling_pct = abs(idd_off_early - idd_off_late)/abs(idd_off_late)*100
print idd_early_ua idd_ua settling_pct
let worst_settling_pct = settling_iref_on_pct
if settling_pct > worst_settling_pct
  let worst_settling_pct = settling_pct
end
print worst_settling_pct

* controller supply and reference pin, reference current off
meas tran iddd_off avg i(vddd) from=$&off_late to=$&off_end
meas tran iref_pin_off avg i(vref) from=$&off_late to=$&off_end
let iddd_ua = -iddd_off*1e6
let vref_ua = -iref_pin_off*1e6
print iddd_ua vref_ua
.endc
.end
