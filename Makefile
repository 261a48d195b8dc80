PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/ginzq.toml
CORNER ?= tt_025C_1v80
JOBS ?= $(shell nproc)

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all models setup netlist layout channel plots eye lane zcal test crossed clean plant read-scan

all: netlist channel

# what the models configuration simulates: netlists, channel and the drawn blocks' layouts
models: netlist channel layout

netlist: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the output is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(CURDIR)/build/xschem' $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# magic goes on after a script error, so the output is checked
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
layout: $(LAYOUTS:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(CURDIR)/$< $(CURDIR)/$@ > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

setup:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt

channel: setup
	$(PYTHON) -m model.channel --write spice

plots:
	$(PYTHON) -m model.channel --plot

lane: models
	signoff sim $(CONFIG) lane --corner $(CORNER)

zcal: models
	signoff sim $(CONFIG) zcal --corner $(CORNER)

# the drawn blocks' configurations run beside the slice's, each printed whole when it ends
SIGNOFF_CONFIGS := $(basename $(notdir $(wildcard signoff/*.toml)))
SIGNOFF_CONFIGS := $(filter-out %.limits,$(SIGNOFF_CONFIGS))

test: models
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory -O -j $(words $(SIGNOFF_TARGETS)) $(SIGNOFF_TARGETS)

SIGNOFF_TARGETS := $(SIGNOFF_CONFIGS:%=signoff-%)
.PHONY: $(SIGNOFF_TARGETS)
$(SIGNOFF_TARGETS): signoff-%:
	signoff run -j $(JOBS) signoff/$*.toml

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

# plant parameters of every locked corner from one run of the model bench, which the logic bench
# and the model's read take from tests/cases; the read scan plot comes from the same records
PLANT_JOBS ?= 3
PLANT_RUN ?= build/plant
plant: models
	$(PYTHON) benches/plant_corners.py --jobs $(PLANT_JOBS) --run $(PLANT_RUN) --out tests/cases/plant_corners.json
	$(MAKE) read-scan

read-scan:
	$(PYTHON) benches/plot_read_scan.py $(PLANT_RUN) --out doc/plots/read_scan.png

# each block's shortest bench at the crossed corners, outside CI
# Runs go CROSSED_JOBS at a time on one thread each, the longest first. The drawn stbuf's own
# bench runs from crossed/stbuf.toml. A bench that misses a row or fails is listed, and the
# others go on.
# write is left out, because its rows set -40 C and 1.71 V at every corner, which is
# ss_n40C_1v71 at the slow corner and runs in CI.
CROSSED_CORNERS := ss_n40C_1v71 ff_125C_1v71 tt_025C_1v80_rchigh tt_025C_1v80_rclow
CROSSED_BENCHES := read_ends dqs_delay capture capture_stuck_high capture_stuck_low zcal rx dqs_idle sampler \
  ser8 predrv zq_ref zcal_cmp dly_pulse
CROSSED_JOBS ?= 4
crossed: models
	@mkdir -p build/crossed
	@rm -f build/crossed/failed build/crossed/missed build/crossed/*.log
	@{ for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do echo "ginzq $$bench $$corner"; done; done; \
	   for corner in $(CROSSED_CORNERS); do echo "stbuf stbuf $$corner"; done; } \
	  | xargs -P $(CROSSED_JOBS) -L 1 sh -c 'echo "crossed: $$1 at $$2"; \
	    log=build/crossed/$$1.$$2.log; \
	    signoff sim crossed/$$0.toml $$1 --corner $$2 -j 1 --out build/signoff/crossed.$$1.$$2 > $$log 2>&1 \
	      || { tail -n 1 $$log | grep -q "^Not a sign-off" && echo "$$1 $$2" >> build/crossed/missed \
	           || echo "$$1 $$2" >> build/crossed/failed; }'
	@grep -h ": " build/crossed/*.log | grep -E "^[a-z_0-9]+ [A-Za-z0-9_]+: " > build/crossed/figures.txt || true
	@grep -h "^row " build/crossed/*.log > build/crossed/rows.txt || true
	$(PYTHON) benches/crossed_table.py build/crossed/rows.txt > build/crossed/table.md
	@if [ -s build/crossed/missed ]; then echo "benches that ran and missed a row:"; sort build/crossed/missed; fi
	@if [ -s build/crossed/failed ]; then echo "benches that did not run:"; sort build/crossed/failed; exit 1; fi

# logic: cocotb bench on Icarus around the model, its training trace, a quick synthesis
LOGIC_DIR ?= build/logic
HD_LIB ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: logic logic-trace logic-synth

logic:
	$(PYTHON) benches/logic.py --workdir $(LOGIC_DIR)

logic-trace: logic
	$(PYTHON) benches/plot_training.py $(LOGIC_DIR)/logic_results.json --out doc/plots/training_trace.png

SYNTH_SCRIPT = read_slang rtl/*.sv --top ginzq_logic; synth -top ginzq_logic -flatten; \
  dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB); opt_clean; stat -liberty $(HD_LIB)

logic-synth:
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p '$(SYNTH_SCRIPT)'

# stock OpenROAD flow on the logic, at the kit's slow and fast corners
FLOW_RUN ?= build/flow

.PHONY: flow

flow:
	$(PYTHON) benches/flow.py --workdir $(FLOW_RUN)
