* kloslope power-down bench: analog supply current with PD high and the reference current off
.include ../cells/kloslope.spice
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8
.include macro_rig.inc

* converting until 3 us, then PD high and the bench reference current off
.param tpd=3u iref_off=3u
VPD pd_src 0 pwl(0 0 {tpd} 0 {tpd+edge} {vdd})
RPD pd_src pd 50
VIN vin_src 0 0.25
RVIN vin_src vin 500

* KLU is used for speed here, since the deck runs no .noise.
.option klu
.tran 0.1n {tpd+4u} 0 1n
.save i(vdda) v(ready)
.control
set num_threads=1
run
meas tran idd_avg avg i(vdda) from=6u to=7u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
