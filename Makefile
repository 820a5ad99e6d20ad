# ----------------------------------------------------------------------
# Makefile    HIMRA build, benches and sign-off
# ----------------------------------------------------------------------
CELLS    := himra_stack himra_ref himra_bias himra_buffer himra_pd himra_bypass
DRAWN    := himra_stack himra_buffer himra_bypass
BENCHES  := ac noise p1db power startup loop function model
CONFIG   := signoff/himra.toml
VENV     := .venv
PYTHON   := $(VENV)/bin/python3
PYTEST   := $(PYTHON) -m pytest -q tests
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CROSSINGS        := ss_cold_bcs ff_hot_low ff_hot_high ss_hot_high tt_cold_low ff_cold_wcs
CROSSING_BENCHES := ac noise p1db power startup loop buffer_loop bypass mode startup_bypass

# XS sits at 0.48 V at tt; the n-well junction is sized at that bias
XS_BIAS  := 0.48
BUFFER_RESISTOR_BODIES := 2
BYPASS_RESISTOR_BODIES := 1

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/netlist/%.spice)
MODEL    := build/model/himra.osdi

.SECONDARY:
.PHONY: ablation all netlists layout gds model plots datasheet crossings records bypass-load drain-load venv table test pytest signoff clean

all: table

# netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Verilog-A model
model: $(MODEL)

$(MODEL): model/himra.va
	@command -v openvaf >/dev/null || { echo "openvaf is missing: it compiles model/himra.va"; exit 1; }
	@mkdir -p build/model
	openvaf $< -o $@

# layout
gds: $(DRAWN:%=build/gds/%.gds)

layout: gds build/extracted/himra_stack_well.spice

build/gds/himra_stack.gds: layout/himra_stack.tcl
	@mkdir -p build/gds build/layout
	$(MAGIC) $< < /dev/null > build/layout/himra_stack.log 2>&1 || { cat build/layout/himra_stack.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/himra_buffer/himra_buffer.gds: layout/himra_buffer.tcl
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/himra_buffer.log 2>&1 || { cat build/layout/himra_buffer.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/himra_bypass/himra_bypass.gds: layout/himra_bypass.tcl
	@mkdir -p build/layout
	$(MAGIC) $< < /dev/null > build/layout/himra_bypass.log 2>&1 || { cat build/layout/himra_bypass.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Magic writes rppd and rhigh without their marker layers
build/gds/himra_buffer.gds: build/layout/himra_buffer/himra_buffer.gds layout/resistor_layers.py $(VENV)/.done
	@mkdir -p build/gds
	$(PYTHON) layout/resistor_layers.py $< $@ $(BUFFER_RESISTOR_BODIES)

build/gds/himra_bypass.gds: build/layout/himra_bypass/himra_bypass.gds layout/resistor_layers.py $(VENV)/.done
	@mkdir -p build/gds
	$(PYTHON) layout/resistor_layers.py $< $@ $(BYPASS_RESISTOR_BODIES)

# Magic's netlist through a configuration of its own, since the stack's
# sign-off configurations read the netlist made from it below
build/extracted/himra_stack.spice: build/gds/himra_stack.gds build/netlist/himra_stack.spice signoff/extract/himra_stack.toml
	signoff extract signoff/extract/himra_stack.toml himra_stack

build/extracted/himra_stack_well.spice: build/extracted/himra_stack.spice layout/well_cap.py $(VENV)/.done
	$(PYTHON) layout/well_cap.py build/gds/himra_stack.gds $< XS $(XS_BIAS) $@

# layout pictures, committed
plots: gds
	$(PYTHON) layout/plot_layout.py build/gds/himra_stack.gds doc/layout_himra_stack.png
	$(PYTHON) layout/plot_layout.py build/gds/himra_buffer.gds doc/layout_himra_buffer.png
	$(PYTHON) layout/plot_layout.py build/gds/himra_bypass.gds doc/layout_himra_bypass.png

# datasheet curves and table from the last whole sign-off run, named by RUN
datasheet: venv
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="signoff run signoff/himra.toml, commit ..."'; exit 1; }
	$(PYTHON) doc/datasheet_plots.py build/signoff/himra --run "$(RUN)"

# python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# typical-corner results table
table: netlists layout model venv
	@rm -f build/table.txt
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/sim.$$bench.log 2>&1; \
	    status=$$?; grep -E '^[a-z_0-9]+ tt: ' build/sim.$$bench.log >> build/table.txt; \
	    [ $$status -eq 0 ] || { cat build/sim.$$bench.log; exit 1; }; \
	done
	@awk -F': ' '{ split($$1, head, " "); n = split($$2, items, ", "); \
	    for (k = 1; k <= n; k++) { split(items[k], pair, "="); \
	    printf "%-10s %-24s %12s\n", head[1], pair[1], pair[2] } }' build/table.txt

# unit tests and sign-off on every configuration side by side, then the
# checks on the netlists that sign-off simulated; the whole LNA's run
# streams, the others are printed after it
test: netlists layout model venv
	@mkdir -p build/logs; \
	$(PYTEST) > build/logs/pytest.log 2>&1 & pytest_job=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$pytest_job || status=1; \
	echo "---- pytest"; cat build/logs/pytest.log; \
	[ $$status -eq 0 ] || exit $$status
	$(PYTHON) -m pytest -q tests/run_folder_checks.py

pytest: netlists layout model venv
	$(PYTEST)

# the drawn blocks' configurations take under a minute and run beside the
# whole LNA's
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS   := $(filter-out $(CONFIG),$(SIGNOFF_CONFIGS))

signoff: netlists layout model venv
	@mkdir -p build/logs; status=0; jobs=""; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/signoff.$$name.log 2>&1 & jobs="$$jobs $$!/$$name"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for job in $$jobs; do \
	    wait $${job%%/*} || status=1; \
	    echo "---- signoff run signoff/$${job#*/}.toml"; cat build/logs/signoff.$${job#*/}.log; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# each block's shortest benches at the crossings, outside CI
# A missed row is a finding and is recorded; a run with no figures fails.
crossings: netlists layout venv
	@rm -rf build/crossings; mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	    xargs -P 4 -n 2 sh -c 'signoff sim signoff/crossings/crossings.toml $$0 --corner $$1 --samples 0 \
	        --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; true'
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    grep -q -E "^$$bench $$corner: [a-z]" build/crossings/$$bench.$$corner.log || \
	        echo "$$bench $$corner: no figures" >> build/crossings/failed.txt; \
	done; done
	@grep -h -E '^[a-z_0-9]+ [a-z_0-9]+: [a-z]' build/crossings/*.log | sort > build/crossings/figures.txt
	@grep -h -E '^row .*(missed|not measured)' build/crossings/*.log | sort > build/crossings/missed.txt || true
	@cat build/crossings/figures.txt build/crossings/missed.txt
	$(PYTHON) -m meas.crossings build/crossings/figures.txt doc/crossings_table.rst $(CROSSINGS)
	@if [ -s build/crossings/failed.txt ]; then cat build/crossings/failed.txt; exit 1; fi

# the model's compression and two-tone records at every corner and crossing,
# and the transistor power sweep against the model at ss_cold, outside CI;
# the tables are kept in doc/, failed corners too
RECORD_CORNERS := tt ss_cold ss_hot ff_cold $(CROSSINGS)
SWEEP_CORNERS  := ss_cold

records: netlists layout model venv
	@rm -rf build/records; mkdir -p build/records
	@for corner in $(SWEEP_CORNERS); do signoff sim signoff/crossings/crossings.toml p1db --corner $$corner \
	    --samples 0 --out build/records/p1db.$$corner > build/records/p1db.$$corner.log 2>&1; done; true
	@for corner in $(RECORD_CORNERS); do echo $$corner; done | \
	    xargs -P 3 -n 1 sh -c 'signoff sim signoff/crossings/crossings.toml model --corner $$0 --samples 0 \
	        --out build/records/$$0 > build/records/$$0.log 2>&1; true'
	$(PYTHON) -m meas.records build/records doc/model_records_table.rst $(RECORD_CORNERS) --sweep $(SWEEP_CORNERS)

# ac and noise of a records configuration at its corners, outside CI: folder
# under build/, configuration, corners, runs at once; a run with no figures fails
define load_records
	@rm -rf build/$(1); mkdir -p build/$(1)
	@for corner in $(3); do for bench in ac noise; do echo $$bench $$corner; done; done | \
	    xargs -P $(4) -n 2 sh -c 'signoff sim $(2) $$0 --corner $$1 --samples 0 \
	        --out build/$(1)/$$0.$$1 > build/$(1)/$$0.$$1.log 2>&1; true'
	@for corner in $(3); do for bench in ac noise; do \
	    grep -q -E "^$$bench $$corner: [a-z]" build/$(1)/$$bench.$$corner.log || \
	        echo "$$bench $$corner: no figures" >> build/$(1)/failed.txt; \
	done; done
	@grep -h -E '^[a-z]+ [a-z_]+: [a-z]' build/$(1)/*.log | sort | tee build/$(1)/figures.txt
	@if [ -s build/$(1)/failed.txt ]; then cat build/$(1)/failed.txt; exit 1; fi
endef

# ac and noise with a bypass cell's estimated load at the four corners,
# outside CI; a run with no figures fails
LOAD_CORNERS := tt_bypass_load ss_cold_bypass_load ss_hot_bypass_load ff_cold_bypass_load

bypass-load: netlists layout venv
	$(call load_records,bypass_load,signoff/records/bypass_load.toml,$(LOAD_CORNERS),4)

# ac and noise with 40 fF more and 20 fF less on each drain at the four
# corners, the datasheet's drain load, outside CI; a run with no figures fails
DRAIN_CORNERS := $(foreach corner,tt ss_cold ss_hot ff_cold,$(corner)_drain_more $(corner)_drain_less)

drain-load: netlists layout venv
	$(call load_records,drain_load,signoff/records/drain_load.toml,$(DRAIN_CORNERS),2)

# the ac bench at tt without the wire estimates, and the noise bench at tt
# and ss_hot without the RF mode, each against its own sign-off run,
# outside CI
ablation: netlists layout venv
	@rm -rf build/ablation; mkdir -p build/ablation
	@printf '%s\n' "ac tt" "noise tt" "noise ss_hot" | \
	    xargs -P 3 -L 1 sh -c 'signoff sim signoff/himra.toml $$0 --corner $$1 --samples 0 \
	        --out build/ablation/$$0.$$1 > build/ablation/$$0.$$1.log 2>&1; true'
	$(PYTHON) -m meas.ablate build/ablation/ac.tt/spec/ac/tt build/ablation/ac.tt.estimates estimates meas.ac \
	    > build/ablation/ac.tt.estimates.log
	$(PYTHON) -m meas.ablate build/ablation/noise.tt/spec/noise/tt build/ablation/noise.tt.rfmode rfmode meas.noise \
	    > build/ablation/noise.tt.rfmode.log
	$(PYTHON) -m meas.ablate build/ablation/noise.ss_hot/spec/noise/ss_hot build/ablation/noise.ss_hot.rfmode \
	    rfmode meas.noise > build/ablation/noise.ss_hot.rfmode.log
	@for run in ac.tt noise.tt noise.ss_hot; do grep -h -E "^[a-z]+ [a-z_]+: [a-z]" build/ablation/$$run.log \
	    || { echo "$$run: no figures"; exit 1; }; done
	@head -n 50 build/ablation/*.estimates.log build/ablation/*.rfmode.log

clean:
	rm -rf build
