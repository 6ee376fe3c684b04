* kloslope comparator latch

.subckt kloslope_latch VDDA VSS INP INN CLK TRIP

* Clocked tail
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide and short for a fast start at ss_cold

* Input pair
xinp intp INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset is divided by the preamp gain
xinn intn INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinp

* Regenerative pair
xrnp decp decn intp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for regeneration speed
xrnn decn decp intn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xrnp
xrpp decp decn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.25, as every PMOS here, because L=0.15 leaks 0.2 uA/um at ff_hot
xrpn decn decp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xrpp

* Precharge while CLK is low
xpcp decp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within the low half period
xpcn decn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within the low half period
xpip intp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the previous decision from the pair drains
xpin intn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the previous decision from the pair drains

* Buffer both decisions
* Buffer decp and decn alike, because set-reset gates load the two sides differently in each state and add hysteresis.
xbpp setp decp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same load on decp and decn in every state
xbpn setp decp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the same load on decp and decn in every state
xbnp rstp decn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xbpp
xbnn rstp decn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xbpn

* Hold the decision for the whole period
xsp1 qa rstp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the pull-down width
xsp2 q qb qa VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the pull-down width
xsn1 q rstp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xsn2 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xrp1 qba setp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the pull-down width
xrp2 qb q qba VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, twice the pull-down width
xrn1 qb setp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
xrn2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down

* Drive TRIP
xop TRIP qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one buf_2 input and its wire
xon TRIP qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one buf_2 input and its wire

* wiring
C1 intp VSS 1f $ estimate: pair drain to the regenerative source
C2 intn VSS 1f $ estimate: pair drain to the regenerative source
C3 decp VSS 3f $ estimate: cross-coupled gates, precharge and buffer gate
C4 decn VSS 3f $ estimate: cross-coupled gates, precharge and buffer gate
C5 setp VSS 2f $ estimate: buffer to the set-reset gates
C6 rstp VSS 2f $ estimate: buffer to the set-reset gates
C7 q VSS 2f $ estimate: set-reset cross wiring
C8 qb VSS 2f $ estimate: set-reset cross wiring and the output driver
C9 TRIP VSS 5f $ estimate: line to the cell edge

.ends kloslope_latch
