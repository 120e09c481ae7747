* out_driver: tapered chain, four stages, about 2.5 per stage
.subckt out_driver q ckout vdd vss
xp1 o1 q vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ light on q, the latch node
xn1 o1 q vss vss sg13_lv_nmos w=0.4u l=0.13u $ p/n ratio for equal rise and fall
xp2 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 o2 o1 vss vss sg13_lv_nmos w=0.9u l=0.13u
xp3 o3 o2 vdd vdd sg13_lv_pmos w=5u l=0.13u
xn3 o3 o2 vss vss sg13_lv_nmos w=2.2u l=0.13u
xp4 ckout o3 vdd vdd sg13_lv_pmos w=12u l=0.13u $ 50 fF and the next inverter, fanout about 3
xn4 ckout o3 vss vss sg13_lv_nmos w=5.4u l=0.13u
.ends
