# hasty-rail build.
#
#   make seq           wake sequencer: synthesis, SPICE netlist, clock check
#   make layout        the error amplifier's GDS (build/layout/ldo_ea.gds, gdstk)
#   make model         the LDO's Verilog-A model for ngspice (build/model/ldo.osdi, OpenVAF)
#   make tables        gm/ID tables of the kit's 1.8 V devices (build/gmid)
#   make characterise  every bench of signoff/ldo.toml at the typical corner, side by side (signoff sim)
#   make crossings     each block's shortest bench at the crossings of the ranges, once outside CI
#   make test          the test command: everything built, pytest, then signoff run on each signoff/*.toml
#   make plots         the PNGs in docs/ from the last signoff run (needs matplotlib)
#   make layout-png    docs/ea_core.png from the GDS (needs KLayout's Python module, $PYTHON_EXE)
#   make clean

PYTHON   ?= python3
YOSYS    ?= yosys
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BUILD    := build

.PHONY: all clean model seq layout layout-png tables characterise crossings test pytest signoff plots

all: seq layout

# ---------------------------------------------------------------------------
# ldo_seq: wake sequencer, synthesised onto sky130_fd_sc_hd (tt_025C_1v80)
# ---------------------------------------------------------------------------
SEQ_RTL     := rtl/ldo_seq.sv
SEQ_NETLIST := $(BUILD)/ldo_seq.v
SEQ_SPICE   := $(BUILD)/ldo_seq.sp
SEQ_CHECK   := $(BUILD)/ldo_seq.clock_ok
SEQ_PORTS   := CLK RST_N EN BIAS_EN PRE QFG_HOLD RDY
SEQ_OUTS    := bias_en pre qfg_hold rdy

seq: $(SEQ_NETLIST) $(SEQ_SPICE) $(SEQ_CHECK)

$(SEQ_NETLIST): $(SEQ_RTL) scripts/seq_synth.tcl | $(BUILD)
	TMPDIR=/tmp SEQ_RTL=$(SEQ_RTL) SEQ_NETLIST=$@ \
	    $(YOSYS) -q -l $(BUILD)/ldo_seq.synth.log -c scripts/seq_synth.tcl

$(SEQ_SPICE): $(SEQ_NETLIST) scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< -o $@ --top ldo_seq --ports "$(SEQ_PORTS)"

# Fails the build if CLK reaches anything but the ICG's CLK pin, or any flop
# runs on another clock than the ICG's GCLK (in the netlist and the SPICE).
$(SEQ_CHECK): $(SEQ_NETLIST) $(SEQ_SPICE) scripts/check_clock.py scripts/netlist_to_spice.py
	$(PYTHON) scripts/check_clock.py $(SEQ_NETLIST) --top ldo_seq --spice $(SEQ_SPICE) \
	    --clk CLK --reset RST_N --registered "$(SEQ_OUTS)"
	touch $@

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

characterise: seq
	$(PYTHON) scripts/characterise.py -j $(JOBS)

# writes docs/crossings.md; not part of the test command
crossings: seq
	$(PYTHON) scripts/crossings.py -j $(JOBS)

pytest:
	$(PYTHON) -m pytest -q tests


signoff: seq layout model
	@for c in $(CONFIGS); do signoff run -j $(JOBS) $$c || exit 1; done

test: seq layout model pytest signoff

# the PNGs in docs/ from the last signoff run's waveforms (needs matplotlib; not part of the test command)
plots:
	$(PYTHON) scripts/plot_docs.py $(BUILD)/signoff/ldo/spec --out docs

# ---------------------------------------------------------------------------
$(BUILD):
	mkdir -p $@

clean:
	rm -f $(SEQ_NETLIST) $(SEQ_SPICE) $(SEQ_CHECK) $(BUILD)/ldo_seq.synth.log $(EA_GDS) $(MODEL_OSDI)
