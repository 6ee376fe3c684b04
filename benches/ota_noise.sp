* kloslope OTA noise bench, run with --schematic for its device probes
.include ../cells/kloslope_comparator.spice
.include ../cells/kloslope_integrator.spice

* read the white noise at 100 kHz, far below both loop crossovers
.param vdd=1.8 fnoise=100k
.csparam fnoise={fnoise}

* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VREF vref_src 0 dc 0.45 ac 0
RVREF vref_src vref 50 noisy=0
VPD pd 0 0

* bias and integrator, loop opened between OUT and RAMP
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
.include integrator_loop.inc

* real load as while ramping
VTR track 0 0
VSA sample 0 0
VHG hold 0 {vdd}
VIN vin 0 0
VLC latch_clk 0 0
XTH vdda 0 vin ramp vb x y track sample hold kloslope_track_hold
XCMP vdda 0 x y latch_clk vbp_pre pd trip kloslope_comparator
CTRIP trip 0 5f

* open-loop copy at mid-ramp, fed back at DC through a choke and 0.35 V, held at AC by a large capacitor
VOLP ol_inp 0 dc 0.45 ac 1
VOLB ol_boost 0 0
XOL vdda 0 ol_inp ol_inn ol_out vbp_tail vbp_casc vbn_sink vbn_casc vbp_boost vbn_boost ol_boost kloslope_ota
VOLS ol_out ol_shift dc 0.35
LOL ol_shift ol_inn 1g
COL ol_inn 0 1

* absolute temperature for the textbook expression
BKELVIN kelvin 0 V=temper+273.15
RKELVIN kelvin 0 1meg noisy=0

.control
set num_threads=1

* OTA devices by group: side A carries the output
set pair_side = ( xma1 xma2 xma3 xma4 xma5 xma6 xma7 )
set pair = ( xma1 xma2 xma3 xma4 xma5 xma6 xma7 xmb1 xmb2 xmb3 xmb4 xmb5 xmb6 xmb7 )
set sink_side = ( xmsa1 xmsa2 xmsa3 xmsa4 )
set sink_nodes = ( sa1 sa2 sa3 sa4 )
set boost_side = ( xmxa1 )
set boost_nodes = ( xa1 )
set sinks = ( xmsa1 xmsa2 xmsa3 xmsa4 xmsb1 xmsb2 xmsb3 xmsb4 xmxa1 xmxb1 )
set resistors = ( xrsa1 xrsa2 xrsa3 xrsa4 xrsb1 xrsb2 xrsb3 xrsb4 xrxa1 xrxb1 )
set loads = ( xmla xmlb )
set other_nfets = ( xmwa xmwb xmca xmcb xmi1 )
set other_pfets = ( xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xmpa xmpb xmi2 xmv )

foreach in_reset 1 0

  * set the state
  if $in_reset
    set state = reset
    alterparam reset_on=1
    alterparam boost_on=1
    alterparam choke_r=1e12
    alterparam ramp_level=0.45
    alterparam rlow_level=0
  else
    set state = ramp
    alterparam reset_on=0
    alterparam boost_on=0
    alterparam choke_r=1
    alterparam ramp_level=0.8
    alterparam rlow_level=0.45
  end
  reset

  * transconductances of side A, each sink unit with its degeneration resistor
  op
  let kelvin = v(kelvin)
  let gm1 = 0
  foreach unit $pair_side
    let gm1 = gm1 + @m.xint.xota.{$unit}.msky130_fd_pr__pfet_01v8[gm]
  end
  let gm_sink = 0
  let index = 0
  foreach unit $sink_side
    set node = $sink_nodes[$&index]
    let gm = @m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8[gm]
    let gmbs = @m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8[gmbs]
    let degeneration = v(xint.xota.{$node})/@m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8[id]
    let gm_sink = gm_sink + gm/(1 + (gm + gmbs)*degeneration)
    let index = index + 1
  end
  if $in_reset
    let index = 0
    foreach unit $boost_side
      set node = $boost_nodes[$&index]
      let gm = @m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8[gm]
      let gmbs = @m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8[gmbs]
      let degeneration = (v(xint.xota.{$node}) - v(xint.xota.boosta))/@m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8[id]
      let gm_sink = gm_sink + gm/(1 + (gm + gmbs)*degeneration)
      let index = index + 1
    end
  end
  let gm_load = @m.xint.xota.xmla.msky130_fd_pr__pfet_01v8[gm]
  let value = kelvin
  set kelvin = "$&value"
  let value = gm1
  set gm1 = "$&value"
  let value = gm_sink/gm1
  set sink_ratio = "$&value"
  set {$state}_gm_sink_ratio = "$&value"
  let value = gm_load/gm1
  set load_ratio = "$&value"
  set {$state}_gm_load_ratio = "$&value"

  * white noise power of each group at the output, flicker taken out
  noise v(ramp) vref lin 1 $&fnoise $&fnoise 1
  let pair_white = 0
  foreach unit $pair
    let pair_white = pair_white + onoise.m.xint.xota.{$unit}.msky130_fd_pr__pfet_01v8^2 - onoise.m.xint.xota.{$unit}.msky130_fd_pr__pfet_01v8.1overf^2
  end
  let sink_white = 0
  foreach unit $sinks
    let sink_white = sink_white + onoise.m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8^2 - onoise.m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8.1overf^2
  end
  foreach unit $resistors
    let sink_white = sink_white + onoise_r.xint.xota.{$unit}.rbody_thermal^2 + onoise_r.xint.xota.{$unit}.rhead_thermal^2
  end
  let load_white = 0
  foreach unit $loads
    let load_white = load_white + onoise.m.xint.xota.{$unit}.msky130_fd_pr__pfet_01v8^2 - onoise.m.xint.xota.{$unit}.msky130_fd_pr__pfet_01v8.1overf^2
  end
  let other_white = 0
  foreach unit $other_nfets
    let other_white = other_white + onoise.m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8^2 - onoise.m.xint.xota.{$unit}.msky130_fd_pr__nfet_01v8.1overf^2
  end
  foreach unit $other_pfets
    let other_white = other_white + onoise.m.xint.xota.{$unit}.msky130_fd_pr__pfet_01v8^2 - onoise.m.xint.xota.{$unit}.msky130_fd_pr__pfet_01v8.1overf^2
  end
  let ota_white = pair_white + sink_white + load_white + other_white

  * refer to the input, against 8kT gamma (1 + gm_sink/gm1 + gm_load/gm1)/gm1 with gamma = 2/3
  let gain = onoise_spectrum/inoise_spectrum
  let input_nv = sqrt(ota_white)/gain*1e9
  let textbook_nv = sqrt(8*1.380649e-23*$kelvin*(2/3)*(1 + $sink_ratio + $load_ratio)/$gm1)*1e9
  let value = ota_white/pair_white
  set {$state}_noise_factor = "$&value"
  let value = sink_white/ota_white
  set {$state}_sink_share = "$&value"
  let value = load_white/ota_white
  set {$state}_load_share = "$&value"
  let value = input_nv
  set {$state}_input_nv = "$&value"
  let value = input_nv/textbook_nv
  set {$state}_textbook_ratio = "$&value"
end

* open-loop gain at mid-ramp, the loop left in the ramp state
ac lin 1 1 1
let value = db(v(ol_out)/v(ol_inp))
set ramp_open_loop_gain_db = "$&value"

* results
* In reset the assist switch carries VREF straight to RAMP, so the noise is referred to the input only while ramping.
echo reset_gm_sink_ratio = $reset_gm_sink_ratio
echo reset_gm_load_ratio = $reset_gm_load_ratio
echo reset_noise_factor = $reset_noise_factor
echo reset_sink_share = $reset_sink_share
echo reset_load_share = $reset_load_share
echo ramp_gm_sink_ratio = $ramp_gm_sink_ratio
echo ramp_gm_load_ratio = $ramp_gm_load_ratio
echo ramp_noise_factor = $ramp_noise_factor
echo ramp_sink_share = $ramp_sink_share
echo ramp_load_share = $ramp_load_share
echo ramp_input_nv = $ramp_input_nv
echo ramp_textbook_ratio = $ramp_textbook_ratio
echo ramp_open_loop_gain_db = $ramp_open_loop_gain_db
.endc
.end
