* delay_line: one starved stage, self-stopping at the end threshold
.subckt delay_line launch1 launch2 vctrl vbn done vdd vss

* precharge while either launch is low, one device for each pass
xpre1 ramp launch1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ ramp restored within one gate
xpre2 ramp launch2 vdd vdd sg13_lv_pmos w=3u l=0.13u $ as xpre1

* evaluate while the ramp is above the end threshold
xrun ramp run tail vss sg13_lv_nmos w=3u l=0.13u $ twice the starved device, small drop
xctl tail vctrl vss vss sg13_lv_nmos w=2u l=0.13u $ sets the delay; the shortest pass must outlast the flag logic; copied in the charge pump
xfloor tail vbn vss vss sg13_lv_nmos w=0.5u l=1u $ 2.5 uA floor bounds the long end, copied in the charge pump

* end detector
* run stops the ramp one gate after done rises, whether or not another pass follows,
* so every precharge starts from the same level
xdp done ramp vdd vdd sg13_lv_pmos w=4u l=0.13u $ threshold near mid-rail; its gate is most of the timing capacitance
xdn done ramp vss vss sg13_lv_nmos w=3u l=0.13u $ done drives both launch gates, the fb twin and one inverter
xsp run done vdd vdd sg13_lv_pmos w=2u l=0.13u $ eval switch on as the precharge ends
xsn run done vss vss sg13_lv_nmos w=1u l=0.13u $ eval switch off at the end threshold
.ends
