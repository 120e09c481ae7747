.subckt pfd_epd_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={l} $ set per instance
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} $ set per instance
.ends

.subckt pfd_epd_nand2 a b y vdd vss wn=0.4u wp=0.4u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u $ set per instance
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u $ set per instance
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ set per instance
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u $ set per instance
.ends

.subckt pfd_epd_nor2 a b y vdd vss wn=0.3u wp=0.6u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u $ set per instance
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u $ set per instance
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u $ set per instance
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u $ set per instance
.ends

.subckt pfd_epd_side in oo rst free freed en vg vbl y o1 o2 vdd vss wn1=1.2u wp1=2.4u wn2=1u wp2=2u

* arm node
* it arms as soon as the input falls, even while the side is still fired, and
* clears once the side has fired on it. While the pair resets the side neither
* fires (free) nor clears (freed), so an edge that comes during a reset is kept
* and fires as soon as the reset has ended.
xap a in vdd vdd sg13_lv_pmos w=1u l=0.13u $ arms within the input's low time
xan1 a o1 an1 vss sg13_lv_nmos w=1u l=0.13u $ clears within a gate, inside the shortest ref pulse
xan2 an1 in an2 vss sg13_lv_nmos w=1u l=0.13u $ as xan1
xan3 an2 freed vss vss sg13_lv_nmos w=1u l=0.13u $ as xan1
xai a ab vdd vss pfd_epd_inv $ keeper, minimum
xakp a ab vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper, loses to xap
xakn a ab vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper, loses to the clear

* edge latch
* the block sits next to y, so that y of either side carries nothing but
* itself while the pair resets, whatever the level of its input
xyn1 y free yn vss sg13_lv_nmos w=3u l=0.13u $ off while resetting, wide for the three-high stack
xyn2 yn in yn2 vss sg13_lv_nmos w=2.5u l=0.13u $ forward edge
xyn3 yn2 a vss vss sg13_lv_nmos w=3u l=0.13u $ static before the edge, as xyn1
xykn y o1 vss vss sg13_lv_nmos w=0.5u l=0.13u $ keeper, takes y to ground after a short ref pulse
xyp y s vdd vdd sg13_lv_pmos w=4u l=0.13u $ reset edge
xykp y o1 vdd vdd sg13_lv_pmos w=0.15u l=0.3u $ keeper
xyen y en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds y high while disabled, static

* reset ramp
* the ramp starts when both outputs are high, and rst holds it once the other
* side has reset. The varactor draws its channel charge from vg, so s stays on
* its slow slope down to vg plus a threshold, which makes the delay linear in vg.
xro s o1 r1 vss sg13_lv_nmos w=1.5u l=0.13u $ small drop at the ramp current
xrb r1 oo r2 vss sg13_lv_nmos w=1.5u l=0.13u $ as xro
xrr r1 rst r2 vss sg13_lv_nmos w=1.5u l=0.13u $ holds the ramp once the other side has reset
xrs r2 vbl vss vss sg13_lv_nmos w=4u l=0.15u $ ramp current
xrg1 s y rg vss sg13_lv_nmos w=0.6u l=0.13u $ regenerative trip
xrg2 rg o1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ regenerative trip
xrp s o1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ restores s and the varactor within a period
xrv vg s vg vss sg13_lv_nmos w=5u l=0.5u $ varactor, about 85 ps/V at typ

* outputs
xo1 y o1 vdd vss pfd_epd_inv wn={wn1} wp={wp1} $ set per side for its pump load
xo2 o1 o2 vdd vss pfd_epd_inv wn={wn2} wp={wp2} $ set per side for its pump load
.ends

.subckt pfd_epd ref fb en vbn vbp up upb dn dnb early vdd vss

* local bias
xbm vbl vbp vdd vdd sg13_lv_pmos w=4u l=1u $ 20 uA
xbd vbl vbl vss vss sg13_lv_nmos w=0.2u l=0.15u $ 1/20 of the ramp device
xbc vss vbl vss vss sg13_lv_nmos w=2u l=2u $ about 60 fF against ramp kicks

* mid-range level
xms vmid vss vdd vdd sg13_lv_pmos w=0.15u l=8u $ about 1 uA without a bias
xmd vmid vmid vss vss sg13_lv_nmos w=0.15u l=1.5u $ tracks the varactor threshold
xmc vmid vss cap_cmim w=16u l=16u $ as the integrator, so the twin sees the same ripple

* detector sides
xu ref dn rst free freed en vmid vbl yu up upb vdd vss pfd_epd_side wn1=1.6u wp1=3u wn2=1u wp2=2u $ twin, upb carries 10 fF
xd fb up rst free freed en vint vbl yd dn dnb vdd vss pfd_epd_side wn1=2.5u wp1=4.3u wn2=0.7u wp2=1.4u $ dn carries 10 fF, matched to the twin

* ramp hold, set when both sides have fired and released when both have reset
xcp1 c1 yu vdd vdd sg13_lv_pmos w=1u l=0.13u $ only sustains, the outputs start the ramp
xcp2 rst yd c1 vdd sg13_lv_pmos w=1u l=0.13u $ as xcp1
xcn1 rst yu c2 vss sg13_lv_nmos w=0.6u l=0.13u $ release, before the next edge
xcn2 c2 yd vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xcn1
xck rst rstb vdd vss pfd_epd_inv wn=0.3u wp=0.3u $ keeper, minimum
xckn rst rstb vss vss sg13_lv_nmos w=0.15u l=0.5u $ keeper
xckp rst rstb vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ keeper

* firing and clearing blocks
xfired yu yd fired vdd vss pfd_epd_nor2 wn=0.5u wp=1.5u $ both sides fired, well before the ramp
xfree fired rst free vdd vss pfd_epd_nor2 wn=1u wp=3u $ low from both firing until both have reset
xfd1 free freeb vdd vss pfd_epd_inv $ minimum
xfd2 freeb freed vdd vss pfd_epd_inv wn=0.5u wp=1u $ two gates after free, so the side that fires second has cleared its arm

* arbiter on the edge latches
xgu yu gd gu vdd vss pfd_epd_nor2 wn=0.4u wp=0.8u $ resolves within the reset
xgd yd gu gd vdd vss pfd_epd_nor2 wn=0.4u wp=0.8u $ as xgu
xfup rfb gu vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ metastability filter
xfun rfb gu gd vss sg13_lv_nmos w=0.4u l=0.13u $ metastability filter
xfdp ffb gd vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ metastability filter
xfdn ffb gd gu vss sg13_lv_nmos w=0.4u l=0.13u $ metastability filter

* decision latch
* it is written only while both y are low. both falls with the first y to
* rise, one gate before the arbiter can hand the grant to the other side.
xboth yu yd both vdd vss pfd_epd_nor2 wn=0.3u wp=2.5u $ rises within the arming window
xbothi both bothb vdd vss pfd_epd_inv $ minimum
xrs bothb rfb rset vdd vss pfd_epd_nor2 $ minimum
xfs bothb ffb fset vdd vss pfd_epd_nor2 $ minimum
xe rset eb e vdd vss pfd_epd_nor2 wn=0.4u wp=0.8u $ flips within the write window
xeb fset e eb vdd vss pfd_epd_nor2 wn=0.4u wp=0.8u $ as xe
xeo eb early vdd vss pfd_epd_inv $ minimum

* integrator step
* a pulse of fixed length follows each reset, so every decision moves vint by
* the same charge however late the arbiter resolved
xsp bd bothb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xsn bd bothb sn vss sg13_lv_nmos w=0.3u l=0.13u $ switch
xss sn vbl vss vss sg13_lv_nmos w=0.3u l=0.15u $ sets the step length
xsi bd bdb vdd vss pfd_epd_inv $ minimum
xsg both bdb step vdd vss pfd_epd_nor2 $ minimum
xsrc step eb srcb vdd vss pfd_epd_nand2 $ minimum
xsnk step e snkb vdd vss pfd_epd_nand2 $ minimum
xsnki snkb snk vdd vss pfd_epd_inv $ minimum

* arming window
* armed when both y fall before the delayed first fall closes the window
xany yu yd any vdd vss pfd_epd_nand2 wn=0.3u wp=0.3u $ minimum
xwp wr any vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xwn1 wr any wn vss sg13_lv_nmos w=0.3u l=0.13u $ switch
xwn2 wn vbl vss vss sg13_lv_nmos w=0.8u l=0.15u $ sets the window
xw1 wr wrb vdd vss pfd_epd_inv $ squares the window edge
xw2 wrb w vdd vss pfd_epd_inv $ as xw1
xas both w armsetb vdd vss pfd_epd_nand2 wn=0.6u wp=0.4u $ sets the latch inside the window
xa armsetb armedb armed vdd vss pfd_epd_nand2 wn=0.4u wp=0.6u $ as xas
xab armed en armedb vdd vss pfd_epd_nand2 wn=0.6u wp=0.4u $ as xas

* integrator
* the pump switches sit at the rails so that no switch node shares charge
* with vint. The series nmos stops the source where the varactor stops acting.
xic vint vss cap_cmim w=16u l=16u $ about 400 fF, sets the step with the pulse
xhn vint armedb vmid vss sg13_lv_nmos w=0.3u l=0.13u $ hold
xhp vint armed vmid vdd sg13_lv_pmos w=0.3u l=0.13u $ hold
xes1 e1 srcb vdd vdd sg13_lv_pmos w=1u l=0.13u $ switch at the rail, no charge into vint
xes2 e2 armedb e1 vdd sg13_lv_pmos w=1u l=0.13u $ as xes1
xes3 e3 vbp e2 vdd sg13_lv_pmos w=1.2u l=1u $ 6 uA, matches the sink step
xes4 e3 vdd vint vss sg13_lv_nmos w=2u l=0.13u $ wide, so it limits only near its cut-off
xek1 vint vbn k1 vss sg13_lv_nmos w=1.7u l=1u $ 8.5 uA, the step near mid
xek2 k1 armed k2 vss sg13_lv_nmos w=0.6u l=0.13u $ switch at the rail, no charge into vint
xek3 k2 snk vss vss sg13_lv_nmos w=0.6u l=0.13u $ as xek2
.ends
