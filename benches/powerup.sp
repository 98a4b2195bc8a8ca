okalinksense powerup: supply ramp in power-down, release, quiet window, burst
.include design/okalinksense.spice

* release 4 us after the ramp, once vcm has settled
.param tramp=2u trelease=6u
vdd VDD 0 pwl(0 0 {tramp} {vdd})
vss VSS 0 0
ibias VDD ibias 10u

* pd follows the supply until release
bpd pds 0 v = time < {trelease} ? v(VDD) : 0
rpd pds pd 1k

* code 16
rt4 VDD t4 1k
rt3 VSS t3 1k
rt2 VSS t2 1k
rt1 VSS t1 1k
rt0 VSS t0 1k

* 200 mVppd 1010 at 1.25 Gb/s from release
vsq sq 0 pulse(-1 1 {trelease} 133p 133p 667p 1.6n)
venv env 0 pwl(0 0 {trelease} 0 {trelease+0.1n} 0.2)
bp srcp 0 v = 0.9 + v(env)/4*v(sq)
bn srcn 0 v = 0.9 - v(env)/4*v(sq)
rsp srcp INP 50
rsn srcn INN 50

xdut VDD VSS INP INN ibias pd t4 t3 t2 t1 t0 SD okalinksense
csd SD 0 20f

.control
set num_threads=1
save v(SD) v(VDD)
tran 50p 7u
let vfull = vecmax(v(VDD))
let half = vfull/2
let quiet = -1
let tas = -1
meas tran quiet max v(SD) from=10n to=6u
meas tran tas when v(SD)=$&half rise=1 from=6u
if quiet < 0 or quiet > 0.1*vfull
  echo "FAIL: SD rose during the supply ramp"
else
  echo "powerup_quiet_max_v = $&quiet"
  if tas > 6u
    let delay = (tas - 6u)*1e9
    echo "powerup_assert_ns = $&delay"
  else
    echo "FAIL: SD did not assert on the burst"
  end
end
.endc
.end
