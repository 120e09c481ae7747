* emendduty short loop: 40 input cycles from vctrl near the lock point
.param fin=1.6e9 duty=0.25 edge=40p vstart=0.75
.param tp={1/fin}

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {0.1*tp} 0 {0.1*tp + edge} {vdd})
ib vdd ibias 20u
vsrc src 0 pulse(0 {vdd} {0.4*tp} {edge} {edge} {duty*tp - edge} {tp})
rsrc src ckin 200

.include ../cells/emendduty.sp
xdut ckin en ibias ckout vdd 0 emendduty
cload ckout 0 50f
xnext ckout next vdd 0 sg13g2_inv_1

.ic v(xdut.vctrl)={vstart}
* the small gmin lets the cold operating point converge
.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckin) v(ckout) v(vdd) v(xdut.vctrl) v(xdut.ref) v(xdut.fb) v(xdut.up) v(xdut.dn) vsup#branch
tran 2p 25.4n
let level = 0.5*v(vdd)[0]
set vh = "$&level"

* last fifteen output cycles
meas tran t30 when v(ckout)=$vh rise=20
meas tran t40 when v(ckout)=$vh rise=35
meas tran high avg v(ckout) from=t30 to=t40
meas tran vc_end find v(xdut.vctrl) at=t40
meas tran vc_mid find v(xdut.vctrl) at=t30
meas tran iavg avg vsup#branch from=t30 to=t40
let duty = 100*high/v(vdd)[0]
let power = -1e3*iavg*v(vdd)[0]
echo "duty_pct = $&duty"
echo "vctrl_end_v = $&vc_end"
let drift = 1e3*(vc_end - vc_mid)
echo "vctrl_drift_mv = $&drift"
echo "power_mw = $&power"
wrdata shortloop.txt v(ckin) v(ckout) v(xdut.vctrl) v(xdut.ref) v(xdut.fb) v(xdut.up) v(xdut.dn)
.endc
.end
