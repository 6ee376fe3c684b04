* supplies, references, clock and reset around the macro, with its output loads
* The bench reference current comes from a supply of its own, so VDDA carries only the macro's current.
.param tc=5n edge=100p iref_off=1
* frame 0 of the controller opens on the clock edge at 2037.5 ns
.param tf0=2037.5n
.include frame.inc

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFSUP refsup 0 {vdd}
IREF refsup iref pwl(0 10u {iref_off} 10u {iref_off+1n} 0)
RIREF refsup iref 10meg
VREF vref_src 0 0.45
RVREF vref_src vref 50

VCLK clk_src 0 pulse(0 {vddd} 2.5n {edge} {edge} {tc/2-edge} {tc})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 21n 0 {21n+edge} {vddd})
RRST rst_src rst_n 50

XDUT vdda vddd 0 vin vref iref clk rst_n pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid ovr ready kloslope
CV valid 0 5f
CO ovr 0 5f
CR ready 0 5f
