# TERDA build, benches and checks

PDK_ROOT ?= /opt/pdk
STDCELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
PYTHON ?= python3
CONFIG = signoff/terda.toml
BENCH ?= whole
CORNER ?= tt

RTL = rtl/terda_sequencer.sv
VVP = build/rtl/terda_sequencer.vvp

.PHONY: all rtl model netlist layout extract rc bench-rc layout-plot datasheet-plots bench main test signoff ci clean crossings mismatch logic

all: rtl model netlist layout extract rc

rtl: $(VVP)

# -s names the top, or every unused kit cell becomes a root that d_cosim may pick
$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s terda_sequencer -o $@ $(RTL) \
		-l $(STDCELL_VERILOG)/sg13g2_stdcell.v -l $(STDCELL_VERILOG)/sg13g2_udp.v

# path model for ngspice
MODEL = build/model/terda_path.osdi

model: $(MODEL)

$(MODEL): model/terda_path.va
	mkdir -p build/model
	openvaf $< -o $@

# Sequencer routed by the stock flow, as a SPICE netlist of kit cells for the pd bench. The
# flow's own make tracks the RTL but not a change of flow/config.mk. The ports are put in the
# order that the pd bench connects.
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ROUTED_NETLIST = build/flow/results/ihp-sg13g2/terda_sequencer/base/6_final.v
GATES = build/flow/terda_sequencer_gates.spice
GATES_PORTS = clk rst_n en1 en2 target1.2 target1.1 target1.0 target2.2 target2.1 target2.0 \
	pd1 g1.3 g1.2 g1.1 g1.0 pd2 g2.3 g2.2 g2.1 g2.0 ready

netlist: $(GATES)

$(ROUTED_NETLIST): $(RTL) flow/config.mk flow/constraint.sdc flow/run.sh flow/*.tcl
	rm -rf build/flow/results build/flow/logs build/flow/reports build/flow/objects
	flow/run.sh build/flow

$(GATES): $(ROUTED_NETLIST) flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $(ROUTED_NETLIST) $(STDCELL_VERILOG)/sg13g2_stdcell.v \
		$(STDCELL_SPICE) $@ --top terda_sequencer --ports "$(GATES_PORTS)"

# drawn core; Magic runs in an empty folder so that no stale .mag shadows a generated device
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS = build/layout/terda_core.gds
LAYOUT_LVS = build/layout/terda_core.lvs.spice
LVS_SOURCES = spice/terda_core.spice spice/terda_gm.spice spice/terda_cell.spice spice/terda_ls.spice

layout: $(LAYOUT_GDS) $(LAYOUT_LVS)

$(LAYOUT_GDS): layout/terda_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/terda_core.tcl \
		< /dev/null > magic.log 2>&1
	test -s $@

# LVS reads the core and its children without the estimated wire loads, which the extraction
# replaces; the netlists in spice/ keep them for the schematic runs
$(LAYOUT_LVS): $(LVS_SOURCES) $(LAYOUT_GDS)
	grep -h -v cparasitic $(LVS_SOURCES) > $@

# Extraction, then the parallel fingers merged into one instance each. Per finger the
# extracted core simulated six times slower than the schematic.
PEX = build/pex/terda_core.spice

extract: $(PEX)

$(PEX): $(LAYOUT_GDS) $(LAYOUT_LVS) layout/merge_fingers.py
	signoff extract signoff/terda_core.toml terda_core -D pex=
	mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/terda_core.spice $@

# The core with its wire resistance (signoff/terda_core_rc.toml) reads the GDS and the LVS
# netlist and runs signoff's own extraction, so it needs the layout only.
RC_CONFIG = signoff/terda_core_rc.toml

rc: $(LAYOUT_GDS) $(LAYOUT_LVS)

# one bench of the RC view at one corner, for example: make bench-rc BENCH=ir_drop CORNER=ff_hot
bench-rc: rc
	signoff sim $(RC_CONFIG) $(BENCH) --corner $(CORNER)

layout-plot: $(LAYOUT_GDS)
	$${PYTHON_EXE:-$(PYTHON)} layout/plot_layout.py $(LAYOUT_GDS) doc/terda_core_layout.png --strips 1

# datasheet curves from a finished signoff run, for example after make signoff
RUNS ?= build/signoff/terda/spec
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUNS) doc

# sequencer testbench, reset test and the d_cosim walk of the path model
logic: rtl model
	signoff sim $(CONFIG) logic --corner tt

# one bench at one corner, for example: make bench BENCH=p1db CORNER=ss_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the main job: whole macro with the sequencer at typical
main: all
	signoff sim $(CONFIG) whole --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

ci:
	bash .ci/run

# every bench at the crossings of the ranges, outside CI, for example:
# make crossings BENCHES="wakeup gain" JOBS=2
CROSSINGS_CONFIG = signoff/crossings/terda.toml
CROSSINGS ?= ss_cold ff_lowv_hot ss_lowv_hot ss_bcs_cold ff_wcs_hot ss_highv_cold sf_highv_cold fs_lowv_cold
BENCHES ?= $(shell $(PYTHON) scripts/crossings.py benches $(CONFIG))
JOBS ?= 2
CROSSINGS_DOC = doc/crossings.rst
CROSSINGS_TABLE = $(PYTHON) scripts/crossings.py table $(CROSSINGS_CONFIG) --benches "$(BENCHES)" \
	--corners "$(CROSSINGS)" --output $(CROSSINGS_DOC)

# The table is written even when a run fails, so the failure shows in it. The logic and flow
# benches take no corner and are left out.
crossings: rtl model netlist extract
	$(PYTHON) scripts/crossings.py run $(CROSSINGS_CONFIG) --benches "$(BENCHES)" \
		--corners "$(CROSSINGS)" --jobs $(JOBS); status=$$?; \
	$(CROSSINGS_TABLE) && exit $$status

# longer mismatch run of the gain bench at tt, for example: make mismatch SAMPLES=250 JOBS=2
SAMPLES ?= 250
mismatch:
	$(PYTHON) scripts/crossings.py mismatch $(CONFIG) --samples $(SAMPLES) --jobs $(JOBS); status=$$?; \
	$(CROSSINGS_TABLE) && exit $$status

clean:
	rm -rf build
