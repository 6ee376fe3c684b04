* kloslope ramp bench: integrator with its real load, three frames, full input step before the third
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice
* The integrator's own configuration lists no other block, so its run takes these from the deck.
.include ../cells/kloslope_bias.spice
.include ../cells/kloslope_track_hold.spice
.include ../cells/kloslope_preamp.spice
.include ../cells/kloslope_latch.spice
.include ../cells/kloslope_level_shift.spice

.include frame.inc
.param vdd=1.8 tc=5n t0=1u per={frame_cycles*tc} edge=100p vin_low=0 vin_high=0.65
.param tstart={t0+(2*frame_cycles+cycle_count_start)*tc} tprev={tstart-per}
.param ttop={tstart+1023*tc}
.csparam tstart={tstart} ttop={ttop} tprev={tprev}

* SAMPLE at the frame's end, as after an overrange frame
.param sample_rise={cycle_sample_on}
.include frame_rig.inc

* input: steps from vin_low to vin_high during the ramp of frame 1
VIN vin_src 0 pwl(0 {vin_low} {t0+(frame_cycles+1000)*tc} {vin_low} {t0+(frame_cycles+1000)*tc+1n} {vin_high})
RVIN vin_src vin 500

.tran 1n {ttop+20n} 0 1n
.save v(xdut.ramp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(xdut.ramp)

* start shift against the previous frame, which had no input
meas tran ramp_prev find v(xdut.ramp) at=$&tprev
meas tran ramp_start find v(xdut.ramp) at=$&tstart
meas tran ramp_top find v(xdut.ramp) at=$&ttop
let start_shift_mv = abs(ramp_start - ramp_prev)*1e3
print start_shift_mv

.endc
.end
