* emendduty half paths: pulse_gen, delay_line and out_driver in open loop at the short end of the line
.param fin=1.6e9 duty=0.25 edge=40p
.param tp={1/fin}

vsup vdd 0 {vdd}
vc vctrl 0 {vdd}
ib vdd vbn 20u
xbias vbn vbn 0 0 sg13_lv_nmos w=4u l=1u

vsrc src 0 pulse(0 {vdd} {0.4*tp} {edge} {edge} {duty*tp - edge} {tp})
rsrc src ckin 200
ven en 0 pwl(0 0 {0.2*tp} 0 {0.2*tp + edge} {vdd})

xpg ckin en done launch1 launch2 q ref fb vdd 0 pulse_gen
xdl launch1 launch2 vctrl vbn done vdd 0 delay_line
xod q ckout vdd 0 out_driver
cout ckout 0 50f
xnext ckout next vdd 0 sg13g2_inv_1
cref ref 0 4f
cfb fb 0 4f

* the small gmin lets the cold operating point converge
.option method=gear reltol=1e-4 gmin=1e-15

.control
set num_threads=1
save v(q) v(ckout) v(ref) v(fb) v(vdd) v(launch1) v(launch2) v(done)
tran 1p 8n
let level = 0.5*v(vdd)[0]
set vh = "$&level"

* fifth pass pair, each term from the event before it
meas tran tl1 when v(launch1)=$vh fall=5
meas tran tq1 when v(q)=$vh rise=1 td=tl1
meas tran tpre when v(done)=$vh fall=1 td=tl1
meas tran tev when v(launch1)=$vh rise=1 td=tpre
meas tran tend when v(done)=$vh rise=1 td=tev
meas tran tl2 when v(launch2)=$vh fall=1 td=tend
meas tran tq2 when v(q)=$vh fall=1 td=tl2
meas tran tor when v(ckout)=$vh rise=1 td=tq1
meas tran tof when v(ckout)=$vh fall=1 td=tq2
meas tran qhi max v(q) from=tq1 to=tq2
meas tran qlo min v(q) from=tq2 to=tl2+3e-10
let set_ps = 1e12*(tq1 - tl1)
let precharge_ps = 1e12*(tpre - tl1)
let release_ps = 1e12*(tev - tpre)
let ramp_ps = 1e12*(tend - tev)
let relaunch_ps = 1e12*(tl2 - tend)
let clear_ps = 1e12*(tq2 - tl2)
let short_half_ps = 1e12*(tq2 - tq1)
let short_out_ps = 1e12*(tof - tor)
echo "set_ps = $&set_ps"
echo "precharge_ps = $&precharge_ps"
echo "release_ps = $&release_ps"
echo "ramp_ps = $&ramp_ps"
echo "relaunch_ps = $&relaunch_ps"
echo "clear_ps = $&clear_ps"
echo "short_half_ps = $&short_half_ps"
echo "short_out_ps = $&short_out_ps"
echo "q_high_v = $&qhi"
echo "q_low_v = $&qlo"
.endc
.end
