charge_pump block testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.include ../cells/charge_pump.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period=625p width=60p edge=40p

* pulse drivers through kit inverters, 100 ps at half swing
* the true and complement outputs come from two chains of equal depth, and
* the last stage is an inv_8 because an inv_4 loses the pulse at slow
.subckt drive in inb p pb vdd
xa na in vdd 0 sg13g2_inv_4
xb nb inb vdd 0 sg13g2_inv_4
xp p na vdd 0 sg13g2_inv_8
xpb pb nb vdd 0 sg13g2_inv_8
.ends drive

vdd vdd 0 {vdd}
vc vc 0 dc 0.5 ac 1

* static up and static dn
vdsu vddsu 0 {vdd}
ibsu vdd ibsu 20u
vmsu vc vcsu 0
xsu vdd 0 0 vdd vdd ibsu vbnsu vbpsu vcsu vddsu 0 charge_pump

vdsd vddsd 0 {vdd}
ibsd vdd ibsd 20u
vmsd vc vcsd 0
xsd 0 vdd vdd 0 vdd ibsd vbnsd vbpsd vcsd vddsd 0 charge_pump

* pulsed up alone, dn alone, and both as at lock
vpls pls 0 pulse(0 {vdd} 200p {edge} {edge} {width} {period})
vplsb plsb 0 pulse({vdd} 0 200p {edge} {edge} {width} {period})

vdpu vddpu 0 {vdd}
ibpu vdd ibpu 20u
vmpu vc vcpu 0
xdrpu pls plsb upu upbu vdd drive
xpu upu upbu 0 vdd vdd ibpu vbnpu vbppu vcpu vddpu 0 charge_pump

vdpd vddpd 0 {vdd}
ibpd vdd ibpd 20u
vmpd vc vcpd 0
xdrpd pls plsb dnd dnbd vdd drive
xpd 0 vdd dnd dnbd vdd ibpd vbnpd vbppd vcpd vddpd 0 charge_pump

vdpb vddpb 0 {vdd}
ibpb vdd ibpb 20u
vmpb vc vcpb 0
xdrpbu pls plsb upb_u upb_ub vdd drive
xdrpbd pls plsb upb_d upb_db vdd drive
xpb upb_u upb_ub upb_d upb_db vdd ibpb vbnpb vbppb vcpb vddpb 0 charge_pump

* idle, vctrl left to the park device
vdi vddi 0 {vdd}
ibi vdd ibi 20u
xi 0 vdd 0 vdd 0 ibi vbni vbpi vci vddi 0 charge_pump
.ic v(vci)=0

.control
set num_threads=1
option method=gear reltol=1e-4

op
let vtop = v(vdd) - 0.25
set vddv = "$&v(vdd)"
set vtopv = "$&vtop"
let vpark = v(vdd) - 0.01
set vparkv = "$&vpark"
set vlist = ( 0.25 0.26 0.4 0.5 0.6 0.8 $vtopv )
set n = 1

* pass delay slope of the first-cut line at the typ lock points, from a
* quadratic fit of ln(delay) to its 0.25..0.8 V table
set kdl026 = 8.83e-9
set kdl050 = 1.30e-9

foreach lab 0p25 0p26 0p40 0p50 0p60 0p80 top
  set vv = $vlist[$n]
  alter vc dc = $vv

  * static currents and vctrl capacitance
  op
  let iup = -i(vmsu)
  let idn = i(vmsd)
  let mis = 200 * (iup - idn) / (iup + idn)
  echo "vctrl_$lab = $vv"
  echo "iup_$lab = $&iup"
  echo "idn_$lab = $&idn"
  echo "mismatch_pct_$lab = $&mis"
  let iavg = 0.5 * (iup + idn)
  set iavgv = "$&iavg"
  ac lin 1 1meg 1meg
  let cvc = real(abs(imag(i(vmpu))) / (2 * pi * 1e6))
  set cvcv = "$&cvc"
  echo "cvctrl_$lab = $cvcv"
  if $n = 2
    let k = 2 * $kdl026 * $iavgv / $cvcv
    echo "k_lock_0p26 = $&k"
  end
  if $n = 4
    let k = 2 * $kdl050 * $iavgv / $cvcv
    echo "k_lock_0p50 = $&k"
  end

  * charge per pulse and supply in the eighth cycle
  tran 1p 5.2n
  let qup = 1e6
  let qdn = 1e6
  let iddb = 1e6
  meas tran qup integ i(vmpu) from=4.575n to=5.2n
  meas tran qdn integ i(vmpd) from=4.575n to=5.2n
  meas tran iddb avg i(vdpb) from=4.575n to=5.2n
  if qup < 1e5
    let qup = -qup
  end
  let qmis = 1e6
  if (qup < 1e5) & (qdn < 1e5)
    let qmis = 200 * (qup - qdn) / (qup + qdn)
  end
  echo "qup_$lab = $&qup"
  echo "qdn_$lab = $&qdn"
  echo "qmismatch_pct_$lab = $&qmis"
  if $n = 4
    let pcell = 1e6
    if iddb < 1e5
      let pcell = -iddb * $vddv
    end
    let ptotal = 1e6
    if pcell < 1e5
      let ptotal = pcell + 20e-6 * $vddv
    end
    echo "power_cell_1g6_w = $&pcell"
    echo "power_with_bias_1g6_w = $&ptotal"
  end

  * the low lock point again at 0.4 GHz
  if $n = 2
    alter @vpls[pulse] = [ 0 $vddv 200p 40p 40p 60p 2500p ]
    alter @vplsb[pulse] = [ $vddv 0 200p 40p 40p 60p 2500p ]
    tran 1p 20.2n
    let qup = 1e6
    let qdn = 1e6
    meas tran qup integ i(vmpu) from=17.7n to=20.2n
    meas tran qdn integ i(vmpd) from=17.7n to=20.2n
    if qup < 1e5
      let qup = -qup
    end
    let qmis = 1e6
    if (qup < 1e5) & (qdn < 1e5)
      let qmis = 200 * (qup - qdn) / (qup + qdn)
    end
    echo "qup_0p26_0g4 = $&qup"
    echo "qdn_0p26_0g4 = $&qdn"
    echo "qmismatch_pct_0p26_0g4 = $&qmis"
    alter @vpls[pulse] = [ 0 $vddv 200p 40p 40p 60p 625p ]
    alter @vplsb[pulse] = [ $vddv 0 200p 40p 40p 60p 625p ]
  end

  let nn = $n + 1
  set n = "$&nn"
end

* park and idle current with en low
tran 10p 30n
let tpark = 1e6
let vparkend = 1e6
let iidle = 1e6
meas tran tpark when v(vci)=$vparkv
meas tran vparkend find v(vci) at=30n
meas tran iidle find i(vdi) at=30n
let gap = 1e6
if vparkend < 1e5
  let gap = $vddv - vparkend
end
if iidle < 1e5
  let iidle = -iidle
end
echo "park_time_s = $&tpark"
echo "park_gap_v = $&gap"
echo "idle_supply_a = $&iidle"
.endc
.end
