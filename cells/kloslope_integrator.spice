* kloslope_integrator: Miller integrator making the ramp
.subckt kloslope_integrator VDDA VSS VREF OUT RAMP RLOW RAMP_RST BOOST VBN_SINK VBN_CASC VBP_TAIL VBP_CASC VBP_BOOST VBN_BOOST

* amplifier
XOTA VDDA VSS VREF inn OUT VBP_TAIL VBP_CASC VBN_SINK VBN_CASC VBP_BOOST VBN_BOOST BOOST kloslope_ota

* slope resistor, 461 kOhm in ten segments
* RLOW and VSS, and OUT and RAMP, are joined by the level above, so that a bench can open the loop.
XR1 inn r1 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ VREF/R = 0.98 uA sets 0.5 V in 1024 counts at tt; 1.41 um is a drawn width of the kit's generator
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR4 r3 r4 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR5 r4 r5 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR6 r5 r6 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR7 r6 r7 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR8 r7 r8 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR9 r8 r9 VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment
XR10 r9 RLOW VSS sky130_fd_pr__res_high_po w=1.41 l=200.15 $ segment

* integrating capacitor, bottom plates on RAMP
XC1 inn RAMP sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ 2.5 pF unit, four make Cint = 10 pF
XC2 inn RAMP sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ unit
XC3 inn RAMP sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ unit
XC4 inn RAMP sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ unit

* OTA load
XCL1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ 2.5 pF with XCL2: keeps the reset loop's crossover below the folding poles, which the drawn core's wiring lowers; twice this slows the recovery from plate A's step past the ramp start
XCL2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 $ load unit

* reset assist while BOOST is high
XMR RAMP BOOST VREF VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 0.25 kOhm: the OTA alone slews too slowly to settle RAMP by the sampling edge after an overrange frame or a full input step; at 8 um RAMP was still 0.19 LSB low there at fs_hot_highrc after a 0.65 V step; long L keeps its leakage off the ramp

* reset switch
XMS RAMP RAMP_RST inn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 400 Ohm keeps its pole with the OTA input far above the reset loop crossover; long L keeps its leakage off the ramp

.ends kloslope_integrator
