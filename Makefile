PYTHON ?= python3
export TMPDIR := /tmp

# A whole-macro ngspice run spends its first minutes expanding the kit's binned model cards for each
# of its 4,100 transistors, in small allocations over a heap of about 4 GB. Huge pages for glibc's
# heap and a larger heap step make that expansion about a quarter faster; the simulation is the same.
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1:glibc.malloc.top_pad=268435456

# A whole-macro run holds about 3.1 GB in ngspice with the core extracted, so the runs at once are
# at most (MemAvailable - 4 GB) / 3.1 GB, and at most the cores.
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable/ {n = int(($$2 / 1048576 - 4) / 3.1); if (n > cores) n = cores; if (n < 1) n = 1; print n}' /proc/meminfo)

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all signoff build test stimulus plots charge crossings clean

all: signoff

build: build/haust_ctrl.spice build/host_cells.spice build/haust_core.gds

build/haust_ctrl.spice: rtl/haust_ctrl.sv flow/synth_ctrl.ys flow/ctrl_netlist.py
	mkdir -p build
	yosys -q -s flow/synth_ctrl.ys
	$(PYTHON) flow/ctrl_netlist.py build/haust_ctrl.json $@

build/host_cells.spice: flow/kit_cells.py flow/ctrl_netlist.py
	mkdir -p build
	$(PYTHON) flow/kit_cells.py $@ dfxtp_1 buf_2 inv_1 or2_2 buf_1

# The drawn core. KLayout's Python module is in PYTHON_EXE where that is set.
PYTHON_EXE ?= python3
build/haust_core.gds: layout/core.py cells/haust_bitcell.spice cells/haust_replica.spice cells/haust_saedrv.spice cells/haust_sa.spice
	mkdir -p build
	$(PYTHON_EXE) layout/core.py $@

# The project's block benches and the drawn core's own sign-off hold no whole-macro run; each of
# their runs holds at most 1.1 GB. Where the macro's jobs leave cores over, the two run one after
# the other on those cores beside the macro's sign-off, and their logs follow the macro's.
SIDE_CONFIGS := signoff/haust_blocks.toml signoff/haust_core.toml
SIDE_CORES ?= $(shell echo $$(( $$(nproc) - $(JOBS) )))

signoff: build
	@if [ $(SIDE_CORES) -ge 1 ]; then \
		echo "signoff run $(SIDE_CONFIGS) -j $(SIDE_CORES), in turn beside the others; their logs follow"; \
		( side=0; for config in $(SIDE_CONFIGS); do \
			signoff run $$config -j $(SIDE_CORES) > build/$$(basename $$config .toml).signoff.log 2>&1 || side=1; \
		done; exit $$side ) & chain=$$!; \
		status=0; \
		for config in $(filter-out $(SIDE_CONFIGS),$(SIGNOFF_CONFIGS)); do \
			echo "signoff run $$config"; \
			signoff run $$config -j $(JOBS) || status=1; \
		done; \
		wait $$chain || status=1; \
		for config in $(SIDE_CONFIGS); do \
			echo "signoff run $$config"; \
			cat build/$$(basename $$config .toml).signoff.log; \
		done; \
		exit $$status; \
	else \
		for config in $(SIGNOFF_CONFIGS); do \
			echo "signoff run $$config"; \
			signoff run $$config -j $(JOBS) || exit 1; \
		done; \
	fi

test:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest numpy
	$(PYTHON) -m pytest -q tests

# The bench stimulus and the test cases are generated and committed; rerun after changing
# meas/stimulus.py or a case generator.
stimulus:
	$(PYTHON) meas/stimulus.py benches/stim
	$(PYTHON) benches/swrite_deck.py benches/swrite.sp
	$(PYTHON) tests/cases/make_macro_cases.py
	$(PYTHON) tests/cases/make_sense_cases.py
	$(PYTHON) tests/cases/make_split_cases.py
	$(PYTHON) tests/cases/make_block_cases.py
	$(PYTHON) tests/cases/make_waveform_cases.py
	$(PYTHON) tests/cases/snm_make_cases.py

# The datasheet's plots, from the run folders of these signoff sim runs. A run that misses a row
# still leaves its record; doc/plots.py fails on any record that is missing or cut short.
plots: build
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	-signoff sim signoff/haust.toml access --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/signoff/haust.sim.access
	-signoff sim signoff/haust.toml split --corner tt,ss,ff,sf,fs --samples 0 -j $(JOBS) --out build/signoff/haust.sim.split
	-signoff sim signoff/haust.toml snm --corner ff --at vdd=1.62
	-signoff sim signoff/haust.toml wake --corner ss
	$(PYTHON) doc/plots.py
	klayout -zz -r layout/plot.py -rd gds=build/haust_core.gds -rd png=doc/plots/core_layout.png

# Charge per block per write and per read at tt, from the ammeter copies of the avgcur bench: one
# with the schematic core metered block by block, one with the extracted core metered at its pins.
charge: build
	$(PYTHON) benches/charge_deck.py benches/charge.sp
	$(PYTHON) benches/charge_deck.py --extracted benches/charge_extracted.sp
	signoff sim signoff/haust.toml charge charge_extracted --corner tt --at spd=1 -j 2 --out build/signoff/charge

# Each block's shortest bench at the crossings of the specification's ranges (crossings/haust.toml),
# once, outside CI; the log goes to build/crossings.log and the results to doc/crossings.md.
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
crossings: build
	signoff sim crossings/haust.toml snm wmargin offset wldrv outlatch pwr ctrlwake --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/crossings_blocks 2>&1 | tee build/crossings.log
	signoff sim crossings/haust.toml split access --corner $(CROSSINGS) --samples 0 --at spd=1 -j $(JOBS) --out build/signoff/crossings_macro 2>&1 | tee -a build/crossings.log

clean:
	rm -rf build
