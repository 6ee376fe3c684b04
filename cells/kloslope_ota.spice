* kloslope_ota: PMOS-input folded cascode, single-ended
.subckt kloslope_ota VDDA VSS INP INN OUT VBP_TAIL VBP_CASC VBN_SINK VBN_CASC VBP_BOOST VBN_BOOST BOOST

* tail
XMT1 tail VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 6x the bias diode for 60 uA: 30 uA a side lowers gm_sink/gm1 and gm_load/gm1 for the 10 uA fold; wide for headroom at sf_cold
XMT2 tail VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ tail unit
XMT3 tail VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ tail unit
XMT4 tail VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ tail unit
XMT5 tail VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ tail unit
XMT6 tail VBP_TAIL VDDA VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ tail unit

* input pair, well on the common source
XMA1 folda INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 525/0.75 per side: weak inversion at 30 uA and a low source-gate voltage for the tail at sf_cold; WL as large as the reset-switch pole with the gate capacitance allows, against flicker noise
XMA2 folda INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMA3 folda INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMA4 folda INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMA5 folda INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMA6 folda INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMA7 folda INN tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMB1 foldb INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMB2 foldb INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMB3 foldb INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMB4 foldb INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMB5 foldb INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMB6 foldb INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit
XMB7 foldb INP tail tail sky130_fd_pr__pfet_01v8 w=75 l=0.75 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ pair unit

* folding sinks, degenerated
* The kit's nfet thermal noise is two to four times the textbook's, so the resistors set the sink noise.
XMSA1 folda VBN_SINK sa1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA a unit, 40 uA a side: 30 for the pair and 10 for the cascode; wide, so its vdsat stays near 0.1 V at ff_hot
XRSA1 sa1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kOhm, 0.1 V: the sink noise falls toward 4kT/R, and gm_sink/gm1 to about 0.5
XMSA2 folda VBN_SINK sa2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRSA2 sa2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMSA3 folda VBN_SINK sa3 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRSA3 sa3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMSA4 folda VBN_SINK sa4 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRSA4 sa4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMSB1 foldb VBN_SINK sb1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRSB1 sb1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMSB2 foldb VBN_SINK sb2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRSB2 sb2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMSB3 foldb VBN_SINK sb3 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRSB3 sb3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMSB4 foldb VBN_SINK sb4 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRSB4 sb4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit

* boost sinks, switched below their resistors
XMXA1 folda VBN_BOOST xa1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit: 10 uA more a side in reset matches the boost tail, so the cascodes stay at 10 uA
XRXA1 xa1 boosta VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMWA boosta BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ switch, under 1 mV at 10 uA
XMXB1 foldb VBN_BOOST xb1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sink unit
XRXB1 xb1 boostb VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ degeneration unit
XMWB boostb BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMWA

* boost tail
XMI1 boostn BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMI2 boostn BOOST VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
XMV boostt boostn VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ switch, a few mV at 20 uA
XMT7 tail VBP_BOOST boostt VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ two tail units, 20 uA more in reset, raise the pair gm for the settling; more takes the tail margin at sf_cold
XMT8 tail VBP_BOOST boostt VDDA sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ boost tail unit

* NMOS cascodes
XMCA OUT VBN_CASC folda VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion at 10 uA, so 0.12 V is enough above the folding node
XMCB mirror VBN_CASC foldb VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMCA

* PMOS cascoded load mirror
XMLA loada mirror VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ vdsat near 0.2 V keeps gm_load/gm1 near 0.16; short L keeps the mirror pole well above the reset loop crossover
XMLB loadb mirror VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMLA
XMPA OUT VBP_CASC loada VDDA sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion keeps the ramp top clear at ss_cold
XMPB mirror VBP_CASC loadb VDDA sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches XMPA

.ends kloslope_ota
