* kloslope_analog: bias, ramp, track-and-hold and comparator
.subckt kloslope_analog VDDA VDDD VSS VIN VREF IREF PD TRACK SAMPLE HOLD_GND RAMP_RST BOOST LATCH_CLK TRIP

* control lines from VDDD to VDDA
* A line at VDDD would leave the PMOS of a gate on VDDA partly on when VDDD is the lower supply.
XLPD VDDA VDDD VSS PD pd_vdda kloslope_level_shift
XLTR VDDA VDDD VSS TRACK track_vdda kloslope_level_shift
XLSA VDDA VDDD VSS SAMPLE sample_vdda kloslope_level_shift
XLHG VDDA VDDD VSS HOLD_GND hold_gnd_vdda kloslope_level_shift
XLRS VDDA VDDD VSS RAMP_RST ramp_rst_vdda kloslope_level_shift
XLBS VDDA VDDD VSS BOOST boost_vdda kloslope_level_shift
XLLC VDDA VDDD VSS LATCH_CLK latch_clk_vdda kloslope_level_shift

* blocks
XBIAS VDDA VSS IREF pd_vdda vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
XINT VDDA VSS VREF ramp ramp VSS ramp_rst_vdda boost_vdda vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost kloslope_integrator
XTH VDDA VSS VIN ramp vb x y track_vdda sample_vdda hold_gnd_vdda kloslope_track_hold
XCMP VDDA VSS x y latch_clk_vdda vbp_pre pd_vdda TRIP kloslope_comparator

* wiring
C1 ramp VSS 60f $ estimate: the line from the integrator to the track-and-hold
C2 pd_vdda VSS 10f $ estimate: shifter to the bias generator and the preamp
C3 track_vdda VSS 10f $ estimate: shifter to its block
C4 sample_vdda VSS 10f $ estimate: shifter to its block
C5 hold_gnd_vdda VSS 10f $ estimate: shifter to its block
C6 ramp_rst_vdda VSS 10f $ estimate: shifter to its block
C7 boost_vdda VSS 10f $ estimate: shifter to its block
C8 latch_clk_vdda VSS 10f $ estimate: shifter to the latch
.ends kloslope_analog
