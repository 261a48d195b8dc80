PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/ginzq.toml
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlist channel plots eye lane zcal test clean

all: netlist channel

netlist: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the output is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/build/xschem' $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

setup:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt

channel:
	$(PYTHON) -m model.channel --write spice

plots:
	$(PYTHON) -m model.channel --plot

lane: setup all
	signoff sim $(CONFIG) lane --corner $(CORNER)

zcal: all
	signoff sim $(CONFIG) zcal --corner $(CORNER)

test: setup all
	$(PYTHON) -m pytest -q tests
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build

# write eye plot from the slow lane of the last signoff sim
EYE_CORNER ?= ss_125C_1v71
EYE_VDDQ ?= 1.71
EYE_RUN ?= build/signoff/ginzq.sim.lane/spec/lane/$(EYE_CORNER)
EYE_OUT ?= doc/plots/write_eye_ss.png
eye:
	$(PYTHON) benches/plot_eye.py $(EYE_RUN) --vddq $(EYE_VDDQ) \
	  --title "write eye at the DRAM pin, schematic, $(EYE_CORNER)" --out $(EYE_OUT)
