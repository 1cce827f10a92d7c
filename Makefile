# hasty-rail build

PYTHON   ?= python3
YOSYS    ?= yosys
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD    := build

.PHONY: all clean model seq flow seq-final layout layout-png tables characterise crossings test pytest signoff plots datasheet

all: seq flow seq-final layout model

# ---------------------------------------------------------------------------
# ldo_seq: wake sequencer, synthesised onto sky130_fd_sc_hd (tt_025C_1v80)
# ---------------------------------------------------------------------------
SEQ_RTL     := rtl/ldo_seq.sv
SEQ_NETLIST := $(BUILD)/ldo_seq.v
SEQ_JSON    := $(BUILD)/ldo_seq.json
SEQ_SYNTH   := $(BUILD)/ldo_seq.synth.sp
SEQ_CHECK   := $(BUILD)/ldo_seq.clock_ok
SEQ_PORTS   := CLK RST_N EN BIAS_EN PRE QFG_HOLD RDY
SEQ_OUTS    := bias_en pre qfg_hold rdy

seq: $(SEQ_NETLIST) $(SEQ_JSON) $(SEQ_SYNTH) $(SEQ_CHECK)

$(SEQ_NETLIST): $(SEQ_RTL) scripts/seq_synth.tcl | $(BUILD)
	TMPDIR=/tmp SEQ_RTL=$(SEQ_RTL) SEQ_NETLIST=$@ \
	    $(YOSYS) -q -l $(BUILD)/ldo_seq.synth.log -c scripts/seq_synth.tcl

# the netlist read back with the kit cells as black boxes, as a flow's final netlist is
$(SEQ_JSON): $(SEQ_NETLIST) scripts/netlist_json.tcl
	NETLIST=$< NETLIST_TOP=ldo_seq NETLIST_JSON=$@ $(YOSYS) -q -c scripts/netlist_json.tcl

$(SEQ_SYNTH): $(SEQ_JSON) scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< -o $@ --top ldo_seq --ports "$(SEQ_PORTS)"

# fails the build if CLK reaches anything but the ICG's CLK pin, or a flop runs on another clock than GCLK
$(SEQ_CHECK): $(SEQ_JSON) $(SEQ_SYNTH) scripts/check_clock.py scripts/netlist_to_spice.py
	$(PYTHON) scripts/check_clock.py $(SEQ_JSON) --top ldo_seq --spice $(SEQ_SYNTH) \
	    --clk CLK --reset RST_N --registered "$(SEQ_OUTS)"
	touch $@

# ---------------------------------------------------------------------------
# ldo_seq through the stock OpenROAD flow (sky130hd, slow and fast corners)
# ---------------------------------------------------------------------------
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

FLOW_NETLIST := $(BUILD)/flow/ldo_seq.final.v
FLOW_SOURCES := flow/run.sh flow/config.mk flow/ldo_seq.sdc flow/keep_icg.tcl flow/gclk_tree.tcl \
                flow/check_netlist.tcl flow/handoff.tcl

flow: $(FLOW_NETLIST)

# The script empties build/flow, runs every stage and fails unless CLK loads
# only the ICG; it also writes the physical-only cell list beside the netlist.
$(FLOW_NETLIST): $(SEQ_NETLIST) $(FLOW_SOURCES)
	flow/run.sh

# the macro's sequencer: the flow's final netlist on the kit cells' transistors, physical-only cells dropped
FLOW_JSON := $(BUILD)/flow/ldo_seq.final.json
SEQ_SPICE := $(BUILD)/ldo_seq.sp

seq-final: $(SEQ_SPICE)

$(FLOW_JSON): $(FLOW_NETLIST) scripts/netlist_json.tcl
	NETLIST=$< NETLIST_TOP=ldo_seq NETLIST_JSON=$@ $(YOSYS) -q -c scripts/netlist_json.tcl

$(SEQ_SPICE): $(FLOW_JSON) scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< -o $@ --top ldo_seq --ports "$(SEQ_PORTS)"

# ---------------------------------------------------------------------------
# ldo_ea: the error amplifier drawn by a gdstk script
# ---------------------------------------------------------------------------
EA_GDS := $(BUILD)/layout/ldo_ea.gds

layout: $(EA_GDS)

$(EA_GDS): layout/ea_core.py
	$(PYTHON) layout/ea_core.py

KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-png: $(EA_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(EA_GDS) docs/ea_core.png

# ---------------------------------------------------------------------------
# the LDO's Verilog-A model, compiled by OpenVAF for ngspice (benches/model.py)
# ---------------------------------------------------------------------------
OPENVAF    ?= openvaf
MODEL_OSDI := $(BUILD)/model/ldo.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ldo.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# ---------------------------------------------------------------------------
# gm/ID tables, characterisation at typical, tests
# ---------------------------------------------------------------------------
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

tables:
	$(PYTHON) scripts/gmid.py tables --out $(BUILD)/gmid

# ngspice runs one thread a run; JOBS of them run at once (every core by default)
JOBS ?= $(shell nproc)

characterise: seq flow seq-final layout model
	$(PYTHON) scripts/characterise.py -j $(JOBS)

# writes docs/crossings.md; not part of the test command
crossings: seq seq-final layout
	$(PYTHON) scripts/crossings.py -j $(JOBS)

pytest:
	$(PYTHON) -m pytest -q tests


signoff: seq flow seq-final layout model
	@for c in $(CONFIGS); do signoff run -j $(JOBS) $$c || exit 1; done

test: seq flow seq-final layout model pytest signoff

# the PNGs in docs/ from the last signoff run's waveforms (needs matplotlib; not part of the test command)
RUN   ?= $(BUILD)/signoff/ldo
LABEL ?= last signoff run in $(RUN)

plots:
	$(PYTHON) scripts/plot_docs.py $(RUN)/spec --out docs --label "$(LABEL)"

# the datasheet, written from docs/datasheet.md.in and the same run (RUN_ea for the drawn core)
datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) --label "$(LABEL)"

# ---------------------------------------------------------------------------
$(BUILD):
	mkdir -p $@

clean:
	rm -f $(SEQ_NETLIST) $(SEQ_JSON) $(SEQ_SYNTH) $(SEQ_SPICE) $(SEQ_CHECK) $(BUILD)/ldo_seq.synth.log $(EA_GDS)
	rm -rf $(BUILD)/flow
