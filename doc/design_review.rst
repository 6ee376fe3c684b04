Design review
=============

The plan of kloslope was reviewed before any circuit was drawn, by reading the specification, the plan and the kit's model files and by hand calculation. A second reading of the plan raised one more case. The table keeps every finding with its failing case, the fix and the test or run that now covers it. Findings R1 to R12 were fixed in the plan before design work began. The later ones were found or confirmed in simulation, in the transistor cut and with the model, and the frame changed because of them (see the conversion frame in the datasheet).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The ramp reset from its 1.15 V top at ss_cold does not settle by the sampling instant. The first frame after reset or power-down starts from another RAMP level, so wake-up and model agreement show an offset of 10 LSB or more.
     - serious
     - The reset starts at cycle 1104 with BOOST. The controller holds TRACK, SAMPLE, RAMP_RST and BOOST high in reset, power-down and the wake-up wait. RAMP has no added load. In the transistor cut BOOST adds 80 uA to the 40 uA tail and 48 uA to each folding sink, on bias lines of their own, and TRACK rises at 1105 so that plate A's step is absorbed during the reset.
     - ramp bench (third frame), wakeup, code_steps
   * - R2
     - With folding sinks sized at ss_cold, the OTA output stack leaves saturation at the ramp start at ff_hot, and the ramp bends by 0.15 to 0.4 mV.
     - serious
     - Sinks sized for a low overdrive at ff_hot, cascodes in weak inversion, the folding nodes set by a replica over a resistor.
     - ramp bench prints the cascode, sink, load and tail margins at the ramp start and top at every corner
   * - R3
     - The OTA input common-mode margin at ss_cold is 10 to 50 mV.
     - major
     - The pair's well is tied to its common source and the tail is wide. The first DC sweep at ss_cold gave 0.16 V across the tail.
     - tail margin printed by the ramp bench
   * - R4
     - Sb and Sy are too slow for a frame-to-frame input step, and 6 to 9 LSB survive into code_steps.
     - major
     - Sb and Sy at W = 20 um, L = 1 um (about 200 Ohm), wider than the plan's W/L of 3.5 because of R16.
     - code_steps, with the inputs in consecutive frames after an overrange frame
   * - R5
     - code_steps with mismatch samples ran only at tt.
     - major
     - Three locked rows: every corner, typical, mismatch.
     - the lock
   * - R6
     - VB is not settled with X and Y attached in frame 0.
     - major
     - SAMPLE is held high through the wake-up wait. VB is now also driven by a source follower (see R15).
     - wakeup
   * - R7
     - Inputs smaller than the ramp rise before count 0 give TRIP before count 0, and an edge-detecting controller reads OVR for VIN = 0.
     - minor
     - TRIP is sampled as a level from count 0, and gives CODE 0 if high there.
     - controller testbench (trip high before count 0), macro bench
   * - R8
     - The noise budget left out the reset noise sampled onto Cr.
     - minor
     - The noise bench adds RAMP's noise at the sampling edge, less its value at the reset release, and the switch noise left on Cint. That term turned out the largest, and the VB reference chain and the folding sinks were quieted for it (design notes).
     - noise
   * - R9
     - A ramp at its 0.35 mV limit alone costs 0.72 LSB of INL.
     - minor
     - INL is taken against the best-fit line, and the ramp is designed for 0.15 mV.
     - ramp_linearity
   * - R10
     - The range of X in the plan was wrong.
     - minor
     - X spans about -0.1 to 0.75 V. No junction on X conducts more than 1 nA.
     - not yet run: the leakage parameter of the model
   * - R11
     - At high R and C, 1024 counts cover only 0.37 to 0.41 V.
     - minor
     - Stated in the datasheet, gain error untrimmed.
     - span printed by the ramp bench
   * - R12
     - The ramp top and thresholds were quoted loosely.
     - minor
     - Figures from the kit.
     - ramp bench top and margins
   * - R13
     - Grounding plate A after SAMPLE pulls the series Cs and Cr from RAMP. At VIN = 0.5 V RAMP drops by over 0.3 V, and with 24 uA of sourcing it was still 10 mV from its level when RAMP_RST fell. The error depends on VIN and on slewing, so it is not a pure gain error.
     - serious
     - Frame re-split: HOLD_GND rises at cycle 34 with BOOST still on, BOOST falls at 50 and RAMP_RST at 64, which keeps 16 counts of ramp before count 0. The mirror loads were widened so that the boosted sinks can be sourced.
     - ramp bench: the third frame follows a full input step (0 to 0.65 V), and start_shift_mv is the change of the ramp at count 0 against the frame before
   * - R14
     - With SAMPLE high during the reset from the top, Cr loads RAMP with 8 pF. The reset was still moving 0.5 mV per cycle at the sampling edge, X differed from Y by 1 to 4 mV, and both depended on the input.
     - serious
     - BOOST adds tail current as well as sink current, which raises the pair gm in reset, and TRACK rises at 1105 so that plate A's step is absorbed during the reset.
     - code_steps, wakeup
   * - R15
     - VB was a 30 kOhm node. Plate A's step at every TRACK edge pushes Cs VIN into X, Y and VB, and VB recovered with a 1 us time constant, so RAMP and X moved at the sampling edge in proportion to VIN.
     - major
     - VB is the source of an NMOS follower sinking 200 uA, with a replica over the resistor.
     - code_steps
   * - R16
     - X ends an overrange frame below VB and every other frame above it. When SAMPLE rises at the ramp end, the first frame after an overrange frame resets later and samples X and RAMP before they settle. At tt that frame read 13.6 LSB above the prediction.
     - serious
     - Sb and Sy at 200 Ohm and the VB follower at 200 uA, so that X, VB and RAMP settle well before the sampling edge whatever the last input was.
     - code_steps (its first measured frame follows the overrange frame)

Second review
-------------

After the first transistor cut the whole landing was read again (netlists, benches, operating points at the extreme corners, and the OTA's .noise against the textbook expression), and the plan's later parts (the OTA sizing rule, layout, model, controller bench, flow and CPU time) were read against the specification alone. Findings R21 and R22 belong to the model. R34 and R35 were found in simulation while the corners were closed and the core was drawn, and R34 added a device to the integrator.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R17
     - OTA noise. The first cut had gm_sink/gm1 = 1.05 and gm_load/gm1 = 0.38 at tt and 125 C. .noise gave 23.6 nV/rtHz against 15.7 from the textbook expression, because the kit's nfet_01v8 has a thermal-noise gamma of 2.3 to 3.1, and the folding sinks gave 71% of the white noise. The noise row kept only 5% of margin (190.6 against 200 uV).
     - serious
     - The OTA was resized from its noise expression. Each 10 uA sink unit stands on 10 kOhm of res_high_po, the fold is skewed (30 uA in each half of the pair, 10 uA in each cascode) and the BOOST sinks are switched below their own resistors, so BOOST adds no sink current to the ramp state. At 125 C the noise factor is 2.24 to 2.50 while ramping and 2.10 to 2.33 in reset. The noise row read 143 to 158 uV on the schematic with this OTA, and reads 94 to 110 uV with the extracted integrator and the assist switch of R34.
     - ota_noise_factor_ramp and ota_noise_factor_reset (schematic run of ``make design-figures``), noise
   * - R18
     - A sink rule of gm_sink below 0.5 gm1 with plain sinks does not fit the headroom. At ff and 125 C a plain sink needs about 0.38 V of vdsat, so the stack needs 0.57 V under a ramp floor of 0.45 V.
     - serious
     - The rule is met as a noise factor of at most 3, by degeneration. The sinks keep 62 mV or more beyond vdsat at every corner.
     - ota_margin
   * - R19
     - In the boosted reset the load mirror was 3 mV into triode at ss_cold at the sampling edge, and the tail kept 36 mV. No row failed, because margins were printed only while ramping.
     - major
     - The load mirror's gate is fed through 110 kOhm from the sink-drop replica, which keeps it clear in reset, and the boost tail is two units. Every output device and tail keeps at least 50 mV at the sampling edge, the ramp start and the ramp top (62 mV least, ff_hot).
     - ota_margin prints every margin in both states
   * - R20
     - The preamp's first-stage tail had 20 mV of margin at ss_cold with X = Y = VB (VB = 0.241 V).
     - major
     - The first-stage tail is fed from a wide diode, and stage 1's loads are NMOS over copies of the VB resistor, so its common mode follows VB. The least preamp margin is 137 mV (ss_cold).
     - preamp_margin
   * - R21
     - With 8 conversions a code and 0.1 to 0.2 LSB of comparator noise, a histogram DNL of a perfect converter reads 0.4 to 0.6 LSB.
     - serious
     - Belongs to the model: INL and DNL will come from noise-free transition levels, and a histogram of at least 64 conversions a code is reported beside them.
     - not built yet (signoff/pending: model)
   * - R22
     - A quadratic ramp cannot carry a droop at the ramp start. A 2 LSB lag over the first 10% of the span is 1.62 LSB of INL, and a quadratic fit gives 0.41 LSB and misses codes 0 to 128 by 1.2 LSB.
     - major
     - Belongs to the model: its ramp will be a residue table of 64 to 128 points from the ramp bench.
     - not built yet (signoff/pending: model)
   * - R23
     - The extracted integrator is flat, so a stability bench has nowhere to open the loop.
     - major
     - OUT and RAMP, and RLOW and VSS, are separate ports of the integrator, joined by the level above. The stability and noise benches open the loop between OUT and RAMP.
     - stability, noise
   * - R24
     - A swapped pair gate is one of signoff's general faults, not a slip special to this layout.
     - minor
     - The planted layout fault ties the input pair's well to VDDA in place of its common source.
     - the [[fault]] of the integrator configuration, caught by lvs
   * - R25
     - An n-well ring on VDDA around every PMOS would short the pair's common-source well.
     - minor
     - The pair has a well and tap ring of its own, on the common source.
     - lvs
   * - R26
     - Fifteen whole-macro runs a landing at 5 to 7 minutes each do not fit a machine with 2 cores.
     - minor
     - All of CI is kept within 180 CPU-minutes. The agreement bench is to take no longer than the macro bench.
     - CI log
   * - R27
     - The latch had no wire-load estimates, and the ramp bench drove its control lines from pulses through 200 Ohm where the macro has kit buffers.
     - minor
     - Estimates added on the latch's inner nodes and output, and the ramp bench drives its lines through sky130_fd_sc_hd__buf_2.
     - ramp, code_steps
   * - R28
     - Time steps above 50 ps across the latch clock edge gave wrong decisions in the comparator's sizing bench, and the macro benches never ran with a capped step.
     - major
     - One frame of the macro at tt was run with the step capped at 40 ps. It gave code 49, as with the bench's own settings, and VALID rose at 2687.68 ns against 2687.65 ns. The benches keep their settings.
     - recorded run (design notes)
   * - R29
     - At 125 C with high R and MIM, VB and the preamp's first-stage load both rose with the resistors, and the first-stage pair left saturation at the decision. The preamp gain fell to 5 to 16 and the noise reached 216 uV (ss, 1.71 V), 319 uV (fs, 1.71 V) and 382 uV (fs, 1.89 V). The three corners then locked all took the low resistor corner.
     - serious
     - A fourth locked corner, fs_hot_highrc. VB and the first-stage common mode are both set by copies of one resistor, so they move together. The noise at fs_hot_highrc is 94 uV, with the extracted integrator.
     - every row at fs_hot_highrc, preamp_margin
   * - R30
     - At the high resistor corner the macro bench's third input read code 142 to 154, outside the lowest 128 codes, so code_steps was not measured.
     - major
     - Inputs of 13.1, 28.639 and 44.178 mV, within the lowest 128 codes at every corner.
     - code_steps at fs_hot_highrc
   * - R31
     - At ss, -40 C, 1.71 V with high R and MIM the preamp's first-stage tail was 50 mV into triode (sf at -40 C: 7 mV), and at fs and 125 C the OTA's NMOS cascode kept 8 mV at the ramp start.
     - major
     - Fixed with R19 and R20.
     - crossings table of the datasheet
   * - R32
     - The tt code-step row could fail on one code flip. With a predicted step of 48.0016 counts a step of 47 reads 1.0016 LSB, and with a 2 kOhm source the second input read 64 in place of 65.
     - major
     - The source resistance moves the charge that Sb injects into X at the sampling edge. From 500 Ohm to 2 kOhm the sampled level of X moved by 0.103, 0.135 and 0.107 mV at 10, 30 and 60 mV, nearly a common offset, which moved one code across its edge. The inputs are now 15.539 mV apart. On the extracted integrator at tt each predicted step is 33.71 counts, so quantization alone gives at most 0.71 LSB against the 1 LSB limit, and the other corners have a limit of 2 LSB.
     - code_steps_typical, and the macro bench at 2 kOhm (datasheet)
   * - R33
     - A clock given as a PWL with 300 ps edges and seeded jitter stopped ngspice with a d_cosim time reversal under Gear.
     - minor
     - With the benches' present settings (Gear, default trtol) a PWL clock with 300 ps edges and a seeded jitter of up to 20 ps ran clean through one macro frame at all four corners (codes 49, 31, 36 and 70). No bench limit is needed.
     - recorded run (design notes)
   * - R34
     - After an overrange frame X ends below VB, so when SAMPLE rises X is pulled up and pushes RAMP up through Cr, and the reset must move about 2.5 times the usual charge through Cr. The resized OTA slews RAMP at 3 to 5 V/us in reset, and at tt RAMP was still 25 mV above VREF at the sampling edge. In the macro bench on the schematic the first code after the overrange frame read 58 against 19 at tt and 67 against 12 at ff_hot. The ramp bench has no frame after an overrange frame, so it did not show this.
     - serious
     - A switch of 4 um by 1 um (about 1.5 kOhm) pulls RAMP to VREF while BOOST is high, and the OTA's reset loop alone sets the ramp start after BOOST falls at cycle 50. More boost current was not used, because with the pair in weak inversion the slew rate in reset rises only with the loop's crossover, which the drawn core's phase margin does not allow (R35).
     - code_steps (its first measured frame follows an overrange frame)
   * - R35
     - The drawn core's wiring adds about 210 fF to each folding node and 590 fF to the tail. On the extracted netlist the boosted reset loop kept 54.3 deg at ss_cold, 57.8 deg at ff_hot and 58.8 deg at tt.
     - major
     - Two MIM units (2.5 pF in all) load OUT. The reset loop that sets the ramp start is the one after BOOST falls, since the assist switch holds RAMP while BOOST is high. Twice that load slowed the recovery from plate A's step past the ramp start (1.07 mV against 0.1 at ss_cold).
     - stability_reset on the extracted integrator
   * - R36
     - Through the preamp's delay of 41 to 48 ns the latch decides at count k on X as it was eight to ten counts earlier. With 16 counts of lead-in, count 0 therefore saw the ramp only six to eight cycles after RAMP_RST fell. There the release of the reset switch still pulls RAMP down by up to 12 LSB, which recovers with a time constant of about three cycles. On the extracted integrator the model bench gave an INL of 2.82 LSB and a DNL of 0.78 LSB at fs_hot_highrc, and 0.91 LSB at tt, all in codes 1 to 10. The macro bench did not show this, because its inputs lie above code 8.
     - serious
     - The ramp now starts at cycle 56, 24 counts ahead of count 0, and sampling, plate A and BOOST move two cycles earlier: SAMPLE falls at 30, TRACK at 31, HOLD_GND rises at 32 and BOOST falls at 48. In the ramp bench the start is then within 0.22 LSB of the ramp's line at cycle 70 at fs_hot_highrc and within 0.1 LSB at the other corners. Three limits set the frame. BOOST must stay on 16 cycles after plate A is grounded: with 14 the ramp after a full input step started 0.09 mV higher at fs_hot_highrc, with 10 up to 0.71 mV, against 0.1 mV for the row. The ramp must start at least 8 cycles after BOOST falls: with 6 that shift was 0.19 mV. The first code after an overrange frame needs the sampling edge at cycle 30 or later at fs_hot_highrc (R37). Codes fall by 8, so the macro bench's inputs moved up by 2.9 mV, which keeps the lowest code above 0 at ss_cold.
     - inl and dnl at every corner, ramp_start_shift, code_steps
   * - R37
     - After an overrange frame the first code read one to two counts low at fs_hot_highrc. With sampling at cycle 28 it read 27 where the same input read 30 after an in-range frame, and code_steps was 3.17 LSB. This was put on the preamp's slow recovery from its negative saturation, with X 0.39 mV above Y when SAMPLE fell.
     - major
     - Sampling moved back to cycle 30, where the first code read 31 against about 32 and code_steps was 1.58 LSB at fs_hot_highrc. The cause was later found in the reset, not the preamp (R40).
     - code_steps (its first measured frame follows an overrange frame)

Third review
------------

The signed-off macro was read again by three reviewers (the circuits and the layout, the model and the agreement bench, the benches and the sign-off evidence), with runs in scratch copies of the project's cells and benches. Four figures did not measure what their rows claim, and one case inside the supply range failed. The lock then gave every corner its own controller supply, vddd (1.71 V at ss_cold and ff_hot, 1.89 V at fs_hot_highrc), and the limits of the comparator and the track-and-hold for when they are drawn. Figures below name their runs. The clean-clone run is the CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R38
     - The model bench took the comparator's delay from the ramp source's crossing, behind 200 Ohm and 17 pF at the inputs, which added 3.4 ns (0.7 count) at every corner. The latch delay was typed in as 1.5 ns.
     - serious
     - The delay is read from the comparator's own input crossing (35.4 to 38.4 ns at tt, 3.7 ns less). The latch delay comes from a latch pass at each ramp rate, with CLK driven as in the macro (kit buffer on VDDD, level shifter) and TRIP read after the kit buffer that feeds the controller: 0.91 ns at tt, 1.16 ns at ss_cold, 0.82 ns at ff_hot, 1.19 ns at fs_hot_highrc.
     - model bench, agreement
   * - R39
     - The agreement bench replaced the macro bench's overrange frame 0 with an in-range frame, so it did not compare the row's own codes. Against the macro row's codes at fs_hot_highrc the model was 2 LSB off.
     - serious
     - The agreement runs benches/macro.sp as it is (0.75 V, then 16.0, 31.539 and 47.078 mV) and the model converts the same sequence, overrange frame first. Both code lists and the largest difference are printed at every corner. In the clean-clone run the codes are equal at tt, ff_hot and fs_hot_highrc, and the model reads the first input one code higher at ss_cold.
     - model_agreement
   * - R40
     - After an overrange frame RAMP was still 0.15 mV low at the sampling edge at fs_hot_highrc, and 16 mV read 31 where it read 32 after in-range frames. SAMPLE pulls X up from below VB, and the kick through Cr delays the reset.
     - serious
     - The reset assist switch is six times as wide (24 um by 1 um, about 0.25 kOhm). At 8 um, in a scratch deck on the ramp rig at fs_hot_highrc, RAMP, X against Y and plate A at the sampling edge already moved from 34, 25 and 21 uV to 15, 6 and 10 uV between the frame after an overrange frame and the frame after an in-range one, but RAMP after a full input step still missed ramp_sample_shift (R50), which set the final width. Starting the reset three cycles after SAMPLE made it worse, because the OTA absorbs the kick slowly while it ramps. The first code after an overrange frame now equals the in-range code of the same input (memory bench).
     - memory bench at every corner, macro bench, model_agreement
   * - R41
     - The preamp's bias diodes and VB had no power-down pull, so the power-down current at ff_hot fell from 2.11 to 1.27 uA between 3 and 12 us after PD.
     - serious
     - The preamp has a PD port and pulls nbias to VSS and tbias to VDDA. VB is pulled to VSS, which keeps the junctions on X and Y reverse-biased. The powerdown bench reads both cases (reference current on, then off) in one transient, each in two windows 1 us apart.
     - powerdown_current, powerdown_current_iref_on, powerdown_settled
   * - R42
     - With VDDD at 1.71 V and VDDA at 1.89 V the control lines left PMOS gates on VDDA partly on, and the power-down current at ff_hot was 8.05 uA.
     - serious
     - Every control line passes a level shifter (kloslope_level_shift) inside the analog top before any VDDA gate. It switches both ways with VDDD down to 1.1 V at -40 C and VDDA 1.89 V, and draws under 1 nA when static at ff_hot. The latch clock's added delay (125 to 179 ps on the rising edge, printed by the powerdown bench) is inside the latch delay that the model takes from its run (R38). The PD inverter and every PMOS pull moved to L=0.25, since at L=0.15 a PMOS leaks 175 nA/um at ff_hot.
     - powerdown_current at ff_hot with VDDD 1.71 V, every whole-macro bench
   * - R43
     - The noise bench integrated the ramp band from 19.8 kHz, twice its stated edge, with T = 5.12 us where the ramp runs 5.24 us.
     - serious
     - The edge is written once as 1/(2 pi^2 T), with T from the reset release (cycle 56) to count 1023 (cycle 1103) taken from the frame table: 9.68 kHz. The noise figure rose by 2.5 to 4.3 uV.
     - noise, noise_stretch
   * - R44
     - The ramp measure passed a flat or falling ramp.
     - serious
     - It fails on a slope that is not positive and on a span outside 0.336 to 0.717 V over 1024 counts, the spread of VREF/(R Cint) over the kit's resistor and MIM corners and temperature, widened for the wiring across Cint.
     - tests of the measure with a flat and a falling ramp
   * - R45
     - The wake-up measure passed when both frames read the same wrong code.
     - minor
     - The settled code must lie within the code that the input, the lead-in and the ramp's own slope give, plus the preamp delay (30 to 50 ns) and 4 mV of offset.
     - tests of the measure, wakeup
   * - R46
     - The model drew its comparator noise afresh at every latch edge, though the preamp correlates it over about eight edges. A failed measure kept its value from the pass before.
     - minor
     - The noise is filtered with the preamp's time constant (noise_tau, 25 to 37 ns, from an AC run of the block), at the rms that the noise bench gives. Every measure of the comparator deck is cleared before its pass and checked after it, and a failed one stops the bench.
     - model bench and its tests
   * - R47
     - The track-and-hold's PMOS never conducted over the input range, unlike its comment. The VREF pin's load was not in the pin table. The bias generator's margins were printed nowhere, and only its tail branch was cascoded.
     - minor
     - The PMOS carried at most 5.6% of the input gate's current, at 0.69 V and 125 C, and none at ss_cold, so it and its inverter were removed. The pin table gives VREF's peak currents, charge per frame and power-down current. Both reference mirrors have input cascodes and seven outputs are cascoded. Four stay plain for lack of headroom, each with its reason in the cell. The bias_margins bench prints every mirror and cascode margin at every corner.
     - design figures (bias_margin), power bench (VREF figures)
   * - R48
     - The frame's cycles were typed into about ten files.
     - minor
     - benches/frame.inc holds them. The decks, the measure windows, the noise band and the model bench read it, and a unit test holds the controller's and its testbench's parameters to it.
     - tests/test_frame_table.py
   * - R49
     - With 5 kOhm in series with VIN, 16 mV read 19 after a frame that read 960 and 10 after a frame that read 19 at tt. X's pull back to VB at cycle 1104 kicked plate A through Cs.
     - serious
     - SAMPLE rises one cycle after the decision, while plate A is still grounded, so X is at VB before plate A is released in every frame that decides. After an overrange frame X is still pulled up at cycle 1104, which sets the largest source impedance to 1 kOhm (R50). The datasheet gives the input's equivalent circuit and the tracking error against the source impedance at every corner.
     - memory bench at 1 kOhm (an overrange frame, a high code and a low one before the same low input), tracking bench, ramp_sample_shift
   * - R50
     - R49 and R40 share the window from cycle 1104 to the sampling edge. Holding plate A at VSS until X is back at VB costs tracking time, and a later TRACK step kicks RAMP closer to the sampling edge.
     - serious
     - The early SAMPLE costs no tracking time, and TRACK still rises at 1105. Only an overrange frame kicks plate A. With 2.9 kOhm that kick left plate A 1.0 mV high at fs_hot_highrc, and with 1 kOhm 20 uV (scratch deck on the ramp rig), so 1 kOhm is the datasheet's figure. RAMP at the sampling edge with the full input against none is a row of its own, ramp_sample_shift. It read 0.268 LSB at fs_hot_highrc with the 4 um assist switch and 0.193 LSB with 8 um, against 0.1 LSB, and 0.070 LSB with 24 um (ramp bench, extracted integrator). A step on plate A kicks RAMP through Cr, and the reset loop then recovers over about five cycles.
     - ramp_sample_shift, memory bench
   * - R52
     - The three work orders would add 50 to 90 CPU-minutes to a CI at 159 of 180.
     - serious
     - Both power-down cases share one transient, and the macro bench runs with reltol=2e-3 (codes equal at every corner, about a tenth faster). The README gives the CPU-minutes of every bench from the clean-clone run. That run took 47 minutes and 271 CPU-minutes on 8 cores, over the budget, because the agreement now converts the macro bench's own sequence on the transistors (R39), whose overrange frame clocks the latch at every count. This stays open.
     - README
   * - R55
     - A level shift on the latch clock moves its charge onto VDDA, and a cascoded bias adds more.
     - minor
     - Active power is 1.196 mW at tt against 1.3 mW (1.166 mW before the repairs).
     - active_power
   * - R56
     - The bench sources of CLK, RST_N and PD swung to vdd, so a pin wired into a VDDA gate without a level shift would pass.
     - minor
     - The pin sources, the kit buffers and the bridges take vddd, and the crossings configuration puts vddd at the far end of the supply range from VDDA.
     - every whole-macro bench
   * - R59
     - An off-chip IREF source's pad, package and board slow the bias start-up, and the first code after the wait fails the wake-up row at fs_hot_highrc.
     - major
     - None in the circuit. The datasheet limits the capacitance on IREF.
     - no bench
