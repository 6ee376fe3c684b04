* kloslope preamp margins at the decision point

.param vdd=1.8

* supplies and bias
VDDA vdda 0 {vdd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VPD pd 0 0
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias

* preamp with both inputs on VB, latch idle
VLC latch_clk 0 0
XPRE vdda 0 vb vb prep pren vbp_pre pd kloslope_preamp
XLATCH vdda 0 prep pren latch_clk trip kloslope_latch
CTRIP trip 0 5f

.control
set num_threads=1
op

* vds beyond vdsat of every preamp device, in mV
let preamp_bias_feed_margin_mv = (abs(@m.xpre.xbu.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xbu.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let preamp_bias_diode_margin_mv = (abs(@m.xpre.xbd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xbd.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let preamp_tail_feed_margin_mv = (abs(@m.xpre.xtn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xtn.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let preamp_tail_diode_margin_mv = (abs(@m.xpre.xtd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xtd.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let preamp_tail1_margin_mv = (abs(@m.xpre.xt1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xt1a.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let preamp_pair1p_margin_mv = (abs(@m.xpre.xp1p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xp1p.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let preamp_pair1n_margin_mv = (abs(@m.xpre.xp1n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xp1n.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let preamp_load1p_margin_mv = (abs(@m.xpre.xl1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xl1p.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let preamp_load1n_margin_mv = (abs(@m.xpre.xl1n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xl1n.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let preamp_tail2_margin_mv = (abs(@m.xpre.xt2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xt2a.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let preamp_pair2p_margin_mv = (abs(@m.xpre.xn2p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xn2p.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let preamp_pair2n_margin_mv = (abs(@m.xpre.xn2n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xn2n.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
print preamp_bias_feed_margin_mv preamp_bias_diode_margin_mv preamp_tail_feed_margin_mv preamp_tail_diode_margin_mv
print preamp_tail1_margin_mv preamp_pair1p_margin_mv preamp_pair1n_margin_mv preamp_load1p_margin_mv preamp_load1n_margin_mv
print preamp_tail2_margin_mv preamp_pair2p_margin_mv preamp_pair2n_margin_mv

* worst margin
compose margins values $&preamp_bias_feed_margin_mv $&preamp_bias_diode_margin_mv $&preamp_tail_feed_margin_mv $&preamp_tail_diode_margin_mv $&preamp_tail1_margin_mv $&preamp_pair1p_margin_mv $&preamp_pair1n_margin_mv $&preamp_load1p_margin_mv $&preamp_load1n_margin_mv $&preamp_tail2_margin_mv $&preamp_pair2p_margin_mv $&preamp_pair2n_margin_mv
let worst_margin_mv = vecmin(margins)
print worst_margin_mv

* decision point and stage 1 common mode
let vb_mv = v(vb)*1e3
let preamp_stage1_cm_mv = (v(xpre.d1p) + v(xpre.d1n))/2*1e3
print vb_mv preamp_stage1_cm_mv
.endc
.end
