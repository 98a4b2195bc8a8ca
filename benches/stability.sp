okalinksense stability: phase margin of the max and min feedback loops of okl_core
* The core as committed (no probe inside the cells), loaded by okl_vtoi, VBP/VBN from
* okl_bias fed with 10 uA. Inputs at VCM = VDD/4 (okl_input's re-bias level).
*
* Method (the loop is not broken). Each circuit is a closed shunt-feedback follower; an
* AC input drives it and its closed-loop response H(f) is read as a second-order pole
* pair: at the frequency where the phase relative to DC reaches -90 degrees,
* |H/H0| = 1/(2 zeta), and the loop's phase margin follows from zeta:
*   PM = atan( 2 zeta / sqrt( sqrt(1 + 4 zeta^4) - 2 zeta^2 ) )   (degrees)
* A case is read only where the phase reaches -90 degrees below 50 GHz and the peak of
* |H/H0| lies within 3 dB of the peak that zeta predicts. Limits of the reading: a zero
* in the response (capacitive feed-through) leads the phase, and on synthetic second-order
* data with such a zero this reading lies 4-5 degrees above the true margin; the max
* circuit's tie has a feed-through floor (|H/H0| 0.1-0.2 above 10 GHz) that keeps its
* phase from -90 degrees, so that case is not read and max_pm_deg is not printed. A
* least-squares fit of a pole pair with a zero was tried and refused by its own residual
* bound (11-19 % of H0) at every corner: the loops have more than one pole pair (design
* notes). The responses are also written (wrdata, loopfit_*.txt in the run folder).
* Cases, each for OUTMAX and OUTMIN: the tie (INPA = INNA = VCM, AC on both inputs) and
* one winner (INPA = VCM + 30 mV, INNA = VCM - 30 mV, AC on the winning input: INPA for
* OUTMAX, INNA for OUTMIN).

vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD ibias 10u
vpd pd 0 0
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xb VDD VSS ibias pd t4 t3 t2 t1 t0 vbn vbp avgn okl_bias
.param vcm={vdd/4}
vinp inpa 0 dc {vcm} ac 1
vinn inna 0 dc {vcm} ac 1
xcore VDD VSS inpa inna vbn vbp outmax outmin okl_core
xv VDD VSS vbp pd outmax outmin avgp avgn okl_vtoi

.control
set num_threads=1
* wrdata: one frequency column, a header line of vector names
set wr_singlescale
set wr_vecnames
op
let t_vcm = v(inpa)
let t_p = t_vcm + 0.03
let t_n = t_vcm - 0.03
set s_p = $&t_p
set s_n = $&t_n
* four cases (unrolled: each ac analysis opens a new plot, so results are kept in
* variables): 1 tie/OUTMAX, 2 tie/OUTMIN, 3 winner/OUTMAX, 4 winner/OUTMIN
* case 1: tie, OUTMAX
ac dec 100 1e6 100e9
wrdata loopfit_max_tie.txt v(outmax)
let hn = mag(v(outmax))/mag(v(outmax)[0])
let ph = (cph(v(outmax)) - cph(v(outmax)[0]))*180/pi
let fr = real(frequency)
let npt = length(fr)
let mpk = vecmax(hn)
let n90 = 0
let f90 = 0
let m90 = 0
let i = 1
while i < npt
  if n90 = 0
    if ph[i] <= -90
      let a = (-90 - ph[i-1])/(ph[i] - ph[i-1])
      let f90 = fr[i-1] + a*(fr[i] - fr[i-1])
      let m90 = hn[i-1] + a*(hn[i] - hn[i-1])
      let n90 = 1
    end
  end
  let i = i + 1
end
if n90 = 1
  if f90 < 50e9
    let z = 1/(2*m90)
    let pmk = atan(2*z/sqrt(sqrt(1+4*z^4) - 2*z^2))*180/pi
    let mpred = 1
    if z < 0.7071
      let mpred = 1/(2*z*sqrt(1-z^2))
    end
    let dev = abs(20*log10(mpk/mpred))
    echo "* case 1 (tie, OUTMAX): f(-90) $&f90 Hz, |H/H0| there $&m90, zeta $&z, PM $&pmk deg, peak $&mpk, second-order peak $&mpred"
    if dev <= 3
      set s_pm1 = $&pmk
    end
  end
end
* case 2: tie, OUTMIN
ac dec 100 1e6 100e9
wrdata loopfit_min_tie.txt v(outmin)
let hn = mag(v(outmin))/mag(v(outmin)[0])
let ph = (cph(v(outmin)) - cph(v(outmin)[0]))*180/pi
let fr = real(frequency)
let npt = length(fr)
let mpk = vecmax(hn)
let n90 = 0
let f90 = 0
let m90 = 0
let i = 1
while i < npt
  if n90 = 0
    if ph[i] <= -90
      let a = (-90 - ph[i-1])/(ph[i] - ph[i-1])
      let f90 = fr[i-1] + a*(fr[i] - fr[i-1])
      let m90 = hn[i-1] + a*(hn[i] - hn[i-1])
      let n90 = 1
    end
  end
  let i = i + 1
end
if n90 = 1
  if f90 < 50e9
    let z = 1/(2*m90)
    let pmk = atan(2*z/sqrt(sqrt(1+4*z^4) - 2*z^2))*180/pi
    let mpred = 1
    if z < 0.7071
      let mpred = 1/(2*z*sqrt(1-z^2))
    end
    let dev = abs(20*log10(mpk/mpred))
    echo "* case 2 (tie, OUTMIN): f(-90) $&f90 Hz, |H/H0| there $&m90, zeta $&z, PM $&pmk deg, peak $&mpk, second-order peak $&mpred"
    if dev <= 3
      set s_pm2 = $&pmk
    end
  end
end
* case 3: one winner, OUTMAX
alter vinp dc = $s_p
alter vinn dc = $s_n
alter @vinn[acmag] = 0
ac dec 100 1e6 100e9
wrdata loopfit_max_win.txt v(outmax)
let hn = mag(v(outmax))/mag(v(outmax)[0])
let ph = (cph(v(outmax)) - cph(v(outmax)[0]))*180/pi
let fr = real(frequency)
let npt = length(fr)
let mpk = vecmax(hn)
let n90 = 0
let f90 = 0
let m90 = 0
let i = 1
while i < npt
  if n90 = 0
    if ph[i] <= -90
      let a = (-90 - ph[i-1])/(ph[i] - ph[i-1])
      let f90 = fr[i-1] + a*(fr[i] - fr[i-1])
      let m90 = hn[i-1] + a*(hn[i] - hn[i-1])
      let n90 = 1
    end
  end
  let i = i + 1
end
if n90 = 1
  if f90 < 50e9
    let z = 1/(2*m90)
    let pmk = atan(2*z/sqrt(sqrt(1+4*z^4) - 2*z^2))*180/pi
    let mpred = 1
    if z < 0.7071
      let mpred = 1/(2*z*sqrt(1-z^2))
    end
    let dev = abs(20*log10(mpk/mpred))
    echo "* case 3 (one winner, OUTMAX): f(-90) $&f90 Hz, |H/H0| there $&m90, zeta $&z, PM $&pmk deg, peak $&mpk, second-order peak $&mpred"
    if dev <= 3
      set s_pm3 = $&pmk
    end
  end
end
* case 4: one winner, OUTMIN
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac dec 100 1e6 100e9
wrdata loopfit_min_win.txt v(outmin)
let hn = mag(v(outmin))/mag(v(outmin)[0])
let ph = (cph(v(outmin)) - cph(v(outmin)[0]))*180/pi
let fr = real(frequency)
let npt = length(fr)
let mpk = vecmax(hn)
let n90 = 0
let f90 = 0
let m90 = 0
let i = 1
while i < npt
  if n90 = 0
    if ph[i] <= -90
      let a = (-90 - ph[i-1])/(ph[i] - ph[i-1])
      let f90 = fr[i-1] + a*(fr[i] - fr[i-1])
      let m90 = hn[i-1] + a*(hn[i] - hn[i-1])
      let n90 = 1
    end
  end
  let i = i + 1
end
if n90 = 1
  if f90 < 50e9
    let z = 1/(2*m90)
    let pmk = atan(2*z/sqrt(sqrt(1+4*z^4) - 2*z^2))*180/pi
    let mpred = 1
    if z < 0.7071
      let mpred = 1/(2*z*sqrt(1-z^2))
    end
    let dev = abs(20*log10(mpk/mpred))
    echo "* case 4 (one winner, OUTMIN): f(-90) $&f90 Hz, |H/H0| there $&m90, zeta $&z, PM $&pmk deg, peak $&mpk, second-order peak $&mpred"
    if dev <= 3
      set s_pm4 = $&pmk
    end
  end
end
* Each case's reading, printed only if it was read, and the worst of tie and one winner
* for each loop, printed only if both of its cases were read (else the row has no figure
* and stays pending).
if $?s_pm1
  echo "pm_max_tie_deg = $s_pm1"
end
if $?s_pm2
  echo "pm_min_tie_deg = $s_pm2"
end
if $?s_pm3
  echo "pm_max_win_deg = $s_pm3"
end
if $?s_pm4
  echo "pm_min_win_deg = $s_pm4"
end
if $?s_pm1
  if $?s_pm3
    let w = $s_pm1
    if $s_pm3 < w
      let w = $s_pm3
    end
    echo "max_pm_deg = $&w"
  end
end
if $?s_pm2
  if $?s_pm4
    let w = $s_pm2
    if $s_pm4 < w
      let w = $s_pm4
    end
    echo "min_pm_deg = $&w"
  end
end
.endc
.end
