* kloslope_bias: cascoded mirror from IREF, with power-down
.subckt kloslope_bias VDDA VSS IREF PD VBN_SINK VBN_CASC VBP_TAIL VBP_CASC VBP_BOOST VBN_BOOST VBP_PRE VB

* power-down inverter
XMI1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMI2 pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* reference diode and sink line
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.67 l=2 ad=3.38 as=3.38 pd=24 ps=24 $ reference diode: the NMOS mirrors below copy it at its own W and L
XMRS1 VBN_SINK VBN_SINK rs1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two OTA sink units with their resistors at 10 uA each, so that the degenerated sinks copy them exactly
XRS1 rs1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMRS2 VBN_SINK VBN_SINK rs2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRS2 rs2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XCF VBN_SINK VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the line against the boost edges

* preamp tail line
XMN1 VBP_PRE IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.67 l=2 ad=3.38 as=3.38 pd=24 ps=24 $ 10 uA, plain so the cascode line can start from it
XMP1 VBP_PRE VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ diode that the preamp tails mirror

* sink line feed
XMP5 VBN_SINK VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33 ps=33 $ 20 uA into the sink line diode

* NMOS cascode line: 5 uA into a dense cascode replica over two sink resistors
XMP2 VBN_CASC VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, half the preamp diode
XMC1 VBN_CASC VBN_CASC nshift VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=4.08 ps=4.08 $ 13x the OTA cascode density: its extra gate voltage rises with temperature as the sink vdsat does, and keeps the sinks 55 to 80 mV beyond vdsat
XRC1 nshift rc1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ two sink resistors at half the sink current copy the sink drop, so the folding nodes follow the resistor corner no further than the sinks need
XRC1B rc1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit

* PMOS cascode line: 4 uA through 110 kOhm and a cascode replica
XRC2 VDDA pshift VSS sky130_fd_pr__res_high_po w=1 l=337 $ 110 kOhm: the load mirror keeps 100 mV beyond vdsat at ss_cold with the reset current
XMC2 VBP_CASC VBP_CASC pshift VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ a third of the OTA load cascode at a third of its current
XMN3 VBP_CASC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4.67 l=2 ad=1.35 as=1.35 pd=10.3 ps=10.3 $ 4 uA

* OTA tail line
XMN2 ntail IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.67 l=2 ad=3.38 as=3.38 pd=24 ps=24 $ 10 uA
XMN2C VBP_TAIL VBN_CASC ntail VSS sky130_fd_pr__nfet_01v8 w=33.3 l=0.5 ad=9.66 as=9.66 pd=67.2 ps=67.2 $ cascode at the OTA cascode density
XMP3 VBP_TAIL VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=101 ps=101 $ diode, a sixth of the OTA tail
XCT VBP_TAIL VDDA sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF: the tail line noise reached RAMP at the sampling edge, where the mirror no longer cancels it

* boost lines, apart from the main lines so that boost edges do not reach them
XMN4 VBP_BOOST IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11.67 l=2 ad=3.38 as=3.38 pd=24 ps=24 $ 10 uA
XMP6 VBP_BOOST VBP_BOOST VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=101 ps=101 $ diode, one of the two boost tail units
XCB VBP_BOOST VDDA sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF, as XCT
XMP7 VBN_BOOST VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 uA
XMN5 VBN_BOOST VBN_BOOST rb5 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one OTA sink unit at 10 uA, copied by the boost sinks
XRN5 rb5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit

* comparator reference VB: replica over XRB, then a follower
* XRB carries 20 uA from IREF and a Vgs/R share that does not follow the resistor corner. The preamp's stage 1
* loads sit on copies of XRB at the IREF share alone, so its common mode tracks VB. The Vgs share falls with
* temperature against the resistor's rise and keeps VB within 0.28 to 0.35 V over corners and resistor corners.
XMP4 vbg VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ 40 uA, so the gate capacitors below charge within 0.5 us of wake-up
XMP8 vgs VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33 ps=33 $ 20 uA, above the most that XRV takes (15 uA at ss_cold)
XMV1 vgs vgs VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ takes what XRV leaves, 4 to 10 uA
XRV vgs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=116 $ 55 kOhm: 12 uA at tt, 0.12 V of VB
XMV3 vbg vgs VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of XMV1: removes its share, leaving 20 uA plus the XRV current in XRB
XMF1 vbg vbg vbr VSS sky130_fd_pr__nfet_01v8 w=7.44 l=0.3 ad=2.16 as=2.16 pd=15.5 ps=15.5 $ replica of the follower at its density, 29 to 33 uA
XRB vbr VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ 9.8 kOhm: VB near 0.3 V, inside the preamp input range at every corner
* filter the VB reference noise ahead of the follower
* vbg sits near 1 V, so these NMOS gates are inverted.
XMCV VSS vbg VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 10 pF gate capacitor with XMCW: the reference chain's noise reached RAMP through X and Cr
XMCW VSS vbg VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ second half of the 20 pF, about 220 ns with XRB
XMF2 VDDA vbg VB VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ follower: X and Y dump up to 6 pC into VB when SAMPLE rises, and VB must be back within 0.1 mV by the sampling edge; at L=0.5 its gate charge kicked the 20 pF node and left VB 0.18 mV off
XMF3 VB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=233.4 l=2 ad=67.7 as=67.7 pd=467 ps=467 $ 200 uA sink: at 100 uA the recovery after a previous input near zero left 0.4 mV on RAMP at the sampling edge; on the reference diode so VB kicks stay off the OTA sink line

* power-down pulls
XMD1 VBN_SINK PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD7 IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD2 VBN_CASC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD6 vbg PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD3 VBP_PRE pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD4 VBP_CASC pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD5 VBP_TAIL pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD8 VBP_BOOST pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD9 VBN_BOOST PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only

* wiring
C1 VBP_TAIL VSS 50f $ estimate: line to the OTA
C2 VBN_CASC VSS 50f $ estimate: line to the OTA
C3 VBP_CASC VSS 50f $ estimate: line to the OTA
C4 VBP_PRE VSS 80f $ estimate: line to the preamp
C5 VB VSS 100f $ estimate: line to the track-and-hold
.ends kloslope_bias
