okalinksense stability: loop gain of the max and min circuits, broken at OUT

* bias at code 16, active
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
vpd pd 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
xb VDD VSS ibias pd t4 t3 t3 t3 t3 vbn vbp avgn okl_bias

* inputs at vcm
* 50 ohm is what okl_input presents at speed
.param vcm={vdd/4}
vinp sp 0 dc {vcm}
vinn sn 0 dc {vcm}
rsp sp inpa 50
rsn sn inna 50

* probed copies of okl_max and okl_min, with the extracted loads
.include benches/stability_cells.spice
xmx VDD VSS inpa inna vbn vbp outmax okl_max_probe
xmn VDD VSS inpa inna vbn vbp outmin okl_min_probe

* top-level loads and the next stage
cwmax outmax VSS 10f
cwmin outmin VSS 10f
xv VDD VSS vbp pd outmax outmin avgp avgn preset okl_vtoi

.control
set num_threads=1
op
let vc = v(sp)
let vh = vc + 0.03
let vl = vc - 0.03
set s_vc = $&vc
set s_vh = $&vh
set s_vl = $&vl

* middlebrook double injection
foreach cs 0 1
  if $cs = 0
    alter vinp dc = $s_vc
    alter vinn dc = $s_vc
    set cn = tie
  else
    alter vinp dc = $s_vh
    alter vinn dc = $s_vl
    set cn = win
  end
  foreach ck 0 1
    if $ck = 0
      set dv = xmx
      set on = outmax
      set kn = max
    else
      set dv = xmn
      set on = outmin
      set kn = min
    end
    alter @v.{$dv}.vprb[acmag] = 1
    alter @i.{$dv}.iprb[acmag] = 0
    ac dec 50 1e5 1e11
    let tv = -v({$on})/v({$dv}.os)
    set pv = $curplot
    alter @v.{$dv}.vprb[acmag] = 0
    alter @i.{$dv}.iprb[acmag] = 1
    ac dec 50 1e5 1e11
    let iy = i(v.{$dv}.vprb)
    let ti = iy/(1 - iy)
    let tvv = {$pv}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    alter @i.{$dv}.iprb[acmag] = 0

    * unity crossing and phase margin
    let tm = mag(t)
    let tp = cph(t)*180/pi
    let fr = real(frequency)
    let npt = length(fr)
    let t0 = tm[0]
    let r0 = real(t)[0]
    let fc = 0
    let pm = 0
    let found = 0
    let i = 1
    while i < npt
      if found = 0
        if tm[i] < 1
          let a = (log10(tm[i-1]))/(log10(tm[i-1]) - log10(tm[i]))
          let fc = 10^(log10(fr[i-1]) + a*(log10(fr[i]) - log10(fr[i-1])))
          let pm = 180 + tp[i-1] + a*(tp[i] - tp[i-1])
          let found = 1
        end
      end
      let i = i + 1
    end
    echo "* $kn $cn: loop gain at dc $&t0 (real part $&r0), unity at $&fc Hz, margin $&pm deg"
    if found = 1
      if r0 > 1
        set pm_{$kn}_{$cn} = $&pm
      end
    end
  end
end

* only cases that cross unity from negative feedback
if $?pm_max_tie
  echo "pm_max_tie_deg = $pm_max_tie"
end
if $?pm_max_win
  echo "pm_max_win_deg = $pm_max_win"
end
if $?pm_min_tie
  echo "pm_min_tie_deg = $pm_min_tie"
end
if $?pm_min_win
  echo "pm_min_win_deg = $pm_min_win"
end
if $?pm_max_tie
  if $?pm_max_win
    let w = $pm_max_tie
    if $pm_max_win < w
      let w = $pm_max_win
    end
    echo "max_pm_deg = $&w"
  end
end
if $?pm_min_tie
  if $?pm_min_win
    let w = $pm_min_tie
    if $pm_min_win < w
      let w = $pm_min_win
    end
    echo "min_pm_deg = $&w"
  end
end
.endc
.end
