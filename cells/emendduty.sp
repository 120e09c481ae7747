* emendduty: top level
.subckt emendduty ckin en ibias ckout vdd vss

* en also stands in for the synchronised enable until the control logic exists
xpg ckin en en done q launch ref fb vdd vss pulse_gen
xdl launch vctrl vbn done vdd vss delay_line
xpd ref fb en vbn vbp up upb dn dnb early vdd vss pfd_epd
xcp up upb dn dnb en ibias vbn vbp vctrl vdd vss charge_pump
xod q ckout vdd vss out_driver

* estimated wire loads, about 0.1 fF/um
cwq q vss 3f
cwl launch vss 2f
cwd done vss 3f
cwr ref vss 2f
cwf fb vss 2f
cwu up vss 2f
cwn dn vss 2f
cwv vctrl vss 3f
.ends
