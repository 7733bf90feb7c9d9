# ---------------------------------------------------------------------------
# Makefile: netlists, benches, lock run and tests
# ---------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    ?= signoff/pll.toml
CORNER    ?= tt
PYTHON    ?= python3

CELLS     := bias pfd cp lf vco outbuf presc45 pcount scount
NETLISTS  := $(CELLS:%=build/xschem/%.spice)

.PHONY: all venv netlists bench lock logic logic-synth test check clean

VENV      := build/venv
VPY       := $(VENV)/bin/python

all: netlists

# ---- python environment ---------------------------------------------------

venv: $(VPY)

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q -r requirements.txt
	@touch $@

# ---- leaf netlists --------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the subcircuit line is checked as well
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---- one bench at one corner ----------------------------------------------

# make bench BENCH=vco CORNER=ss_hot
bench: netlists venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- lock run and its plot ------------------------------------------------

# signoff sim exits 1 while the agreement row has no model to compare, so the
# lock run is judged by its own row here
lock: netlists venv
	@mkdir -p build
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) loop --corner $(CORNER) > build/lock.$(CORNER).log 2>&1
	@cat build/lock.$(CORNER).log
	grep -q '^row lock_corners, met' build/lock.$(CORNER).log
	$(VPY) model/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER)/lock_transient.csv \
	  --output doc/lock_transient.png --title "Lock at N = 20, whole loop on transistors, $(CORNER)"

# ---- logic ----------------------------------------------------------------

logic:
	sh tb/run.sh

# synthesis check of the RTL, no latches allowed
logic-synth:
	TMPDIR=/tmp yosys -q -p 'read_slang rtl/*.sv; synth -top pll_ctrl; check -assert; select -assert-none t:$$_DLATCH*'

# ---- tests and sign-off ---------------------------------------------------

test: venv
	$(VPY) -m pytest -q tests

check: netlists venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

clean:
	rm -rf build
