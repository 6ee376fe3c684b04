* kloslope power bench: analog supply power over one whole frame while converting an input above the span, so that the latch clock runs through every count
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc
* Frame 0 is measured. It opens from the held state, which matches the end of a frame, so it draws what
* every later frame draws.
.csparam tfirst={tf0} tsecond={tf0+frame_cycles*tc}
* The reference pin is read from ramp start to ramp start, a period that holds one whole reset, so the run
* goes on to the ramp start of frame 1.
.csparam tramp={tf0+cycle_ramp_start*tc} tnext={tf0+(frame_cycles+cycle_ramp_start)*tc}
VPD pd_src 0 0
RPD pd_src pd 50
VIN vin_src 0 0.75
RVIN vin_src vin 500

* KLU is used for speed here, since the deck runs no .noise.
.option klu
.tran 0.1n {tf0+(frame_cycles+cycle_ramp_start)*tc+10n} 0 1n
.save i(vdda) v(vdda) i(vref)
.control
set num_threads=1
run

* frame 0
let supply_power = -i(vdda)*v(vdda)
meas tran power_avg avg supply_power from=$&tfirst to=$&tsecond
let active_mw = power_avg*1e3
print active_mw

* reference pin: current drawn from VREF, its peak in the reset and its charge over one period
let vref_current = -i(vref)
meas tran vref_max max vref_current from=$&tramp to=$&tnext
meas tran vref_min min vref_current from=$&tramp to=$&tnext
meas tran vref_charge integ vref_current from=$&tramp to=$&tnext
let vref_peak = abs(vref_max)
if abs(vref_min) > vref_peak
  let vref_peak = abs(vref_min)
end
let vref_peak_ua = vref_peak*1e6
let vref_charge_pc = vref_charge*1e12
print vref_peak_ua vref_charge_pc
.endc
.end
