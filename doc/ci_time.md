# ORCA-KEYER: the sign-off's time

CI (`bash .ci/run`) installs what it uses, runs the tests, builds the four drawn blocks'
GDS and extraction, then `signoff run` on six configurations, one after another, each
spreading its simulations over the machine's cores: the macro at the lock's five
corners (signoff/orca_keyer.toml), the rows whose worst case lies at a crossing of
the passives against the transistors (signoff/crossings.toml: ss_bcs and ff_wcs), and
the four drawn blocks alone (kind analog: DRC, LVS, extraction, one row each). The aim
(ORCA-KEYER architecture, Budgets; design review, S7): at most 20 minutes on 8 cores,
at most 80 on 2 (CI stops at 2 hours). The run of the release before this one took
2429 s on 8 cores, seven full corners (a reading of that run's folders: about 15,400
core-seconds in the macro's benches). This release's run (the tables at the end):
671 s on 8 cores, about 4,300 core-seconds of simulation; on 2 cores, by the same
run's seconds, about 37 minutes.

## The crossings

`make crossings-all` (outside CI) runs every bench of the main configuration at ss_bcs
and ff_wcs, and benches/crossings_worst.py sets each row that holds at every corner
against the main run: on the clone of the CI run at commit b6e37be (the same circuits,
benches and figures as the run below), 6 of 30 such rows are worst at a crossing (driver_loop_stability at ff_wcs, driver_startup,
driver_vl_min, driver_tail, atten_block_loss and supply_z_peak at ss_bcs), each a row
of signoff/crossings.toml. That configuration also holds start-up at both crossings
(worst at ss_bcs in the last release's run; now 5.02 ns there against 5.23 ns at
ss_cold, since the supply was damped), the amplitude with fast passives (its own row,
ss_bcs) and the driver's low level against 0.22 VDD at each crossing's supply (279.6 mV
at ff_wcs, the highest of all corners, against 290.4). The attenuator's loop phase
margin, worst at ff_wcs in the last release's run, is worst at ff_cold (53.56 deg)
under KLU with its bench mended, and runs in the main configuration only.

## What was cut, and what each figure read before and after

Nothing was cut from a row: every row runs at every corner it ran at before, or at
the crossing where its figure is worst; no bound moved; the mismatch rows keep their
ten samples. Each cut below was checked at the bench's worst corner, the same
circuit simulated both ways (ngspice, the four drawn blocks extracted, the buffer
schematic; the whole-macro benches on this release's circuit, with the damped
decoupling and the tank's centre tap behind the package, under KLU; the osc and
trim_sweep block benches, whose VDD is ideal, on commit 4df184d's blocks under Sparse
1.3):

| bench | before | after | worst corner: figure before / after | run |
|---|---|---|---|---|
| the configuration | seven corners for every row that lists none | the lock's five; the rows worst at a crossing in signoff/crossings.toml | (rows unchanged) | CI |
| trim_sweep | each of 16 codes 13.5 ns from the .op, 1 mV kick at 1.1 ns; 20 cycles from 7 ns, amplitude and stress over 7 to 13.5 ns | 6.2 ns, 150 fC kick at 0.5 ns; 10 cycles from 3 ns, amplitude and stress over 3 to 6.2 ns | trim_step, ss_cold: 1.137 / 1.1371%; trim_switch_vgs, ff_hot: 1330 / 1329.9 mV; trim_switch_vgd, ff_hot: 1326 / 1326.1 mV | before: the sign-off run at commit 4f8b38d (doc/datasheet.md of the last release); after: a scratch run of the new deck, same circuit |
| osc | five runs of 20 ns, window 10 to 20 ns, 30 cycles | 10.5 ns, window 5 to 10.5 ns, 18 cycles | osc_loop_gain, ss_hot: 3.2069 / 3.2071; osc_amplitude_min, ss_hot: 409.69 / 409.77 mV; osc_amplitude_max, ss_cold: 456.69 / 456.87 mV | both decks on commit 4df184d's circuit, `signoff sim ... osc --corner C` |
| startup | 150 ns record (settled level over its last 5 ns) | 50 ns | startup, ss_bcs: 5.026 / 5.024 ns; on the last release's circuit, every corner within 5 ps (ss_bcs 4.819 / 4.817 ns) | both decks, `signoff sim`; and the 150 ns records of a sign-off run of commit f061d60 on this machine, read whole and cut at 50 ns |
| lin | 13 levels of 7 ns from 5 ns (1.5 ns settling, 5.5 ns fit), 1 mV kick, 96 ns | 11 levels of 7 ns from 1.5 ns (the same settling and fit), 150 fC kick, 78.5 ns; the two levels dropped put VC at 17.7 to 18.9% and 81.8 to 83.3% of Vm at every corner of the last release's sign-off run, outside the window the figure reads | envelope_linearity, tt: 6.69 / 6.68% FS (FS 142.95 / 142.73 mV) | both decks, `signoff sim` |
| trim, drift | each measurement 14 ns from the .op, 1 mV kick, fit over 8 to 14 ns | 9 ns, 150 fC kick, fit over 3 to 9 ns | carrier_error_trimmed, tt: 0.3834 / 0.3820% (untrimmed -1.2665 / -1.2606%, code 7 both); carrier_drift, ss_hot 85 C: 0.0611 / 0.0622% | both decks, `signoff sim` |

The carrier's frequency still creeps by about 0.01% between 5 and 20 ns after a start
from the .op (the trim bank's plate bias and the bias loops settling; a 24 ns scratch
run at tt and ff_cold), and two kicks of different size settle 0.007% apart: the trim
figures move by that much, 1% of the 0.75% bound. The frequency-per-code table
(orca/trim_table.csv, `make trim-table` at tt) was made again with the new
measurement on this release's circuit: its ratios moved by at most 1e-4.

## The solver

Every configuration of the macro now solves with ngspice's KLU in place of Sparse 1.3
(signoff/orca_keyer.blocks.toml): the same circuit equations, solved directly, in about
half the time (the power bench at tt: 66 s against 125 s, side by side on a loaded
machine). Every bench of the main configuration was run at tt with each solver (the
decks of commit 4df184d; scratch runs): of the 219 figures the benches print as
`name = number`, 203 read the same digits; the drift figures moved by 0.001% (0.0101 /
0.0112% at -20 C, 0.0662 / 0.0656% at 85 C), one trim-sweep frequency in its sixth
digit (4.1002 / 4.10019 GHz), the driver loop bench's operating-point check by under
2 nV, and the attenuator's loop bench's twelve figures as follows. That bench read
61.0 deg of phase margin under Sparse and 68.3 deg under KLU: Sparse's reading moved
with the size of the bench's loop break (1 kH and 1 F), KLU's did not, and Sparse read
KLU's figure once the break was 1 MH and 1 kF; the bench now uses those (doc/failures.md, sign-off time and the benches). No bench runs
.noise, which KLU breaks.

## Seconds of the last CI run

Generated by doc/ci_time.py (`make ci-time RUN=... CORES=... WALL=...`) from the
build/signoff/*/report.json and run folders of the CI run it names; each figure is a
wall time read while every core of the machine was busy.

<!-- times: generated by doc/ci_time.py from a sign-off run; do not edit by hand -->
Run: bash .ci/run in a fresh clone with an empty HOME, 2026-12-25, commit 4e72acd. Machine: 8 cores. Whole `.ci/run`: 671 s (11.2 min). Made by doc/ci_time.py from that run's build/signoff/*/report.json and run folders.

| configuration | verdict | seconds by check (wall) | sum |
|---|---|---|---|
| orca_keyer | OPEN | spec 523, faults 16 | 539 |
| crossings | PASS | spec 57 | 57 |
| osc_core | PASS | drc 6, lvs 1, pex 1, spec 1 | 8 |
| trim_bank | PASS | drc 5, lvs 1, pex 1, spec 2, faults 7 | 16 |
| ctl_driver | PASS | drc 6, lvs 2, pex 1, spec 3 | 12 |
| atten | PASS | drc 6, lvs 1, pex 1, spec 3 | 10 |

**orca_keyer**: seconds of one core per simulation run (a run's `at` variants summed; mismatch samples together).

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | samples (runs: s) | core-s |
|---|---|---|---|---|---|---|---|
| lin | 66 | 68 | 65 | 63 | 66 | 10: 676 | 1003 |
| atten_rel | 31 | 30 | 32 | 30 | 31 | 10: 310 | 464 |
| trim_sweep | 83 | 76 | 75 | 82 | 83 |  | 399 |
| drv_levels | 7 | 7 | 7 | 14 | 8 | 40: 312 | 355 |
| amp | 20 | 20 | 18 | 19 | 19 | 10: 196 | 292 |
| model | 50 | 56 | 50 | 53 | 52 |  | 262 |
| s11 | 42 | 42 | 42 | 45 | 44 |  | 215 |
| osc | 39 | 42 | 41 | 38 | 40 |  | 200 |
| startup | 40 | 41 | 40 | 39 | 39 |  | 200 |
| trim | 14 | 14 |  | 14 |  | 10: 151 | 194 |
| stress | 31 | 32 | 32 | 33 | 31 |  | 159 |
| drift | 45 | 47 |  | 42 |  |  | 134 |
| keying | 18 | 17 | 17 | 17 | 18 |  | 87 |
| rise |  |  | 21 |  |  |  | 21 |
| atten_loop | 3 | 3 | 3 | 1 | 2 |  | 12 |
| power | 11 |  |  |  |  |  | 11 |
| supply_z | 2 | 1 | 1 | 1 | 1 |  | 7 |
| loop | 1 | 1 | 1 | 1 | 1 |  | 5 |
| rules | 0 | 1 | 1 | 0 | 0 |  | 2 |
| all |  |  |  |  |  | | 4021 |

**crossings**: seconds of one core per simulation run (a run's `at` variants summed; mismatch samples together).

| bench | ss_bcs | ff_wcs | samples (runs: s) | core-s |
|---|---|---|---|---|
| startup | 52 | 55 |  | 106 |
| atten_rel | 44 | 46 |  | 90 |
| amp | 30 |  |  | 30 |
| drv_levels | 13 | 13 |  | 27 |
| supply_z | 3 | 4 |  | 7 |
| loop | 1 | 1 |  | 3 |
| all |  |  | | 261 |

**osc_core**: seconds of one core per simulation run (a run's `at` variants summed; mismatch samples together).

| bench | tt | ss_hot | ff_cold | samples (runs: s) | core-s |
|---|---|---|---|---|---|
| core | 0 | 0 | 0 |  | 1 |
| all |  |  |  | | 1 |

**trim_bank**: seconds of one core per simulation run (a run's `at` variants summed; mismatch samples together).

| bench | tt | ss_hot | ff_cold | samples (runs: s) | core-s |
|---|---|---|---|---|---|
| bank | 2 | 2 | 1 |  | 5 |
| all |  |  |  | | 5 |

**ctl_driver**: seconds of one core per simulation run (a run's `at` variants summed; mismatch samples together).

| bench | tt | ss_hot | ff_cold | samples (runs: s) | core-s |
|---|---|---|---|---|---|
| loop | 2 | 1 | 2 |  | 5 |
| drv_block | 0 | 1 | 0 |  | 2 |
| all |  |  |  | | 6 |

**atten**: seconds of one core per simulation run (a run's `at` variants summed; mismatch samples together).

| bench | tt | ss_hot | ff_cold | samples (runs: s) | core-s |
|---|---|---|---|---|---|
| atten_block | 2 | 2 | 2 |  | 6 |
| all |  |  |  | | 6 |

| configuration | fault | state | seconds |
|---|---|---|---|
| orca_keyer | trim_bank_ties | pass | 5 |
| orca_keyer | ctl_driver_vref_divider | pass | 15 |
| trim_bank | trim_bit2_units | pass | 7 |

Simulation runs in all: 4300 core-seconds; the longest single run 83 s. The configurations' checks took 642 s of wall time, the spec checks 590 s of it; the rest of `.ci/run` (installs, tests, builds, the other checks and the faults) 81 s.

A 2-core machine: the simulation runs at two at a time, about 2150 s, plus the rest as here, 81 s: about 37 min (limit 80 min). An estimate from this run's seconds, each read with every core of this machine busy; not a run on 2 cores.
<!-- end of generated times -->
