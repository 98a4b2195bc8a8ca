okalinksense supply: active and power-down supply current, and each block's share
.include design/okalinksense.spice

vdd VDD 0 {vdd}
vss VSS 0 0
* ibias from its own source, outside the measured current
vref vref 0 {vdd}
ibias vref ibias 10u
ibias2 vref ibias2 10u
* pd released at 1000 ns
vpd pds 0 pwl(0 {vdd} 1000n {vdd} 1000.1n 0)
rpd pds pd 1k
* trim code 16
vt4 t4s 0 {vdd}
vt3 t3s 0 0
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t3s t2 1k
rt1 t3s t1 1k
rt0 t3s t0 1k
* 400 mVppd 1010 at 1.25 Gb/s from 2000 ns
vsq sq 0 pulse(-1 1 0 133p 133p 667p 1.6n)
venv env 0 pwl(0 0 2000n 0 2000.1n 0.4)
bp srcp 0 v = 0.9 + v(env)/4*v(sq)
bn srcn 0 v = 0.9 - v(env)/4*v(sq)
rsp srcp INP 50
rsn srcn INN 50
rsp2 srcp INP2 50
rsn2 srcn INN2 50

xdut VDD VSS INP INN ibias pd t4 t3 t2 t1 t0 SD okalinksense
csd SD 0 20f

* each block's share, a copy on its own supply
* keep its blocks and loads equal to the top file's
vdd2 VDD2 0 {vdd}
vain VDD2 vdin 0
vacore VDD2 vdcore 0
vavtoi VDD2 vdvtoi 0
vacomp VDD2 vdcomp 0
vabias VDD2 vdbias 0
xsin   vdin   VSS INP2 INN2 sinpa sinna                                  okl_input
xscore vdcore VSS sinpa sinna svbn svbp soutmax soutmin                  okl_core
xsvtoi vdvtoi VSS svbp pd soutmax soutmin savgp savgn spreset            okl_vtoi
xscomp vdcomp VSS svbn svbp spreset savgp savgn ssd                      okl_comp
xsbias vdbias VSS ibias2 pd t4 t3 t2 t1 t0 svbn svbp savgn               okl_bias
csvbn svbn VSS 30f
csvbp svbp VDD2 30f
csmax soutmax VSS 10f
csmin soutmin VSS 10f
cssd ssd 0 20f

.control
set num_threads=1

* whole macro
* pd current read from a transient, as a failed op falls back to one silently
save i(vdd) i(vain) i(vacore) i(vavtoi) i(vacomp) i(vabias) v(SD) v(ssd)
tran 20p 3000n 0 50p
meas tran ipd avg i(vdd) from=500n to=1000n
meas tran iidle avg i(vdd) from=1500n to=2000n
meas tran isig avg i(vdd) from=2400n to=3000n
let pdua = -ipd*1e6
let idleua = -iidle*1e6
let sigua = -isig*1e6
echo "pd_ua = $&pdua"
echo "idle_ua = $&idleua"
echo "signal_ua = $&sigua"
let act = idleua
if sigua > act
  let act = sigua
end
echo "active_ua = $&act"

* shares
meas tran a1 avg i(vain) from=1500n to=2000n
meas tran a2 avg i(vacore) from=1500n to=2000n
meas tran a3 avg i(vavtoi) from=1500n to=2000n
meas tran a4 avg i(vacomp) from=1500n to=2000n
meas tran a5 avg i(vabias) from=1500n to=2000n
meas tran b2 avg i(vacore) from=2400n to=3000n
meas tran b3 avg i(vavtoi) from=2400n to=3000n
meas tran b4 avg i(vacomp) from=2400n to=3000n
meas tran b5 avg i(vabias) from=2400n to=3000n
meas tran p1 avg i(vain) from=500n to=1000n
let s1 = a1*1e6
let s2 = a2*1e6
let s3 = a3*1e6
let s4 = a4*1e6
let s5 = a5*1e6
let g2 = b2*1e6
let g3 = b3*1e6
let g4 = b4*1e6
let g5 = b5*1e6
let pin = p1*1e6
echo "input_idle_ua = $&s1"
echo "core_idle_ua = $&s2"
echo "vtoi_idle_ua = $&s3"
echo "comp_idle_ua = $&s4"
echo "bias_idle_ua = $&s5"
echo "core_signal_ua = $&g2"
echo "vtoi_signal_ua = $&g3"
echo "comp_signal_ua = $&g4"
echo "bias_signal_ua = $&g5"
echo "input_pd_ua = $&pin"

* near 0 when the copy is wired as the top
let gap = s1 + s2 + s3 + s4 + s5 - idleua
echo "share_gap_ua = $&gap"
.endc
.end
