okl_comp block bench: trip points, window, delay, current, power-down and wake
* The comparator alone, biased by okl_bias (IBIAS 10 uA, code 16), its inputs driven
* like the real averagers: a source behind 16.7 kohm with 2 pF on the pin (tau 33 ns),
* common mode vcm. Differential d = V(AVGP) - V(AVGN), applied as +-d/2 about vcm.
*
* One timeline (run 1):
*   0-300 ns     PD high; AVGN source at VDD, AVGP source at 0:       sd_pd_v, comp_pd_ua
*   300 ns       PD falls; both sources step to vcm (no signal); the
*                pins relax with tau = 33 ns from VDD and 0 V:        sd_wake_max_v
*   1.0-1.3 us   idle, deasserted:                                   comp current
*   1.3 us       d steps from 0 to vstep:                             delay_ns
*   1.6-1.8 us   asserted:                                           comp current
*   1.8 us       d to -25 mV; 2.3-12.3 us ramp to +25 mV, 12.3-22.3 us
*                back to -25 mV (5 mV/us; wide enough for mismatch runs): trip_up_mv,
*                                                                     trip_dn_mv
* Run 2 repeats the first 1.8 us with vstep = trip_up + 20 mV (a step 20 mV beyond
* the upper trip point) for delay_ns, from the source step (the pins follow with tau
* 33 ns) and delay_cross_ns from the pins crossing trip_up. comp_ua is the larger of
* the idle and asserted currents of okl_comp alone (its own supply Vddc).
* Prints figures as "name = number"; a figure whose measurement fails is not printed.

.param vcm=0.25 vstep=0.025 dlo=-0.025 dhi=0.025

Vdd vdd 0 {vdd}
* Separate supply for okl_comp, so its current is read alone.
Vddc vddc 0 {vdd}
Vss vss 0 0
* Bias reference, from a source of its own.
Iref vdd ibias 10u
xb vdd vss ibias pd vdd vss vss vss vss vbn vbp idacn okl_bias
* The DAC output needs somewhere to go.
Ridac idacn vss 16.7k

* PD through 1 kohm, 100 ps edge at 300 ns.
Vpd pdsrc 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Rpd pdsrc pd 1k

* Averager stand-ins.
Vsp sp 0 PWL(0 0 300n 0 300.1n {vcm} 1.3u {vcm} 1.3001u {vcm+vstep/2} 1.8u {vcm+vstep/2}
+ 1.8001u {vcm+dlo/2} 2.3u {vcm+dlo/2} 12.3u {vcm+dhi/2} 22.3u {vcm+dlo/2})
Vsn sn 0 PWL(0 {vdd} 300n {vdd} 300.1n {vcm} 1.3u {vcm} 1.3001u {vcm-vstep/2} 1.8u {vcm-vstep/2}
+ 1.8001u {vcm-dlo/2} 2.3u {vcm-dlo/2} 12.3u {vcm-dhi/2} 22.3u {vcm-dlo/2})
Rp sp avgp 16.7k
Cp avgp vss 2p
Rn sn avgn 16.7k
Cn avgn vss 2p

xcomp vddc vss vbn vbp pd avgp avgn sd okl_comp
Csd sd vss 20f

.control
set num_threads=1
save v(sd) v(avgp) v(avgn) v(vdd) i(vddc)
tran 0.5n 22.3u 0 2n
let vh = 0.5*v(vdd)[0]
let vd = v(avgp) - v(avgn)
let icomp = -i(vddc)

* Power-down: SD and the comparator's current.
let sd_pd_v = 1e30
meas tran sd_pd_v max v(sd) from=100n to=300n
if sd_pd_v < 1e29
  echo "sd_pd_v = $&sd_pd_v"
end
let ipd = 1e30
meas tran ipd avg icomp from=100n to=300n
if ipd < 1e29
  let comp_pd_ua = ipd*1e6
  echo "comp_pd_ua = $&comp_pd_ua"
end
* Wake with no signal: SD must stay low.
let sd_wake_max_v = 1e30
meas tran sd_wake_max_v max v(sd) from=300n to=1.3u
if sd_wake_max_v < 1e29
  echo "sd_wake_max_v = $&sd_wake_max_v"
end
* Active current, deasserted (idle) and asserted; comp_ua is the larger.
let iidle = 1e30
let ison = 1e30
meas tran iidle avg icomp from=1.0u to=1.3u
meas tran ison avg icomp from=1.6u to=1.8u
if iidle < 1e29
  if ison < 1e29
    let comp_idle_ua = iidle*1e6
    let comp_on_ua = ison*1e6
    let comp_ua = comp_idle_ua
    if comp_on_ua > comp_idle_ua
      let comp_ua = comp_on_ua
    end
    echo "comp_idle_ua = $&comp_idle_ua"
    echo "comp_on_ua = $&comp_on_ua"
    echo "comp_ua = $&comp_ua"
  end
end

* Trip points on the slow triangle (SD must be low at its start).
let sd_tri0 = 1e30
meas tran sd_tri0 find v(sd) at=2.3u
let tup = 1e30
let tdn = 1e30
let trip_up_mv = 1e30
let trip_dn_mv = 1e30
if sd_tri0 < vh
  meas tran tup when v(sd)=$&vh rise=1 from=2.3u to=22.3u
  if tup < 1e29
    meas tran tdn when v(sd)=$&vh fall=1 from=$&tup to=22.3u
  end
end
if tup < 1e29
  let vdu = 1e30
  meas tran vdu find vd at=$&tup
  if vdu < 1e29
    let trip_up_mv = vdu*1e3
    echo "trip_up_mv = $&trip_up_mv"
  end
end
if tdn < 1e29
  let vdn = 1e30
  meas tran vdn find vd at=$&tdn
  if vdn < 1e29
    let trip_dn_mv = vdn*1e3
    echo "trip_dn_mv = $&trip_dn_mv"
  end
end
if trip_up_mv < 1e29
  if trip_dn_mv < 1e29
    let window_mv = trip_up_mv - trip_dn_mv
    echo "window_mv = $&window_mv"
  end
end
* Rising edges of SD on the triangle: 1 (no chatter), else 2 (two or more).
let trlast = 1e30
if tup < 1e29
  meas tran trlast when v(sd)=$&vh rise=last from=2.3u to=22.3u
  if trlast < 1e29
    let sd_rises_triangle = 1
    if trlast > tup + 1e-9
      let sd_rises_triangle = 2
    end
    echo "sd_rises_triangle = $&sd_rises_triangle"
  end
end

* Run 2: the delay step, 20 mV beyond the measured upper trip point.
if trip_up_mv < 1e29
  let vs2 = (trip_up_mv + 20)*1e-3
  let vtu = trip_up_mv*1e-3
  set vs2s = "$&vs2"
  set vtus = "$&vtu"
  alterparam vstep = $vs2s
  reset
  tran 0.1n 1.8u 0 0.5n
  let vh2 = 0.5*v(vdd)[0]
  let vd2 = v(avgp) - v(avgn)
  let tsd = 1e30
  meas tran tsd when v(sd)=$&vh2 rise=1 from=1.3u to=1.8u
  if tsd < 1e29
    let delay_ns = (tsd - 1.3e-6)*1e9
    echo "delay_ns = $&delay_ns"
    let tx = 1e30
    meas tran tx when vd2=$vtus rise=1 from=1.3u to=1.8u
    if tx < 1e29
      let delay_cross_ns = (tsd - tx)*1e9
      echo "delay_cross_ns = $&delay_cross_ns"
    end
  end
end
.endc
.end
