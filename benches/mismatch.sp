* emendduty mismatch: half paths trimmed to fill the period, and the static phase of the pump with both detectors
.param fin=1.6e9 edge=40p
.param tp={1/fin}
.param tstart={8.4*tp} width=100p

vsup vdd 0 {vdd}

* half paths
vc vctrl 0 pwl(0 {vdd} {1.4*tp} {vdd} {1.9*tp} {vdd})
ib vdd vbn 20u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
vsrc src 0 pulse(0 {vdd} {0.4*tp} {edge} {edge} {0.25*tp - edge} {tp})
rsrc src ckin 200
ven en 0 pwl(0 0 {0.2*tp} 0 {0.2*tp + edge} {vdd})
xpg ckin en done launch1 launch2 q ref fb vdd 0 pulse_gen
xdl launch1 launch2 vctrl vbn done vdd 0 delay_line
xod q ckout vdd 0 out_driver
cout ckout 0 50f
xnext ckout next vdd 0 sg13g2_inv_1
cwq q 0 3f
cwd done 0 2f
cwl1 launch1 0 2f
cwl2 launch2 0 2f

* ref and fb loads, wire and detector input
cref ref 0 4f
xrefp vdd ref vdd vdd sg13_lv_pmos w=2u l=0.13u
xrefn 0 ref 0 0 sg13_lv_nmos w=2u l=0.13u
xrefk 0 ref 0 0 sg13_lv_nmos w=0.15u l=0.5u
cfb fb 0 4f
xfbp vdd fb vdd vdd sg13_lv_pmos w=2u l=0.13u
xfbn 0 fb 0 0 sg13_lv_nmos w=2u l=0.13u
xfbk 0 fb 0 0 sg13_lv_nmos w=0.15u l=0.5u

* pump with both detectors
ibp vdd ibias 20u
vpen pen 0 pwl(0 0 {0.2*tp} 0 {0.2*tp + edge} {vdd})
xpd pref pfb pen pvbn pvbp up upb dn dnb early vdd 0 pfd_epd
xcp up upb dn dnb pen ibias pvbn pvbp pvctrl vdd 0 charge_pump
cwu up 0 2f
cwn dn 0 2f
cwv pvctrl 0 3f

* ref and fb pulses
* both come from one trapezoid, so their edges match. fb is delayed by offset
* (ps) less gain (ps/mV) times the filtered vctrl above trim. The pulses start
* 8.4 periods after enable, once the pump and detector biases have settled.
.func low(p) {1 - min(max(p/edge, 0), 1) + min(max((p - edge - width)/edge, 0), 1)}
.func train(x) {x < 0 ? 1 : low(x - tp*floor(x/tp))}
vgo go 0 0
voffset offset 0 0
vgain gain 0 0
vtrim trim 0 {vdd}
brefb prefb 0 v={vdd}*(v(go) > 0.5 ? train(time - tstart) : 1)
bfbb pfbb 0 v={vdd}*(v(go) > 0.5 ? train(time - tstart - 1e-12*(v(offset) - 1e3*v(gain)*(v(filtered) - v(trim)))) : 1)
xrtn pref prefb 0 0 sg13_lv_nmos w=1.5u l=0.13u
xrtp pref prefb vdd vdd sg13_lv_pmos w=3u l=0.13u
xftn pfb pfbb 0 0 sg13_lv_nmos w=1.5u l=0.13u
xftp pfb pfbb vdd vdd sg13_lv_pmos w=3u l=0.13u
cwr pref 0 2f
cwf pfb 0 2f

* vctrl hold and filter
* the hold covers the detector's first three pairs, which come out stretched after enable
vhold hold 0 pwl(0 1 {tstart + 2.85*tp} 1 {tstart + 2.85*tp + edge} 0)
vrehold rehold 0 0
bhold pvctrl 0 i=0.1*max(v(hold), v(rehold))*(v(pvctrl) - v(trim))
ebuffer buffered 0 pvctrl 0 1
rfilter buffered filtered 1k
cfilter filtered 0 {0.5*tp/1k}

* the small gmin lets the cold operating point converge
.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
let supply = @vsup[dc]
set vdd = "$&supply"
set tp = 625e-12
set trims = ( 1 2 3 4 5 6 )
set cycles = 100
set ok = 0
set lo = 0.3
set elo = 0
set olo = 1e6
set dlo = 1e6
set hi = 1e6
set ehi = 1e6
set ohi = 1e6
set dhi = 1e6
set side = 0
set tight = 0

* trim
* the search starts between 0.3 V, where the line is far too slow, and vdd.
* Each run is enabled at vdd and ramps vctrl to the trial value before the
* third input edge, because at fast the half paths enabled at a low vctrl run
* passes without requests and never release ref. The first edge after enable
* is slow, the second is dropped and the third follows a long idle, so the
* steady passes start at the fourth edge.
save v(ref) v(fb) v(ckout) v(done)
foreach trim 0 $trims
  let vtry = $vdd
  if $trim gt 0
    let vtry = ($lo + $hi)/2
    if $elo gt 0
      let vtry = $hi - $ehi*($lo - $hi)/($elo - $ehi)
    end
  end
  if ($trim eq 0) | (($ok eq 1) & ($tight eq 0))
    let ramp = vector(6)
    let ramp[0] = 0
    let ramp[1] = $vdd
    let ramp[2] = 1.9*$tp
    let ramp[3] = $vdd
    let ramp[4] = 2.2*$tp
    let ramp[5] = vtry
    alter @vc[pwl] = ramp
    tran 1p 3.9n 0 20p
    let vh = $vdd/2
    let npt = length(time)
    let ta = time[0,npt-2]
    let tb = time[1,npt-1]
    foreach node ref fb ckout
      let ya = v($node)[0,npt-2]
      let yb = v($node)[1,npt-1]
      let isrise = (ya lt vh) & (yb ge vh)
      let isfall = (ya gt vh) & (yb le vh)
      let tcross = ta + (vh - ya)*(tb - ta)/((yb - ya)*(isrise + isfall) + 1 - isrise - isfall)
      let nrise = avg(isrise)*(vector(npt-1) + 1)
      let nfall = avg(isfall)*(vector(npt-1) + 1)
      let rises = vector(8)*0
      let falls = vector(8)*0
      let k = 0
      while k lt 8
        let rises[k] = mean(tcross*isrise*(abs(nrise - k - 1) lt 0.5))*(npt-1)
        let falls[k] = mean(tcross*isfall*(abs(nfall - k - 1) lt 0.5))*(npt-1)
        let k = k + 1
      end
      let r_$node = rises
      let f_$node = falls
    end

    * the last ref of a steady pair, early enough for a late fb to show
    let anchor = 0
    let k = 0
    while k lt 8
      if (r_ref[k] gt 4.4*$tp) & (r_ref[k] lt 3.9e-9 - 0.55*$tp)
        let anchor = r_ref[k]
      end
      let k = k + 1
    end
    let offset = $tp
    let nearest = 0
    let k = 0
    while k lt 8
      if (r_fb[k] gt 0) & (abs(r_fb[k] - anchor) lt abs(offset))
        let offset = r_fb[k] - anchor
        let nearest = k
      end
      let k = k + 1
    end

    * a wide offset is late when the line is still running at ref, else early
    let at = (ta lt anchor) & (tb ge anchor)
    let busy = mean(at*(v(done)[0,npt-2] lt vh))*(npt-1)
    if abs(offset) gt $tp/4
      if busy gt 0.5
        if offset lt 0
          let offset = offset + $tp
        end
      else
        if offset gt 0
          let offset = offset - $tp
        end
      end
    end
    if anchor eq 0
      let offset = $tp
    end

    * steady early passes repeat at exactly one period and late ones run back
    * to back, so a wider fb spacing marks a late line whatever the nearest fb
    * says. Near lock the search takes the offset itself, further out the growth
    * of the spacing, and it bisects where neither is known.
    let spread = 0
    let k = 1
    while k lt 8
      if (r_fb[k-1] gt 2.4*$tp) & (r_fb[k] gt r_fb[k-1])
        let spread = r_fb[k] - r_fb[k-1] - $tp
      end
      let k = k + 1
    end
    if (spread gt 5e-12) & (offset lt 0)
      let offset = $tp
    end
    let excess = 0
    if offset gt 0
      if offset lt $tp/4
        let excess = offset
      end
      if (spread gt 0) & (offset gt 20e-12)
        let excess = spread
      end
    end

    * last complete output cycle, launched from the fourth edge on
    let halves = 1e6
    let k = 0
    while k lt 7
      if (r_ckout[k] gt 3.4*$tp) & (r_ckout[k+1] gt r_ckout[k])
        let j = 0
        while j lt 8
          if (f_ckout[j] gt r_ckout[k]) & (f_ckout[j] lt r_ckout[k+1])
            let halves = 2*f_ckout[j] - r_ckout[k] - r_ckout[k+1]
          end
          let j = j + 1
        end
      end
      let k = k + 1
    end
    let offsetps = 1e12*offset
    let halvesps = 1e12*halves
    echo "trim $trim vctrl $&vtry offset_ps $&offsetps high_minus_low_ps $&halvesps"

    * false position, with the end that stays put twice halved
    if (offset lt 0) & (halves lt 1)
      if $side eq -1
        let half = $elo/2
        set elo = "$&half"
      end
      set side = -1
      set ok = 1
      set hi = "$&vtry"
      set ehi = "$&offset"
      set ohi = "$&offset"
      set dhi = "$&halves"
      if (offset gt -10e-12) & ($olo lt 20e-12)
        set tight = 1
      end
    else
      if $side eq 1
        let half = $ehi/2
        set ehi = "$&half"
      end
      set side = 1
      set lo = "$&vtry"
      set elo = "$&excess"
      set olo = "$&offset"
      set dlo = "$&halves"
      if (offset lt 20e-12) & ($ohi gt -10e-12)
        set tight = 1
      end
    end
  end
end

* vctrl and the half difference where fb meets ref, from the closest early and
* late runs; wider brackets count as a trim that did not converge
let vtrim = 1e6
let halfdiff = 1e6
if ($ok eq 1) & ($ohi gt -20e-12) & ($olo lt 40e-12) & ($dlo lt 1)
  let vtrim = $hi - $ohi*($lo - $hi)/($olo - $ohi)
  let halfdiff = $dhi - $ohi*($dlo - $dhi)/($olo - $ohi)
else
  set ok = 0
end
set vtrimv = "$&vtrim"
set halfdiffv = "$&halfdiff"

* static phase
* closed loop: fb delayed by the bench from vctrl at k = 0.2, offset averaged over whole EPD swings
set phase = 1e6
if $ok eq 1
  alter @vsrc[pulse] = [ 0 0 0 40p 40p 100p 1 ]
  alter @vtrim[dc] = $vtrimv
  alter @vgo[dc] = 1
  alter @voffset[dc] = 20
  alter @vgain[dc] = 0
  save v(pref) v(pfb) v(pvctrl) v(xpd.vint) v(xpd.armed)

  * stop times must lie ahead of the last analysis, which an operating point resets
  op
  let t = 8.4*$tp
  set tstart = "$&t"
  let tminus = $tstart + 3.95*$tp
  let tcal = $tstart + 4.95*$tp
  let trelease = $tstart + 5.9*$tp
  let tend = $tstart + ($cycles + 0.6)*$tp
  stop when time = $&tminus
  stop when time = $&tcal
  stop when time = $&trelease
  tran 1p $&tend 0 20p

  * one free cycle with fb 20 ps late and one 20 ps early; their vctrl steps
  * differ by the pump current alone and give the gain for k = 0.2
  alter @voffset[dc] = -20
  resume
  let npt = length(time)
  let ta = time[0,npt-2]
  let tb = time[1,npt-1]
  let ya = v(pvctrl)[0,npt-2]
  let yb = v(pvctrl)[1,npt-1]
  let samples = vector(3)*0
  let k = 0
  while k lt 3
    let tk = $tstart + (k + 2.93)*$tp
    let at = (ta lt tk) & (tb ge tk)
    let samples[k] = mean(at*(ya + (tk - ta)*(yb - ya)/(tb - ta)))*(npt-1)
    let k = k + 1
  end
  let pumpstep = 1e3*(2*samples[1] - samples[0] - samples[2])/2
  let g = 0
  if pumpstep gt 0.01
    let g = 0.2*20/pumpstep
  end
  alter @vgain[dc] = g
  alter @voffset[dc] = 0
  alter @vrehold[dc] = 1
  resume
  alter @vrehold[dc] = 0
  resume

  let vh = $vdd/2
  let npt = length(time)
  let ta = time[0,npt-2]
  let tb = time[1,npt-1]
  foreach node pref pfb
    let ya = v($node)[0,npt-2]
    let yb = v($node)[1,npt-1]
    let isrise = (ya lt vh) & (yb ge vh)
    let tcross = ta + (vh - ya)*(tb - ta)/((yb - ya)*isrise + 1 - isrise)
    let nrise = avg(isrise)*(vector(npt-1) + 1)
    let rises = vector($cycles)*0
    let k = 0
    while k lt $cycles
      let rises[k] = mean(tcross*isrise*(abs(nrise - k - 1) lt 0.5))*(npt-1)
      let k = k + 1
    end
    let r_$node = rises
    let n_$node = nrise[npt-2]
  end
  let offsets = 1e12*(r_pfb - r_pref)
  let ya = v(xpd.vint)[0,npt-2]
  let yb = v(xpd.vint)[1,npt-1]
  let vint = vector($cycles)*0
  let k = 0
  while k lt $cycles
    let tk = $tstart + (k - 0.15)*$tp
    let at = (ta lt tk) & (tb ge tk)
    let vint[k] = mean(at*(ya + (tk - ta)*(yb - ya)/(tb - ta)))*(npt-1)
    let k = k + 1
  end
  let armed = v(xpd.armed)[npt-1]

  * reversals of the integrator, whose steps are several mV
  let first = -1
  let last = -1
  let reversals = 0
  let direction = 0
  let k = 9
  while k lt $cycles
    let move = vint[k] - vint[k-1]
    let now = 0
    if move gt 1e-3
      let now = 1
    end
    if move lt -1e-3
      let now = -1
    end
    if now ne 0
      if (direction ne 0) & (now ne direction)
        if first lt 0
          let first = k - 1
        end
        let last = k - 1
        let reversals = reversals + 1
      end
      let direction = now
    end
    let k = k + 1
  end

  * whole half swings between reversals, or the last cycles once the
  * integrator has crept to the end of its range and the phase has stayed
  * within 2 ps for 16 cycles
  let ncycles = $cycles
  let begin = 0
  let finish = 0
  if (reversals ge 2) & (last - first ge 16)
    let begin = first
    let finish = last
  else
    if (last lt ncycles - 16) & (abs(offsets[ncycles-1] - offsets[ncycles-17]) lt 2)
      let begin = ncycles - 8
      let finish = ncycles
    end
  end
  let total = 0
  let k = begin
  while k lt finish
    let total = total + offsets[k]
    let k = k + 1
  end
  let average = 1e6
  if finish gt begin
    let average = total/(finish - begin)
  end
  echo "pump gain_ps_per_mV $&g armed $&armed reversals $&reversals first $&first last $&last"
  echo "pump offsets_ps $&offsets"
  echo "pump vint_v $&vint"
  if (finish gt begin) & (armed gt vh) & (g gt 0) & (n_pref ge $cycles) & (n_pfb ge $cycles)
    set phase = "$&average"
  end
end

* figures
* a late fb at lock means both passes run longer by half the static phase
* each. The high half gains that much and the low half loses it, so a late fb
* adds the whole phase to t_high - t_low.
let period = $tp
let vtrimout = $vtrimv
let halferr = 1e6
let phaseout = 1e6
let duty = 1e6
if $ok eq 1
  let halferr = 100*$halfdiffv/(2*period)
  if $phase lt 1e5
    let phaseout = $phase
    let duty = 100*($halfdiffv + 1e-12*$phase)/(2*period)
  end
end
echo "vtrim_v = $&vtrimout"
echo "half_err_pct = $&halferr"
echo "phase_ps = $&phaseout"
echo "duty_err_pct = $&duty"
.endc
.end
