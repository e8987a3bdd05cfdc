# Lizard-Ohm builds, tests and sweeps
CONFIG := signoff/lizard_ohm.toml
PYTHON_EXE ?= python3
TT_BENCHES := step ac noise active pd loop_csa loop_diff loop_servo servo offset wake psr model seq_bench seq_reset flow
CROSSINGS := sf fs ff_hot_low ff_cold ss_cold_high ss_bcs_passives ff_wcs_passives
CROSSING_BENCHES := loop_csa loop_diff loop_servo servo pd ac wake psr
LEAKAGES := -1n,-0.3n,0,0.3n,1n
PD_PHASES := 0.02,0.25,0.5,0.75,0.98
CORE_SCHEMATICS := spice/csa_core.spice spice/csa_ota.spice spice/servo.spice spice/reset_switch.spice
DIFFERENTIATOR_SCHEMATICS := spice/differentiator.spice spice/diff_ota.spice
MACRO_SCHEMATICS := spice/lizard_ohm_macro.spice $(CORE_SCHEMATICS) $(DIFFERENTIATOR_SCHEMATICS) spice/bias.spice \
    build/flow/wake_seq_gates.spice
FLOW_RESULTS := build/flow/results/ihp-sg13g2/wake_seq/base

.PHONY: all rtl layout extract flow macro wires model test seq tt signoff crossings wake-sweep macro-wake supply-step pd-cells record clean

all: rtl extract flow macro model

rtl: build/rtl/wake_seq.vvp

build/rtl/wake_seq.vvp: rtl/wake_seq_pins.sv rtl/wake_seq.sv rtl/clock_gate.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

layout: build/layout/csa_core.gds build/layout/bias.gds build/layout/differentiator.gds

build/layout/csa_core.gds build/layout/bias.gds build/layout/differentiator.gds &: layout/csa_core.py \
		$(CORE_SCHEMATICS) spice/bias.spice $(DIFFERENTIATOR_SCHEMATICS)
	$(PYTHON_EXE) layout/csa_core.py --png

extract: build/extracted/csa_core_merged.spice build/extracted/differentiator_merged.spice build/extracted/bias_merged.spice

build/extracted/csa_core_merged.spice: build/layout/csa_core.gds lizard_ohm/extraction.py $(CORE_SCHEMATICS)
	signoff extract layout/extract.toml csa_core
	python3 -m lizard_ohm.extraction build/extracted/csa_core.spice $@ csa_core $(CORE_SCHEMATICS)

build/extracted/differentiator_merged.spice: build/layout/differentiator.gds lizard_ohm/extraction.py $(DIFFERENTIATOR_SCHEMATICS)
	signoff extract layout/extract.toml differentiator
	python3 -m lizard_ohm.extraction build/extracted/differentiator.spice $@ differentiator $(DIFFERENTIATOR_SCHEMATICS)

build/extracted/bias_merged.spice: build/layout/bias.gds lizard_ohm/extraction.py spice/bias.spice
	signoff extract layout/extract.toml bias
	python3 -m lizard_ohm.extraction build/extracted/bias.spice $@ bias spice/bias.spice

# the whole channel as one hard macro, its abstract and its extraction with the fingers merged, the fill
# cells' floating poly folded away and the sequencer simulated from its cells
macro: build/extracted/lizard_ohm_macro_merged.spice

build/layout/lizard_ohm_macro.gds build/layout/lizard_ohm_macro.lef &: layout/macro.py layout/csa_core.py \
		$(CORE_SCHEMATICS) $(DIFFERENTIATOR_SCHEMATICS) spice/bias.spice build/flow/wake_seq_cells.spice
	$(PYTHON_EXE) layout/macro.py --png

build/flow/wake_seq_gates.spice: build/flow/wake_seq_cells.spice lizard_ohm/gatelevel.py
	python3 -m lizard_ohm.gatelevel $(FLOW_RESULTS)/6_final.v $@ --name wake_seq_gates

build/extracted/lizard_ohm_macro_merged.spice: build/layout/lizard_ohm_macro.gds lizard_ohm/extraction.py $(MACRO_SCHEMATICS)
	signoff extract layout/macro_extract.toml lizard_ohm_macro
	python3 -m lizard_ohm.extraction build/extracted/lizard_ohm_macro.spice $@ lizard_ohm_macro $(MACRO_SCHEMATICS) \
	    --fold-floating --gates xsequencer build/flow/wake_seq_cells.spice

# outside CI: the wires between the leaves, from the macro's extraction less each leaf's own, as
# spice/channel.spice takes them
WIRES := build/extracted/lizard_ohm_macro.spice spice/lizard_ohm_macro.spice xcore=build/extracted/csa_core.spice \
    xbias=build/extracted/bias.spice xdifferentiator=build/extracted/differentiator.spice
wires: macro extract
	python3 -m lizard_ohm.wires $(WIRES)
	python3 -m lizard_ohm.wires $(WIRES) --spice

model: build/model/lizard_ohm.osdi

build/model/lizard_ohm.osdi: model/lizard_ohm.va
	mkdir -p $(@D)
	openvaf $< -o $@

flow: build/flow/wake_seq_cells.spice

build/flow/wake_seq_cells.spice: flow/run flow/config.mk flow/constraint.sdc flow/clock_gate.sv flow/make_tracks.tcl \
		flow/fastroute.tcl flow/fill.tcl flow/pdn.tcl flow/clock_tree.tcl rtl/wake_seq.sv lizard_ohm/gatelevel.py
	flow/run

test:
	python3 -m pytest -q tests

# sequencer testbench and reset test; any failure that they count stops make
seq:
	mkdir -p build/rtl
	for bench in wake_seq_tb wake_seq_reset_tb; do \
	    SIGNOFF_DIR=build/rtl tests/rtl/run $$bench && grep -qx 'failures = 0' build/rtl/$$bench.log || exit 1; done

tt: all
	for bench in $(TT_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: all
	signoff run $(CONFIG)

# outside CI: each block's shortest bench at the crossings, and the wake-up over the leakage range and
# the phase of PD's release against CLK
crossings: all
	mkdir -p build
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/lizard_ohm.toml $$bench --corner $$corner --samples 0; done; done 2>&1 | tee build/crossings.log

wake-sweep: all
	mkdir -p build
	for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) wake --corner $$corner --samples 0 --at ileak=$(LEAKAGES); done 2>&1 | tee build/wake_sweep.log
	for corner in tt ss_cold; do \
	    signoff sim $(CONFIG) wake --corner $$corner --samples 0 --at ileak=-1n,1n --at pd_phase=$(PD_PHASES); \
	done 2>&1 | tee -a build/wake_sweep.log

# outside CI: the whole macro's wake-up with CLK from a 2 ns source in place of the kit's buffer, and at
# leakages between the rows' own at typical
macro-wake: all
	mkdir -p build
	signoff sim signoff/macro.toml macro_wake --at clock_buffer=0 2>&1 | tee build/macro_wake.log
	signoff sim signoff/macro.toml macro_wake --corner tt --at ileak=-0.3n,0,0.3n 2>&1 | tee -a build/macro_wake.log

# outside CI: a 10 mV step with 1 us edges on the channel's VDD pin at typical
supply-step: all
	mkdir -p build
	signoff sim $(CONFIG) supply_step --corner tt 2>&1 | tee build/supply_step.log

# outside CI: each cell of the routed sequencer's supply current in power-down, at every corner
pd-cells: flow
	mkdir -p build
	python3 -m lizard_ohm.cells -j 2 2>&1 | tee build/pd_cells.log

# outside CI: 20 ms of translocation steps on the model, with the parameters of the model bench at typical
record: model extract
	signoff sim $(CONFIG) model --corner tt
	python3 -m lizard_ohm.model record --run build/signoff/lizard_ohm.sim.model/spec/model/tt

clean:
	rm -rf build
