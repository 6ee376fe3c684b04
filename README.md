# kloslope

kloslope is a 10-bit single-slope ADC hard macro on SKY130 for a sensor-readout channel. It converts a ground-referenced input of 0 to 0.5 V at 180 kS/s from a 200 MHz count clock, has a power-down state with a 2 us wake-up, and runs from 1.71 to 1.89 V over -40 to 125 C. The analog blocks are hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, and the controller is synthesisable SystemVerilog for sky130_fd_sc_hd.

A Miller integrator makes a ramp that starts at VREF. The input is sampled as charge on a node X that also sees the ramp through a matched capacitor, so X returns to its sampled level VB when the ramp has risen by exactly VIN. The comparator therefore decides with both inputs at VB for every code, and the controller latches the count at that instant.

```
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
```

## Results

Four sign-off configurations run in CI. `signoff run signoff/kloslope_integrator.toml` judges the drawn integrator alone and `signoff run signoff/kloslope.toml` judges every row of the specification, and both end in `SIGNOFF PASS` on this revision. `signoff/kloslope_comparator.toml` and `signoff/kloslope_track_hold.toml` hold the noise rows of the comparator and the track-and-hold, which are not drawn yet. They end in `SIGNOFF OPEN`, with those two rows in `signoff/pending`, and their noise figure is met on the schematic. Every transistor bench simulates the extracted integrator, with the other analog blocks as their schematics. INL, DNL and SFDR come from the real-number model in `model/`, whose parameters the model bench simulates at each corner. The worst of the four corners tt, ss_cold, ff_hot and fs_hot_highrc is named, and the datasheet gives every corner.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| ramp_linearity | at most 0.35 mV | 0.031 mV | ss_cold | extracted integrator, both configurations |
| stability_reset | at least 60 deg | 69.9 deg | ss_cold | extracted integrator |
| stability_ramp | at least 60 deg | 72.7 deg | ss_cold | extracted integrator |
| inl | at most 1 LSB | 0.116 LSB | fs_hot_highrc | model |
| dnl | at most 0.5 LSB | 0.055 LSB | fs_hot_highrc | model |
| sfdr (stretch) | at least 66 dB | 82.7 dB, met | ss_cold | model |
| model_agreement | at most 1 LSB | 1 LSB (0 at the other three corners) | ss_cold | model and whole macro, on the macro bench's own sequence |
| noise | at most 200 uV rms | 108.6 uV rms | ss_cold at 125 C | extracted integrator, other blocks schematic, .noise estimate |
| noise_stretch (stretch) | at most 120 uV rms | 108.6 uV rms, met | ss_cold at 125 C | as noise |
| code_steps | at most 2 LSB | 0.79 LSB | tt | whole macro |
| code_steps_typical | at most 1 LSB | 0.79 LSB | tt | whole macro |
| code_steps_mismatch | at most 2 LSB | 0.88 LSB | tt, sample 2 of 5 | whole macro |
| wakeup | at most 2 LSB | 0 LSB | every corner | whole macro |
| powerdown_current | at most 5 uA | 0.338 uA | ff_hot, VDDD 1.71 V, VDDA 1.89 V | whole macro |
| active_power | at most 1.3 mW | 1.196 mW | tt | whole macro |
| logic_bench | no failure | 0 failures | | model and controller RTL in Icarus |
| logic_reset | no unknown output | 0 | | controller RTL in Icarus |
| flow_violations | none | 0 | | stock OpenROAD flow, sky130hd |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 0.179 ns, 1.755 ns | | routed controller, 5% derate |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.541 ns, 0.166 ns | | routed controller, 5% derate |
| ramp_start_shift (own row) | at most 0.1 mV | 0.041 mV | ff_hot | extracted integrator |
| ramp_sample_shift (own row) | at most 0.1 LSB | 0.070 LSB | fs_hot_highrc | extracted integrator |
| powerdown_current_iref_on (own row) | at most 5 uA | 0.341 uA | ff_hot | whole macro |
| powerdown_settled (own row) | at most 5% | 3.7% | fs_hot_highrc (judged at the two 125 C corners) | whole macro |
| DRC, LVS (integrator) | no violation, match | no violation, match | | layout |
| noise of the comparator and the track-and-hold alone | at most 200 uV rms | open: not drawn yet (met on the schematic) | | their own configurations |

Four planted faults are caught: an OTA cascode bias device drawn too weak (INL up to 1.69 LSB on the model), a wake-up count of 40 (10 failed checks of the controller bench), a missing power-down pull (34.3 to 35.2 uA with the reference current on) and the OTA pair's well on VDDA (LVS). `signoff/pending` holds the two noise rows of the blocks that are not drawn yet.

`make design-figures` runs the OTA and preamp benches that need the schematic, because their device probes do not survive extraction, and judges five rows of the project's own: the OTA's noise factor at 125 C (at most 3) and the least margin beyond vdsat of the OTA, the preamp and the bias generator, each at least 50 mV (bias generator 51.1 mV at ss_cold, the thinnest). `make crossings` runs the benches once, outside CI, at six corners that the specification's ranges also allow, `make mismatch-figures` runs the model's block runs in five mismatch samples, and `make input-figures` runs the tracking error against the source impedance and the memory of the previous code at 1 kOhm at every corner. The datasheet records their figures. The crossings and the mismatch figures were not rerun for this revision, and the datasheet says so.

The rows marked as own are the project's additions to the locked rows. They keep the ramp start and RAMP at the sampling edge clear of the step from a full input, and the power-down current low and settled when the reference current stays on.

## Getting started

You need the kit under `$PDK_ROOT/sky130A`, ngspice 45 with its Icarus Verilog bridge (d_cosim with `ivlng`), Icarus Verilog, Verilator 5 for the model's harness, Yosys, Magic and Netgen for the integrator layout, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD and KLayout, Python 3 with NumPy, and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the controller for ngspice and the model's harness, draws the integrator, and converts three DC inputs on the transistor macro at tt, printing the codes |
| `make test` | runs the unit tests, the controller tests, the schematic-only design figures and both sign-off configurations, which include the model bench, the controller bench and the flow, then prints `signoff/pending` (this is what `.ci/run` calls) |

`.ci/run` installs what the tests use (pytest) and then calls `make test`.

On 8 cores a clean-clone run of `.ci/run` with an empty HOME took 47 minutes and 271 CPU-minutes (user time), which is over the project's budget of 30 minutes and 180 CPU-minutes. The table gives the CPU time of each bench in that run, summed over its corners and samples from the process accounting of every simulator that ran in the clone (the flow, whose tools run elsewhere, is in the user time only).

| Configuration and bench | Runs | CPU-minutes |
|---|---|---|
| kloslope: macro | 4 corners and 5 mismatch samples | 116.4 |
| kloslope: agreement | 4 | 59.0 |
| kloslope: wakeup | 4 | 24.8 |
| kloslope: powerdown | 4 | 12.5 |
| kloslope: the powerdown_pull fault (powerdown again) | 4 | 11.5 |
| kloslope: model | 4 | 11.1 |
| kloslope: power | 1 (tt) | 10.5 |
| kloslope: the ota_cascode_bias fault (model again) | 4 | 10.4 |
| kloslope: ramp | 4 | 3.1 |
| kloslope_integrator: ramp | 4 | 2.7 |
| design figures: OTA, preamp and bias generator | 16 | 1.5 |
| kloslope: noise, stability | 8 | 0.4 |
| kloslope_comparator, kloslope_track_hold: noise | 8 | 0.2 |
| builds, unit tests, controller tests, logic, flow | | about 7 |

Every whole-macro run (macro, agreement, wakeup, power) took 12 to 15 CPU-minutes with eight runs sharing the cores, against about 9 when run alone. The agreement bench now converts the macro bench's own sequence on the transistors, overrange frame first, and that overrange frame, with the latch clocked at all 1024 counts, is about half of each macro and agreement run. A looser time-step tolerance (trtol 20), a print step of 1 ns and a largest step of 2.5 ns were each tried on the macro bench at tt and saved nothing (720 to 726 CPU-seconds against 719, the same codes), so the steps are set by the clock and latch events, not by the solver's limits. `reltol=2e-3` in the macro deck saves about a tenth with equal codes at every corner. Bringing CI back inside its budget is open work.

## Conversion frame

A frame is 1111 cycles of CLK (5.555 us, 180.02 kS/s). Every analog control line is registered in the controller, leaves it through a sky130_fd_sc_hd buffer on VDDD and reaches its block through a level shifter to VDDA. The cycles are kept once, in `benches/frame.inc`, which the benches and measures read and a unit test holds the controller to.

| Cycle | Event |
|---|---|
| decision + 1 | SAMPLE rises and pulls X back to VB while plate A is still grounded, so the next frame does not see the previous code |
| 1104 | RAMP_RST and BOOST rise, HOLD_GND falls. SAMPLE rises here if no TRIP came, and OVR with CODE 1023 is given. BOOST raises the OTA currents and closes a switch that pulls RAMP toward VREF |
| 1105 | TRACK rises: plate A follows VIN from VSS while X and Y are held at VB and the ramp resets |
| 30 | SAMPLE falls: the sampling instant |
| 31 | TRACK falls |
| 32 | HOLD_GND rises: plate A to VSS, with BOOST still on so that RAMP is held through the step |
| 48 | BOOST falls, and the OTA's reset loop alone sets the ramp start |
| 56 | RAMP_RST falls: the ramp starts, 24 counts before count 0, so that the preamp's delay of eight to ten counts never reaches back to the ramp's first cycles |
| 76 | latch clock enabled |
| 80 to 1103 | count 0 to 1023. TRIP is sampled as a level on each CLK edge, and the first count with TRIP high is latched into CODE with a one-cycle VALID. The latch clock stops once the decision is in. |

While RST_N is low, while PD is high and for 400 cycles (2 us) after PD falls, the controller holds TRACK, SAMPLE, RAMP_RST and BOOST high, HOLD_GND low and the latch clock stopped, and READY low. Frame 0 starts from that state.

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and controller supplies, each 1.71 to 1.89 V in either order, one ground |
| VIN | analog in | input, 0 to 0.5 V nominal span, 8 pF switched each frame, source impedance at most 1 kOhm |
| VREF | analog in | reference voltage, 0.45 V: ramp start, OTA common mode and, through R, the ramp slope. It carries the reset's charge (see the datasheet's pin table) |
| IREF | analog in | reference current, 10 uA sunk into the macro. Feed it from a source with no more capacitance on the pin than an on-chip wire or a bare pad. More capacitance slows the bias start-up after power-down release, and with the pad, package and board of an off-chip source the first conversion after the 2 us wait fails the wake-up row at fs_hot_highrc. |
| CLK | in | 200 MHz count clock |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, 1 = off |
| CODE0 to CODE9, VALID | out | result, and a one-cycle strobe when it is loaded |
| OVR | out | no decision within 1024 counts (CODE = 1023) |
| READY | out | the wake-up wait has passed |

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file: bias, OTA, integrator, track-and-hold, preamp, latch, comparator, level shifter, analog top and the macro |
| `layout/` | the Magic Tcl script that draws the OTA and the integrator (`make layout` writes them to `build/layout`) |
| `rtl/`, `sim/` | the controller and its d_cosim wrapper |
| `model/` | the real-number model of the macro and the harness that the model bench runs |
| `flow/` | the controller's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice benches, the frame table `frame.inc`, `measure.py`, which turns their data files into figures, the model bench (`model_bench.py` and its block decks) with `linearity.py`, the controller bench script, and the configurations for the crossings, the mismatch figures, the input figures and the schematic-only design figures |
| `signoff/` | the sign-off configurations (the macro, the drawn integrator alone, and the comparator and the track-and-hold alone, which are not drawn yet), the locked limits and the pending list |
| `tests/` | unit tests of the measurements, the loop-gain formula, the model bench and the flow figures, the controller's testbenches and the planted faults |
| `doc/` | datasheet, design review and design notes |
