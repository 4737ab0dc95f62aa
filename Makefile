# Thin job control: each recipe is one `python -m yovmin ...` line.
# make lib [CORNER=tt_025C_1v80] [NETLIST=extracted]   merge per-cell Liberty into one library
# make char [CORNER=...] [NETLIST=...] [J=3]            characterise the ten combinational cells
# make lib-all                                          merge every corner/netlist characterised so far
# make sweep-nt [NT_CELLS=...] [NT_TEMPS=...] [NT_VDDS=...] [J=3]   tt corners -40/25/125 C, 1.80 V down until
#                                                       each cell stops switching; held-out rows into reports/heldout.csv
# make mc-nt [NT_CELLS=...] [MC_CORNERS=...] [J=3]      delay Monte Carlo (tt_mm, 100 samples) -> reports/delay_mc.csv
# make paths-datapath [CORNER=tt_025C_1v80] [J=3]      tests/cases/sta_datapath.v on the merged library of all
#                                                       twelve cells (make char, dfrtp_1 and ebufn_2 first; fa_1
#                                                       alone ~3000 s): 10 worst paths, extracted and schematic
#                                                       replays -> reports/paths.csv, reports/paths.md (bound 10 %)
# make vddmin-check [J=3]                               inv_1 x11 25 C, 100 samples, seed 1: ring and static chain
#                                                       on the same samples, prints their per-sample agreement
#                                                       (reports/vddmin_ring.md: ring - chain mean -1.1, worst 23 mV;
#                                                       same to the digit in 841 s on 2 cores, J=2)
PY ?= python
BUILD ?= $(or $(YOVMIN_BUILD),build)
CORNER ?= tt_025C_1v80
NETLIST ?= extracted
J ?= 3
export YOVMIN_BUILD := $(abspath $(BUILD))

CELL_LIBS = $(sort $(wildcard $(BUILD)/lib/$(NETLIST)/$(CORNER)/*.lib))
MERGED = $(BUILD)/lib/$(NETLIST)/sky130_fd_sc_hd__yovmin__$(CORNER).lib
CHARACTERISED = $(patsubst $(BUILD)/lib/%/,%,$(sort $(dir $(wildcard $(BUILD)/lib/*/*/*.lib))))

NT_CELLS ?= inv_1 nand2_1 inv_4 nand3_1 a21oi_2 o2bb2ai_1 mux2i_1 xnor2_1 fa_1 buf_8
NT_TEMPS ?= -40 25 125
NT_VDDS ?= 1.80 1.60 1.40 1.20 1.00 0.90 0.80 0.70 0.60 0.55 0.50 0.45 0.40 0.35 0.30 0.25 0.20 0.15 0.10
MC_CORNERS ?= $(foreach t,n40C 025C 125C,tt_$(t)_1v80 tt_$(t)_0v60 tt_$(t)_0v45 tt_$(t)_0v35)

.PHONY: lib lib-all char sweep-nt mc-nt

lib: $(MERGED)

$(MERGED): $(CELL_LIBS)
	$(PY) -m yovmin merge --corner $(CORNER) --netlist $(NETLIST) -o $@ $(CELL_LIBS)

lib-all:
	$(foreach d,$(CHARACTERISED),$(MAKE) -f $(firstword $(MAKEFILE_LIST)) lib NETLIST=$(firstword $(subst /, ,$(d))) CORNER=$(lastword $(subst /, ,$(d))) &&) true

char:
	$(PY) -m yovmin char --corner $(CORNER) --netlist $(NETLIST) -j $(J)

sweep-nt:
	$(PY) -m yovmin.characterize.sweep --cell $(NT_CELLS) --temp $(NT_TEMPS) --vdd $(NT_VDDS) -j $(J) --heldout-csv reports/heldout.csv

mc-nt:
	$(PY) -m yovmin.report.distributions --cell $(NT_CELLS) --corner $(MC_CORNERS) -j $(J) --csv reports/delay_mc.csv

# make vddmin [VM_GATES=...] [VM_STAGES=...] [VM_TEMPS=...] [VM_SAMPLES=100] [J=3]
#   ring + static chain on the same tt_mm samples -> reports/vddmin.csv (issue 7); cached per sample deck
VM_GATES ?= inv_1 nand2_1 nand3_1
VM_STAGES ?= 11 31 101
VM_TEMPS ?= 25 -40 125
VM_SAMPLES ?= 100
.PHONY: vddmin
vddmin:
	$(foreach g,$(VM_GATES),$(foreach n,$(VM_STAGES),$(foreach t,$(VM_TEMPS),$(PY) -m yovmin vddmin compare --gate $(g) --stages $(n) --temp $(t) --samples $(VM_SAMPLES) -j $(J) &&))) $(PY) -m yovmin vddmin plot --method ring --temp 25

# make oracle     the independent reference (issue 16) on the CI sample (inv_1, nand3_1, a21oi_2, dfrtp_1,
#                 ebufn_2 at tt_025C_1v80 and tt_025C_0v45, built afresh) and the reported figures (every
#                 subthreshold fit, inv_1's delay Monte Carlo at tt_025C_0v45) -> reports/oracle.csv; the
#                 first run after a change fails the rows out of tolerance until the refreshed CSV lists them
.PHONY: oracle
oracle:
	-YOVMIN_ORACLE_CSV=$(abspath reports/oracle.csv) $(PY) -m pytest -q tests/tools/test_oracle.py
	$(PY) -m yovmin extract --cell inv_1
	-$(PY) -m yovmin oracle --figures --csv reports/oracle.csv
	$(PY) -m yovmin unmet | grep -c "^figure	oracle" || true

# make lib-samples   dfrtp_1 and ebufn_2 at tt_025C_0v45 (extracted, reduced grid) -> reports/lib/<corner>/: the
#                 oracle's CI sample there (their characterisation takes over 20 min on 2 cores)
LIB_SAMPLE_CORNERS ?= tt_025C_0v45
.PHONY: lib-samples
lib-samples:
	$(foreach c,$(LIB_SAMPLE_CORNERS),$(PY) -m yovmin.characterize.sequential --cell dfrtp_1 ebufn_2 --corner $(c) --netlist extracted --reduced -j $(J) && mkdir -p reports/lib/$(c) && cp $(BUILD)/lib/extracted/$(c)/dfrtp_1.lib $(BUILD)/lib/extracted/$(c)/ebufn_2.lib reports/lib/$(c)/ &&) true

# make spec       copy the brief's values (../shared/spec/brief.toml) into spec/ (never retyped)
# make unmet      the one list of unmet figures and rows not built (also printed at the end of CI)
# make release VERSION=x.y.z   refuses, printing the list, while `yovmin unmet` holds a row;
#                 else sets the version in pyproject.toml, commits it and tags vVERSION
SHARED_SPEC ?= ../shared/spec/brief.toml
UNMET_ARGS ?=
PYPROJECT ?= pyproject.toml
GIT ?= git
.PHONY: spec unmet release
spec:
	@test -f $(SHARED_SPEC) || { echo "make spec: $(SHARED_SPEC) not found" >&2; exit 1; }
	mkdir -p spec && cp $(SHARED_SPEC) spec/brief.toml

unmet:
	$(PY) -m yovmin unmet --count $(UNMET_ARGS)

release:
	@test -n "$(VERSION)" || { echo "make release: give VERSION=x.y.z" >&2; exit 1; }
	@$(PY) -m yovmin unmet --gate $(UNMET_ARGS)
	$(PY) -c "import re,sys; p=sys.argv[1]; t=open(p).read(); open(p,'w').write(re.sub(r'(?m)^version = \".*\"', 'version = \"$(VERSION)\"', t, count=1))" $(PYPROJECT)
	$(GIT) commit -m "release $(VERSION)" $(PYPROJECT)
	$(GIT) tag -a v$(VERSION) -m "yovmin $(VERSION): yovmin unmet is empty"

.PHONY: paths-datapath vddmin-check
paths-datapath: $(MERGED)
	$(PY) -m yovmin correlate --design tests/cases/sta_datapath.v --top sta_datapath --corner $(CORNER) --lib $(MERGED) --paths 10 -j $(J) --report

vddmin-check:
	$(PY) -m yovmin vddmin compare --gate inv_1 --stages 11 --temp 25 --samples 100 --seed 1 -j $(J) --no-summary
