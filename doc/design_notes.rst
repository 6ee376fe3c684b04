Design notes
============

Each entry is a failure met while designing kloslope, with its cause and the fix. Figures are from the schematic in the benches named, unless an entry says that they come from the extracted core.

Ramp generator
--------------

Mirror could not source the boosted sinks
   The first OTA had 10 um PMOS loads sized for 4 uA. With BOOST doubling the folding sinks, the mirror node fell to 0.13 V, the loads went into triode, and RAMP recovered from plate A's step at about 10 uA instead of 40 uA. The loads were widened, so that the mirror can carry the boosted current.

Plate A's step reached the ramp start
   Grounding plate A two cycles before RAMP_RST fell left RAMP 10 mV off its level at VIN = 0.3 V, and the ramp started from there. The frame then grounded plate A at cycle 34 with BOOST on and released the reset at 64. In the ramp bench the ramp at count 0 moved by 0.04 to 0.06 mV between a frame with no input and one after a 0.65 V step. The present frame keeps the 16 cycles from plate A to BOOST falling (see the ramp start entries below).

Reset from the top too slow with X held
   With SAMPLE high from cycle 1104, RAMP drives Cr into a held X, 8.5 pF in all. The reset had not settled by the sampling edge, and RAMP at that edge moved by 1 to 4 mV with the input. BOOST now also adds tail current (80 uA in the final cut), which raises the pair gm and so the speed of the linear settling.

Boost edges disturbed the main bias lines
   The boost sinks first shared the OTA sink line, which hung on the reference pin through a 20 kOhm filter with 6 pF of gates, a 120 ns time constant. Every boost edge kicked that line and the OTA currents settled for hundreds of ns. The boost sinks and the boost tail now have bias lines of their own, and the sink line is a diode of its own with a MIM decoupling capacitor.

VB recovered too slowly
   VB was a 30 kOhm resistor node. Every TRACK edge pushes Cs VIN into X, and so into Y and VB, and VB recovered with a 1 us time constant. X and Y still agreed, but their slow movement coupled into RAMP through Cr at the sampling edge. VB is now the source of an NMOS follower with a 100 uA sink, and the resistor sets its gate through a replica.

Ringing at ff_hot
   With 4 uA in the cascodes the folding pole sat near the boosted loop's crossover. The boost-off step rang at ff_hot and bent the first 16 counts of the ramp, 1.1 mV from the best-fit line. The cascodes now carry 12 uA.

Reset loop phase margin near 60 deg
   The 24 um by 2 um mirror loads put a pole at about 30 MHz, and the reset loop kept only 59 to 60 deg at ss_cold and ff_hot. Loads of 16 um by 1 um move that pole up, and the reset loop has 70 to 76 deg.

Noise 337 uV at 125 C
   The first full noise run gave 325 to 337 uV against 200. Device by device, RAMP's noise at the sampling edge came mostly from the VB reference chain (the 10 uA mirror, the 30 kOhm resistor and the replica), which reached RAMP through X and Cr, and then from the OTA's folding sinks. Three changes brought the total to 188 to 191 uV: a 20 pF gate capacitor on the follower's gate with 40 uA through a 7.5 kOhm resistor, folding sinks half as wide (their gm falls while 95 mV is left across them at the ramp start at ff_hot), and a boost tail of 80 uA, which raises the pair's gm against the sinks during the sampling edge.

Folding sinks dominated the OTA noise
   The kit's nfet_01v8 has a thermal-noise gamma of 2.3 to 3.1, so plain folding sinks at gm_sink/gm1 = 1.05 gave 71% of the OTA's white noise, and .noise read 1.5 times the textbook density. Each 10 uA sink unit now stands on 10 kOhm of res_high_po, the fold is skewed (30 uA in each half of the pair, 10 uA in each cascode), and the BOOST sinks are switched below their own resistors. At 125 C the noise factor is 2.24 to 2.50 while ramping and 2.10 to 2.33 in reset (``make design-figures``, schematic). Sinks of 10 um by 1 um, narrower loads, a 7 by 100/1 pair and extra filtering were tried on the way and did not reach a noise factor of 3.

Cascode margin followed the resistor corner
   With the folding nodes set by a fixed cascode replica, the degenerated sinks kept 4 to 8 mV beyond vdsat at the high resistor corner, because their drop rises with the resistor. The NMOS cascode line now stands on two sink resistors at half the sink current, so the folding nodes move with the sink drop, and the sinks keep 62 mV or more at every corner.

Load mirror in triode in the boosted reset
   At ss_cold the load mirror was 3 to 17 mV into triode at the sampling edge with the reset current. The PMOS cascode line drops 110 kOhm from VDDA, which leaves the mirror 100 mV beyond vdsat.

Tail squeezed at cold in reset
   A boost tail of 36 um gave the tail 35 mV at ss_cold. Two 50 um units give 56 mV and more.

Reset loop phase margin with a wide pair
   A pair of 7 by 100 um at L = 1 um left 61.4 deg in reset. At L = 0.75 um the gate capacitance with the reset switch's 400 Ohm moves its pole up.

Tail line noise at the sampling edge
   The tail and boost lines carried their diodes' noise into RAMP at the sampling edge, where the mirror no longer cancels it. A 2.5 pF MIM on each line filters it.

Reset loop phase margin on the drawn core
   The extracted wiring adds about 210 fF to each folding node and 590 fF to the tail, and the boosted reset loop fell from 63.0 to 54.3 deg at ss_cold. In scratch runs on the extracted netlist, removing the folding-node wiring alone gave back 6 deg and the tail wiring 2.4 deg. Two MIM units of 2.5 pF in all now load OUT. With 5 pF the recovery from plate A's step was 1.07 mV from its level at the ramp start at ss_cold, against the own limit of 0.1 mV.

Reset too slow after an overrange frame
   The first code after an overrange frame read 58 against 19 at tt on the schematic. Runs with the earlier OTA and the new comparator, and with the new OTA and the earlier comparator, placed the fault in the OTA. After an overrange frame X is below VB, so the reset must move about 2.5 times the usual charge through Cr, and the OTA slewed at 3 to 5 V/us with its folding nodes pulled down by the cascode current. A 4 um by 1 um switch now pulls RAMP to VREF while BOOST is high, and the macro bench reads 19, 51 and 84 at tt.

Comparator
----------

Too little stage 1 gain for a PMOS second stage
   A resistor-loaded PMOS stage gains about gm/Id times its output common mode, about 5 when that common mode must stay at or below 0.45 V for a PMOS second stage at ss_cold. Stage 1 now sits near 1.1 V with a gain near 12, and stage 2 has NMOS inputs.

Preamp noise 40 uV at ff_hot
   Stage 2 had no band limit and gave 24 uV of it. A 0.2 pF MIM across the stage 2 outputs and a larger stage 1 capacitor brought the preamp's own bench to 27.8 uV at X.

Preamp out of saturation at the high resistor corner
   At 125 C with high R and MIM, VB (40 uA into 7.5 kOhm) and the first-stage load (80 uA into its resistors) both rose with the resistor corner, the first-stage pair left saturation at the decision, and the preamp's gain fell from 42 to 6.5. The noise bench read 319 uV at fs, 1.71 V. VB now takes a 20 uA share from IREF and a Vgs/R share that falls with temperature, the stage 1 loads are NMOS on copies of the VB resistor at the IREF share alone, so the stage 1 common mode follows VB, and the stage 1 tail is fed from a wide diode. The preamp keeps 137 mV or more beyond vdsat at every corner.

Power-down current in the latch
   PMOS at L = 0.15 um leak 0.19 uA/um at ff_hot, 0.61 uA in all. Every PMOS of the latch has L = 0.25 um, 6 nA in power-down.

Hysteresis from the output latch
   A NAND set-reset latch on the decision nodes loaded the two sides differently in its two states, more than 18 mV of hysteresis at the latch input. Equal inverters on both decision nodes now drive a NOR latch.

Wrong decisions at long time steps
   In the bench used while sizing the comparator (not kept in the repository), the latch resolved the wrong way for inputs up to 60 mV when ngspice took steps above 50 ps across the clock edge, so that bench capped the step at 40 ps. The whole-macro benches leave the step to ngspice, which keeps trtol at 1 when XSPICE devices are present. One frame of the macro at tt was run with the step capped at 40 ps and with the bench's own settings, on the schematic of the revision before the OTA resize. Both gave code 49, and VALID rose at 2687.68 ns and 2687.65 ns, so the benches keep their settings.

Whole macro
-----------

First frame after an overrange frame read 13.6 LSB high
   X ends an overrange frame below VB and every other frame above it. When SAMPLE rose at cycle 1104, X was pulled up and pushed RAMP up through Cr, so the reset ran late, and VB (100 uA follower) and X (3.5 um switches) were still settling at the sampling edge. At tt the first frame after the overrange frame read 13.6 LSB above the prediction. Sb and Sy are now 20 um wide and the follower sinks 200 uA. In a bench with the same frames, RAMP at the sampling edge now differs by 0.12 mV between that frame and the next.

Time reversal in the Icarus bridge
   When ngspice rejects a time step after d_cosim has advanced Icarus, the bridge prints "Error: time reversal", and sign-off voids the run. It happened at the PD edge of the power-down bench with trapezoidal integration, and in the macro bench when trtol was raised to 7 to save time. Every bench now runs with Gear integration and the default trtol.

Quantization in the code steps
   A step between two codes carries up to 1 LSB of quantization against a prediction that is not a whole number, so the tt row, at 1 LSB, could fail with no real error. With a predicted step of 48.0016 counts a step of 47 read 1.0016 LSB. The three inputs became 13.1, 28.639 and 44.178 mV, so each predicted step at tt was 32.24 counts, and quantization alone gave at most 0.76 LSB. With the present frame they are 16.0, 31.539 and 47.078 mV, since the longer lead-in lowers every code by 8.

Source impedance moved one code
   With a 2 kOhm source in place of 500 Ohm, the second input read 64 in place of 65 at tt. Sb's charge at the sampling edge depends on how fast plate A and X settle, and from 500 Ohm to 2 kOhm the sampled level of X moved by 0.103, 0.135 and 0.107 mV at inputs of 10, 30 and 60 mV, nearly a common offset that carried one code across its edge. The input placement above keeps such a shift from passing the limit. The macro bench takes the source resistance as the parameter rsrc.

Jittered clock in the Icarus bridge
   A clock given as a PWL with 300 ps edges and a seeded jitter of up to 20 ps was reported to stop ngspice with a time reversal in the bridge under Gear. With the benches' settings it ran clean through one frame at all four corners, on the revision before the OTA resize (codes 49, 31, 36 and 70), so no bench limit was set.

Power-down pull left out, not seen with IREF off
   With the reference current off, every bias line is held at its off level by its own diode, so leaving out any one power-down pull moved the current at ff_hot from 0.97 uA to at most 1.43 uA. A row with the reference current still on was added. There, leaving out the pull on the reference line gives 26.9 uA at ff_hot, and the design gives 0.97 uA.

Ramp start seen through the preamp delay
   The first model bench runs gave an INL of 2.82 LSB at fs_hot_highrc and 0.91 LSB at tt, all in codes 1 to 10. The preamp delays the decision by eight to ten counts, so with 16 counts of lead-in count 0 was decided on X only six to eight cycles after the reset switch opened, while RAMP was still recovering from the switch's release. A slower RAMP_RST edge (up to 20 ns) only spread the dip. The frame now starts the ramp at cycle 56, 24 counts ahead of count 0, and moves sampling, plate A and BOOST two cycles earlier (design review, R36).

Frames tried for the longer lead-in
   Sampling at 32 with BOOST falling at 44 gave an INL of 0.04 LSB, but the ramp after a full input step started 0.22 mV higher at tt and 0.71 mV higher at fs_hot_highrc, and the model, which takes its ramp from such a frame, read 2 to 4 codes above the transistor macro. Plate A's step needs BOOST for 16 cycles. Sampling at 26 kept that, but at fs_hot_highrc the first code after an overrange frame read 24 against 31, with RAMP still 1.2 mV low at the sampling edge. Sampling at 28 still read 27 against 30, with RAMP 0.4 mV low and X 0.39 mV above Y. This was put on the preamp's recovery from saturation (R37), but it was the reset (see the memory of an overrange frame below). Sampling at 30 reads 31. In ramp bench runs at the four corners, 14 cycles of BOOST after plate A or 6 cycles from BOOST to the ramp start left up to 0.19 mV of start shift at fs_hot_highrc.

Memory of an overrange frame was the reset
   The first code after an overrange frame read one to two counts low at fs_hot_highrc, which R37 put on the preamp. Runs of a scratch deck on the ramp rig (an overrange frame, then 16 mV, latch clock stopped, not kept in the project) showed the reset instead. When SAMPLE pulled X up from 187 mV below VB, VB dipped 25 mV and RAMP was pushed 36 mV above its top, and the reset loop then undershot. At the sampling edge RAMP was 34 uV low, X 25 uV above Y and plate A 21 uV short, against the frame that followed an in-range frame. Starting the reset three cycles after SAMPLE made it worse (RAMP 92 uV low), because the OTA absorbs the kick slowly in the ramp state and the reset lost three cycles. An assist switch 8 um wide (about 0.75 kOhm) left 15 uV on RAMP, 6 uV between X and Y and 10 uV on plate A.

RAMP kicked by the input step at the sampling edge
   The ramp bench's new row, RAMP at the sampling edge after a 0 to 0.65 V input step against the frame before, read 0.268 LSB at fs_hot_highrc with the 4 um assist switch, against 0.1 LSB. TRACK steps plate A by the full input at cycle 1105, X kicks RAMP through Cr, and the reset loop recovers over about five cycles. With 8 um it read 0.193 LSB, in a scratch copy with 16 um 0.098 LSB and with 32 um 0.052 LSB. The switch is now 24 um by 1 um (0.070 LSB), drawn as twelve fingers in the integrator's layout, where a taller device with two fingers broke the li and met1 spacing to its neighbour.

Plate A remembered the previous code
   With 2.9 kOhm in series with VIN at tt, 16 mV left plate A at 16.11 mV after a frame at 0.44 V and at 15.69 mV after a frame at 16 mV in the scratch deck, about one LSB apart. X's pull back to VB at cycle 1104 kicked the floating plate A through Cs. Holding plate A at VSS four cycles longer still left 0.14 mV and cut the tracking time. SAMPLE now rises one cycle after the decision, while plate A is grounded, and the two cases agree within 1 uV. After an overrange frame X is still pulled up at cycle 1104, and at fs_hot_highrc with 2.9 kOhm plate A was 1.0 mV high at the sampling edge, because VB recovers from its dip in about 50 ns and plate A follows X through the source. With 1 kOhm it was 20 uV, so the datasheet gives 1 kOhm as the largest source impedance.

Power-down current with VDDD below VDDA
   With VDDD at 1.71 V and VDDA at 1.89 V at ff_hot, the control lines left the PMOS of the inverters on VDDA partly on, and the power-down current was 8.05 uA against 5. Every line now passes a level shifter inside the analog top. The PD inverter and the PMOS pulls of the bias generator also moved from L=0.15 to L=0.25, because at L=0.15 a PMOS leaks 175 nA/um at ff_hot and the inverter alone leaked 0.35 uA.

Power-down current still falling when read
   The preamp's bias diodes and VB had no pull, so the power-down current at ff_hot fell from 2.11 to 1.27 uA between 3 and 12 us after PD. The preamp now pulls nbias to VSS and tbias to VDDA, VB is pulled to VSS, and the two windows of each case agree within 3.7% at the 125 C corners (powerdown bench).

Exact cascoded copies moved the OTA's fold
   With cascoded outputs the bias lines became exact copies of the reference, where the plain copies had run a few percent off, and the OTA's folding cascode current (the difference of a 40 uA sink and a 30 uA pair side) and its margins had rested on those currents. Five widths now hold the old line currents (XMN1, XMN2, XMN3, XMP2 and the preamp's xbu), each with its reason in the cell, and the OTA and preamp currents stay within 2.4% of the earlier cut, the OTA cascode current within 5%.

Model
-----

Sampled ramp level read inside the sampling kick
   The SAMPLE edge kicks RAMP through Sb and Cr by up to 15 mV within a nanosecond. The first model bench read the ramp level 1 ns after the edge and placed every code 20 to 34 counts below those of the transistor macro. The level is now read 0.2 ns before the edge.

Charge on X taken away from VB
   The next model bench took Cs/Ctotal and Cr/Ctotal from X - Y after sampling and during the ramp, with X up to 0.3 V from VB. There the capacitance on X is not linear: in the track-and-hold run at tt, X - Y after sampling gave Cs/Ctotal of 0.460 for inputs below 17 mV, 0.458 from 17 to 48 mV and 0.454 above, and the model read up to 2 codes above the transistor macro. The comparator decides with X back at VB, where that capacitance does not enter. The model bench now takes Cs/Cr and the offset from the ramp swing at which X - Y returns to zero, in a run of four frames that sample 30, 150 and 300 mV, and Cr/Ctotal from X - Y within 20 mV of that point. It prints how far the three swings lie off their line.

Agreement with the model's noise on
   The first agreement runs drew the model's comparator and sampling noise, while the transistor transient has none, so the model's codes carried an error that the transistors' codes do not (at tt the third input read 87 with the noise and 86 without). The agreement bench now runs the model with its noise off.

Icarus too slow for the histogram
   The model runs about 20 conversions a second in Icarus and about 1,850 in Verilator, and the bench needs some 80,000 a corner. The bench runs the harness built by Verilator, and the controller bench and the reset test run the model in Icarus, so the model compiles without warnings in both.

Icarus 13 and Verilator traps in the model
   In Icarus 13 a case statement on strings was miscompiled, a method call on an array element and a waiting task with an element of a dynamic array as its output crashed vvp, and the string "\\r" was read as the letter r. Verilator's $sscanf returns -1 where Icarus returns the count of conversions. The model splits and checks the tokens of its parameter file itself. Before reset Icarus sees latch_clk pass through x, which drew extra noise samples, so the model ignores those edges and both simulators draw the same sequence.

Comparator delay read behind the bench's source
   The comparator block run took the preamp's delay from the ramp source's crossing, behind the 200 Ohm and 17 pF that stand for Ctotal at the comparator's inputs, which added 3.4 ns (0.7 count) at every corner, and the model read one code above the transistors. The delay is now read from the comparator's own input crossing, and the latch delay comes from a latch pass in the same deck instead of a typed-in 1.5 ns.

Benches
-------

Whole-macro runs too slow with the extracted integrator
   The extracted integrator has about 220 device instances against 71 in its schematic, because every finger and dummy is a device. With the macro bench also simulating a copy of the integrator for the slope, one macro run took over 20 minutes, and all of CI would have needed about 400 CPU-minutes. The macro bench now fits the slope to the macro's own ramp in frame 2, stops after the third decision, and the transient benches use KLU (13% faster in a ramp bench run). A macro run now takes about 8.5 minutes, and a clean-clone CI run 132 CPU-minutes.

Active power over frame 0
   The power bench ran two frames and measured the second, and at 11 minutes it was the longest run of CI. Frame 0 opens from the held state, which is the state at the end of every frame, so the bench now measures frame 0 and stops a frame earlier. It gives 1.166 mW at tt, as the second frame did.

Measures with param in batch mode
   In a deck run with ``-b`` and a control section, ``.meas ... param=`` printed its value once and then failed with "insertnumber: fails". The margins of the ramp bench are computed with ``meas`` and ``let`` inside the control section.

Controller
----------

Double clocking through adc_bridge
   adc_bridge gives x between its thresholds, and in Verilog both 0 to x and x to 1 are rising edges, so a time step inside the band clocked the controller twice. The d_cosim wrapper holds each input's last 0 or 1 through x.

Unknown inputs at time 0
   ivlng applies its first zeros before any Verilog process waits, so the controller saw x until the first ngspice event. The wrapper uses ``always_latch``, which runs at time 0, and the synchronised reset is ANDed into latch_clk.

Gate latch mapped badly
   A gate latch with a reset was mapped to a plain latch with logic on its gate, and a low-power cell was picked. The latch now has no reset, and synthesis excludes the lpflow cells.

ngspice waits for ever on a missing image
   ngspice lowers the case of the path in sim_args, and when ivlng cannot open its image ngspice hangs. The image path stays lower case, and the controller test runs ngspice under a timeout.

Flow slack at each corner
   With CORNERS = slow fast the flow's final report and metrics give only the worst slack over both corners. A hook run in the final report's session writes the worst path of every group at each corner, and the figures are read from it and checked against the flow's own worst slack.

No Liberty at the supply and temperature edges
   sky130_fd_sc_hd has no Liberty at 1.71 V, 1.89 V or 125 C. The flow times at ss, 1.60 V, -40 C (slower here than ss at 1.60 V and 100 C) and at ff, 1.95 V, -40 C, both just outside the supply range.

Ripple counter from the adder map
   The platform's adder map built the frame counter as a ripple chain of half adders, which missed setup by 0.9 ns at ss, 1.60 V, 100 C. ABC now maps the adders.

Hold on trip at the slow corner
   With both corners in one session the flow takes the fast corner's latch_clk delay for hold at the slow one. With trip at 2.0 ns after the edge the slow corner read -0.13 ns of hold slack (+0.64 ns with one corner loaded). The SDC gives trip 1.5 ns after latch_clk, as the latch does, and the flow adds two hold buffers on trip.

