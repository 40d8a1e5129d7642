# Ilogate: `make` builds the logic's netlist and runs the whole channel at the typical corner;
# `make test` runs the Python tests and `signoff run` on every configuration in signoff/, then
# prints the pending list. Longer sweeps are targets of their own, outside CI.

PYTHON ?= python3
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TYP := $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_SPICE := build/seq/ilogate_seq.spice
# Drawn blocks: one KLayout script each (layout/CELL.py) writes build/gds/CELL.gds; `make layout-png`
# rewrites the committed pictures doc/layout_CELL.png with the same scripts.
KLAYOUT_PY := $(or $(PYTHON_EXE),python3)
DRAWN := ilogate_preamp ilogate_integrator
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
# `make pex`: the drawn blocks' netlists for the channel's benches: signoff's extraction
# (build/extracted/CELL.spice) with selft=0 put back on every npn, as in the schematics (Magic
# writes only the sizes; F26), and each transistor's parallel fingers written as one device
# (ilogate/pex_netlist.py; Magic writes every finger as an instance of its own: F25).
PEX := $(DRAWN:%=build/pex/%.spice)

.PHONY: all seq layout pex layout-png channel test pytest signoff pending crossings pedestal-channel comparator-offset supply-blocks seqflow datasheet-plots record linearity-sweep pulse-train clean

all: channel

seq: $(SEQ_SPICE)

build/seq/ilogate_seq.v: rtl/ilogate_seq.sv rtl/synth_seq.tcl
	mkdir -p build/seq
	LIB=$(LIB_TYP) TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c rtl/synth_seq.tcl

$(SEQ_SPICE): build/seq/ilogate_seq.v ilogate/verilog_to_spice.py
	$(PYTHON) -m ilogate.verilog_to_spice $< $(KIT_STDCELL)/spice/sg13g2_stdcell.spice $@

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PY) $< $@

pex: $(PEX)

build/pex/%.spice: build/gds/%.gds cells/%.spice ilogate/pex_netlist.py
	mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m ilogate.pex_netlist build/extracted/$*.spice $@ --source "(signoff extract signoff/$*.toml $*)"

layout-png:
	mkdir -p build/gds
	@set -e; for c in $(DRAWN); do KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PY) layout/$$c.py build/gds/$$c.gds --png doc/layout_$$c.png; done

channel: seq layout pex
	signoff sim signoff/ilogate.toml channel --corner tt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq layout pex
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending (unmet figures and parts not built yet)"
	@cat signoff/pending

# Crossings of the ranges (outside CI): each block's shortest bench once at each crossing corner of
# signoff/crossings/ilogate_crossings.toml, one ngspice run per core; each run's output is in
# build/crossings/BENCH_CORNER.log and its rows are collected in build/crossings/summary.txt.
CROSS_CONFIG := signoff/crossings/ilogate_crossings.toml
CROSS_CORNERS := ff_hot_lowv ss_hot_bcs ff_cold_wcs ss_hot_rbcs_cwcs
CROSS_BENCHES := comparator comparator_bias stability gain

crossings: seq layout pex
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do echo "$$b $$c"; done; done | \
	  xargs -P $$(nproc) -L 1 sh -c 'signoff sim $(CROSS_CONFIG) $$0 --corner $$1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; echo "$$0 $$1 exit $$?"'
	@grep -h "^row " build/crossings/*.log | sort > build/crossings/summary.txt
	@cat build/crossings/summary.txt

# The pedestal row on the whole channel (outside CI), to compare with the core-driven bench.
pedestal-channel: seq layout pex
	signoff sim signoff/checks/ilogate_pedestal_channel.toml pedestal_channel --corner tt --samples 30 --out build/pedestal_channel
	signoff sim signoff/ilogate.toml pedestal --corner tt --samples 30 --out build/pedestal_core

# The comparator's input offset from mismatch (outside CI): benches/comparator_offset.sp, a +-31 mV
# search, at tt with 30 fixed seeds; mean and sigma of the signed offset (architecture section 3).
# -j 3: three runs at a time (about 50 s each at tt), since the machine's cores are shared.
comparator-offset: seq layout pex
	signoff sim signoff/checks/ilogate_comparator_offset.toml comparator_offset --corner tt --samples 30 -j 3 --out build/comparator_offset

# The avdd and dvdd current of each block (outside CI), for the datasheet: the supply bench's
# transient with a 0 V sense source in each block's supply pins (ilogate/supply_blocks.py); the
# command fails unless the blocks add up to the supply sources.
supply-blocks: seq layout pex
	signoff sim signoff/checks/ilogate_supply_blocks.toml supply_blocks --corner tt -j 1 --out build/supply_blocks

# The sequencer through the kit's stock OpenROAD flow (outside CI; CI runs it as the bench seqflow):
# the bench's own command, writing build/seqflow/orfs/ and printing its three figures.
seqflow:
	bash flow/seqflow.sh

# The datasheet's plots (outside CI; needs matplotlib): doc/datasheet_*.png from the output of
# `signoff run signoff/ilogate.toml` (build/signoff/ilogate: spec/values.csv and each bench's log).
# DATASHEET_RUNS may name other folders instead (signoff sim ... --out FOLDER, one a bench and
# corner), with DATASHEET_RUN the name that the plots' footers give them.
DATASHEET_RUNS ?= build/signoff/ilogate
DATASHEET_RUN ?= signoff run signoff/ilogate.toml

datasheet-plots:
	$(PYTHON) -m ilogate.datasheet_plots $(DATASHEET_RUNS) --out doc --run "$(DATASHEET_RUN)"

# The model fitted at tt for the records below (outside CI): one run of the model bench, shared, so
# that `make record linearity-sweep pulse-train` fits once. The stamp holds the fit's command and
# date, and is written only after that run succeeded and left its parameter file; it is remade when
# the netlists, cells, benches or the model bench change (rm build/record/fit.stamp to fit again).
# The sweeps below write their document and PNG whatever their checks find, and then exit 1 if a
# check failed (the document says which); a model that cannot run exits 2 and writes nothing.
FIT_DIR := build/record/fit
FIT_PARAMS := $(FIT_DIR)/spec/model/tt/model_params.txt
FIT_STAMP := build/record/fit.stamp
FIT_CMD := signoff sim signoff/ilogate.toml model --corner tt --out $(FIT_DIR)
FIT_INPUTS := $(SEQ_SPICE) $(PEX) $(wildcard cells/*.spice) benches/noise.sp benches/comparator.sp \
  benches/model_residue.sp benches/model_channel.sp benches/stimulus.inc benches/input_network.inc \
  ilogate/model_bench.py ilogate/modelfit.py ilogate/noise.py ilogate/noise_bench.py ilogate/spicerun.py \
  model/ilogate_channel.sv model/ilogate_channel_tb.sv rtl/ilogate_seq.sv signoff/ilogate.toml signoff/ilogate.limits.toml
FIT_RUN = $$(cat $(FIT_STAMP))

$(FIT_STAMP): $(FIT_INPUTS)
	rm -f $@
	$(FIT_CMD)
	@test -s $(FIT_PARAMS) || { echo "the fit wrote no parameters at $(FIT_PARAMS)" >&2; exit 1; }
	echo "$(FIT_CMD), $$(date -u +%F)" > $@

# The pedestal record (outside CI): the fitted model records 10,000 windows with no input
# (ilogate/model_record.py); doc/pedestal_record.md and its PNG are generated.
record: $(FIT_STAMP)
	$(PYTHON) -m ilogate.model_record $(FIT_PARAMS) doc/pedestal_record.md doc/pedestal_record.png --fit-run "$(FIT_RUN)"

# The model's linearity sweep (outside CI): the fitted model, without and with its noise draw, over
# 200 window charges a path from 0.1 to 10 pC and on to 30 pC (ilogate/model_linearity.py): gain,
# INL as the linearity bench defines it, clipping, decisions against two thresholds (about 5 s);
# doc/model_linearity.md and its PNG are generated.
linearity-sweep: $(FIT_STAMP)
	$(PYTHON) -m ilogate.model_linearity $(FIT_PARAMS) doc/model_linearity.md doc/model_linearity.png --fit-run "$(FIT_RUN)"

# The model's pulse train (outside CI): 100,000 windows of seeded random charges, empties and
# back-to-back pulses through the fitted model (ilogate/model_pulse_train.py); each decision against
# the ideal one, the error rate by distance from the threshold, and no wrong decision far from it
# (about 2.5 min: four Icarus runs, without and with the noise draw at two thresholds);
# doc/model_pulse_train.md and its PNG are generated.
pulse-train: $(FIT_STAMP)
	$(PYTHON) -m ilogate.model_pulse_train $(FIT_PARAMS) doc/model_pulse_train.md doc/model_pulse_train.png --fit-run "$(FIT_RUN)"

clean:
	rm -rf build
