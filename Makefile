# Thin job control: each recipe is one `python -m yovmin ...` line.
# make lib [CORNER=tt_025C_1v80] [NETLIST=extracted]   merge per-cell Liberty into one library
# make char [CORNER=...] [NETLIST=...] [J=3]            characterise the ten combinational cells
# make lib-all                                          merge every corner/netlist characterised so far
PY ?= python
BUILD ?= $(or $(YOVMIN_BUILD),build)
CORNER ?= tt_025C_1v80
NETLIST ?= extracted
J ?= 3
export YOVMIN_BUILD := $(abspath $(BUILD))

CELL_LIBS = $(sort $(wildcard $(BUILD)/lib/$(NETLIST)/$(CORNER)/*.lib))
MERGED = $(BUILD)/lib/$(NETLIST)/sky130_fd_sc_hd__yovmin__$(CORNER).lib
CHARACTERISED = $(patsubst $(BUILD)/lib/%/,%,$(sort $(dir $(wildcard $(BUILD)/lib/*/*/*.lib))))

.PHONY: lib lib-all char

lib: $(MERGED)

$(MERGED): $(CELL_LIBS)
	$(PY) -m yovmin merge --corner $(CORNER) --netlist $(NETLIST) -o $@ $(CELL_LIBS)

lib-all:
	$(foreach d,$(CHARACTERISED),$(MAKE) -f $(firstword $(MAKEFILE_LIST)) lib NETLIST=$(firstword $(subst /, ,$(d))) CORNER=$(lastword $(subst /, ,$(d))) &&) true

char:
	$(PY) -m yovmin char --corner $(CORNER) --netlist $(NETLIST) -j $(J)
