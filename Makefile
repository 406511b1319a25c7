# aaf: 2 MHz CCII anti-aliasing filter
PYTHON ?= python3
CONFIG := signoff/aaf.toml

CONFIGS := signoff/ccii.toml signoff/bias.toml signoff/vcm_buf.toml signoff/cap_pair.toml signoff/aaf.toml
CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_BENCHES := ccii_dc startup stability ac

.PHONY: tt test pytest signoff cases corners crossings offset-rank noise-rank noise-budget sweeps plots plots-transistor plots-model datasheet clean layout layout-png psrr-rank kick

# main job: the filter at the typical corner
tt:
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) transient --corner tt
	signoff sim $(CONFIG) idle --corner tt

# measurement tests, the layout, then the whole sign-off of each configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
		echo "--- signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# the signal-ground buffer's recovery from the sampler's 0.4 pC kick, every corner
kick: layout
	signoff sim $(CONFIG) kick -j 2 --out build/kick

# one bench at every corner, e.g. make corners BENCH=ccii_dc
corners:
	signoff sim $(CONFIG) $(BENCH)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner -j 2 \
			--out build/crossings/$$corner-$$bench | tee build/crossings/$$corner-$$bench.log; \
	done; done

# design aids, not CI checks: offset share, output noise and supply ripple of each device
offset-rank:
	$(PYTHON) -m measure.offset_rank --corner slow

noise-rank:
	$(PYTHON) -m measure.noise_rank --corner tt --temp 105

# output noise in three parts at the code trimmed at 27 C, and the passive floor
noise-budget:
	$(PYTHON) -m measure.noise_budget --corner tt --temp 105

# held ripple with each block's, then each device's, vdd connection quiet
psrr-rank:
	$(PYTHON) -m measure.psrr_rank --corner slow --temp 105
	$(PYTHON) -m measure.psrr_rank --corner tt --temp 105

cases:
	$(PYTHON) tests/cases/make_cases.py

# model filter at tt, slow and fast: every trim code, steps, a long held record;
# records in doc/records/ (failures too), parameter files in model/params/
sweeps: layout
	rm -rf build/sweeps
	mkdir -p build/sweeps
	@status=0; \
	signoff sim $(CONFIG) model_sweeps -j 3 --out build/sweeps/run > build/sweeps/run.log 2>&1 || status=$$?; \
	cat build/sweeps/run.log; \
	$(PYTHON) -m model.records $$status

# datasheet plots from the last signoff run; plots-transistor leaves out the model's,
# plots-model draws the model's alone
plots:
	$(PYTHON) doc/make_plots.py

plots-transistor:
	$(PYTHON) doc/make_plots.py --transistor-only

# the model's plots alone from the last make sweeps, their captions replaced
plots-model:
	$(PYTHON) doc/make_plots.py --model-only

# the datasheet's tables from the last signoff run and signoff/pending
datasheet:
	$(PYTHON) doc/make_datasheet.py

# block layouts: Magic with the kit's generators, one script a block
# (layout/rows.tcl holds the procs they share), then their pictures
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
BLOCKS := $(filter-out rows,$(basename $(notdir $(wildcard layout/*.tcl))))

layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl > build/layout/$$block.log 2>&1 < /dev/null; \
		grep "^$$block:" build/layout/$$block.log; \
		test -s build/layout/$$block.gds || { tail -20 build/layout/$$block.log; exit 1; }; \
	done

layout-png: layout
	for block in $(BLOCKS); do \
		$(PYTHON_EXE) doc/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

clean:
	rm -rf build
