* kloslope OTA margins bench, run with --schematic for its device probes
.include ../cells/kloslope_analog.spice
.include ../cells/kloslope_comparator.spice

.include frame.inc

.param vdd=1.8 tc=5n t0=1u per={frame_cycles*tc} edge=100p vin_low=0 vin_high=0.65

* third frame: sampling edge, reset release (RAMP at its lowest with BOOST off) and last count
.param tsample={t0+(2222+30)*tc} tstart={t0+(2222+56)*tc} ttop={t0+(2222+1103)*tc}
.csparam tsample={tsample} tstart={tstart} ttop={ttop}

* SAMPLE at the frame's end, as after an overrange frame
.param sample_rise={cycle_sample_on}
.include frame_rig.inc

* input: steps from vin_low to vin_high during the ramp of frame 1
VIN vin_src 0 pwl(0 {vin_low} {t0+(frame_cycles+1000)*tc} {vin_low} {t0+(frame_cycles+1000)*tc+1n} {vin_high})
RVIN vin_src vin 500

.tran 1n {ttop+20n} 0 1n
.save v(xdut.ramp) v(xdut.xint.xota.folda)
+ @m.xdut.xint.xota.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmt7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint.xota.xmt7.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmsa1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xint.xota.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmsb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xint.xota.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmxa1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xint.xota.xmxa1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmxb1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xint.xota.xmxb1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmca.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xint.xota.xmca.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmcb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xint.xota.xmcb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmla.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint.xota.xmla.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmlb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint.xota.xmlb.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmpa.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint.xota.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xint.xota.xmpb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xint.xota.xmpb.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
run

* margins in mV, drain-source voltage beyond vdsat, either device type
let tail = (abs(@m.xdut.xint.xota.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let boost_tail = (abs(@m.xdut.xint.xota.xmt7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmt7.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sink_a = (abs(@m.xdut.xint.xota.xmsa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sink_b = (abs(@m.xdut.xint.xota.xmsb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let boost_sink_a = (abs(@m.xdut.xint.xota.xmxa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmxa1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let boost_sink_b = (abs(@m.xdut.xint.xota.xmxb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmxb1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let ncasc_a = (abs(@m.xdut.xint.xota.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmca.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let ncasc_b = (abs(@m.xdut.xint.xota.xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmcb.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let load_a = (abs(@m.xdut.xint.xota.xmla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmla.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let load_b = (abs(@m.xdut.xint.xota.xmlb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmlb.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let pcasc_a = (abs(@m.xdut.xint.xota.xmpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmpa.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let pcasc_b = (abs(@m.xdut.xint.xota.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xint.xota.xmpb.msky130_fd_pr__pfet_01v8[vdsat]))*1e3

* sampling edge with BOOST on, then the ramp start and top
foreach device tail sink_a sink_b ncasc_a ncasc_b load_a load_b pcasc_a pcasc_b
  meas tran {$device}_margin_sample_mv find {$device} at=$&tsample
  meas tran {$device}_margin_start_mv find {$device} at=$&tstart
  meas tran {$device}_margin_top_mv find {$device} at=$&ttop
end

* the boost tail and boost sinks conduct only at the sampling edge
foreach device boost_tail boost_sink_a boost_sink_b
  meas tran {$device}_margin_sample_mv find {$device} at=$&tsample
end

* worst margin of both states
compose margins values $&tail_margin_sample_mv $&tail_margin_start_mv $&tail_margin_top_mv $&sink_a_margin_sample_mv $&sink_a_margin_start_mv $&sink_a_margin_top_mv $&sink_b_margin_sample_mv $&sink_b_margin_start_mv $&sink_b_margin_top_mv $&ncasc_a_margin_sample_mv $&ncasc_a_margin_start_mv $&ncasc_a_margin_top_mv $&ncasc_b_margin_sample_mv $&ncasc_b_margin_start_mv $&ncasc_b_margin_top_mv $&load_a_margin_sample_mv $&load_a_margin_start_mv $&load_a_margin_top_mv $&load_b_margin_sample_mv $&load_b_margin_start_mv $&load_b_margin_top_mv $&pcasc_a_margin_sample_mv $&pcasc_a_margin_start_mv $&pcasc_a_margin_top_mv $&pcasc_b_margin_sample_mv $&pcasc_b_margin_start_mv $&pcasc_b_margin_top_mv $&boost_tail_margin_sample_mv $&boost_sink_a_margin_sample_mv $&boost_sink_b_margin_sample_mv
let worst_margin_mv = vecmin(margins)
print worst_margin_mv

* ramp and folding node at the three instants
meas tran ramp_sample find v(xdut.ramp) at=$&tsample
meas tran ramp_start find v(xdut.ramp) at=$&tstart
meas tran ramp_top find v(xdut.ramp) at=$&ttop
meas tran fold_sample find v(xdut.xint.xota.folda) at=$&tsample
meas tran fold_start find v(xdut.xint.xota.folda) at=$&tstart
.endc
.end
