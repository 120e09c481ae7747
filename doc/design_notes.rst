Design notes
============

These notes keep the timing of the shortest half, the loop figures at the typical corner and each design failure met while the circuit was built, with its cause and its fix. Every figure is from the schematic, simulated with ngspice 45 through ``signoff sim`` at the corner named, unless a note says otherwise.

Pass sequence
-------------

The line is one starved stage whose timing node ``ramp`` is precharged by either of two PMOS devices, one for each pass, and discharged by the starved NMOS while ``ramp`` is above the threshold of the ``done`` inverter. An inverter on ``done`` drives the evaluate switch, so the discharge stops one gate after ``done`` rises, whether or not another pass follows, and every precharge starts from the same level.

``launch1`` and ``launch2`` are NAND gates on ``done``, so each returns high as soon as the ramp is restored and ``done`` falls. ``launch1`` fires on a held request once pass two has ended, ``launch2`` as pass one ends. The output latch ``q`` is set by ``launch1`` and cleared by ``launch2``. The pass flag ``hold`` is ``q`` two gates later, which is after the precharge has ended, so a launch gate always sees the flag of the pass that has just run. ``fb`` comes from a twin of the ``launch2`` gate, fed by the same ``done``, and ``ref`` from a twin of the request and ``launch1`` path, fed by the set pulse of the next input edge. A request that arrives while the line is busy is held, and pass one starts when pass two has ended, so no pass is lost or aborted and the line can be shortened from any length.

The receiver sees ``en`` through a latch that is set only while ``ckin`` is low and is cleared as soon as ``en`` falls. An enable that comes while ``ckin`` is high therefore makes no edge of its own, and the first pass starts at the next rise of ``ckin``. The first ``ref`` after enable is blanked until the first ``fb``, so each ``fb`` meets the ``ref`` of the following input edge.

The high half runs from the set of ``q`` by ``launch1`` to its clear by ``launch2``, and the low half from that clear to the next set. Both contain one precharge, one ramp and one launch gate from ``done``, through the same devices.

Shortest half
-------------

Each term is one event to the next at ``vctrl`` = vdd, from the half-path testbench ``benches/halves.sp`` (``pulse_gen``, ``delay_line`` and ``out_driver`` in open loop at 1.6 GHz, 25% input). Figures in ps. A rerun through ``signoff sim`` at typ and slow_hot with the enable latch in ``pulse_gen`` gave the same figures within 1 ps.

.. list-table::
   :header-rows: 1

   * - Term
     - typ
     - slow_hot
   * - ``launch1`` to ``q`` rise
     - 39
     - 62
   * - precharge, ``launch1`` to ``done`` fall
     - 77
     - 122
   * - ``done`` fall to ``launch1`` rise
     - 45
     - 70
   * - ramp, ``launch1`` rise to ``done`` rise
     - 62
     - 98
   * - ``done`` rise to ``launch2`` fall
     - 47
     - 73
   * - ``launch2`` to ``q`` fall
     - 54
     - 88
   * - high half of ``q``
     - 246
     - 389
   * - high half of ``ckout``
     - 233
     - 365

The high half at slow_hot is 389 ps against the 250 ps goal and the 312 ps half period at 1.6 GHz, so the loop cannot lock at 1.6 GHz at slow and slow_hot with these cells. Five of the six terms are logic gates of 45 to 75 ps at slow_hot, which is about twice the fanout-of-one figure of 42 ps.

Four designs were tried for the short end. Each figure is the high half at ``vctrl`` = vdd from ``benches/halves.sp`` at typ unless stated.

1. The committed line, one timing node precharged by either of two launch gates on ``done``: 246 ps at typ and 389 ps at slow_hot. Each pass runs through six transitions (launch, precharge, ``done`` fall, launch release, ramp, ``done`` rise) at a fanout of 2 to 3.
2. The same node with NAND2 launch gates armed by the delayed flag, and a larger ``done`` inverter and precharge devices: 248 to 253 ps. The larger inverter loads the node as much as it speeds ``done``.
3. One node as a dynamic inverter on a single launch node with a latched pass flag: 244 ps from launch to launch, for the same reason, with the launch node carrying the precharge, the evaluate switch, the set device and the flag latch.
4. Two timing nodes used in turn on one starved device, each restored during the other pass, with a stop switch that opens a node one gate after its end: the high half of ``ckout`` is 161 ps at typ, 245 ps at slow, 246 ps at slow_hot and 112 ps at fast, and the 1.6 GHz lock points fall at 0.64 V (typ), 0.80 V (slow), 0.75 V (slow_hot) and 0.59 V (fast). This meets the speed goals, but the loop built on it did not meet ``duty_typ`` in the time available: with equal ``ref`` and ``fb`` tails it locked at 46.9% at typ and 1.6 GHz, because the passes settle 26 to 33 ps short of the period. At 0.4 GHz a pass one that started while pass two still ran absorbed the set of pass two, so one ``fb`` was lost, the detector's pairing flipped and the loop parked at the short end (7.1%). Gating pass one on the end of pass two fixes the lost pass, but with it and a ``ref`` tail two inverters longer the loop did not lock at 1.6 GHz (32%). The two nodes also start from different tail voltages after an idle gap, so an open-loop pass one is shorter than pass two by up to 550 ps at 0.5 V and 0.4 GHz (a direct ngspice run of the half-path deck with the typ models, not through ``signoff sim``). This design is not committed, and the 1.6 GHz rows at slow and slow_hot stay in ``signoff/pending``.

Typical transistors at 1.08 V
-----------------------------

With typical transistors at 1.08 V the high half of ``q`` at ``vctrl`` = vdd is 313 ps at -20 C, against the 312.5 ps half period at 1.6 GHz. The 1.6 GHz lock point would sit at ``vctrl`` near vdd, where the pass barely moves with ``vctrl`` (129 ps/V at vdd against 7600 ps/V at the 0.4 GHz lock point, ``benches/line.sp`` run directly in ngspice) and the up source is left almost no drain voltage, so the loop slips cycles. Its terms at tt, 1.08 V, -20 C are 96 ps of precharge, 55 ps of release, 79 ps of ramp, 60 ps of relaunch and 71 ps of clear, against 48 ps of set. Every term grows by about a quarter from 1.2 V.

Seven changes of the short end were tried for this case on copies of the cells. Each figure is the high half of ``q`` at ``vctrl`` = vdd, 1.6 GHz and 25% input, from direct ngspice runs of the half-path testbench (``benches/halves.sp``, or a copy with the changed ports), with typical models on the schematic:

.. list-table::
   :header-rows: 1

   * - Change
     - tt, 1.08 V, -20 C (ps)
     - typ (ps)
   * - committed line
     - 313.2
     - 246.4
   * - starved device 4 um and evaluate switch 5 um
     - 306.7
     - 241.6
   * - starved device 6 um and evaluate switch 8 um
     - 317.1
     - 250.3
   * - starved device 4 um and evaluate switch 5 um, with the end detector pmos at 6 um for a higher threshold
     - 306.5
     - 241.3
   * - end detector 2.5 um and 2 um
     - 323.1
     - 255.9
   * - ``launch1`` also ended by the rise of ``q``
     - 323.8
     - 255.4
   * - line restored from ``done`` itself through a NAND with a launch held by ``q``, and ``q`` cleared from ``done`` (best of four sizings)
     - 361.0
     - 291.2
   * - ``q`` cleared from ``done`` through a stack with the delayed flag ``d3``
     - 525.8
     - 278.1

A larger starved device or detector adds as much capacitance to the ramp as it adds current. A line of one timing node must restore its ramp between the two passes, which puts three gate transitions in series with each half. The self-restored line kept them in series and added its launch gate ahead of them (450 ps at slow_hot). Clearing ``q`` straight from ``done`` needs a flag that rises only after the first restore, and ``d3`` comes too late at the short end. With it the 40-cycle loop at typ and 1.6 GHz (``benches/shortloop.sp``, run directly in ngspice) settled at 41.7% against 47.2% for the committed cells. Hiding the restore needs launches taken from the edges of ``q`` with the restore finished before the next launch, or the two-node line of the list above. Neither is built, so the 1.6 GHz rows with typical transistors at 1.08 V and the rail-sag rows stay in ``signoff/pending``.

The loop and rail-sag figures of this case are in the README (Results) and ``signoff/pending``.

Loop figures
------------

The whole loop (``benches/loop.sp``, 290 input cycles) in the CI run of commit 4cbdf67, on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner and frequency
     - duty at 25% and 75% input (%)
     - lock (cycles)
     - edge delay difference (ps)
     - overshoot (%)
   * - typ, 0.4 GHz
     - 48.66 to 48.76
     - 21
     - 0.16
     - not measured (1e6)
   * - typ, 1.6 GHz
     - 49.88 to 49.95
     - 30
     - 4.7
     - 5.6
   * - fast, 0.4 GHz
     - 50.43 to 50.45
     - 9
     - 0.24
     - 8.4
   * - fast, 1.6 GHz
     - 50.46 to 50.48
     - 21
     - 0.43
     - 4.3
   * - slow, 0.4 GHz
     - 49.31 to 49.47
     - 19
     - 6.4
     - 58.5
   * - slow, 1.6 GHz
     - 49.75 at 25%, none at 75% (1e6)
     - 166, over the limit
     - not measured
     - not measured (1e6)
   * - slow_hot, 0.4 GHz
     - 47.92 to 47.94
     - no lock (1e6)
     - 0.35
     - not measured (1e6)
   * - slow_hot, 1.6 GHz
     - 30.8 at 25%, none at 75% (1e6)
     - no lock (1e6)
     - not measured
     - not measured (1e6)

Power at typ and 1.6 GHz is 2.88 mW. With the arbiter inputs of the EPD exchanged (the planted fault) the typ runs give 48.69 to 48.72% at 0.4 GHz and 47.86 to 47.87% at 1.6 GHz, so the EPD moves the 1.6 GHz duty by about 2 points. At 0.4 GHz and typ the EPD integrator stays at its mid-range level for the whole run (hand run with the integrator saved), so the fault barely moves the duty there.

The loop gain was read from the response to the 5% period step in earlier runs of the same loop with a previous draft of the detector: k is 0.15 to 0.3 at 1.6 GHz and about 1.4 at 0.4 GHz, where the phase error went -107 ps, +60 ps, +37 ps against a locked +17 ps. The line current is in weak inversion at the 0.4 GHz lock point and the pump current tracks it one to one, so k there is above the 0.5 limit.

Loop gain
---------

The loop gain per cycle is k = 2 Kdl Icp / C, with Kdl from ``benches/line.sp`` (pass one against ``vctrl`` from idle, one 0.2 GHz cycle a step) and Icp and C from ``benches/pump.sp``. With the committed line and pump this gives 0.10 at the 1.6 GHz lock point and 0.28 at the 0.4 GHz lock point at typ, 0.19 and 0.42 at fast, and only 0.005 to 0.009 at ``vctrl`` = vdd, so the acquisition from the short end is slow. At slow and slow_hot there is no 1.6 GHz lock point. The k of about 1.4 at 0.4 GHz that earlier notes read from a step response is not reproduced by the formula or by the loop traces, which give about 0.2 to 0.3. These k figures were computed from ``line`` and ``pump`` runs through ``signoff sim`` on the committed line and pump at typ and fast; the line figures of this commit at every corner are in the table below.

``benches/line.sp`` on the cells of this commit (floor 2.5 uA), pass one from idle:

.. list-table::
   :header-rows: 1

   * - Corner
     - pass at 0.35 V (ps)
     - pass at vdd (ps)
     - 1.6 GHz lock: vctrl, Kdl
     - 0.4 GHz lock: vctrl, Kdl
   * - typ
     - 5199
     - 232
     - 0.782 V, 650 ps/V
     - 0.502 V, 12300 ps/V
   * - fast
     - 4404
     - 160
     - 0.672 V, 1259 ps/V
     - 0.468 V, 13700 ps/V
   * - slow
     - 7986
     - 360
     - none
     - 0.612 V, 12000 ps/V
   * - slow_hot
     - 5745
     - 363
     - none
     - 0.542 V, 10000 ps/V

The longest pass at fast is 4.4 ns, above the 1.5 ns that the 0.4 GHz lock needs.

A reworked pump, whose reference is a narrow copy of the starved device alone and whose current is 1.6 times that device's current, with the line's floor raised to 7.5 uA, gives k of 0.13 to 0.36 at every lock point by the same formula, and locked the loop at typ and 1.6 GHz at 49.50 to 49.58% in 15 cycles with 20.6% overshoot. At 0.4 GHz it gave 48.43 to 48.46% with a limit cycle of 44 ps and lock after 165 cycles, below the ``duty_typ`` limit, so it is not committed. Its up/dn mismatch at the slow 0.4 GHz lock point is 9.8%, and its current settles in 0.5 to 1.4 ns after enable or a step, against about 0.2 ns.

Charge pump
-----------

``benches/pump.sp`` through ``signoff sim`` on the committed pump (typ, slow and fast from hand runs on the cells of commit a448337, slow_hot from a hand run on this commit, whose pump is unchanged), up and dn currents with ``vctrl`` held by a source (uA), and their mismatch (%):

.. list-table::
   :header-rows: 1

   * - vctrl
     - typ
     - slow
     - fast
     - slow_hot
   * - 0.5 V
     - 11.5 / 11.6, -0.7
     - 2.50 / 2.56, -2.6
     - 20.2 / 20.3, -0.7
     - 6.96 / 7.00, -0.5
   * - 0.7 V
     - 55.9 / 55.5, 0.9
     - 24.5 / 25.3, -3.3
     - 85.5 / 84.6, 1.1
     - 37.3 / 36.9, 1.2
   * - 0.85 V
     - 109 / 107, 2.1
     - 60.0 / 61.9, -3.2
     - 161 / 157, 2.4
     - 72.1 / 70.1, 2.9
   * - 1.0 V
     - 151 / 149, 1.6
     - 70.6 / 93.0, -27
     - 233 / 225, 3.5
     - 70.3 / 89.3, -24

The idle current into ``vctrl`` with both switches off is at most 0.63 nA from 0.2 V to vdd, the supply current with ``en`` low is below 1 nA, and a 2.2 ns ``dn`` pulse from ``vctrl`` = vdd ends at 0.87 V at typ, 0.88 V at slow and 0.78 V at fast, above the 0.4 GHz lock points. The lock points of the line table (0.78 and 0.50 V at typ, 0.67 and 0.47 V at fast, 0.61 V at slow and 0.54 V at slow_hot, both 0.4 GHz) lie inside 0.5 to 0.85 V, where the mismatch is within 3.3% at every corner, read between the table's points. At slow_hot the idle current is 8.8 nA and the 2.2 ns ``dn`` pulse ends at 0.90 V. The mismatch at slow, slow_hot and 1.0 V comes from the up source running out of headroom 80 mV below vdd, above any lock point. The settling of the mirrors after enable is not measured by the bench.

Static phase at 0.4 GHz
-----------------------

At the 0.4 GHz lock points the loop settles with ``fb`` well ahead of ``ref``. The figures below are ``fb`` minus ``ref`` at the detector, averaged over the last cycles of direct ngspice runs of a copy of ``benches/loop.sp`` cut to 100 input cycles at 25% input, on the schematic, with the EPD held in a copy of ``pfd_epd``: -134 ps at typ, -63 ps at slow, -143 ps at slow_hot, -118 ps at fast and -162 ps with typical transistors at 1.08 V and 85 C, against -16 and -19 ps at 1.6 GHz (typ and fast). Only the slow offset lies inside the EPD's arming window: with the committed ``pfd_epd`` the EPD arms there and brings the phase to -10 ps, while at the other four it stays at its mid-range level.

The offset is charge that the switching of the up source moves in each cycle. A deck of ``pfd_epd`` and ``charge_pump`` alone, with ``vctrl`` held at 0.5 V by a source and ``ref`` and ``fb`` from sources at 0.4 GHz (typ, direct ngspice run, not committed), gives a net up charge of 1.77 fC a cycle with ``ref`` and ``fb`` together, which the 11.5 uA of ``dn`` cancels only with ``fb`` 140 ps early. Of it, about 0.4 fC is the up devices conducting between pulses, because the up kill leaves the up source node near 1.06 V, where the 24 um up devices still conduct in weak inversion, and the rest comes during and just after the pulse: the up switches follow ``upb``, whose edges from the detector's second inverter come 90 to 115 ps after those of ``up``, so the up current lasts longer than the ``dn`` current, and ``pbias`` dips by about 10 mV during the pulse, which raises the up current by a quarter at this current density. With ideal, simultaneous switch drives the pump alone still moves 0.63 to 0.99 fC of up charge a cycle at the four corners.

The static phase also hides a difference between the two passes at 0.4 GHz. Pass two is precharged by ``launch2``, a NAND3 whose slow falling edge leaves the ramp about 100 mV below the level of pass one (1.226 against 1.323 V at fast), and at the small ramp current of the 0.4 GHz lock point that makes pass two 116 ps shorter than pass one at fast and 47 ps shorter at typ. With the committed cells and a test current of 0.6 uA drawn from ``vctrl`` in the copy of the loop testbench, which brings the static phase to -19 ps at fast and -20 ps at typ, the duty is 51.70% at fast and 50.13% at typ. So a pump that lets the EPD act at 0.4 GHz raises the fast duty above 51.5% unless the passes are matched too.

Four changes were tried on copies of the cells, the first three with the EPD active in the same 100-cycle runs (duty at 25% input; the committed cells give 48.71% at typ, 50.38% at fast, 49.42% at slow, 47.92% at slow_hot and 48.10% at 1.08 V and 85 C):

.. list-table::
   :header-rows: 1

   * - Change
     - 0.4 GHz static phase (ps)
     - 0.4 GHz duty (%)
     - 1.6 GHz duty, typ and fast (%)
   * - up switches driven by a local inverter from ``up``
     - -82 typ, -70 fast, -23 slow, -99 slow_hot, -110 at 1.08 V and 85 C
     - 49.61, 51.31, 49.31, 48.66, 49.03
     - 49.66, 50.57
   * - the same, with the up kill level diode fed with three times its current and the kick dummy at 1.5 um on the local drive
     - +10, -7, +77, +27, -7 with the EPD active
     - 50.25, 51.81, 49.89, 49.87, 50.15
     - 50.18, 50.98
   * - the first change with a 4.5 um pull-down in ``launch2`` and its ``fb`` twin, for a fuller pass-two precharge
     - -83, -74, -21, -97, -112
     - 49.55, 52.60, 48.80, 48.48, 48.91
     - 48.71, 49.69
   * - the first change, the kill level diode at twice its current and the dummy at 1.5 um on the local drive, ``launch2`` released by ``done`` or the flag and never by ``q``, and a 0.3 um device from ``done`` to the ramp that sharpens the end of each pass (CI run of commit 4d4e13a, whole ``loop`` testbench, both input duties)
     - -2, -9, +49, +4, -19 with the EPD held, in the 100-cycle runs
     - 49.42 to 49.45, 49.63 to 49.64, 49.79 to 49.80, 49.24 to 49.30, 49.36 to 49.40
     - 48.95 to 48.96, 49.52 to 49.55

The first change leaves the EPD unarmed at four of the five lock points and the fast duty 0.19 points inside its limit, and the second breaks the fast limit for the reason above. The stronger ``launch2`` widened the pass difference at fast to 194 ps instead of closing it, because ``q``, which it clears, then ended it sooner, and with the second pump the fast run slipped cycles. A stronger pull-up in ``launch1`` and its ``ref`` twin (3 um) only moved every duty with the ``ref`` timing (49.17% at typ and 1.6 GHz) and left the pass difference at 111 ps.

The fourth change matched the passes (1100 and 1106 ps at fast, 1027 and 1028 ps at typ, in the 100-cycle runs) and met every duty row at every corner where the loop locks, the enable rows at slow_hot included (49.32 to 49.39%, lock in 17 to 18 cycles), with the ``duty_low_rail_04`` row at 49.36 to 49.40%. It failed in the period step of the loop testbench at 0.4 GHz: the overshoot at fast went from 8.4% to 487% (CI run of 4d4e13a), and to 61% at typ and 90.5% at slow. With the phase near zero, the 5% shorter period brings ``fb`` 123 ps after ``ref``, while pass two is still running, so pass one starts as soon as pass two ends, ``done`` falls about 80 ps after it rose, and ``fb``, which ``done`` ends, is a pulse of about 70 ps. The ``dn`` side's edge latch stops at 0.7 V on it, ``dn`` reaches 0.18 V, and ``up`` stays high for 2.4 ns (direct ngspice run of a copy of ``benches/loop.sp`` cut to 60, 20 and 30 cycles, fast). Before, the static phase of -118 ps kept ``fb`` within 8 ps of ``ref`` through the same step. Two or four inverters on the ``qb`` input of the ``fb`` gate did not widen ``fb``, because ``done`` ends it, and a hold on ``fbb`` reached only 0.78 V on ``fb`` and moved typ at 1.6 GHz to 48.00%. The fourth change also made the high half at ``vctrl`` = vdd 12 ps longer at typ (258 ps) and 16 ps longer at slow_hot (405 ps), because the end feedback is on during the precharge.

The short ``fb`` after the step comes from ``done``. At fast ``done`` rises over about 170 ps and reaches only 0.95 V, because ``run`` stops the ramp as soon as ``done`` starts to rise, and ``launch1``, whose request is already set, falls while ``done`` is still at 0.7 to 0.8 V and ends it. The three-high ``fb`` gate has not finished by then, so ``fbb`` reaches only 0.36 V and ``fb`` 0.69 V. Three more changes were tried on the cells of the fourth, all in direct ngspice runs of the 60, 20 and 30-cycle copy of ``benches/loop.sp``, with the overshoot read as the ``loop`` figure over the 12 cycles after the step:

.. list-table::
   :header-rows: 1

   * - Change
     - overshoot after the 0.4 GHz step (%)
   * - the fourth change as it stands (for comparison)
     - 486 fast (487 at fast and 61 at typ in the CI run of 4d4e13a); the committed cells give 7.7 at fast in the same runs
   * - the end feedback at 2 um, in series with two 2 um devices gated by ``launch1`` and ``launch2``, so that it is off while either pass precharges
     - 80.3 fast, 65.9 typ, 91.2 slow, 57.6 slow_hot, and 4.3 at fast and 1.6 GHz; 90.7 fast with an ``fb`` that also holds itself high for five gates; with that hold and the device ungated, 80.3 fast at 1 um, while at 2 um the precharge cannot lift the ramp and the high half stays at 142 ps
   * - the gated end feedback and a zero in the loop filter: a ``rhigh`` resistor of 2, 5 or 10 kOhm in series with the 1 pF capacitor, alone or with 100 or 200 fF of ``cap_cmim`` on ``vctrl``
     - 94.9 fast and 72.5 typ at 2 kOhm; 69.9 to 82.7 fast with the small capacitor; 5 and 10 kOhm alone, and 20 kOhm with 100 fF, make the loop alternate from cycle to cycle
   * - the gated end feedback and a second starved device of 2 or 4 um that the line switches on while pass one is requested and pass two still runs
     - 81.3 and 97.9 fast, 47.5 and 95.7 typ; held to pass two by a latch set as ``launch2`` ends and cleared by ``done``, 64.3 fast and 57.6 typ, but the locked duty falls to about 47.3% at fast, because at the lock point the request comes while ``done`` is still rising, over about 400 ps at fast, so the boost acts in every cycle

With the gated end feedback the detector catches every ``fb``: in the first cycle after the step ``up`` lasts 353 ps at fast, against 2.4 ns with the fourth change. The overshoot that remains comes from the loop, not the detector. With the phase near zero the 5% shorter period leaves ``fb`` about 125 ps late, and the line serves the passes in turn, so pass one starts only when pass two has ended and the next ``fb`` is late by the lateness carried plus what the line is too long. With p the lateness of ``fb`` and D a pass,

   p(n+1) = max(p(n), 0) + 2 D(n) - T,    2 D(n+1) = 2 D(n) - k p(n+1),

which, while ``fb`` is late, are two integrations in a row with nothing to damp them. To work off the lateness carried, 2D - T has to swing past zero by about as much as the step. A discrete-time sketch of these two equations (a Python script outside the project, not its model) gives 100 to 104% at every k from 0.05 to 0.42 without a proportional path. With a proportional term on D of gain g that lasts one cycle it gives at best 27% at k = 0.28 and 37% at k = 0.42, the loop gains of the 0.4 GHz lock points at typ and fast (Loop gain), and below 20% only with k at 0.2 or less and g = 0.8 (20% at k = 0.2, 12% at k = 0.1); from g = 1, and at k = 0.42 from g = 0.8, a step that leaves ``fb`` early makes the sketch ring or diverge. The circuit agrees: with the gated end feedback and the loop capacitor at 2 pF or at 0.5 pF, which halves or doubles k, the overshoot at fast is 74.7% and 89.3%. The sketch leaves out that a pass one launched as soon as pass two ends is 44 to 57 ps shorter than one launched from a settled ramp (fast, gated end feedback). The committed cells meet the ``stability`` row at fast only because their static phase of -118 ps takes up all but 7 ps of the 125 ps step. At slow, the one 0.4 GHz lock point where the committed EPD acts and holds the phase at -10 ps, they give 58.5% (CI run of 4cbdf67).

None of these is committed, and the ``duty_low_rail_04`` row and the slow_hot 0.4 GHz rows stay in ``signoff/pending``. A cell change that lets the EPD bring the 0.4 GHz static phase to zero, which the second and the fourth changes do, breaks the ``stability`` row at 0.4 GHz at fast, where it is met now, unless at 0.4 GHz either pass one need not wait for pass two, or the loop gain is well below the 0.08 to 0.5 that the plan sets at the lock points and a proportional path is added.

Mismatch
--------

``benches/mismatch.sp`` holds both testbenches of the mismatch row in one deck. The half paths (``pulse_gen``, ``delay_line`` and ``out_driver``, with the detector's input devices as loads on ``ref`` and ``fb``) are trimmed on ``vctrl`` by a false-position search of up to seven runs until the ``fb`` of the fourth input edge meets its ``ref``, and t_high - t_low is interpolated to zero offset. The pump and both detectors (``pfd_epd`` and ``charge_pump`` with its own capacitor) run 100 cycles in a closed loop whose ``fb`` delay the testbench takes from the filtered ``vctrl`` at a loop gain of about 0.2, and the static phase is averaged between reversals of the EPD. The figure is 100 (t_high - t_low + phase) / 2T, with a late ``fb`` counted as a longer high half.

At typ with 20 samples, ``vtrim`` is 0.779 to 0.806 V, t_high - t_low is +0.32 points (sigma 0.52, about 6.5 ps against the 4 ps target), the static phase is -6.5 ps (sigma 4.9 ps against 3.5 ps) in the 16 samples where the EPD settled, and the duty error is -0.19 points with a sigma of 0.79, so mean and 3 sigma run from -2.57 to +2.19 points. At slow no sample can be trimmed, because with ``vctrl`` at vdd the passes already end 32 to 201 ps after ``ref``, and every figure prints 1e6. One sample takes about 113 s of CPU at typ and 5 s at slow. These runs were made through ``signoff sim`` with the detector before the present one (Detector), and the typ samples have not been repeated since.

Detector
--------

Each side of the detector has an edge latch ``y`` that fires when its input rises while the side is armed and the pair is free. The arm is set as soon as the input falls, even while the side is still fired, and is cleared once the side has fired on a high input. ``free`` is low from the moment both sides have fired until both have reset, and while it is low a side neither fires nor clears its arm. An input edge that comes during a reset is therefore kept, and the side fires as soon as the reset has ended. ``fb`` is a level that stays high until the next pass starts, so an ``fb`` that rises during a slow reset still reaches the pump, and the pairing set at enable holds. The blocking device sits next to ``y``, so that the ``y`` of either side carries no more than itself during the reset, whatever the level of its input.

``benches/detector.sp`` on the cells of this commit, through ``signoff sim`` (figures in ps unless stated):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - fast
     - slow_hot
   * - ``up`` minus ``dn`` width at -100, -50, -20, -10, 0, 10, 20, 50, 100 ps offset
     - -106, -55, -21, -10, -0.5, 9, 20, 53, 102
     - -111, -61, -29, -17, -5, 7, 18, 51, 101
     - not valid
   * - zero crossing
     - 0.6
     - 4.3
     - not valid
   * - forward paths matched within
     - 1.1
     - 5.0
     - not valid
   * - reset (``up`` width at zero offset)
     - 252
     - 193
     - 419
   * - busy, first input to ready again
     - 505
     - 387
     - 852
   * - ``dn`` kept after an ``fb`` edge inside the reset
     - 403
     - 457
     - not valid
   * - EPD range of the ``dn`` width
     - -23.1 to +37.3
     - -29.8 to +33.0
     - not valid
   * - EPD step, ``fb`` first and ``ref`` first near mid
     - 0.45 and 0.49
     - 0.42 and 0.54
     - not valid
   * - pairs lost in the two walks
     - 0
     - 0
     - 148
   * - power (mW)
     - 0.87
     - 1.13
     - 0.36

The EPD arms on the first pair inside its window and moves the right way for a 10 ps offset at typ and fast, and every output swings to within 45 mV of the rails at all three corners. At slow_hot the detector is busy for 852 ps, longer than the 625 ps period of the testbench's 1.6 GHz pairs, so each pair meets the reset of the one before and the sweep, EPD and edge-kept figures are not valid there. The 1.6 GHz loop does not lock at slow_hot for the line's own reason (Shortest half). The reset and power budgets (110 ps at typ, 180 ps at slow_hot, 0.4 mW) are missed, and the ``ref``-first step at fast is above 0.5 ps.

The detector before this one reset in 228 ps at typ and 331 ps at slow_hot and drew 0.73 mW at typ. Its arm node re-armed only once the side had reset, so an input edge that came during a reset was lost, and with ``fb`` held high for 400 ps at slow_hot it lost 11 pairs in the walks.

A rework of the cell tried four structures and met none of the three budgets together: a bias-starved restore of the edge nodes behind a C-element (reset 204 to 210 ps, busy 556 to 588 ps), a rising ramp that ends the pulse through a NOR output stage (reset 83 to 155 ps at typ, but ``up`` peaked at 0.8 to 1.03 V), and an NMOS pass device into a 10 to 20 fF cap_cmim in place of the varactor (8 ps of extra delay instead of 30 to 40 ps, but a control range of 0.6 to 1.1 V with little headroom for the EPD pump at slow_hot). The two forward gates into the specified pump loads take 80 to 110 ps at typ, and the 0.4 mW budget is about 170 fF switched per cycle, of which the outputs' loads are 30 fF, so smaller gates are slower still. The committed cell is unchanged.

Failures and fixes
------------------

The first cut of the cells (before this design) is described by findings 15 to 27 of the design review. The failures below were met in the redesign.

Toggle flag written while ``q`` moved
   ``q`` was first toggled by each launch through a master latch that followed ``q`` while ``launch`` was high. Its PMOS enable came from an inverter on ``launch``, the same inverter that starts the fall of ``q``, so the master was still open when ``q`` began to move and took the new value. ``q`` now has separate set and clear launches and no toggle.

Launch too heavily loaded
   With ``q``, the master, the request clear and the line precharge on one launch node, its fall took 80 to 100 ps and the launch pulse ended (``done`` fell) before ``q`` had crossed its keeper, so ``q`` fell back. Each pass now has its own launch gate, which drives only its precharge device and one latch device or inverter.

Flag latch slower than the shortest pass
   A transparent latch that took ``q`` while ``done`` was low did not settle within the 80 to 110 ps that the ramp lasts at ``vctrl`` = vdd, so the next launch read a stale flag and the line ran a third pass. ``launch2`` now takes ``q`` itself as well as the delayed flag, and ``launch1`` is held off by the delayed flag, so a late flag only delays a launch and never repeats one.

Request cleared before the precharge ended
   The request held ``launch1`` low, and clearing it with the launch ended the precharge early. The request is now cleared by a pulse that follows the rise of ``hold``, after ``done`` has fallen.

Detector inputs of the wrong sign
   The ``ref`` and ``fb`` tails had an even number of inverters after active-low launch twins, so the detector saw the ends of the events. Each tail is now one inverter.

Tail compensation of the wrong size
   Two extra inverters in the ``fb`` tail, meant to stand for the clear of ``q`` taking one stage more than its set, gave 46.6% duty at typ and 1.6 GHz (``benches/shortloop.sp``). With equal tails the loop settles at 50.1% to 50.2%, because the output driver's rise and fall and the launch twins' loads already balance that stage at typ.

Blanking latch reset the wrong way
   The pull-up that clears ``hold`` while ``en`` is low was gated by ``enb``, so at power-up ``launch2`` sat low and fought the evaluate switch with ``done`` at mid-rail. It is gated by ``en``.

Overshoot at 0.4 GHz read as loop gain
   The 0.4 GHz step response was first read as a loop gain of about 1.4. The formula on the line and pump figures gives 0.28 at typ, so the overshoot there has another cause, not yet found, and the ``stability`` row at 0.4 GHz stays in ``signoff/pending``.

Power over the limit
   2.66 mW at typ and 1.6 GHz with the first sizes. Resizing ``out_driver`` to a fanout of about 2.5 a stage gave 2.58 mW with a previous draft of the detector, the detector before this one to 2.70 mW, and the present detector, which keeps an edge that comes during a reset, to 2.88 mW (hand run through ``signoff sim``). ``pfd_epd`` (0.87 mW) and ``pulse_gen`` are over their budgets of 0.4 and 0.5 mW, and the row stays in ``signoff/pending``.

No lock at 1.6 GHz on a 1.08 V rail with typical transistors
   The corners put 1.08 V only with ss transistors, so no run had typical transistors at the bottom of the supply range or a sagging rail. There the shortest high half of ``q`` is 313 ps at -20 C, against the 312.5 ps half period at 1.6 GHz. The ``duty_low_rail``, ``lock_low_rail``, ``edge_skew_low_rail`` and ``sag`` rows now show the case. None of seven changes to the short end fixed it (Typical transistors at 1.08 V), and the rows stay in ``signoff/pending``.

Static phase at 0.4 GHz beyond the EPD's window
   With typical transistors at 1.08 V and 85 C the 0.4 GHz loop settles at 48.10 to 48.14%, and slow_hot at 0.4 GHz at 47.92 to 47.94%, because the up source's switching charge leaves ``fb`` 140 to 160 ps ahead of ``ref``, where the EPD never arms. The ``duty_low_rail_04`` row shows the case. Seven changes were tried (Static phase at 0.4 GHz). A pump that lets the EPD act exposes a pass-two precharge shortfall that puts the fast duty at 51.8%, and with the passes matched too, a 5% shorter period makes ``fb`` a 70 ps pulse that the detector misses (overshoot 487% at fast). An end feedback that is off during the precharges lets the detector catch it, but the overshoot stays at 80% at fast, because with the phase at zero the late ``fb`` delays the next pass and the lateness is carried from cycle to cycle. Neither a zero in the loop filter nor a faster pass two while pass one waits brought it below 64%. Nothing is committed, and the rows stay in ``signoff/pending``.

Detector reset out of reach with these loads
   A bare edge-triggered detector with the specified output loads and no EPD resets in 141 ps at typ and 208 to 225 ps at slow_hot, because each reset stage runs at a fanout of 2 to 4. No fix is found yet. The 110 and 180 ps budgets with an EPD delay inside need fewer or lighter stages.

EPD step not linear in a starved current
   A step on a starved current grew as the square of the delay. A varactor on the reset ramp node, whose channel is tied to the integrator, makes the delay close to linear (within 15% over 29 ps each way).

Detector ramp cut short
   The slower side's reset ramp stopped when the faster side reset. The ramp now starts from both outputs and a small C-element holds it until both sides have reset.

Arbiter too slow on the output edges
   On the slow ``upb`` and ``dnb`` edges the arbiter took about 170 ps to resolve a 10 ps offset, after the EPD pump window had closed. It sits on the edge latches, and the EPD pump runs one bias-timed pulse after each reset.

EPD steps twice too large
   The switch nodes of the EPD pump shared charge with the integrator. The switches sit at the rails.

Arming window too wide
   Decoded from the outputs the window was about 125 ps wide. Decoded from the edge latches through a bias-timed ramp it arms at 10 ps and rejects 70 ps at typ. It is wider at slow_hot.

Mid-range level at slow_hot
   An nmos diode from vdd gave 0.42 V at typ and 0.21 V at slow_hot. A diode to ground at about 1 uA gives 0.38 and 0.35 V, near the middle of the varactor's linear range at both corners.

Operating point at slow
   Every loop run at slow stopped at its operating point with "timestep too small", because the solver's gmin stepping failed at -20 C with all nodes starting from zero. The testbenches run with ``gmin=1e-15``, and every loop run at slow then reaches its operating point (CI run of 230fc1c). The reworked pump also parks its NMOS bias and has a 0.12 uA floor in its reference for the same case.

Reworked pump delivered half its charge in pulses
   The dn kill lifted the dn source node, and the next pulse dragged the unbypassed NMOS bias down. The kill is removed, the dn source is built from small units, and the copy current is doubled.

Reworked pump held a static phase of -50 to -60 ps
   16 um of dn switch loaded the detector's ``dn`` edge. The NMOS diode and the up kick dummy of the pump were trimmed against the loop at typ, and the trim must be redone with any change of the detector.

Two-node line: dummy load drove its node
   A dummy inverter meant as a load on ``run2`` had its ports exchanged, so it drove ``run2`` from a floating input and the run latch decayed in about 1 ns. The ports were swapped.

Two-node line: pass one waited on a slow ready signal
   ``ok1``, a small NOR of ``done1`` and ``q``, drove a large launch gate and rose 250 to 300 ps after the end of pass one, after pass two had ended, so the loop settled 110 ps short of the period. A stronger NOR and a larger precharge device brought the gap to about 30 ps.

Two-node line: ``fb`` too short for the detector
   ``fb`` came from a pulse of three gates, which did not reach the detector's threshold with its input load, and the weak blanking latch was never set, so no ``ref`` was produced. The clear of ``run2`` was delayed by two gates and the latch made stronger.

EPD does not settle in the mismatch testbench
   The EPD decision flips near -11 ps and +3 ps, so its integrator ramps between them and the phase swings over 60 to 80 cycles instead of dithering by one step. The decision latch flips only after about six weak writes, even at 10 ps. The decision must be written firmly every cycle. This stays open, with four of 20 typ samples unsettled after 100 cycles.

EPD range short of the arbiter offset
   In five of 20 typ samples the integrator reached the end of its range without the decision flipping.

Detector pairs stretched after enable
   The detector's ramp bias is mirrored from ``vbp``, which is held off while ``en`` is low, and it settles about 5 ns after enable at typ. A pair that comes earlier resets in about 1.1 to 1.6 ns instead of 0.25 ns. The detector now keeps an edge that comes during such a reset (Stuck at the short-delay end after enable), so the long first reset costs pulse width and no pairing. The bias itself still settles in about 5 ns.

Stuck at the short-delay end after enable
   At 0.4 GHz the loop held ``ckout`` at 9.7% duty with ``vctrl`` at 1.15 V for the whole run at typ, with a 75% input and ``en`` rising 0.5 T before a ``ckin`` rise, and also with a 25% input and ``en`` 0.1 T or 0.9 T before a rise. Enabling during a high ``ckin`` made an edge of its own, the first pair came before the detector's bias had settled, and its 1.1 to 1.6 ns reset swallowed the next ``fb``. From then on each ``fb`` came about 0.5 ns after the ``ref`` of its own input edge, the detector paired the two and read the line as too long every cycle. The receiver now takes ``en`` only while ``ckin`` is low, and each detector side keeps an edge that comes during a reset. The three cases are rows of ``signoff/emendduty.toml`` (``benches/enable.sp``) at every corner. In the CI run of 4cbdf67 they lock in 20 to 21 cycles at typ, 19 at slow and 9 at fast, at 48.72 to 48.75%, 49.17 to 49.18% and 50.42 to 50.47%. At slow_hot they settle at 47.84 to 47.94% without meeting the lock criterion, the static phase of the 0.4 GHz rows there. The testbench runs 60 input cycles to hold the CI time, so it shows lock within about 38 cycles. At ff, 1.32 V and 85 C, a crossing outside the CI corners, the 75% case settles at 51.67%, just above the duty limit (a direct ngspice run of the 170-cycle form of the testbench with ff transistors and typical passives, not through ``signoff sim``). At typ the same enable also locks at 1.0 GHz with 40% and 50% input (22 and 21 cycles, 50.0%) and at 1.6 GHz with both input duties (32 and 31 cycles, 49.8 and 49.9%), all hand runs with ``en`` 0.5 T or 0.1 T before a rise.

First drafts of the edge-keeping detector
   Four drafts failed before the committed one. A clear of the arm gated through the side's own ready signal stopped itself half-way, so ``a`` sat at mid-rail while ``fb`` was high and fought the reset, and ``dn`` came out 40 ps wide of ``up`` at zero offset. A blocking device in the middle of the pull-down stack let the ``fb`` side's ``y`` charge an internal node during the reset, which the ``ref`` side, whose input is already low, did not, and ``dn`` was 12 ps wider. A block taken from the ramp hold ``rst`` never acted, because ``rst`` reaches only about 0.65 V, so an edge inside the reset was still cleared. With the block last in the stack the forward path was about 30 ps shorter, but ``ref`` pulses ended before ``y`` reached ground and the zero crossing moved to 13 ps at typ, and 168 pairs were lost at slow_hot.

Detector testbench void at slow_hot
   The walks of ``benches/detector.sp`` ended one period after the last pair, before that pair's pulses had ended at slow_hot, and the failed measures voided the whole run. The walks run two periods longer, and the pair measures are listed in the bench's ``may_fail``, since a lost pair is one of the figures the bench counts.

Half paths enabled at a low ``vctrl`` at fast
   Enabled with ``vctrl`` at 0.55 to 0.70 V, ``pulse_gen`` never releases ``ref`` and the line runs passes without requests. The mismatch testbench enables at vdd and then moves ``vctrl``. The cell fix is open.

Detector draft that did not lock the loop
   A later draft of the detector and the pump, combined with these cells, left the loop at 44% (0.4 GHz) and 48% (1.6 GHz) with no lock. The pump of this commit is an earlier draft (a replica at half the line current, up and dn at 0.75 of it), and the detector is the final one, which together lock at both frequencies.
