.subckt charge_pump up upb dn dnb en ibias vbn vbp vctrl vdd vss

* enable
xeninvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static, minimum
xeninvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ static, minimum

* bias
xbiasdio ibias ibias vss vss sg13_lv_nmos w=4u l=1u $ 20 uA reference, 8x the line floor device
xbiastie ibias vbn vss rsil w=1u l=1u $ strap, a port cannot alias another
xbiasmir vbp vbn biassrc vss sg13_lv_nmos w=4u l=1u $ 1:1 copy of the reference
xbiassw biassrc en vss vss sg13_lv_nmos w=3u l=0.13u $ a few mV at 25 uA
xbiasdiop vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u $ 20 uA diode for the detector
xbiaspark vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds vbp off, no speed need

* replica of the starved branch
xrepctl rep vctrl vss vss sg13_lv_nmos w=2u l=0.5u $ same as the line starved device
xrepfloor rep vbn vss vss sg13_lv_nmos w=0.5u l=1u $ same as the line floor device

* rep clamp
* rep is held above about vctrl - 0.6 V, so the up devices stay near
* saturation at the top of the range and the current is capped there
xclamp clampsrc vctrl rep vss sg13_lv_nmos w=8u l=0.13u $ wide for a small overdrive at 300 uA
xclampsw clampsrc enb vdd vdd sg13_lv_pmos w=4u l=0.13u $ off when idle, vctrl sits at vdd then

* pmos mirror
xpdio1 rep rep pdiosrc vdd sg13_lv_pmos w=4u l=0.5u $ unit, keeps vds margin at vdd - 0.25 V
xpdio2 rep rep pdiosrc vdd sg13_lv_pmos w=4u l=0.5u $ unit
xpdiosw pdiosrc enb vdd vdd sg13_lv_pmos w=4.8u l=0.13u $ 2/5 of the up switch
xpcopy ndio rep pcopysrc vdd sg13_lv_pmos w=4u l=0.5u $ unit, half the replica current
xpcopysw pcopysrc enb vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ 1/5 of the up switch

* nmos mirror
* the diode is narrower than half the starved device, so ndio sits at or
* just above vctrl and xpcopy sees about the vds of the up devices
xndio ndio ndio ndiosrc vss sg13_lv_nmos w=0.4u l=0.5u $ sets ndio at or above vctrl
xndiofloor ndio vbn ndiosrc vss sg13_lv_nmos w=0.25u l=1u $ half the line floor device
xndiosw ndiosrc en vss vss sg13_lv_nmos w=1.2u l=0.13u $ 1/5 of the dn switch
xndiopark ndio enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ off state only

* gate decoupling
* the source steps of the switched devices kick rep and ndio through cgs
xrepcap vdd rep vdd vdd sg13_lv_pmos w=10u l=10u $ about 1 pF
xndiocap vss ndio vss vss sg13_lv_nmos w=10u l=10u $ about 1 pF

* up
xupsw upsrc upb vdd vdd sg13_lv_pmos w=12u l=0.13u $ fast recharge of upsrc
xup1 vctrl rep upsrc vdd sg13_lv_pmos w=4u l=0.5u $ unit
xup2 vctrl rep upsrc vdd sg13_lv_pmos w=4u l=0.5u $ unit
xup3 vctrl rep upsrc vdd sg13_lv_pmos w=4u l=0.5u $ unit
xup4 vctrl rep upsrc vdd sg13_lv_pmos w=4u l=0.5u $ unit
xup5 vctrl rep upsrc vdd sg13_lv_pmos w=4u l=0.5u $ unit

* up kill
* when upb rises, upsrc is pulled down to about vctrl + vth so the up
* devices stop at once instead of draining upsrc into vctrl for a whole
* cycle, and the kill level never falls below vctrl. the kill devices
* share the switch gates, so up and dnb are left unused to avoid any
* skew between a signal and its complement.
xfol vdd vctrl follow vss sg13_lv_nmos w=0.5u l=0.5u $ follower, vctrl - vth
xfolsink follow vbn biassrc vss sg13_lv_nmos w=0.5u l=1u $ 2.5 uA
xupkilllim upkill follow upsrc vdd sg13_lv_pmos w=6u l=0.13u $ stops near vctrl + vth, sized against xupsw
xupkill upkill upb vss vss sg13_lv_nmos w=3u l=0.13u $ same gate as the switch

* dn
xdnsw dnsrc dn vss vss sg13_lv_nmos w=6u l=0.13u $ fast discharge of dnsrc
xdn1 vctrl ndio dnsrc vss sg13_lv_nmos w=0.4u l=0.5u $ as xndio
xdn2 vctrl ndio dnsrc vss sg13_lv_nmos w=0.4u l=0.5u $ as xndio
xdn3 vctrl ndio dnsrc vss sg13_lv_nmos w=0.4u l=0.5u $ as xndio
xdn4 vctrl ndio dnsrc vss sg13_lv_nmos w=0.4u l=0.5u $ as xndio
xdn5 vctrl ndio dnsrc vss sg13_lv_nmos w=0.4u l=0.5u $ as xndio
xdnfloor1 vctrl vbn dnsrc vss sg13_lv_nmos w=0.25u l=1u $ as xndiofloor
xdnfloor2 vctrl vbn dnsrc vss sg13_lv_nmos w=0.25u l=1u $ as xndiofloor
xdnfloor3 vctrl vbn dnsrc vss sg13_lv_nmos w=0.25u l=1u $ as xndiofloor
xdnfloor4 vctrl vbn dnsrc vss sg13_lv_nmos w=0.25u l=1u $ as xndiofloor
xdnfloor5 vctrl vbn dnsrc vss sg13_lv_nmos w=0.25u l=1u $ as xndiofloor

* dn kill
* dnsrc is lifted to about vdd - vth when dn falls, the sink devices
* cannot conduct backwards because ndio is close to vctrl
xdnkill dnkill dn vdd vdd sg13_lv_pmos w=2u l=0.13u $ same gate as the switch, sized against xdnsw
xdnkilllim dnkill en dnsrc vss sg13_lv_nmos w=2u l=0.13u $ stops near vdd - vth

* park and loop capacitor
xpark vctrl en vdd vdd sg13_lv_pmos w=2u l=0.13u $ a few ns to vdd on 1 pF
xcap vctrl vss cap_cmim w=26e-6 l=26e-6 $ about 1 pF

.ends charge_pump
