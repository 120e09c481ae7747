* emendduty capture from a wide input duty: 10%, then 90%

* schedule in input cycles, 150 in all
.param tp={1/fin}
.param n10=100 n90=50
.param t90={n10*tp} tend={t90 + n90*tp}
.param ten={2.3*tp} edge=40p

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten + edge} {vdd})
ib vdd ibias 20u
* the segment clocks give the solver its breakpoints, so steps can grow between edges
vp10 p10 0 pulse(0 1 0 {edge} {edge} {0.10*tp - edge} {tp})
vp90 p90 0 pulse(0 1 0 {edge} {edge} {0.90*tp - edge} {tp})
bsrc src 0 v = {vdd} * (time < t90 ? v(p10) : v(p90))
rsrc src ckin 200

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
wrdata capture.txt v(en) v(ckin) v(ckout) v(vdd)
.endc
.end
