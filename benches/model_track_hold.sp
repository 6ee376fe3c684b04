* kloslope model block run: charge sharing, sampling offset and leakage of X
.include ../cells/kloslope_comparator.spice
.include ../cells/kloslope_level_shift.spice

.param vdd=1.8 vddd=1.8 tc=5n edge=100p t0=1u vin_level=0 ramp_step=-0.25
.param tstep={t0+300n} tcharge={t0+3600n} icharge=10u
.csparam thold={t0+2*tc+100n} tbefore={t0+290n} tafter={t0+600n} tleak1={t0+1500n} tleak2={t0+3500n}
.csparam tcharge={tcharge} tcharged={tcharge+200n} qcharge={icharge*100n}

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VPD pd 0 0
VIN vin_src 0 {vin_level}
RVIN vin_src vin 500

* RAMP held at the reset level by a bench source, then stepped to give Cr
VRAMP ramp_src 0 pwl(0 0.45 {tstep} 0.45 {tstep+100n} {0.45+ramp_step})
RRAMP ramp_src ramp 100

* sampling, track off and plate A to ground, one count apart as in a frame
* Each line goes from a kit buffer on VDDD through a level shifter to VDDA, as in the macro.
VSA sample_src 0 pwl(0 {vddd} {t0} {vddd} {t0+edge} 0)
VTR track_src 0 pwl(0 {vddd} {t0+tc} {vddd} {t0+tc+edge} 0)
VHG hold_src 0 pwl(0 0 {t0+2*tc} 0 {t0+2*tc+edge} {vddd})
XBSA sample_src 0 0 vddd vddd sample_buf sky130_fd_sc_hd__buf_2
XBTR track_src 0 0 vddd vddd track_buf sky130_fd_sc_hd__buf_2
XBHG hold_src 0 0 vddd vddd hold_buf sky130_fd_sc_hd__buf_2
CSA sample_buf 0 20f
CTR track_buf 0 20f
CHG hold_buf 0 20f
XLSSA vdda vddd 0 sample_buf sample kloslope_level_shift
XLSTR vdda vddd 0 track_buf track kloslope_level_shift
XLSHG vdda vddd 0 hold_buf hold kloslope_level_shift
CSAA sample 0 10f
CTRA track 0 10f
CHGA hold 0 10f

* known charge into X, 1 pC, to give Ctotal
ICHG 0 x pulse(0 {icharge} {tcharge} 1n 1n 100n 1)

* blocks, with the comparator as the load of X and Y and its latch clock held low
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
XTH vdda 0 vin ramp vb x y track sample hold kloslope_track_hold
VLC latch_clk 0 0
XCMP vdda 0 x y latch_clk vbp_pre pd trip kloslope_comparator
CTRIP trip 0 5f

.tran 1n {t0+4000n} 0 2n
.save v(x) v(y) v(ramp) v(vin)

.control
set num_threads=1
set numdgt=10
run
let diff = v(x) - v(y)
meas tran diff_hold find diff at=$&thold
meas tran diff_before find diff at=$&tbefore
meas tran diff_after find diff at=$&tafter
meas tran ramp_before find v(ramp) at=$&tbefore
meas tran ramp_after find v(ramp) at=$&tafter
meas tran vin_held find v(vin) at=$&thold
meas tran diff_leak1 find diff at=$&tleak1
meas tran diff_leak2 find diff at=$&tleak2
meas tran diff_charged find diff at=$&tcharged
let leak_rate = (diff_leak2 - diff_leak1)/($&tleak2 - $&tleak1)
print diff_hold diff_before diff_after ramp_before ramp_after vin_held diff_leak2 diff_charged leak_rate
.endc
.end
