okalinksense dac: threshold current, its drift and its settling after power-down

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
* pd low at dc, released at 200 ns in the transients
vpd pds 0 dc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pds pd 1k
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
* averager level
vout idac 0 0.35
xbias VDD VSS ibias pd t4 t3 t2 t1 t0 vbn vbp idac okl_bias

.control
set num_threads=1
* codes 0, 16 and 31
op
let vh = v(VDD)
set vhv = $&vh
let i0 = i(vout)*1e9
set i0v = $&i0
echo "idac0_na = $i0v"
alter vt4 dc=$vhv
op
let i16 = i(vout)*1e9
set i16v = $&i16
echo "idac16_na = $i16v"
alter vt3 dc=$vhv
alter vt2 dc=$vhv
alter vt1 dc=$vhv
alter vt0 dc=$vhv
op
let i31 = i(vout)*1e9
set i31v = $&i31
echo "idac31_na = $i31v"
let stepn = ($i31v - $i0v)/31
echo "idac_step_na = $&stepn"

* settling to 2 % at codes 31 and 16
* gear to avoid trapezoidal ringing in the source current
option method=gear
tran 0.2n 1.2u
let e31 = abs(i(vout)*1e9 - $i31v)/$i31v
meas tran t31 when e31=0.02 fall=last
let s31 = t31*1e9 - 200
if e31[length(e31)-1] > 0.02
  let s31 = 1000
end
set s31v = $&s31
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
tran 0.2n 1.2u
let e16 = abs(i(vout)*1e9 - $i16v)/$i16v
meas tran t16 when e16=0.02 fall=last
let s16 = t16*1e9 - 200
if e16[length(e16)-1] > 0.02
  let s16 = 1000
end
let sw = $s31v
if s16 > sw
  let sw = s16
end
echo "dac_settle_code31_ns = $s31v"
echo "dac_settle_code16_ns = $&s16"
echo "dac_settle_ns = $&sw"

* code 16 at 27 C and 1.8 V, same process
option temp=27
alter vdd dc=1.8
op
let r16 = i(vout)*1e9
echo "idac16_27c_1v8_na = $&r16"
let drift = ($i16v - r16)/r16*100
echo "idac16_drift_pct = $&drift"
.endc
.end
