* pfd_epd: tri-state pfd with a ramp-timed reset, arbiter and error phase detector

* device sizes shared by the gates below
.param lset=0.13u lweak=0.3u lst=0.2u
.param whfn=1u whfp=2u whfnb=2u whfpb=2u whohn=0.4u whohp=0.8u who2n=0.8u who2p=1.6u whgsn=1u whgsp=2u whobn=1.2u whobp=2u whon=0.6u whop=1.2u
.param whdn=2u whdp=0.4u whbn=1.5u whbp=0.3u whhn=0.4u whhp=0.6u whkp=1u whrp=0.6u
.param wst=3u wsw=2u wrs=2u wrsp=3u wgn=1u wgp=1u wpd=0.5u wcf=1u wcv=2u wcl=4u wcap=1u wcapl=1u
.param wcint=11.5u wpst=1u wwst=1u wup=0.8u wdn=0.8u

* gates
.subckt pfd_epd_inv a y vdd vss wn=0.3u wp=0.4u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
.ends

.subckt pfd_epd_nand2 a b y vdd vss wn=0.4u wp=0.4u l=0.13u
xna y a m vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnb m b vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xpa y a vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
.ends

.subckt pfd_epd_nand3 a b c y vdd vss wn=0.5u wp=0.4u l=0.13u
xna y a m1 vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnb m1 b m2 vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnc m2 c vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xpa y a vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpc y c vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
.ends

.subckt pfd_epd_nor2 a b y vdd vss wn=0.3u wp=0.6u l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnb y b vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xpa m a vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpb y b m vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
.ends

* y = !(a1 a2 + b)
.subckt pfd_epd_aoi21 a1 a2 b y vdd vss wn=0.3u wp=0.4u l=0.13u
xna1 y a1 m vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xna2 m a2 vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnb y b vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xpb p b vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpa1 y a1 p vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpa2 y a2 p vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
.ends

* y = !(a1 a2 + b), set input b sized on its own
.subckt pfd_epd_aoi21s a1 a2 b y vdd vss wn=0.3u wp=0.4u wnb=0.6u wpb=0.4u l=0.13u
xna1 y a1 m vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xna2 m a2 vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnb y b vss vss sg13_lv_nmos w={wnb} l={l} $ sized per instance
xpb p b vdd vdd sg13_lv_pmos w={wpb} l={l} $ sized per instance
xpa1 y a1 p vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpa2 y a2 p vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
.ends

* y = !(a1 a2 + b1 b2)
.subckt pfd_epd_aoi22 a1 a2 b1 b2 y vdd vss wn=0.4u wp=0.4u l=0.13u
xna1 y a1 ma vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xna2 ma a2 vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnb1 y b1 mb vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xnb2 mb b2 vss vss sg13_lv_nmos w={wn} l={l} $ sized per instance
xpa1 p a1 vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpa2 p a2 vdd vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpb1 y b1 p vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
xpb2 y b2 p vdd sg13_lv_pmos w={wp} l={l} $ sized per instance
.ends

* d latch, transparent while g is high, forced to 1 while setb is low
.subckt pfd_epd_latch d g setb q qb vdd vss
xdb d db vdd vss pfd_epd_inv wn=0.3u wp=0.3u $ static only
xs d g sb vdd vss pfd_epd_nand2 wn=0.3u wp=0.3u $ static only
xr db g rb vdd vss pfd_epd_nand2 wn=0.3u wp=0.3u $ static only
xq sb qb setb q vdd vss pfd_epd_nand3 wn=0.4u wp=0.3u $ static only
xqb rb q qb vdd vss pfd_epd_nand2 wn=0.3u wp=0.3u $ static only
.ends

* pfd half: input buffer, set latch, output gates and ramp detectors
.subckt pfd_epd_half in x restb enb xb xh fl o2 o ob vdd vss
xf oh rpb in fl vdd vss pfd_epd_aoi21s wn=1u wp=2u wnb=2u wpb=2u l=0.13u $ set nmos wide so a 40 ps input pulse flips the latch
xoh fl oh vdd vss pfd_epd_inv wn=0.4u wp=0.8u l=0.13u $ light feedback inverter keeps the latch loop fast
xo2 fl o2 vdd vss pfd_epd_inv wn=0.8u wp=1.6u l=0.13u $ drives output gate, ramp gates and arbiter
xob o2 xc ob vdd vss pfd_epd_nand2 wn=1.2u wp=2u $ sized for the pump switch gate
xo ob o vdd vss pfd_epd_inv wn=0.6u wp=1.2u $ 5 fF pump gate load
xq0 xc xcb vdd vss pfd_epd_inv wn=0.3u wp=0.5u $ pulse logic only
xq1 xcb q1 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u $ long l stretches the reset pulse
xq2 q1 q2 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u $ long l stretches the reset pulse
xq3 q2 q3 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u $ long l stretches the reset pulse
xq4 q3 q4 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u $ long l stretches the reset pulse
xq5 q4 q5 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u $ long l stretches the reset pulse
xrp xcb q5 enb rpb vdd vss pfd_epd_aoi21 wn=1u wp=1u $ drops the latch hold within the pulse
xcn xc x vss vss sg13_lv_nmos w=2u l=0.13u $ strong nmos, the ramp is seen near 0.7 v
xcp xc x vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ weak pmos keeps the threshold low
xbn xb x vss vss sg13_lv_nmos w=1.5u l=0.13u $ second detector, off the output path
xbp xb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak pmos keeps the threshold low
xcr xc restb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ lifts the detector back during restore
xbr xb restb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ lifts the detector back during restore
xxr xb xr vdd vss pfd_epd_inv wn=0.3u wp=0.5u $ hold and feedback only
xxh xr xh vdd vss pfd_epd_inv wn=0.4u wp=0.6u $ arbiter window and sequencer
xkp k xb vdd vdd sg13_lv_pmos w=1u l=0.13u $ snaps x once the detector moves
xkf x xr k vdd sg13_lv_pmos w=1u l=0.13u $ ends the snap one gate later
.ends

* reset ramp: x charged at the mirrored current once both halves have fired
.subckt pfd_epd_ramp vp os bs lo bo rs en x vdd vss
xt lo bo t vdd vss pfd_epd_nand2 wn=0.5u wp=0.8u $ other half fired or already reset
xg os bs t g vdd vss pfd_epd_nand3 wn=1u wp=1u $ one switch per ramp, same gate depth both sides
xst k vp vdd vdd sg13_lv_pmos w=3u l=0.2u $ mirror of the conv diode, 6:1
xsw x g k vdd sg13_lv_pmos w=2u l=0.13u $ small drop at the ramp current
xen x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds x high while disabled, static only
xr x rs re vss sg13_lv_nmos w=2u l=0.13u $ restore in a few tens of ps
xre re en vss vss sg13_lv_nmos w=2u l=0.13u $ no restore fight while disabled
.ends

* control voltage to ramp bias
.subckt pfd_epd_conv v vbl en vp vdd vss
xd vp vp vdd vdd sg13_lv_pmos w=0.5u l=0.2u $ ramp mirror diode, same l as the ramp source
xoff vp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parks the mirror off, static only
xe vp en c vss sg13_lv_nmos w=1u l=0.13u $ enable switch, small drop
xf c vbl vss vss sg13_lv_nmos w=1u l=1u $ set nmos wide so a 40 ps input pulse flips the latch
xv c v d vss sg13_lv_nmos w=2u l=1u $ integrator-controlled part
xl d vbl vss vss sg13_lv_nmos w=4u l=1u $ caps the controlled part, limits the shortest dn reset
xc vdd vp vdd vdd sg13_lv_pmos w=1u l=1u $ gate cap against ramp coupling, small for a fast start
.ends

.subckt pfd_epd ref fb en vbn vbp up upb dn dnb early vdd vss

* enable
xen en enb vdd vss pfd_epd_inv wn=0.3u wp=0.3u $ static only

* local bias, isolated from the pump's vbn
xbl vbl vdd vbn vss sg13_lv_nmos w=0.3u l=2u $ long device isolates the pump bias from ramp kicks
xcbl vbl vss cap_cmim w=11.5e-6 l=11.5e-6 $ about 200 fF local bias reservoir

* integrator and its mid-range hold
xcint vint vss cap_cmim w=11.5e-6 l=11.5e-6 $ about 200 fF integrator
xhn vint armedb vbl vss sg13_lv_nmos w=0.3u l=0.13u $ hold switch, no speed need
xhp vint armed vbl vdd sg13_lv_pmos w=0.3u l=0.13u $ hold switch, no speed need

* ramp bias, fixed for up, from the integrator for dn
xcu vbl vbl en vpu vdd vss pfd_epd_conv $ up ramp bias at mid-range
xcd vint vbl en vpd vdd vss pfd_epd_conv $ dn ramp bias from the integrator
xca vbl vbl en vpa vdd vss pfd_epd_conv $ own bias so the window ramp leaves vpu alone

* phase-frequency detector
xhu ref xu restb enb bu hu lu ou up upb vdd vss pfd_epd_half $ matched half
xhd fb xd restb enb bd hd ld od dn dnb vdd vss pfd_epd_half $ matched half
xru vpu ou bu ld bd rest en xu vdd vss pfd_epd_ramp $ matched ramp
xrd vpd od bd lu bu rest en xd vdd vss pfd_epd_ramp $ matched ramp
xrst bu bd rest vdd vss pfd_epd_nor2 wn=1u wp=3u $ wide pmos, restore starts in one gate
xrstb rest en restb vdd vss pfd_epd_nand2 wn=1u wp=1u $ static only while disabled

* arbiter
xma ou gb ga vdd vss pfd_epd_nand2 wn=0.5u wp=0.5u l=0.18u $ mutex, long l for matching
xmb od ga gb vdd vss pfd_epd_nand2 wn=0.5u wp=0.5u l=0.18u $ mutex, long l for matching
xga ga gan vdd vss pfd_epd_inv wn=0.3u wp=0.3u l=0.18u $ filter inverter, matched
xgb gb gbn vdd vss pfd_epd_inv wn=0.3u wp=0.3u l=0.18u $ filter inverter, matched
xds gbn hu hd setb vdd vss pfd_epd_nand3 $ written while no reset has begun
xdr gan hu hd rstb vdd vss pfd_epd_nand3 $ written while no reset has begun
xdq setb earlyb earlyq vdd vss pfd_epd_nand2 $ decision latch
xdqb rstb earlyq earlyb vdd vss pfd_epd_nand2 $ decision latch
xeo earlyb early vdd vss pfd_epd_inv wn=0.3u wp=0.5u $ buffers the port

* sequencer, started by the first reset of each cycle
xrs hu hd rs vdd vss pfd_epd_nand2 $ first reset of the cycle
xr1 rs r1 vdd vss pfd_epd_inv $ sequencer tap
xr2 r1 r2 vdd vss pfd_epd_inv $ sequencer tap
xr3 r2 r3 vdd vss pfd_epd_inv $ sequencer tap
xr4 r3 r4 vdd vss pfd_epd_inv $ sequencer tap
xr5 r4 r5 vdd vss pfd_epd_inv $ sequencer tap
xr6 r5 r6 vdd vss pfd_epd_inv $ sequencer tap
xr7 r6 r7 vdd vss pfd_epd_inv $ sequencer tap
xr8 r7 r8 vdd vss pfd_epd_inv $ sequencer tap
xr9 r8 r9 vdd vss pfd_epd_inv $ sequencer tap
xr10 r9 r10 vdd vss pfd_epd_inv $ sequencer tap

* windows: shift, packet, write-back
xrv earlyq prevq earlyb prevb rv vdd vss pfd_epd_aoi22 wn=0.3u wp=0.3u $ reversal, this and the last decision differ
xra rv armed rab vdd vss pfd_epd_nand2 $ shift only when armed
xra2 rab ra vdd vss pfd_epd_inv $ shift only when armed
xshb rs r5 ra shb vdd vss pfd_epd_nand3 $ shift window
xsh shb sh vdd vss pfd_epd_inv $ shift window
xpb r4 r9 armed pb vdd vss pfd_epd_nand3 $ packet window
xp pb p vdd vss pfd_epd_inv $ packet window
xbb r1 r10 bb vdd vss pfd_epd_nand2 $ write-back window
xb bb b vdd vss pfd_epd_inv $ write-back window

* arming window
xany ou od anyb vdd vss pfd_epd_nor2 $ either half fired
xwsw w1 anyb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ window ramp switch
xwst w vpa w1 vdd sg13_lv_pmos w=1u l=0.2u $ window of about 80 ps
xwrs w anyb vss vss sg13_lv_nmos w=0.3u l=0.13u $ restore, no speed need
xwdn wd w vss vss sg13_lv_nmos w=0.5u l=0.13u $ window detector
xwdp wd w vdd vdd sg13_lv_pmos w=0.2u l=0.3u $ weak pmos keeps the threshold low
xas ou od wd armsetb vdd vss pfd_epd_nand3 $ arms when both fire inside the window
xaq armsetb armedb armed vdd vss pfd_epd_nand2 $ arm latch, cleared by en
xaqb en armed armedb vdd vss pfd_epd_nand2 $ arm latch, cleared by en

* step size: thermometer of branch enables, halved at each reversal
xl3 vss sh armed e3 e3b vdd vss pfd_epd_latch $ coarse branch enable
xl2 m2 sh armed e2 e2b vdd vss pfd_epd_latch $ middle branch enable
xl1 m1 sh armed e1 e1b vdd vss pfd_epd_latch $ fine branch enable
xm2 e3 b armed m2 m2b vdd vss pfd_epd_latch $ master for xl2
xm1 e2 b armed m1 m1b vdd vss pfd_epd_latch $ master for xl1
xlp earlyq b vdd prevq prevb vdd vss pfd_epd_latch $ last decision

* step charge pump
xsrc p earlyb srcb vdd vss pfd_epd_nand2 $ source when ref came first
xsnk pb earlyb snk vdd vss pfd_epd_nor2 $ sink when fb came first
xusw usp srcb vdd vdd sg13_lv_pmos w=1u l=0.13u $ switched source, small drop at 32 uA
xue0 us0 vss usp vdd sg13_lv_pmos w=0.5u l=0.13u $ dummy enable matches the switched branches
xue1 us1 e1b usp vdd sg13_lv_pmos w=0.5u l=0.13u $ branch enable
xue2 us2 e2b usp vdd sg13_lv_pmos w=0.5u l=0.13u $ branch enable
xue3 us3 e3b usp vdd sg13_lv_pmos w=0.5u l=0.13u $ branch enable
xuc0 vint vbp us0 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xuc1 vint vbp us1 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xuc2a vint vbp us2 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xuc2b vint vbp us2 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xuc3a vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xuc3b vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xuc3c vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xuc3d vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdsw dsn snk vss vss sg13_lv_nmos w=0.5u l=0.13u $ switched source, small drop at 32 uA
xde0 ds0 vdd dsn vss sg13_lv_nmos w=0.3u l=0.13u $ dummy enable matches the switched branches
xde1 ds1 e1 dsn vss sg13_lv_nmos w=0.3u l=0.13u $ branch enable
xde2 ds2 e2 dsn vss sg13_lv_nmos w=0.3u l=0.13u $ branch enable
xde3 ds3 e3 dsn vss sg13_lv_nmos w=0.3u l=0.13u $ branch enable
xdc0 vint vbl ds0 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdc1 vint vbl ds1 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdc2a vint vbl ds2 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdc2b vint vbl ds2 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdc3a vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdc3b vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdc3c vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
xdc3d vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u $ unit, 4 uA from the 4u/1u 20 uA diode
.ends
