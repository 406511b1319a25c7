# aaf: 2 MHz CCII anti-aliasing filter
PYTHON ?= python3
CONFIG := signoff/aaf.toml

.PHONY: tt test pytest signoff cases corners offset-rank noise-rank plots clean

# main job: the filter at the typical corner
tt:
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) transient --corner tt
	signoff sim $(CONFIG) idle --corner tt

# measurement tests, then the whole sign-off, then the open list
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# one bench at every corner, e.g. make corners BENCH=ccii_dc
corners:
	signoff sim $(CONFIG) $(BENCH)

# design aids, not CI checks: offset share and output noise of each device
offset-rank:
	$(PYTHON) -m measure.offset_rank --corner slow

noise-rank:
	$(PYTHON) -m measure.noise_rank --corner tt --temp 105

cases:
	$(PYTHON) tests/cases/make_cases.py

plots:
	$(PYTHON) doc/make_plots.py

clean:
	rm -rf build
