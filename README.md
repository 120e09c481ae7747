# emendduty

emendduty is a hard 50% duty-cycle corrector for the half-rate forwarded clock of an SG13G2 optical-link receiver. It takes a clock of 25% to 75% duty at 0.4 to 1.6 GHz and returns 50% duty with its rising edge a fixed delay behind the input rising edge. It is specified for a 1.2 V rail that may sag to 1.08 V, from -20 to 85 C, and uses `sg13_lv` devices only. It does not meet that rail yet: with typical transistors on a 1.08 V rail the loop does not lock at 1.6 GHz and settles below the duty limit at 0.4 GHz and 85 C, and a locked loop loses lock while the rail sags from 1.2 to 1.08 V at 1.6 GHz.

The input rising edge leaves a request, and the request starts the first pass of one current-starved delay line and sets the output latch. The end of that pass starts the second pass through the same stages and clears the latch. A phase-frequency detector compares the end of the second pass with a replica of the next input rising edge, and a charge pump trims the line until the two meet, so both halves take T/2 whatever the input duty. An error phase detector shifts the reset of the `dn` pump pulse, which moves the static phase error that up/down current mismatch would leave off the rising edge.

```
            +------------- pulse_gen --------------+   q    +------------+
 ckin ----->| receiver, set pulse, held request,   |------->| out_driver |----> ckout
 en ------->| launch gates, latch, ref and fb twins|        +------------+
            +--+--------+--------^-------+-------+-+
       launch1 | launch2|   done |   ref |    fb |
            +--v--------v--------+-+  +--v-------v--+  up/dn  +-------------+
            |      delay_line      |  |   pfd_epd   |-------->| charge_pump |<-- ibias
            +----------^-----------+  +-------------+         +------+------+
                       +------------------- vctrl, vbn -------------+
```

## Results

The loop locks at the typical and the fast corner at both frequencies, and at slow at 0.4 GHz, also when `en` rises while `ckin` is high or just before or after a `ckin` rise. The figures below come from the schematic, in the CI run of commit 4cbdf67 on this machine (`build/signoff/emendduty/report.json` and the `post.log` of each run). Every row not met is listed in `signoff/pending`.

| Row | Limit | typ, 0.4 GHz | typ, 1.6 GHz | fast, 0.4 GHz | fast, 1.6 GHz | slow, 0.4 GHz |
|---|---|---|---|---|---|---|
| `duty`, 25% and 75% input | 48.5 to 51.5% | 48.66 to 48.76% | 49.88 to 49.95% | 50.43 to 50.45% | 50.46 to 50.48% | 49.31 to 49.47% |
| `lock` | 150 cycles | 21 | 30 | 9 | 21 | 19 |
| `edge_skew` | 10 ps | | 4.7 ps | | 0.43 ps | |
| `stability` | 20% | not measured (1e6) | 5.6% | 8.4% | 4.3% | 58.5% |
| `power` | 2.5 mW | | 2.88 mW | | | |
| `enable_duty`, three `en` phases | 48.5 to 51.5% | 48.72 to 48.75% | | 50.42 to 50.47% | | 49.17 to 49.18% |
| `enable_lock`, three `en` phases | 150 cycles | 20 to 21 | | 9 | | 19 |

At slow_hot the loop settles at 47.92 to 47.94% at 0.4 GHz, and at 47.84 to 47.94% after the three enables, without meeting the lock criterion. At 1.6 GHz it cannot lock at slow_hot (30.8%), and at slow the 25% part reads 49.75% over its last 16 cycles but meets the lock criterion only from cycle 166, and the 75% part does not lock, because the shortest pass of the line is 360 to 363 ps against the 312 ps half period (`benches/line.sp`). The mismatch testbench therefore cannot trim its half paths at slow and prints 1e6 in every sample.

With typical transistors at 1.08 V the shortest high half is 313 ps at -20 C (`benches/halves.sp`, run directly in ngspice) against the 312.5 ps half period, so at 1.6 GHz the loop slips cycles. In hand runs through `signoff sim` on the schematic cells of 923df84, with the same figures in the CI run of 647aca7, the worst cycle is 44.02 to 44.36% at -20 C and 45.44 to 48.18% at 85 C, with no lock (`duty_low_rail`, `lock_low_rail`). In the sag testbench, locked at 1.2 V at typ and 1.6 GHz, the worst cycle from the start of the sag is 31.0% with 1 ns ramps and 32.6% with 20 ns ramps (`sag_duty_worst`), and lock comes back only once the rail is back, at input cycle 156 and 215 from enable (`sag_lock`). The mean duty over the last 16 cycles at the low rail and after it stays within 49.2 to 49.9% (`sag_duty`). At 0.4 GHz, with typical transistors at 1.08 V and 85 C, the loop settles at 48.10 to 48.14% against 48.5% (`duty_low_rail_04`, hand run through `signoff sim` on the schematic cells of b32b7fc). At 0.4 GHz at typ, fast and slow_hot and in this case the switching charge of the up source leaves `fb` 118 to 162 ps ahead of `ref` (direct ngspice runs of a 100-cycle copy of `benches/loop.sp` on the schematic, design notes, Static phase at 0.4 GHz), outside the EPD's arming window, so the EPD does not act there; the same offset sets the slow_hot figure above. The design notes keep the shortest half term by term, the designs of the short end tried, the loop gain, the block figures and the failures met.

## Set-up

The sign-off run, which is the main job, and the tests:

    make signoff
    make test

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages in `build/venv`, runs `make test` and then `signoff run` on every configuration in `signoff/`.

While designing, one testbench runs at one corner with `make sim BENCH=loop CORNER=typ`, and `make blocks CORNER=typ` runs the block testbenches (`halves`, `line`, `pump`, `detector`) through `signoff sim`.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ckin` | in | clock, 25% to 75% duty, 0.4 to 1.6 GHz |
| `en` | in | enable, active high, taken by the receiver only while `ckin` is low; low clears the request and the latch, parks `vctrl` at the short-delay end and keeps `ckout` low. Hold low until vdd has settled. With `en` high while the supply comes up, `vctrl` starts at the long-delay end and the loop does not start at 1.6 GHz. |
| `ibias` | in | 20 uA bias current into the pin |
| `ckout` | out | corrected clock, drives 50 fF and one kit inverter |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Testbenches

CPU times are for one run at typ on this machine, from hand runs through `signoff sim`. A whole `.ci/run` took 1621 s of wall time and 132 minutes of CPU on 8 cores (CI run of 4cbdf67), and it prints both at its end.

| Bench | Content | CPU time of one run |
|---|---|---|
| `loop` | whole circuit, 290 input cycles: enable, 25%, 75%, 5% period step | about 5 minutes at 1.6 GHz and 7 minutes at 0.4 GHz |
| `capture` | whole circuit, 100 input cycles at 10% then 50 at 90% | about 1 minute at 1.6 GHz and 7 minutes at 0.4 GHz |
| `enable` | whole circuit, 60 input cycles at 0.4 GHz, `en` rising at a set phase of `ckin` | about 2 minutes |
| `sag` | whole circuit at 1.6 GHz and 25% input, the rail falling from 1.2 to 1.08 V after 80 input cycles, 60 cycles there, then back | about 5 minutes |
| `mismatch` | half paths trimmed on `vctrl` until the passes fill the period, and the pump with both detectors in a closed loop with a testbench delay | about 2 minutes a sample at typ, 5 s at slow, where the trim stops at once |
| `shortloop` | whole circuit, 40 input cycles from `vctrl` near the lock point, for bring-up | about 1 minute |
| `halves` | `pulse_gen`, `delay_line` and `out_driver` in open loop at the short end, the shortest half term by term | under 1 minute |
| `line` | pass time and Kdl against `vctrl`, and the lock points at 0.4 and 1.6 GHz | 1 to 2 minutes |
| `pump` | pump currents and mismatch against `vctrl`, idle current, one 2.2 ns `dn` pulse | under 1 minute |
| `detector` | `up` minus `dn` width against input offset, reset width, EPD range and step, lost pairs, an `fb` edge kept through a reset, output levels | about 3 minutes |

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a cell, and the top level `emendduty` |
| `benches/` | ngspice testbenches |
| `emendduty/` | Python measurement of duty, lock and edge delay from ngspice waveforms |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
