#!/usr/bin/env bash
# ORCA-KEYER crossings, outside CI (`make crossings`): each block's shortest bench,
# and the whole-macro amp, lin and s11 benches, at the crossings that the
# specification's ranges allow. Every run's output goes to build/crossings/, one log
# a bench and crossing; the lines that judge rows are collected into
# build/crossings/summary.txt. A row's bound is the locked corner's: a bound in mV that
# stands for a share of VDD (the driver's VL) reads as missed at another supply, so
# the summary is read by hand, not judged. A run that gives no value for a row (a
# simulation that failed) stops the script.
#   slow and cold at both supplies:      ss_cold at 1.08 V (a locked corner) and 1.32 V
#   fast and hot at the low supply:      ff_hot at 1.08 V
#   passives against transistors:        ss MOS with bcs passives, ff MOS with wcs
#                                        passives, each at 1.08 / 1.32 V and -20 / 85 C
set -euo pipefail
cd "$(dirname "$0")/.."
CFG=benches/crossings.toml
OUT=build/crossings
mkdir -p "$OUT"
: > "$OUT/summary.txt"
BLOCK_BENCHES=${BLOCK_BENCHES-"osc drv_levels loop atten_rel"}
MACRO_BENCHES=${MACRO_BENCHES-"amp lin s11"}

run() {  # bench tag signoff-sim-arguments...
  local bench=$1 tag=$2; shift 2
  echo "== $bench $tag: signoff sim $CFG $bench $*" | tee -a "$OUT/summary.txt"
  signoff sim "$CFG" "$bench" "$@" > "$OUT/${bench}_${tag}.log" 2>&1 || true
  if grep -q "not measured\|gave no value" "$OUT/${bench}_${tag}.log" \
     || ! grep -q "^row " "$OUT/${bench}_${tag}.log"; then
    echo "crossings: $bench $tag did not simulate (see $OUT/${bench}_${tag}.log)" >&2; exit 1
  fi
  grep -E "^$bench |^row " "$OUT/${bench}_${tag}.log" >> "$OUT/summary.txt" || true
}

# block benches on the schematic (the crossings close the corners before drawing);
# the whole-macro benches on what the configuration simulates (the drawn blocks
# extracted, once they have their layout key)
for b in $BLOCK_BENCHES; do
  run "$b" ss_cold_1v32 --corner ss_cold --at vdd=1.32 --schematic
  run "$b" ff_hot_1v08 --corner ff_hot --at vdd=1.08 --schematic
  run "$b" ss_bcs --corner ss_bcs --at vdd=1.08,1.32 --at temp=-20,85 --schematic
  run "$b" ff_wcs --corner ff_wcs --at vdd=1.08,1.32 --at temp=-20,85 --schematic
done
# amp with its mismatch samples (the isolation row has them); lin and s11 at the
# nominal sample only (--samples 0), for time
for b in $MACRO_BENCHES; do
  samples=(); [ "$b" = amp ] || samples=(--samples 0)
  run "$b" ss_bcs --corner ss_bcs --at vdd=1.08,1.32 --at temp=-20,85 "${samples[@]}"
  run "$b" ff_wcs --corner ff_wcs --at vdd=1.08,1.32 --at temp=-20,85 "${samples[@]}"
done
echo "crossings: done; summary in $OUT/summary.txt"
