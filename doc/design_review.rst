Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the specification and the plan. Each finding below was worked as a concrete failing case, and the circuit carries its fix. A second reading of the plan added findings 12 to 14. The column on coverage names the run that shows the fix, and a run that belongs to later work (corners, extraction, control logic) is named as such.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The first ``ckin`` rise after enable makes a ``ref`` before any ``fb``. The detector pairs each ``fb`` with the ``ref`` of its own cycle and drives the line shorter while it is already at the short end, so lock never comes.
     - blocks every loop row
     - The first ``ref`` after enable is blanked by the ``okb`` latch in ``pulse_gen``, which is held by ``en_sync`` and released by the first end of pass one.
     - ``lock`` row at typ (CI); every corner in the corners work; the sweep of the enable phase is still to be run
   * - 2
     - After the period step at 0.4 GHz the two passes exceed T, the next set relaunches the line, pass two is aborted and no ``fb`` comes, so the pairing flips and the line runs to the short end.
     - blocks ``stability`` at 0.4 GHz
     - A set that finds pass two still running pulls the ``fb`` node down at once through the (``sp``, ``qdb``) branch, and the launch at the rise of ``q`` precharges the line and restarts pass one. A set during pass one is not restarted, because ``ref`` alone then gives a shorten pulse until pass two ends.
     - ``stability`` row at 0.4 GHz (CI); the long-end testbench that counts one ``fb`` per ``ref`` is still to be written
   * - 3
     - ``done`` stays high from the end of a pass until the next launch, so the next set pulse meets an asserted reset and ``q`` runts or stops.
     - blocks every loop row
     - The line clears its own ``run`` latch from ``done`` and precharges at once, so ``done`` is a pulse of about three gates. The latch reset and the ``fb`` replica both use that pulse.
     - ``duty_typ`` row (CI)
   * - 4
     - Pass two launched from the complement of ``q`` starts one latch gate early, and the high half exceeds the low half by 40 to 60 ps at slow_hot.
     - blocks ``duty`` and ``mismatch``
     - Both passes are launched from ``q`` itself by one edge gate whose two edges use mirror-image devices behind a phase splitter. ``ref`` and ``fb`` come from replicas of the set and reset up to ``q``, each followed by its own copy of the edge gate.
     - ``duty`` rows; the half-path difference printed by ``mismatch``
   * - 5
     - At slow_hot the launch gate, one-shot and two latch gates take about 160 ps of the high half, and two starved stages with a precharge inside each pass exceed the 312 ps half period at 1.6 GHz.
     - blocks ``lock``, ``duty`` and ``edge_skew`` at slow_hot, 1.6 GHz
     - One starved stage, no precharge inside a pass, and the shortest half summed gate by gate in the design notes. The input-to-output delay is measured and reported, not bounded.
     - ``duty`` and ``lock`` rows at slow_hot, 1.6 GHz (corners work)
   * - 6
     - The static phase to remove is t_rst times dI/I. With a 140 to 180 ps reset at slow_hot and 40% pump mismatch it reaches 56 to 72 ps, against an EPD range of 30 ps.
     - blocks ``duty`` at slow and slow_hot, 1.6 GHz
     - The reset of ``dn`` is adjustable over at least 70 ps each way, and the line is shaped so that each lock point keeps ``vctrl`` at least 0.25 V from either rail.
     - ``duty`` rows; the ``pump`` block testbench at both ends of the range (the detector's block testbench is still to be written)
   * - 7
     - A first-order main loop approaches lock from the early side without overshoot. If the EPD waits for a first sign change, pump mismatch can hold ``fb`` early for ever and the EPD is never armed.
     - blocks ``duty`` at both frequencies
     - The EPD is armed the first time ``up`` and ``dn`` overlap within a window of about 80 ps, which is wider than any offset the pump can leave.
     - ``duty`` rows at 0.4 and 1.6 GHz; arming is not yet shown in a testbench of its own
   * - 8
     - With a 1 ps EPD step and k = 0.05 the EPD winds up by 23 ps before the phase error crosses zero after a period step, and the error overshoots by 25%.
     - risks ``stability``
     - The fine step d and the loop gain k keep d / k at 6 ps or less (k at least 0.08, d at most 0.5 ps).
     - ``stability`` row at every corner
   * - 9
     - At lock the EPD and the main loop form a limit cycle of 8 to 28 cycles, so a lock detector that asks for 16 alternating samples never fires, and the 64-sample restart fires inside the loop run.
     - blocks the loop rows once the control logic acts
     - Not built yet. The control logic will assert lock when both decisions appear in each of eight consecutive 8-sample windows, restart only when no lock is reached within 128 samples of enable, and sample the arbiter half a period after ``ref`` through two flops.
     - ``logic_bench`` and the whole loop with the control logic (listed as pending)
   * - 10
     - The timing budget summed to 14 ps rather than 12.5, the sigma targets combined to 2.6 points at mean plus three sigma, and the driver's random skew, which enters twice, was left out.
     - blocks ``mismatch``
     - Budget restated at 8.5 ps (0.68 point), sigma targets of 4 ps for the half paths and 3.5 ps for the static phase, and matched devices above minimum length where speed allows.
     - ``mismatch`` row at slow
   * - 11
     - A 0.4 GHz loop run of 400 cycles takes about 20 minutes, beyond a 30-minute time-out once faults rerun it.
     - risks every 0.4 GHz loop row and the CI time
     - The loop transient is 290 input cycles, saves five vectors, and its bench sets ``minutes``. The planted fault aims at the shortest row that catches it.
     - CPU times in the README, CI on every landing
   * - 12
     - The edge-skew row is the 75% delay minus the 25% delay with only a maximum, so a 75% delay that is 25 ps shorter (a receiver node that has not settled in the 156 ps low time at 1.6 GHz) passes.
     - risks ``edge_skew``
     - ``edge_delta_ps`` is the magnitude of the difference. The extractor's tests give the two delays in both orders and expect the same positive figure.
     - ``tests/test_waveform.py`` (pytest in CI)
   * - 13
     - With one enable on ``pulse_gen``, either the divider stops with ``en_sync`` and ``en_sync`` never rises, or a restart lowers ``en_sync`` only at the detector and pump and leaves the ``ref`` blanking unarmed, so the loop locks to the shortest line.
     - blocks restart once the control logic acts
     - ``pulse_gen`` has two enables. Raw ``en`` gates the receiver, and ``en_sync`` resets the latch, the ``fb`` node and the ``ref`` blanking. Both are tied to ``en`` until the control logic exists, so the forced restart can only be simulated then.
     - a forced-restart run with the control logic (listed as pending)
   * - 14
     - At slow_hot and 1.6 GHz with k = 0.08 and a 37 ps pump offset, coarse 4 ps EPD steps run the wrong way until the error reverses, and fine steps then need about 158 cycles, so lock comes near cycle 172.
     - risks ``lock`` and ``duty``
     - The EPD step halves at each reversal of the arbiter, 4, 2, 1 and then 0.5 ps.
     - the step sequence and the lock time with the worst pump offset of either sign are still to be run (listed as pending)
