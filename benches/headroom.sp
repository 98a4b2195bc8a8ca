okalinksense headroom: least VDS - Vdsat of the stack devices, code 16, winning input at VCM + 100 mV
.include design/okalinksense.spice

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
vpd pd 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
* inputs 100 mV either side of vcm
vinp inpa 0 {vdd/4 + 0.1}
vinn inna 0 {vdd/4 - 0.1}
xbias VDD VSS ibias pd t4 t3 t3 t3 t3 vbn vbp avgn okl_bias
* schematic core, whose devices keep their names
.include design/max.spice
.include design/min.spice
.subckt okl_core_op VDD VSS INPA INNA VBN VBP OUTMAX OUTMIN
xmax VDD VSS INPA INNA VBN VBP OUTMAX okl_max
xmin VDD VSS INPA INNA VBN VBP OUTMIN okl_min
.ends okl_core_op
xcore VDD VSS inpa inna vbn vbp outmax outmin okl_core_op
xvtoi VDD VSS vbp pd outmax outmin avgp avgn preset okl_vtoi
xcomp VDD VSS vbn vbp preset avgp avgn sd okl_comp
cwvbn vbn VSS 30f
cwvbp vbp VDD 30f
csd sd 0 20f

.control
set num_threads=1
op
let hmin = 1e6
* winning devices only, the losers are off
let h = (abs(@m.xcore.xmax.xm2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmax.xm2a.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_max_m2a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmax.xm2b.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_max_m2b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm9a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xm9a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_m9a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xmsa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xmsa.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_msa_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xm3a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_m3a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xmka.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xmka.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_mka_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmax.xm5a.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_max_m5a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xmpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmax.xmpa.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_max_mpa_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm7a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xm7a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_m7a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm8a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xm8a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_m8a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm8b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xm8b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_m8b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm4a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmax.xm4a.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_max_m4a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xm6.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_m6_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmin.xm2a.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_min_m2a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmin.xm2b.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_min_m2b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm9b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmin.xm9b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_min_m9b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xmsb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmin.xmsb.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_min_msb_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm3b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmin.xm3b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_min_m3b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xmkb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmin.xmkb.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_min_mkb_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm5b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmin.xm5b.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_min_m5b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmin.xmpb.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_min_mpb_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm4b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmin.xm4b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_min_m4b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xvtoi.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xmta.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_vtoi_tail_a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xvtoi.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xvtoi.xmtb.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_vtoi_tail_b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcomp.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xmt.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_comp_tail_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xbias.xmnp0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnp0.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_bias_vbp_mirror_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xbias.xmnk5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnk5.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_dac_sink_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xbias.xu4_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xu4_0.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_dac_unit_mv = $&h"
if h < hmin
  let hmin = h
end
echo "headroom_min_mv = $&hmin"
.endc
.end
