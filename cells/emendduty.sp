* emendduty: top level
.subckt emendduty ckin en ibias ckout vdd vss

xpg ckin en done launch1 launch2 q ref fb vdd vss pulse_gen
xdl launch1 launch2 vctrl vbn done vdd vss delay_line
xpd ref fb en vbn vbp up upb dn dnb early vdd vss pfd_epd
xcp up upb dn dnb en ibias vbn vbp vctrl vdd vss charge_pump
xod q ckout vdd vss out_driver

* estimated wire loads, about 0.1 fF/um
cwq q vss 3f
cwd done vss 2f
cwl1 launch1 vss 2f
cwl2 launch2 vss 2f
cwr ref vss 2f
cwf fb vss 2f
cwu up vss 2f
cwn dn vss 2f
cwv vctrl vss 3f
.ends
