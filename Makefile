# Oratrim: both chips' netlists and layouts, tests and sign-off.
# `make` builds each chip's PNP group, resistor array, sensing core and three op-amps;
# `make check` runs the tests and every signoff run.

CHIPS   := chip_a chip_b
PYTHON  ?= $(or $(PYTHON_EXE),python3)
ORATRIM := bin/oratrim
LEAVES  := $(wildcard leaf/*.mag)
SRC     := $(wildcard oratrim/*.tcl)

CELLS   := pnp_group res_array core
GMID_NAMES  := $(foreach d,nfet_01v8 pfet_01v8 pfet_01v8_lvt,$(foreach c,tt ss ff sf fs,$(d)_$(c)))
GMID_TABLES := $(foreach n,$(GMID_NAMES),gmid/$(n).csv)
GROUPS  := $(foreach c,$(CHIPS),$(foreach n,$(CELLS),build/$(c)/$(n).spice build/$(c)/mag/$(n).mag))
OPAMP_CELLS := opamp_la opamp_a12 opamp_a3
OPAMPS  := $(foreach c,$(CHIPS),$(foreach n,$(OPAMP_CELLS),build/$(c)/$(n).spice build/$(c)/mag/$(n).mag))
BUDGETS := $(foreach c,$(CHIPS),build/$(c)/budget.txt)

.PHONY: all char gmid opamps check test check-guard check-strings check-predict check-offset signoff signoff-a signoff-b clean
all: $(GROUPS) $(OPAMPS) $(BUDGETS)

# Keep every built view (sizes dicts included) between runs.
.SECONDARY:

# Sizes dict of one chip, from its spec dict (oratrim::equations).
build/%/sizes.tcl: chips/%.tcl char/%_pnp_excess.csv $(SRC)
	$(ORATRIM) sizes $*

# Schematics of the PNP group, resistor array and core (oratrim::netlist).
build/%/pnp_group.spice build/%/res_array.spice build/%/core.spice: build/%/sizes.tcl $(SRC)
	$(ORATRIM) netlist $*

# Layouts and GDS of the same cells, tiled from the leaves in Magic (oratrim::tile).
build/%/mag/pnp_group.mag build/%/mag/res_array.mag build/%/mag/core.mag \
build/%/gds/pnp_group.gds build/%/gds/res_array.gds build/%/gds/core.gds: build/%/sizes.tcl $(SRC) $(LEAVES)
	$(ORATRIM) tile $*

# PNP excess tables (committed): the drawn PNP pair swept in ngspice (oratrim::char).
# Run after a change to the PNP group; the sizes read these tables.
# MOS mismatch table (committed): char/mos_mismatch.sp over 200 fixed seeds (oratrim::mismatch,
# about 30 s); no other target remakes it.
char: $(foreach c,$(CHIPS),build/$(c)/mag/pnp_group.mag)
	@for c in $(CHIPS); do $(ORATRIM) char $$c || exit 1; done
	$(ORATRIM) mismatch

# gm/ID tables (committed): one kit MOSFET at one corner point, swept by gmid/sweep.sp
# (oratrim::gmid). `make gmid` remakes all fifteen; no other target remakes them, so a
# fresh clone's file times never start a sweep.
gmid:
	@for t in $(GMID_NAMES); do $(ORATRIM) gmid $$t || exit 1; done

# Op-amp counts of one chip, sized from the gm/ID tables (oratrim::opamp); the command
# writes the file only when every role passes, and fails otherwise.
build/%/opamps.tcl: chips/%.tcl char/%_pnp_excess.csv $(GMID_TABLES) $(SRC)
	$(ORATRIM) opamps $*

opamps: $(foreach c,$(CHIPS),build/$(c)/opamps.tcl)

# Schematics of the three op-amps (oratrim::netlist), from the counts file.
build/%/opamp_la.spice build/%/opamp_a12.spice build/%/opamp_a3.spice: build/%/opamps.tcl $(SRC)
	$(ORATRIM) netlist-opamps $*

# Layouts and GDS of the three op-amps, tiled from the leaves in Magic (oratrim::tile).
build/%/mag/opamp_la.mag build/%/mag/opamp_a12.mag build/%/mag/opamp_a3.mag \
build/%/gds/opamp_la.gds build/%/gds/opamp_a12.gds build/%/gds/opamp_a3.gds: build/%/opamps.tcl $(SRC) $(LEAVES)
	$(ORATRIM) tile-opamps $*

# Budget of one chip (oratrim::budget, `bin/oratrim size CHIP`): every sigma line of architecture
# table 2.6 output-referred, their RSS against the 2.0 mV gate, the areas against their lines. A
# run over the gate (or with a missing or garbled input) fails and leaves no file.
build/%/budget.txt: build/%/sizes.tcl build/%/opamps.tcl build/%/mag/core.mag build/%/mag/opamp_la.mag \
build/%/mag/opamp_a12.mag build/%/mag/opamp_a3.mag char/measured_sigma.tcl $(wildcard char/mos_mismatch.csv) $(SRC)
	$(ORATRIM) size $* > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# Tests: tcltest suites and the own checks' unit tests; last line "N passed, N failed".
test: all
	tclsh tests/run.tcl

# Guard-ring check on the GDS of both chips' PNP groups.
check-guard: $(foreach c,$(CHIPS),build/$(c)/gds/pnp_group.gds)
	@for c in $(CHIPS); do \
	  $(PYTHON) checks/guard_ring.py build/$$c/gds/pnp_group.gds --top pnp_group || exit 1; \
	done

signoff-a: all
	signoff run signoff/tsense_a.toml

signoff-b: all
	signoff run signoff/tsense_b.toml

signoff: signoff-a signoff-b

# String order of both chips' resistor arrays and PNP groups: each layout extracted in
# Magic, instance by instance against its schematic (checks/res_strings.tcl).
check-strings: $(foreach c,$(CHIPS),$(foreach n,res_array pnp_group,build/$(c)/$(n).spice build/$(c)/mag/$(n).mag))
	@for c in $(CHIPS); do tclsh checks/res_strings.tcl $$c || exit 1; done

# Predicted delta V_EB at 25 C against the extracted core's in the last signoff runs.
check-predict:
	tclsh checks/predict_vs_extracted.tcl chip_a build/signoff/tsense_a/spec/core/tt/run.log
	tclsh checks/predict_vs_extracted.tcl chip_b build/signoff/tsense_b/spec/core/tt/run.log

# Predicted op-amp offset sigma against the sign-off's 40 samples in the last signoff runs (within 25 %).
check-offset:
	tclsh checks/offset_vs_signoff.tcl chip_a build/signoff/tsense_a/spec
	tclsh checks/offset_vs_signoff.tcl chip_b build/signoff/tsense_b/spec

check: test check-guard check-strings signoff check-predict check-offset

clean:
	rm -rf build
