# ----------------------------------------------------------------------
# Makefile   leaves, layouts, tests and sign-off of benchmatch
# ----------------------------------------------------------------------

ifeq ($(PDK_ROOT),)
$(error set PDK_ROOT to the folder that holds sky130A)
endif

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
PACKAGE    := $(wildcard tcl/benchmatch/*.tcl)
LEAVES     := $(wildcard leaf/*.mag)
CELLS      := sa_in
LOGS       := build/logs

export TCLLIBPATH := $(CURDIR)/tcl

.PHONY: all leaves layout test unit-tests drawing-tests signoff views clean

all: layout

# leaves

leaves:
	@mkdir -p $(LOGS)
	BM_SCRIPT=leaf/draw_leaves.tcl $(MAGIC) tcl/run.tcl < /dev/null > $(LOGS)/leaves.log 2>&1 \
	    || { tail -n 20 $(LOGS)/leaves.log; exit 1; }

# layouts

layout: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: layout/%.tcl $(PACKAGE) $(LEAVES)
	@mkdir -p $(LOGS) build/mag
	BM_SCRIPT=$< $(MAGIC) tcl/run.tcl < /dev/null > $(LOGS)/$*.log 2>&1 \
	    || { tail -n 20 $(LOGS)/$*.log; exit 1; }

# tests

unit-tests:
	tclsh tests/all.tcl tests/tcl

drawing-tests:
	@mkdir -p $(LOGS)
	BM_SCRIPT=tests/all.tcl BM_TESTS=tests/magic $(MAGIC) tcl/run.tcl < /dev/null

signoff: layout
	signoff run signoff/benchmatch.toml

test: unit-tests drawing-tests
	rm -f $(CELLS:%=build/mag/%.mag)
	$(MAKE) layout
	signoff run signoff/benchmatch.toml

# views

views:
	@if [ "$(CELL)" != "sa_top" ]; then echo "make views: CELL must be sa_top"; exit 2; fi
	@echo "make views CELL=sa_top: not built yet, sa_top has no layout until step 6"; exit 1

clean:
	rm -rf build
