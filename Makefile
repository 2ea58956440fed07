SHELL := /bin/bash
CINAUDIT := tclsh bin/cinaudit
NETLISTS := plain extracted
CORNERS := tt ss ff
CELLS := $(shell tclsh bin/cinaudit list cells)
RINGS := $(shell tclsh bin/cinaudit list rings)
# make netlists cuts all six cells, characterised or not
SPEC_CELLS := $(addprefix sky130_fd_sc_hd__,a2111oi_1 mux4_2 fa_1 xor3_1 nand4b_4 ebufn_8)
SRC := $(wildcard cinaudit/*.tcl) $(wildcard templates/*.sp) $(wildcard sta/*.tcl) corners.tcl cells.tcl rings.tcl bin/cinaudit
SIGNOFF_CONFIGS := signoff/cinaudit-plain.toml signoff/cinaudit-extracted.toml

# excluded.txt records the merge: the corner written or left out by gate 1,
# and the cells left out by gate 2
MERGES := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),build/lib/$(n)/$(c)/excluded.txt))
FINDINGS := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),reports/$(n)/$(c)/findings.txt))
HISTOGRAMS := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),reports/$(n)/$(c)/histogram.txt))
METHODS := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),reports/$(n)/$(c)/methods.txt))
GATES := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),reports/$(n)/$(c)/gates.txt))
RING_REPORTS := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),reports/$(n)/$(c)/ring.txt))
STA := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),build/sta/$(n)/$(c)/rings.tcl))
GATE_UNITS := $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),gates/$(n)/$(c)))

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
build/gate/$(1)/$(2)/$(3).rings.tcl: build/results/$(1)/$(2)/$(3).tcl netlists/$(1)/$(3).spice $(foreach r,$(RINGS),build/rings/$(1)/$(2)/$(r).tcl) $(SRC)
	$(CINAUDIT) ring-gate-run -netlist $(1) -corner $(2) -cell $(3)
endef

# the ring's run length comes from the unit's arc tables and pin capacitances
define ring_rules
build/rings/$(1)/$(2)/$(3).tcl: $(foreach cell,$(CELLS),netlists/$(1)/$(cell).spice build/results/$(1)/$(2)/$(cell).tcl build/arcs/$(1)/$(2)/$(cell).tcl) $(SRC)
	$(CINAUDIT) ring -netlist $(1) -corner $(2) -ring $(3)
endef

define corner_rules
# signoff/pending names the ring arcs that are left out
build/lib/$(1)/$(2)/excluded.txt: $(foreach cell,$(CELLS),build/results/$(1)/$(2)/$(cell).tcl build/gate/$(1)/$(2)/$(cell).tcl build/gate/$(1)/$(2)/$(cell).rings.tcl build/arcs/$(1)/$(2)/$(cell).tcl) signoff/pending
	$(CINAUDIT) merge -netlist $(1) -corner $(2)
# the merge writes the library after excluded.txt, and none where gate 1
# leaves the corner out
build/lib/$(1)/$(2)/cinaudit.lib: build/lib/$(1)/$(2)/excluded.txt
	@test -f $$@ || { head -n 1 $$<; echo "$$@: not written, the corner is left out by gate 1"; exit 1; }
reports/$(1)/$(2)/findings.txt: $(foreach cell,$(CELLS),build/results/$(1)/$(2)/$(cell).tcl)
	$(CINAUDIT) findings -netlist $(1) -corner $(2) -o $$@
reports/$(1)/$(2)/histogram.txt: $(foreach cell,$(CELLS),build/results/$(1)/$(2)/$(cell).tcl)
	$(CINAUDIT) histogram -netlist $(1) -corner $(2) -o $$@
reports/$(1)/$(2)/methods.txt: $(foreach cell,$(CELLS),build/results/$(1)/$(2)/$(cell).tcl)
	$(CINAUDIT) methods -netlist $(1) -corner $(2) -o $$@
build/sta/$(1)/$(2)/rings.tcl: build/lib/$(1)/$(2)/excluded.txt $(foreach r,$(RINGS),build/rings/$(1)/$(2)/$(r).tcl)
	$(CINAUDIT) sta -netlist $(1) -corner $(2)
reports/$(1)/$(2)/ring.txt: build/sta/$(1)/$(2)/rings.tcl
	$(CINAUDIT) ring-report -netlist $(1) -corner $(2) -o $$@
# s2 follows the rings of both netlists
reports/$(1)/$(2)/gates.txt: build/lib/$(1)/$(2)/excluded.txt build/sta/$(1)/$(2)/rings.tcl $(foreach n,$(NETLISTS),$(foreach r,$(RINGS),build/rings/$(n)/$(2)/$(r).tcl)) signoff/pending signoff/cinaudit-$(1).toml
	$(CINAUDIT) gates -netlist $(1) -corner $(2)
endef

$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(n),$(c),$(cell))))))
$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),$(foreach r,$(RINGS),$(eval $(call ring_rules,$(n),$(c),$(r))))))
$(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),$(eval $(call corner_rules,$(n),$(c)))))

# plain and extracted side by side, with the wiring hand check
$(SIDE): $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),$(foreach cell,$(CELLS),build/results/$(n)/$(c)/$(cell).tcl))) $(foreach cell,$(CELLS),netlists/extracted/$(cell).spice)
	$(CINAUDIT) side-by-side -o $@

# accuracy gates, of every unit or of one (make gates/plain/tt)
gates: $(MERGES) $(STA)
	@rc=0; for n in $(NETLISTS); do for c in $(CORNERS); do \
	  $(CINAUDIT) gates -netlist $$n -corner $$c || rc=1; done; done; \
	  $(CINAUDIT) ring-fault || rc=1; exit $$rc
$(GATE_UNITS): gates/%: build/lib/%/excluded.txt build/sta/%/rings.tcl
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
	$(CINAUDIT) netlist -netlist plain $(SPEC_CELLS)
	$(CINAUDIT) netlist -netlist extracted $(SPEC_CELLS)

# fresh cut and extraction for signoff's rebuilt
fresh-netlists:
	$(CINAUDIT) netlist -netlist plain -dir build/netlists/plain $(SPEC_CELLS)
	$(CINAUDIT) netlist -netlist extracted -dir build/netlists/extracted $(SPEC_CELLS)

# netgen LVS of the committed extracted netlists against the kit's SPICE
lvs:
	$(CINAUDIT) lvs $(SPEC_CELLS)

# a corner left out by gate 1 has no sample
samples: $(MERGES)
	@for n in $(NETLISTS); do for c in $(CORNERS); do mkdir -p liberty/$$n; \
	  if [ -f build/lib/$$n/$$c/cinaudit.lib ]; then cp build/lib/$$n/$$c/cinaudit.lib liberty/$$n/cinaudit_$$c.lib; \
	  echo "liberty/$$n/cinaudit_$$c.lib"; else rm -f liberty/$$n/cinaudit_$$c.lib; \
	  echo "liberty/$$n/cinaudit_$$c.lib: none, $$(head -n 1 build/lib/$$n/$$c/excluded.txt | sed 's/^# //')"; fi; done; done

bench:
	tclsh tools/bench.tcl $(foreach n,$(NETLISTS),$(foreach c,$(CORNERS),$(n)/$(c)))

clean:
	rm -rf build
