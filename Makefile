# Oratrim: both chips' netlists and layouts (today the PNP groups), tests and sign-off.
# `make` builds; `make check` runs the tests and every signoff run.

CHIPS   := chip_a chip_b
PYTHON  ?= $(or $(PYTHON_EXE),python3)
ORATRIM := bin/oratrim
LEAVES  := $(wildcard leaf/*.mag)
SRC     := $(wildcard oratrim/*.tcl)

GROUPS  := $(foreach c,$(CHIPS),build/$(c)/pnp_group.spice build/$(c)/mag/pnp_group.mag)

.PHONY: all check test check-guard signoff signoff-a signoff-b clean
all: $(GROUPS)

# Keep every built view (sizes dicts included) between runs.
.SECONDARY:

# Sizes dict of one chip, from its spec dict (oratrim::equations).
build/%/sizes.tcl: chips/%.tcl $(SRC)
	$(ORATRIM) sizes $*

# Schematic of the PNP group (oratrim::netlist).
build/%/pnp_group.spice: build/%/sizes.tcl $(SRC)
	$(ORATRIM) netlist $*

# Layout and GDS of the PNP group, tiled from the leaves in Magic (oratrim::tile).
build/%/mag/pnp_group.mag build/%/gds/pnp_group.gds: build/%/sizes.tcl $(SRC) $(LEAVES)
	$(ORATRIM) tile $*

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

check: test check-guard signoff

clean:
	rm -rf build
