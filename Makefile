# piano-tank: one Makefile at the root. Each target does one thing and names its inputs.
SCH      := $(wildcard design/*.sch)
NETLISTS := $(SCH:.sch=.spice)

.PHONY: netlist
netlist: $(NETLISTS)

design/%.spice: design/%.sch scripts/netlist.sh
	scripts/netlist.sh $<

# The drawn core's netlist carries its children's subcircuits, so it follows them too.
CORE_BLOCKS := lna_input lna_feedback lna_tank
design/lna_core.spice: $(CORE_BLOCKS:%=design/%.sch) $(CORE_BLOCKS:%=design/%.sym)

PYTHON ?= python3

# The trim search: every row the code moves, every code, every corner of TRIM_CONFIG (the locked
# corners by default; TRIM_CONFIG=signoff/crossings.toml gives the crossings' processes their
# codes); writes design/trim.spice, keeping the records of corners TRIM_CONFIG doesn't have.
TRIM_CONFIG ?= signoff/piano_tank.toml
TRIM_BENCHES := benches/ac.sp benches/noise.sp benches/sp.sp benches/follower.sp benches/loop.sp \
	benches/power.sp benches/iip3.sp benches/post.py benches/fixture.inc benches/mixer_load.inc \
	benches/noise_port.inc
.PHONY: trim
trim: design/trim.spice
design/trim.spice: scripts/trim.py scripts/trim_bench.py $(NETLISTS) design/lna_ctrl.spice design/piano_tank.spice $(TRIM_BENCHES) $(TRIM_CONFIG) \
		build/layout/lna_core.spice
	$(PYTHON) scripts/trim.py $(TRIM_CONFIG)

# The Python packages that the post scripts, tests and plots import (requirements.txt).
.PHONY: deps
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The control decode (architecture: Control logic and power-down): rtl/lna_ctrl.sv through the
# kit's stock OpenROAD flow on sky130hd (scripts/ctrl_flow.sh, flow/lna_ctrl/), routed, into
# build/ctrl; then its final netlist typed out in SPICE from the kit's cells with OpenRCX's wire
# loads (scripts/ctrl_spice.py), build/ctrl/lna_ctrl.spice. About a minute on 2 threads.
CTRL_RESULTS := build/ctrl/results/sky130hd/lna_ctrl/base
CTRL_SOURCES := rtl/lna_ctrl.sv flow/lna_ctrl/config.mk flow/lna_ctrl/constraint.sdc scripts/ctrl_flow.sh
.PHONY: ctrl
ctrl: build/ctrl/lna_ctrl.spice
$(CTRL_RESULTS)/6_final.v: $(CTRL_SOURCES)
	scripts/ctrl_flow.sh build/ctrl
build/ctrl/lna_ctrl.spice: $(CTRL_RESULTS)/6_final.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $(CTRL_RESULTS) $@

# Renews the committed design/lna_ctrl.spice, which the amplifier simulates, from the flow's
# netlist (signoff's [[rebuilt]] check fails while the two differ).
.PHONY: ctrl-netlist
ctrl-netlist: build/ctrl/lna_ctrl.spice
	cp build/ctrl/lna_ctrl.spice design/lna_ctrl.spice

# The flow's repeatability, outside CI: a second run into build/ctrl-repeat, whose final netlist
# and placed and routed DEF must equal the first's.
.PHONY: ctrl-repeat
ctrl-repeat: ctrl
	scripts/ctrl_flow.sh build/ctrl-repeat
	cmp $(CTRL_RESULTS)/6_final.v build/ctrl-repeat/results/sky130hd/lna_ctrl/base/6_final.v
	cmp $(CTRL_RESULTS)/6_final.def build/ctrl-repeat/results/sky130hd/lna_ctrl/base/6_final.def
	@echo "ctrl-repeat: a second run wrote the same 6_final.v and 6_final.def"

# Every configuration's sign-off: the amplifier's (piano_tank, kind models) and each drawn block's
# alone (kind analog); with make -j they run side by side, each into its own log, printed whole
# when it ends (its last line is its verdict).
ANALOG_CONFIGS := lna_core lna_bias lna_output lna_cmos
.PHONY: signoff signoff-piano_tank $(ANALOG_CONFIGS:%=signoff-%)
signoff: signoff-piano_tank $(ANALOG_CONFIGS:%=signoff-%)
signoff-piano_tank $(ANALOG_CONFIGS:%=signoff-%): signoff-%: deps extract ctrl
	@mkdir -p build
	@status=0; signoff run signoff/$*.toml > build/signoff-$*.log 2>&1 || status=$$?; \
	  echo "== signoff run signoff/$*.toml"; cat build/signoff-$*.log; exit $$status

# The drawn core and its extraction and the control's flow first (the simulations read them),
# then the tests (measurement code, netlists, the trim table, the floorplan) and every sign-off,
# which make -j runs side by side.
.PHONY: test pytest
test: pytest signoff
pytest: deps extract ctrl
	$(PYTHON) -m pytest -q tests

# The crossing grid (architecture: Corners and crossings), outside CI: ac, noise, sp and the
# silicon estimate at the 16 crossings of the specification's ranges and tt, both bands, each
# point with its process's trim code, on the bench's bond wires and on a stiff supply at the IP's
# pins; writes doc/crossings.md. A few minutes on 8 cores.
CROSSINGS_JOBS ?= 8
.PHONY: crossings
crossings: deps extract
	$(PYTHON) scripts/crossings.py --jobs $(CROSSINGS_JOBS)

# The README's plot: gain and S11 at tt, both bands (doc/ac_tt.png).
.PHONY: plots
plots: deps extract
	$(PYTHON) scripts/plots.py

# The drawn core: Magic in batch on the layout script (the kit's generators place the devices),
# writing build/layout/lna_core.mag and .gds; then Rg1 from the geometry it logs; then its
# picture. None is committed but the PNG. The other drawn blocks are in folders of their own
# under build/layout/ (below), which the core's rule leaves alone.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
build/layout/lna_core.gds: layout/lna_core.tcl layout/idioms.tcl scripts/rg1.py $(CORE_BLOCKS:%=design/%.spice)
	mkdir -p build/layout && find build/layout -maxdepth 1 -type f -delete
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	grep -q "lna_core.tcl: wrote lna_core.mag and lna_core.gds" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) scripts/rg1.py build/layout/lna_core.rg1.json | tee build/layout/rg1.log

# The drawn core's netlist for the simulations: Magic's flat extraction with capacitance, every
# finger a transistor (build/layout/lna_core.fingers.spice), then each device's fingers joined
# into one instance (build/layout/lna_core.spice, the configuration's extracted netlist); last
# the silicon estimate, that netlist less the signal MIMs' plate-to-plate overlap
# (build/layout/lna_core.silicon.spice; architecture: Silicon estimate of the MIM capacitors).
.PHONY: extract
build/layout/lna_core.spice: build/layout/lna_core.gds layout/extract.tcl scripts/merge_fingers.py scripts/silicon.py
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null >extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	grep -q "extract.tcl: wrote lna_core.fingers.spice" build/layout/extract.log || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/layout/lna_core.fingers.spice $@
	$(PYTHON) scripts/silicon.py $@ build/layout/lna_core.silicon.spice

# The other drawn blocks (architecture: Beyond the specification, the rest of the amplifier
# drawn): each script layout/BLOCK.tcl draws BLOCK in build/layout/BLOCK/ (BLOCK.mag, BLOCK.gds),
# and its extraction is written as the core's: flat, capacitance only, every finger a transistor
# (BLOCK.fingers.spice), then each device's fingers joined (BLOCK.spice, the configuration's
# extracted netlist). A block is drawn once its script is under layout/.
BLOCKS_DRAWN := $(filter-out lna_core,$(basename $(notdir $(wildcard layout/lna_*.tcl))))
define drawn_block
build/layout/$(1)/$(1).gds: layout/$(1).tcl layout/idioms.tcl design/$(1).spice
	rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(1).tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	grep -q "$(1).tcl: wrote $(1).mag and $(1).gds" build/layout/$(1)/magic.log || { tail -20 build/layout/$(1)/magic.log; exit 1; }
doc/$(1)_layout.png: build/layout/$(1)/$(1).gds layout/png.py
	mkdir -p doc
	klayout -zz -rd gds=$$< -rd png=$$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/png.py
build/layout/$(1)/$(1).spice: build/layout/$(1)/$(1).gds layout/extract.tcl scripts/merge_fingers.py
	cd build/layout/$(1) && CELL=$(1) magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl </dev/null >extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	grep -q "extract.tcl: wrote $(1).fingers.spice" build/layout/$(1)/extract.log || { tail -20 build/layout/$(1)/extract.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py build/layout/$(1)/$(1).fingers.spice $$@
endef
$(foreach b,$(BLOCKS_DRAWN),$(eval $(call drawn_block,$(b))))

layout: build/layout/lna_core.gds $(foreach b,$(BLOCKS_DRAWN),build/layout/$(b)/$(b).gds)
extract: build/layout/lna_core.spice $(foreach b,$(BLOCKS_DRAWN),build/layout/$(b)/$(b).spice)

# The floorplan of the whole amplifier (layout/floorplan.py): every drawn block placed, the wires
# between them measured along their planned paths; writes build/floorplan/wires.spice (the top
# level's wire loads, which design/piano_tank.spice carries between its markers) and its picture,
# doc/piano_tank_floorplan.png.
.PHONY: floorplan
floorplan: build/floorplan/wires.spice doc/piano_tank_floorplan.png
build/floorplan/wires.spice build/floorplan/piano_tank_floorplan.gds: layout/floorplan.py build/layout/lna_core.gds \
		$(foreach b,$(BLOCKS_DRAWN),build/layout/$(b)/$(b).gds) $(CTRL_RESULTS)/6_final.v
	klayout -zz -rd root=. -rd out=build/floorplan -r layout/floorplan.py
doc/piano_tank_floorplan.png: build/floorplan/piano_tank_floorplan.gds layout/png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/png.py

# The XOR of a layout against an earlier GDS of the same cell (layout/xor.py, KLayout on one
# thread): after a change to a layout script that must move no shape, it prints 0 differing
# polygons. make layout-xor XOR_REF=old.gds [XOR_CELL=lna_core]
XOR_CELL ?= lna_core
.PHONY: layout-xor
layout-xor:
	@test -n "$(XOR_REF)" || { echo "make layout-xor: give XOR_REF=the earlier GDS"; exit 1; }
	klayout -zz -t -rd a=$(XOR_REF) -rd b=$(if $(filter lna_core,$(XOR_CELL)),build/layout/lna_core.gds,build/layout/$(XOR_CELL)/$(XOR_CELL).gds) -rd cell=$(XOR_CELL) -r layout/xor.py

# The layouts' pictures: doc/BLOCK_layout.png for the core and every drawn block.
.PHONY: layout-png
layout-png: doc/lna_core_layout.png $(BLOCKS_DRAWN:%=doc/%_layout.png)
doc/lna_core_layout.png: build/layout/lna_core.gds layout/png.py
	mkdir -p doc
	klayout -zz -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/png.py

# The model's sweeps, outside CI (scripts/sweeps.py): the blocker, the cascade with a mixer and
# the band-0 peak's shares over the crossing grid, from 30 runs of the model bench on
# SWEEPS_JOBS cores (about 20 minutes on 2); writes doc/sweeps.md and doc/sweeps.png.
SWEEPS_JOBS ?= 2
.PHONY: sweeps
sweeps: deps extract
	SWEEPS_JOBS=$(SWEEPS_JOBS) $(PYTHON) scripts/sweeps.py

# The datasheet (doc/datasheet.md) from its text (doc/datasheet.md.in) and the runs it reads:
# the sign-off runs of both configurations and the crossing grid, which must be of the files as
# they stand (make signoff and make crossings first; scripts/datasheet.py says which runs).
.PHONY: datasheet
datasheet: deps
	$(PYTHON) scripts/datasheet.py

# The integrator's two-port (architecture: Datasheet): the sp bench at every corner of
# signoff/piano_tank.toml, both bands, on TOUCHSTONE_JOBS cores, written as Touchstone files
# build/touchstone/piano_tank_<corner>_band<b>.s2p by scikit-rf (scripts/touchstone.py).
TOUCHSTONE_JOBS ?= 2
.PHONY: touchstone
touchstone: deps extract
	$(PYTHON) scripts/touchstone.py --jobs $(TOUCHSTONE_JOBS)

# The datasheet's curves, outside CI (scripts/datasheet_plots.py): gain and S11, NF and the
# two-tone spectrum at tt and the extreme corners, each from a signoff sim run of its own on
# DATASHEET_JOBS cores into build/datasheet/; writes doc/datasheet_*.png.
DATASHEET_JOBS ?= 2
.PHONY: datasheet-plots
datasheet-plots: deps extract
	$(PYTHON) scripts/datasheet_plots.py --jobs $(DATASHEET_JOBS)
