* kloslope macro bench: overrange frame, then three low-code inputs in consecutive frames
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc
VPD pd_src 0 0
RPD pd_src pd 50

* The inputs are 15.539 mV apart, 33.7 counts of the extracted ramp at tt, so at tt quantization alone moves
* a step figure by at most 0.72 LSB. The lowest input stays above code 0 at ss_cold, where the ramp is
* fastest, and the highest below code 128 at the high resistor corner, where it is slowest.
.param rsrc=500 vin_over=0.75 vin1=16.0m vin2=31.539m vin3=47.078m
.param tchange={600*tc}
.param tend={tf0+(3*frame_cycles+250)*tc}

* input: changes in the ramp of the frame before the one that samples it
VIN vin_src 0 pwl(0 {vin_over} {tf0+tchange} {vin_over} {tf0+tchange+1n} {vin1}
+ {tf0+frame_cycles*tc+tchange} {vin1} {tf0+frame_cycles*tc+tchange+1n} {vin2}
+ {tf0+2*frame_cycles*tc+tchange} {vin2} {tf0+2*frame_cycles*tc+tchange+1n} {vin3})
RVIN vin_src vin {rsrc}

* The predicted steps come from this ramp's own slope, fitted over the 1024 counts of frame 2.
* KLU is used for speed here, since the deck runs no .noise.
* A relative tolerance of 2e-3 saves about a tenth of the run and gave the same codes as 1e-3 at every
* corner. A charge tolerance of 1e-13 or more saved a fifth to a half but moved one code by one LSB.
.option klu reltol=2e-3
.tran 0.1n {tend} 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr) v(ready) v(xdut.xana.ramp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr) v(xdut.xana.ramp)
meas tran ready_time when v(ready)=0.9 rise=1
.endc
.end
