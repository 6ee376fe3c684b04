* kloslope tracking bench: plate A at the sampling edge after a step from no input to a full one
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice
.include ../cells/kloslope_bias.spice
.include ../cells/kloslope_track_hold.spice
.include ../cells/kloslope_preamp.spice
.include ../cells/kloslope_latch.spice
.include frame.inc

.param vdd=1.8 tc=5n t0=1u per={frame_cycles*tc} edge=100p rsrc=1k vin_full=0.5
.param tstep={t0+(frame_cycles+600)*tc}
.param tsample={t0+(2*frame_cycles+cycle_sample_off)*tc-0.3n}
.param tfirst={t0+(frame_cycles+cycle_count_start)*tc} tlast={t0+(frame_cycles+cycle_count_start+1023)*tc}
.csparam tsample={tsample} tfirst={tfirst} tlast={tlast} vin_full={vin_full}

* SAMPLE rises after count 20, as one cycle after the decision of an input near zero
.param sample_rise={cycle_count_start+21}
.include frame_rig.inc

* input: no input in frames 0 and 1, the full input from the ramp of frame 1 on
VIN vin_src 0 pwl(0 0 {tstep} 0 {tstep+1n} {vin_full})
RVIN vin_src vin {rsrc}

* KLU is used for speed here, since the deck runs no .noise.
.option klu
.tran 1n {tsample+2n} 0 1n
.save v(xdut.ramp) v(xdut.xth.plate)

.control
set num_threads=1
run

* plate A against the input when SAMPLE falls, in LSB of this run's ramp
meas tran ramp_first find v(xdut.ramp) at=$&tfirst
meas tran ramp_last find v(xdut.ramp) at=$&tlast
meas tran plate find v(xdut.xth.plate) at=$&tsample
let lsb_uv = (ramp_last - ramp_first)/1023*1e6
let tracking_error_uv = (plate - vin_full)*1e6
let tracking_error_lsb = tracking_error_uv/lsb_uv
print lsb_uv tracking_error_uv tracking_error_lsb
.endc
.end
