* kloslope noise bench: .noise of each block, referred to the input and summed in quadrature
.include ../cells/kloslope_comparator.spice
* A configuration that lists one block takes the others from here, and its own cells override these.
.include ../cells/kloslope_bias.spice
.include ../cells/kloslope_integrator.spice
.include ../cells/kloslope_ota.spice
.include ../cells/kloslope_track_hold.spice
.include ../cells/kloslope_preamp.spice
.include ../cells/kloslope_latch.spice
.include frame.inc

.param vdd=1.8 track_on=1 sample_on=1 hold_on=0 vref_ac=0 cmp_ac=0 ctotal_over_cs=2

* ramp band from 1/(2 pi^2 T), T from the reset release to count 1023
.param tc=5n ramp_time={(cycle_count_start+1023-cycle_ramp_start)*tc}
.param ramp_band_low={1/(2*3.14159265*3.14159265*ramp_time)}
.csparam ramp_band_low={ramp_band_low}

* supplies and references
VDDA vdda 0 {vdd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VREF vref_src 0 dc 0.45 ac {vref_ac}
RVREF vref_src vref 50 noisy=0
VPD pd 0 0
VIN vin_src 0 dc 0.25 ac 0
* the noise of the input and reference sources is theirs, not the converter's
RVIN vin_src vin 500 noisy=0

* blocks, with the integrator's loop opened between OUT and RAMP
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias
.include integrator_loop.inc
VTR track 0 {track_on*vdd}
VSA sample 0 {sample_on*vdd}
VHG hold 0 {hold_on*vdd}
VLC latch_clk 0 0
XTH vdda 0 vin ramp vb x y track sample hold kloslope_track_hold
XCMP vdda 0 x y latch_clk vbp_pre pd trip kloslope_comparator
CTRIP trip 0 5f

* a second comparator with noiseless inputs at VB gives the comparator's own noise and gain
ECMPP cmp_inp_dc 0 vb 0 1
VCMPP cmp_inp cmp_inp_dc dc 0 ac {cmp_ac}
ECMPN cmp_inn 0 vb 0 1
XCMPN vdda 0 cmp_inp cmp_inn latch_clk vbp_pre pd trip_own kloslope_comparator
CTRIPN trip_own 0 5f

* X and Y float in the hold state. These hold their operating points against the switch leakage at ff_hot,
* with a corner near 1 kHz against the 16 pF on X, a decade below the ramp band.
RXDC x vb 10meg
RYDC y vb 10meg

* sampled input error of plate A, X and Y: A - (Ctotal/Cs) (X - Y)
BSAMPLED sampled 0 V = v(xth.plate) - ctotal_over_cs*(v(x) - v(y))

.control
set num_threads=1

* attenuation from RAMP to X while X floats, equal to Cs/Ctotal since Cs = Cr
alterparam track_on=0
alterparam sample_on=0
alterparam hold_on=1
alterparam reset_on=1
alterparam boost_on=0
alterparam vref_ac=1
reset
ac lin 1 1meg 1meg
let result = mag(v(ramp))/mag(v(x))
set ratio = "$&result"
alterparam vref_ac=0

* sampling state: X and Y on VB, plate A on VIN, integrator in reset with BOOST
alterparam ctotal_over_cs = $ratio
alterparam track_on=1
alterparam sample_on=1
alterparam hold_on=0
alterparam boost_on=1
reset
noise v(sampled) vin dec 20 1 10g
let result = onoise_total
set sampling = "$&result"

* RAMP at the sampling edge, whole
* The assist switch holds RAMP near VREF here, and the ramp starts from the OTA's own level after BOOST
* falls, so none of this noise is taken to cancel at the reset release.
noise v(ramp) vin dec 20 1 10g
let result = onoise_total
set ramp_sampled = "$&result"

* comparator's own noise over the ramp band, and its gain
noise v(xcmpn.prep,xcmpn.pren) vin dec 20 $&ramp_band_low 10g
let result = onoise_total
set preamp_out = "$&result"
alterparam cmp_ac=1
reset
ac lin 1 1k 1k
let result = mag(v(xcmpn.prep,xcmpn.pren))/mag(v(cmp_inp,cmp_inn))
set preamp_gain = "$&result"
alterparam cmp_ac=0

* reset release: BOOST off, the switch leaves its noise across Cint
alterparam boost_on=0
reset
noise v(ramp,xint.inn) vin dec 20 1 10g
let result = onoise_total
set release = "$&result"

* ramping: X floats, plate A grounded, loop held at mid-ramp by the chokes
alterparam track_on=0
alterparam sample_on=0
alterparam hold_on=1
alterparam reset_on=0
alterparam ramp_level=0.8
alterparam rlow_level=0.45
alterparam choke_r=1

reset

* the preamp output over the ramp band: RAMP as the decision sees it, with the preamp's own noise
noise v(xcmp.prep,xcmp.pren) vin dec 20 $&ramp_band_low 10g
let result = onoise_total
set ramp_decision = "$&result"

* each block referred to the input, then the sum
let ctotal_over_cs = $ratio
let preamp_gain = $preamp_gain
let sampling_uv = $sampling*1e6
let ramp_sampled_uv = $ramp_sampled*1e6
let release_uv = $release*1e6
let decision_uv = ctotal_over_cs*$ramp_decision/preamp_gain*1e6
let comparator_uv = ctotal_over_cs*$preamp_out/preamp_gain*1e6
let ramp_band_uv = sqrt(decision_uv^2 - comparator_uv^2)
let integrator_uv = sqrt(ramp_sampled_uv^2 + release_uv^2 + ramp_band_uv^2)
let total_uv = sqrt(sampling_uv^2 + integrator_uv^2 + comparator_uv^2)
print ramp_band_low
print ctotal_over_cs preamp_gain ramp_sampled_uv release_uv ramp_band_uv
print sampling_uv integrator_uv comparator_uv total_uv
.endc
.end
