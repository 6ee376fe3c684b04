kloslope datasheet
==================

kloslope is a 10-bit single-slope ADC hard macro on SKY130 for a sensor-readout channel. It converts a ground-referenced input of 0 to 0.5 V at 180 kS/s from a 200 MHz count clock. A Miller integrator makes a ramp from VREF, the input is sampled as charge on a node X that the ramp returns to its sampled level, and a two-stage preamplifier with a clocked latch reports the crossing to a SystemVerilog controller, which counts CLK and latches the code. Because X is back at its sampled level at every decision, the comparator works at one operating point for every code. Offset and gain error are untrimmed and reported below.

The integrator is drawn in Magic, and every transistor bench simulates its extracted netlist. The bias generator, track-and-hold and comparator are simulated as schematics with wire-load estimates. INL, DNL and SFDR come from a real-number model of the macro whose parameters are simulated at each corner. Every figure on this page names the run that made it and its view.

Block diagram
-------------

::

                 TRACK           HOLD_GND
     VIN ---------[sw]----+----------[sw]---- VSS
                          | plate A
                         === Cs 8 pF
             Cr 8 pF      |                       preamp         latch
     RAMP ---||-----------X------------------ INP [st1]-[st2]--[LATCH_CLK]-- TRIP --> controller
                          |                                                           |
                         [Sb] SAMPLE      +-- INN                                     |
                          |               |                                           |
     VB (follower) -------+------[Sy]-----Y --=== Cy 16 pF -- VSS                     |
                                                                                      |
     VREF ---- OTA INP                  Cint 10 pF     CODE[9:0] VALID OVR READY <----+
               OTA INN --+--------------||-----+---- RAMP       TRACK SAMPLE HOLD_GND
                         |    [reset switch]   |                RAMP_RST BOOST LATCH_CLK
                         R 461 kOhm  RAMP_RST  |
                         |                     |
                        VSS      OTA out ------+
     IREF, PD --> bias generator --> every analog block       CLK, RST_N, PD --> controller

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VDDD, VSS
     - supply
     - analog and controller supplies, each 1.71 to 1.89 V in either order, one ground. The controller's lines enter the analog blocks through level shifters.
   * - VIN
     - analog in
     - input, 0 to 0.5 V nominal span. It switches 8 pF each frame (see the input below).
   * - VREF
     - analog in
     - reference voltage, 0.45 V: ramp start, OTA common mode and, through R, the ramp slope. It is not a high-impedance input. The reset assist passes current peaks of up to 0.98 mA through it at tt, and about 3.8 pC a frame flows back into the pin, in the power bench with an input above the span. It draws 0.8 to 1.2 uA in power-down (see the power-down figures).
   * - IREF
     - analog in
     - reference current, 10 uA sunk into the macro. The pin sits at 0.78 to 0.89 V. Feed it from a source with no more capacitance on the pin than an on-chip wire or a bare pad. More capacitance slows the bias start-up after power-down release, and with the pad, package and board of an off-chip source the first conversion after the 2 us wait fails the wake-up row at fs_hot_highrc.
   * - CLK
     - in
     - 200 MHz count clock
   * - RST_N
     - in
     - asynchronous reset, active low
   * - PD
     - in
     - power-down, 1 = off
   * - CODE0 to CODE9
     - out
     - result, valid while VALID is high and held until the next one
   * - VALID
     - out
     - one-cycle strobe when CODE is loaded, once a frame
   * - OVR
     - out
     - no decision within 1024 counts (CODE = 1023)
   * - READY
     - out
     - the wake-up wait after reset or power-down has passed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VDDA, VDDD
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 C
   * - VIN
     - 0 to 0.5 V nominal span. The span that fits in 1024 counts is the ramp span below.
   * - VREF
     - 0.45 V from a reference source
   * - IREF
     - 10 uA sunk into the macro, from a source with no more capacitance on the pin than an on-chip wire or a bare pad
   * - CLK
     - 200 MHz, one conversion per 1111 cycles (180.02 kS/s)

Conversion frame and timing
---------------------------

A frame is 1111 cycles of CLK (5.555 us). Every analog control line is registered in the controller, leaves it through a sky130_fd_sc_hd buffer on VDDD and reaches its block through a level shifter to VDDA, so that VDDD can sit above or below VDDA within the supply range. The cycles are kept in one table, benches/frame.inc, which the benches read and a unit test holds the controller to.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - decision + 1
     - SAMPLE rises one cycle after the decision and pulls X back to VB while plate A is still grounded.
   * - 1104
     - RAMP_RST and BOOST rise and HOLD_GND falls. SAMPLE rises here if no decision came, and OVR with CODE 1023 is given.
   * - 1105
     - TRACK rises: plate A follows VIN from VSS while X and Y are held at VB and the ramp resets.
   * - 30
     - SAMPLE falls: the sampling instant.
   * - 31
     - TRACK falls.
   * - 32
     - HOLD_GND rises: plate A goes to VSS, with BOOST still on.
   * - 48
     - BOOST falls, and the OTA's reset loop alone sets the ramp start.
   * - 56
     - RAMP_RST falls: the ramp starts, 24 counts before count 0.
   * - 76
     - The latch clock starts.
   * - 80 to 1103
     - Count 0 to 1023. The first count with the comparator's decision high is latched into CODE with a one-cycle VALID, and the latch clock stops.

CODE is about VIN divided by the ramp step, less 24, plus the offset of the comparator and the reset and the preamp's delay of eight to ten counts. An input above the ramp span gives CODE 1023 with OVR. The ramp span in 1024 counts follows the resistor and MIM corners, from about 0.35 V with the high resistor and MIM to 0.65 V at ss_cold with the low ones (see R11 in the design review).

BOOST raises the OTA's tail and folding currents and closes a switch of about 0.25 kOhm (24 um by 1 um) from RAMP to VREF, so that the ramp resets from its top within the frame even after an overrange frame, and RAMP is held while plate A is grounded. The 24 counts of lead-in let the dip that the reset switch leaves on RAMP decay before the decisions of the lowest codes, which the preamp takes on X as it was eight to ten counts earlier (R36 in the design review).

Because SAMPLE rises right after the decision, X is back at VB before the reset in every frame that decides, and plate A starts tracking from VSS whatever the previous code was. Only an overrange frame leaves X below VB at cycle 1104, by up to half the input's excess over the span. Its pull back to VB kicks RAMP through Cr and plate A through Cs. The reset switch absorbs the kick on RAMP, and the source must absorb the kick on plate A during tracking, which sets the largest source impedance (see the input below).

While RST_N is low, while PD is high and for 400 cycles (2 us) after PD falls, the controller holds TRACK, SAMPLE, RAMP_RST and BOOST high, HOLD_GND low and the latch clock stopped, and READY low. Frame 0 starts from that state.

Input
~~~~~

Plate A is grounded from cycle 32 to cycle 1104, and TRACK connects it to VIN from cycle 1105 to cycle 31 of the next frame, 37 cycles (185 ns). Every frame the source must therefore charge 8 pF (Cs, four 2 pF MIM units, plus about 0.14 pF of wiring) from VSS to VIN through the input switch, an NMOS of 10 um by 0.15 um. At 0.5 V that is 4 pC a frame, 0.72 uA on average at 180 kS/s. The switch's resistance rises with VIN and is highest at fs_hot_highrc, where the NMOS is slow and hot and VDDA is 1.71 V.

The tracking bench (``make input-figures``, benches/tracking.sp) steps VIN from 0 to 0.5 V through the source impedance, with plate A grounded and X at VB before tracking, and reads plate A against VIN at the sampling edge, in LSB of the same run's ramp. It simulates the extracted integrator with the other blocks as schematics.

.. list-table:: Tracking error of a 0 to 0.5 V step at the sampling edge (LSB)
   :header-rows: 1

   * - Source impedance
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - 1 kOhm
     - 0.011
     - 0.0003
     - 0.005
     - 0.141
   * - 2 kOhm
     - 0.268
     - 0.050
     - 0.121
     - 1.57
   * - 3 kOhm
     - 2.17
     - 0.63
     - 0.99
     - 7.58

The largest source impedance that keeps a full step within 0.5 LSB is therefore 2 kOhm at tt, ss_cold and ff_hot and 1 kOhm at fs_hot_highrc, of those run. After an overrange frame X is still pulled up at cycle 1104, and that kick on plate A must also settle through the source. The datasheet's largest source impedance is 1 kOhm at every corner. The memory bench (benches/memory.sp) backs it on the whole macro at 1 kOhm: an overrange frame, a low input, a high input and the low input twice more, with the low input reading the same code in all three frames.

.. list-table:: Codes of the memory bench at 1 kOhm (frames 0 to 4), whole macro with the extracted integrator
   :header-rows: 1

   * - Corner
     - 0.75 V
     - 16 mV after the overrange frame
     - 0.3 V
     - 16 mV after 0.3 V
     - 16 mV after 16 mV
   * - tt
     - 1023, OVR
     - 20
     - 636
     - 20
     - 20
   * - ss_cold
     - 1023, OVR
     - 8
     - 459
     - 8
     - 8
   * - ff_hot
     - 1023, OVR
     - 11
     - 512
     - 11
     - 11
   * - fs_hot_highrc
     - 1023, OVR
     - 34
     - 864
     - 34
     - 34

At 1 kOhm the input's code does not depend on the previous code at any corner, including after an overrange frame. The runs are ``make input-figures`` on this revision (build/signoff/input), and the row input_memory of benches/input.toml holds the spread to 0.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - VDDA
     - VDDD
     - Temperature
     - Resistor and MIM
   * - tt
     - tt
     - 1.8 V
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - 1.71 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.89 V
     - 1.71 V
     - 125 C
     - low
   * - fs_hot_highrc
     - fs
     - 1.71 V
     - 1.89 V
     - 125 C
     - high

Results
-------

Every figure in this table comes from one run of ``signoff run signoff/kloslope.toml`` on this revision, which ends in SIGNOFF PASS. The view says what was simulated: the extracted integrator with the other analog blocks as schematics, the whole macro on transistors (the same netlists, with the controller in d_cosim under Icarus), or the real-number model with its parameters from block runs at the same corner. The bench is the sign-off bench that printed the figure. Noise is an estimate from .noise at 125 C, because ngspice has no periodic noise analysis and its devices are silent in a transient. Limits are maxima unless marked.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 8 8 8 16 8

   * - Row and figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
     - View
     - Bench
   * - ramp_linearity: ramp deviation from its best-fit line (mV)
     - 0.35
     - 0.006
     - 0.031
     - 0.011
     - 0.010
     - extracted integrator
     - ramp
   * - ramp_start_shift (own row): ramp at count 0 after a 0.65 V input step (mV)
     - 0.1
     - 0.031
     - 0.040
     - 0.041
     - 0.025
     - extracted integrator
     - ramp
   * - ramp_sample_shift (own row): RAMP at the sampling edge after a 0.65 V input step (LSB)
     - 0.1
     - 0.005
     - 0.001
     - 0.008
     - 0.070
     - extracted integrator
     - ramp
   * - stability_reset: phase margin in reset, after BOOST falls (deg)
     - 60 (min)
     - 73.3
     - 69.9
     - 72.0
     - 73.8
     - extracted integrator
     - stability
   * - stability_ramp: phase margin while ramping (deg)
     - 60 (min)
     - 75.5
     - 72.7
     - 74.4
     - 75.9
     - extracted integrator
     - stability
   * - inl: INL, noise off (LSB)
     - 1
     - 0.043
     - 0.062
     - 0.044
     - 0.116
     - model
     - model
   * - dnl: DNL, noise off (LSB)
     - 0.5
     - 0.011
     - 0.002
     - 0.003
     - 0.055
     - model
     - model
   * - sfdr (stretch): SFDR of a sine at 95% of the span (dB)
     - 66 (min)
     - 84.0
     - 82.7
     - 83.5
     - 83.4
     - model
     - model
   * - model_agreement: largest code difference, model against transistors (LSB)
     - 1
     - 0
     - 1
     - 0
     - 0
     - model and whole macro
     - agreement
   * - noise, noise_stretch: input-referred at 125 C, .noise estimate (uV rms)
     - 200 (stretch 120)
     - 97.3
     - 108.6
     - 106.4
     - 90.7
     - extracted integrator, other blocks schematic
     - noise
   * - code_steps, code_steps_typical: code step error (LSB)
     - 2 (1 at tt)
     - 0.79
     - 0.57
     - 0.52
     - 0.54
     - whole macro
     - macro
   * - wakeup: code error 2 us after PD falls (LSB)
     - 2
     - 0
     - 0
     - 0
     - 0
     - whole macro
     - wakeup
   * - powerdown_current: VDDA current in power-down, reference current off (uA)
     - 5
     - 0.003
     - 0.002
     - 0.338
     - 0.124
     - whole macro
     - powerdown
   * - powerdown_current_iref_on (own row): the same with the reference current on (uA)
     - 5
     - 0.006
     - 0.005
     - 0.341
     - 0.127
     - whole macro
     - powerdown
   * - powerdown_settled (own row): larger difference of the two windows of a case (%)
     - 5
     - 72, not judged
     - 79, not judged
     - 1.4
     - 3.7
     - whole macro
     - powerdown
   * - active_power: VDDA power, input above the span (mW)
     - 1.3
     - 1.196
     - 
     - 
     - 
     - whole macro
     - power

The controller's rows run once, with no analog corner:

.. list-table::
   :header-rows: 1

   * - Row and figure
     - Limit
     - Figure
     - View
     - Bench
   * - logic_bench: failed checks of the controller bench
     - 0
     - 0
     - model with an ideal analog set, Icarus
     - logic
   * - logic_reset: outputs unknown after reset
     - 0
     - 0
     - controller RTL, Icarus
     - logic
   * - flow_violations: route violations
     - 0
     - 0
     - stock OpenROAD flow, sky130hd
     - flow
   * - flow_setup_slow, flow_setup_fast: worst setup slack with a 5% derate (ns)
     - 0 (min)
     - 0.179 slow, 1.755 fast
     - routed controller
     - flow
   * - flow_hold_slow, flow_hold_fast: worst hold slack with a 5% derate (ns)
     - 0 (min)
     - 0.541 slow, 0.166 fast
     - routed controller
     - flow

The same runs catch the four planted faults. The OTA's cascode bias replica drawn thirty times too weak moves the model's INL above 1 LSB at three corners, up to 1.69 LSB at ff_hot. A wake-up count of 40 fails 10 checks of the controller bench. A missing power-down pull on the reference line gives 34.3 to 35.2 uA in power-down with the reference current on. The input pair's well on VDDA fails the integrator's LVS.

Whole macro
~~~~~~~~~~~

The macro bench converts an input above the span in frame 0 and then 16.0, 31.539 and 47.078 mV in frames 1 to 3. Its figure compares the code steps with those predicted from the slope of the macro's own ramp in frame 2.

.. list-table::
   :header-rows: 1

   * - 
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Codes after an overrange frame
     - 20, 53, 87
     - 8, 33, 58
     - 11, 39, 66
     - 34, 79, 125
   * - Ramp step (mV per count)
     - 0.460
     - 0.629
     - 0.565
     - 0.341
   * - Ramp span in 1024 counts (V)
     - 0.472
     - 0.645
     - 0.580
     - 0.350

With five fixed-seed mismatch samples at tt the code step error ranges from 0.67 to 0.88 LSB, and the code of the lowest input ranges from 14 to 23 (20 without mismatch), which is the spread of the offset of the comparator and the sampling.

The first code follows the overrange frame. The memory bench (see the input above) converts the same input after an overrange frame, after a high code and after itself, and reads one code in all three at every corner.

Noise
~~~~~

The noise figure is the sum in quadrature of three blocks, each referred to the input through Ctotal/Cs (2.09 to 2.10). The ramp band starts at 1/(2 pi^2 T) = 9.68 kHz, with T = 5.235 us from the reset release to count 1023:

.. list-table::
   :header-rows: 1

   * - Contribution at 125 C (uV rms)
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Track-and-hold: plate A, X and Y at the sampling edge
     - 58.3
     - 61.6
     - 60.9
     - 56.3
   * - Integrator: RAMP at the sampling edge, held by the assist switch
     - 36.4
     - 38.9
     - 37.2
     - 35.7
   * - Integrator: switch noise left on Cint at the reset release
     - 21.8
     - 23.2
     - 22.9
     - 20.8
   * - Integrator: RAMP from 9.68 kHz, as the preamp passes it to the decision
     - 46.5
     - 55.5
     - 54.6
     - 40.0
   * - Comparator: preamp from 9.68 kHz over its own bandwidth
     - 45.9
     - 53.5
     - 52.0
     - 41.9
   * - Total
     - 97.3
     - 108.6
     - 106.4
     - 90.7

While BOOST is high the assist switch holds RAMP near VREF, and the ramp starts from the OTA's own level after BOOST falls. The noise of RAMP at the sampling edge is therefore taken whole, with none of it cancelled at the reset release.

.. figure:: ramp_deviation.png

   Deviation of the third ramp of the ramp bench from its best-fit line, extracted integrator. Written by ``doc/plots.py`` from the last sign-off run.

.. figure:: loop_gain.png

   Loop gain of the integrator in reset after BOOST falls and while ramping, extracted integrator. Below about 100 kHz the ramp curves are set by the chokes that hold the bench's operating point, not by the OTA. Written by ``doc/plots.py`` from the last sign-off run.

Linearity on the model
----------------------

INL, DNL and SFDR come from ``model/kloslope_model.sv``, a real-number model of the macro with the controller's RTL inside. Its ramp is the reset level plus a slope times time plus a residue table of 128 points, of which the first 32 cover the first 32 cycles, so that the dip at the ramp start is carried. X follows the charge on Cs, Cr and Ctotal with a leakage current, and the comparator decides at each latch clock edge on X as it was one preamp delay earlier, with its offset and a seeded Gaussian noise, filtered with the preamp's time constant so that neighbouring edges see much the same noise, as they do through the preamp. Bias settling after power-down release scales the slope and the offset by an exponential.

The model bench (``benches/model_bench.py``) simulates every parameter at the corner that sign-off sets, through the sign-off header and netlist, before it runs the model:

.. list-table::
   :header-rows: 1

   * - Block run
     - Parameters
   * - Four frames of the analog blocks, sampling 30, 150 and 300 mV (``model_frames.sp``)
     - ramp level at the sampling edge, slope over counts 0 to 1023, residue; Cs/Cr and the offset from the ramp swing at which X returns to Y; Cr/Ctotal near that point
   * - Track-and-hold with the comparator as its load, three inputs (``model_track_hold.sp``)
     - Ctotal from a known charge, and the leakage of X against Y at three levels
   * - Comparator with the bias generator (``model_comparator.sp``)
     - offset and gain from a DC sweep, the preamp's delay from the comparator's own input crossing with ramps at 0.5, 1 and 2 times the X rate, its bandwidth from an AC run, and the latch delay from a latch pass at each rate, with CLK through the kit buffer on VDDD and the level shifter and TRIP read after the kit buffer that feeds the controller
   * - The noise bench (``noise.sp``) at the corner's temperature
     - comparator noise filtered with the preamp's time constant at each latch edge, sampling and integrator noise drawn once a frame
   * - Bias, integrator and comparator from a power-down release (``model_settling.sp``)
     - time constant and amplitude of the settling of the ramp level and of the preamp output

INL and DNL come from the code transition levels with the model's noise off, found by a bisection on each of the 1023 transitions to 2 uV, and are taken against the least-squares line through them. With the noise on the bench converts a slow ramp with at least 64 conversions a code on average and a coherent sine of 67 cycles in 4096 conversions at 95% of the span. The model runs in Verilator for speed, and it compiles without warnings in Icarus, where the controller bench runs it.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - INL, noise off (LSB)
     - 0.043
     - 0.062
     - 0.044
     - 0.116
   * - DNL, noise off (LSB)
     - 0.011
     - 0.002
     - 0.003
     - 0.055
   * - Histogram DNL, noise on (LSB)
     - 0.167
     - 0.152
     - 0.197
     - 0.212
   * - Least hits in a code of the histogram
     - 55
     - 56
     - 54
     - 52
   * - SFDR (dB)
     - 84.0
     - 82.7
     - 83.5
     - 83.4
   * - LSB, the fitted step of the transfer line (mV)
     - 0.461
     - 0.630
     - 0.567
     - 0.342
   * - Gain error against 0.5 V in 1024 codes
     - -5.6%
     - +29.0%
     - +16.1%
     - -29.9%
   * - Offset: input at which the fitted line passes code 0 (mV)
     - 6.73
     - 10.29
     - 9.29
     - 4.30
   * - Comparator and sampling offset, referred to the input (mV)
     - -0.60
     - -0.72
     - -0.77
     - -0.33
   * - Preamp delay at the ramp's rate (ns)
     - 37.8
     - 29.2
     - 30.3
     - 45.1
   * - Comparator noise at X (uV rms)
     - 17.4
     - 16.5
     - 24.8
     - 20.1
   * - Settling time constant after power-down release (ns)
     - 241
     - 202
     - 223
     - 285
   * - Latch delay, latch clock line to TRIP at the controller (ns)
     - 0.91
     - 1.16
     - 0.82
     - 1.20
   * - Time constant of the comparator noise (ns)
     - 32.4
     - 25.2
     - 25.6
     - 37.6

The offset is mostly the untrimmed lead-in of the ramp less the preamp's delay, plus the comparator and sampling offset. The gain error follows the resistor and MIM corner, since the LSB is VREF/(R Cint) times one count. The histogram DNL is set by the model's noise and the count of about 66 hits a code, and the SFDR by the noise floor, since no harmonic rises above it. The worst INL, at fs_hot_highrc, lies in the lowest codes, where the decision still sees the last of the dip at the ramp start.

.. figure:: model_linearity.png

   INL and DNL of the model with its noise off, from the transition search, at the four corners. Written by ``doc/plots.py`` from the last sign-off run.

.. figure:: model_spectrum.png

   Spectrum of the coherent sine at tt with the model's noise on, and the histogram DNL at tt. Written by ``doc/plots.py`` from the last sign-off run.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The agreement bench runs benches/macro.sp as it is on the transistor macro (with the extracted integrator): the overrange frame, then 16.0, 31.539 and 47.078 mV. It then makes the model's parameters at the same corner and converts the same four inputs with the model's noise off, overrange frame first:

.. list-table::
   :header-rows: 1

   * - Codes of 0.75 V, 16.0, 31.539 and 47.078 mV
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Transistor macro
     - 1023 (OVR), 20, 53, 87
     - 1023 (OVR), 8, 33, 58
     - 1023 (OVR), 11, 39, 66
     - 1023 (OVR), 34, 79, 125
   * - Model
     - 1023 (OVR), 20, 53, 87
     - 1023 (OVR), 9, 33, 58
     - 1023 (OVR), 11, 39, 66
     - 1023 (OVR), 34, 79, 125
   * - Largest difference (LSB, at most 1)
     - 0
     - 1
     - 0
     - 0

The codes are equal at three corners. At ss_cold the model reads the 16 mV input one code higher, with 1 LSB of margin left to the row. The model carries nothing from frame to frame, and the transistor macro needs nothing carried, since the first code after the overrange frame equals the in-range code of the same input (memory bench). An agreement bench run takes about 15 CPU-minutes in CI, most of it the transistor macro.

Mismatch
~~~~~~~~

``make mismatch-figures`` runs the model bench's block runs in five fixed-seed mismatch samples at tt, outside CI. The table below comes from the revision before the level shifters, the early SAMPLE, the wider reset assist and the cascoded bias generator, and was not rerun. The code_steps_mismatch row in the results, which CI runs, is of this revision. Every sample draws its own device values, and a block run's draws are not those of the macro bench's sample of the same number, because the decks hold different devices.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - No mismatch
     - Five samples
     - Sigma
   * - Comparator and sampling offset, referred to the input (mV)
     - -0.85
     - -2.73 to +0.09
     - 1.34
   * - Cr/Cs, which sets the gain through the charge on X
     - 1.0000
     - 0.9997 to 1.0002
     - 0.0002
   * - Ramp slope (V/us)
     - 0.0922
     - 0.0919 to 0.0922
     - 0.0001

The offset spans 2.8 mV, about 6 LSB, which is of the order of the spread of the lowest code in the macro bench's samples (14 to 22 against 18). Cr/Cs moves the gain by at most 0.03%, because Cs and Cr are each four MIM units of 2 pF.

OTA
---

The OTA is a PMOS-input folded cascode with a cascoded PMOS load mirror. Each half of the pair carries 30 uA, and each folding sink unit of 10 uA stands on 10 kOhm of res_high_po, so the sinks' noise falls toward that of the resistors. BOOST adds 20 uA to the tail and 10 uA to each folding node for the reset. The figures below come from ``make design-figures``, which runs the OTA benches on the schematic, since their device probes do not survive extraction. The noise factor is the OTA's input-referred white noise power over that of its input pair alone, read at 100 kHz.

.. list-table::
   :header-rows: 1

   * - At 125 C
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - gm_sink/gm1 while ramping
     - 0.48
     - 0.53
     - 0.52
     - 0.43
   * - gm_load/gm1 while ramping
     - 0.16
     - 0.16
     - 0.16
     - 0.16
   * - Noise factor while ramping (at most 3)
     - 2.35
     - 2.50
     - 2.47
     - 2.24
   * - Share of the sinks and their resistors in the white noise while ramping
     - 45%
     - 48%
     - 48%
     - 43%
   * - Input-referred white noise while ramping (nV/rtHz)
     - 13.1
     - 13.6
     - 13.5
     - 12.7
   * - .noise over the textbook expression while ramping
     - 1.24
     - 1.26
     - 1.26
     - 1.23
   * - gm_sink/gm1 in reset with BOOST
     - 0.45
     - 0.50
     - 0.49
     - 0.41
   * - gm_load/gm1 in reset with BOOST
     - 0.13
     - 0.12
     - 0.13
     - 0.12
   * - Noise factor in reset with BOOST (at most 3)
     - 2.19
     - 2.33
     - 2.31
     - 2.10
   * - Open-loop gain at mid-ramp (dB)
     - 75.8
     - 75.3
     - 74.6
     - 77.1

The kit's nfet_01v8 has a thermal-noise gamma of 2.3 to 3.1, which is why .noise stays above the textbook expression (Design of Analog CMOS Integrated Circuits, 9.12, with gamma = 2/3). In reset the assist switch carries VREF straight to RAMP, so the noise is not referred to the input in that state.

The margins below are the least drain-source voltage beyond vdsat, from the same run at each corner's own temperature. The OTA's are taken over the output stack, the tails and the boost devices at the sampling edge (BOOST on), the ramp start and the ramp top. The preamp's are taken over every device with both inputs at VB.

.. list-table::
   :header-rows: 1

   * - Least margin (mV, at least 50)
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - OTA
     - 65.4
     - 65.8
     - 62.0
     - 74.1
   * - Preamp
     - 182.9
     - 136.5
     - 170.2
     - 138.7
   * - VB (mV)
     - 308.5
     - 279.2
     - 288.0
     - 341.8

Bias generator
--------------

The bias generator mirrors IREF into every bias line. Both references are cascoded mirrors with an input cascode: IREF passes 25 kOhm before the NMOS reference's cascode, so that the IREF pin sits above the mirror's gate line and biases every NMOS cascode, and the PMOS reference does the same with 20 kOhm for every PMOS cascode. No cascode gate comes from a line that it feeds, so the generator has no loop and needs no start-up circuit. Seven outputs are cascoded. Four stay plain for lack of headroom:

.. list-table::
   :header-rows: 1

   * - Plain output
     - Reason
   * - XMN1, the feed of the PMOS reference
     - the PMOS cascode gate is only 0.26 V above VSS at ss_cold
   * - XMN3, the OTA's PMOS cascode line
     - that line is 0.12 V above VSS at ss_cold
   * - XMF3, the VB sink
     - VB is 0.28 to 0.35 V
   * - XMV3, the copy that sets VB's share
     - a cascode raised VB by about 10 mV, past 0.35 V at fs_hot_highrc

The bias_margins bench of the design figures prints the drain-source voltage beyond vdsat of every mirror and cascode device on the schematic:

.. list-table:: Bias generator on the schematic (design figures, bias_margins)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Least margin beyond vdsat (mV, at least 50)
     - 93.9 (XMP2)
     - 51.1 (XMN3)
     - 82.6 (XMR)
     - 115.4 (XMN3)
   * - VB (mV)
     - 311.5
     - 284.8
     - 292.3
     - 344.6

XMN3 at ss_cold is the thin one. It is plain, and its drain is the OTA's PMOS cascode gate line, which the OTA's load mirror sets at 0.12 V there. Raising that line would take the same amount from the OTA's load margin.

Integrator layout
-----------------

``layout/kloslope_integrator.tcl`` draws the OTA as its own cell and the integrator around it from the kit's device generators. The input pair is a common centroid of 14 units a side in two rows, with end dummies, in an n-well of its own tied to the common source. The sinks with their resistors, the loads and the cascodes are interdigitated with end dummies. Cint is a 2 by 2 array of MIM units with their top plates on the inverting node, R is ten side-by-side segments with a dummy at each end, and the reset switch sits beside the inverting node. Every region has its guard ring. OUT and RAMP, and RLOW and VSS, are separate ports that the level above joins.

.. figure:: integrator_layout.png

   The drawn integrator (OTA at the left, Cint and the OTA load above, the slope resistor at the right). Written by ``make layout-picture``.

The figures below come from ``signoff run signoff/kloslope_integrator.toml`` on this revision, which ends in SIGNOFF PASS. The extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core (the script's outline)
     - 216.8 um by 215.5 um
   * - Area (sign-off's figure, from the GDS)
     - 46,789 um2
   * - DRC, KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 71 devices and 14 ports match
   * - Wiring capacitance
     - 3029 fF
   * - Planted fault: the pair's well on VDDA
     - caught by LVS

.. list-table::
   :header-rows: 1

   * - Extracted integrator
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Ramp deviation from its best-fit line (mV, at most 0.35)
     - 0.008
     - 0.031
     - 0.009
     - 0.008

The wiring adds about 210 fF to each folding node and 590 fF to the tail. It lowers the ramp step by about 4% against the schematic (0.461 against 0.482 mV per count at tt), because the wiring between the inverting node and RAMP adds about 450 fF to Cint, and it took phase margin from the reset loop, which the 2.5 pF load on OUT gives back (R35 in the design review).

Crossings
---------

The crossings are the corners that the specification's ranges also allow beyond the four locked ones. They were run once, outside CI, by ``make crossings`` on the revision before the level shifters, the early SAMPLE, the wider reset assist and the cascoded bias generator, and have not been rerun since. benches/crossings.toml now also sets VDDD at the far end of the supply range from VDDA at each crossing. That run had the block benches with the extracted integrator at all six, the OTA and preamp figures on the schematic, and the macro bench at the first three. Noise is taken at 125 C at every crossing, as its row asks, so the two ss crossings share one noise figure. Every row is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistor and MIM
   * - ss_cold_highrc
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ss_hot_highrc
     - ss
     - 1.71 V
     - 125 C
     - high
   * - ff_hot_lowvdd
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ff_cold_highvdd
     - ff
     - 1.89 V
     - -40 C
     - low
   * - sf_cold
     - sf
     - 1.71 V
     - -40 C
     - typical
   * - fs_hot_highvdd_highrc
     - fs
     - 1.89 V
     - 125 C
     - high

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_highrc
     - ss_hot_highrc
     - ff_hot_lowvdd
     - ff_cold_highvdd
     - sf_cold
     - fs_hot_highvdd_highrc
   * - Ramp deviation, mV (0.35)
     - 0.001
     - 0.004
     - 0.007
     - 0.031
     - 0.005
     - 0.010
   * - Ramp step, mV per count
     - 0.377
     - 0.345
     - 0.567
     - 0.620
     - 0.475
     - 0.342
   * - Ramp start shift, mV (0.1)
     - 0.027
     - 0.030
     - 0.053
     - 0.041
     - 0.036
     - 0.023
   * - Phase margin in reset, deg (60)
     - 73.1
     - 74.2
     - 70.9
     - 69.9
     - 72.5
     - 74.0
   * - Phase margin while ramping, deg (60)
     - 75.3
     - 76.3
     - 73.5
     - 72.5
     - 74.8
     - 76.0
   * - Noise at 125 C, uV rms (200)
     - 93.4
     - 93.4
     - 108.7
     - 107.3
     - 99.5
     - 92.5
   * - Power-down current, uA (5)
     - 0.75
     - 1.15
     - 1.82
     - 0.78
     - 0.76
     - 1.55
   * - OTA least margin, mV (50), schematic
     - 68.1
     - 69.0
     - 61.7
     - 62.8
     - 53.9
     - 73.4
   * - Preamp least margin, mV (50), schematic
     - 89.9
     - 210.8
     - 161.1
     - 159.6
     - 90.4
     - 132.9
   * - OTA noise factor while ramping at 125 C (3), schematic
     - 2.26
     - 2.26
     - 2.48
     - 2.47
     - 2.36
     - 2.24
   * - Code step error, LSB (2)
     - 0.79
     - 0.93
     - 0.59
     - not run
     - not run
     - not run
   * - Codes of the three inputs
     - 27, 69, 110
     - 31, 77, 122
     - 11, 38, 66
     - not run
     - not run
     - not run

The power-down current is the same with the reference current on. The crossing runs are in ``build/signoff/crossings``.


Power-down and wake-up
----------------------

PD pulls every bias gate line of the analog blocks to its off rail at once, and puts the controller into its held state on the third clock edge after it rises. After PD falls, the controller waits 400 cycles with SAMPLE, TRACK, RAMP_RST and BOOST high before frame 0, so that the bias lines, VB, X and Y settle. READY rises when the wait ends. The wake-up bench (whole macro, extracted integrator) feeds IREF from a 10 uA source with no capacitance on the pin. It puts PD high for 3 us from the top of a ramp and compares the first code after the wait with the code of the frame before power-down: they are equal at every corner (68, 44, 51 and 99 at tt, ss_cold, ff_hot and fs_hot_highrc). The measure also checks the settled code against the input, the lead-in and the ramp's own slope, with the preamp's delay (30 to 50 ns) and 4 mV of offset. With the same source, the model's block run (``model_settling.sp``, extracted integrator) gives a settling time constant of 200 to 285 ns after release, so after the 2 us wait the settling is below 0.01 LSB.

The powerdown bench reads both cases in one transient. The macro converts until 3 us, PD rises, and the VDDA current is averaged from 4 to 5 us and from 5 to 6 us with the reference current on. The bench's reference current then stops at 6 us, and the current is averaged again from 7 to 8 us and from 8 to 9 us. Each row takes the later window, and the own row powerdown_settled holds the two windows of each case within 5% of each other at the two 125 C corners. At 27 C and -40 C the current is a few nA, where a drift of 1 to 4 nA is a large share of the figure but a thousandth of the limit, so the row does not judge those corners. PD pulls every bias gate of the bias generator and the preamp to its off rail, and VB to VSS, so that X and Y keep their junctions reverse-biased. Leakage sets what remains, so it rises with temperature. Most of the 0.34 uA at ff_hot is, by estimate, the OTA's BOOST inverter, whose PMOS (2 um by 0.15 um) leaks with BOOST held high in power-down. The OTA is drawn, and that device was not changed.

.. list-table:: Power-down current from the powerdown bench (whole macro, uA from VDDA)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Reference current on, 4 to 5 us
     - 0.0099
     - 0.0086
     - 0.346
     - 0.132
   * - Reference current on, 5 to 6 us (powerdown_current_iref_on)
     - 0.0058
     - 0.0048
     - 0.341
     - 0.127
   * - Reference current off, 7 to 8 us
     - 0.0033
     - 0.0025
     - 0.338
     - 0.124
   * - Reference current off, 8 to 9 us (powerdown_current)
     - 0.0028
     - 0.0021
     - 0.338
     - 0.124
   * - VDDD current in power-down
     - 0.00008
     - 0.00007
     - 0.0089
     - 0.0070
   * - VREF current in power-down
     - 0.97
     - 1.18
     - 1.07
     - 0.80
   * - Latch clock delay through the level shifter, rising and falling (ps)
     - 134, 463
     - 179, 627
     - 125, 364
     - 130, 435

ff_hot runs VDDD at 1.71 V against VDDA at 1.89 V, where the earlier cut without level shifters drew 8.05 uA.

Controller
----------

``rtl/kloslope_ctrl.sv`` holds the frame sequencer, the 10-bit count, the code latch, the wake-up counter and the gate of the latch clock, a latch on the low phase of CLK followed by an AND gate, so that the latch clock gives whole CLK pulses and none after the decision.

The controller bench (``tests/logic/kloslope_logic_tb.sv``) runs the model in Icarus with an ideal analog set typed into ``tests/cases/model_ideal.params``, in which every code is known. It checks conversions at known inputs, an input above the span (OVR with CODE 1023), an input below zero (CODE 0), PD during a frame with READY exactly 400 cycles after the synchronised release and the first code after it, RST_N during a frame, exactly one VALID a frame, READY, and whole latch clock pulses with none after the decision. All 10 cases pass. The reset test drives every input unknown, asserts RST_N and finds every output at 0 or 1.

``flow/run_flow.sh`` takes the controller through the kit's stock OpenROAD flow on sky130hd with CORNERS = slow fast (ss at 1.60 V and -40 C, ff at 1.95 V and -40 C, since the library has no view at 1.71 V, 1.89 V or 125 C), a 5% derate early and late, CLK at 200 MHz and the latch clock as a generated clock. The trip input is constrained 1.5 ns after the latch clock edge.

.. list-table::
   :header-rows: 1

   * - Flow figure
     - Value
   * - Cells, with fill and taps
     - 335, of which 45 sequential
   * - Cell area
     - 2,879 um2
   * - Die
     - 90 um by 90 um
   * - Route violations
     - 0
   * - Worst setup slack, slow and fast (ns)
     - 0.179, 1.755
   * - Worst hold slack, slow and fast (ns)
     - 0.541, 0.166

What was simulated and what was not
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Simulated
     - Not simulated
   * - The whole macro on transistors with the controller in d_cosim under Icarus and the extracted integrator, at the four corners and in five mismatch samples at tt: code steps, the model agreement, wake-up, power-down current and active power. VDDD is set apart from VDDA at ff_hot (1.71 V against 1.89 V) and fs_hot_highrc (1.89 V against 1.71 V).
     - Layout of any block but the integrator. The bias generator, track-and-hold, comparator and level shifters are schematics with wire-load estimates. The comparator's and the track-and-hold's own configurations hold their noise rows open until they are drawn.
   * - Ramp linearity, ramp start shift, stability and noise with the extracted integrator and its real load, at the four corners
     - Resistance of the integrator's wiring, since the extraction is capacitance only
   * - The integrator alone in its own configuration: DRC, LVS and the ramp on its extracted netlist at the four corners
     - Noise in a transient, since ngspice devices are silent there. Every noise figure is a .noise estimate.
   * - INL, DNL, histogram DNL and SFDR on the real-number model at the four corners, with every parameter from block runs at the same corner
     - The model's INL and DNL in mismatch. The mismatch spread of its offset and gain is given below from the block runs alone.
   * - The controller bench and reset test in Icarus around the model, and the controller through the stock OpenROAD flow at its slow and fast corners
     - The routed controller's netlist in the transistor benches, which run the RTL in d_cosim with its outputs through kit buffers
   * - The OTA's noise factor and the margins of the OTA, the preamp and the bias generator on the schematic at the four corners, in every CI run
     - A periodic noise analysis of the clocked comparator
   * - The crossings below and the mismatch spread of the model's parameters, once, outside CI
     - The crossings and the mismatch spread with the level shifters, the early SAMPLE, the wider reset assist and the cascoded bias generator. Their tables come from the revision before these changes and were not rerun.
   * - The tracking error against the source impedance and the memory bench, at the four corners, outside CI
     - The source impedance beyond 3 kOhm
