SHELL := /bin/bash
CINAUDIT := tclsh bin/cinaudit
SRC := $(wildcard cinaudit/*.tcl) $(wildcard templates/*.sp) $(wildcard sta/*.tcl) corners.tcl cells.tcl rings.tcl bin/cinaudit

# every kit's netlists, with their corners, cells and rings
include build/units.mk
build/units.mk: corners.tcl cells.tcl rings.tcl bin/cinaudit $(wildcard cinaudit/*.tcl)
	@mkdir -p build
	$(CINAUDIT) list make > $@.tmp && mv $@.tmp $@

# a unit is a netlist at one of its kit's corners
UNITS := $(foreach n,$(NETLISTS),$(addprefix $(n)/,$(CORNERS_$(n))))
SKY130 := plain extracted
SIGNOFF_CONFIGS := $(foreach n,$(NETLISTS),signoff/cinaudit-$(n).toml)

# excluded.txt records the merge: the corner written or left out by gate 1,
# and the cells left out by gate 2
MERGES := $(foreach u,$(UNITS),build/lib/$(u)/excluded.txt)
FINDINGS := $(foreach u,$(UNITS),reports/$(u)/findings.txt)
HISTOGRAMS := $(foreach u,$(UNITS),reports/$(u)/histogram.txt)
METHODS := $(foreach u,$(UNITS),reports/$(u)/methods.txt)
GATES := $(foreach u,$(UNITS),reports/$(u)/gates.txt)
# units of a netlist whose kit has rings
RING_UNITS := $(foreach n,$(NETLISTS),$(if $(RINGS_$(n)),$(addprefix $(n)/,$(CORNERS_$(n)))))
RING_REPORTS := $(foreach u,$(RING_UNITS),reports/$(u)/ring.txt)
STA := $(foreach u,$(RING_UNITS),build/sta/$(u)/rings.tcl)
GATE_UNITS := $(foreach u,$(UNITS),gates/$(u))

.PHONY: all check test gates $(GATE_UNITS) signoff netlists fresh-netlists lvs samples bench clean test-miller test-findings test-peer reports-current
.DELETE_ON_ERROR:

SIDE := reports/netlists.txt

all: $(MERGES) $(FINDINGS) $(HISTOGRAMS) $(METHODS) $(RING_REPORTS) $(SIDE)

define cell_rules
# a cell's pins in one ngspice process
build/results/$(1)/$(2)/$(3).tcl: netlists/$(1)/$(3).spice $(SRC)
	$(CINAUDIT) char -netlist $(1) -corner $(2) -cell $(3)
# the second process, after the pins: gate 2's direct runs at the final
# grids' held-out slews and s2, and the ring arcs, because an arc into a
# three-state output indexes its load from the output's written capacitance
build/gate/$(1)/$(2)/$(3).tcl build/arcs/$(1)/$(2)/$(3).tcl &: build/results/$(1)/$(2)/$(3).tcl netlists/$(1)/$(3).spice $(SRC)
	$(CINAUDIT) gate-run -netlist $(1) -corner $(2) -cell $(3)
# after the rings, whose slews are held-out slews of the pins they use
build/gate/$(1)/$(2)/$(3).rings.tcl: build/results/$(1)/$(2)/$(3).tcl netlists/$(1)/$(3).spice $(foreach r,$(RINGS_$(1)),build/rings/$(1)/$(2)/$(r).tcl) $(SRC)
	$(CINAUDIT) ring-gate-run -netlist $(1) -corner $(2) -cell $(3)
endef

# the ring's run length comes from the unit's arc tables and pin capacitances
define ring_rules
build/rings/$(1)/$(2)/$(3).tcl: $(foreach cell,$(CELLS_$(1)),netlists/$(1)/$(cell).spice build/results/$(1)/$(2)/$(cell).tcl build/arcs/$(1)/$(2)/$(cell).tcl) $(SRC)
	$(CINAUDIT) ring -netlist $(1) -corner $(2) -ring $(3)
endef

define corner_rules
# signoff/pending names the ring arcs that are left out
build/lib/$(1)/$(2)/excluded.txt: $(foreach cell,$(CELLS_$(1)),build/results/$(1)/$(2)/$(cell).tcl build/gate/$(1)/$(2)/$(cell).tcl build/gate/$(1)/$(2)/$(cell).rings.tcl build/arcs/$(1)/$(2)/$(cell).tcl) signoff/pending
	$(CINAUDIT) merge -netlist $(1) -corner $(2)
# the merge writes the library after excluded.txt, and none where gate 1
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
# s2 follows the rings of the kit's netlists
reports/$(1)/$(2)/gates.txt: build/lib/$(1)/$(2)/excluded.txt $(if $(RINGS_$(1)),build/sta/$(1)/$(2)/rings.tcl) $(foreach n,$(NETLISTS),$(if $(filter $(2),$(CORNERS_$(n))),$(foreach r,$(RINGS_$(n)),build/rings/$(n)/$(2)/$(r).tcl))) signoff/pending signoff/cinaudit-$(1).toml
	$(CINAUDIT) gates -netlist $(1) -corner $(2)
endef

$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS_$(n)),$(foreach cell,$(CELLS_$(n)),$(eval $(call cell_rules,$(n),$(c),$(cell))))))
$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS_$(n)),$(foreach r,$(RINGS_$(n)),$(eval $(call ring_rules,$(n),$(c),$(r))))))
$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS_$(n)),$(eval $(call corner_rules,$(n),$(c)))))

# plain and extracted side by side, with the wiring hand check
$(SIDE): $(foreach n,$(SKY130),$(foreach c,$(CORNERS_$(n)),$(foreach cell,$(CELLS_$(n)),build/results/$(n)/$(c)/$(cell).tcl))) $(foreach cell,$(CELLS_extracted),netlists/extracted/$(cell).spice)
	$(CINAUDIT) side-by-side -o $@

# accuracy gates, of every unit or of one (make gates/plain/tt)
gates: $(MERGES) $(STA)
	@rc=0; for u in $(UNITS); do \
	  $(CINAUDIT) gates -netlist $${u%/*} -corner $${u#*/} || rc=1; done; \
	  $(CINAUDIT) ring-fault || rc=1; exit $$rc
$(filter $(addprefix gates/,$(RING_UNITS)),$(GATE_UNITS)): gates/%: build/lib/%/excluded.txt build/sta/%/rings.tcl
	$(CINAUDIT) gates -netlist $(word 1,$(subst /, ,$*)) -corner $(word 2,$(subst /, ,$*))
$(filter-out $(addprefix gates/,$(RING_UNITS)),$(GATE_UNITS)): gates/%: build/lib/%/excluded.txt
	$(CINAUDIT) gates -netlist $(word 1,$(subst /, ,$*)) -corner $(word 2,$(subst /, ,$*))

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
reports-current: $(FINDINGS) $(HISTOGRAMS) $(METHODS) $(RING_REPORTS) $(SIDE) gates
	@git diff --exit-code --stat -- reports || { echo "reports/ differ from the committed ones: run make and commit them"; exit 1; }

check: all lvs test gates reports-current signoff

netlists: fresh-netlists
	@set -e; $(foreach n,$(NETLISTS),$(CINAUDIT) netlist -netlist $(n) $(CELLS_$(n));)

# fresh cut and extraction for signoff's rebuilt
fresh-netlists:
	@set -e; $(foreach n,$(NETLISTS),$(CINAUDIT) netlist -netlist $(n) -dir build/netlists/$(n) $(CELLS_$(n));)

# netgen LVS of the committed extracted netlists against the kit's SPICE
lvs:
	$(CINAUDIT) lvs $(CELLS_extracted)

# a corner left out by gate 1 has no sample
samples: $(MERGES)
	@for u in $(UNITS); do n=$${u%/*}; c=$${u#*/}; mkdir -p liberty/$$n; \
	  if [ -f build/lib/$$n/$$c/cinaudit.lib ]; then cp build/lib/$$n/$$c/cinaudit.lib liberty/$$n/cinaudit_$$c.lib; \
	  echo "liberty/$$n/cinaudit_$$c.lib"; else rm -f liberty/$$n/cinaudit_$$c.lib; \
	  echo "liberty/$$n/cinaudit_$$c.lib: none, $$(head -n 1 build/lib/$$n/$$c/excluded.txt | sed 's/^# //')"; fi; done

bench:
	tclsh tools/bench.tcl $(UNITS)

clean:
	rm -rf build
