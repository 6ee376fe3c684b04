* kloslope comparator preamplifier

.subckt kloslope_preamp VDDA VSS INP INN OUTP OUTN VBP PD

* Pull both bias diodes off in power-down
* Without these, nbias and tbias fell through their own diodes for microseconds, and the tails conducted meanwhile.
xi1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, drives one gate
xi2 pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=0.25 because a PMOS at L=0.15 leaks 175 nA/um at ff_hot
xdn nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only
xdp tbias pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull only; L=0.25 keeps its leakage out of the tail line while active

* Derive the NMOS bias
xbu nbias VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=15.2 l=1 ad=4.41 as=4.41 pd=31 ps=31 $ 0.95 of the bias diode, 10 uA: that diode now sits at a low drain voltage behind its cascode, and a full unit here ran 3 to 7% high
xbd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ Vdsat 0.06 to 0.10 V, so the stage 2 tail keeps its margin at ff_hot with stage 1 sitting lower

* Bias the stage 1 tail from a wide diode
* The tail does not mirror VBP directly, because at the bias diode's density its Vdsat of 0.2 V left it in triode at ss_cold with VB high.
xtn tbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xbd, 10 uA
xtd tbias tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ W/L 8 times the bias diode: Vdsat 0.085 V at ss_cold against 0.21 V

* Mirror the stage 1 tail, 160 uA
xt1a src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1b src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1c src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1d src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1e src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1f src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1g src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1h src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1i src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1j src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1k src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1l src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1m src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1n src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1o src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA
xt1p src1 tbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xtd, 10 uA

* Stage 1 pair, well tied to its source
xp1p d1n INP src1 src1 sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ wide for gm against noise and a low Vsg for the tail at ss_cold; L=0.5 drops Vsg by 0.1 V at 125 C and leaves the pair in triode
xp1n d1p INN src1 src1 sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ matched to xp1p
cwell src1 VSS 0.1p $ estimate, pair n-well to substrate

* Load stage 1 with degenerated NMOS sinks
* The load sources sit on copies of the resistor that sets VB, each carrying the resistor's IREF share,
* so the stage 1 common mode stays a load Vgs above VB at every resistor corner.
xl1p d1n cm1 sl1p VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Vgs 0.69 V at 125 C to 0.78 V at -40 C: the pair keeps 130 mV at fs_hot_highrc and stage 2 its tail at ss_cold
xl1n d1p cm1 sl1n VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to xl1p
xs1pa sl1p VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB in the bias cell, 20 uA
xs1pb sl1p VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB, 20 uA
xs1pc sl1p VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB, 20 uA
xs1pd sl1p VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB, 20 uA
xs1na sl1n VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB, 20 uA
xs1nb sl1n VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB, 20 uA
xs1nc sl1n VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB, 20 uA
xs1nd sl1n VSS VSS sky130_fd_pr__res_high_po w=1.41 l=41.5 $ copy of XRB, 20 uA

* Sense the stage 1 common mode
xrcp d1n cm1 VSS sky130_fd_pr__res_high_po w=1.41 l=100 $ 23 kOhm: stage 1 gain 17 to 28 over corners
xrcn d1p cm1 VSS sky130_fd_pr__res_high_po w=1.41 l=100 $ matched to xrcp

* Band-limit stage 1
* These sit across the sense resistors, not across the outputs, because the load gates on cm1 otherwise
* ring in common mode (44% overshoot). With them the overshoot is 13 to 18%.
xccp d1n cm1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ preamp band 4 to 6.3 MHz over corners, for noise; the ramp start settles its delay within 0.1 count by code 10
xccn d1p cm1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matched to xccp

* Mirror the stage 2 tail, 60 uA
xt2a src2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xbd, 10 uA
xt2b src2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xbd, 10 uA
xt2c src2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xbd, 10 uA
xt2d src2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xbd, 10 uA
xt2e src2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xbd, 10 uA
xt2f src2 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ unit of xbd, 10 uA

* Stage 2 pair
* Use NMOS inputs here, because stage 1 sits near 0.9 V where a PMOS pair has no headroom at ss_cold.
xn2p OUTP d1n src2 VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ near weak inversion at 30 uA for gain
xn2n OUTN d1p src2 VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to xn2p

* Load and band-limit stage 2
xr2p VDDA OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=85.6 $ 0.6 V drop at 30 uA puts the latch inputs near 1.2 V
xr2n VDDA OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=85.6 $ matched to xr2p
xc2 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ stage 2 pole near 20 MHz, limits its noise band
cwop OUTP VSS 5f $ estimate, route to the latch
cwon OUTN VSS 5f $ estimate, route to the latch

.ends kloslope_preamp
