pfd_epd block testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/pfd_epd.sp
.param vdd=1.2
.param pw=90p tref=700p dl=0 per1=625p t2=20n per2=625p hold=1.2

* supplies, the drivers and bias sit on their own rails
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 pwl(0 0 300p 0 320p {vdd})

* bias as the charge pump makes it
ib vbias vbn dc 20u
xbn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u
ibp vbp 0 dc 20u
xbp vbp vbp vbias vbias sg13_lv_pmos w=4u l=1u

* ref and fb: idle-high sources into kit nand2 gates, about 10 fF of wire
vr1 rin1 0 pulse({vdd} 0 {tref} 20p 20p {pw} 625p)
vr2 rin2 0 {vdd}
vf1 fin1 0 pulse({vdd} 0 {tref+dl} 20p 20p {pw} {per1})
vf2 fin2 0 pulse({vdd} 0 {t2} 20p 20p {pw} {per2})
xdr ref rin1 rin2 vdrv 0 sg13g2_nand2_1
xdf fb fin1 fin2 vdrv 0 sg13g2_nand2_1
cwr ref 0 10f
cwf fb 0 10f

x1 ref fb en vbn vbp up upb dn dnb early vdd 0 pfd_epd

* pump switch gates
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f

* integrator hold: the switches close only in the runs that force it
.model sw_hold sw vt=0.6 vh=0.1 ron=10 roff=1e12
vhctl hctl 0 {hold}
vhint hint 0 0.4
vhbl hbl 0 0.4
shint x1.vint hint hctl 0 sw_hold
shbl x1.vbl hbl hctl 0 sw_hold

.control
set num_threads=1
option method=gear reltol=1e-4
set full = 1
op
let vb = v(vbn)
set vbs = "$&vb"
alter vhbl dc = $vbs
alter vhint dc = $vbs
set t0 = 2.05n
set t1 = 2.675n

* pulse widths with the integrator held at mid-range
set wu0 = 1e6
set wd0 = 1e6
foreach d 0 30 100 -30 -100
  let dsec = $d*1e-12
  alterparam dl = $&dsec
  reset
  tran 1p 2.6n
  let hv = v(vdd)[0]/2
  meas tran tur when v(up)=$&hv rise=1 from=$t0
  meas tran tuf when v(up)=$&hv fall=1 from=$t0
  meas tran tdr when v(dn)=$&hv rise=1 from=$t0
  meas tran tdf when v(dn)=$&hv fall=1 from=$t0
  let wu = 1e6
  let wd = 1e6
  if (tur > 0) & (tuf > tur) & (tuf < $t1)
    let wu = (tuf-tur)*1e12
  end
  if (tdr > 0) & (tdf > tdr) & (tdf < $t1)
    let wd = (tdf-tdr)*1e12
  end
  if $d = 0
    set wu0 = "$&wu"
    set wd0 = "$&wd"
    let trst = 1e6
    if (wu < 1e6) & (wd < 1e6)
      let trst = (min(tuf,tdf)-max(tur,tdr))*1e12
    end
    echo "reset_width_ps = $&trst"
    meas tran iavg avg i(vdd) from=$t0 to=$t1
    let pwr = -iavg*v(vdd)[0]*1e3
    echo "power_mw = $&pwr"
  end
  echo "up_width_ps_fb_late_$d = $&wu"
  echo "dn_width_ps_fb_late_$d = $&wd"
  destroy all
end

* d at the two ends of the integrator range
alterparam dl = 0
foreach vi 0 1.2
  alter vhint dc = $vi
  reset
  tran 1p 2.6n
  let hv = v(vdd)[0]/2
  meas tran tur when v(up)=$&hv rise=1 from=$t0
  meas tran tuf when v(up)=$&hv fall=1 from=$t0
  meas tran tdr when v(dn)=$&hv rise=1 from=$t0
  meas tran tdf when v(dn)=$&hv fall=1 from=$t0
  let dd = 1e6
  if (tuf > tur) & (tdf > tdr) & (tur > 0) & (tdr > 0) & (tdf < $t1+300p)
    let dd = ((tdf-tdr)-(tuf-tur))*1e12
  end
  echo "d_ps_at_vint_$vi = $&dd"
  destroy all
end

set slope = 1e6
if $full = 1
  * slope of d near mid-range, turns integrator steps into ps
  let vplus = $vbs+0.02
  alter vhint dc = $&vplus
  reset
  tran 1p 2.6n
  let hv = v(vdd)[0]/2
  meas tran tur when v(up)=$&hv rise=1 from=$t0
  meas tran tuf when v(up)=$&hv fall=1 from=$t0
  meas tran tdr when v(dn)=$&hv rise=1 from=$t0
  meas tran tdf when v(dn)=$&hv fall=1 from=$t0
  let sl = 1e6
  if (tuf > tur) & (tdf > tdr) & (tur > 0) & (tdr > 0) & ($wu0 < 1e6) & ($wd0 < 1e6)
    let sl = (((tdf-tdr)-(tuf-tur))*1e12-($wd0-$wu0))/20
  end
  set slope = "$&sl"
  echo "d_slope_ps_per_mv = $&sl"
  destroy all

  * arming: fb 100 ps late, then from the fifth cycle also 30 ps late
  alterparam hold = 0
  alterparam dl = 100p
  reset
  tran 2p 3.9n
  meas tran a100 find v(x1.armed) at=3.9n
  let a100v = a100/v(vdd)[0]
  echo "armed_after_100ps_error = $&a100v"
  destroy all
  alterparam t2 = 3.255n
  reset
  tran 2p 4.6n
  meas tran a30 find v(x1.armed) at=4.6n
  let a30v = a30/v(vdd)[0]
  echo "armed_after_30ps_error = $&a30v"
  destroy all

  * steps: fb alternately 30 ps late and 30 ps early, integrator free
  alterparam dl = 30p
  alterparam per1 = 1250p
  alterparam t2 = 1295p
  alterparam per2 = 1250p
  reset
  tran 2p 7.6n
  let k = 0
  while k < 8
    let ta = 700p+(k+2)*625p-100p
    let tb = ta+625p
    meas tran va find v(x1.vint) at=$&ta
    meas tran vb find v(x1.vint) at=$&tb
    let st = (vb-va)*1e3
    let stp = 1e6
    if $slope < 1e6
      let stp = st*$slope
    end
    echo "step_mv_$&k = $&st"
    echo "step_ps_$&k = $&stp"
    let k = k+1
  end
  destroy all
end

* supply current with en low, from a transient
alterparam dl = 0
alterparam per1 = 625p
alterparam t2 = 20n
alterparam per2 = 625p
alterparam hold = 1.2
alter @ven[pwl] = [ 0 0 2n 0 ]
reset
tran 5p 2n
meas tran ioff avg i(vdd) from=1n to=2n
let ioffua = -ioff*1e6
echo "en_low_supply_ua = $&ioffua"
.endc
.end
