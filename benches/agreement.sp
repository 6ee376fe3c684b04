* kloslope agreement bench: one full frame, then three low-code inputs in consecutive frames
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc
VPD pd_src 0 0
RPD pd_src pd 50

* The same inputs as the macro bench. Frame 0 converts the first of them, so that the latch clock
* stops early, as it does in the frames that are compared.
.param rsrc=500 vin1=16.0m vin2=31.539m vin3=47.078m
.param tchange={600*tc}
.param tend={tf0+(3*1111+250)*tc}

* input: changes in the ramp of the frame before the one that samples it
VIN vin_src 0 pwl(0 {vin1} {tf0+1111*tc+tchange} {vin1} {tf0+1111*tc+tchange+1n} {vin2}
+ {tf0+2222*tc+tchange} {vin2} {tf0+2222*tc+tchange+1n} {vin3})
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
wrdata agreement.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr)
.endc
.end
