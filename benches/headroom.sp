okalinksense headroom: least VDS - Vdsat of the stack devices (DR2, project row)
* The blocks wired as in the top file, but with the core inputs driven directly: the
* winning input at VCM + 100 mV (INPA), the other at VCM - 100 mV (INNA), VCM = VDD/4 as the
* input divider makes it. Operating point at the configuration's corner, code 16, active.
* For each device that must stay saturated (the plan's stack list: level-shifter sources M2,
* followers M3 and their drain sources M5 in the winning cells, the shared sink and
* pull-up, the V-to-I tails, the comparator tail, the bias line mirror) it prints
* |VDS| - |VDSAT| in mV, and headroom_min_mv, the least of them. The losing cells are left
* out: their followers are off by design.
* Device names are the schematic's (@m.<path>.msky130_fd_pr__...[vds]); a drawn block will
* need its extracted device names here.
.include design/okalinksense.spice

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
vpd pd 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vinp inpa 0 {vdd/4 + 0.1}
vinn inna 0 {vdd/4 - 0.1}
xbias VDD VSS ibias pd t4 t3 t3 t3 t3 vbn vbp avgn okl_bias
xcore VDD VSS inpa inna vbn vbp outmax outmin okl_core
xvtoi VDD VSS vbp pd outmax outmin avgp avgn okl_vtoi
xcomp VDD VSS vbn vbp pd avgp avgn sd okl_comp
cwvbn vbn VSS 30f
cwvbp vbp VDD 30f
csd sd 0 20f

.control
set num_threads=1
op
let hmin = 1e6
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
let h = (abs(@m.xcore.xmax.xm3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmax.xm3a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_max_m3a_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmax.xm5a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmax.xm5a.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_max_m5a_mv = $&h"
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
let h = (abs(@m.xcore.xmin.xm3b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmin.xm3b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_min_m3b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm5b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmin.xm5b.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_min_m5b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm4b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xmin.xm4b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_min_m4b_mv = $&h"
if h < hmin
  let hmin = h
end
let h = (abs(@m.xcore.xmin.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xmin.xm10.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "hr_min_m10_mv = $&h"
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
let h = (abs(@m.xbias.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmnp.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "hr_bias_vbp_mirror_mv = $&h"
if h < hmin
  let hmin = h
end
echo "headroom_min_mv = $&hmin"
.endc
.end
