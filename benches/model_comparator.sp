* kloslope model block run: comparator offset, gain and delay against a ramp at X
.include ../cells/kloslope_comparator.spice

.param vdd=1.8 rate=4.4e4 span=4m vdiff=0 tcross=1u
.csparam tcross={tcross} rate={rate}

* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VPD pd 0 0

* inputs about VB: INN on VB, INP on VB plus a DC offset and a ramp through zero at tcross
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
EINN inn_src 0 vb 0 1
RINN inn_src inn 200
EINP inp_dc 0 vb 0 1
VRMP inp_ramp inp_dc pwl(0 {-span} {tcross-span/rate} {-span} {tcross+span/rate} {span})
VDIF inp_src inp_ramp {vdiff}
RINP inp_src inp 200
CINP inp 0 17p
CINN inn 0 17p

* comparator with its latch clock held low, so the preamp output is read before any decision
* A run with the latch clocked at 200 MHz gave the same delay within 0.5 ns at tt.
VLC latch_clk 0 0
XCMP vdda 0 inp inn latch_clk vbp_pre pd trip kloslope_comparator
CTRIP trip 0 5f

.control
set num_threads=1
set numdgt=10

* offset and gain from a DC sweep with the ramp source at its low end held off
alterparam span=0
reset
dc vdif -2m 2m 20u
let out = v(xcmp.prep) - v(xcmp.pren)
meas dc offset_v when out=0 cross=1
meas dc out_low find out at=-1m
meas dc out_high find out at=1m
let gain = (out_high - out_low)/2m
print offset_v gain
set offset = "$&offset_v"

* delay from the input's crossing of the offset to the output's zero crossing, at three rates
* Control variables carry values across the runs, because each run opens a new plot.
alterparam span=4m
set base_rate = "$&rate"
foreach scale 0.5 1 2
  let new_rate = $base_rate*$scale
  set new_rate = "$&new_rate"
  alterparam rate = $new_rate
  reset
  let tstop = $&tcross + 4m/$new_rate + 200n
  tran 0.5n $&tstop 0 2n
  let out = v(xcmp.prep) - v(xcmp.pren)
  meas tran t_out when out=0 cross=1
  let delay = t_out - ($&tcross + $offset/$new_rate)
  let overdrive = delay*$new_rate
  let ramp_rate = $new_rate
  print ramp_rate delay overdrive
end

.endc
.end
