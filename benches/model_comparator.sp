* kloslope model block run: comparator offset, gain, band, delay and latch delay against a ramp at X
.include ../cells/kloslope_comparator.spice
.include ../cells/kloslope_level_shift.spice

.param vdd=1.8 vddd=1.8 rate=4.4e4 span=4m vdiff=0 tcross=1u tc=5n edge=100p clock_on=0
.param tclock={tcross-100n}
.csparam tcross={tcross} rate={rate} logic_high={vddd} tclock={tclock}

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VPD pd 0 0

* inputs about VB: INN on VB, INP on VB plus a DC offset and a ramp through zero at tcross
* The 17 pF stand for Ctotal on X and Y, so the latch kicks back into the same load as in the macro.
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
EINN inn_src 0 vb 0 1
RINN inn_src inn 200
EINP inp_dc 0 vb 0 1
VRMP inp_ramp inp_dc pwl(0 {-span} {tcross-span/rate} {-span} {tcross+span/rate} {span})
VDIF inp_src inp_ramp dc {vdiff} ac 1
RINP inp_src inp 200
CINP inp 0 17p
CINN inn 0 17p

* latch clock as in the macro: controller line, kit buffer on VDDD, level shifter to VDDA
* clock_on=0 holds the latch in precharge, so the preamp output is read with no kickback.
VCK clock_src 0 pulse(0 {clock_on*vddd} {tclock} {edge} {edge} {tc/2-edge} {tc})
XBLC clock_src 0 0 vddd vddd clock_buf sky130_fd_sc_hd__buf_4
CCB clock_buf 0 20f $ estimate: clock line to the analog block, as in the macro
XLS vdda vddd 0 clock_buf latch_clk kloslope_level_shift
CLC latch_clk 0 10f $ estimate: shifter to the latch

* comparator, with TRIP into the kit buffer that feeds the controller
XCMP vdda 0 inp inn latch_clk vbp_pre pd trip kloslope_comparator
CTRIP trip 0 10f $ estimate: comparator to the buffer, as in the macro
XBTRIP trip 0 0 vddd vddd trip_buf sky130_fd_sc_hd__buf_2
CTB trip_buf 0 5f $ estimate: controller input

.control
set num_threads=1
set numdgt=10

* offset and gain from a DC sweep with the ramp source at its low end held off
alterparam span=0
reset
dc vdif -2m 2m 20u
let out = v(xcmp.prep) - v(xcmp.pren)
let offset_v = 1
meas dc offset_v when out=0 cross=1
meas dc out_low find out at=-1m
meas dc out_high find out at=1m
if abs(offset_v) >= 1
  echo "error: the preamp output does not cross zero in the offset sweep"
end
let gain = (out_high - out_low)/2m
print offset_v gain
set offset = "$&offset_v"

* preamp band about the offset, from the comparator's own inputs
alterparam vdiff = $offset
reset
ac dec 40 1k 1g
let band_gain = mag(v(xcmp.prep,xcmp.pren)/v(inp,inn))
let band_low = band_gain[0]
let band_norm = band_gain/band_low
let band_hz = -1
meas ac band_hz when band_norm=0.7071067812 fall=1
if band_hz <= 0
  echo "error: the preamp band was not found"
end
print band_low band_hz
alterparam vdiff = 0

* delay from the comparator's own input crossing of the offset to the preamp output's zero crossing,
* then the latch delay from the controller's clock line to TRIP at the controller, at three rates
* Control variables carry values across the runs, because each run opens a new plot. Every measure is
* cleared before it runs, because a failed one would keep its value from the pass before.
alterparam span=4m
set base_rate = "$&rate"
foreach scale 0.5 1 2
  let new_rate = $base_rate*$scale
  set new_rate = "$&new_rate"
  alterparam rate = $new_rate
  alterparam clock_on = 0
  alterparam tcross = 1u
  reset
  let tstop = $&tcross + 4m/$new_rate + 200n
  tran 0.5n $&tstop 0 2n
  let out = v(xcmp.prep) - v(xcmp.pren)
  let input = v(inp) - v(inn)
  let t_in = -1
  let t_out = -1
  meas tran t_in when input=$offset cross=1
  meas tran t_out when out=0 cross=1
  if t_in <= 0
    echo "error: the comparator input does not cross its offset at rate $new_rate"
  end
  if t_out <= 0
    echo "error: the preamp output does not cross zero at rate $new_rate"
  end
  let delay = t_out - t_in
  let overdrive = delay*$new_rate
  let ramp_rate = $new_rate
  print ramp_rate delay overdrive

  * latch pass, with the step capped at 40 ps across the clock edges
  * The operating point holds the ramp's low end, so the ramp starts sooner here to keep the capped run short.
  alterparam clock_on = 1
  alterparam tcross = 300n
  reset
  let tstop = $&tcross + 150n
  tran 0.5n $&tstop 0 40p
  let half = $&logic_high/2
  let t_trip = -1
  let t_edge = -1
  meas tran t_trip when v(trip_buf)=$&half rise=1 from=$&tclock
  meas tran t_edge when v(clock_src)=$&half rise=last to=$&t_trip
  if t_trip <= 0
    echo "error: TRIP does not rise at the controller at rate $new_rate"
  end
  if t_edge <= 0
    echo "error: no clock edge before TRIP at rate $new_rate"
  end
  let latch_delay = t_trip - t_edge
  print latch_delay
end

.endc
.end
