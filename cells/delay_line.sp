.subckt delay_line launch vctrl vbn done vdd vss

* run latch, set while launch is low and cleared once x has fallen
* evaluation starts as run sets, so only the falling edge of launch is timed
xrs run launch vdd vdd sg13_lv_pmos w=2u l=0.13u $ sets run inside the shortest launch pulse
xrc run xl vss vss sg13_lv_nmos w=3u l=0.13u $ clears run early, done is short
xri runb run vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ keeper
xrj runb run vss vss sg13_lv_nmos w=0.2u l=0.13u $ keeper
xrk run runb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper, well below xrc
xrl run runb vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak keeper, xrs must win at once

* the clear follows x, not done, so a launch that comes while done is still high sets run
xlp xl x vdd vdd sg13_lv_pmos w=1u l=0.13u $ threshold near the detector one
xln xl x vss vss sg13_lv_nmos w=0.6u l=0.13u $ releases the clear as soon as x recovers

* precharge while run is low
xpa x run vdd vdd sg13_lv_pmos w=3u l=0.13u $ x full before the pass-two launch

* starved evaluate
xna x run s vss sg13_lv_nmos w=2u l=0.13u $ small drop against the main device
xnm s vctrl vss vss sg13_lv_nmos w=2u l=0.5u $ sets the delay, replicated in the charge pump
xnf s vbn vss vss sg13_lv_nmos w=0.5u l=1u $ floor current about 2.5 uA, replicated in the charge pump

* detector, threshold above mid-rail so the slow x ramp ends early
xdp done x vdd vdd sg13_lv_pmos w=4u l=0.13u $ done drives two reset stacks
xdn done x vss vss sg13_lv_nmos w=1u l=0.13u $ ends done before qdb rises
.ends
