* out_driver: tapered chain, four stages
.subckt out_driver q ckout vdd vss
* first stage light, q is the latch node
xp1 o1 q vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn1 o1 q vss vss sg13_lv_nmos w=0.4u l=0.13u
xp2 o2 o1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xn2 o2 o1 vss vss sg13_lv_nmos w=1.1u l=0.13u
xp3 o3 o2 vdd vdd sg13_lv_pmos w=7u l=0.13u
xn3 o3 o2 vss vss sg13_lv_nmos w=3.3u l=0.13u
* last stage for 50 fF and the next stage's inverter
xp4 ckout o3 vdd vdd sg13_lv_pmos w=20u l=0.13u
xn4 ckout o3 vss vss sg13_lv_nmos w=9u l=0.13u
.ends
