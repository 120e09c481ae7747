* emendduty rail sag: locked at 1.2 V, the rail falls to 1.08 V and comes back, 1.6 GHz, 25% input

* schedule in input cycles; the sag starts after 80 and lasts 60 at the low rail
.param tp={1/fin} ramp={tsag} low=1.08
.param tdown={80*tp} tup={tdown + ramp + 60*tp} tend={tup + ramp + 40*tp}
.param ten={2.3*tp} edge=40p

* the input clock and enable come from the same rail
vsup vdd 0 pwl(0 {vdd} {tdown} {vdd} {tdown + ramp} {low} {tup} {low} {tup + ramp} {vdd})
ven enable 0 pwl(0 0 {ten} 0 {ten + edge} 1)
ib vdd ibias 20u
vp25 p25 0 pulse(0 1 0 {edge} {edge} {0.25*tp - edge} {tp})
bsrc src 0 v = v(vdd) * v(p25)
rsrc src ckin 200
ben en 0 v = v(vdd) * v(enable)

.include ../cells/emendduty.sp
xdut ckin en ibias ckout vdd 0 emendduty
cload ckout 0 50f
xnext ckout next vdd 0 sg13g2_inv_1

* the small gmin lets the cold operating point converge
.option method=gear reltol=1e-4 gmin=1e-15
.tran 5p {tend} 0 40p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(en) v(ckin) v(ckout) v(vdd)
run
wrdata sag.txt v(en) v(ckin) v(ckout) v(vdd)
.endc
.end
