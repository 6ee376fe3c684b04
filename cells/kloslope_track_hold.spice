* kloslope_track_hold: bottom-plate sampling onto X and Y
.subckt kloslope_track_hold VDDA VSS VIN RAMP VB X Y TRACK SAMPLE HOLD_GND

* input switch onto plate A
* The switch is an NMOS alone. A PMOS beside it, with its well on VDDA, stays below threshold over the
* 0 to 0.69 V input, carrying at most 6% of the current at 0.69 V and 125 C and nothing at ss_cold.
XMTN VIN TRACK plate VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ carries the span alone at ss_cold (0.19 V overdrive at 0.69 V)
XMG plate HOLD_GND VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ grounds plate A, 2 ns with Cs

* sampling switches to VB
XMSB X SAMPLE VB VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 200 Ohm: X must settle to VB within 5 ns of the reset, whatever the last input left on it; the gate at VSS keeps it far below threshold while X is below VB
XMSY Y SAMPLE VB VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches XMSB so their charge injection is common mode

* Cs: plate A to X
XCS1 X plate sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF unit, four make Cs = 8 pF
XCS2 X plate sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCS3 X plate sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCS4 X plate sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit

* Cr: RAMP to X, matched to Cs so the ramp crosses at VREF + VIN
XCR1 X RAMP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ same unit as Cs
XCR2 X RAMP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCR3 X RAMP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCR4 X RAMP sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit

* Cy: holds VB on Y, near the capacitance of X
XCY1 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ same unit, 16 pF
XCY2 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCY3 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCY4 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCY5 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCY6 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCY7 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit
XCY8 Y VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ unit

* wiring
C1 plate VSS 140f $ estimate: Cs bottom plates
C2 RAMP VSS 140f $ estimate: Cr bottom plates
C3 X VSS 40f $ estimate: top plates and the line to the preamp
C4 Y VSS 40f $ estimate: top plates and the line to the preamp
.ends kloslope_track_hold
