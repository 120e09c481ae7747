* pfd_epd: tri-state pfd with a ramp-timed reset, arbiter and error phase detector

* device sizes shared by the gates below
.param lset=0.13u lweak=0.3u lst=0.2u
.param whfn=1u whfp=2u whfnb=2u whfpb=2u whohn=0.4u whohp=0.8u who2n=0.8u who2p=1.6u whgsn=1u whgsp=2u whobn=1.2u whobp=2u whon=0.6u whop=1.2u
.param whdn=2u whdp=0.4u whbn=1.5u whbp=0.3u whhn=0.4u whhp=0.6u whkp=1u whrp=0.6u
.param wst=3u wsw=2u wrs=2u wrsp=3u wgn=1u wgp=1u wpd=0.5u wcf=1u wcv=2u wcl=4u wcap=1u wcapl=1u
.param wcint=11.5u wpst=1u wwst=1u wup=0.8u wdn=0.8u

* gates
.subckt pfd_epd_inv a y vdd vss wn=0.3u wp=0.4u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
.ends

.subckt pfd_epd_nand2 a b y vdd vss wn=0.4u wp=0.4u l=0.13u
xna y a m vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnb m b vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xpa y a vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
.ends

.subckt pfd_epd_nand3 a b c y vdd vss wn=0.5u wp=0.4u l=0.13u
xna y a m1 vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnb m1 b m2 vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnc m2 c vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xpa y a vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpc y c vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
.ends

.subckt pfd_epd_nor2 a b y vdd vss wn=0.3u wp=0.6u l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnb y b vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xpa m a vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpb y b m vdd sg13_lv_pmos w={wp} l={l} $ set per instance
.ends

* y = !(a1 a2 + b)
.subckt pfd_epd_aoi21 a1 a2 b y vdd vss wn=0.3u wp=0.4u l=0.13u
xna1 y a1 m vss sg13_lv_nmos w={wn} l={l} $ set per instance
xna2 m a2 vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnb y b vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xpb p b vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpa1 y a1 p vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpa2 y a2 p vdd sg13_lv_pmos w={wp} l={l} $ set per instance
.ends

* y = !(a1 a2 + b), set input b sized on its own
.subckt pfd_epd_aoi21s a1 a2 b y vdd vss wn=0.3u wp=0.4u wnb=0.6u wpb=0.4u l=0.13u
xna1 y a1 m vss sg13_lv_nmos w={wn} l={l} $ set per instance
xna2 m a2 vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnb y b vss vss sg13_lv_nmos w={wnb} l={l} $ set per instance
xpb p b vdd vdd sg13_lv_pmos w={wpb} l={l} $ set per instance
xpa1 y a1 p vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpa2 y a2 p vdd sg13_lv_pmos w={wp} l={l} $ set per instance
.ends

* y = !(a1 a2 + b1 b2)
.subckt pfd_epd_aoi22 a1 a2 b1 b2 y vdd vss wn=0.4u wp=0.4u l=0.13u
xna1 y a1 ma vss sg13_lv_nmos w={wn} l={l} $ set per instance
xna2 ma a2 vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnb1 y b1 mb vss sg13_lv_nmos w={wn} l={l} $ set per instance
xnb2 mb b2 vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xpa1 p a1 vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpa2 p a2 vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpb1 y b1 p vdd sg13_lv_pmos w={wp} l={l} $ set per instance
xpb2 y b2 p vdd sg13_lv_pmos w={wp} l={l} $ set per instance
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
xf oh rpb in fl vdd vss pfd_epd_aoi21s wn=1u wp=2u wnb=2u wpb=2u l=0.13u
xoh fl oh vdd vss pfd_epd_inv wn=0.4u wp=0.8u l=0.13u
xo2 fl o2 vdd vss pfd_epd_inv wn=0.8u wp=1.6u l=0.13u
xob o2 xc ob vdd vss pfd_epd_nand2 wn=1.2u wp=2u
xo ob o vdd vss pfd_epd_inv wn=0.6u wp=1.2u
xq0 xc xcb vdd vss pfd_epd_inv wn=0.3u wp=0.5u
xq1 xcb q1 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u
xq2 q1 q2 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u
xq3 q2 q3 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u
xq4 q3 q4 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u
xq5 q4 q5 vdd vss pfd_epd_inv wn=0.3u wp=0.4u l=0.25u
xrp xcb q5 enb rpb vdd vss pfd_epd_aoi21 wn=1u wp=1u
xcn xc x vss vss sg13_lv_nmos w=2u l=0.13u
xcp xc x vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xbn xb x vss vss sg13_lv_nmos w=1.5u l=0.13u
xbp xb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcr xc restb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbr xb restb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xxr xb xr vdd vss pfd_epd_inv wn=0.3u wp=0.5u
xxh xr xh vdd vss pfd_epd_inv wn=0.4u wp=0.6u
xkp k xb vdd vdd sg13_lv_pmos w=1u l=0.13u
xkf x xr k vdd sg13_lv_pmos w=1u l=0.13u
.ends

* reset ramp: x charged at the mirrored current once both halves have fired
.subckt pfd_epd_ramp vp os bs lo bo rs en x vdd vss
xt lo bo t vdd vss pfd_epd_nand2 wn=0.5u wp=0.8u
xg os bs t g vdd vss pfd_epd_nand3 wn=1u wp=1u
xst k vp vdd vdd sg13_lv_pmos w=3u l=0.2u
xsw x g k vdd sg13_lv_pmos w=2u l=0.13u
xen x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr x rs re vss sg13_lv_nmos w=2u l=0.13u
xre re en vss vss sg13_lv_nmos w=2u l=0.13u
.ends

* control voltage to ramp bias
.subckt pfd_epd_conv v vbl en vp vdd vss
xd vp vp vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xoff vp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xe vp en c vss sg13_lv_nmos w=1u l=0.13u
xf c vbl vss vss sg13_lv_nmos w=1u l=1u
xv c v d vss sg13_lv_nmos w=2u l=1u
xl d vbl vss vss sg13_lv_nmos w=4u l=1u
xc vdd vp vdd vdd sg13_lv_pmos w=1u l=1u
.ends

.subckt pfd_epd ref fb en vbn vbp up upb dn dnb early vdd vss

* enable
xen en enb vdd vss pfd_epd_inv wn=0.3u wp=0.3u

* local bias, isolated from the pump's vbn
xbl vbl vdd vbn vss sg13_lv_nmos w=0.3u l=2u
xcbl vbl vss cap_cmim w=11.5e-6 l=11.5e-6

* integrator and its mid-range hold
xcint vint vss cap_cmim w=11.5e-6 l=11.5e-6
xhn vint armedb vbl vss sg13_lv_nmos w=0.3u l=0.13u
xhp vint armed vbl vdd sg13_lv_pmos w=0.3u l=0.13u

* ramp bias, fixed for up, from the integrator for dn
xcu vbl vbl en vpu vdd vss pfd_epd_conv
xcd vint vbl en vpd vdd vss pfd_epd_conv
xca vbl vbl en vpa vdd vss pfd_epd_conv

* phase-frequency detector
xhu ref xu restb enb bu hu lu ou up upb vdd vss pfd_epd_half
xhd fb xd restb enb bd hd ld od dn dnb vdd vss pfd_epd_half
xru vpu ou bu ld bd rest en xu vdd vss pfd_epd_ramp
xrd vpd od bd lu bu rest en xd vdd vss pfd_epd_ramp
xrst bu bd rest vdd vss pfd_epd_nor2 wn=1u wp=3u
xrstb rest en restb vdd vss pfd_epd_nand2 wn=1u wp=1u

* arbiter
xma ou gb ga vdd vss pfd_epd_nand2 wn=0.5u wp=0.5u l=0.18u
xmb od ga gb vdd vss pfd_epd_nand2 wn=0.5u wp=0.5u l=0.18u
xga ga gan vdd vss pfd_epd_inv wn=0.3u wp=0.3u l=0.18u
xgb gb gbn vdd vss pfd_epd_inv wn=0.3u wp=0.3u l=0.18u
xds gbn hu hd setb vdd vss pfd_epd_nand3
xdr gan hu hd rstb vdd vss pfd_epd_nand3
xdq setb earlyb earlyq vdd vss pfd_epd_nand2
xdqb rstb earlyq earlyb vdd vss pfd_epd_nand2
xeo earlyb early vdd vss pfd_epd_inv wn=0.3u wp=0.5u

* sequencer, started by the first reset of each cycle
xrs hu hd rs vdd vss pfd_epd_nand2
xr1 rs r1 vdd vss pfd_epd_inv
xr2 r1 r2 vdd vss pfd_epd_inv
xr3 r2 r3 vdd vss pfd_epd_inv
xr4 r3 r4 vdd vss pfd_epd_inv
xr5 r4 r5 vdd vss pfd_epd_inv
xr6 r5 r6 vdd vss pfd_epd_inv
xr7 r6 r7 vdd vss pfd_epd_inv
xr8 r7 r8 vdd vss pfd_epd_inv
xr9 r8 r9 vdd vss pfd_epd_inv
xr10 r9 r10 vdd vss pfd_epd_inv

* windows: shift, packet, write-back
xrv earlyq prevq earlyb prevb rv vdd vss pfd_epd_aoi22 wn=0.3u wp=0.3u
xra rv armed rab vdd vss pfd_epd_nand2
xra2 rab ra vdd vss pfd_epd_inv
xshb rs r5 ra shb vdd vss pfd_epd_nand3
xsh shb sh vdd vss pfd_epd_inv
xpb r4 r9 armed pb vdd vss pfd_epd_nand3
xp pb p vdd vss pfd_epd_inv
xbb r1 r10 bb vdd vss pfd_epd_nand2
xb bb b vdd vss pfd_epd_inv

* arming window
xany ou od anyb vdd vss pfd_epd_nor2
xwsw w1 anyb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xwst w vpa w1 vdd sg13_lv_pmos w=1u l=0.2u
xwrs w anyb vss vss sg13_lv_nmos w=0.3u l=0.13u
xwdn wd w vss vss sg13_lv_nmos w=0.5u l=0.13u
xwdp wd w vdd vdd sg13_lv_pmos w=0.2u l=0.3u
xas ou od wd armsetb vdd vss pfd_epd_nand3
xaq armsetb armedb armed vdd vss pfd_epd_nand2
xaqb en armed armedb vdd vss pfd_epd_nand2

* step size: thermometer of branch enables, halved at each reversal
xl3 vss sh armed e3 e3b vdd vss pfd_epd_latch
xl2 m2 sh armed e2 e2b vdd vss pfd_epd_latch
xl1 m1 sh armed e1 e1b vdd vss pfd_epd_latch
xm2 e3 b armed m2 m2b vdd vss pfd_epd_latch
xm1 e2 b armed m1 m1b vdd vss pfd_epd_latch
xlp earlyq b vdd prevq prevb vdd vss pfd_epd_latch

* step charge pump
xsrc p earlyb srcb vdd vss pfd_epd_nand2
xsnk pb earlyb snk vdd vss pfd_epd_nor2
xusw usp srcb vdd vdd sg13_lv_pmos w=1u l=0.13u
xue0 us0 vss usp vdd sg13_lv_pmos w=0.5u l=0.13u
xue1 us1 e1b usp vdd sg13_lv_pmos w=0.5u l=0.13u
xue2 us2 e2b usp vdd sg13_lv_pmos w=0.5u l=0.13u
xue3 us3 e3b usp vdd sg13_lv_pmos w=0.5u l=0.13u
xuc0 vint vbp us0 vdd sg13_lv_pmos w=0.8u l=1u
xuc1 vint vbp us1 vdd sg13_lv_pmos w=0.8u l=1u
xuc2a vint vbp us2 vdd sg13_lv_pmos w=0.8u l=1u
xuc2b vint vbp us2 vdd sg13_lv_pmos w=0.8u l=1u
xuc3a vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u
xuc3b vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u
xuc3c vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u
xuc3d vint vbp us3 vdd sg13_lv_pmos w=0.8u l=1u
xdsw dsn snk vss vss sg13_lv_nmos w=0.5u l=0.13u
xde0 ds0 vdd dsn vss sg13_lv_nmos w=0.3u l=0.13u
xde1 ds1 e1 dsn vss sg13_lv_nmos w=0.3u l=0.13u
xde2 ds2 e2 dsn vss sg13_lv_nmos w=0.3u l=0.13u
xde3 ds3 e3 dsn vss sg13_lv_nmos w=0.3u l=0.13u
xdc0 vint vbl ds0 vss sg13_lv_nmos w=0.8u l=1u
xdc1 vint vbl ds1 vss sg13_lv_nmos w=0.8u l=1u
xdc2a vint vbl ds2 vss sg13_lv_nmos w=0.8u l=1u
xdc2b vint vbl ds2 vss sg13_lv_nmos w=0.8u l=1u
xdc3a vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u
xdc3b vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u
xdc3c vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u
xdc3d vint vbl ds3 vss sg13_lv_nmos w=0.8u l=1u
.ends
