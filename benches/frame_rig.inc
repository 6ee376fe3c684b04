* ramp bench stimulus and analog top
* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VREF vref_src 0 0.45
RVREF vref_src vref 50
VPD pd 0 0

* frame controls from bench drivers with real edges, through kit buffers as in the macro
* The deck includes frame.inc first and sets sample_rise, the cycle at which SAMPLE rises. In the macro it
* rises one cycle after the decision, or at cycle_sample_on if no decision came, and the latch is not clocked here.
VDDD vddd 0 {vddd}
VTR track_src 0 pulse({vddd} 0 {t0+cycle_track_off*tc} {edge} {edge} {(cycle_track_on-cycle_track_off)*tc-edge} {per})
VSA sample_src 0 pulse({vddd} 0 {t0+cycle_sample_off*tc} {edge} {edge} {(sample_rise-cycle_sample_off)*tc-edge} {per})
VHG hold_src 0 pulse(0 {vddd} {t0+cycle_hold_on*tc} {edge} {edge} {(cycle_hold_off-cycle_hold_on)*tc-edge} {per})
VBS boost_src 0 pulse({vddd} 0 {t0+cycle_boost_off*tc} {edge} {edge} {(cycle_ramp_end-cycle_boost_off)*tc-edge} {per})
VRS reset_src 0 pulse({vddd} 0 {t0+cycle_ramp_start*tc} {edge} {edge} {(cycle_ramp_end-cycle_ramp_start)*tc-edge} {per})
XBTR track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_2
XBSA sample_src 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
XBHG hold_src 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
XBBS boost_src 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
XBRS reset_src 0 0 vddd vddd reset sky130_fd_sc_hd__buf_2
CTR track 0 20f
CSA sample 0 20f
CHG hold 0 20f
CBS boost 0 20f
CRS reset 0 20f
VLC latch_clk 0 0

* device under test
XDUT vdda vddd 0 vin vref iref pd track sample hold reset boost latch_clk trip kloslope_analog
CTRIP trip 0 5f
