okalinksense core: bandwidth, hand-over, dead-zone gain, offset and rectification of okl_core

vdd VDD 0 {vdd}
vss VSS 0 0
vmeas VDD vddc 0
ibias VDD ibias 10u
vpd pd 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xb VDD VSS ibias pd t4 t3 t2 t1 t0 vbn vbp avgn okl_bias

.param vcm={vdd/4}
* inputs at vcm, swapped by 30 mV at 2 ns and 4 ns
* 50 ohm is what okl_input presents at speed
vinp ina 0 dc {vcm} ac 1
vinn inb 0 dc {vcm}
vswa sa ina pwl(0 0 0.1n 0 0.233n 0.015 2n 0.015 2.133n -0.015 4n -0.015 4.133n 0.015)
vswb sb inb pwl(0 0 0.1n 0 0.233n -0.015 2n -0.015 2.133n 0.015 4n 0.015 4.133n -0.015)
rsa sa inpa 50
rsb sb inna 50

xcore vddc VSS inpa inna vbn vbp outmax outmin okl_core
xv VDD VSS vbp pd outmax outmin avgp avgn preset okl_vtoi

* rectification chain, 1010 at 1.25 Gb/s (wf) and 100 Mb/s (ws)
vwf wf 0 pwl(0 0 66.5p 1 733.5p 1 866.5p -1 1533.5p -1 1666.5p 1) r=66.5p
vws ws 0 pwl(0 0 66.5p 1 9933.5p 1 10066.5p -1 19933.5p -1 20066.5p 1) r=66.5p
vcmr cmr 0 0.9
efp p1 cmr wf 0 0
esp sp p1 ws 0 0
efn n1 cmr wf 0 0
esn sn n1 ws 0 0
rsp sp rinp 50
rsn sn rinn 50
xin VDD VSS rinp rinn rinpa rinna okl_input
xcr VDD VSS rinpa rinna vbn vbp routmax routmin okl_core
xvr VDD VSS vbp pd routmax routmin ravgp ravgn rpreset okl_vtoi
* top-level wire load estimates
cwrmax routmax VSS 10f
cwrmin routmin VSS 10f

.control
set num_threads=1

* zero input
op
let t_roff = v(routmax)-v(routmin)
set s_roff = $&t_roff
let t_vcm = v(ina)
let t_ua = i(vmeas)*1e6
let t_off = (v(outmax)-v(outmin))*1000
let t_p = t_vcm + 0.015
let t_n = t_vcm - 0.015
set s_vcm = $&t_vcm
set s_p = $&t_p
set s_n = $&t_n
set s_ua = $&t_ua
set s_off = $&t_off
set s_tmax = $&v(outmax)
set s_tmin = $&v(outmin)

* inpa 30 mV above inna, ac to outmax
alter vinp dc = $s_p
alter vinn dc = $s_n
op
let t_d = v(outmax)-v(outmin)
set s_dpos = $&t_d
ac dec 40 1e6 100e9
let hmax = vdb(outmax) - vdb(outmax)[0]
meas ac bwmax when hmax=-3 fall=1
let t_bwmax = bwmax/1e9
set s_bwmax = $&t_bwmax

* inpa 30 mV below inna, ac to outmin
alter vinp dc = $s_n
alter vinn dc = $s_p
op
let t_d = v(outmax)-v(outmin)
set s_dneg = $&t_d
ac dec 40 1e6 100e9
let hmin = vdb(outmin) - vdb(outmin)[0]
meas ac bwmin when hmin=-3 fall=1
let t_bwmin = bwmin/1e9
set s_bwmin = $&t_bwmin

* hand-over
alter vinp dc = $s_vcm
alter vinn dc = $s_vcm
tran 1p 6n
let smax = v(outmax) - $s_tmax
let smin = $s_tmin - v(outmin)
meas tran fmax1 find smax at=3.95n
meas tran fmin1 find smin at=3.95n
meas tran fmax2 find smax at=5.95n
meas tran fmin2 find smin at=5.95n
let l1 = 0.9*fmax1
let l2 = 0.9*fmin1
let l3 = 0.9*fmax2
let l4 = 0.9*fmin2
let lhi = $s_vcm + 0.9*0.015
let llo = $s_vcm - 0.9*0.015
* ideal hand-over, the new winner's input at 90 %
meas tran ti1 when v(inna)=lhi rise=1 td=2n
meas tran tj1 when v(inpa)=llo fall=1 td=2n
meas tran ti2 when v(inpa)=lhi rise=1 td=4n
meas tran tj2 when v(inna)=llo fall=1 td=4n
* outputs back at 90 % after the input crossing
meas tran ta1 when smax=l1 rise=1 td=2.0665n
meas tran tb1 when smin=l2 rise=1 td=2.0665n
meas tran ta2 when smax=l3 rise=1 td=4.0665n
meas tran tb2 when smin=l4 rise=1 td=4.0665n
let h1 = (ta1-ti1)*1e12
let h2 = (tb1-tj1)*1e12
let h3 = (ta2-ti2)*1e12
let h4 = (tb2-tj2)*1e12
let hw = h1
if h2 > hw
  let hw = h2
end
if h3 > hw
  let hw = h3
end
if h4 > hw
  let hw = h4
end
set s_hmax1 = $&h1
set s_hmin1 = $&h2
set s_hmax2 = $&h3
set s_hmin2 = $&h4
* a final value at or below the tie level is no hand-over
if fmax1 > 0
  if fmin1 > 0
    if fmax2 > 0
      if fmin2 > 0
        set s_hw = $&hw
      end
    end
  end
end

* rectification at 200 and 60 mVppd
alter @efp[gain] = 0.05
alter @efn[gain] = -0.05
alter @esp[gain] = 0
alter @esn[gain] = 0
tran 2p 12n 0 5p
let rd = v(routmax)-v(routmin)
let rfast = 1e30
meas tran rfast avg rd from=4n to=12n
if rfast < 1e29
  set s_rf200 = $&rfast
end
alter @efp[gain] = 0
alter @efn[gain] = 0
alter @esp[gain] = 0.05
alter @esn[gain] = -0.05
tran 5p 60n 0 5p
let rd = v(routmax)-v(routmin)
let rslow = 1e30
meas tran rslow avg rd from=20n to=60n
if rslow < 1e29
  set s_rs200 = $&rslow
end
alter @esp[gain] = 0
alter @esn[gain] = 0
alter @efp[gain] = 0.015
alter @efn[gain] = -0.015
tran 2p 12n 0 5p
let rd = v(routmax)-v(routmin)
let rfast = 1e30
meas tran rfast avg rd from=4n to=12n
if rfast < 1e29
  set s_rf60 = $&rfast
end
alter @efp[gain] = 0
alter @efn[gain] = 0
alter @esp[gain] = 0.015
alter @esn[gain] = -0.015
tran 5p 60n 0 5p
let rd = v(routmax)-v(routmin)
let rslow = 1e30
meas tran rslow avg rd from=20n to=60n
if rslow < 1e29
  set s_rs60 = $&rslow
end
alter @esp[gain] = 0
alter @esn[gain] = 0
* ratios less the zero-input offset
if $?s_rf200
  if $?s_rs200
    let rr = ($s_rf200 - $s_roff)/($s_rs200 - $s_roff)
    set s_rr200 = $&rr
    let rfm = ($s_rf200 - $s_roff)*1000
    let rsm = ($s_rs200 - $s_roff)*1000
    set s_rm200 = "$&rfm / $&rsm"
  end
end
if $?s_rf60
  if $?s_rs60
    let rr = ($s_rf60 - $s_roff)/($s_rs60 - $s_roff)
    set s_rr60 = $&rr
    let rfm = ($s_rf60 - $s_roff)*1000
    let rsm = ($s_rs60 - $s_roff)*1000
    set s_rm60 = "$&rfm / $&rsm"
  end
end

* print only what was measured
if $?s_ua
  echo "core_ua = $s_ua"
end
if $?s_off
  echo "core_offset_mv = $s_off"
end
if $?s_dpos
  if $?s_dneg
    let t_k = (($s_dpos + $s_dneg)/2 - $s_off/1000)/0.03
    echo "dead_zone_k = $&t_k"
  end
end
if $?s_bwmax
  echo "core_bw_max_ghz = $s_bwmax"
end
if $?s_bwmin
  echo "core_bw_min_ghz = $s_bwmin"
end
if $?s_hw
  echo "handover_ps = $s_hw"
  echo "* hand-over, ps beyond the ideal: max $s_hmax1 / $s_hmax2, min $s_hmin1 / $s_hmin2"
end
if $?s_rr200
  echo "rect_ratio_200 = $s_rr200"
  echo "* 200 mVppd: rectified mean less offset, mV, 1.25 Gb/s / 100 Mb/s: $s_rm200"
end
if $?s_rr60
  echo "rect_ratio_60 = $s_rr60"
  echo "* 60 mVppd: rectified mean less offset, mV, 1.25 Gb/s / 100 Mb/s: $s_rm60"
end
.endc
.end
