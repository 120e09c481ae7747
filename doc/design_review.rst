Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the specification and the plan. Findings 1 to 11 come from that review, 12 to 14 from a second reading of the plan, 15 to 22 and 27 from the review of the first whole-loop circuit, whose runs were read cycle by cycle, 23 to 26 from the review of the revised plan, 28 from loop runs enabled at other phases of ``ckin``, 29 from loop runs with typical transistors on a low or sagging rail, and 30 from the 0.4 GHz loop with typical transistors at 1.08 V and 85 C. Each finding was worked as a concrete failing case. The column on coverage names the run that shows the fix. A run that belongs to later work (corners, extraction, control logic) is named as such, and a fix that is not yet shown is said to be open.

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
     - The ``ref`` set pulse is gated by the ``refok`` latch, which is cleared by ``en`` and set by the first ``fb``, so ``fb[n]`` always meets ``ref[n+1]``.
     - ``lock`` rows at both frequencies (CI). ``enable_lock`` and ``enable_duty`` rows at three ``ckin`` phases, 0.4 GHz, every corner (CI); the fourth phase is the ``loop`` enable. At 1.0 and 1.6 GHz the enable phases are hand runs at typ.
   * - 2
     - After the period step at 0.4 GHz the two passes exceed T, the next set relaunches the line and aborts pass two.
     - blocks ``stability`` at 0.4 GHz
     - Replaced by the fix of finding 16. No pass is aborted and there is no busy-set ``fb``.
     - as finding 16
   * - 3
     - ``done`` stays high from the end of a pass until the next launch, so the next set pulse meets an asserted reset and ``q`` runts or stops.
     - blocks every loop row
     - The set pulse no longer reaches ``q``. It sets a request, and ``q`` is set and cleared only by the two launch gates. ``done`` is a pulse because each launch precharges the line and returns as soon as ``done`` falls.
     - ``duty_typ`` row (CI)
   * - 4
     - Pass two launched from the complement of ``q`` starts one latch gate early, and the high half exceeds the low half by 40 to 60 ps at slow_hot.
     - blocks ``duty`` and ``mismatch``
     - Each pass is started by its own launch gate from ``done``, and ``q`` is set by ``launch1`` and cleared by ``launch2``. ``ref`` and ``fb`` come from twins of those gates with the same loads, so the latch's rise and fall enter the duty only as their difference.
     - ``duty_typ`` row (CI): 48.8% at 0.4 GHz and 49.9% to 50.2% at 1.6 GHz, typ (hand run). The half-path figure of ``mismatch`` is open.
   * - 5
     - At slow_hot the launch, one-shot and latch gates take about 160 ps of the high half, and two starved stages with a precharge inside each pass exceed the 312 ps half period at 1.6 GHz.
     - blocks ``lock``, ``duty`` and ``edge_skew`` at slow_hot, 1.6 GHz
     - One starved stage and no precharge inside a pass. The shortest half is summed term by term in the design notes. It is 389 ps at slow_hot, so the fix is not complete.
     - ``benches/halves.sp`` at typ and slow_hot; the 1.6 GHz rows at slow and slow_hot stay open
   * - 6
     - The static phase to remove is t_rst times dI/I, up to 72 ps at slow_hot against an EPD range of 30 ps.
     - blocks ``duty`` at slow and slow_hot, 1.6 GHz
     - Replaced by the fixes of findings 20 and 25.
     - as findings 20 and 25
   * - 7
     - A first-order main loop approaches lock from the early side without overshoot, so an EPD that waits for a first sign change is never armed.
     - blocks ``duty`` at both frequencies
     - The EPD is armed the first time ``up`` and ``dn`` overlap within a window wider than any static offset the pump can leave.
     - ``benches/detector.sp`` (arms on the first pair inside the window); ``duty_typ`` row (CI)
   * - 8
     - With a 1 ps EPD step and k = 0.05 the EPD winds up by 23 ps before the phase error crosses zero after a period step, and the error overshoots by 25%.
     - risks ``stability``
     - The EPD step d and the loop gain k keep d / k at 6 ps or less.
     - ``stability`` row: 5.4% at typ and 1.6 GHz. At 0.4 GHz the loop gain is too high (finding 17), and the row is open.
   * - 9
     - At lock the EPD and the main loop form a limit cycle of 8 to 28 cycles, so a lock detector that asks for 16 alternating samples never fires.
     - blocks the loop rows once the control logic acts
     - Not built yet. The control logic will assert lock when both decisions appear in each of eight consecutive 8-sample windows and restart only when no lock is reached within 128 samples of enable.
     - ``logic_bench`` and the whole loop with the control logic (open)
   * - 10
     - The timing budget summed to 14 ps rather than 12.5, the sigma targets combined to 2.6 points at mean plus three sigma, and the driver's random skew, which enters twice, was left out.
     - blocks ``mismatch``
     - Budget restated at 8.5 ps (0.68 point), with sigma targets of 4 ps for the half paths and 3.5 ps for the static phase.
     - ``mismatch`` row at slow (open)
   * - 11
     - A 0.4 GHz loop run of 400 cycles takes about 20 minutes, beyond a 30-minute time-out once faults rerun it.
     - risks every 0.4 GHz loop row and the CI time
     - The loop transient is 290 input cycles and saves five vectors. A run takes about 5 minutes at 1.6 GHz and 7 minutes at 0.4 GHz at typ.
     - CPU times in the README, CI on every landing
   * - 12
     - The edge-skew row takes the 75% delay minus the 25% delay with only a maximum, so a 75% delay that is 25 ps shorter passes.
     - risks ``edge_skew``
     - ``edge_delta_ps`` is the magnitude of the difference, tested with the two delays in both orders.
     - ``tests/test_waveform.py`` (pytest in CI)
   * - 13
     - With one enable on ``pulse_gen``, a restart from the control logic either stops the divider that clocks it or leaves the ``ref`` blanking unarmed.
     - blocks restart once the control logic acts
     - Open. ``pulse_gen`` has one enable until the control logic and its divider exist.
     - a forced-restart run with the control logic (open)
   * - 14
     - Coarse EPD steps run the wrong way until the error reverses, and lock comes near cycle 172 at slow_hot.
     - risks ``lock`` and ``duty``
     - Replaced by the fixed small step of finding 20. There is no coarse step and no step halving.
     - as finding 20
   * - 15
     - The first detector added 76 ps of its own to the phase it measured, and its ``up`` and ``dn`` pulses were 183 and 296 ps wide.
     - blocks every loop row
     - A plain edge-triggered tri-state detector with matched paths. The forward paths match within 1.1 ps at typ, but the reset is 252 ps at typ and 419 ps at slow_hot, against 110 and 180 ps, and at slow_hot the detector is busy for longer than the 1.6 GHz period, so the fix is not complete.
     - ``benches/detector.sp`` at typ and slow_hot
   * - 16
     - An ``up`` pulse was lost, the line outlasted the period, a launch that found the line busy was dropped and the loop stuck near ``vctrl`` = 0.2 V.
     - blocks ``lock`` and ``stability``
     - Each input edge sets a request that is held until pass one starts, and pass one starts only when pass two has ended. No pass is aborted, ``fb`` always marks the end of pass two, and several ``ref`` without an ``fb`` keep the detector in ``up``.
     - ``stability`` row at 0.4 GHz, whose period step leaves the line too long for some cycles (CI). The recovery testbench from the long end is open.
   * - 17
     - The loop gain per cycle was about 0.013 near the short end, so lock would take over 200 cycles.
     - blocks ``lock``
     - The pump current tracks the line's own current through a replica of its evaluate stack.
     - ``lock`` row at typ: 19 and 30 cycles (CI). From ``benches/line.sp`` and ``benches/pump.sp``, k is 0.10 and 0.28 at the typ lock points and 0.19 and 0.42 at fast, but 0.005 to 0.009 at ``vctrl`` = vdd, so the fix is not complete (design notes, Loop gain).
   * - 18
     - At ``vctrl`` = vdd the high half was 277 ps at typ and 399 ps at slow_hot.
     - blocks every 1.6 GHz row at slow and slow_hot
     - Devices that both passes share are sized for speed. The high half is now 246 ps at typ and 389 ps at slow_hot, so the fix is not complete. Four designs are recorded in the design notes, and a two-node line meets 161 ps and 246 ps but does not yet lock within the duty limit.
     - ``benches/halves.sp`` at typ and slow_hot; ``benches/line.sp`` at every corner
   * - 19
     - ``q`` sat at 0.91 to 0.95 V while high and the ``ref`` and ``fb`` pulses peaked at 0.96 V.
     - risks ``duty``, ``mismatch`` and ``power``
     - Every latch node has a keeper and is set and cleared by devices sized well above it. ``q`` swings from -0.04 to 1.23 V at typ and from -0.03 to 1.11 V at slow_hot.
     - ``benches/halves.sp`` at typ and slow_hot
   * - 20
     - The step-halving EPD brought ``pfd_epd`` to 1.16 mW and had no testbench on the committed cell.
     - risks ``power`` and every ``duty`` row
     - The EPD is an arbiter, an arming window, a fixed-step pump on its own cap_cmim and a starved delay in the ``dn`` reset, with a matched fixed delay in the ``up`` reset.
     - ``benches/detector.sp``
   * - 21
     - ``mismatch`` left out the pump and detectors and voided all its runs, ``detector.sp`` was written for an uncommitted cell, and the decks named the kit's install path.
     - blocks ``mismatch``
     - Every deck names no install path and runs through ``signoff sim`` at any corner. ``mismatch`` trims the half paths on ``vctrl`` and runs the pump with both detectors in a closed loop with a testbench delay, and prints every figure it names.
     - ``mismatch`` row at slow (CI): every sample prints 1e6 because the half paths cannot fill the 1.6 GHz period there (finding 18); 20 samples at typ gave -2.57 to +2.19 points
   * - 22
     - A 290-cycle loop run took 13 to 30 minutes, so each change cost most of an hour to judge.
     - risks the schedule
     - Bring-up in steps: block testbenches, then ``benches/shortloop.sp`` (40 cycles from ``vctrl`` near lock, about a minute), then the full loop.
     - CPU times in the README
   * - 23
     - At 0.4 GHz the first ``dn`` pulses after enable last about 2.2 ns, and a mirror that settles in 0.7 to 2 ns carries the line past its lock point.
     - blocks ``lock`` at 0.4 GHz
     - No large decoupling on the mirror gates, and the pump current follows a ``vctrl`` step quickly.
     - ``benches/pump.sp`` (2.2 ns ``dn`` pulse from vdd); ``lock`` row at 0.4 GHz, typ (CI)
   * - 24
     - With held requests, ``q`` could rise while pass two ran, and no routing of ``done`` taken from ``q`` could tell the two passes apart.
     - blocks ``lock`` at fast and ``stability`` at 0.4 GHz
     - ``q`` now changes only at a launch, so it is itself the pass flag. The launch gates read ``q`` and its copy delayed past the precharge, never the input.
     - ``stability`` row at 0.4 GHz (CI); the recovery testbench is open
   * - 25
     - A bare tri-state reset of 132 ps at slow_hot left 18 ps for the EPD delay against 37 ps needed.
     - blocks ``duty`` at slow and slow_hot, 1.6 GHz
     - The reset budget counts the EPD's mid-range delay, and the EPD starves a gate that the ``dn`` reset already has.
     - ``benches/pump.sp`` at typ, slow and fast: mismatch within 3.5% from 0.5 to 0.85 V. The reset budget is missed (finding 15), so the fix is not complete.
   * - 26
     - A set that overlapped the pass-one reset left the latch high with no pass-two request, and the loop parked at the short end.
     - blocks ``lock``
     - Sets never reach ``q``. A set only leaves a request, and ``q`` is set and cleared by launches that cannot overlap.
     - ``lock`` and ``stability`` rows at typ (CI); the recovery testbench is open
   * - 27
     - With ``up`` and ``dn`` off the landed pump sank 3.6 to 20 uA from ``vctrl`` above 0.9 V through its up kill.
     - blocks ``duty`` and ``lock``
     - No kill device moves charge on ``vctrl`` while both switches are off.
     - ``benches/pump.sp`` (idle current from 0.2 V to vdd)
   * - 28
     - Enabling during a high ``ckin``, or a slow first reset, lost an ``fb``, and the loop stuck at the short end (9.7%, typ, 0.4 GHz).
     - blocks ``lock``
     - ``en`` acts only while ``ckin`` is low, and a detector side keeps an edge arriving during a reset.
     - ``enable`` rows (CI); ``kept_dn_ps``
   * - 29
     - With typical transistors at 1.08 V the 1.6 GHz loop does not lock, and a locked loop loses lock while the rail sags from 1.2 V.
     - blocks ``duty`` and ``lock`` at 1.6 GHz
     - None found. Seven changes of the short end missed the speed.
     - ``duty_low_rail``, ``lock_low_rail`` and ``sag`` rows (CI), open
   * - 30
     - Up-source switching charge: ``fb`` 140-160 ps early at 0.4 GHz, outside the EPD window; 48.10% at 1.08 V, 85 C.
     - blocks ``duty``
     - None committed: at zero phase the step's late ``fb`` delays pass one (80% overshoot).
     - ``duty_low_rail_04`` row (CI), open
