pulse_gen and delay_line open-loop half timing
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.include ../cells/pulse_gen.sp
.include ../cells/delay_line.sp
.include ../cells/out_driver.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=1.6e9 duty=0.25 edge=40p

vdd vdd 0 {vdd}
vc vctrl 0 {vdd}

* line floor bias as the charge pump makes it
ib vdd vbn 20u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

vsrc src 0 pulse(0 {vdd} 0.3n {edge} {edge} {duty/fin-edge} {1/fin})
rsrc src ckin 200
ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})

xpg ckin en en done q launch ref fb vdd 0 pulse_gen
xdl launch vctrl vbn done vdd 0 delay_line
xod q ckout vdd 0 out_driver
cout ckout 0 50f
xnext next ckout vdd 0 sg13g2_inv_1
cref ref 0 5f
cfb fb 0 5f

.control
set num_threads=1
option method=gear reltol=1e-4

op
let vh = v(vdd) / 2
set vhv = "$&vh"
let vtop = v(vdd)
set vddv = "$&vtop"
set labs = ( top mid )
set n = 1

* one cycle after five to settle, from the sixth input rising edge, at vctrl = vdd
* and at 0.7 V, near where the typical loop locks at 1.6 GHz
foreach vv $vddv 0.7
  set lab = $labs[$n]
  alter vc dc = $vv
  echo "vctrl_$lab = $vv"
  tran 1p 5.4n

  let tck = 1e6
  let tck2 = 1e6
  meas tran tck when v(ckin)=$vhv rise=6
  meas tran tck2 when v(ckin)=$vhv rise=7
  let tqr = 1e6
  let tlr = 1e6
  let tdr = 1e6
  let tqf = 1e6
  let tlf = 1e6
  let tdf = 1e6
  let tfb = 1e6
  let tref = 1e6
  if tck < 1e5
    meas tran tqr when v(q)=$vhv rise=1 td=$&tck
  end
  if tqr < 1e5
    meas tran tlr when v(launch)=$vhv fall=1 td=$&tqr
  end
  if tlr < 1e5
    meas tran tdr when v(done)=$vhv rise=1 td=$&tlr
  end
  if tdr < 1e5
    meas tran tqf when v(q)=$vhv fall=1 td=$&tdr
  end
  if tqf < 1e5
    meas tran tlf when v(launch)=$vhv fall=1 td=$&tqf
  end
  if tlf < 1e5
    meas tran tdf when v(done)=$vhv rise=1 td=$&tlf
  end
  if tdf < 1e5
    meas tran tfb when v(fb)=$vhv rise=1 td=$&tdf
  end
  if tck2 < 1e5
    meas tran tref when v(ref)=$vhv rise=1 td=$&tck2
  end

  * a failed edge leaves every figure after it at 1e6
  let lr = 1e6
  let tline = 1e6
  let r = 1e6
  let lf = 1e6
  let qhigh = 1e6
  let offset = 1e6
  if tlr < 1e5
    let lr = tlr - tqr
  end
  if tdr < 1e5
    let tline = tdr - tlr
  end
  if tqf < 1e5
    let r = tqf - tdr
    let qhigh = tqf - tqr
  end
  if tlf < 1e5
    let lf = tlf - tqf
  end
  if (tfb < 1e5) & (tref < 1e5)
    let offset = tfb - tref
  end
  echo "lr_$lab = $&lr"
  echo "lf_$lab = $&lf"
  echo "line_$lab = $&tline"
  echo "r_$lab = $&r"
  echo "qhigh_$lab = $&qhigh"
  echo "fb_ref_$lab = $&offset"
  let nn = $n + 1
  set n = "$&nn"
end
.endc
.end
