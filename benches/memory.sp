* kloslope memory bench: the same low input after an overrange frame, after a high code and after itself
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc
VPD pd_src 0 0
RPD pd_src pd 50

* Frames 0 to 4 convert vin_over, vin_low, vin_high, vin_low and vin_low. Frames 1, 3 and 4 must read
* the same code. rsrc is the datasheet's largest source impedance.
.param rsrc=1k vin_over=0.75 vin_low=16.0m vin_high=0.3
.param tchange={600*tc}
.param tend={tf0+(5*frame_cycles+250)*tc}
VIN vin_src 0 pwl(0 {vin_over} {tf0+tchange} {vin_over} {tf0+tchange+1n} {vin_low}
+ {tf0+frame_cycles*tc+tchange} {vin_low} {tf0+frame_cycles*tc+tchange+1n} {vin_high}
+ {tf0+2*frame_cycles*tc+tchange} {vin_high} {tf0+2*frame_cycles*tc+tchange+1n} {vin_low})
RVIN vin_src vin {rsrc}

* KLU is used for speed here, since the deck runs no .noise.
.option klu
.tran 0.1n {tend} 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata memory.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr)
.endc
.end
