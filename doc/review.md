# ORCA-KEYER review table

For each finding of the design review of the plan (ORCA-KEYER design review, R1 to
R13), each finding of the review of the first landing (D1 to D13) and each case of the
second plan review (doc/design_review.rst): the test or run that covers it, its command,
and its state today; for each finding of the review of the second landing (S1 to S8),
the same. Unless a line says otherwise, a figure in the R and D tables is from the
sign-off run of `bash .ci/run` in a fresh clone at commit 4f8b38d (`signoff run` on
signoff/orca_keyer.toml and the four drawn blocks' configurations, seven corners), and
a figure in the S table from the run at commit 4e72acd (signoff/orca_keyer.toml at the
lock's five corners, signoff/crossings.toml at ss_bcs and ff_wcs, the four drawn
blocks' configurations), each with **osc_core, trim_bank, ctl_driver and atten
extracted** from their layouts (Magic, capacitance only, fingers merged) and the buffer
schematic. Figures marked schematic are from the named `signoff sim ... --schematic`
run.

## Findings

| finding | covered by | command | state today |
|---|---|---|---|
| R1 driver's VL can't be held by a fixed tail | replica-biased tail (a loop, VREF = 0.160 VDD + an rppd term); drv_levels prints VL, Vm, VC + VS, the tail's margin at all five corners; rows driver_vl_*, driver_tail, driver_sum | `signoff sim signoff/orca_keyer.toml drv_levels --corner C` | VL met, tail saturated at the seven corners, extracted; **VC + VS constancy missed**: 5.6 to 8.1% of Vm (pending, three attempts recorded) |
| R2 RF swing adds to the gate drive | stress bench, own rows stress_* (1.65 V), every corner, read over one record from 0 V through the host's supply ramp, start-up and a keying train (design review S4); atten_rel prints the off series devices' VGS minus Vt at the trough | `... stress --corner C`; `... atten_rel --corner ff_hot` | stress met: 1346 / 1340 / 1430 mV worst (VGS, VGD, VDS, ff_hot), extracted (run at commit 4e72acd); **off series devices conduct at the trough**, +23 to +119 mV over Vt over the seven corners (pending atten_off_rule, seven attempts recorded); isolation met |
| R3 static linearity misses with the first guess | derived relation with the gate map (doc/atten.md, orca/atten_relation.py); atten_rel; lin bench on the macro; threshold-referenced series gates (D1) | `... atten_rel --corner C`; `... lin --corner C` | **met**: lin 6.0% FS worst (ff_hot), 4.3 to 6.0% over the corners, extracted; derived against simulated within 4.3 to 7.8% FS |
| R3, its figure: lin reads short of the window's top end | note beneath the datasheet's rows table; README; doc/atten.md | `... lin --corner C` | **stated, not mended**: only the levels inside the window are read, the highest below 0.8 Vm |
| R4 buffer driven hard by the tank | class-A buffer behind a MIM gate divider; S11 measured running, every band tone (design review S2); power from a transient | `... s11 --corner C`; `... power --corner tt` | met: S11 -25.15 to -14.45 dB, power 15.36 mW at tt (run at commit 4e72acd) |
| R5 trim range faces the wrong way | code 8 centred about 1.25% below 4.00 GHz (on the extracted core); trim command bench at the three 27 C corners; trim_sweep | `... trim --corner C`; `... trim_sweep --corner C` | met: untrimmed -1.455 to -1.209%, trimmed 0.179 to 0.381% (10 mismatch samples: at most 0.443%); the bank's largest step 1.137% at ss_cold (row 1.2%, met after the unit MIM went to 4.45 um) |
| R6 shared VC net carries RF around the shunt | every series gate behind its own rppd (1.5 kohm); isolation from the whole macro (amp) and atten_rel with the real driver | `... amp --corner C`; `... atten_rel --corner C` | met: macro isolation 39.9 to 48.3 dB, block 39.0 to 46.2 dB, extracted |
| R7 driver RC against width and power | tau on VC from drv_levels (own row driver_tau, ss_cold); rise at ss_cold | `... drv_levels --corner ss_cold`; `... rise --corner ss_cold` | rise met (379.6 ps, the carrier's own rise); **tau on VC 247.6 ps** (pending, three attempts recorded) |
| R8 keying passes a dead carrier | envelope by I/Q at the fitted carrier; a burst needs 50 mV and a carrier within 10% of 4.00 GHz; tests with a baseband-only record (no burst) and a carrier plus a baseband step (the carrier's own rise); every macro transient states its kick | `make test` (tests/test_measure.py) | met: both tests pass; the known-edge test reads within 5 ps in 11 of 12 cases (one listed miss, 6.1 ps) |
| R9 power budget arithmetic | power bench | `... power --corner tt` | 15.42 mW at tt (limit 16, budget 14.0): the larger driver and the gate network |
| R10 envelope detector test | tests/test_measure.py, known 150 / 220 / 300 ps Gaussian-like edges at four phases | `make test` | 11 of 12 within 5 ps; 150 ps at 1.9 rad reads 6.1 ps long (listed miss) |
| R11 oscillator voltage target | osc bench prints \|VGS\|, \|VGD\| of the core; stress bench for the macro | `... osc --corner C` | met: under 1 V in the core; macro at most 1.47 V |
| R12 trim switches at the trough | off plates biased near VDD/2; trim_sweep prints the bank's largest \|VGS\| and \|VGD\| over all codes | `... trim_sweep --corner C` | met: 1330 / 1326 mV at ff_hot |
| R13 CI time | the whole CI; doc/ci_time.md (design review S7) | `bash .ci/run` | 671 s (11.2 min) on 8 cores at commit 4e72acd, about 37 min estimated for 2 cores (aim 20 and 80 min); 45 min at commit 8bdb6b3 |

## Review of the first landing (D1 to D13)

| finding | covered by | command | state today |
|---|---|---|---|
| D1 linearity can't close with the gates on VC and VS | threshold-referenced series gates: an offset generator in the attenuator whose replica loop holds the keyer-off series gate about 0.1 V under the series device's own threshold, fading to zero at the top of VC; 70/0.16 um series, 30/0.3 um shunt, 2.7 kohm Rp (cells/atten.spice, doc/atten.md); rows atten_series_gate_off(_mismatch), atten_shunt_gate_on, envelope_linearity; the replica loop's own phase-margin bench atten_loop (row atten_bias_loop_stability) and settling row atten_bias_loop_settle | `signoff sim signoff/orca_keyer.toml lin --corner C`; `... atten_rel --corner ss_hot --samples 10`; `... atten_loop --corner C` | **lin met** at the seven corners (README); offset's ten mismatch samples -135.9 to -87.1 mV at ss_hot after the generator's mirrors were enlarged (doc/failures.md, atten); loop phase margin 53.6 deg worst (ff_cold; ff_hot clamped, gain 54 dB under unity); settling at most 16.0 ns (ss_cold). **Not built: the shunt gate's own reference**, three attempts recorded (pending atten_shunt_reference) |
| D2 block benches loaded more lightly than the macro | drv_levels and atten_rel carry the macro's VC/VS wire loads; atten_rel is fed by the real buffer; osc and trim_sweep load the buffer with the real attenuator, driver, match and port, the dummy with its rppd | the block benches | done; rows re-closed (driver_tau now missed with the new attenuator: pending) |
| D3 oscillator rows judge the easy code | osc bench: loop gain at code 15, amplitude at codes 0 and 15, control on and at rest, the worse of the two; rows osc_loop_gain (every corner), osc_amplitude_min (code 15), osc_amplitude_max (code 0) | `... osc --corner C` | met at every corner (README) |
| D4 tank wire load a tenth of the drawn core's | honest floor-plan estimates, then the drawn core: the pair's extracted wiring 78.5 fF a side (estimate 76.9), the trim bank drawn unit by unit (6.2 fF a plate); the flat damping rppd removed (the bank's feeds damp the tank); code 8 re-centred on the extraction (fixed MIM 2.5 um) | `... osc --corner tt`; `make trim-table` | met: code 8 at 3.9491 GHz at tt (make trim-table, all four blocks extracted), loop gain at code 15 at least 3 at every corner |
| D5 the driver's loop has no stability or start-up bench | loop bench (the replica loop opened between the driver's X and XI ports, 1 kH / 1 F, .ac in the rest, mid and on states); rows driver_loop_stability, driver_startup | `... loop --corner C`; `... drv_levels --corner C` | met (README) |
| D6 matching sets the driver's levels | 10 fixed-seed samples: rows driver_vl_max_*_mismatch, driver_tail_mismatch; larger replica (1/12 of tail units) and OTA devices | `... drv_levels --corner ss_hot --samples 10` | met on the ten seeds with little room: VL at most 230 mV against 237.6 at ss_hot, tail margin at least 8.7 mV (extracted, the driver's layout helper run); a 30-seed scratch run gave sigma(VL) 4 to 6 mV |
| D7 amplitude margin thin before extraction | amp at ss_hot on the extracted core (locked row); the crossing slow MOS with fast passives, 1.08 V, 85 C kept as the configuration's own corner ss_bcs with its own row amplitude_on_fast_passives (at least 100 mV) | `... amp --corner ss_hot`; `... amp --corner ss_bcs` | met: 123.0 mV at ss_hot, 110.5 mV at ss_bcs (extracted) |
| D8 rise read by an untested path | orca/measure.py rise_figure, the path the rise bench calls (benches/macro_post.py): no baseband removal, a low-pass of moving averages over T, T and T/2 (nulls on every multiple of the carrier), the detector taken out by its own reading of an erf edge carried by the record's own settled carrier; tests at 8 phases, edges 150/230/300 ps, with and without a 3 mV baseband step and the bench's harmonics, and first-order edges | `python3 -m pytest -q tests/test_measure.py`; `... rise --corner ss_cold` | code and tests done: without a step all 24 cases within 0.3 ps; with the step 8 of 24 miss (5.4 to 7.6 ps), first-order edges 10 of 16 miss (up to 15.9 ps long): listed misses (tests/known_misses.txt, xfail). Rise moved: 379.6 ps at ss_cold (new reading; 410.2 ps by the old path), met |
| D9 burst counting | orca/measure.py: burst_count removes the median delay; find_bursts starts the carrier fit from the strongest line inside 4.00 GHz +-10%; tests: one burst of three 0.6 ns late gives 0, bursts beside 80 and 150 mV baseband humps all counted | `python3 -m pytest -q tests/test_measure.py`; `... keying --corner C` | done (both tests failed on the old code); keying rerun with it at the seven corners: 3 bursts at each (extracted); the row did not move |
| D10 ideal VDD, no decoupling | the host's supply through a package model (benches/host.inc, host_pkg: 1.5 nH and 0.2 ohm on VDD, VSS down-bonded; IREF on the board's supply, the tank's centre tap on the macro's VDD behind the package since S3) in every whole-macro deck and command bench; 44.3 pF of cap_cmim decoupling in the macro netlist, damped since S4 | `... amp --corner C`; `... power --corner tt` | amplitude 122.7 mV at ss_hot, 110.5 mV at ss_bcs; isolation 39.52 dB worst (ff_hot); power 15.36 mW at tt: all held (extracted, run at commit 4e72acd) |
| D11 XRB can't be drawn | ctl_driver XRB 1.6u x 0.5u (125 ohm), drawn | `signoff run signoff/ctl_driver.toml` | fixed: DRC and LVS clean |
| D12 comments and docs that disagree | series gate capacitance quoted from simulation (69 to 140 fF for 70 um); buffer load 82 ohm by the rppd rule; kick 1.2 fC, about 1 mV; VRF 0 V through an rppd; doc/atten.md says what was run | reading the files named | fixed |
| D13 trim details | orca/trim.py: the neighbour in the error's direction is tried when the error exceeds half the step towards it; test with unequal steps in both orders (fails on the old rule); untrimmed error signed, as before | `python3 -m pytest -q tests/test_trim.py`; `... trim --corner C` | done; trim rerun with it at tt, ss_hot, ff_hot: 0.382 / 0.241 / 0.178% trimmed, untrimmed -1.265 / -1.211 / -1.456% (extracted, with the re-sized trim bank); the code chosen did not move at tt (7) |

## Review of the second landing (S1 to S8)

| finding | covered by | command | state today |
|---|---|---|---|
| S1 the model's agreement is circular | the model bench takes its parameters from block simulations and is compared with a macro run it never reads | `... model --corner C` | **open**: the work of the issue "The model from its blocks, and the carrier-frequency trim search in logic"; the bench still reads one macro run for both (0.112 dB worst, ss_cold) |
| S2 S11 at the band centre not measured | s11 bench: two runs with the carrier moved by the trim code (15, below the band; 0, above it), each run's tones on one side of its carrier, images in the fit; every band tone read in one run at least, or the bench fails and names it; tests in tests/test_measure.py (a tone 100 MHz from a settling carrier, a tone on another's image, a tone read in neither run fails) | `... s11 --corner C`; `make test` | done: 11 of 11 tones at every corner, worst -14.45 dB (ff_cold; -13.73 dB before, 8 tones read); the old readings were biased about 1 dB by the tones' images (doc/failures.md, Measurement) |
| S3 tank's centre tap on the board supply | every whole-macro deck and command bench: `XTANK lp ln vdd ltank` (benches/host.inc says so) | the macro benches | done: oscillator, trim, drift, pulling and start-up rows rerun in the run above (trimmed 0.382% tt, drift 0.0622% at most, pulling 0.04 to 0.84%, start-up 5.23 ns worst) |
| S4 the supply network rings | damped decoupling in the macro (3.75 pF straight, 40.6 pF through 7.2 ohm of rppd); benches/supply_z.sp and own row supply_z_peak (10 ohm), at every corner and both crossings; doc/plots/supply_z.png; the host's 20 ns ramp stated in benches/host.inc with its reason; stress read over ramp, start-up and keying | `... supply_z --corner C`; `... stress --corner C` | met: peak 7.6 to 8.4 ohm (ss_bcs worst; 33 to 37 ohm undamped); stress 1346 / 1340 / 1430 mV worst; the ring is at 580 to 880 MHz, not the review's 196 MHz (1.5 nH with 44 pF rings at 620 MHz) |
| S5 the carrier moves between on and off | the off state fitted at its own frequency (orca.measure.on_off, the burst finder's in-band fit), test: a carrier moved 1% between segments reads both within 0.1 dB | `... amp --corner C`; `make test` | measurement done: isolation 39.52 dB worst (ff_hot); at ff_cold 42.48 dB against 42.86 read at the on frequency; **pulling still reported only** (0.04 to 0.84%): its bound and the buffer's reverse isolation are the work of the issue "The pulse keeps its Gaussian shape" |
| S6 the envelope does not follow its control | rows vc_tracking, driver_sum, driver_tau | `... keying --corner C`; `... drv_levels --corner C` | **open**: 13.6 to 15.4% of the swing, 5.6 to 8.1% of Vm, 247.6 ps (pending, with their attempts); the work of the issue "The pulse keeps its Gaussian shape" |
| S7 sign-off takes 45 minutes | the main configuration at five corners, the rows worst at a crossing in signoff/crossings.toml (`make crossings-all` and benches/crossings_worst.py show which); windows cut where the figure holds; ngspice's KLU solver; doc/ci_time.md with its generator doc/ci_time.py (tested) | `bash .ci/run`; `make crossings-all`; `make ci-time` | done: 671 s on 8 cores, about 37 min estimated for 2; each cut's figure before and after at its worst corner in doc/ci_time.md; 6 of 30 rows worst at a crossing, all in signoff/crossings.toml |
| S8 cell headers carry their history | each cell's header states the block, its ports and why its sizes are what they are today; earlier iterations moved to doc/failures.md; the README's results name their run once | reading cells/*.spice, doc/failures.md, README.md | done; the netlists' non-comment lines unchanged (a comparison of the files with every comment stripped) |

## The drawn core

| block | layout | own configuration | area | rules (LU.b, wide metal) |
|---|---|---|---|---|
| osc_core | layout/osc_core.py: pair in four rows A B B A, cross-connection mirrored, ptap guard ring | signoff/osc_core.toml: DRC, LVS, PEX, core_loop_gain | see README | 0 breaks |
| trim_bank | layout/trim_bank.py: one column of 15 unit rows, each unit with its own plates, feeds and pull-downs | signoff/trim_bank.toml: DRC, LVS, PEX, bank_binary, bank_monotonic | see README | 0 breaks |
| ctl_driver | layout/ctl_driver.py: pair ABBA ABBA, tail and replica units in one array | signoff/ctl_driver.toml: DRC, LVS, PEX, VL, tail, loop phase margin | see README | 0 breaks |
| atten | layout/atten.py: RF section mirrored about MID, bias row, replica beside the series devices | signoff/atten.toml: DRC, LVS, PEX, atten_block | see README | 0 breaks |

Layout fault: tests/faults/trim_bank_ties.patch leaves the trim bank's row ties out;
the rules bench's row rules_trim_bank catches it (the [[fault]] entry of
signoff/orca_keyer.toml). The rules script's own tests (tests/test_rules.py) draw
each break once.

## Crossings (outside CI)

In this release the two passives-against-transistors crossings at the supply and
temperature that needed mending (ss_bcs: 1.08 V, 85 C; ff_wcs: 1.32 V, -20 C) hold
the rows worst there in CI (signoff/crossings.toml). `make crossings-all` ran every
bench of the main configuration at those two corners on the clone of the CI run at
commit b6e37be, and benches/crossings_worst.py found 6 of the 30 rows that hold at
every corner worst there, each a row of signoff/crossings.toml (doc/ci_time.md, the
crossings). `make crossings` (both supplies and both temperature ends at each
crossing) was not run again in this release: the tables below are the last release's.

`bash benches/crossings.sh` (make crossings), configuration benches/crossings.toml:
block benches on the schematic, the whole-macro benches with the core extracted.
ss_bcs is slow MOS with fast passives, ff_wcs fast MOS with slow passives, each at
1.08 / 1.32 V and -20 / 85 C.

Block benches (schematic; the osc runs with the fixed MIM at 2.95 um, before the
re-centre on the drawn bank):

| crossing | driver: VL mV / tail margin mV / tau VC ps | loop PM deg | osc: loop gain 15 / amp 15 / amp 0 mV | atten_rel: iso dB / loss dB / lin % FS / loop settle ns |
|---|---|---|---|---|
| ss_cold, 1.32 V | 276 / 74.8 / 124.6 | 48.2 | 4.02 / 462 / 492 | 47.1 / 1.91 / 5.43 / 12.4 |
| ff_hot, 1.08 V | 222 / **0.9** / 126.3 | 68.3 | 3.28 / 429 / 426 | 38.6 / 2.85 / 6.58 / 12.8 |
| ss_bcs, 1.08 V, -20 C | 214 / 35.9 / 111.4 | 56.9 | 4.21 / 468 / 464 | 52.6 / 2.34 / 8.05 / 8.3 |
| ss_bcs, 1.32 V, -20 C | 267 / 53.0 / 112.3 | 54.2 | 4.31 / 498 / 486 | 48.0 / 2.05 / 4.51 / 12.5 |
| ss_bcs, 1.08 V, 85 C | 218 / **-10.8** / 123.6 | 69.8 | 3.57 / 452 / 455 | 44.9 / 2.78 / 6.58 / 8.5 |
| ss_bcs, 1.32 V, 85 C | 269 / 9.8 / 125.3 | 63.2 | 3.65 / 479 / 474 | 41.9 / 2.45 / 5.89 / 11.6 |
| ff_wcs, 1.08 V, -20 C | 231 / 71.9 / 130.4 | 49.2 | 3.61 / 415 / 444 | 43.6 / 2.12 / 7.49 / 12.5 |
| ff_wcs, 1.32 V, -20 C | 283 / 87.6 / 134.0 | 46.9 | 3.67 / 441 / 465 | 42.2 / 2.12 / 3.80 / **20.4** |
| ff_wcs, 1.08 V, 85 C | 229 / 22.5 / 138.0 | 61.6 | 3.07 / 397 / 432 | 38.9 / 2.58 / 6.70 / 18.0 |
| ff_wcs, 1.32 V, 85 C | 279 / 47.8 / 142.3 | 57.6 | 3.13 / 420 / 451 | 35.6 / 2.54 / 5.28 / 0.1 |

The driver and loop runs were made before the threshold-referenced attenuator was
merged (on the earlier 54 um attenuator), the osc runs while it was being merged, the
atten_rel runs on the final attenuator's schematic; tau on VC with the final
attenuator is in the README. VL stays within
0.22 VDD at every crossing (the rows' bounds in mV are the locked corners' supplies).
Misses in this table, both mended and kept: the driver's tail out of saturation at
ss_bcs, 1.08 V, 85 C, and the attenuator's loop settling at ff_wcs, 1.32 V, -20 C. The
driver was resized (pair 80 um, tail 36 + 3 units) and the attenuator's replica loop
degenerated (XRNC, 10 kohm); both crossings are now corners of the sign-off
configuration (ss_bcs, ff_wcs), where every row that lists no corners runs: in the
sign-off run at commit 4f8b38d the tail holds 10.8 mV at ss_bcs (row driver_tail), the
loop settles in 14.4 ns at ff_wcs (row atten_bias_loop_settle), and the amplitude holds
110.5 mV at ss_bcs (own row amplitude_on_fast_passives, D7). Fast and hot at the low
supply stays a row of its own (driver_tail_fast_low_supply, ff_hot at 1.08 V).

Whole macro, core extracted (amp with its mismatch samples; lin and s11 with
`--samples 0`, run at commit f7b1828 by `signoff sim benches/crossings.toml BENCH
--corner C --at vdd=1.08,1.32 --at temp=-20,85 --samples 0`, one bench and crossing a
run; signoff's own line for these runs: "Schematic of buffer", the four drawn blocks
extracted):

| crossing | amp on mV | isolation dB | lin % FS | S11 dB |
|---|---|---|---|---|
| ss_bcs, 1.08 V, -20 C | 129.3 | 50.4 | 5.96 | -18.91 |
| ss_bcs, 1.32 V, -20 C | 156.5 | 44.5 | 3.80 | -15.04 |
| ss_bcs, 1.08 V, 85 C | **110.2** | 43.0 | 4.28 | -22.76 |
| ss_bcs, 1.32 V, 85 C | 133.3 | 38.9 | 4.83 | -18.63 |
| ff_wcs, 1.08 V, -20 C | 140.3 | 40.3 | 6.68 | -17.61 |
| ff_wcs, 1.32 V, -20 C | 167.3 | 40.7 | 3.79 | -16.67 |
| ff_wcs, 1.08 V, 85 C | 119.0 | 43.7 | 5.29 | -21.81 |
| ff_wcs, 1.32 V, 85 C | 141.7 | 36.8 | 5.52 | -18.50 |

D7 holds: 110.2 mV at slow MOS with fast passives, 1.08 V, 85 C (slow with slow
passives is the locked ss_hot row). Linearity holds at every crossing (worst 6.68% FS
at ff_wcs, 1.08 V, -20 C; limit 10) and S11 too (worst -15.04 dB at ss_bcs, 1.32 V,
-20 C; limit -10).

## Second review of the plan (doc/design_review.rst)

| case | covered by | state today |
|---|---|---|
| 1 driver squares the Gaussian | keying prints vc_track_pct, own row vc_tracking (5%), every corner | **still open, listed**: 13.4 to 14.8% (extracted) |
| 2 off trim switches over 1.65 V | off plates at VDD/2; rows trim_switch_vgs / _vgd over all codes, every corner | fixed: at most 1.34 V |
| 3 RF bias with no block and no pin | VRF made in the attenuator, macro port VRF, benches return the match there | fixed in part: Vrf = 0 kept (0.15 V cost 7 points of linearity); the off-at-trough inequality is open, listed |

## Other runs

- Mismatch, fixed seeds (ten samples each, in CI): the trim row (tt), the driver's
  levels and tail (D6), the attenuator's offsets (D1), linearity (ss_hot) and
  isolation (ff_hot).
- Planted faults, in CI: the trim bank's ties left out (rules_trim_bank), the
  driver's VREF divider (driver_vl_max_tt), a trim bit built from two units
  (signoff/trim_bank.toml, bank_monotonic): all three caught in the run at commit
  4e72acd.
