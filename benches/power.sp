* kloslope power bench: analog supply power over one whole frame while converting an input above the span, so that the latch clock runs through every count
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc
* Frame 0 is measured. It opens from the held state, which matches the end of a frame, so it draws what
* every later frame draws, and the run stops a frame earlier.
.csparam tfirst={tf0} tsecond={tf0+1111*tc}
VPD pd_src 0 0
RPD pd_src pd 50
VIN vin_src 0 0.75
RVIN vin_src vin 500

* KLU is used for speed here, since the deck runs no .noise.
.option klu
.tran 0.1n {tf0+1111*tc+10n} 0 1n
.save i(vdda) v(vdda)
.control
set num_threads=1
run
* frame 0
let supply_power = -i(vdda)*v(vdda)
meas tran power_avg avg supply_power from=$&tfirst to=$&tsecond
let active_mw = power_avg*1e3
print active_mw
.endc
.end
