# HOUND: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sim test unit logic flow signoff clean layout plot-layout
all: build

build: ctrl layout

# Whole circuit at the typical corner on nominal devices: frequency, swing, wake-up, THD and power
sim: build
	$(SIGNOFF) sim signoff/hound.toml osc --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

logic: ctrl-logic

# Controller through the stock OpenROAD flow on sky130hd, in build/flow
flow:
	$(PYTHON) scripts/flow_bench.py

# Every configuration in signoff/; SIGNOFF FAIL or ERROR stops make
signoff: build
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

test: build unit signoff

clean:
	rm -rf build

# Controller: RTL image for d_cosim, gate netlist, kit cells and the logic bench

SC_HD_DIR ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_DIR := build/ctrl
CTRL_VIEWS := $(CTRL_DIR)/hound_ctrl_cosim.spice $(CTRL_DIR)/hound_ctrl_gates.spice $(CTRL_DIR)/sc_cells.spice

.PHONY: ctrl ctrl-logic
.DELETE_ON_ERROR:

ctrl: $(CTRL_VIEWS) $(CTRL_DIR)/ctrl_smoke_gates.sp

$(CTRL_DIR):
	mkdir -p $@

# RTL image and the co-simulation wrapper; d_cosim runs in each bench's own folder, so the image path is absolute
$(CTRL_DIR)/hound_ctrl.vvp: rtl/hound_ctrl.sv | $(CTRL_DIR)
	iverilog -g2012 -Wall -s hound_ctrl -o $@ $<

$(CTRL_DIR)/hound_ctrl_cosim.spice: ip/hound_ctrl_cosim.spice.in $(CTRL_DIR)/hound_ctrl.vvp | $(CTRL_DIR)
	sed 's|@VVP@|$(abspath $(CTRL_DIR)/hound_ctrl.vvp)|' $< > $@

# Gate netlist and the kit cells that both views use
$(CTRL_DIR)/sc_hd_tt.lib: | $(CTRL_DIR)
	ln -sf $(SC_HD_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

$(CTRL_DIR)/hound_ctrl_synth.json: rtl/hound_ctrl.sv synth/hound_ctrl.ys $(CTRL_DIR)/sc_hd_tt.lib
	yosys -q -l $(CTRL_DIR)/yosys.log synth/hound_ctrl.ys

$(CTRL_DIR)/hound_ctrl_gates.spice $(CTRL_DIR)/sc_cells.spice &: $(CTRL_DIR)/hound_ctrl_synth.json scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py --netlist $< --kit $(SC_HD_DIR)/spice/sky130_fd_sc_hd.spice \
		--out $(CTRL_DIR)/hound_ctrl_gates.spice --cells-out $(CTRL_DIR)/sc_cells.spice \
		--extra-cells sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2

# The smoke deck again, on the gate netlist
$(CTRL_DIR)/ctrl_smoke_gates.sp: benches/ctrl_smoke.sp | $(CTRL_DIR)
	sed 's|^\.include build/ctrl/hound_ctrl_cosim\.spice$$|.include build/ctrl/hound_ctrl_gates.spice|' $< > $@
	grep -q '^\.include build/ctrl/hound_ctrl_gates\.spice$$' $@

ctrl-logic:
	python3 scripts/logic_bench.py

# Ladder layout, drawn by a Magic script; signoff extracts it
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

layout: $(LAYOUT_DIR)/hound_ladder.mag

$(LAYOUT_DIR)/hound_ladder.mag $(LAYOUT_DIR)/hound_ladder.gds &: layout/hound_ladder.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/hound_ladder.mag $(LAYOUT_DIR)/hound_ladder.gds
	HOUND_LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/hound_ladder.tcl \
		< /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $(LAYOUT_DIR)/hound_ladder.mag -a -s $(LAYOUT_DIR)/hound_ladder.gds \
		|| { tail -20 $(LAYOUT_DIR)/magic.log; echo "layout: Magic wrote no layout"; exit 1; }

PYTHON_EXE ?= python3

plot-layout: doc/ladder_layout.png

doc/ladder_layout.png: $(LAYOUT_DIR)/hound_ladder.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

# Outside CI: the clock-gap runs of design review R18 and the datasheet plots, from datasheet/hound.toml

GAPS ?= 20u,100u,500u
GAP_STARTS ?= 2m
COMMIT = $(shell git describe --always --dirty)
PLOT_OSC := build/signoff/plots.osc
PLOT_TEMP := build/signoff/plots.freq_temp
PLOT_CODES := build/signoff/plots.codes
PLOT_REACH := build/signoff/plots.reach

.PHONY: clock-gap plots plot-codes

clock-gap: build
	$(SIGNOFF) sim datasheet/hound.toml clock_gap --corner tt --samples 0 -j 2 \
		--at gap=$(GAPS) --at gap_start=$(GAP_STARTS)

# The osc run alone and then freq_temp, which runs two temperatures at a time itself
plots: build plot-codes
	$(SIGNOFF) sim signoff/hound.toml osc --corner tt --samples 0 --out $(PLOT_OSC)
	$(PYTHON) scripts/plot_osc.py $(PLOT_OSC)/spec/osc/tt/osc.txt doc/osc_tt.png \
		"out at tt, code 8: make plots (signoff sim osc), commit $(COMMIT)"
	$(PYTHON) scripts/plot_wakeup.py $(PLOT_OSC)/spec/osc/tt doc/wakeup_tt.png \
		"out at tt, code 8: make plots (signoff sim osc), commit $(COMMIT)"
	$(SIGNOFF) sim datasheet/hound.toml freq_temp --corner tt --samples 0 --out $(PLOT_TEMP)
	$(PYTHON) scripts/plot_freq_temp.py $(PLOT_TEMP)/spec/freq_temp/tt/command.log doc/freq_temp_tt.png \
		"code 8, tt, 1.8 V: make plots (freq_temp), commit $(COMMIT)"

# The model at every code (reach, nominal devices) against the transistors at codes 0, 8 and 15
plot-codes: build
	$(SIGNOFF) sim datasheet/hound.toml codes --corner tt --samples 0 --out $(PLOT_CODES)
	$(SIGNOFF) sim signoff/hound.toml reach --corner tt --samples 0 --out $(PLOT_REACH)
	$(PYTHON) scripts/plot_codes.py $(PLOT_REACH)/spec/reach/tt/command.log \
		$(PLOT_CODES)/spec/codes/tt/command.log doc/codes_tt.png \
		"model and transistors at tt, 27 C, 1.8 V: make plot-codes (reach, codes), commit $(COMMIT)"
