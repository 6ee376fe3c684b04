* kloslope_bias: cascoded mirror from IREF, with power-down
.subckt kloslope_bias VDDA VSS IREF PD VBN_SINK VBN_CASC VBP_TAIL VBP_CASC VBP_BOOST VBN_BOOST VBP_PRE VB

* power-down inverter
XMI1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMI2 pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.25: at 0.15 it leaked 0.35 uA in power-down at ff_hot

* reference: IREF into a cascoded diode
* IREF passes XRN before the diode, so the IREF pin sits I*R above the mirror gate line nmir and biases every
* NMOS cascode, and the diode XMR sees the drain voltage of its cascoded copies. Every cascode gate comes from a
* reference branch, never from a line that it feeds, so the generator has no loop and needs no start-up.
XRN IREF nmir VSS sky130_fd_pr__res_high_po w=1.41 l=105.5 $ 25 kOhm: 0.25 V at 10 uA keeps the NMOS mirrors 80 mV beyond vdsat at every corner
XMRC nmir IREF nref VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ NMOS cascode unit for 10 uA
XMR nref nmir VSS VSS sky130_fd_pr__nfet_01v8 w=23.34 l=2 ad=6.77 as=6.77 pd=47.26 ps=47.26 $ reference diode, copied at its own L; W/L 11.7 lowers vdsat for XMN3 at ss_cold

* sink line diode
XMRS1 VBN_SINK VBN_SINK rs1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two OTA sink units with their resistors at 10 uA each, so that the degenerated sinks copy them exactly
XRS1 rs1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMRS2 VBN_SINK VBN_SINK rs2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRS2 rs2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XCF VBN_SINK VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF holds the line against the boost edges

* PMOS reference: the preamp line diode, cascoded the same way
* Its current passes XRP, so pcas sits I*R below VBP_PRE and biases every PMOS cascode. pcas is only 0.26 V
* above VSS at ss_cold, which leaves no room for a cascode on XMN1.
XMN1 pcas nmir VSS VSS sky130_fd_pr__nfet_01v8 w=22.17 l=2 ad=6.43 as=6.43 pd=44.92 ps=44.92 $ 0.95 of the diode for 10 uA: its drain sits 0.2 to 0.4 V above the diode's, which gave a full unit 4 to 8% more
XRP VBP_PRE pcas VSS sky130_fd_pr__res_high_po w=1.41 l=84.4 $ 20 kOhm: 0.2 V keeps the PMOS mirrors 65 mV beyond vdsat at every corner
XMP1C VBP_PRE pcas pp1 VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=33 ps=33 $ PMOS cascode unit for 10 uA
XMP1 pp1 VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=33 ps=33 $ diode that the preamp tails mirror; W/L 16 lowers vdsat so that the cascoded copies fit under vbg at ss_cold

* sink line feed
XMP5 pp5 VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA into the sink line diode
XMP5C VBN_SINK pcas pp5 VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two cascode units

* NMOS cascode line: 5 uA into a dense cascode replica over two sink resistors
XMP2 pp2 VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=8.4 l=1 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 5.25 uA keeps VBN_CASC, and so the OTA margins, where they were set before the mirror was cascoded
XMP2C VBN_CASC pcas pp2 VDDA sky130_fd_pr__pfet_01v8 w=8.4 l=0.5 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ matches XMP2
XMC1 VBN_CASC VBN_CASC nshift VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=4.08 ps=4.08 $ 13x the OTA cascode density: its extra gate voltage rises with temperature as the sink vdsat does, and keeps the sinks 55 to 80 mV beyond vdsat
XRC1 nshift rc1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ two sink resistors at half the sink current copy the sink drop, so the folding nodes follow the resistor corner no further than the sinks need
XRC1B rc1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit

* PMOS cascode line: 3.5 uA through 110 kOhm and a cascode replica
* VBP_CASC sits 0.12 V above VSS at ss_cold, which leaves no room for a cascode on XMN3.
XRC2 VDDA pshift VSS sky130_fd_pr__res_high_po w=1 l=337 $ 110 kOhm: the load mirror keeps 100 mV beyond vdsat at ss_cold with the reset current
XMC2 VBP_CASC VBP_CASC pshift VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ a third of the OTA load cascode at a third of its current
XMN3 VBP_CASC nmir VSS VSS sky130_fd_pr__nfet_01v8 w=8.22 l=2 ad=2.38 as=2.38 pd=17.02 ps=17.02 $ 3.5 uA keeps VBP_CASC, and so the OTA margins, where they were set before the mirror was cascoded

* OTA tail line
XMN2 pn2 nmir VSS VSS sky130_fd_pr__nfet_01v8 w=22.28 l=2 ad=6.46 as=6.46 pd=45.14 ps=45.14 $ 9.55 uA: the OTA tail stays at the 56 uA that its fold was balanced at
XMN2C VBP_TAIL IREF pn2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode unit
XMP3 VBP_TAIL VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=101 ps=101 $ diode, a sixth of the OTA tail
XCT VBP_TAIL VDDA sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF: the tail line noise reached RAMP at the sampling edge, where the mirror no longer cancels it

* boost lines, apart from the main lines so that boost edges do not reach them
XMN4 pn4 nmir VSS VSS sky130_fd_pr__nfet_01v8 w=23.34 l=2 ad=6.77 as=6.77 pd=47.26 ps=47.26 $ 10 uA
XMN4C VBP_BOOST IREF pn4 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode unit
XMP6 VBP_BOOST VBP_BOOST VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=101 ps=101 $ diode, one of the two boost tail units
XCB VBP_BOOST VDDA sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF, as XCT
XMP7 pp7 VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA
XMP7C VBN_BOOST pcas pp7 VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode unit
XMN5 VBN_BOOST VBN_BOOST rb5 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one OTA sink unit at 10 uA, copied by the boost sinks
XRN5 rb5 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit

* comparator reference VB: replica over XRB, then a follower
* XRB carries 20 uA from IREF and a Vgs/R share that does not follow the resistor corner. The preamp's stage 1
* loads sit on copies of XRB at the IREF share alone, so its common mode tracks VB. The Vgs share falls with
* temperature against the resistor's rise and keeps VB within 0.28 to 0.35 V over corners and resistor corners.
XMP4 pp4 VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 40 uA, so the gate capacitors below charge within 0.5 us of wake-up
XMP4C vbg pcas pp4 VDDA sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four cascode units
XMP8 pp8 VBP_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 uA, above the most that XRV takes (15 uA at ss_cold)
XMP8C vgs pcas pp8 VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ two cascode units
XMV1 vgs vgs VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ takes what XRV leaves, 4 to 10 uA
XRV vgs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=116 $ 55 kOhm: 12 uA at tt, 0.12 V of VB
XMV3 vbg vgs VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of XMV1: removes its share, leaving 20 uA plus the XRV current in XRB; plain, since a cascode here raised VB by 10 mV
XMF1 vbg vbg vbr VSS sky130_fd_pr__nfet_01v8 w=7.44 l=0.3 ad=2.16 as=2.16 pd=15.5 ps=15.5 $ replica of the follower at its density, 29 to 33 uA
XRB vbr VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ 9.8 kOhm: VB near 0.3 V, inside the preamp input range at every corner
* filter the VB reference noise ahead of the follower
* vbg sits near 1 V, so these NMOS gates are inverted.
XMCV VSS vbg VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 10 pF gate capacitor with XMCW: the reference chain's noise reached RAMP through X and Cr
XMCW VSS vbg VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ second half of the 20 pF, about 220 ns with XRB
XMF2 VDDA vbg VB VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ follower: X and Y dump up to 6 pC into VB when SAMPLE rises, and VB must be back within 0.1 mV by the sampling edge; at L=0.5 its gate charge kicked the 20 pF node and left VB 0.18 mV off
* VB at 0.3 V leaves no room for a cascode on the sink.
XMF3 VB nmir VSS VSS sky130_fd_pr__nfet_01v8 w=453 l=2 ad=131.4 as=131.4 pd=906.6 ps=906.6 $ 200 uA sink, 19.4 diode units at VB's drain voltage: at 100 uA the recovery after a previous input near zero left 0.4 mV on RAMP at the sampling edge; on the reference line so VB kicks stay off the OTA sink line

* power-down pulls
* nmir follows IREF down through XRN, pcas follows VBP_PRE up through XRP, and vgs falls through XRV.
* The PMOS pulls take L=0.25, because at 0.15 each leaked 175 nA into its line while active at ff_hot.
XMD1 VBN_SINK PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD7 IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD2 VBN_CASC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD6 vbg PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD10 VB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only; X and Y hang on VB through the sampling switches in power-down
XMD3 VBP_PRE pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD4 VBP_CASC pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD5 VBP_TAIL pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD8 VBP_BOOST pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
XMD9 VBN_BOOST PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only

* wiring
C1 VBP_TAIL VSS 50f $ estimate: line to the OTA
C2 VBN_CASC VSS 50f $ estimate: line to the OTA
C3 VBP_CASC VSS 50f $ estimate: line to the OTA
C4 VBP_PRE VSS 80f $ estimate: line to the preamp
C5 VB VSS 100f $ estimate: line to the track-and-hold
.ends kloslope_bias
