SHELL := /bin/bash
CINAUDIT := tclsh bin/cinaudit
.DEFAULT_GOAL := all
SRC := $(wildcard cinaudit/*.tcl) $(wildcard templates/*.sp) $(wildcard sta/*.tcl) corners.tcl cells.tcl rings.tcl bin/cinaudit

# netlists, corners, cells and rings
include build/units.mk
build/units.mk: corners.tcl cells.tcl rings.tcl bin/cinaudit $(wildcard cinaudit/*.tcl)
	@mkdir -p build
	$(CINAUDIT) list make > $@.tmp || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# units and signoff configurations
UNITS := $(foreach n,$(NETLISTS),$(addprefix $(n)/,$(CORNERS_$(n))))
SIDE_BY_SIDE_NETLISTS := plain extracted
SIGNOFF_CONFIGS := $(foreach n,$(NETLISTS),signoff/cinaudit-$(n).toml)

# track each merge by its excluded.txt, because gate 1 can leave the corner's
# library unwritten. The file names the corner's outcome and the cells that
# gate 2 left out
MERGES := $(foreach u,$(UNITS),build/lib/$(u)/excluded.txt)
FINDINGS := $(foreach u,$(UNITS),reports/$(u)/findings.txt)
HISTOGRAMS := $(foreach u,$(UNITS),reports/$(u)/histogram.txt)
METHODS := $(foreach u,$(UNITS),reports/$(u)/methods.txt)
GATES := $(foreach u,$(UNITS),reports/$(u)/gates.txt)
# units with rings
RING_UNITS := $(foreach n,$(NETLISTS),$(if $(RINGS_$(n)),$(addprefix $(n)/,$(CORNERS_$(n)))))
RING_REPORTS := $(foreach u,$(RING_UNITS),reports/$(u)/ring.txt)
STA := $(foreach u,$(RING_UNITS),build/sta/$(u)/rings.tcl)
GATE_UNITS := $(foreach u,$(UNITS),gates/$(u))

.PHONY: all check test gates $(GATE_UNITS) signoff netlists fresh-netlists lvs samples bench clean test-miller test-findings test-peer reports-current
.DELETE_ON_ERROR:

NETLISTS_REPORT := reports/netlists.txt

all: $(MERGES) $(FINDINGS) $(HISTOGRAMS) $(METHODS) $(RING_REPORTS) $(NETLISTS_REPORT)

define cell_rules
# pins of the cell
build/results/$(1)/$(2)/$(3).tcl: netlists/$(1)/$(3).spice $(SRC)
	$(CINAUDIT) char -netlist $(1) -corner $(2) -cell $(3)
# take gate 2's direct runs and the ring arcs in a second process after the
# pins, because an arc into a three-state output indexes its load from the
# output's written capacitance
build/gate/$(1)/$(2)/$(3).tcl build/arcs/$(1)/$(2)/$(3).tcl &: build/results/$(1)/$(2)/$(3).tcl netlists/$(1)/$(3).spice $(SRC)
	$(CINAUDIT) gate-run -netlist $(1) -corner $(2) -cell $(3)
# gate runs at the ring slews, and gate 4's middles of the arcs' grids and
# the rounds of their refinement, where gate 1 writes the corner and
# signoff/pending does not list the arc
build/gate/$(1)/$(2)/$(3).rings.tcl build/arcs/$(1)/$(2)/$(3).between.tcl build/arcs/$(1)/$(2)/$(3).final.tcl &: $(foreach cell,$(CELLS_$(1)),build/results/$(1)/$(2)/$(cell).tcl) build/arcs/$(1)/$(2)/$(3).tcl netlists/$(1)/$(3).spice $(foreach r,$(RINGS_$(1)),build/rings/$(1)/$(2)/$(r).tcl) signoff/pending $(SRC)
	$(CINAUDIT) ring-gate-run -netlist $(1) -corner $(2) -cell $(3)
endef

# ring runs after the arcs
define ring_rules
build/rings/$(1)/$(2)/$(3).tcl: $(foreach cell,$(CELLS_$(1)),netlists/$(1)/$(cell).spice build/results/$(1)/$(2)/$(cell).tcl build/arcs/$(1)/$(2)/$(cell).tcl) $(SRC)
	$(CINAUDIT) ring -netlist $(1) -corner $(2) -ring $(3)
endef

define corner_rules
# merge with the pending arcs
build/lib/$(1)/$(2)/excluded.txt: $(foreach cell,$(CELLS_$(1)),build/results/$(1)/$(2)/$(cell).tcl build/gate/$(1)/$(2)/$(cell).tcl build/gate/$(1)/$(2)/$(cell).rings.tcl build/arcs/$(1)/$(2)/$(cell).final.tcl) signoff/pending
	$(CINAUDIT) merge -netlist $(1) -corner $(2)
# fail on a missing library, because the merge writes none where gate 1
# leaves the corner out
build/lib/$(1)/$(2)/cinaudit.lib: build/lib/$(1)/$(2)/excluded.txt
	@test -f $$@ || { head -n 1 $$<; echo "$$@: not written, the corner is left out by gate 1"; exit 1; }
reports/$(1)/$(2)/findings.txt: $(foreach cell,$(CELLS_$(1)),build/results/$(1)/$(2)/$(cell).tcl)
	$(CINAUDIT) findings -netlist $(1) -corner $(2) -o $$@
reports/$(1)/$(2)/histogram.txt: $(foreach cell,$(CELLS_$(1)),build/results/$(1)/$(2)/$(cell).tcl)
	$(CINAUDIT) histogram -netlist $(1) -corner $(2) -o $$@
reports/$(1)/$(2)/methods.txt: $(foreach cell,$(CELLS_$(1)),build/results/$(1)/$(2)/$(cell).tcl)
	$(CINAUDIT) methods -netlist $(1) -corner $(2) -o $$@
build/sta/$(1)/$(2)/rings.tcl: build/lib/$(1)/$(2)/excluded.txt $(foreach r,$(RINGS_$(1)),build/rings/$(1)/$(2)/$(r).tcl)
	$(CINAUDIT) sta -netlist $(1) -corner $(2)
reports/$(1)/$(2)/ring.txt: build/sta/$(1)/$(2)/rings.tcl
	$(CINAUDIT) ring-report -netlist $(1) -corner $(2) -o $$@
# gates after the corner's rings
reports/$(1)/$(2)/gates.txt gates/$(1)/$(2): build/lib/$(1)/$(2)/excluded.txt $(if $(RINGS_$(1)),build/sta/$(1)/$(2)/rings.tcl) $(foreach n,$(NETLISTS),$(if $(filter $(2),$(CORNERS_$(n))),$(foreach r,$(RINGS_$(n)),build/rings/$(n)/$(2)/$(r).tcl))) signoff/pending signoff/cinaudit-$(1).toml
	$(CINAUDIT) gates -netlist $(1) -corner $(2)
endef

$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS_$(n)),$(foreach cell,$(CELLS_$(n)),$(eval $(call cell_rules,$(n),$(c),$(cell))))))
$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS_$(n)),$(foreach r,$(RINGS_$(n)),$(eval $(call ring_rules,$(n),$(c),$(r))))))
$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS_$(n)),$(eval $(call corner_rules,$(n),$(c)))))

# netlists side by side
$(NETLISTS_REPORT): $(foreach n,$(SIDE_BY_SIDE_NETLISTS),$(foreach c,$(CORNERS_$(n)),$(foreach cell,$(CELLS_$(n)),build/results/$(n)/$(c)/$(cell).tcl))) $(foreach cell,$(CELLS_extracted),netlists/extracted/$(cell).spice)
	$(CINAUDIT) side-by-side -o $@

# accuracy gates
gates: $(MERGES) $(STA)
	@rc=0; for u in $(UNITS); do \
	  $(CINAUDIT) gates -netlist $${u%/*} -corner $${u#*/} || rc=1; done; \
	  $(CINAUDIT) ring-fault || rc=1; exit $$rc

test: all
	tclsh tests/all.tcl

# checks named by signoff's faults
test-miller:
	tclsh tests/all.tcl miller.test
test-findings: $(FINDINGS)
	tclsh tests/all.tcl readback.test
test-peer:
	tclsh tests/all.tcl peer.test

# pass on SIGNOFF PASS or OPEN with a zero exit, which signoff gives only
# while every open item stands in signoff/pending
signoff: all fresh-netlists
	@rc=0; for cfg in $(SIGNOFF_CONFIGS); do \
	  signoff run $$cfg > build/signoff-$$(basename $$cfg .toml).out 2>&1; s=$$?; \
	  cat build/signoff-$$(basename $$cfg .toml).out; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$cfg .toml).out); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$s -eq 0 ] || rc=1 ;; *) rc=1 ;; esac; \
	done; exit $$rc

# committed reports match the build
reports-current: $(FINDINGS) $(HISTOGRAMS) $(METHODS) $(RING_REPORTS) $(NETLISTS_REPORT) gates
	@git diff --exit-code --stat -- reports || { echo "reports/ differ from the committed ones: run make and commit them"; exit 1; }

check: all lvs test gates reports-current signoff

netlists: fresh-netlists
	@set -e; $(foreach n,$(NETLISTS),$(CINAUDIT) netlist -netlist $(n) $(CELLS_$(n));)

# fresh netlists for signoff
fresh-netlists:
	@set -e; $(foreach n,$(NETLISTS),$(CINAUDIT) netlist -netlist $(n) -dir build/netlists/$(n) $(CELLS_$(n));)

# lvs of the extracted netlists
lvs:
	$(CINAUDIT) lvs $(CELLS_extracted)

# sample libraries
samples: $(MERGES)
	@for u in $(UNITS); do n=$${u%/*}; c=$${u#*/}; mkdir -p liberty/$$n; \
	  if [ -f build/lib/$$n/$$c/cinaudit.lib ]; then cp build/lib/$$n/$$c/cinaudit.lib liberty/$$n/cinaudit_$$c.lib; \
	  echo "liberty/$$n/cinaudit_$$c.lib"; else rm -f liberty/$$n/cinaudit_$$c.lib; \
	  echo "liberty/$$n/cinaudit_$$c.lib: none, $$(head -n 1 build/lib/$$n/$$c/excluded.txt | sed 's/^# //')"; fi; done

bench:
	tclsh tools/bench.tcl $(UNITS)

clean:
	rm -rf build
