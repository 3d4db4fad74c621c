# ORCA-KEYER: make targets. `signoff` (the project's sign-off command) must be on PATH.
CONFIG := signoff/orca_keyer.toml
PY     ?= python3

.PHONY: all test check signoff keying trim-table pending clean gds pex layout-png crossings crossings-all ci-time model-tb model-params model-train model-trim-sweep

# the drawn core: one KLayout Python script a block places the kit's PCells and
# wires them; the GDS is built here, never committed
DRAWN   := osc_core trim_bank ctl_driver atten
GDS     := $(DRAWN:%=build/gds/%.gds)
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: test keying

gds: $(GDS)

# the extracted core for simulation: Magic's extraction (signoff extract, which
# also runs the layout-against-schematic match) with each MOS's fingers merged
# into one device (layout/pex_merge.py); the configurations point `extracted` here
PEX := $(DRAWN:%=build/pex/%.spice)
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds cells/%.spice layout/extract.toml layout/pex_merge.py
	signoff extract layout/extract.toml $*
	$(PY) layout/pex_merge.py build/extracted/$*.spice $@

# each KLayout run gets its own TMPDIR: the kit's PCell library writes its
# preprocessed modules to the temporary folder under fixed names, so two runs at once
# (the planted faults' builds run side by side) would take each other's files; the old
# GDS is removed first, so that a run that fails leaves none behind
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds build/tmp/$*
	@rm -f $@
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r $< -rd out=$@
	@test -s $@ || { echo "make: $< wrote no GDS" >&2; exit 1; }

layout-png: $(GDS)
	for b in $(DRAWN); do $(KLAYOUT) -zz -r layout/png.py -rd gds=build/gds/$$b.gds -rd png=doc/plots/layout_$$b.png; done

# product-code tests (measurement, trim)
test:
	$(PY) -m pytest -q tests

# the README's test command: the tests, then the whole sign-off run
check: test signoff

# the main job: the whole macro keying a TH-PPM train at tt, bursts printed,
# doc/plots/keying_tt.png drawn from the run's waveform
keying: gds pex
	signoff sim $(CONFIG) keying --corner tt
	$(PY) benches/plot_keying.py build/signoff/orca_keyer.sim.keying/spec/keying/tt/keying.wrdata doc/plots/keying_tt.png

# the frequency-per-code ratio table used by the production trim, made on the
# transistor macro at tt and committed as orca/trim_table.csv
trim-table: gds pex
	signoff sim $(CONFIG) trim_table --corner tt
	cp build/signoff/orca_keyer.sim.trim_table/spec/trim_table/tt/trim_table.csv orca/trim_table.csv

# the whole sign-off run (what CI runs after the tests): the macro's configuration
# (kind models, the drawn blocks extracted, the lock's five corners), the rows whose
# worst case lies at a crossing (signoff/crossings.toml) and each drawn block's own
# (kind analog: DRC, LVS, extraction and its row); every configuration runs, and a
# failure in any is the exit status
SIGNOFF_CONFIGS := $(CONFIG) signoff/crossings.toml $(DRAWN:%=signoff/%.toml)
signoff: gds pex
	@status=0; for c in $(SIGNOFF_CONFIGS); do \
	  signoff run $$c || status=1; done; exit $$status

# crossings outside CI (slow and cold at both supplies, fast and hot at the low
# supply, passives against transistors): logs and a summary in build/crossings/
crossings: gds pex
	bash benches/crossings.sh

# the seconds of every bench, corner, sample and fault of the last sign-off run, from
# each configuration's build/signoff/*/report.json and run folders, into the tables of
# doc/ci_time.md; RUN names the run, CORES and WALL are what .ci/run printed for it
# (make ci-time RUN="..." CORES=8 WALL=1100)
ci-time:
	$(PY) doc/ci_time.py --run "$(RUN)" --cores "$(CORES)" --wall "$(WALL)" \
	  $(SIGNOFF_CONFIGS:signoff/%.toml=build/signoff/%/report.json)

# every bench of the main configuration at the two crossings, outside CI, then the
# rows worst there set against a whole run of the main configuration (make signoff
# first): benches/crossings_worst.py fails if such a row is not in
# signoff/crossings.toml. signoff sim judges the rows that list other corners by those
# corners' bounds (a share of another supply) and so exits non-zero here: only a bench
# that gave no figure stops the target. Logs in build/crossings_all.log.
crossings-all: gds pex
	signoff sim benches/crossings.toml atten_rel atten_loop drv_levels loop osc trim_sweep keying amp \
	  power startup rise lin s11 trim drift model stress supply_z --corner ss_bcs,ff_wcs --samples 0 \
	  --out build/crossings_all > build/crossings_all.log 2>&1 || true
	@if grep -E '; see |exited with|no line .name = number' build/crossings_all.log; then \
	  echo "crossings-all: a bench gave no figure (build/crossings_all.log)" >&2; exit 1; fi
	$(PY) benches/crossings_worst.py build/signoff/orca_keyer/spec/values.csv build/crossings_all/spec/values.csv

# the real-number model (model/orca_keyer.sv) and its testbench in Icarus: one
# Gaussian control pulse (sigma 0.4 ns) at code 8 from a parameter file
# (MODEL_PARAMS: by default the test table of tests/cases; the model bench writes a
# corner's own into its run folder), the port waveform in build/model/gauss.txt
MODEL_PARAMS ?= tests/cases/model_params_example.txt
MODEL_SV := model/orca_keyer.sv model/tb_orca_keyer.sv

build/model/tb.vvp: $(MODEL_SV)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SV)

model-tb: build/model/tb.vvp
	vvp -n build/model/tb.vvp +params=$(MODEL_PARAMS) +out=build/model/gauss.txt \
	  +mode=gauss +t0_ns=5 +sig_ns=0.4 +code=8 +tstop_ns=10
	@echo "port waveform: build/model/gauss.txt"

# the long sweeps on the model (outside CI; results committed as small text and a
# PNG in doc/): each corner's parameters from the model bench at that corner (one
# signoff sim each, one ngspice at a time; make -j2 runs two corners at once), at the
# five corners and the two crossings of passives against transistors (ss_bcs, ff_wcs:
# benches/crossings.toml, the main configuration with those two corners)
MODEL_CORNERS := tt ss_hot ss_cold ff_hot ff_cold ss_bcs ff_wcs
MODEL_DEPS := $(MODEL_SV) benches/model_bench.py benches/host.inc top/orca_keyer.spice \
  top/offcore.spice $(wildcard cells/*.spice) $(PEX)

build/model/params_%.txt: $(MODEL_DEPS)
	@mkdir -p build/model
	signoff sim benches/crossings.toml model --corner $* --samples 0 -j 1 --out build/model/bench_$*
	cp build/model/bench_$*/spec/model/$*/model_params.txt $@

model-params: $(MODEL_CORNERS:%=build/model/params_%.txt)

build/model/train.vvp: $(MODEL_SV)
	@mkdir -p build/model
	iverilog -g2012 -Ptb_orca_keyer.DT_PS=1.0 -o $@ $(MODEL_SV)

# a TH-PPM train of 1024 pulses at each corner: PSD, -10 dB bandwidth, burst shape
# against the control Gaussian (doc/model_train.md, doc/plots/model_train.png)
model-train: model-params build/model/train.vvp
	$(PY) model/sweeps.py train $(MODEL_CORNERS)

# the production trim procedure on the model at each corner, every code's frequency
# (doc/model_trim_sweep.md)
model-trim-sweep: model-params build/model/tb.vvp
	$(PY) model/sweeps.py trim $(MODEL_CORNERS)

pending:
	cat signoff/pending

clean:
	rm -rf build
