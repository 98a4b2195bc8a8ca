okalinksense dcsign: V(AVGN) - V(AVGP) at zero input, codes 0, 16 and 31
.include design/okalinksense.spice

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
vpd pd 0 0
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
vinp srcp 0 0.9
vinn srcn 0 0.9
rsp srcp INP 50
rsn srcn INN 50
xdut VDD VSS INP INN ibias pd t4 t3 t2 t1 t0 SD okalinksense
csd SD 0 20f

.control
set num_threads=1
* results kept in variables, which outlive each op's plot
op
let vh = v(VDD)
set vhv = $&vh
let c0 = (v(xdut.avgn) - v(xdut.avgp))*1000
set c0v = $&c0
echo "avgn_minus_avgp_code0_mv = $c0v"
alter vt4 dc=$vhv
op
let c16 = (v(xdut.avgn) - v(xdut.avgp))*1000
set c16v = $&c16
echo "avgn_minus_avgp_code16_mv = $c16v"
alter vt3 dc=$vhv
alter vt2 dc=$vhv
alter vt1 dc=$vhv
alter vt0 dc=$vhv
op
let c31 = (v(xdut.avgn) - v(xdut.avgp))*1000
set c31v = $&c31
echo "avgn_minus_avgp_code31_mv = $c31v"
let step = ($c31v - $c0v)/31
echo "dc_step_per_code_mv = $&step"
let lo = ($c16v - $c0v)/16
let hi = ($c31v - $c16v)/15
echo "dc_step_low_half_mv = $&lo"
echo "dc_step_high_half_mv = $&hi"
.endc
.end
