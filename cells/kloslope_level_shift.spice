* kloslope_level_shift: control line from VDDD to VDDA
.subckt kloslope_level_shift VDDA VDDD VSS IN OUT

* input inverter on VDDD
XMI1 inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: drives only the gate of XMN2
XMI2 inb IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.25 because a PMOS at L=0.15 leaks 175 nA/um at ff_hot

* cross-coupled pair on VDDA
* Only one side conducts, and only while it switches, so the cell draws under 1.5 nA at ff_hot when static.
XMN1 set IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers XMP1 with its gate 0.18 V below VDDA; the cell still switches both ways with VDDD down to 1.1 V at ss and sf, -40 C, VDDA 1.89 V
XMN2 reset inb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMN1
XMP1 set reset VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width so the pull-downs win; L=0.25 against leakage
XMP2 reset set VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XMP1

* output inverter on VDDA, in phase with IN
XMO1 OUT set VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SAMPLE is the heaviest line (two 20/1 gates, 0.35 pF): falls in 0.45 ns, faster than the buf_2 that drove it before
XMO2 OUT set VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises on SAMPLE in 1.3 ns against the buf_2's 2 ns; L=0.25 against leakage
.ends kloslope_level_shift
