* kloslope model block run: bias settling after power-down release
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.param vdd=1.8 vddd=1.8 edge=100p trelease=1u
.csparam trelease={trelease}

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VREF vref_src 0 0.45
RVREF vref_src vref 50
VIN vin_src 0 0
RVIN vin_src vin 500

* power-down released at trelease, with the controls in the held state throughout
VPD pd_src 0 pwl(0 {vddd} {trelease} {vddd} {trelease+edge} 0)
XBPD pd_src 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
VHELD held 0 {vddd}
VLOW low 0 0
VLC latch_clk 0 0

* device under test
XDUT vdda vddd 0 vin vref iref pd held held low held held latch_clk trip kloslope_analog
CTRIP trip 0 5f

.tran 2n {trelease+3u} 0 5n
.save v(xdut.ramp) v(xdut.xcmp.prep) v(xdut.xcmp.pren)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let out = v(xdut.xcmp.prep) - v(xdut.xcmp.pren)
wrdata settling.txt v(xdut.ramp) out
.endc
.end
