kloslope datasheet
==================

kloslope is a 10-bit single-slope ADC hard macro on SKY130. A Miller integrator makes a ramp from VREF, the input is sampled as charge on a node X that the ramp returns to its sampled level, and a two-stage preamplifier with a clocked latch reports the crossing to a SystemVerilog controller, which counts CLK and latches the code. The integrator is drawn in Magic and every bench simulates its extracted netlist. The other analog blocks are simulated as their schematics. Every figure on this page names its run and its view. Offset and gain error are untrimmed.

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
     - 0 to 0.5 V nominal span; the span in 1024 counts is the ramp span below
   * - VREF
     - 0.45 V from a reference source
   * - IREF
     - 10 uA sunk into the macro
   * - CLK
     - 200 MHz, one conversion per 1111 cycles (180.02 kS/s)

Corners
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistor and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.89 V
     - 125 C
     - low
   * - fs_hot_highrc
     - fs
     - 1.71 V
     - 125 C
     - high

Performance
-----------

Apart from the 2 kOhm case below, every figure in this section comes from one run of ``signoff run signoff/kloslope.toml`` on this revision, with the extracted integrator in every bench and the other blocks as schematics. Noise is an estimate from .noise at 125 C, because ngspice has no periodic noise analysis and its devices are silent in a transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Ramp deviation from its best-fit line (mV)
     - 0.35
     - 0.020
     - 0.032
     - 0.013
     - 0.032
   * - Ramp step (mV per count)
     - 
     - 0.461
     - 0.630
     - 0.567
     - 0.342
   * - Ramp span in 1024 counts (V)
     - 
     - 0.472
     - 0.645
     - 0.580
     - 0.350
   * - Ramp start shift after a 0.65 V input step (mV)
     - 0.1
     - 0.043
     - 0.048
     - 0.059
     - 0.032
   * - Phase margin in reset, after BOOST falls (deg)
     - 60
     - 73.1
     - 69.6
     - 71.4
     - 73.5
   * - Phase margin while ramping (deg)
     - 60
     - 75.4
     - 72.4
     - 73.8
     - 75.7
   * - Noise, input-referred at 125 C (uV rms)
     - 200 (stretch 120)
     - 99.3
     - 110.0
     - 107.3
     - 93.6
   * - Code step error, three inputs after an overrange frame (LSB)
     - 2 (1 at tt)
     - 0.71
     - 0.67
     - 0.59
     - 1.17
   * - Codes of the three inputs (13.1, 28.639 and 44.178 mV)
     - 
     - 20, 54, 87
     - 11, 35, 60
     - 13, 40, 68
     - 31, 77, 123
   * - Wake-up code error, 2 us after PD falls (LSB)
     - 2
     - 0
     - 0
     - 0
     - 0
   * - Power-down VDDA current, reference current off (uA)
     - 5
     - 0.90
     - 0.76
     - 2.11
     - 1.45
   * - Power-down VDDA current, reference current on (uA)
     - 5
     - 0.90
     - 0.76
     - 2.11
     - 1.45
   * - Active VDDA power, input above the span (mW)
     - 1.3
     - 1.17
     - 
     - 
     - 

With five fixed-seed mismatch samples at tt the code step error ranges from 0.42 to 0.69 LSB against a limit of 2 LSB, and the codes of the lowest input range from 16 to 24 (20 without mismatch), which is the spread of the offset of the comparator and the reset.

With a 2 kOhm input source in place of 500 Ohm (``signoff sim signoff/kloslope.toml macro --corner tt --at rsrc=2000``) the codes at tt are the same, 20, 54 and 87, and the code step error is 0.71 LSB.

The noise figure is the sum in quadrature of three blocks, each referred to the input through Ctotal/Cs (2.09 to 2.10):

.. list-table::
   :header-rows: 1

   * - Contribution at 125 C (uV rms)
     - tt
     - ss_cold
     - ff_hot
     - fs_hot_highrc
   * - Track-and-hold: plate A, X and Y at the sampling edge
     - 59.6
     - 63.0
     - 62.1
     - 57.7
   * - Integrator: RAMP at the sampling edge, held by the assist switch
     - 47.1
     - 50.7
     - 48.4
     - 45.9
   * - Integrator: switch noise left on Cint at the reset release
     - 21.8
     - 23.2
     - 22.9
     - 20.8
   * - Integrator: RAMP from 19.8 kHz, as the preamp passes it to the decision
     - 39.2
     - 46.4
     - 45.7
     - 34.0
   * - Comparator: preamp from 19.8 kHz over its own bandwidth
     - 45.5
     - 53.4
     - 52.0
     - 41.6
   * - Total
     - 99.3
     - 110.0
     - 107.3
     - 93.6

While BOOST is high the assist switch holds RAMP near VREF, and the ramp starts from the OTA's own level after BOOST falls. The noise of RAMP at the sampling edge is therefore taken whole, with none of it cancelled at the reset release.

.. figure:: ramp_deviation.png

   Deviation of the third ramp of the ramp bench from its best-fit line, extracted integrator. Written by ``doc/plots.py`` from the last sign-off run.

.. figure:: loop_gain.png

   Loop gain of the integrator in reset after BOOST falls and while ramping, extracted integrator. Below about 100 kHz the ramp curves are set by the chokes that hold the bench's operating point, not by the OTA. Written by ``doc/plots.py`` from the last sign-off run.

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
     - 0.020
     - 0.032
     - 0.013
     - 0.032

The wiring adds about 210 fF to each folding node and 590 fF to the tail. It lowers the ramp step by about 4% against the schematic (0.461 against 0.482 mV per count at tt), because the wiring between the inverting node and RAMP adds about 450 fF to Cint, and it took phase margin from the reset loop, which the 2.5 pF load on OUT gives back (R35 in the design review).

Crossings
---------

The crossings are the corners that the specification's ranges also allow beyond the four locked ones. They were run once, outside CI, by ``make crossings`` on this revision: the block benches with the extracted integrator at all six, the OTA and preamp figures on the schematic, and the macro bench at the first three. Noise is taken at 125 C at every crossing, as its row asks, so the two ss crossings share one noise figure. Every row is met at every crossing.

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
     - 0.005
     - 0.051
     - 0.010
     - 0.031
     - 0.005
     - 0.037
   * - Ramp step, mV per count
     - 0.377
     - 0.345
     - 0.567
     - 0.620
     - 0.475
     - 0.342
   * - Ramp start shift, mV (0.1)
     - 0.028
     - 0.036
     - 0.060
     - 0.045
     - 0.037
     - 0.033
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
     - 0.42
     - 0.15
     - 0.59
     - not run
     - not run
     - not run
   * - Codes of the three inputs
     - 28, 69, 110
     - 32, 77, 122
     - 14, 42, 69
     - not run
     - not run
     - not run

The power-down current is the same with the reference current on. The crossing runs are in ``build/signoff/crossings``.

Conversion
----------

The input is sampled when SAMPLE falls at cycle 32 of the frame. Count k is cycle 80 + k, and the code is the first count at which the latched comparator output is high. The ramp starts 16 counts before count 0, so CODE is about VIN divided by the ramp step, less 16, plus the offset of the comparator and the reset. An input above the ramp span gives CODE 1023 with OVR. The ramp span in 1024 counts follows the resistor and MIM corners (see R11 in the design review), from about 0.35 V with the high resistor and MIM to 0.65 V at ss_cold with the low ones.

BOOST is high from the end of the ramp to cycle 50. It raises the OTA's tail and folding currents and closes a switch of about 1.5 kOhm from RAMP to VREF, so that the ramp resets from its top within the frame even after an overrange frame, and RAMP is held while plate A is grounded at cycle 34. From cycle 50 the OTA's reset loop alone sets the level from which the ramp starts at cycle 64.

Power-down
----------

PD pulls every bias gate line of the analog blocks to its off rail at once, and puts the controller into its held state on the third clock edge after it rises. After PD falls, the controller waits 400 cycles with SAMPLE, TRACK and RAMP_RST high before frame 0, so that the bias lines, VB, X and Y settle. READY rises when the wait ends.

What was simulated and what was not
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Simulated
     - Not simulated yet
   * - The whole macro on transistors with the controller in d_cosim under Icarus, at the four corners, and five mismatch samples at tt, with the extracted integrator
     - The real-number model, and with it INL, DNL, SFDR and the model's agreement with the transistors
   * - Ramp linearity, stability and noise with the extracted integrator and its real load, at the four corners
     - The controller's bench around the model, its Icarus reset test and its OpenROAD flow
   * - The integrator alone in its own configuration: DRC, LVS and the ramp on its extracted netlist at the four corners
     - Layout of any block other than the integrator: the bias, track-and-hold and comparator are schematics with wire-load estimates
   * - The OTA's noise factor and the margins of the OTA and preamp on the schematic at the four corners
     - Resistance of the integrator's wiring, since the extraction is capacitance only
   * - The controller's own testbench and its synthesis to sky130_fd_sc_hd at tt
     - Noise in a transient, since ngspice devices are silent there
   * - The crossings above, once, outside CI
     -
