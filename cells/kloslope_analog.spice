* kloslope_analog: bias, ramp, track-and-hold and comparator
.subckt kloslope_analog VDDA VSS VIN VREF IREF PD TRACK SAMPLE HOLD_GND RAMP_RST BOOST LATCH_CLK TRIP

XBIAS VDDA VSS IREF PD vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
XINT VDDA VSS VREF ramp ramp VSS RAMP_RST BOOST vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost kloslope_integrator
XTH VDDA VSS VIN ramp vb x y TRACK SAMPLE HOLD_GND kloslope_track_hold
XCMP VDDA VSS x y LATCH_CLK vbp_pre TRIP kloslope_comparator

* wiring
C1 ramp VSS 60f $ estimate: the line from the integrator to the track-and-hold
.ends kloslope_analog
