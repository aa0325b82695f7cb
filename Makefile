# relatchgen build

MAGIC   ?= magic
TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG  := signoff/relatchgen.toml
JOBS    ?= $(shell nproc)

CELLS   := $(shell $(TCLSH) magic/list_cells.tcl)
ifeq ($(strip $(CELLS)),)
$(error relatchgen: the catalogue gave no drawn cell; run "tclsh magic/list_cells.tcl" to see why)
endif
SOURCES := cells.yaml tech/template.tcl $(wildcard magic/*.tcl) $(wildcard tiles/*.mag)
MAGS    := $(CELLS:%=build/mag/%.mag)

.PHONY: all cells views unit signoff test clean

all: cells signoff

# Draw each cell in its own Magic run and work folder
cells:
	@echo "relatchgen: building $(words $(CELLS)) cells with up to $(JOBS) Magic runs"
	@$(MAKE) --no-print-directory -j$(JOBS) $(MAGS)

build/mag/%.mag: $(SOURCES)
	@mkdir -p build/work/$*
	@echo "relatchgen: magic $*"
	@cd build/work/$* && RELATCHGEN_CELL=$* RELATCHGEN_OUT=../.. \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../magic/make_cell.tcl \
	  > magic.log 2>&1 < /dev/null || { tail -n 20 magic.log; exit 1; }
	@grep -q "relatchgen: wrote .*$*.cdl" build/work/$*/magic.log || \
	  { echo "relatchgen: magic did not finish $*"; tail -n 20 build/work/$*/magic.log; exit 1; }

# Copy the built LEF and CDL views into the committed folders (never run in CI)
views: cells
	@for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef lef/ && cp build/cdl/$$cell.cdl cdl/ && echo "relatchgen: copied $$cell views"; \
	done

unit:
	@$(TCLSH) tests/all.tcl

signoff:
	@$(SIGNOFF) run $(CONFIG)

test: unit cells signoff

clean:
	rm -rf build
