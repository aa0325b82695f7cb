# relatchgen build

MAGIC   ?= magic
TCLSH   ?= tclsh
PYTHON  ?= python3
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

.PHONY: all cells kit lib views unit check-lib signoff test clean

all: lib signoff

# Draw each cell in its own Magic run and work folder
cells:
	@echo "relatchgen: building $(words $(CELLS)) cells with up to $(JOBS) Magic runs"
	@$(MAKE) --no-print-directory -j$(JOBS) $(MAGS)

# Stop before Magic runs without the kit, since it would paint nothing and still exit 0
kit:
	@test -n "$(PDK_ROOT)" || { echo "relatchgen: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "relatchgen: $(MAGICRC) is missing, so PDK_ROOT does not hold sky130A"; exit 1; }

build/mag/%.mag: $(SOURCES) | kit
	@mkdir -p build/work/$*
	@echo "relatchgen: magic $*"
	@cd build/work/$* && RELATCHGEN_CELL=$* RELATCHGEN_OUT=../.. \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../magic/make_cell.tcl \
	  > magic.log 2>&1 < /dev/null || { tail -n 20 magic.log; exit 1; }
	@grep -q "relatchgen: wrote .*$*.cdl" build/work/$*/magic.log || \
	  { echo "relatchgen: magic did not finish $*"; tail -n 20 build/work/$*/magic.log; exit 1; }

# Extract each cell, characterise it at the Liberty corners and write Verilog from the typical Liberty
lib: cells
	@echo "relatchgen: extracting $(words $(CELLS)) cells with signoff extract"
	@$(SIGNOFF) extract $(CONFIG) $(CELLS)
	@$(PYTHON) -m char lib
	@$(PYTHON) -m char verilog

# Copy the built views into the committed folders (never run in CI)
views: lib
	@mkdir -p lib verilog
	@for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef lef/ && cp build/cdl/$$cell.cdl cdl/ && \
	  cp build/verilog/$$cell.v verilog/ && echo "relatchgen: copied $$cell views"; \
	done
	@cp build/lib/*.lib lib/ && echo "relatchgen: copied the Liberty files"

unit:
	@$(TCLSH) tests/all.tcl
	@$(PYTHON) -m pytest tests/char tests/build

# Compare the built Liberty with a separate ngspice deck
check-lib:
	@$(PYTHON) -m pytest -v tests/built

signoff:
	@$(SIGNOFF) run $(CONFIG)

test: unit cells lib check-lib signoff

clean:
	rm -rf build
