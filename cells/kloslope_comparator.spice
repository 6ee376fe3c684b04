* kloslope comparator

.subckt kloslope_comparator VDDA VSS INP INN CLK VBP PD TRIP
xpreamp VDDA VSS INP INN prep pren VBP PD kloslope_preamp
xlatch VDDA VSS prep pren CLK TRIP kloslope_latch
.ends kloslope_comparator
