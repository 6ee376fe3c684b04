* integrator cell with its loop opened between OUT and RAMP, and chokes for the ramp operating point
.param inj_v=0 inj_i=0 reset_on=1 boost_on=1 ramp_level=0.45 choke_r=1e12 rlow_level=0

VRST reset 0 {reset_on*vdd}
VBST boost 0 {boost_on*vdd}
XINT vdda 0 vref out ramp rlow reset boost vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost kloslope_integrator
CLINE ramp 0 60f

* Tian probe between the OTA output and RAMP
VPROBE ramp out dc 0 ac {inj_v}
IPROBE 0 ramp dc 0 ac {inj_i}

* While ramping the loop has no DC path, so a choke holds RAMP at a mid-ramp level.
* RLOW at VREF then holds the inverting node at VREF through R, which carries no DC current here.
* choke_r opens the choke (1 TOhm) in reset.
VRLOW rlow 0 {rlow_level}
LRAMP ramp ramp_choke 1g
RRAMP ramp_choke ramp_dc {choke_r}
VRAMP ramp_dc 0 {ramp_level}
