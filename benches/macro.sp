* kloslope macro bench: overrange frame, then three low-code inputs in consecutive frames
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc
VPD pd_src 0 0
RPD pd_src pd 50

* The steps between the inputs are 32 1/3 and 64 2/3 counts of the typical ramp slope, so at tt quantization
* alone moves any of the three step figures by at most 2/3 LSB. The highest input stays below code 128 at
* the high resistor corner, where the ramp is slowest.
.param vin_over=0.75 vin1=13.1m vin2=28.639m vin3=44.178m
.param tchange={600*tc}
.param tend={tf0+(3*1111+1000)*tc}

* input: changes in the ramp of the frame before the one that samples it
VIN vin_src 0 pwl(0 {vin_over} {tf0+tchange} {vin_over} {tf0+tchange+1n} {vin1}
+ {tf0+1111*tc+tchange} {vin1} {tf0+1111*tc+tchange+1n} {vin2}
+ {tf0+2222*tc+tchange} {vin2} {tf0+2222*tc+tchange+1n} {vin3})
RVIN vin_src vin 500

* copy of the ramp bench's integrator for the slope, frame 0 from 1 us
VCTR copy_track 0 pulse({vdd} 0 {1u+33*tc} {edge} {edge} {(1105-33)*tc-edge} {1111*tc})
VCSA copy_sample 0 pulse({vdd} 0 {1u+32*tc} {edge} {edge} {(1104-32)*tc-edge} {1111*tc})
VCHG copy_hold 0 pulse(0 {vdd} {1u+34*tc} {edge} {edge} {(1104-34)*tc-edge} {1111*tc})
VCBS copy_boost 0 pulse({vdd} 0 {1u+50*tc} {edge} {edge} {(1104-50)*tc-edge} {1111*tc})
VCRS copy_reset 0 pulse({vdd} 0 {1u+64*tc} {edge} {edge} {(1104-64)*tc-edge} {1111*tc})
VCIN copy_vin 0 0
ICOPY refsup copy_iref 10u
RICOPY refsup copy_iref 10meg
* the comparator is left out of the copy: its input adds under 2% to the load on X and nothing to the slope
XCOPYB vdda 0 copy_iref pd copy_vbn_sink copy_vbn_casc copy_vbp_tail copy_vbp_casc copy_vbp_boost copy_vbn_boost copy_vbp_pre copy_vb kloslope_bias
XCOPYI vdda 0 vref copy_ramp copy_ramp 0 copy_reset copy_boost copy_vbn_sink copy_vbn_casc copy_vbp_tail copy_vbp_casc copy_vbp_boost copy_vbn_boost kloslope_integrator
XCOPYT vdda 0 copy_vin copy_ramp copy_vb copy_x copy_y copy_track copy_sample copy_hold kloslope_track_hold

.tran 0.1n {tend} 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr) v(ready) v(copy_ramp) v(xdut.xana.ramp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr) v(copy_ramp)
meas tran ready_time when v(ready)=0.9 rise=1
.endc
.end
