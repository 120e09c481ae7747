* charge_pump currents, mismatch and idle current against vctrl, and one long dn pulse

vsup vdd 0 {vdd}
vc vc 0 0.6
von on 0 {vdd}

* up on, dn on and both off with vctrl held through a sense source; disabled with vctrl free
ibu vdd ibu 20u
vmu vc vcu 0
xu on 0 0 on on ibu vbnu vbpu vcu vdd 0 charge_pump
ibd vdd ibd 20u
vmd vc vcd 0
xd 0 on on 0 on ibd vbnd vbpd vcd vdd 0 charge_pump
ibi vdd ibi 20u
vmi vc vci 0
xi 0 on 0 on on ibi vbni vbpi vci vdd 0 charge_pump
ibo vdd ibo 20u

vso vddo 0 {vdd}
xo 0 vddo 0 vddo 0 ibo vbno vbpo vcfree vddo 0 charge_pump

* 2.2 ns dn pulse from vdd, vctrl free on the loop capacitor
ibp vdd ibp 20u
vpen pen 0 pwl(0 0 1n 0 1.04n {vdd})
vpdn pdn 0 pwl(0 0 3n 0 3.04n {vdd} 5.2n {vdd} 5.24n 0)
vpdnb pdnb 0 pwl(0 {vdd} 3n {vdd} 3.04n 0 5.2n 0 5.24n {vdd})
xp 0 on pdn pdnb pen ibp vbnp vbpp vcp vdd 0 charge_pump

* the small gmin lets the cold operating point converge
.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
dc vc 0.2 1.2 0.05
let iup = -1e6*i(vmu)
let idn = 1e6*i(vmd)
let mis = 200*(iup - idn)/(iup + idn)
let idle = 1e9*abs(i(vmi))
meas dc iup_0p5_ua find iup at=0.5
meas dc idn_0p5_ua find idn at=0.5
meas dc mis_0p5_pct find mis at=0.5
meas dc iup_0p7_ua find iup at=0.7
meas dc idn_0p7_ua find idn at=0.7
meas dc mis_0p7_pct find mis at=0.7
meas dc iup_0p85_ua find iup at=0.85
meas dc idn_0p85_ua find idn at=0.85
meas dc mis_0p85_pct find mis at=0.85
meas dc iup_1p0_ua find iup at=1.0
meas dc idn_1p0_ua find idn at=1.0
meas dc mis_1p0_pct find mis at=1.0
meas dc idle_max_na max idle
let ioff = -1e6*i(vso)
meas dc ioff_ua find ioff at=0.6
tran 5p 6n
meas tran vctrl_after_dn_v find v(vcp) at=5.8n
.endc
.end
