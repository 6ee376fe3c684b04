* kloslope stability bench: integrator loop gain in reset and while ramping, Tian probe at the OTA output
.include ../cells/kloslope_comparator.spice

.param vdd=1.8

* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VREF vref_src 0 0.45
RVREF vref_src vref 50
VPD pd 0 0

* bias and integrator
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
.include integrator_loop.inc

* real load: track-and-hold as while ramping (X floating, plate A grounded) and the comparator on X
VTR track 0 0
VSA sample 0 0
VHG hold 0 {vdd}
VIN vin 0 0
VLC latch_clk 0 0
XTH vdda 0 vin ramp vb x y track sample hold kloslope_track_hold
XCMP vdda 0 x y latch_clk vbp_pre pd trip kloslope_comparator
CTRIP trip 0 5f

.ac dec 20 1k 1g
.control
set num_threads=1
define loopgain(v1, i1, v2) (v1 - v1*v1 - v2*i1)/(v1*v1 + v2*i1)

* reset after BOOST falls, unity feedback through the reset switch
* While BOOST is high the assist switch holds RAMP near VREF, and the loop gain stays near 1.
alterparam reset_on=1
alterparam boost_on=0
alterparam ramp_level=0.45
alterparam choke_r=1e12
alterparam inj_v=1
alterparam inj_i=0
reset
run
alterparam inj_v=0
alterparam inj_i=1
reset
run

* ramping, capacitive feedback at mid-ramp
alterparam reset_on=0
alterparam boost_on=0
alterparam ramp_level=0.8
alterparam rlow_level=0.45
alterparam choke_r=1
alterparam inj_v=1
alterparam inj_i=0
reset
run
alterparam inj_v=0
alterparam inj_i=1
reset
run

* loop gains and margins
let reset_loop = loopgain(ac1.v(ramp), -ac1.i(vprobe), ac2.v(ramp))
let ramp_loop = loopgain(ac3.v(ramp), -ac3.i(vprobe), ac4.v(ramp))
set wr_singlescale
set wr_vecnames
let reset_re = real(reset_loop)
let reset_im = imag(reset_loop)
let ramp_re = real(ramp_loop)
let ramp_im = imag(ramp_loop)
wrdata reset_loop.txt reset_re reset_im
wrdata ramp_loop.txt ramp_re ramp_im
.endc
.end
