* emendduty whole loop: enable, 25% until locked, 75%, then a 5% period step

* schedule in input cycles, 290 in all
.param tp={1/fin} tstep={fin > 1e9 ? 1.05/fin : 0.95/fin}
.param n25=170 n75=60 nstep=60
.param t75={n25*tp} tsw={t75 + n75*tp} tend={tsw + nstep*tstep}
.param ten={2.3*tp} edge=40p

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten + edge} {vdd})
ib vdd ibias 20u
* the segment clocks give the solver its breakpoints, so steps can grow between edges
vp25 p25 0 pulse(0 1 0 {edge} {edge} {0.25*tp - edge} {tp})
vp75 p75 0 pulse(0 1 0 {edge} {edge} {0.75*tp - edge} {tp})
vpst pst 0 pulse(0 1 {tsw} {edge} {edge} {0.75*tstep - edge} {tstep})
bsrc src 0 v = {vdd} * (time < t75 ? v(p25) : time < tsw ? v(p75) : v(pst))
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
save v(en) v(ckin) v(ckout) v(vdd) vsup#branch
run
wrdata loop.txt v(en) v(ckin) v(ckout) v(vdd) i(vsup)
.endc
.end
