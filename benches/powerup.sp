okalinksense powerup: supply ramp in power-down, release, no signal for 1 us, then a burst
.include design/okalinksense.spice

* release 4 us after a 1 us ramp; a 10 us ramp with release 10 us after it follows
.param tramp=1u trelease=5u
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

* 200 mVppd 1010 at 1.25 Gb/s from 1 us after release
vsq sq 0 pulse(-1 1 0 133p 133p 667p 1.6n)
bp srcp 0 v = time < {trelease + 1u} ? 0.9 : 0.9 + 0.05*v(sq)
bn srcn 0 v = time < {trelease + 1u} ? 0.9 : 0.9 - 0.05*v(sq)
rsp srcp INP 50
rsn srcn INN 50

xdut VDD VSS INP INN ibias pd t4 t3 t2 t1 t0 SD okalinksense
csd SD 0 20f

.control
set num_threads=1
save v(SD) v(VDD) v(xdut.avgn) v(xdut.avgp) v(xdut.preset)
foreach ramp 1 10
  if $ramp = 10
    alterparam tramp = 10u
    alterparam trelease = 20u
    reset
  end
  let tr = $ramp*1e-6
  let trel = tr + 4e-6
  if $ramp = 10
    let trel = tr + 10e-6
  end
  let tsig = trel + 1e-6
  let tstop = tsig + 1e-6
  * steps of at most 0.5 ns, 2 ns through the slow ramp
  let tmax = 0.5e-9
  if $ramp = 10
    let tmax = 2e-9
  end
  tran $&tmax $&tstop 0 $&tmax
  let vfull = vecmax(v(VDD))
  let half = vfull/2
  let md = v(xdut.avgn) - v(xdut.avgp)

  * quiet through the ramp and the wait, then 1 us of no signal
  let quiet = -1
  let qrel = -1
  meas tran quiet max v(SD) from=10n to=$&trel
  meas tran qrel max v(SD) from=$&trel to=$&tsig
  if quiet < 0 or quiet > 0.1*vfull
    echo "FAIL: SD rose during the supply ramp or the wait ($ramp us ramp)"
  else
    echo "powerup_quiet_max_v_$ramp = $&quiet"
  end
  if qrel < 0 or qrel > 0.1*vfull
    echo "FAIL: SD rose with no signal after the release ($ramp us ramp)"
  else
    echo "powerup_release_sd_max_v_$ramp = $&qrel"
  end

  * V(AVGN) - V(AVGP) from the comparator's release
  let tpre = -1
  meas tran tpre when v(xdut.preset)=$&half fall=1 from=$&trel to=$&tsig
  if tpre > 0
    let least = 1
    let settled = 1
    meas tran least min md from=$&tpre to=$&tsig
    meas tran settled find md at=$&tsig
    let least_mv = least*1e3
    let settled_mv = settled*1e3
    echo "powerup_release_min_mv_$ramp = $&least_mv"
    echo "powerup_release_settled_mv_$ramp = $&settled_mv"
  else
    echo "FAIL: the comparator preset did not let go within 1 us of the release ($ramp us ramp)"
  end

  * the burst
  let tas = -1
  meas tran tas when v(SD)=$&half rise=1 from=$&tsig
  if tas > tsig
    let delay = (tas - tsig)*1e9
    echo "powerup_assert_ns_$ramp = $&delay"
  else
    echo "FAIL: SD did not assert on the burst ($ramp us ramp)"
  end
  destroy all
end
.endc
.end
