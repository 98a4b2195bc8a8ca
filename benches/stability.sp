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

* probed copies of okl_max and okl_min
* keep the devices equal to design/max.spice and design/min.spice
xmx VDD VSS inpa inna vbn vbp outmax okl_max_probe
xmn VDD VSS inpa inna vbn vbp outmin okl_min_probe

* port wiring, top-level loads and the next stage
cwinpa inpa VSS 24f
cwinna inna VSS 22f
cwvbn vbn VSS 123f
cwvbp vbp VDD 104f
cwmax outmax VSS 10f
cwmin outmin VSS 10f
xv VDD VSS vbp pd outmax outmin avgp avgn okl_vtoi

.subckt okl_max_probe VDD VSS INA INB VBN VBP OUT
XM1A ca INA xa xa sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=11.6 as=9.28 pd=82.9 ps=66.32
XM2A xa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM9A VDD xa ca ca sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA ca VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM3A m3a xa os os sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMKA d3a vk m3a VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM5A pa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMPA d3a vcp pa VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM7A VDD d3a g4a g4a sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM8A g4a VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM4A OUT g4a VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCA OUT vclp d3a d3a sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM1B cb INB xb xb sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=11.6 as=9.28 pd=82.9 ps=66.32
XM2B xb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM9B VDD xb cb cb sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB cb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM3B m3b xb os os sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMKB d3b vk m3b VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM5B pb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMPB d3b vcp pb VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM7B VDD d3b g4b g4b sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM8B g4b VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM4B OUT g4b VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCB OUT vclp d3b d3b sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM6 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=26 L=0.5 nf=13 ad=4.06 as=4.06 pd=32.06 ps=32.06
XR4 r1 r1 VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XR4S r1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7P r2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7 r2 r2 r1 r1 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC vclp vclp r2 r2 sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRCS vclp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRKP vk VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK2 vk vk k1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK1 k1 k1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPD vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPS vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* extracted wire loads, lumped per net
CWOUT OUT VSS 74f
CPWA os VSS 7f
CPWB os VSS 7f
CWXA xa VSS 44f
CWXB xb VSS 45f
CWCA ca VSS 35f
CWCB cb VSS 36f
CWMA m3a VSS 15f
CWMB m3b VSS 12f
CWDA d3a VSS 32f
CWDB d3b VSS 33f
CWGA g4a VSS 30f
CWGB g4b VSS 29f
CWVK vk VSS 59f
CWVC vcp VSS 50f
CWVL vclp VSS 43f
* loop broken between os and the rest of OUT
vprb os OUT dc 0 ac 0
iprb 0 os dc 0 ac 0
.ends okl_max_probe

.subckt okl_min_probe VDD VSS INA INB VBN VBP OUT
XM1A ca INA xa xa sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=11.6 as=9.28 pd=82.9 ps=66.32
XM2A xa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM9A VDD xa ca ca sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA ca VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM3A m3a xa os os sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMKA d3a vk m3a VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM5A pa VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMPA d3a vcp pa VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM4A OUT d3a VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCA vcla vcn d3a VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCLA vcla VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM1B cb INB xb xb sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 ad=11.6 as=9.28 pd=82.9 ps=66.32
XM2B xb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM9B VDD xb cb cb sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB cb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM3B m3b xb os os sky130_fd_pr__nfet_01v8 W=12 L=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMKB d3b vk m3b VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XM5B pb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMPB d3b vcp pb VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM4B OUT d3b VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB vclb vcn d3b VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMCLB vclb VBP VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM6 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRNP vcn VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN2 vcn vcn n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRKP vk VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK2 vk vk k1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK1 k1 k1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPD vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPS vcp VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* extracted wire loads, lumped per net
CWOUT OUT VSS 53f
CPWA os VSS 7f
CPWB os VSS 7f
CWXA xa VSS 46f
CWXB xb VSS 44f
CWCA ca VSS 39f
CWCB cb VSS 36f
CWMA m3a VSS 14f
CWMB m3b VSS 12f
CWDA d3a VSS 19f
CWDB d3b VSS 26f
CWVK vk VSS 29f
CWVC vcp VSS 42f
CWVN vcn VSS 28f
* loop broken between os and the rest of OUT
vprb os OUT dc 0 ac 0
iprb 0 os dc 0 ac 0
.ends okl_min_probe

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
