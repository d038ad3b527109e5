# Oratrim: both chips' netlists and layouts (today the PNP groups), tests and sign-off.
# `make` builds each chip's PNP group, resistor array and sensing core;
# `make check` runs the tests and every signoff run.

CHIPS   := chip_a chip_b
PYTHON  ?= $(or $(PYTHON_EXE),python3)
ORATRIM := bin/oratrim
LEAVES  := $(wildcard leaf/*.mag)
SRC     := $(wildcard oratrim/*.tcl)

CELLS   := pnp_group res_array core
GMID_TABLES := $(foreach d,nfet_01v8 pfet_01v8 pfet_01v8_lvt,$(foreach c,tt ss ff sf fs,gmid/$(d)_$(c).csv))
GROUPS  := $(foreach c,$(CHIPS),$(foreach n,$(CELLS),build/$(c)/$(n).spice build/$(c)/mag/$(n).mag))

.PHONY: all char gmid opamps check test check-guard check-strings check-predict signoff signoff-a signoff-b clean
all: $(GROUPS)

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
char: $(foreach c,$(CHIPS),build/$(c)/mag/pnp_group.mag)
	@for c in $(CHIPS); do $(ORATRIM) char $$c || exit 1; done

# gm/ID tables (committed): one kit MOSFET at one corner point, swept by gmid/sweep.sp
# (oratrim::gmid). `make gmid` remakes the nine.
gmid/%.csv: gmid/sweep.sp oratrim/gmid.tcl
	$(ORATRIM) gmid $*

gmid: $(GMID_TABLES)

# Op-amp sizing of both chips from the gm/ID tables (oratrim::opamp). It fails while
# a role is rejected (today all are: see docs/opamp_sizing.md), so it is not in check.
opamps: $(GMID_TABLES) $(foreach c,$(CHIPS),char/$(c)_pnp_excess.csv)
	@for c in $(CHIPS); do $(ORATRIM) opamps $$c || exit 1; done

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

check: test check-guard check-strings signoff check-predict

clean:
	rm -rf build
