* kloslope_level_shift: control line from VDDD to VDDA
.subckt kloslope_level_shift VDDA VDDD VSS IN OUT

* input inverter on VDDD
XMI1 inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMI2 inb IN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.25 to keep its leakage down at ff_hot

* cross-coupled pair on VDDA
XMN1 set IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers XMP1 with IN at 1.71 V against VDDA at 1.89 V
XMN2 reset inb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMN1
XMP1 set reset VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the pull-downs win at ss_cold
XMP2 reset set VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XMP1

* output inverter on VDDA, in phase with IN
XMO1 OUT set VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 0.35 pF of the sampling switches' gates
XMO2 OUT set VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width for equal edges
.ends kloslope_level_shift
