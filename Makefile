# relatchgen build

MAGIC   ?= magic
OPENROAD ?= openroad
YOSYS   ?= yosys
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
SOURCES := cells.yaml tech/template.tcl $(wildcard magic/*.tcl) $(wildcard magic/records/*.tcl) $(wildcard tiles/*.mag)
MAGS    := $(CELLS:%=build/mag/%.mag)
BLOCK   := build/block
TECHLEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LIBS    := build/lib/rlg12t__tt_025C_1v80.lib build/lib/rlg12t__ss_100C_1v60.lib build/lib/rlg12t__ff_n40C_1v95.lib
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHARACTERISED := $(shell $(PYTHON) -m char cells)
ifeq ($(strip $(CHARACTERISED)),)
$(error relatchgen: the characteriser named no cell; run "$(PYTHON) -m char cells" to see why)
endif
VERILOG := $(CHARACTERISED:%=build/verilog/%.v)
CHAR    := cells.yaml signoff/relatchgen.limits.toml $(wildcard char/*.py)
STRUCTURE_FILE := tests/cases/structures.tcl
STRUCTURES := $(shell $(TCLSH) magic/list_cells.tcl $(STRUCTURE_FILE))
STEPS   := unit cells structures lib check-lib block check-block signoff

.PHONY: all cells kit lib views unit structures schematics study-clock-gate study-enable-spread check-lib block check-block signoff test clean

# Build every cell with its views and Liberty, route the block, then judge it all.
# signoff runs in a second make so that it waits for the block even under -j.
all: block
	@$(MAKE) --no-print-directory signoff

# Draw each cell in its own Magic run and work folder
cells:
	@echo "relatchgen: building $(words $(CELLS)) cells with up to $(JOBS) Magic runs"
	@$(MAKE) --no-print-directory -j$(JOBS) $(MAGS)

# Stop before Magic runs without the kit, since it would paint nothing and still exit 0
kit:
	@test -n "$(PDK_ROOT)" || { echo "relatchgen: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "relatchgen: $(MAGICRC) is missing, so PDK_ROOT does not hold sky130A"; exit 1; }

# Each run reports its wall time, the Magic time of the cell
build/mag/%.mag: $(SOURCES) | kit
	@mkdir -p build/work/$*
	@echo "relatchgen: magic $*"
	@start=$$(date +%s); cd build/work/$* && RELATCHGEN_CELL=$* RELATCHGEN_OUT=../.. \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../magic/make_cell.tcl \
	  > magic.log 2>&1 < /dev/null || { tail -n 20 magic.log; exit 1; }; \
	  echo "relatchgen: magic $* took $$(( $$(date +%s) - start )) s"
	@grep -q "relatchgen: wrote .*$*.cdl" build/work/$*/magic.log || \
	  { echo "relatchgen: magic did not finish $*"; tail -n 20 build/work/$*/magic.log; exit 1; }

# Draw the placer's test structures beside the tap and judge their DRC and LVS
structures: cells
	@echo "relatchgen: building $(words $(STRUCTURES)) test structures"
	@$(MAKE) --no-print-directory -j$(JOBS) $(STRUCTURES:%=build/structures/mag/%.mag)
	@$(SIGNOFF) run signoff/structures.toml --only drc,lvs
	@$(PYTHON) -m pytest -v tests/structures

build/structures/mag/%.mag: $(SOURCES) $(STRUCTURE_FILE) | kit
	@mkdir -p build/structures/work/$*
	@echo "relatchgen: magic structure $*"
	@cd build/structures/work/$* && RELATCHGEN_CELL=$* RELATCHGEN_OUT=../.. \
	  RELATCHGEN_STRUCTURES=../../../../$(STRUCTURE_FILE) \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../../magic/make_cell.tcl \
	  > magic.log 2>&1 < /dev/null || { tail -n 20 magic.log; exit 1; }
	@grep -q "relatchgen: wrote .*$*.cdl" build/structures/work/$*/magic.log || \
	  { echo "relatchgen: magic did not finish $*"; tail -n 20 build/structures/work/$*/magic.log; exit 1; }

# Extract each cell, characterise it at the Liberty corners and write Verilog from the typical Liberty
lib: $(LIBS) $(VERILOG)

$(EXTRACTED) &: $(MAGS)
	@echo "relatchgen: extracting $(words $(CELLS)) cells with signoff extract"
	@$(SIGNOFF) extract $(CONFIG) $(CELLS)

$(LIBS) &: $(EXTRACTED) $(CHAR)
	@$(PYTHON) -m char lib

$(VERILOG) &: $(LIBS)
	@$(PYTHON) -m char verilog

# Copy the built views and the solved spreads into the committed folders (never run in CI)
views: lib
	@mkdir -p lib verilog
	@mkdir -p magic/records
	@for cell in $(CELLS); do \
	  cp build/lef/$$cell.lef lef/ && cp build/cdl/$$cell.cdl cdl/ && echo "relatchgen: copied $$cell views"; \
	  if [ -f build/records/$$cell.tcl ]; then cp build/records/$$cell.tcl magic/records/ && echo "relatchgen: copied $$cell record"; fi; \
	done
	@for cell in $(CHARACTERISED); do \
	  cp build/verilog/$$cell.v verilog/ && echo "relatchgen: copied $$cell Verilog"; \
	done
	@cp build/lib/*.lib lib/ && echo "relatchgen: copied the Liberty files"

# Write the CDL of the clock gates and the ring's inverters, drawn or not,
# and extract the kit cells that the clock gate study compares them with
SCHEMATICS := rlg12t__dlclkp_1 rlg12t__dlclkp_2 rlg12t__dlclkp_4 rlg12t__inv_1 rlg12t__inv_4
KIT_CELLS  := $(addprefix sky130_fd_sc_hd__,dlclkp_1 dlclkp_2 dlclkp_4 inv_1 inv_4)

schematics:
	@$(TCLSH) magic/schematic.tcl build/schematic $(SCHEMATICS)

study-clock-gate: schematics build/extracted/rlg12t__dlxtp_1.spice
	@$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)
	@$(PYTHON) -m study.clock_gate run
	@$(PYTHON) -m study.clock_gate report

# Run the enable latch spread study on the clock gates and the kit's
study-enable-spread: schematics
	@$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)
	@$(PYTHON) -m study.enable_spread run
	@$(PYTHON) -m study.enable_spread report

# Run the tcltest cases and the listed misses beside pytest, one process
# each, and print their output after pytest's; fail if either part fails
unit:
	@mkdir -p build
	@{ $(TCLSH) tests/all.tcl && $(TCLSH) tests/misses.tcl; } > build/unit-tcl.log 2>&1 & tcl=$$!; \
	  $(PYTHON) -m pytest tests/char tests/make tests/block tests/study; python=$$?; \
	  wait $$tcl; tcl_status=$$?; cat build/unit-tcl.log; \
	  echo "relatchgen: pytest exited $$python, tcltest and the misses $$tcl_status"; \
	  test $$python -eq 0 && test $$tcl_status -eq 0

# Compare the built Liberty with a separate ngspice deck, and try the block
# scripts on the built views with a view or a cell missing
check-lib:
	@$(PYTHON) -m pytest -v tests/built

# Synthesise, place, route and time the gated-register block, then write its GDS.
# Yosys runs with TMPDIR unset, because abc can hang in a long temporary folder
# where TERM is unset or dumb.
block: lib
	@for view in $(TECHLEF) $(CELLS:%=build/lef/%.lef) $(LIBS); do \
	  test -f $$view || { echo "relatchgen: $$view is missing, the block needs it"; exit 1; }; \
	done
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	@echo "relatchgen: yosys gated_register"
	@env -u TMPDIR $(YOSYS) -q -c block/synth.tcl -l $(BLOCK)/synth.log > /dev/null 2>&1 < /dev/null || \
	  { tail -n 20 $(BLOCK)/synth.log; exit 1; }
	@echo "relatchgen: openroad place and route"
	@$(OPENROAD) -no_init -no_splash -exit block/pnr.tcl > $(BLOCK)/pnr.log 2>&1 < /dev/null || \
	  { tail -n 20 $(BLOCK)/pnr.log; exit 1; }
	@$(PYTHON) block/route_report.py $(BLOCK)/5_route_drc.rpt $(BLOCK)/pnr.log
	@echo "relatchgen: openroad timing at tt, ss and ff"
	@$(OPENROAD) -no_init -no_splash -exit block/sta.tcl > $(BLOCK)/sta.log 2>&1 < /dev/null || \
	  { tail -n 20 $(BLOCK)/sta.log; exit 1; }
	@cat $(BLOCK)/timing.rpt
	@echo "relatchgen: magic gated_register GDS"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) block/gds.tcl > $(BLOCK)/gds.log 2>&1 < /dev/null || \
	  { tail -n 20 $(BLOCK)/gds.log; exit 1; }
	@echo "relatchgen: wrote $(BLOCK)/6_final.odb, 6_final.def and 6_final.gds"

# Compare the block's tt slack with a calculation from the Liberty tables
check-block:
	@$(PYTHON) -m pytest -v tests/routed

signoff:
	@$(SIGNOFF) run $(CONFIG)

# Run every step in order and print the time each took
test:
	@for step in $(STEPS); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || { echo "relatchgen: step $$step failed"; exit 1; }; \
	  echo "relatchgen: step $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
