okalinksense vtoi: gain of the V-to-I and averagers at DC, code 16

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
vpd pd 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
xb VDD VSS ibias pd t4 t3 t3 t3 t3 vbn vbp avgn okl_bias

* core outputs at their level with no signal
.param vcore=0.395
vmx outmax 0 {vcore}
vmn outmin 0 {vcore}

* the stage and its next stage, wired as in the top
xv VDD VSS vbp pd outmax outmin avgp avgn preset okl_vtoi
xc VDD VSS vbn vbp preset avgp avgn sd okl_comp
csd sd VSS 20f
cwvbn vbn VSS 30f
cwvbp vbp VDD 30f

.control
set num_threads=1
* OUTMAX - OUTMIN at -10 and +10 mV
let vc = 0.395
let vh = vc + 0.005
let vl = vc - 0.005
set s_vh = $&vh
set s_vl = $&vl
alter vmx dc=$s_vl
alter vmn dc=$s_vh
op
let dlo = v(avgp) - v(avgn)
set s_dlo = $&dlo
alter vmx dc=$s_vh
alter vmn dc=$s_vl
op
let dhi = v(avgp) - v(avgn)
set s_dhi = $&dhi
let g = ($s_dhi - $s_dlo)/0.02
let off = ($s_dhi + $s_dlo)/2*1000
echo "vtoi_gain = $&g"
echo "vtoi_avgp_minus_avgn_mv = $&off"
.endc
.end
