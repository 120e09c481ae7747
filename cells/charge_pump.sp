.subckt charge_pump up upb dn dnb en ibias vbn vbp vctrl vdd vss

* enable
xenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static
xenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u $ static

* bias
xbias ibias vbn vss vss sg13_lv_nmos w=4u l=1u $ 20 uA reference, eight times the line's floor device
xbiastie ibias vdd vbn vss sg13_lv_nmos w=1u l=0.13u $ ties the diode gate to its drain, since one net cannot carry two port names
xbpcopy vbp vbn bpsource vss sg13_lv_nmos w=4u l=1u $ 1:1 copy for the detector bias
xbpswitch bpsource en vss vss sg13_lv_nmos w=2u l=0.13u $ a few mV at 20 uA
xbpdiode vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u $ 20 uA diode, vbp for the detector
xbppark vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds vbp off with en low

* replica of the evaluate stack
* half the line's starved and floor devices, so it carries half the line current
xrepswitch pbias en reptail vss sg13_lv_nmos w=2u l=0.13u $ stands for the evaluate switch
xrepctl reptail vctrl vss vss sg13_lv_nmos w=1u l=0.13u $ half of the line's starved device
xrepfloor reptail vbn vss vss sg13_lv_nmos w=0.25u l=1u $ half of the line's floor device

* pmos mirror
xpd1 pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.16u $ unit, wide for a small overdrive at the short end
xpd2 pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.16u $ unit
xpcswitch pcsource enb vdd vdd sg13_lv_pmos w=4u l=0.13u $ half the up switch, so the copy sees the same drop
xpc nbias pbias pcsource vdd sg13_lv_pmos w=8u l=0.16u $ unit, half the replica current into the nmos diode

* nmos mirror
xndswitch ndsource en vss vss sg13_lv_nmos w=2u l=0.13u $ a third of the dn switch
xnd nbias nbias ndsource vss sg13_lv_nmos w=0.25u l=0.3u $ unit; nbias carries no decoupling

* up kill level
xpkd pkill pkill vdd vdd sg13_lv_pmos w=0.6u l=0.16u $ diode a threshold below vdd
xnk pkill nbias ndsource vss sg13_lv_nmos w=0.15u l=0.72u $ small tracking current

* follower
xfollow vdd vctrl follow vss sg13_lv_nmos w=2u l=0.13u $ a threshold below vctrl, the floor of the up kill
xfollowbias follow vbn followsource vss sg13_lv_nmos w=0.5u l=1u $ 2.5 uA
xfollowswitch followsource en vss vss sg13_lv_nmos w=0.5u l=0.13u $ off with en low

* up
* three units against two in the diode, so up is 0.75 of the line current
xupswitch1 upsource upb vdd vdd sg13_lv_pmos w=6u l=0.13u $ fast recharge of upsource
xupswitch2 upsource upb vdd vdd sg13_lv_pmos w=6u l=0.13u $ as xupswitch1
xup1 vctrl pbias upsource vdd sg13_lv_pmos w=8u l=0.16u $ unit
xup2 vctrl pbias upsource vdd sg13_lv_pmos w=8u l=0.16u $ unit
xup3 vctrl pbias upsource vdd sg13_lv_pmos w=8u l=0.16u $ unit

* up kill
* upsource is pulled down for two gates after up falls, toward a level near vctrl,
* so the up devices stop at once and never conduct backwards
xupkillswitch upsource up upkill1 vdd sg13_lv_pmos w=8u l=0.13u $ same gate as the switch, on as the switch turns off
xupguard upkill1 follow upkill2 vdd sg13_lv_pmos w=8u l=0.13u $ stops the pull near vctrl, gate a threshold below it
xupkill upkill2 pkill upkill3 vdd sg13_lv_pmos w=8u l=0.16u $ second limit, from the pkill level
xupkillwindow upkill3 updelay vss vss sg13_lv_nmos w=4u l=0.13u $ kill window, closed two gates after up falls
xdelay1p updelayb up vdd vdd sg13_lv_pmos w=0.6u l=0.3u $ window length only
xdelay1n updelayb up vss vss sg13_lv_nmos w=0.3u l=0.3u $ window length only
xdelay2p updelay updelayb vdd vdd sg13_lv_pmos w=0.6u l=0.3u $ window length only
xdelay2n updelay updelayb vss vss sg13_lv_nmos w=0.3u l=0.3u $ window length only

* dn
* three units against one in the diode fed with a quarter of the line current, so dn is 0.75 of it
xdnswitch dnsource dn vss vss sg13_lv_nmos w=6u l=0.13u $ fast discharge of dnsource
xdn1 vctrl nbias dnsource vss sg13_lv_nmos w=0.25u l=0.3u $ unit, as xnd
xdn2 vctrl nbias dnsource vss sg13_lv_nmos w=0.25u l=0.3u $ unit
xdn3 vctrl nbias dnsource vss sg13_lv_nmos w=0.25u l=0.3u $ unit

* dn kill
* dnsource is lifted to a threshold below vctrl when dn falls, never above it
xdnkillswitch dnsource dnb dnkill vss sg13_lv_nmos w=4u l=0.13u $ same timing as the switch
xdnlimit vdd vctrl dnkill vss sg13_lv_nmos w=4u l=1u $ follower from vctrl, the kill level

* kick compensation
xupdum upb pbias upb vdd sg13_lv_pmos w=3u l=0.16u $ gate capacitance from upb, cancels the kick of the up switches on pbias

* park and loop capacitor
xpark vctrl en vdd vdd sg13_lv_pmos w=2u l=0.13u $ a few ns to vdd on 1 pF
xcap vctrl vss cap_cmim w=26u l=26u $ about 1 pF
.ends
