pfd_epd block testbench at 1.6 GHz

* supplies, the cell has its own so that its power can be read alone
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbias vbias 0 {vdd}

* bias as the charge pump makes it
* vbp stays valid with en low here, so that the held sweep can toggle en
ib vbias vbn dc 20u
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
xbm vbp vbn 0 0 sg13_lv_nmos w=4u l=1u
xbp vbp vbp vbias vbias sg13_lv_pmos w=4u l=1u

* ref and fb through 200 ohm and two inverters, waveforms built below
ven en 0 pwl(0 0 1n 0)
vrs rs 0 pwl(0 0 1n 0)
vfs fs 0 pwl(0 0 1n 0)
rrs rs r1 200
rfs fs f1 200
xr1n r2 r1 0 0 sg13_lv_nmos w=1u l=0.13u
xr1p r2 r1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xr2n ref r2 0 0 sg13_lv_nmos w=1u l=0.13u
xr2p ref r2 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xf1n f2 f1 0 0 sg13_lv_nmos w=1u l=0.13u
xf1p f2 f1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xf2n fb f2 0 0 sg13_lv_nmos w=1u l=0.13u
xf2p fb f2 vdrv vdrv sg13_lv_pmos w=2u l=0.13u

x1 ref fb en vbn vbp up upb dn dnb early vdd 0 pfd_epd

* pump switch gates
cupb upb 0 10f
cup up 0 5f
cdn dn 0 10f
cdnb dnb 0 5f

* the small gmin lets the cold operating point converge
.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
save ref fb up dn upb dnb x1.xu.a x1.xu.s x1.rst x1.free x1.armed vdd#branch
op
let vhv = @vdd[dc]
set vh = "$&vhv"
set per = 625p
set edge = 30p
set wref = 90p
set wfb = 400p

* held sweep
* each point enables the cell, sends two pairs with fb 70 ps early, outside
* the arming window, measures the third and disables the cell to disarm it
set names = ( m100 m50 m20 m10 0 p10 p20 p50 p100 )
let offv = 0*vector(9)
let offv[0] = -100p
let offv[1] = -50p
let offv[2] = -20p
let offv[3] = -10p
let offv[4] = 0
let offv[5] = 10p
let offv[6] = 20p
let offv[7] = 50p
let offv[8] = 100p
let pen = 0*vector(74)
let pref = 0*vector(216)
let pfb = 0*vector(216)
let ie = 2
let ir = 0
let p = 0
while p < 9
  let base = 1n + p*3n
  let pen[ie] = base - 20p
  let pen[ie+2] = base
  let pen[ie+3] = $vh
  let pen[ie+4] = base + 2.6n
  let pen[ie+5] = $vh
  let pen[ie+6] = base + 2.62n
  let ie = ie + 8
  let j = 0
  while j < 3
    let t = base + 0.4n + j*$per
    let d = -70p
    if j = 2
      let d = offv[p]
    end
    let pref[ir] = t
    let pref[ir+2] = t + $edge
    let pref[ir+3] = $vh
    let pref[ir+4] = t + $edge + $wref
    let pref[ir+5] = $vh
    let pref[ir+6] = t + 2*$edge + $wref
    let pfb[ir] = t + d
    let pfb[ir+2] = t + d + $edge
    let pfb[ir+3] = $vh
    let pfb[ir+4] = t + d + $edge + $wfb
    let pfb[ir+5] = $vh
    let pfb[ir+6] = t + d + 2*$edge + $wfb
    let ir = ir + 8
    let j = j + 1
  end
  let p = p + 1
end
alter @ven[pwl] = pen
alter @vrs[pwl] = pref
alter @vfs[pwl] = pfb
tran 2p 28n

let hv = $vh/2
let offv = 0*vector(9)
let offv[0] = -100p
let offv[1] = -50p
let offv[2] = -20p
let offv[3] = -10p
let offv[4] = 0
let offv[5] = 10p
let offv[6] = 20p
let offv[7] = 50p
let offv[8] = 100p
let updn = vector(9)
let rstw = 1e6
let match = 1e6
let busy = 1e6
let p = 0
while p < 9
  let updn[p] = 1e6
  let t = 1n + p*3n + 0.4n + 2*$per
  let t2 = t + offv[p]
  let rr = t
  let fr = t2
  let ur = 0
  let uf = 0
  let dr = 0
  let df = 0
  meas tran rr when v(ref)=$&hv rise=1 from=$&t
  meas tran fr when v(fb)=$&hv rise=1 from=$&t2
  meas tran ur when v(up)=$&hv rise=1 td=$&rr
  meas tran uf when v(up)=$&hv fall=1 td=$&ur
  meas tran dr when v(dn)=$&hv rise=1 td=$&fr
  meas tran df when v(dn)=$&hv fall=1 td=$&dr
  let wu = uf - ur
  let wd = df - dr
  if (ur > rr) & (dr > fr) & (wu > 0) & (wu < $per) & (wd > 0) & (wd < $per)
    let updn[p] = (wu - wd)*1e12
    if p = 4
      let rstw = wu*1e12
      let match = ((ur - rr) - (dr - fr))*1e12
      * busy ends when the ref side can fire again: its ramp node restored,
      * the hold released and the firing block lifted, with its arm set.
      * The fb side follows once fb falls.
      let first = rr
      if fr < rr
        let first = fr
      end
      let ready = 0.9*$vh
      let low = 0.1*$vh
      let tb = 0
      let ts = 0
      let tr = 0
      meas tran tb when v(x1.free)=$&ready rise=1 td=$&uf
      meas tran ts when v(x1.xu.s)=$&ready rise=1 td=$&uf
      meas tran tr when v(x1.rst)=$&low fall=1 td=$&uf
      if (tb > uf) & (ts > uf) & (tr > uf)
        let last = tb
        if ts > last
          let last = ts
        end
        if tr > last
          let last = tr
        end
        let av = 0
        meas tran av find v(x1.xu.a) at=$&last
        if av > ready
          let busy = (last - first)*1e12
        end
      end
    end
  end
  let p = p + 1
end
let n = 1
while n <= 9
  let v = updn[n-1]
  echo "updn_$names[$&n]_ps = $&v"
  let n = n + 1
end

* zero crossing between the nearest points around it
let zero = 1e6
let p = 0
while p < 8
  if (updn[p] < 1e6) & (updn[p+1] < 1e6) & (zero > 1e5)
    if updn[p]*updn[p+1] <= 0
      let zero = (offv[p] - updn[p]*(offv[p+1] - offv[p])/(updn[p+1] - updn[p]))*1e12
    end
  end
  let p = p + 1
end
let epdmid = 1e6
if updn[4] < 1e6
  let epdmid = -updn[4]
end
let nh = 0
let p = 0
while p < 9
  if updn[p] > 1e5
    let nh = nh + 1
  end
  let p = p + 1
end
echo "zero_ps = $&zero"
echo "sweep_lost = $&nh"
echo "match_ps = $&match"
echo "reset_ps = $&rstw"
echo "busy_ps = $&busy"
echo "epd_mid_ps = $&epdmid"
destroy all

* walks
* four pairs with fb 70 ps early, outside the window, then fb (or ref) 10 ps
* early for a fixed count, then one pair at zero offset, read with the
* integrator at its end
set nout = 4
set nwalk = 80
set ncyc = 85
set endhi = 1e6
set endlo = 1e6
set nearhi = 1e6
set nearlo = 1e6
set farhi = 1e6
set farlo = 1e6
set armedcyc = 1e6
set power = 1e6
set uphi = 1e6
set uplo = 1e6
set dnhi = 1e6
set dnlo = 1e6
set upbhi = 1e6
set upblo = 1e6
set dnbhi = 1e6
set dnblo = 1e6
set lost = 0
foreach dir -1 1
  let pen = 0*vector(6)
  let pen[2] = 300p
  let pen[4] = 320p
  let pen[5] = $vh
  let pref = 0*vector(8*$ncyc)
  let pfb = 0*vector(8*$ncyc)
  let k = 0
  while k < $ncyc
    let d = -70p
    if k >= $nout
      let d = $dir*10p
    end
    if k = $ncyc - 1
      let d = 0
    end
    let t = 1n + k*$per
    let i = 8*k
    let pref[i] = t
    let pref[i+2] = t + $edge
    let pref[i+3] = $vh
    let pref[i+4] = t + $edge + $wref
    let pref[i+5] = $vh
    let pref[i+6] = t + 2*$edge + $wref
    let pfb[i] = t + d
    let pfb[i+2] = t + d + $edge
    let pfb[i+3] = $vh
    let pfb[i+4] = t + d + $edge + $wfb
    let pfb[i+5] = $vh
    let pfb[i+6] = t + d + 2*$edge + $wfb
    let k = k + 1
  end
  alter @ven[pwl] = pen
  alter @vrs[pwl] = pref
  alter @vfs[pwl] = pfb
  let tstop = 1n + ($ncyc + 2)*$per
  tran 2p $&tstop

  let hv = $vh/2
  let dmu = vector($ncyc)
  let arm = vector($ncyc)
  let k = 0
  while k < $ncyc
    let dmu[k] = 1e6
    let d = -70p
    if k >= $nout
      let d = $dir*10p
    end
    if k = $ncyc - 1
      let d = 0
    end
    let t = 1n + k*$per
    let t2 = t + d
    let rr = t
    let fr = t2
    let ur = 0
    let uf = 0
    let dr = 0
    let df = 0
    meas tran rr when v(ref)=$&hv rise=1 from=$&t
    meas tran fr when v(fb)=$&hv rise=1 from=$&t2
    meas tran ur when v(up)=$&hv rise=1 td=$&rr
    meas tran uf when v(up)=$&hv fall=1 td=$&ur
    meas tran dr when v(dn)=$&hv rise=1 td=$&fr
    meas tran df when v(dn)=$&hv fall=1 td=$&dr
    let wu = uf - ur
    let wd = df - dr
    if (ur > rr) & (dr > fr) & (wu > 0) & (wu < $per) & (wd > 0) & (wd < $per)
      let dmu[k] = (wd - wu)*1e12
    end
    let ts = t + 560p
    let av = 0
    meas tran av find v(x1.armed) at=$&ts
    let arm[k] = av/$vh
    let k = k + 1
  end
  * pairs that gave no pulse on either output
  let nl = 0
  let k = 0
  while k < $ncyc
    if dmu[k] > 1e5
      let nl = nl + 1
    end
    let k = k + 1
  end
  let nl = nl + $lost
  set lost = "$&nl"

  let v = dmu[$ncyc - 1]
  let k1 = $nout + 1
  let k2 = $nout + 11
  let vn = 1e6
  if (dmu[k1] < 1e6) & (dmu[k2] < 1e6)
    let vn = (dmu[k2] - dmu[k1])/10
  end
  let k1 = $nout + 40
  let k2 = $nout + 50
  let vf = 1e6
  if (dmu[k1] < 1e6) & (dmu[k2] < 1e6)
    let vf = (dmu[k2] - dmu[k1])/10
  end
  if $dir > 0
    set endlo = "$&v"
    set nearlo = "$&vn"
    set farlo = "$&vf"
  else
    set endhi = "$&v"
    set nearhi = "$&vn"
    set farhi = "$&vf"

    * arming: cycles from the first pair inside the window to the armed state
    let ac = 1e6
    let k = 0
    while k < $ncyc
      if (arm[k] > 0.5) & (ac > 1e5)
        let ac = k - $nout + 1
      end
      let k = k + 1
    end
    set armedcyc = "$&ac"

    * power and levels over twenty steady cycles
    let t1 = 1n + ($nout + 10)*$per
    let t2 = t1 + 20*$per
    let iavg = 1
    let uph = 1e6
    let upl = 1e6
    let dnh = 1e6
    let dnl = 1e6
    meas tran iavg avg i(vdd) from=$&t1 to=$&t2
    let pw = 1e6
    if iavg < 0
      let pw = -iavg*$vh*1e3
    end
    set power = "$&pw"
    meas tran uph max v(up) from=$&t1 to=$&t2
    meas tran upl min v(up) from=$&t1 to=$&t2
    meas tran dnh max v(dn) from=$&t1 to=$&t2
    meas tran dnl min v(dn) from=$&t1 to=$&t2
    set uphi = "$&uph"
    set uplo = "$&upl"
    set dnhi = "$&dnh"
    set dnlo = "$&dnl"
    let ubh = 1e6
    let ubl = 1e6
    let dbh = 1e6
    let dbl = 1e6
    meas tran ubh max v(upb) from=$&t1 to=$&t2
    meas tran ubl min v(upb) from=$&t1 to=$&t2
    meas tran dbh max v(dnb) from=$&t1 to=$&t2
    meas tran dbl min v(dnb) from=$&t1 to=$&t2
    set upbhi = "$&ubh"
    set upblo = "$&ubl"
    set dnbhi = "$&dbh"
    set dnblo = "$&dbl"
  end
  destroy all
end

* edge during a reset
* one pair at zero offset, then fb falls and rises again inside the reset and
* stays high. The detector must keep that edge and raise dn once the reset has
* ended, until the next ref a period later.
let pen = 0*vector(6)
let pen[2] = 300p
let pen[4] = 320p
let pen[5] = $vh
let t0 = 1n
let tk = t0 + 280p
let pref = 0*vector(16)
let pfb = 0*vector(12)
let pref[0] = t0
let pref[2] = t0 + $edge
let pref[3] = $vh
let pref[4] = t0 + $edge + $wref
let pref[5] = $vh
let pref[6] = t0 + 2*$edge + $wref
let pref[8] = t0 + $per
let pref[10] = t0 + $per + $edge
let pref[11] = $vh
let pref[12] = t0 + $per + $edge + $wref
let pref[13] = $vh
let pref[14] = t0 + $per + 2*$edge + $wref
let pfb[0] = t0
let pfb[2] = t0 + $edge
let pfb[3] = $vh
let pfb[4] = tk - $edge - 50p
let pfb[5] = $vh
let pfb[6] = tk - 50p
let pfb[8] = tk
let pfb[10] = tk + $edge
let pfb[11] = $vh
alter @ven[pwl] = pen
alter @vrs[pwl] = pref
alter @vfs[pwl] = pfb
let tstop = t0 + 2*$per
tran 2p $&tstop
let hv = $vh/2
let kr = 0
let kf = 0
meas tran kr when v(dn)=$&hv rise=2
meas tran kf when v(dn)=$&hv fall=2
let kept = 1e6
if (kr > tk) & (kf > kr)
  let kept = (kf - kr)*1e12
end
echo "kept_dn_ps = $&kept"
destroy all

* fb early lengthens dn, ref early shortens it
let epdhi = $endhi
let epdlo = $endlo
let n1 = $nearhi
let n2 = $nearlo
let f1 = $farhi
let f2 = $farlo
let step = 1e6
let stepf = 1e6
let dirok = 0
if (n1 < 1e6) & (n2 < 1e6)
  let step = (n1 - n2)/2
  if (n1 > 0) & (n2 < 0)
    let dirok = 1
  end
end
if (f1 < 1e6) & (f2 < 1e6)
  let stepf = (f1 - f2)/2
end
let stepfb = 1e6
let stepref = 1e6
if n1 < 1e6
  let stepfb = n1
end
if n2 < 1e6
  let stepref = -n2
end
echo "epd_lo_ps = $&epdlo"
echo "epd_hi_ps = $&epdhi"
echo "epd_step_ps = $&step"
echo "epd_step_far_ps = $&stepf"
echo "epd_step_fb_ps = $&stepfb"
echo "epd_step_ref_ps = $&stepref"
echo "epd_dir = $&dirok"
echo "armed_cycles = $armedcyc"
echo "up_high_v = $uphi"
echo "up_low_v = $uplo"
echo "dn_high_v = $dnhi"
echo "dn_low_v = $dnlo"
echo "upb_high_v = $upbhi"
echo "upb_low_v = $upblo"
echo "dnb_high_v = $dnbhi"
echo "dnb_low_v = $dnblo"
echo "lost_pairs = $lost"
echo "power_mw = $power"
.endc
.end
