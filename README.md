# emendduty

emendduty is a hard 50% duty-cycle corrector for the half-rate forwarded clock of an SG13G2 optical-link receiver. It takes a clock of 25% to 75% duty at 0.4 to 1.6 GHz and returns 50% duty with its rising edge a fixed delay behind the input rising edge. It runs from a 1.2 V rail that may sag to 1.08 V, from -20 to 85 C, and uses `sg13_lv` devices only.

The input rising edge sets a latch. One current-starved delay line times the high half and then, from the fall of the latch, the low half, with the same stages and the same edge. A phase-frequency detector compares the end of the second pass with the next input rising edge, and a charge pump trims the line until the two meet, so both halves take T/2 whatever the input duty. An error phase detector shifts the reset of the `dn` pump pulse, which moves the static phase error that up/down current mismatch would leave off the rising edge.

```
            +----------- pulse_gen -----------+   q    +------------+
 ckin ----->| receiver, set pulse, SR latch,  |------->| out_driver |----> ckout
 en ------->| launch gate, ref and fb paths   |        +------------+
            +--+--------^---------+-------+---+
        launch |   done |     ref |    fb |
            +--v--------+--+   +--v-------v--+  up/dn  +-------------+
            |  delay_line  |   |   pfd_epd   |-------->| charge_pump |<-- ibias
            +------^-------+   +-------------+         +------+------+
                   +---------------- vctrl, vbn --------------+
```

## Results

The loop does not lock yet. The figures below come from the schematic, in one hand run of `benches/loop.sp` at typ and 1.6 GHz with a schedule shortened to 140 input cycles (100 at 25% duty), run before the CI run of this commit. The CI run's own figures are in its log and in `build/signoff/emendduty/report.json`, and every row not met is listed in `signoff/pending`.

| Row | Limit | Figure | Source |
|---|---|---|---|
| `duty_typ`, 1.6 GHz, 25% input | 48.5 to 51.5% | 49.7% mean, with 930 ps cycle-to-cycle jitter, not locked | schematic, hand run at typ |
| `lock`, 1.6 GHz | 150 cycles | no lock (1e6) | schematic, hand run at typ |
| `power`, 1.6 GHz | 2.5 mW | 1.17 mW, with the loop not locked | schematic, CI run of commit 2b4d046 |
| `duty_typ`, both frequencies | 48.5 to 51.5% | closest 48.4%, worst segment not measured (1e6) | schematic, CI run of commit 2b4d046 |

Block figures at typ, from the block testbenches run by hand: the charge pump's up/down current mismatch is 4 to 16% for `vctrl` from 0.25 V to 0.8 V (`benches/pump.sp`), and the open-loop half paths put the lock point near `vctrl` = 0.7 V at 1.6 GHz with a launch skew of 1.3 ps at `vctrl` = vdd and -4.6 ps at 0.7 V (`benches/halves.sp`).

## Set-up

The sign-off run, which is the main job, and the tests:

    make signoff
    make test

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints. `.ci/run` installs the Python packages in `build/venv`, runs `make test` and then `signoff run` on every configuration in `signoff/`.

While designing, one testbench runs at one corner with `make sim BENCH=loop CORNER=typ`, and `make blocks` runs the block testbenches (`pump`, `detector`, `halves`) at typ.

## Ports

| Port | Direction | Function |
|---|---|---|
| `ckin` | in | clock, 25% to 75% duty, 0.4 to 1.6 GHz |
| `en` | in | enable, active high; low holds the latch reset, parks `vctrl` at the short-delay end and keeps `ckout` low |
| `ibias` | in | 20 uA bias current into the pin |
| `ckout` | out | corrected clock, drives 50 fF and one kit inverter |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Testbenches

| Bench | Content | CPU time of one run |
|---|---|---|
| `loop` | whole circuit, 290 input cycles: enable, 25%, 75%, 5% period step | about 4 minutes for 140 cycles at 1.6 GHz, typ (hand run); the full-length runs are timed by CI |
| `capture` | whole circuit, 10% then 90% input | not yet timed |
| `mismatch` | half paths with latch and driver, trimmed on `vctrl` | not yet timed |
| `pump`, `detector`, `halves` | block testbenches, outside sign-off | not yet timed |

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a cell, and the top level `emendduty` |
| `benches/` | ngspice testbenches |
| `emendduty/` | Python measurement of duty, lock and edge delay from ngspice waveforms |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
