kloslope controller in d_cosim, digital only

.param vddd=1.8

* Clock, reset and power-down
Vclk clk 0 PULSE(0 {vddd} 2.5n 100p 100p 2.4n 5n)
Vrst rst_n 0 PWL(0 0 21n 0 21.1n {vddd})
Vpd pd 0 0

* Comparator decisions
* Cycle 0 of frame 0 opens on clk edge 407, 2037.5 ns. Each rise comes
* 1.5 ns after the latch_clk edge of its count: 300 in frame 0, 5 in frame 1.
Vtrip trip 0 PWL(0 0 3939n 0 3939.1n {vddd} 7600n {vddd} 7600.1n 0 8019n 0 8019.1n {vddd})

* Bridges
.model to_digital adc_bridge in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=100p t_fall=100p

Ain [trip pd rst_n clk] [trip_d pd_d rst_n_d clk_d] to_digital
Aout [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ ready_d ovr_d valid_d latch_clk_d boost_d ramp_rst_d hold_gnd_d sample_d track_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ready ovr valid latch_clk boost ramp_rst hold_gnd sample track] to_analog

* Controller
Actrl [trip_d pd_d rst_n_d clk_d]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ ready_d ovr_d valid_d latch_clk_d boost_d ramp_rst_d hold_gnd_d sample_d track_d] kloslope_ctrl
.model kloslope_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/kloslope_ctrl.vvp"] delay=20p

* Code as a number
Bcode code 0 V = u(v(code0)-0.9) + 2*u(v(code1)-0.9) + 4*u(v(code2)-0.9) + 8*u(v(code3)-0.9)
+ + 16*u(v(code4)-0.9) + 32*u(v(code5)-0.9) + 64*u(v(code6)-0.9) + 128*u(v(code7)-0.9)
+ + 256*u(v(code8)-0.9) + 512*u(v(code9)-0.9)

.control
set num_threads=1
save clk trip ready valid ovr latch_clk track code

* Run wake-up and two frames
echo "running 13.3 us: wake-up, frames 0 and 1"
option noinit
tran 1n 13.3u

* Read the code as valid falls
* The code bits switch on the same clk edge as valid rises, so they are only
* settled at the end of the strobe.
let t_ready = -1
let code_0 = -1
let code_1 = -1
let ovr_0 = -1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran code_0 find v(code) when v(valid)=0.9 fall=1
meas tran ovr_0 find v(ovr) when v(valid)=0.9 fall=1
meas tran code_1 find v(code) when v(valid)=0.9 fall=2

* Check against the trip times
let failures = 0
if abs(t_ready - 2037.6n) > 0.5n
  echo "FAIL ready at $&t_ready s, want 2.0376e-06 s"
  let failures = failures + 1
end
if code_0 <> 300
  echo "FAIL frame 0 code $&code_0, want 300"
  let failures = failures + 1
end
if ovr_0 > 0.9
  echo "FAIL frame 0 ovr high"
  let failures = failures + 1
end
if code_1 <> 5
  echo "FAIL frame 1 code $&code_1, want 5"
  let failures = failures + 1
end
echo "ready at $&t_ready s, frame 0 code $&code_0, frame 1 code $&code_1"
if failures > 0
  echo "$&failures failed"
  quit 1
end
echo "cosim codes passed"
quit 0
.endc
.end
