* kloslope wake-up bench: PD with the ramp at its top, then the first conversion against a settled one
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc

* PD from cycle 1100 of frame 1 for 3 us; the controller then waits 400 cycles before its frame 0
.param vin_dc=38.4m tpd={tf0+(frame_cycles+1100)*tc} tdown=3u
VPD pd_src 0 pwl(0 0 {tpd} 0 {tpd+edge} {vddd} {tpd+tdown} {vddd} {tpd+tdown+edge} 0)
RPD pd_src pd 50
VIN vin_src 0 {vin_dc}
RVIN vin_src vin 500

* KLU is used for speed here, since the deck runs no .noise.
.option klu
.tran 0.1n {tpd+tdown+(402+300)*tc} 0 1n
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr) v(ready) v(xdut.xana.ramp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wakeup.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(valid) v(ovr) v(xdut.xana.ramp)
.endc
.end
