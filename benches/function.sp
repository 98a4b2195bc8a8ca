okalinksense function: wake, assert at 1.25 Gb/s, deassert on silence and on a held level
.include design/okalinksense.spice

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
* pd released at 100 ns
vpd pds 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpd pds pd 1k
* trim code 16
vt4 t4s 0 {vdd}
vt3 t3s 0 0
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t3s t2 1k
rt1 t3s t1 1k
rt0 t3s t0 1k

* 1010 at 1.25 Gb/s, 80 ps 20-80 % edges
* held high from 3600.4 ns, the middle of a high bit
vsq sq 0 pulse(-1 1 0 133p 133p 667p 1.6n)
bsqh sqh 0 v = time < 3600.4n ? v(sq) : 1
* 200 mVppd, silence, then 400 mVppd
venv env 0 pwl(0 0 600n 0 600.1n 0.2 1600n 0.2 1600.1n 0 2600n 0 2600.1n 0.4)
bp srcp 0 v = 0.9 + v(env)/4*v(sqh)
bn srcn 0 v = 0.9 - v(env)/4*v(sqh)
rsp srcp INP 50
rsn srcn INN 50

xdut VDD VSS INP INN ibias pd t4 t3 t2 t1 t0 SD okalinksense
csd SD 0 20f

.control
set num_threads=1
save v(SD) v(pd) v(VDD)
tran 20p 4600n 0 50p
let ok = 1

* sd threshold at half the supply
let hv = v(VDD)[10]/2

* power-down, quiet window and delays
meas tran sdpd max v(SD) from=1n to=100n
meas tran sdquiet max v(SD) from=100n to=600n
meas tran tas1 when v(SD)=$&hv rise=1 from=600n
meas tran tde1 when v(SD)=$&hv fall=1 from=1600n
meas tran tas2 when v(SD)=$&hv rise=1 from=2600n
meas tran tde2 when v(SD)=$&hv fall=1 from=3600.4n
echo "sd_pd_max_v = $&sdpd"
echo "sd_quiet_max_v = $&sdquiet"
if sdpd > 0.1*v(VDD)[10]
  echo "FAIL: SD is not low in power-down"
  let ok = 0
end
if sdquiet > 0.1*v(VDD)[10]
  echo "FAIL: SD rose in the no-signal window after power-down"
  let ok = 0
end

* a delay outside its window is a missed edge
let d1 = (tas1 - 600n)*1e9
let d2 = (tde1 - 1600n)*1e9
let d3 = (tas2 - 2600n)*1e9
let d4 = (tde2 - 3600.4n)*1e9
if d1 < 0 or d1 > 1000 or d2 < 0 or d2 > 1000 or d3 < 0 or d3 > 1000 or d4 < 0 or d4 > 1000
  echo "FAIL: an edge of SD is missing or out of its window"
  let ok = 0
end
if ok > 0
  echo "assert_200_ns = $&d1"
  echo "deassert_silence_ns = $&d2"
  echo "assert_400_ns = $&d3"
  echo "deassert_held_ns = $&d4"
  let worst = d1
  if d2 > worst
    let worst = d2
  end
  if d3 > worst
    let worst = d3
  end
  if d4 > worst
    let worst = d4
  end
  echo "response_ns = $&worst"
end
.endc
.end
