* emendduty enable at a set phase of ckin: en rises lead periods before a ckin rise, 60 input cycles
.param tp={1/fin} edge=40p
.param early={lead} high={duty}
.param ten={(4 - early)*tp} tend={60*tp}

vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten + edge} {vdd})
ib vdd ibias 20u
vsrc src 0 pulse(0 {vdd} 0 {edge} {edge} {high*tp - edge} {tp})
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
wrdata enable.txt v(en) v(ckin) v(ckout) v(vdd)
.endc
.end
