XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/agrvernier.toml
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Crossings of the trim budget: corner and extra settings for signoff sim
CHAIN_POINTS := "tt" "slow" "slow --at temp=85" "fast --at temp=-40" "fast"

.PHONY: all netlists rtl layout devices layout-picture test signoff codes cell-chain core-corners cell-mismatch capture-mismatch \
	input-recovery rail-mismatch channel-samples crossings ldo-loop plots clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for a subcircuit and for unresolved parts,
# and for an unnamed net that reaches one pin only (a wire that misses its pin).
# Netlisting runs one sheet at a time, because parallel xschem runs can exit with no netlist.
.NOTPARALLEL: netlists
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }
	@! grep -qi -E 'not found|error' build/xschem/$*.log || { cat build/xschem/$*.log; rm -f $@; exit 1; }
	@dangling=$$(grep -o -E '\bnet[0-9]+\b' $@ | sort | uniq -u); [ -z "$$dangling" ] || \
		{ echo "$@: $$dangling reach one pin only, a wire is missing"; rm -f $@; exit 1; }

rtl: build/rtl/vernier_encoder.vvp

# ngspice's d_cosim (ivlng) runs the encoder on Icarus 13's runtime, which refuses a file compiled by
# another version, so a different iverilog first on PATH stops the build here rather than every bench.
IVERILOG ?= iverilog
build/rtl/vernier_encoder.vvp: rtl/vernier_encoder.sv
	@mkdir -p build/rtl
	@$(IVERILOG) -V 2>&1 | head -n 1 | grep -q 'version 13\.' || \
		{ echo "$(IVERILOG) is not Icarus Verilog 13: $$($(IVERILOG) -V 2>&1 | head -n 1)"; exit 1; }
	$(IVERILOG) -g2012 -o $@ $<

layout: build/layout/vernier_core.gds

build/layout/vernier_array.gds: layout/vernier_array.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep -q '^vernier_array: ' build/layout.log || { cat build/layout.log; exit 1; }

# the core places the array's saved cell, so it is drawn after the array
build/layout/vernier_core.gds: layout/vernier_core.tcl build/layout/vernier_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout_core.log 2>&1 || { cat build/layout_core.log; exit 1; }
	@grep -q '^vernier_core: ' build/layout_core.log || { cat build/layout_core.log; exit 1; }

# every schematic device drawn as a device of its own, with the schematic's size
devices: netlists layout
	signoff extract signoff/vernier_core.toml vernier_core
	python3 -m agrvernier.devices spice/vernier_core.spice --include spice/vernier_array.spice \
		--include build/xschem/vernier_cell.spice --include build/xschem/edge_capture.spice \
		--include build/xschem/level_shifter.spice --cell vernier_core build/extracted/vernier_core.spice

layout-picture: layout
	$(PYTHON_EXE) doc/plot_layout.py

test: netlists rtl layout devices
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do signoff run $$config | tee build/signoff.log; \
		tail -n 1 build/signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; done
	@echo "PENDING"; cat signoff/pending

signoff: netlists rtl layout
	signoff run $(CONFIG)

# trim at tt, then one conversion at each of the 16 code centres through the encoder, the
# conversions spread over the cores
JOBS ?= $(shell nproc)
codes: netlists rtl
	signoff sim -D channel_jobs=$(JOBS) $(CONFIG) channel --corner tt --samples 0

# step at codes 0, 7 and 15 on a short chain of cells, at tt and the four crossings of ss and ff with -40 and 85 C,
# each point in build/cell_chain/POINT (tt, slow, slow_temp85, fast_temp-40, fast)
cell-chain: netlists
	@for point in $(CHAIN_POINTS); do name=$$(echo "$$point" | sed 's/ --at /_/; s/=//'); \
		signoff sim $(CONFIG) cell_chain --corner $$point --out build/cell_chain/$$name || exit 1; done

# T1 and the arrival difference at cell 1 against the pin interval, at each corner
core-corners: netlists
	@for corner in tt slow fast; do signoff sim $(CONFIG) core --corner $$corner || exit 1; done

# stage-pair, tap-path and arbiter sigma with each device group's share, at tt and ss/85 C
# (16 fixed seeds; the bench runs four ngspice jobs itself)
cell-mismatch: netlists
	signoff sim $(CONFIG) cell_mismatch --corner tt --samples 0 --out build/cell_mismatch/tt
	signoff sim $(CONFIG) cell_mismatch --corner slow --at temp=85 --samples 0 --out build/cell_mismatch/ss85

# edge-capture pair sigma with each device's share, at tt and ss/85 C
capture-mismatch: netlists
	signoff sim $(CONFIG) capture_mismatch --corner tt --out build/capture_mismatch/tt
	signoff sim $(CONFIG) capture_mismatch --corner slow --at temp=85 --out build/capture_mismatch/ss85

# input offset sigma against the time from clear falling to the pin edge, at slow and ss/85 C
# (64 pairs of one fixed seed a point; the bench runs two ngspice jobs itself)
input-recovery: netlists
	signoff sim $(CONFIG) input_recovery --corner slow --samples 0 --out build/input_recovery/slow
	signoff sim $(CONFIG) input_recovery --corner slow --at temp=85 --samples 0 --out build/input_recovery/ss85

# rail over mismatch at tt, 40 fixed seeds
rail-mismatch: netlists
	signoff sim $(CONFIG) rail_mismatch --corner tt --samples 40 -j 2 --out build/rail_mismatch

# codes at the 16 centres over 30 fixed-seed mismatch samples at tt
channel-samples: netlists rtl
	signoff sim $(CONFIG) channel --corner tt --samples 30 -j 6 --out build/channel_samples

# the rail's loop gain from voltage and current injection at each load of the ldo_pm row, at tt and at
# ss/85 C and ff/-40 C, with the curve in each run's loop_gain.txt
ldo-loop: netlists
	@for corner in tt ss_hot_low ff_cold_high; do signoff sim benches/crossings.toml ldo_ac --corner $$corner \
		--at iload=0,1e-5,5e-5 -j 2 --out build/ldo_loop$$([ $$corner = tt ] || echo _$$corner) || exit 1; done

# datasheet curves in doc/ from the runs below (matplotlib in build/venv, on PATH as for make codes)
SWEEP_RUN ?= build/signoff/agrvernier
CHAIN_RUN ?= build/cell_chain
LDO_RUN ?= build/ldo_loop
plots:
	python3 doc/plots.py step $(CHAIN_RUN)
	python3 doc/plots.py loop-gain $(LDO_RUN)
	python3 doc/plots.py transfer $(SWEEP_RUN)

# each block's shortest bench once at each crossing of the specification's ranges
CROSSINGS := ss_hot_low ff_cold_high ff_hot_low ff_passives_wcs ss_passives_bcs
CROSSING_BENCHES := "ldo_ac --at iload=0,1e-5,5e-5" "psrr --at iload=0,1e-5,5e-5" reset_droop bias \
	"bias_ac --at code=0,15" startup cell_chain
crossings: netlists
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do set -- $$bench; \
		signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$1_$$corner || exit 1; \
	done; done

clean:
	rm -rf build
