okl_comp block bench: trip points, window, offset, input range, delay, wake and current

.param vcm=0.35 preset=0.015 dwake=-0.015 vstep=0.02 dlo=-0.02 dhi=0.02 tri=8u

Vdd vdd 0 {vdd}
* separate supply for the comparator's current
Vddc vddc 0 {vdd}
Vss vss 0 0
Iref vdd ibias 10u
xb vdd vss ibias pd vdd vss vss vss vss vbn vbp idacn okl_bias
Ridac idacn vss 33.4k

* pd released at 300 ns
Vpd pdsrc 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Rpd pdsrc pd 1k

* averager stand-ins
* preset, wake level, step at 1.3 us, then a 5 mV/us triangle (tri: its half period)
Vsp sp 0 PWL(0 {vcm-preset/2} 300n {vcm-preset/2} 300.1n {vcm+dwake/2} 1.3u {vcm+dwake/2}
+ 1.3001u {vcm+vstep/2} 1.8u {vcm+vstep/2} 1.8001u {vcm+dlo/2} 2.3u {vcm+dlo/2}
+ {2.3u+tri} {vcm+dhi/2} {2.3u+2*tri} {vcm+dlo/2})
Vsn sn 0 PWL(0 {vcm+preset/2} 300n {vcm+preset/2} 300.1n {vcm-dwake/2} 1.3u {vcm-dwake/2}
+ 1.3001u {vcm-vstep/2} 1.8u {vcm-vstep/2} 1.8001u {vcm-dlo/2} 2.3u {vcm-dlo/2}
+ {2.3u+tri} {vcm-dhi/2} {2.3u+2*tri} {vcm-dlo/2})
Rp sp avgp 33.4k
Cp avgp vss 0.9p
Rn sn avgn 33.4k
Cn avgn vss 0.9p

xcomp vddc vss vbn vbp pd avgp avgn sd okl_comp
Csd sd vss 20f

.control
set num_threads=1
save v(sd) v(avgp) v(avgn) v(vdd) i(vddc)

* nominal common mode
tran 0.5n 18.3u 0 2n
let vh = 0.5*v(vdd)[0]
let vd = v(avgp) - v(avgn)
let icomp = -i(vddc)

* power-down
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

* no signal after release
let sd_wake_max_v = 1e30
meas tran sd_wake_max_v max v(sd) from=300n to=1.3u
if sd_wake_max_v < 1e29
  echo "sd_wake_max_v = $&sd_wake_max_v"
end

* current, deasserted and asserted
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

* trip points on the triangle
let sd_tri0 = 1e30
meas tran sd_tri0 find v(sd) at=2.3u
let tup = 1e30
let tdn = 1e30
let trip_up_mv = 1e30
let trip_dn_mv = 1e30
if sd_tri0 < vh
  meas tran tup when v(sd)=$&vh rise=1 from=2.3u to=18.3u
  if tup < 1e29
    meas tran tdn when v(sd)=$&vh fall=1 from=$&tup to=18.3u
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
    let centre_mv = 0.5*(trip_up_mv + trip_dn_mv)
    echo "window_mv = $&window_mv"
    echo "centre_mv = $&centre_mv"
    set s_window = "$&window_mv"
  end
end

* chatter on the triangle
let trlast = 1e30
if tup < 1e29
  meas tran trlast when v(sd)=$&vh rise=last from=2.3u to=18.3u
  if trlast < 1e29
    let sd_rises_triangle = 1
    if trlast > tup + 1e-9
      let sd_rises_triangle = 2
    end
    echo "sd_rises_triangle = $&sd_rises_triangle"
  end
end

* delay of a step 20 mV past the upper trip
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
  alterparam vstep = 0.02
end

* wake into d = +60 mV, about 200 mVppd at the input
alterparam dwake = 0.06
reset
tran 0.1n 1.3u 0 0.5n
let vh3 = 0.5*v(vdd)[0]
let twk = 1e30
meas tran twk when v(sd)=$&vh3 rise=1 from=300n to=1.3u
if twk < 1e29
  let wake_ns = (twk - 300e-9)*1e9
  echo "wake_ns = $&wake_ns"
end
alterparam dwake = -0.015

* trip points at the ends of the input range
foreach cm 0.2 0.5
  alterparam vcm = $cm
  reset
  tran 0.5n 18.3u 0 2n
  let vh4 = 0.5*v(vdd)[0]
  let vd4 = v(avgp) - v(avgn)
  let sdw = 1e30
  meas tran sdw max v(sd) from=300n to=1.3u
  let s0 = 1e30
  meas tran s0 find v(sd) at=2.3u
  let t1 = 1e30
  let t2 = 1e30
  if sdw < vh4
    if s0 < vh4
      meas tran t1 when v(sd)=$&vh4 rise=1 from=2.3u to=18.3u
      if t1 < 1e29
        meas tran t2 when v(sd)=$&vh4 fall=1 from=$&t1 to=18.3u
      end
    end
  end
  if t2 < 1e29
    let u1 = 1e30
    let u2 = 1e30
    meas tran u1 find vd4 at=$&t1
    meas tran u2 find vd4 at=$&t2
    if u1 < 1e29
      if u2 < 1e29
        let wcm = (u1 - u2)*1e3
        let ccm = 0.5*(u1 + u2)*1e3
        if $cm < 0.3
          echo "window_cm_low_mv = $&wcm"
          echo "centre_cm_low_mv = $&ccm"
        else
          echo "window_cm_high_mv = $&wcm"
          echo "centre_cm_high_mv = $&ccm"
        end
      end
    end
  end
end

* static trips on a triangle at 0.25 mV/us
alterparam vcm = 0.35
alterparam tri = 160u
reset
tran 5n 322.3u 0 20n
let vh5 = 0.5*v(vdd)[0]
let vd5 = v(avgp) - v(avgn)
let s0 = 1e30
let t1 = 1e30
let t2 = 1e30
meas tran s0 find v(sd) at=2.3u
if s0 < vh5
  meas tran t1 when v(sd)=$&vh5 rise=1 from=2.3u to=322.3u
  if t1 < 1e29
    meas tran t2 when v(sd)=$&vh5 fall=1 from=$&t1 to=322.3u
  end
end
if t2 < 1e29
  let u1 = 1e30
  let u2 = 1e30
  meas tran u1 find vd5 at=$&t1
  meas tran u2 find vd5 at=$&t2
  if u1 < 1e29
    if u2 < 1e29
      let static_up_mv = u1*1e3
      let static_dn_mv = u2*1e3
      let static_window_mv = static_up_mv - static_dn_mv
      echo "static_up_mv = $&static_up_mv"
      echo "static_dn_mv = $&static_dn_mv"
      echo "static_window_mv = $&static_window_mv"
      if $?s_window
        let static_fraction = static_window_mv/$s_window
        echo "static_fraction = $&static_fraction"
      end
    end
  end
end
.endc
.end
