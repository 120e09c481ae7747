* edge gate: low pulse on either edge of a, timed by its falling edge
.subckt pulse_gen_edge a y vdd vss

* phase splitter, the pass gate matches the inverter so at and ab switch together
xsp at vss a vdd sg13_lv_pmos w=1.2u l=0.13u $ rise of a, times the q rise start
xsn at vdd a vss sg13_lv_nmos w=0.6u l=0.13u $ fall of a, not timed
xip ab a vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ times the q fall start, trimmed against xsp
xin ab a vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xip

* three inverters on each rail set the pulse width, so splitter skew cannot narrow it
xd1p d1 ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ light on the timed rail
xd1n d1 ab vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xd1p
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ width only
xd2n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ width only
xd3p d d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives the gate
xd3n d d2 vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the gate
xe1p e1 at vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ as xd1p
xe1n e1 at vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xd1n
xe2p e2 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xd2p
xe2n e2 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xd2n
xe3p db e2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ as xd3p
xe3n db e2 vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xd3n

* y = !(at db + ab d), the starting rail next to y on both sides
xn1 y at n1 vss sg13_lv_nmos w=2u l=0.13u $ the timed edge, launch low in one pulse
xn2 n1 db vss vss sg13_lv_nmos w=2u l=0.13u $ as xn1
xn3 y ab n3 vss sg13_lv_nmos w=2u l=0.13u $ as xn1
xn4 n3 d vss vss sg13_lv_nmos w=2u l=0.13u $ as xn1
xp1 p1 at vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ pulse end well before done
xp2 y d p1 vdd sg13_lv_pmos w=2.5u l=0.13u $ pulse end well before done
xp3 p3 ab vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ pulse end well before done
xp4 y db p3 vdd sg13_lv_pmos w=2.5u l=0.13u $ pulse end well before done
.ends

* detector event on the falling edge of y, idle low, passed only while hold is low
.subckt pulse_gen_tick y hold t vdd vss
xe1p e1 y vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ pulse width only
xe1n e1 y vss vss sg13_lv_nmos w=0.3u l=0.13u $ pulse width only
xe2p e2 e1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ pulse width only
xe2n e2 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ pulse width only
xe3p e e2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ pulse width only
xe3n e e2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ pulse width only

* t = !(y | e | hold)
xp0 p0 hold vdd vdd sg13_lv_pmos w=2u l=0.13u $ near the xt1 load, so fn matches q
xp1 p1 e p0 vdd sg13_lv_pmos w=3u l=0.13u $ three in series for a sharp event
xp2 t y p1 vdd sg13_lv_pmos w=3u l=0.13u $ as xp1, y last so it times the event
xn0 t hold vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds t low only
xn1 t e vss vss sg13_lv_nmos w=0.5u l=0.13u $ ends the event
xn2 t y vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds t low only
.ends

.subckt pulse_gen ckin en en_sync done q launch ref fb vdd vss

* receiver, gated by the raw enable
xr1 ckr ckin vdd vdd sg13_lv_pmos w=1u l=0.13u $ ckin load under 8 fF
xr2 ckr en vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xr3 ckr ckin r3 vss sg13_lv_nmos w=2u l=0.13u $ stacked, so twice xr1
xr4 r3 en vss vss sg13_lv_nmos w=2u l=0.13u $ as xr3
xr5 ck ckr vdd vdd sg13_lv_pmos w=4u l=0.13u $ ck drives the chain and two nand3
xr6 ck ckr vss vss sg13_lv_nmos w=2u l=0.13u $ as xr5

* set pulses, three inverters wide, gated by the synchronous enable and the blanking
xs1 c1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u $ width only
xs2 c1 ck vss vss sg13_lv_nmos w=0.5u l=0.13u $ width only
xs3 c2 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ width only
xs4 c2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ width only
xs5 c3 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives both nand3
xs6 c3 c2 vss vss sg13_lv_nmos w=1u l=0.13u $ ends the set pulse
xs7 spb ck vdd vdd sg13_lv_pmos w=2u l=0.13u $ ends the pulse at a short ck high
xs8 spb c3 vdd vdd sg13_lv_pmos w=2u l=0.13u $ ends the pulse, spb carries xq1
xs9 spb en_sync vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xs10 spb ck s10 vss sg13_lv_nmos w=2.5u l=0.13u $ three in series pull xq1 on hard
xs11 s10 c3 s11 vss sg13_lv_nmos w=1.5u l=0.13u $ on before ck, lighter on c3
xs12 s11 en_sync vss vss sg13_lv_nmos w=2.5u l=0.13u $ as xs10
xs13 sp spb vdd vdd sg13_lv_pmos w=1u l=0.13u $ busy set only
xs14 sp spb vss vss sg13_lv_nmos w=0.5u l=0.13u $ busy set only

* twin nand for the ref node, its third input is the blanking
xs15 srb ck vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xs7
xs16 srb c3 vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xs8
xs17 srb ok vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xs9
xs18 srb ck s18 vss sg13_lv_nmos w=2.5u l=0.13u $ as xs10
xs19 s18 c3 s19 vss sg13_lv_nmos w=1.5u l=0.13u $ as xs11
xs20 s19 ok vss vss sg13_lv_nmos w=2.5u l=0.13u $ as xs12
xs21 srd srb vdd vdd sg13_lv_pmos w=1u l=0.13u $ load twin of xs13
xs22 srd srb vss vss sg13_lv_nmos w=0.5u l=0.13u $ load twin of xs14

* synchronous enable, inverted
xe1 ensb en_sync vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xe2 ensb en_sync vss vss sg13_lv_nmos w=0.5u l=0.13u $ static

* latch q: set by spb, reset by done while the steering says pass one
xq1 q spb vdd vdd sg13_lv_pmos w=4u l=0.13u $ q rise inside the set pulse
xq3 q done q3 vss sg13_lv_nmos w=3u l=0.13u $ q fall, sets the reset delay
xq4 q3 qd vss vss sg13_lv_nmos w=3u l=0.13u $ as xq3
xq5 q ensb vss vss sg13_lv_nmos w=0.5u l=0.13u $ static
xqk1 qk q vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xqk2 qk q vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper
xqk3 q qk vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper, long channels so set and clear stay fast
xqk4 q qk vss vss sg13_lv_nmos w=0.15u l=0.5u $ as xqk3

* steering: qdb trails q by three gates and qd by four
* qdb must rise after the pass-one done has ended and well before the pass-two done,
* so keep its chain fast whenever done or the launch gate is made slower
xt1 t1 q vdd vdd sg13_lv_pmos w=1u l=0.13u $ light on q, twin on rn and fn
xt2 t1 q vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xt1
xt3 t2 t1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ fan-out 3
xt4 t2 t1 vss vss sg13_lv_nmos w=1u l=0.13u $ as xt3
xt5 qdb t2 vdd vdd sg13_lv_pmos w=4u l=0.13u $ qdb drives xb5, two stacks and xt7
xt6 qdb t2 vss vss sg13_lv_nmos w=2u l=0.13u $ as xt5
xt7 qd qdb vdd vdd sg13_lv_pmos w=3u l=0.13u $ qd drives two stacks and the blanking, needed only by the pass-one done
xt8 qd qdb vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xt7

* launch gate for both edges of q
xlg q launch vdd vss pulse_gen_edge

* blanking: okb stays high from enable to the first end of pass one
xk1 okb en_sync vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xk2 okb done k2 vss sg13_lv_nmos w=0.5u l=0.13u $ beats the keeper in one done pulse
xk3 k2 qd vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xk2
xk4 okk okb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper
xk5 okk okb vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper
xk6 okb okk vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak keeper
xk7 okb okk vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak keeper
xk8 ok okb vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xk9 ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u $ static

* ref node: replica of the set up to q
xa1 rn srb vdd vdd sg13_lv_pmos w=4u l=0.13u $ as xq1
xa3 rn qd a3 vss sg13_lv_nmos w=3u l=0.13u $ same drain on rn as xq3 on q, so rn rises as q does
xa4 a3 done vss vss sg13_lv_nmos w=1.5u l=0.13u $ rn fall is not timed, light on done
xa5 rn ensb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xq5
xak1 rk rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ as xqk1
xak2 rk rn vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xqk2
xak3 rn rk vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ as xqk3
xak4 rn rk vss vss sg13_lv_nmos w=0.15u l=0.5u $ as xqk4
xad1 rd rn vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ stands in for the output driver on q
xad2 rd rn vss vss sg13_lv_nmos w=0.4u l=0.13u $ as xad1
xah1 rh rn vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xt1, rh holds ref off while rn is low
xah2 rh rn vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xt2

* fb node: replica of the reset down to q, held high from early in pass one
xb5 fn qdb vdd vdd sg13_lv_pmos w=4u l=0.13u $ restore, also the drain twin of xq1
xb6 fn ensb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xq5
xb9 fn done b9 vss sg13_lv_nmos w=3u l=0.13u $ as xq3
xb10 b9 qdb vss vss sg13_lv_nmos w=3u l=0.13u $ as xq4
* busy set: pass two still running when the set comes, fb at once
xb11 fn sp b11 vss sg13_lv_nmos w=0.5u l=0.13u $ small, keeps fn close to q
xb12 b11 qdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xb11
xbk1 fk fn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ as xqk1
xbk2 fk fn vss vss sg13_lv_nmos w=0.15u l=0.13u $ as xqk2
xbk3 fn fk vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ as xqk3
xbk4 fn fk vss vss sg13_lv_nmos w=0.15u l=0.5u $ as xqk4
xbd1 fd fn vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ as xad1
xbd2 fd fn vss vss sg13_lv_nmos w=0.4u l=0.13u $ as xad2

* detector inputs through launch-gate replicas
xlr rn rl vdd vss pulse_gen_edge
xlf fn fl vdd vss pulse_gen_edge
* only the set edge of rn and the reset edge of fn are events, fn holds fb off itself
xtr rl rh ref vdd vss pulse_gen_tick
xtf fl fn fb vdd vss pulse_gen_tick
.ends
