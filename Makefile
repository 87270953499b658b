PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

LEAVES := switch_core bias_divider loopback level_shifter port_match port_match_ant iso_switch body_drive body_tap
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/tr_switch.toml

.PHONY: all netlists feeds sequencer typical sequence-fine test pytest venv signoff clean

all: netlists build/stdcells.spice sequencer layout iso-switch

# XSCHEM LEAVES
# The benches' body and deep n-well nodesets follow the tap, so they are
# written with the netlists.
netlists: $(NETLISTS) feeds

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ is not a subcircuit"; exit 1; }

# BODY AND DEEP N-WELL FEEDS
# One nodeset include file a mode and a copy of the switch, each body at its
# drive's level and each deep n-well at vdd, the on-body level from the tap's
# divider ratio (measure/feeds.py).
FEEDS := build/feeds/ready

feeds: $(FEEDS)

$(FEEDS): build/xschem/body_tap.spice measure/feeds.py
	@rm -rf build/feeds
	python3 -m measure.feeds nodesets build/xschem/body_tap.spice --out build/feeds
	@touch $@

# KIT DIGITAL CELLS
build/stdcells.spice:
	@mkdir -p build
	echo '.include $(STDCELL_SPICE)' >$@

# SEQUENCER
SEQUENCER := build/sequencer
SEQUENCER_SYNTH := read_liberty -lib $(STDCELL_LIB); read_slang rtl/sequencer.sv; \
	synth -top sequencer -flatten; dfflibmap -liberty $(STDCELL_LIB); \
	abc -liberty $(STDCELL_LIB); opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	setattr -mod -unset top sequencer; check -assert; stat -liberty $(STDCELL_LIB); \
	write_spice -big_endian $(SEQUENCER)/yosys.spice; \
	write_verilog -blackboxes $(SEQUENCER)/cells.v; \
	write_verilog -noattr -selected $(SEQUENCER)/sequencer_synth.v

.PHONY: test-rtl sequencer-always

sequencer: build/sequencer/sequencer.spice build/sequencer/sequencer_cosim.vvp

# Synthesised on every call, so a bench never picks up a netlist older than the RTL.
build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/netlist_supplies.py sequencer-always
	@mkdir -p $(SEQUENCER)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER)/yosys.log -p '$(SEQUENCER_SYNTH)'
	python3 scripts/netlist_supplies.py $(SEQUENCER)/yosys.spice $@ \
	    --cells $(SEQUENCER)/cells.v --kit $(STDCELL_SPICE)

# Gate-level netlist for cosimulation in the sequence bench. The kit's cell
# models need -gspecify, or the delayed copies of their timing checks stay X.
STDCELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
# ngspice's d_cosim runs the compiled netlist in its own vvp 13 runtime, which
# refuses the output of an older iverilog found first in PATH.
build/sequencer/sequencer_cosim.vvp: build/sequencer/sequencer.spice benches/sequencer_cosim.v
	@iverilog -V 2>/dev/null | grep -q 'version 13\.' || { \
	    echo "$$(command -v iverilog) is not Icarus Verilog 13, the runtime of ngspice's d_cosim"; exit 1; }
	iverilog -g2012 -gspecify -s sequencer_cosim -o $@ benches/sequencer_cosim.v $(SEQUENCER)/sequencer_synth.v \
	    $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2>$(SEQUENCER)/cosim.log \
	    || { cat $(SEQUENCER)/cosim.log; exit 1; }

test-rtl:
	@mkdir -p $(SEQUENCER)
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQUENCER)/sequencer_reset_tb.vvp rtl/sequencer.sv tb/sequencer_reset_tb.sv
	vvp -n $(SEQUENCER)/sequencer_reset_tb.vvp

# The sign-off command bench sequencer_tb: the bench around the model and the
# reset test, failing on any failed check or unknown output.
.PHONY: sequencer-tb
sequencer-tb:
	python3 scripts/sequencer_tb.py --strict --out $(SEQUENCER)/tb

# PYTHON
# The tests' packages go into a virtual environment under build/ that sees the
# system's own packages, because a Debian system Python refuses pip (PEP 668).
VENV := build/venv
PYTHON := $(VENV)/bin/python

venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv --system-site-packages $(VENV) || { rm -rf $(VENV); exit 1; }
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install -q numpy
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q klayout
	touch $@

# TESTS
# sequencer-tb runs the reset test of test-rtl too, so test does not run it twice.
test: pytest sequencer-tb well-areas

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# BENCHES AT TYPICAL
# Each bench is a signoff sim of its own, longest first, four at a time on two
# cores each, so that each says when it starts and ends. signoff sim exits 1
# for a missed row as for a failed run, so its status is not used here: the
# table that it writes marks each row, a missed row is printed in capitals,
# and the target fails only on a row with no value or a bench with no table.
# signoff's own tables say "on the schematic" for every row, so the joined
# table names each figure's level from the netlists of its run.
BENCHES := sparams_transmit sparams_receive sparams_loopback compression sequence sequence_burst powerup idle_current
TYPICAL_ORDER := sequence sequence_burst powerup idle_current compression sparams_loopback sparams_transmit sparams_receive
TYPICAL := build/typical
TYPICAL_JOBS ?= 4
TYPICAL_CORES ?= 2

.PHONY: typical-benches $(BENCHES:%=typical-%)

typical: all
	@rm -rf $(TYPICAL) && mkdir -p $(TYPICAL)
	@echo "typical: $(words $(BENCHES)) benches at tt, $(TYPICAL_JOBS) at a time; logs in $(TYPICAL)"
	@$(MAKE) --no-print-directory -j $(TYPICAL_JOBS) typical-benches
	@for bench in $(BENCHES); do \
	    test -s $(TYPICAL)/$$bench/spec/table.md || { cat $(TYPICAL)/$$bench.log; echo "typical: $$bench wrote no table"; exit 1; }; \
	done
	@echo
	@python3 scripts/typical_table.py $(TYPICAL) $(BENCHES) --pending signoff/pending || { \
	    grep -h 'runs* failed\|=none' $(TYPICAL)/*.log; echo "typical: a bench gave no value or no readable table, see its log in $(TYPICAL)"; exit 1; }

typical-benches: $(TYPICAL_ORDER:%=typical-%)

$(BENCHES:%=typical-%): typical-%:
	@echo "typical: $* started"
	@start=$$(date +%s); \
	signoff sim -j $(TYPICAL_CORES) $(CONFIG) $* --corner tt --samples 0 --out $(TYPICAL)/$* >$(TYPICAL)/$*.log 2>&1; \
	echo "typical: $* finished in $$(( $$(date +%s) - start )) s"; \
	grep '^$* ' $(TYPICAL)/$*.log | sed 's/^/    /'

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# SEQUENCER FLOW
# The stock ORFS flow on the sequencer, from synthesis to the routed layout under
# build/flow, then its slack at the slow and fast corners and its route violations.
.PHONY: flow

flow:
	flow/run.sh

# MODEL
# Records of the behavioural model in Icarus, outside CI. They take the model's
# default parameters (the typical run named in it), or those of a model bench
# run: make model-frame MODEL_RUN=build/typical/spec/model/tt
.PHONY: model-frame model-compression
MODEL_RECORDS := build/records/model
MODEL_RUN ?=
MODEL_FLAGS := -g2012 -Wall -Wno-timescale $(if $(MODEL_RUN),-DMODEL_PARAMETERS -I$(MODEL_RUN))

# A radar frame: the sequencer RTL drives the model through four pulses and a loopback check.
model-frame:
	@mkdir -p $(MODEL_RECORDS)
	iverilog $(MODEL_FLAGS) -o $(MODEL_RECORDS)/frame.vvp rtl/sequencer.sv model/tr_switch_model.sv model/frame_tb.sv
	vvp -n $(MODEL_RECORDS)/frame.vvp >$(MODEL_RECORDS)/frame.txt
	@cat $(MODEL_RECORDS)/frame.txt

# Compression ANT-TX in transmit at 10 GHz from -10 to 35 dBm.
model-compression:
	@mkdir -p $(MODEL_RECORDS)
	iverilog $(MODEL_FLAGS) -o $(MODEL_RECORDS)/compression.vvp model/tr_switch_model.sv model/compression_tb.sv
	vvp -n $(MODEL_RECORDS)/compression.vvp >$(MODEL_RECORDS)/compression.txt
	@cat $(MODEL_RECORDS)/compression.txt

# RECORDS
# Runs outside CI, whose tables are kept in the design notes.
.PHONY: crossings return-sweep
RECORDS := build/records
CROSSINGS := slow_cold_high,fast_hot_low,slow_bcs,fast_wcs,split_supply

# The sequence bench again at a 2 ps maximum step, beside the 5 ps run of CI.
# At 1 ps it stops with a timestep too small (see the design notes).
sequence-fine: all
	signoff sim -j 1 $(CONFIG) sequence --corner tt --out $(RECORDS)/sequence-coarse
	signoff sim -j 1 $(CONFIG) sequence --corner tt --at tmax=2p --out $(RECORDS)/sequence-fine

# Each block's shortest bench at the crossings of records/crossings.toml. signoff
# sim exits 1 when a row is missed, which a record keeps, so the table is
# written all the same; a run that gave no values fails in measure.records.
crossings: all
	-signoff sim -j 2 records/crossings.toml sparams_transmit sparams_receive sparams_loopback powerup \
	    --corner $(CROSSINGS) --samples 0 --out $(RECORDS)/crossings
	python3 -m measure.records $(RECORDS)/crossings/spec/values.csv

# Loss, isolation and loopback against the return inductance.
return-sweep: all
	-signoff sim -j 2 $(CONFIG) sparams_transmit sparams_receive sparams_loopback --corner tt,slow_hot \
	    --samples 0 --at l_return=1p,25p,50p,100p,200p --out $(RECORDS)/return-sweep
	python3 -m measure.records $(RECORDS)/return-sweep/spec/values.csv

# LAYOUT
# The drawn RF core. Magic draws it with the kit's generators, and KLayout adds
# the resistor layers that Magic's GDS lacks.
.PHONY: layout layout-png layout-check node-wiring
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/rf_core.gds build/layout/rf_core_extracted.spice

build/layout/rf_core.gds: layout/rf_core.tcl layout/bias_cell.tcl layout/draw.tcl layout/rf_core_gds.py
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rf_core.tcl >build/layout/magic.log 2>&1 </dev/null
	@! grep -E '^Error|error while' build/layout/magic.log || exit 1
	@test -s build/layout/rf_core_magic.gds || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^rf_core:' build/layout/magic.log
	cd build/layout && klayout -zz -r ../../layout/rf_core_gds.py -rd source=rf_core_magic.gds -rd target=rf_core.gds

# Magic writes every finger as a device of its own, with its junction areas.
# Equal fingers are written as copies (m) of one finger, which simulate as the
# separate devices do, with all of Magic's wiring capacitance kept.
build/layout/rf_core_extracted.spice: build/layout/rf_core.gds layout/merge_fingers.py $(NETLISTS)
	signoff extract layout/extract.toml rf_core
	python3 layout/merge_fingers.py build/extracted/rf_core.spice $@

layout-png: build/layout/rf_core.gds
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -r layout/rf_core_png.py \
	    -rd source=build/layout/rf_core.gds -rd target=doc/rf_core_layout.png

layout-check: netlists build/layout/rf_core_extracted.spice
	signoff run signoff/rf_core.toml

# The extracted wiring capacitance on tx_node, ant_node and rx_node, split by
# what it reaches.
node-wiring: build/layout/rf_core_extracted.spice
	python3 layout/node_wiring.py build/layout/rf_core_extracted.spice

# DATASHEET
# The datasheet's plots, from the run folders that `make signoff` leaves in
# build/signoff/tr_switch. RUN names that run in every plot.
.PHONY: datasheet-plots
RUN ?= the sign-off run in build/signoff/tr_switch
datasheet-plots: $(VENV)/ready
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) -m scripts.datasheet_plots build/signoff/tr_switch "$(RUN)" --out doc

# ISOLATED SWITCH DEVICE
# One switch device in the kit's isolated p-well and its body drive, drawn
# ahead of the core. The device's well junctions are isolbox instances in
# spice/iso_switch_wells.spice, since Magic extracts none, and well-areas holds
# them to the drawn wells, as it holds those of spice/rf_core_wells.spice to
# the drawn core's five wells.
.PHONY: iso-switch iso-switch-check iso-switch-records well-areas
ISO := build/iso_switch

iso-switch: $(ISO)/iso_switch.gds $(ISO)/body_drive.gds $(ISO)/iso_switch_extracted.spice

$(ISO)/iso_switch.gds: layout/iso_switch.tcl layout/draw.tcl layout/rf_core_gds.py
	rm -rf $(ISO) && mkdir -p $(ISO)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/iso_switch.tcl >$(ISO)/magic.log 2>&1 </dev/null
	@! grep -E '^Error|error while' $(ISO)/magic.log || exit 1
	@test -s $(ISO)/iso_switch_magic.gds || { tail -20 $(ISO)/magic.log; exit 1; }
	@test -s $(ISO)/body_drive_magic.gds || { tail -20 $(ISO)/magic.log; exit 1; }
	@grep '^iso_switch:\|^body_drive:' $(ISO)/magic.log
	cd $(ISO) && klayout -zz -r ../../layout/rf_core_gds.py -rd source=iso_switch_magic.gds -rd target=iso_switch.gds
	cd $(ISO) && klayout -zz -r ../../layout/rf_core_gds.py -rd source=body_drive_magic.gds -rd target=body_drive.gds

$(ISO)/body_drive.gds: $(ISO)/iso_switch.gds

$(ISO)/iso_switch_extracted.spice: $(ISO)/iso_switch.gds layout/merge_fingers.py build/xschem/iso_switch.spice
	signoff extract layout/extract.toml iso_switch
	python3 layout/merge_fingers.py build/extracted/iso_switch.spice $@

well-areas: $(ISO)/iso_switch.gds $(ISO)/body_drive.gds build/layout/rf_core.gds $(VENV)/ready
	$(PYTHON) layout/well_areas.py $(ISO)/iso_switch.gds $(ISO)/body_drive.gds --spice spice/iso_switch_wells.spice
	$(PYTHON) layout/well_areas.py build/layout/rf_core.gds --spice spice/rf_core_wells.spice

iso-switch-check: build/xschem/iso_switch.spice build/xschem/body_drive.spice build/xschem/body_tap.spice \
	    build/xschem/level_shifter.spice build/stdcells.spice $(ISO)/iso_switch_extracted.spice $(ISO)/body_drive.gds
	signoff run signoff/iso_switch.toml

# The isolated device's two-port at tt and slow_hot, on its schematic and on
# its extraction, each with the isolbox level above it (design notes).
iso-switch-records: build/xschem/iso_switch.spice build/xschem/body_drive.spice build/xschem/body_tap.spice \
	    build/xschem/level_shifter.spice build/stdcells.spice $(ISO)/iso_switch_extracted.spice $(ISO)/body_drive.gds
	signoff sim -j 1 signoff/iso_switch.toml iso_switch_twoport body_drive_twoport body_drive --corner tt,slow_hot \
	    --schematic --out $(RECORDS)/iso_switch-schematic
	signoff sim -j 1 signoff/iso_switch.toml iso_switch_twoport body_drive_twoport body_drive --corner tt,slow_hot \
	    --out $(RECORDS)/iso_switch-extracted

# BODY RECORDS
# The isolated device as an off shunt and an on series device under the
# switch's swings at 15 and 20 dBm, switched and fixed body feeds, at tt and
# slow_hot on its schematic and its extraction (design notes).
.PHONY: body-records
body-records: build/xschem/iso_switch.spice build/xschem/body_drive.spice build/xschem/body_tap.spice \
	    $(ISO)/iso_switch_extracted.spice
	signoff sim -j 1 records/body_stress.toml iso_switch_stress --corner tt,slow_hot --schematic \
	    --out $(RECORDS)/body_stress-schematic
	signoff sim -j 1 records/body_stress.toml iso_switch_stress --corner tt,slow_hot \
	    --out $(RECORDS)/body_stress-extracted

# SETTLING RECORDS
# The receive loss for 5 us after one switch from transmit at slow_hot, with the
# bias and RF-node levels, against the receive reference (design notes).
.PHONY: settle-dwell
settle-dwell: all
	signoff sim -j 1 records/settling.toml settle_dwell --corner slow_hot --out $(RECORDS)/settle-dwell
