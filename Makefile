# nelda-strobe

PYTHON ?= python3
CONFIG := signoff/strobe.toml

.PHONY: all test dispersion signoff record decks review-runs core-ramps divider-ratio bias-kick latch-corners pending clean

all: decks

# generated decks
decks: benches/decide.sp

benches/decide.sp: benches/make_decide.py
	$(PYTHON) benches/make_decide.py

test: decks
	$(PYTHON) -m pytest -q tests

# the main job: the dispersion measurement at typical, with its edge table
dispersion: decks
	signoff sim $(CONFIG) dispersion --corner tt

signoff: decks
	signoff run $(CONFIG)

# a whole sign-off run kept in doc/runs, failures too, with the commit it ran on
record: decks
	mkdir -p doc/runs
	{ echo "commit $$(git rev-parse --short HEAD)"; signoff run $(CONFIG); echo; cat build/signoff/strobe/spec/table.md; } > doc/runs/signoff_strobe.txt 2>&1 || true
	tail -n 25 doc/runs/signoff_strobe.txt

pending:
	@cat signoff/pending

# runs outside CI; each writes its log under doc/runs/
review-runs: core-ramps divider-ratio bias-kick latch-corners

core-ramps:
	mkdir -p doc/runs
	for corner in tt ss_hot; do signoff sim $(CONFIG) core_ramps --corner $$corner; done 2>&1 | tee doc/runs/core_ramps.txt

divider-ratio:
	mkdir -p doc/runs
	signoff sim $(CONFIG) divider_ratio --corner tt --samples 300 2>&1 | tee doc/runs/divider_ratio.txt

bias-kick:
	mkdir -p doc/runs
	signoff sim $(CONFIG) bias_kick --corner tt 2>&1 | tee doc/runs/bias_kick.txt

latch-corners:
	mkdir -p doc/runs
	for corner in tt ss_hot ss_cold ff_cold; do signoff sim $(CONFIG) latch_op --corner $$corner; done 2>&1 | tee doc/runs/latch_op.txt

clean:
	rm -rf build .pytest_cache
