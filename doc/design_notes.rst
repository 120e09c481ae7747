Design notes
============

These notes keep each design failure met while the circuit was built, with its cause and its fix, and the budget of the shortest high half. Figures are from the schematic, run with ngspice 45 at the corner named.

Shortest high half
------------------

The figures are in ps, from the open-loop testbench ``benches/halves.sp`` at typ and from the same harness on the first cycle at slow_hot, both at ``vctrl`` = vdd. At slow_hot the sum is 399 ps against the 250 ps goal and the 312 ps half period at 1.6 GHz, so the loop cannot lock there yet. The high half of ``q`` is the launch gate (``q`` edge to the start of evaluation), the line at its short end (start of evaluation to ``done``) and the reset (``done`` to the fall of ``q``). The low half has the same three terms through the same devices, with the reset replica in the ``fb`` path in place of the reset.

.. list-table::
   :header-rows: 1

   * - Term
     - typ
     - slow_hot
   * - launch gate
     - 86
     - 131
   * - line at vctrl = vdd
     - 138
     - 218
   * - reset
     - 30
     - 50
   * - sum
     - 255
     - 399

Failures and fixes
------------------

Launch timed at the end of its pulse
   The line first started evaluating at the rising end of the launch pulse. The launch gate then had to stay low long enough to set the ``run`` latch, and that time lay inside the timed path, so the launch delay was 190 to 230 ps at typ. The line now starts as soon as ``run`` sets, on the falling edge of launch, and the pulse end is not timed. The launch delay is 86 ps at typ.

One edge of ``q`` one inversion deeper
   A gate that pulses on both edges of a single-ended node reaches one edge through one more inversion, so the two passes started about one gate apart. A phase splitter (a pass gate beside an inverter) now drives mirror-image devices for the two edges, with a width chain from each rail. The skew is 1.3 ps at typ at ``vctrl`` = vdd and -4.6 ps at 0.7 V.

Weakly driven pulse stretcher
   A weak pull-down used to widen the launch pulse left its node to the gate coupling of the next stage, which dragged it from 1.2 V to 0.8 V, and the pulse never formed. The weak device was replaced by inverter chains.

Replica gates fired on both edges
   The ``ref`` and ``fb`` replicas of the launch gate pulse on both edges of their nodes, so the restore edges gave extra events. The detector pulse is now gated by the level of the node.

Spurious ``fb`` at the first set
   The ``fb`` node was held high while disabled, so the busy-set branch pulled it down at the first set and gave an ``fb`` with no pass behind it. ``en_sync`` low now holds the node low, as it is after a finished pass.

Slow latch set
   The set device on ``q`` in series with an enable device rose in 80 ps and stalled at 0.89 V. The enable moved into the set NAND3 and ``q`` has one set device.

Pass two launched while ``done`` was high
   The ``run`` latch's set and clear devices fought, so pass two started late or not at all. The clear now follows ``x`` through its own inverter and releases as soon as ``x`` recovers.

Lost ``fb`` events
   With the ``fb`` node restored at the end of pass one, its two edges were closer than the replica gate's pulse and the event merged away. The node is now restored early in pass one through a PMOS on ``qdb``, which is taken from the third gate after ``q``.

Charge pump source-node tail
   After switch-off the source node of the switched-source pump kept draining into ``vctrl`` for the whole cycle, and at 0.26 V and 0.4 GHz an up pulse delivered about 8 times its charge. Kill devices on the switch gates now pull the source node below cut-off, never below ``vctrl``.

Charge pump at the top of its range
   At vdd - 0.25 V the up devices entered triode and the mismatch reached -34% at typ. A copy PMOS into a narrow NMOS diode gives the mirror the up devices' drain-source voltage, a clamp from ``vctrl`` holds the mirror gate, and the units are 4 um wide.

Charge pump gate kick
   Steps on the switched source nodes coupled into the mirror gates, and the ``dn`` charge came out 30% low. Each mirror gate has about 1 pF of MOS decoupling.

Whole loop does not lock yet
   With all five cells together at typ and 1.6 GHz the loop does not settle: in the last run the mean duty was 49.7% with 930 ps of cycle-to-cycle jitter and no lock within 140 cycles. An earlier combination settled at ``vctrl`` = 0.87 V with a 42% duty and 275 ps wide ``up`` and ``dn`` pulses, which points at the detector's reset path. The cause is not found yet, and the rows stay in ``signoff/pending``.

Detector reset too long
   The PFD resets each side when a ramp node, started once both sides have fired, is detected. At typ the reset pulse is 253 ps and the two widths differ by only 60 ps for a 100 ps input offset (``benches/detector.sp`` at typ, run on a later draft of ``pfd_epd`` that is not committed). With gates of 26 ps at typ and 44 ps at slow_hot and an NMOS threshold near 0.5 V, three gates plus the ramp leave no room for 150 ps at slow_hot with 70 ps of shift each way. The detector needs a faster reset path, and the row stays open.

Ramp mirror kick
   Coupling from the ramp's drain onto its PMOS mirror gate collapsed the ramp current. A small MOS capacitor on the gate holds it without the several-nanosecond start-up that a large one gave.

Detector start-up in a metastable state
   The operating point settled the ramp nodes near 0.49 V and the gates around them with it. The detector testbench starts with ``en`` low, and the latches clear on a self-timed pulse rather than on the restored ramp node.
