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
CELLS      := sa_in sa_tail sa_top
LOGS       := build/logs

export TCLLIBPATH := $(CURDIR)/tcl

# $(call magic_script,SCRIPT,LOG) runs a Magic script and shows the log's end on failure
define magic_script
	@mkdir -p $(LOGS)
	BM_SCRIPT=$(1) $(MAGIC) tcl/run.tcl < /dev/null > $(LOGS)/$(2).log 2>&1 \
	    || { tail -n 20 $(LOGS)/$(2).log; exit 1; }
endef

.PHONY: all leaves layout test unit-tests drawing-tests bench-tests signoff views clean

all: layout

# leaves

leaves:
	$(call magic_script,leaf/draw_leaves.tcl,leaves)

# layouts

layout: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: export BM_BUILD := $(CURDIR)/build/mag
build/mag/%.mag: layout/%.tcl $(PACKAGE) $(LEAVES)
	$(call magic_script,$<,$*)

build/mag/sa_top.mag: spice/sa_top.spice

# tests

unit-tests:
	tclsh tests/all.tcl tests/tcl

drawing-tests: layout
	@mkdir -p $(LOGS)
	BM_SCRIPT=tests/all.tcl BM_TESTS=tests/magic $(MAGIC) tcl/run.tcl < /dev/null

bench-tests:
	tclsh tests/all.tcl tests/bench

signoff: layout
	signoff run signoff/benchmatch.toml

test: unit-tests
	rm -f $(CELLS:%=build/mag/%.mag) $(CELLS:%=build/mag/%.positions)
	$(MAKE) drawing-tests
	$(MAKE) bench-tests
	signoff run signoff/benchmatch.toml

# views

views:
	@if [ "$(CELL)" != "sa_top" ]; then echo "make views: CELL must be sa_top"; exit 2; fi
	$(MAKE) build/mag/sa_top.mag
	@mkdir -p $(LOGS)
	BM_CELL=sa_top BM_SCRIPT=layout/write_gds.tcl $(MAGIC) tcl/run.tcl < /dev/null > $(LOGS)/views.log 2>&1 \
	    || { tail -n 20 $(LOGS)/views.log; exit 1; }
	@echo "make views CELL=sa_top: layout and build/views/sa_top.gds written; LEF, symbol, Verilog and datasheet not built yet (pending row make:views)"; exit 1

clean:
	rm -rf build
