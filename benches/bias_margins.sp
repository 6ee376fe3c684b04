* kloslope bias generator margins, run with --schematic for its device probes

.param vdd=1.8

* supplies and bias
VDDA vdda 0 {vdd}
IREF vdda iref 10u
RIREF vdda iref 10meg
VPD pd 0 0
XBIAS vdda 0 iref pd vbn_sink vbn_casc vbp_tail vbp_casc vbp_boost vbn_boost vbp_pre vb kloslope_bias

.control
set num_threads=1
op

* vds beyond vdsat of every mirror and cascode device, in mV
set nfets = ( xmr xmrc xmn1 xmn2 xmn2c xmn3 xmn4 xmn4c xmf3 xmrs1 xmrs2 xmc1 xmn5 xmv1 xmv3 )
set pfets = ( xmp1 xmp1c xmp5 xmp5c xmp2 xmp2c xmp7 xmp7c xmp4 xmp4c xmp8 xmp8c xmc2 xmp3 xmp6 )
let worst_margin_mv = 1e6
foreach device $nfets
  let margin = (abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
  echo {$device}_margin_mv = $&margin
  if margin < worst_margin_mv
    let worst_margin_mv = margin
  end
end
foreach device $pfets
  let margin = (abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo {$device}_margin_mv = $&margin
  if margin < worst_margin_mv
    let worst_margin_mv = margin
  end
end
print worst_margin_mv

* comparator reference and the reference pin
let vb_mv = v(vb)*1e3
let iref_pin_mv = v(iref)*1e3
print vb_mv iref_pin_mv
.endc
.end
