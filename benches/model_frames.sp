* kloslope model block run: the ramp and the charge on X over four frames with inputs across the span
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.include frame.inc

.param vdd=1.8 tc=5n t0=1u per={frame_cycles*tc} edge=100p vin1=30m vin2=150m vin3=300m
.param tchange={600*tc}

* SAMPLE at the frame's end, as after an overrange frame
.param sample_rise={cycle_sample_on}
.include frame_rig.inc

* input: frames 0 and 1 sample vin1, frame 2 vin2 and frame 3 vin3, each changed in the ramp before
VIN vin_src 0 pwl(0 {vin1} {t0+frame_cycles*tc+tchange} {vin1} {t0+frame_cycles*tc+tchange+1n} {vin2}
+ {t0+2222*tc+tchange} {vin2} {t0+2222*tc+tchange+1n} {vin3})
RVIN vin_src vin 500

.tran 1n {t0+(3*frame_cycles+cycle_ramp_end)*tc} 0 1n
.save v(xdut.ramp) v(xdut.x) v(xdut.y)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata frames.txt v(xdut.ramp) v(xdut.x) v(xdut.y)
.endc
.end
