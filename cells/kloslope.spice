* kloslope: analog blocks with the conversion controller
.subckt kloslope VDDA VDDD VSS VIN VREF IREF CLK RST_N PD
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 VALID OVR READY

* analog blocks
XANA VDDA VDDD VSS VIN VREF IREF pd_buf track sample hold_gnd ramp_rst boost latch_clk trip kloslope_analog

* power-down pin to the bias generator
XBPD PD VSS VSS VDDD VDDD pd_buf sky130_fd_sc_hd__buf_2

* decision to the controller
XBTRIP trip VSS VSS VDDD VDDD trip_buf sky130_fd_sc_hd__buf_2

* controller lines to the analog blocks
XBTR track_ctl VSS VSS VDDD VDDD track sky130_fd_sc_hd__buf_2
XBSA sample_ctl VSS VSS VDDD VDDD sample sky130_fd_sc_hd__buf_2
XBHG hold_gnd_ctl VSS VSS VDDD VDDD hold_gnd sky130_fd_sc_hd__buf_2
XBRS ramp_rst_ctl VSS VSS VDDD VDDD ramp_rst sky130_fd_sc_hd__buf_2
XBBS boost_ctl VSS VSS VDDD VDDD boost sky130_fd_sc_hd__buf_2
XBLC latch_clk_ctl VSS VSS VDDD VDDD latch_clk sky130_fd_sc_hd__buf_4

* controller, run by Icarus through d_cosim
* Every bridge delay is set here: inputs switch 10 ps after their threshold,
* outputs leave the controller 20 ps after the clock and ramp in 100 ps.
.model kloslope_to_logic adc_bridge in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p
.model kloslope_to_line dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p
.model kloslope_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/kloslope_ctrl.vvp"] delay=20p
AIN [trip_buf PD RST_N CLK] [trip_d pd_d rst_n_d clk_d] kloslope_to_logic
ACTRL [trip_d pd_d rst_n_d clk_d]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ ready_d ovr_d valid_d latch_clk_d boost_d ramp_rst_d hold_gnd_d sample_d track_d] kloslope_ctrl
AOUT [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ ready_d ovr_d valid_d latch_clk_d boost_d ramp_rst_d hold_gnd_d sample_d track_d]
+ [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ READY OVR VALID latch_clk_ctl boost_ctl ramp_rst_ctl hold_gnd_ctl sample_ctl track_ctl] kloslope_to_line

* wiring
C1 trip VSS 10f $ estimate: comparator to the buffer
C2 track VSS 20f $ estimate: control line
C3 sample VSS 20f $ estimate: control line
C4 hold_gnd VSS 20f $ estimate: control line
C5 ramp_rst VSS 20f $ estimate: control line
C6 boost VSS 20f $ estimate: control line
C7 latch_clk VSS 20f $ estimate: clock line to the latch
.ends kloslope
