# ORCA-KEYER review table

For each finding of the design review of the plan (ORCA-KEYER design review, R1 to
R13) and each case of the second review (doc/design_review.rst): the test or run that
covers it, its command, and its state today. Every figure is from the run
`signoff run signoff/orca_keyer.toml` of 2026-12-24 on this commit's cells,
**schematic** (transistors with estimated wire loads; nothing is drawn), unless a
line says otherwise. Corners: tt, ss_hot, ss_cold, ff_hot, ff_cold.

## Findings

| finding | covered by | command | state today |
|---|---|---|---|
| R1 driver's VL can't be held by a fixed tail | replica-biased tail (a loop, VREF = 0.167 VDD + an rppd term); drv_levels prints VL, Vm, VC + VS, the tail's Vds margin at all five corners; own rows driver_vl_*, driver_tail, driver_sum | `signoff sim signoff/orca_keyer.toml drv_levels --corner C` | VL met at every corner (225 to 281 mV against 0.12 V to 0.22 VDD); tail saturated (margin 6.6 mV ss_hot to 64 mV ff_cold); **VC + VS constancy missed**: 3.7 to 4.8% of Vm against 2% (pending) |
| R2 RF swing adds to the gate drive | stress bench: largest \|VGS\|, \|VGD\|, \|VDS\| of every MOS over a whole-macro keying transient, own rows stress_* (1.65 V), every corner; atten_rel prints the off series devices' VGS minus Vt at the RF trough | `signoff sim ... stress --corner ff_cold`; `... atten_rel --corner ff_hot` | stress met: 1.34 / 1.37 / 1.20 V at ff_cold (VGS, VGD, VDS), 1.38 V VGD at ff_hot; **off series devices conduct at the trough** at the fast corners: 161 mV over Vt at ff_hot, 105 mV at ff_cold (Vrf = 0, see R3); isolation still met (35.2 dB ff_hot) |
| R3 static linearity misses with the first guess | derived relation in docs/atten.md and orca/atten_relation.py; atten_rel (derived against simulated Vo(Vctrl), real driver, all five corners); lin bench on the macro | `... atten_rel --corner C`; `... lin --corner C` | **missed**: lin 13.89% FS ss_cold, 11.91 ss_hot, 11.78 ff_hot, 10.51 ff_cold, 9.04 tt (limit 10%); seven attenuator attempts recorded in docs/failures.md; pending, out of reach so far |
| R4 buffer driven hard by the tank | class-A buffer behind a 122 fF MIM gate divider (0.13 V peak at the gate); S11 measured running with probe tones beside the rest-point .ac; power from a transient | `... s11 --corner C`; `... power --corner tt` | met: S11 running -16.0 dB ff_cold to -26.8 dB ss_hot, rest point -15.9 to -26.5 dB; power 14.43 mW at tt |
| R5 trim range faces the wrong way | code 8 centred about 1.2% below 4.00 GHz; trim command bench prints untrimmed error, code and trimmed error at the three 27 C corners; trim_sweep prints the bank's range at every corner | `... trim --corner C` (rows carrier_error_*); `... trim_sweep --corner C` | met: untrimmed -1.19% tt, -1.30% ss_hot, -1.20% ff_hot; codes 7, 7, 6; trimmed 0.386, 0.386, 0.385%; bank range +7.0 to +8.8% up, -5.3 to -6.6% down |
| R6 shared VC net carries RF around the shunt | every series gate behind its own 500 ohm rppd; isolation from the whole macro (amp) and from atten_rel driven by the real driver, which also prints the 4 GHz signal on VC | `... amp --corner C`; `... atten_rel --corner C` | met: macro isolation 35.2 dB ff_hot, 50.3 to 52.4 dB elsewhere; block 32.2 dB ff_hot, 47.4 to 50.4 dB elsewhere; RF on VC 14 to 16 mV off, about 100 mV on |
| R7 driver RC against width and power | tau on VC and VS from drv_levels (own row driver_tau at ss_cold); rise bench at ss_cold | `... drv_levels --corner ss_cold`; `... rise --corner ss_cold` | met: tau VC 128.5 ps, VS 122.6 ps at ss_cold (137.0 / 131.1 ps at ss_hot, where no row holds it); rise 327.5 ps |
| R8 keying passes a dead carrier | envelope by I/Q at the fitted carrier; a burst needs 50 mV and a carrier within 10% of 4.00 GHz; tests with a baseband-only record (no burst) and a carrier plus a baseband step (the carrier's own rise); every macro transient states its kick | `make test` (tests/test_measure.py) | met: both tests pass; the known-edge test reads within 5 ps in 11 of 12 cases (one listed miss, 6.1 ps) |
| R9 power budget arithmetic | power bench | `... power --corner tt` | 14.43 mW at tt (budget 14.0) |
| R10 envelope detector test | tests/test_measure.py, known 150 / 220 / 300 ps Gaussian-like edges at four phases | `make test` | 11 of 12 within 5 ps; 150 ps at 1.9 rad reads 6.1 ps long (listed miss) |
| R11 oscillator voltage target | osc bench prints \|VGS\|, \|VGD\| of the core's devices; stress bench for the macro | `... osc --corner ff_cold` | met: 0.99 / 0.98 V at ff_cold |
| R12 trim switches at the trough | off plates biased near VDD/2 (second review, case 2); trim_sweep prints the bank's largest \|VGS\| and \|VGD\| over all codes | `... trim_sweep --corner C` | met: 1.34 / 1.33 V at ff_hot, 1.34 / 1.33 V at ff_cold |
| R13 CI time | whole-macro transients 4 to 60 s each; spec check about 200 to 230 s on 8 cores | `make check` | met |

## Second review of the plan (doc/design_review.rst)

| case | covered by | state today |
|---|---|---|
| 1 driver squares the Gaussian | keying prints vc_track_pct, own row vc_tracking (5%), every corner | **still open, listed**: 15.0 to 21.3% |
| 2 off trim switches over 1.65 V | off plates at VDD/2; rows trim_switch_vgs / _vgd over all codes, every corner | fixed: at most 1.34 V |
| 3 RF bias with no block and no pin | VRF made in the attenuator, macro port VRF, benches return the match there | fixed in part: Vrf = 0 kept (0.15 V cost 7 points of linearity); the off-at-trough inequality is open, listed |

## Technique first: relation and driver benches at all five corners

Attenuator block, atten_rel (driven by the real control driver, RF from 75 ohm, load
the L-match and 50 ohm), schematic:

| corner | isolation dB | on loss dB | linearity, tran % FS | derived vs simulated, % FS (shape only) | off series VGS - Vt at the trough, mV | VL mV | Vm mV |
|---|---|---|---|---|---|---|---|
| tt | 48.67 | 2.30 | 11.13 | 7.51 (4.67) | 39 | 253 | 1435 |
| ss_hot | 48.20 | 2.85 | 10.81 | 7.74 (3.81) | 18 | 232 | 1275 |
| ss_cold | 50.43 | 2.34 | 16.26 | 7.44 (3.54) | -23 | 225 | 1280 |
| ff_hot | 32.15 | 2.59 | 11.02 | 12.34 (10.22) | 161 | 281 | 1585 |
| ff_cold | 47.42 | 2.13 | 10.82 | 12.57 (10.68) | 105 | 275 | 1595 |

Control driver, drv_levels (loaded by the real attenuator), schematic:

| corner | VL mV | VH mV | Vm mV | VC + VS deviation % | tail Vds margin mV | tau VC / VS ps | tracking % | Itail mA | VL settles (1%) ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 253.1 | 1194.6 | 1447.7 | 4.48 | 47.0 | 128.5 / 110.8 | 13.9 | 2.59 | 3.88 |
| ss_hot | 232.0 | 1068.7 | 1300.7 | 4.78 | 6.6 | 137.0 / 131.1 | 14.7 | 2.12 | 5.06 |
| ss_cold | 224.9 | 1077.3 | 1302.2 | 4.69 | 45.1 | 128.5 / 122.6 | 16.2 | 2.14 | 4.57 |
| ff_hot | 281.4 | 1309.0 | 1590.4 | 3.68 | 28.3 | 130.4 / 103.9 | 10.9 | 3.13 | 4.22 |
| ff_cold | 274.5 | 1317.6 | 1592.1 | 3.69 | 64.4 | 123.2 / 95.7 | 12.4 | 3.17 | 4.16 |

What they say, plainly:

- **Isolation** closes at 1.2 V with margin at four corners (47 to 52 dB) and with
  little margin at ff_hot (32 dB block, 35 dB macro; limit 30): there the series
  devices' threshold is lowest (0.28 V) and, with Vrf = 0, the off series devices
  conduct on the RF troughs. It is carried by the shunt.
- **Linearity does not close** with this network and these levels: at ss_cold the
  series threshold (0.53 V) lies far above the window's start (0.2 Vm = 0.26 V), so
  the lower third of the window is flat and the whole transition is squeezed into
  its upper half (16.3% FS on the block, 13.9% on the macro). A lower threshold
  needs longer series devices, whose gate capacitance breaks the 130 ps time
  constant; a positive Vrf moves the turn-on further in. The derived relation
  reproduces the simulated curve's shape within 3.5 to 10.7% FS (7.4 to 12.6% with
  the amplitude scale, which leaves out the devices' capacitance).
- The driver holds VL inside its window at every corner, but squares the Gaussian
  (tracking 11 to 16% on the block, 15 to 21% in the macro) and lets VC + VS move 3.7
  to 4.8% (the tail node's motion and the replica loop's recovery, not the
  attenuator's load): both stay pending.

## Other runs

- osc bench (the core with the real trim bank, buffer and dummy), schematic: carrier
  at code 8 3.943 to 3.951 GHz; amplitude 419 to 443 mV per side; loop gain at code 8
  3.19 to 3.92, at code 15 3.00 to 3.56 (3.04 at ss_hot); tail 2.11 to 2.32 mA.
  Four crossings were run outside CI on an earlier core (ff_hot and ff_cold at
  1.08 V, ss_cold and ss_hot at 1.32 V: amplitude 427 to 469 mV, loop gain 3.14 to
  3.90); they have not been rerun on this core, and no other block's crossings were run.
- Mismatch: 10 fixed-seed samples at tt on the trim row only (0.036 to 0.475%).
- Not run: extracted layouts (none drawn), the model, planted faults.
