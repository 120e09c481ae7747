* pulse_gen: set pulse, pass requests, run latch, output latch and detector replicas

.subckt pulse_gen_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt pulse_gen_nand2 a b y vdd vss wn=1u wp=1u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

* input a sits next to the output
.subckt pulse_gen_nand3 a b c y vdd vss wn=1.5u wp=1u
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt pulse_gen_nor2 a b y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u
.ends

.subckt pulse_gen ckin en done launch1 launch2 q ref fb vdd vss

* receiver
* en reaches the receiver only while ckin is low, so enabling during a high
* ckin makes no edge of its own; it is cleared at once when en falls
xen en enb vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xens ckin enb enset vdd vss pulse_gen_nor2 wn=0.3u wp=1u
xenl1 enb enlb enl vdd vss pulse_gen_nor2 wn=0.3u wp=1u
xenl2 enset enl enlb vdd vss pulse_gen_nor2 wn=0.3u wp=1u
xrc ckin enl ckr vdd vss pulse_gen_nand2 wn=1u wp=1u
xrb ckr ck vdd vss pulse_gen_inv wn=1u wp=2u

* set pulses, three inverters wide; the ref twin is blanked until the first fb
xd1 ck ckd1 vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xd2 ckd1 ckd2 vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xd3 ckd2 ckdb vdd vss pulse_gen_inv wn=0.5u wp=1u
xset ck ckdb en setb vdd vss pulse_gen_nand3 wn=1.5u wp=1u
xrset ck ckdb refok rsetb vdd vss pulse_gen_nand3 wn=1.5u wp=1u

* pass-one request, held until pass one runs
xqs req setb vdd vdd sg13_lv_pmos w=1u l=0.13u $ set
xqc req clr vss vss sg13_lv_nmos w=1.5u l=0.13u $ cleared a few stages into pass one
xqe req enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xqi req reqb vdd vss pulse_gen_inv wn=0.5u wp=1u
xqkp req reqb vdd vdd sg13_lv_pmos w=0.2u l=0.5u $ keeper
xqkn req reqb vss vss sg13_lv_nmos w=0.2u l=0.5u $ keeper
xclr d2 d5 clr vdd vss pulse_gen_nor2 wn=0.5u wp=1.5u

* pass flag: q delayed past the precharge, so a launch sees the flag of the pass that has run
xh1 qb hold vdd vss pulse_gen_inv wn=2u wp=4u
xh2 hold d2 vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xh3 d2 d3 vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xh4 d3 d4 vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xh5 d4 d5 vdd vss pulse_gen_inv wn=0.3u wp=0.6u

* launches: pass one on a request once pass two has ended, pass two as pass one ends;
* done ends each launch as soon as the ramp is restored
xgo1 reqb hold go1 vdd vss pulse_gen_nor2 wn=1u wp=2u
xl1 done go1 launch1 vdd vss pulse_gen_nand2 wn=2.5u wp=2u
xl2 done q hold launch2 vdd vss pulse_gen_nand3 wn=3u wp=2u
xl2i launch2 l2 vdd vss pulse_gen_inv wn=1.5u wp=3u

* output latch, set by the pass-one launch and cleared by the pass-two launch
xqs1 q launch1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ q rise, one stage after launch1
xqr1 q l2 vss vss sg13_lv_nmos w=2u l=0.13u $ q fall, two stages after launch2
xqe1 q enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ static
xqb q qb vdd vss pulse_gen_inv wn=1u wp=2u
xqkp1 q qb vdd vdd sg13_lv_pmos w=0.2u l=0.5u $ keeper, well below xqs1 and xqr1
xqkn1 q qb vss vss sg13_lv_nmos w=0.2u l=0.5u $ keeper

* fb: end of pass two, through a twin of the pass-two launch gate
xfb done qb fbok fbb vdd vss pulse_gen_nand3 wn=3u wp=2u
xfbs fbokb l2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ armed by the first pass-two launch
xfbr fbokb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static
xfbi fbokb fbok vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xfbkp fbokb fbok vdd vdd sg13_lv_pmos w=0.2u l=0.5u $ keeper
xfbkn fbokb fbok vss vss sg13_lv_nmos w=0.2u l=0.5u $ keeper

* ref: replica of the set path up to the pass-one launch, cleared by its own delayed launch
xrqs rreq rsetb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xqs
xrqc rreq rclr vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xqc
xrqe rreq enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xqe
xrqi rreq rreqb vdd vss pulse_gen_inv wn=0.5u wp=1u
xrqkp rreq rreqb vdd vdd sg13_lv_pmos w=0.2u l=0.5u $ as xqkp
xrqkn rreq rreqb vss vss sg13_lv_nmos w=0.2u l=0.5u $ as xqkn
xrgo1 rreqb vss rgo1 vdd vss pulse_gen_nor2 wn=1u wp=2u
xrl1 vdd rgo1 refb vdd vss pulse_gen_nand2 wn=2.5u wp=2u
xrc1 refb rc1 vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xrc2 rc1 rc2 vdd vss pulse_gen_inv wn=0.3u wp=0.6u
xrc3 rc2 rclr vdd vss pulse_gen_inv wn=0.5u wp=1u
xrefok fbb refokn refok vdd vss pulse_gen_nand2 wn=0.3u wp=0.3u
xrefokn refok en refokn vdd vss pulse_gen_nand2 wn=0.3u wp=0.3u

* replica loads, so each launch and its replica switch alike
xlr1 vdd refb vdd vdd sg13_lv_pmos w=3u l=0.13u $ as xpre1 in the line
xlr2 dr2 refb vdd vdd sg13_lv_pmos w=3u l=0.13u $ as xqs1
xlf1 vdd fbb vdd vdd sg13_lv_pmos w=3u l=0.13u $ as xpre2 in the line
xlf3 df3 fb vss vss sg13_lv_nmos w=2u l=0.13u $ as xqr1

* tails into the detector
xrt1 refb ref vdd vss pulse_gen_inv wn=1.5u wp=3u
xft1 fbb fb vdd vss pulse_gen_inv wn=1.5u wp=3u
.ends
