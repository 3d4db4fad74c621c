# ORCA-KEYER: make targets. `signoff` (the project's sign-off command) must be on PATH.
CONFIG := signoff/orca_keyer.toml
PY     ?= python3

.PHONY: all test check signoff keying trim-table pending clean

all: test keying

# product-code tests (measurement, trim)
test:
	$(PY) -m pytest -q tests

# the README's test command: the tests, then the whole sign-off run
check: test signoff

# the main job: the whole macro keying a TH-PPM train at tt, bursts printed,
# docs/plots/keying_tt.png drawn from the run's waveform
keying:
	signoff sim $(CONFIG) keying --corner tt
	$(PY) benches/plot_keying.py build/signoff/orca_keyer.sim.keying/spec/keying/tt/keying.wrdata docs/plots/keying_tt.png

# the frequency-per-code ratio table used by the production trim, made on the
# transistor macro at tt and committed as orca/trim_table.csv
trim-table:
	signoff sim $(CONFIG) trim_table --corner tt
	cp build/signoff/orca_keyer.sim.trim_table/spec/trim_table/tt/trim_table.csv orca/trim_table.csv

# the whole sign-off run (what CI runs after the tests)
signoff:
	signoff run $(CONFIG)

pending:
	cat signoff/pending

clean:
	rm -rf build
