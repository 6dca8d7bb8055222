# Doubled wire loads

No analog block of nutap is drawn on ASAP7, so every local net in every netlist carries an estimated wire load, the parameter `wire_cap` (0.15 fF at every corner of the specification). `make wires2x` stands in for what a drawn block would add by doubling that load. It runs the benches that judge transistor rows twice at each corner, once at the corner's own `wire_cap` and once at twice that value, and prints every row that those benches judge with its margin at both loads. The doubled load is set through the corner parameter alone (`signoff sim signoff/nutap.toml dco --corner tt --at wire_cap=3e-16`), and no netlist is edited. Each run's `header.spice` must give the expected `wire_cap`, or the table is not printed.

## Running

```
make wires2x                                  # dco, loop, model and tau at tt, ss and ff
make wires2x BENCHES="dco loop model"         # without the tau bench (about 75 core-minutes a corner)
```

| variable | default | meaning |
|---|---|---|
| `BENCHES` | `dco loop model tau` | benches to run, each at 1x and 2x |
| `WIRES2X_CORNERS` | `tt ss ff` | corners of `signoff/nutap.limits.toml` |
| `WIRES2X_CORES` | 2 | ngspice processes at once; the dco, model and tau benches count 2, the loop bench 1 |

Each run writes its signoff folder to `build/wires2x/CORNER_LOAD/BENCH/`, beside it the signoff output (`BENCH.log`) and a record of the command, exit code, CPU time and a hash of the files that the benches read (`BENCH.json`). A run whose record carries the present hash is not repeated, so the target can be restarted after an interruption. The table is only printed when every run carries the same hash, which keeps the 1x and 2x figures on one tree. The table goes to `build/wires2x/table.md`, and the dco tuning curves of the lowest, middle and highest bands at both loads to `build/wires2x/dco_tuning.png`.

The rows, limits and units are read from `signoff/nutap.limits.toml`, and a row is listed at the corners that it names. The margin is the distance to the limit in the row's unit, positive when the row is met, and the same distance in % of the limit. A row with a lower and an upper limit takes the nearer one. Where a bench printed no figure, the table shows it as missing with the bench's own reason (the model bench's "not measured" line, else the reason that signoff gives). A missed row is printed and does not change the exit code. The target exits 1 when a bench run failed to run (its command exited non-zero or signoff wrote no values), after printing the table and the plot.

## Recorded run

The figures below are from the schematic with doubled wire loads (2x) against the same schematic at the specification's wire load (1x). They come from `make wires2x BENCHES="dco loop model"` in a copy of the tree at commit 6457456 with the uncommitted edits present then (`model/loop.sv`, `nutap/tau_leaves.py`, `tests/test_refbuf_bench.py`, new `model/step_bench.sv` and `flow/`), file hash 91654b5eee4dd67f. The target was stopped and restarted three times on the same hash, twice to change the order of the runs and once to draw the tuning plot ahead of the remaining runs, and each restart reused the runs already finished. The last restart listed the corners as `ff ss tt`, so that the model bench at ff ran before the one at ss.

Commit 6457456 holds the first-cut TAU and the logic before its relock acquisition, both replaced since. The dco figures below stand for the present dco, whose netlist has not changed since. The model and loop figures, the power of 0.796 mW among them, are those of the first-cut TAU and are not the present tree's; the present tree's statuses are those of `signoff/pending` and the README's results.

The tau bench was not run, because its 75 core-minutes a corner at each load did not fit the time available. The runs marked "not run" (the loop bench at ss and ff, the model bench at ss, and the model bench at ff with 2x) had not finished when this table was recorded, and the table step exits 1 for them.

| row | corner | limit | unit | 1x | 2x | margin at 1x | margin at 2x |
|---|---|---|---|---|---|---|---|
| band_low | tt | at most 3 | GHz | 1.363 | 1.361 | +1.64 (+54.6%) | +1.64 (+54.6%) |
| band_low | ss | at most 3 | GHz | 0.7481 | 0.7472 | +2.25 (+75.1%) | +2.25 (+75.1%) |
| band_low | ff | at most 3 | GHz | 2.572 | 2.567 | +0.428 (+14.3%) | +0.433 (+14.4%) |
| band_high | tt | at least 5 | GHz | 8.052 | 7.62 | +3.05 (+61.0%) | +2.62 (+52.4%) |
| band_high | ss | at least 5 | GHz | 5.586 | 5.253 | +0.586 (+11.7%) | +0.253 (+5.1%) |
| band_high | ff | at least 5 | GHz | 11.32 | 10.8 | +6.32 (+126.4%) | +5.8 (+116.1%) |
| band_overlap | tt | at least 20 | % | 79.32 | 71.13 | +59.3 (+296.6%) | +51.1 (+255.7%) |
| band_overlap | ss | at least 20 | % | 80.2 | 74.9 | +60.2 (+301.0%) | +54.9 (+274.5%) |
| band_overlap | ff | at least 20 | % | 75.98 | 65.36 | +56 (+279.9%) | +45.4 (+226.8%) |
| frac_spur | tt | at most -30 | dBc | missing [1] | missing [2] |  |  |
| frac_spur | ss | at most -30 | dBc | not run | not run |  |  |
| frac_spur | ff | at most -30 | dBc | -38.75 | not run | +8.75 (+29.2%) |  |
| jitter | tt | at most 5 | ps rms | 2.905 | 2.907 | +2.09 (+41.9%) | +2.09 (+41.9%) |
| jitter | ss | at most 5 | ps rms | not run | not run |  |  |
| jitter | ff | at most 5 | ps rms | 1.806 | not run | +3.19 (+63.9%) |  |
| jitter_stretch (stretch) | tt | at most 4 | ps rms | 2.905 | 2.907 | +1.09 (+27.4%) | +1.09 (+27.3%) |
| jitter_stretch (stretch) | ss | at most 4 | ps rms | not run | not run |  |  |
| jitter_stretch (stretch) | ff | at most 4 | ps rms | 1.806 | not run | +2.19 (+54.8%) |  |
| bandwidth | tt | 6 to 10 | MHz | 8.663 | 8.448 | +1.34 (+13.4%) | +1.55 (+15.5%) |
| bandwidth | ss | 6 to 10 | MHz | not run | not run |  |  |
| bandwidth | ff | 6 to 10 | MHz | 7.841 | not run | +1.84 (+30.7%) |  |
| peaking | tt | at most 1.5 | dB | 0.64 | 0.6501 | +0.86 (+57.3%) | +0.85 (+56.7%) |
| peaking | ss | at most 1.5 | dB | not run | not run |  |  |
| peaking | ff | at most 1.5 | dB | 0.68 | not run | +0.82 (+54.7%) |  |
| cold_lock | tt | at most 3 | us | 1.978 | 2.546 | +1.02 (+34.1%) | +0.454 (+15.1%) |
| cold_lock | ss | at most 3 | us | not run | not run |  |  |
| cold_lock | ff | at most 3 | us | 2.726 | not run | +0.274 (+9.1%) |  |
| relock | tt | at most 1 | us | missing [3] | missing [4] |  |  |
| relock | ss | at most 1 | us | not run | not run |  |  |
| relock | ff | at most 1 | us | missing [5] | not run |  |  |
| lock_typical | tt | at least 1 |  | 0 | 0 | -1 (-100.0%) | -1 (-100.0%) |
| lock_every_corner | tt | at least 1 |  | 0 | 0 | -1 (-100.0%) | -1 (-100.0%) |
| lock_every_corner | ss | at least 1 |  | not run | not run |  |  |
| lock_every_corner | ff | at least 1 |  | not run | not run |  |  |
| power | tt | at most 32 | mW | 0.7958 | 0.8089 | +31.2 (+97.5%) | +31.2 (+97.5%) |
| model_agreement | tt | at most 20 | % | missing [6] | missing [7] |  |  |
| model_agreement | ss | at most 20 | % | not run | not run |  |  |
| model_agreement | ff | at most 20 | % | not run | not run |  |  |

Missing figures:

1. frac_spur at tt 1x: spur: the spur needs the TAU error table; tau: 9 of 16 TAU cycles went EARLY or LATE or gave no output, fewer than 8 points are left for the error table
2. frac_spur at tt 2x: spur: the spur needs the TAU error table; tau: 13 of 16 TAU cycles went EARLY or LATE or gave no output, fewer than 8 points are left for the error table
3. relock at tt 1x: relock of fcw12_up: lock was not asserted after the start
4. relock at tt 2x: relock of fcw12_up: lock was not asserted after the start
5. relock at ff 1x: relock of fcw12_up: lock was not asserted after the start; relock of fcw20_up: lock was not asserted after the start
6. model_agreement at tt 1x: no line 'step_error_pct = number' was printed
7. model_agreement at tt 2x: no line 'step_error_pct = number' was printed

All runs carry the file hash 91654b5eee4dd67f. CPU is that of signoff and every process under it.

| bench | corner | load | command | result | CPU minutes |
|---|---|---|---|---|---|
| dco | ff | 1x | `signoff sim signoff/nutap.toml dco --corner ff --out build/wires2x/ff_1x/dco` | ran | 6.4 |
| dco | ff | 2x | `signoff sim signoff/nutap.toml dco --corner ff --out build/wires2x/ff_2x/dco --at wire_cap=3e-16` | ran | 6.4 |
| loop | ff | 1x | `signoff sim signoff/nutap.toml loop --corner ff --out build/wires2x/ff_1x/loop` | not run |  |
| loop | ff | 2x | `signoff sim signoff/nutap.toml loop --corner ff --out build/wires2x/ff_2x/loop --at wire_cap=3e-16` | not run |  |
| model | ff | 1x | `signoff sim signoff/nutap.toml model --corner ff --out build/wires2x/ff_1x/model` | ran | 25.7 |
| model | ff | 2x | `signoff sim signoff/nutap.toml model --corner ff --out build/wires2x/ff_2x/model --at wire_cap=3e-16` | not run |  |
| dco | ss | 1x | `signoff sim signoff/nutap.toml dco --corner ss --out build/wires2x/ss_1x/dco` | ran | 19.6 |
| dco | ss | 2x | `signoff sim signoff/nutap.toml dco --corner ss --out build/wires2x/ss_2x/dco --at wire_cap=3e-16` | ran | 19.1 |
| loop | ss | 1x | `signoff sim signoff/nutap.toml loop --corner ss --out build/wires2x/ss_1x/loop` | not run |  |
| loop | ss | 2x | `signoff sim signoff/nutap.toml loop --corner ss --out build/wires2x/ss_2x/loop --at wire_cap=3e-16` | not run |  |
| model | ss | 1x | `signoff sim signoff/nutap.toml model --corner ss --out build/wires2x/ss_1x/model` | not run |  |
| model | ss | 2x | `signoff sim signoff/nutap.toml model --corner ss --out build/wires2x/ss_2x/model --at wire_cap=3e-16` | not run |  |
| dco | tt | 1x | `signoff sim signoff/nutap.toml dco --corner tt --out build/wires2x/tt_1x/dco` | ran | 10.2 |
| dco | tt | 2x | `signoff sim signoff/nutap.toml dco --corner tt --out build/wires2x/tt_2x/dco --at wire_cap=3e-16` | ran | 9.4 |
| loop | tt | 1x | `signoff sim signoff/nutap.toml loop --corner tt --out build/wires2x/tt_1x/loop` | ran | 40.7 |
| loop | tt | 2x | `signoff sim signoff/nutap.toml loop --corner tt --out build/wires2x/tt_2x/loop --at wire_cap=3e-16` | ran | 37.9 |
| model | tt | 1x | `signoff sim signoff/nutap.toml model --corner tt --out build/wires2x/tt_1x/model` | ran | 14.3 |
| model | tt | 2x | `signoff sim signoff/nutap.toml model --corner tt --out build/wires2x/tt_2x/model --at wire_cap=3e-16` | ran | 13.2 |

## What moves

Doubling the wire load slows the ring. The highest band falls by 5.4% at tt, 6.0% at ss and 4.6% at ff, while the lowest band, which is set by the band capacitors, moves by less than 0.2%. The ss top band still reaches 5.25 GHz against the specification's 5.0 GHz, with 5.1% margin left of the 11.7% at 1x. The smallest band overlap drops by 5 to 11 points and stays above 65%. The dco's smallest fine range, which the architecture holds at 5% of f, falls from 5.12% to 4.997% at ff (`dco.fine_range_pct_min`, no row of the specification). `doc/dco_tuning.png` shows the fine curves of bands 0, 32 and 63 at both loads and every corner, drawn from the dco runs above and 54 more runs of their own decks at FINE 256, 512 and 768.

In the model bench at tt, the TDC's output LSB grows from 21.7 to 28.8 ps and the calibrated loop gain falls from 0.236 to 0.171, so the gain calibration scales the filter gains by 1.52 instead of 1.12. Bandwidth and peaking barely move, because the calibration removes the gain change. The cold start of the channel case takes 2.55 us instead of 1.85 us, and the TAU sweep for the error table flags 13 of its 16 cycles instead of 9, so the spur stays unmeasured at both loads. The integrated jitter from the noise budget does not change (2.91 ps).

In the loop bench at tt, the settling run locks at cycle 46 instead of 47, and the ring is 6849 ppm below its fit instead of 6312. The transistor run miscounts two cycles at 2x (none at 1x), and its code goes from 1 to 3 LSB (3 to 4 at 1x). The lock rows already fail at 1x for the reason that `signoff/pending` gives, so they fail at both loads. Power rises from 0.796 to 0.809 mW.

At ff with 1x, the model bench's TAU table keeps 10 of its 16 cycles and the spur is -38.7 dBc. The model bench at ff with 2x had not finished, so this run does not show how 2x moves the narrow lead-in window at ff (LEAD 2 to 4 near phi 0) and the spur that depends on it.

## Rows that fail at 2x

No row that is met at 1x is missed at 2x in the runs above. The smallest margin left is that of the ss top band (`band_high`, 0.25 GHz). The rows that fail do so at both loads (`lock_typical`, `lock_every_corner`), or have no figure at both (`frac_spur` and `relock` at tt, `model_agreement`).
