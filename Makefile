# ----------------------------------------------------------------------
# Makefile    HIMRA build, benches and sign-off
# ----------------------------------------------------------------------
CELLS   := himra_stack himra_ref himra_bias himra_buffer himra_pd
BENCHES := ac noise p1db power startup loop function
CONFIG  := signoff/himra.toml
VENV    := .venv
PYTHON  := $(VENV)/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.SECONDARY:
.PHONY: all netlists schematics venv table test pytest signoff clean

all: table

# schematics from cell sources
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: xschem/src/%.cir xschem/schgen.py
	python3 xschem/schgen.py $<

# netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# typical-corner results table
table: netlists venv
	@rm -f build/table.txt
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/sim.$$bench.log 2>&1; \
	    status=$$?; grep -E '^[a-z_0-9]+ tt: ' build/sim.$$bench.log >> build/table.txt; \
	    [ $$status -eq 0 ] || { cat build/sim.$$bench.log; exit 1; }; \
	done
	@awk -F': ' '{ split($$1, head, " "); n = split($$2, items, ", "); \
	    for (k = 1; k <= n; k++) { split(items[k], pair, "="); \
	    printf "%-10s %-24s %12s\n", head[1], pair[1], pair[2] } }' build/table.txt

# unit tests, then sign-off on every configuration
test: pytest signoff

pytest: netlists venv
	$(PYTHON) -m pytest -q tests

signoff: netlists venv
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
