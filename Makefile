PDK := ihp-sg13g2
export PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/miller_opamp.toml

SIZES := designs/miller_opamp.sizes
NETLIST := netlist/miller_opamp.spice
GDS := build/layout/miller_opamp.gds
REPORT := build/dewmoc/report.txt
BUDGET := build/dewmoc/budget.txt

.PHONY: all netlist layout report signoff test cases tool lock clean tables size proof corners crossings

# the tool sizes first, so that the schematic and the layout are drawn from the sizes it has just written
all:
	$(MAKE) size
	$(MAKE) signoff

netlist: $(NETLIST)

# rewritten on every run, because a fresh clone gives the committed copy and the sizes the same time
# xschem exits 1 without a netlist when its HOME lacks .xschem, so it gets a home of its own
# xschem takes the pin order from the symbol beside the schematic, which the subckt line shows
# xschem exits 0 where a symbol is missing and writes an IS MISSING comment for the device, so its netlist is
# held to the sizes file before the copy; the old netlists go first, so that a failed run leaves none behind
$(NETLIST): FORCE
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "PDK_ROOT does not hold $(PDK)"; exit 1; }
	rm -f $@ build/netlist/miller_opamp.raw.spice
	mkdir -p build/netlist build/xschem build/xschem_home/.xschem
	bin/dewmoc schematic --sizes $(SIZES) --out build/xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N miller_opamp.raw.spice build/xschem/miller_opamp.sch
	@raw=build/netlist/miller_opamp.raw.spice; \
	test -s $$raw || { echo "xschem wrote no netlist to $$raw"; exit 1; }; \
	if grep -n 'IS MISSING' $$raw; then echo "$$raw lacks the devices above, whose symbols xschem did not find"; exit 1; fi; \
	grep -q '^\.subckt miller_opamp INP INN OUT VDD VSS$$' $$raw || { echo "$$raw has no .subckt miller_opamp INP INN OUT VDD VSS"; exit 1; }; \
	sized=$$(awk '{ sub(/#.*/, "") } $$1 == "device" { count++ } END { print count + 0 }' $(SIZES)) || exit 1; \
	drawn=$$(awk 'tolower($$1) == ".subckt" && $$2 == "miller_opamp" { inside = 1; next } \
	  tolower($$1) == ".ends" { inside = 0 } inside && NF && $$1 !~ /^[*.+]/ { count++ } END { print count + 0 }' $$raw) || exit 1; \
	test "$$sized" -gt 0 || { echo "$(SIZES) has no device lines"; exit 1; }; \
	test "$$drawn" -eq "$$sized" || { echo "$$raw holds $$drawn devices, $(SIZES) $$sized"; exit 1; }
	sed -e 's|^\*\* sch_path: .*|** written by xschem from the schematic that bin/dewmoc writes from $(SIZES) (make netlist)|' \
	  build/netlist/miller_opamp.raw.spice > $@

layout: $(GDS)

# rebuilt on every run too, so that a patched copy never keeps a GDS drawn before the patch
$(GDS): layout/miller_opamp.tcl $(SIZES) dewmoc/sizes.tcl FORCE
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "PDK_ROOT does not hold $(PDK)"; exit 1; }
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/miller_opamp.tcl < /dev/null
	test -s $@

# the tool's reports on the schematic's sizes and on the starting budget of the architecture, which sign-off
# compares with the committed copies in doc/
report: $(REPORT) $(BUDGET)

$(REPORT): $(NETLIST) FORCE
	mkdir -p build/dewmoc
	bin/dewmoc report --netlist $(NETLIST) --out $@

$(BUDGET): designs/starting_budget.txt FORCE
	mkdir -p build/dewmoc
	bin/dewmoc report --budget designs/starting_budget.txt --out $@

signoff: $(NETLIST) $(GDS) $(REPORT) $(BUDGET)
	signoff run $(CONFIG)

cases: $(NETLIST)
	tests/run

tool: $(NETLIST)
	tclsh tests/tool/all.tcl

test: cases tool signoff

# steps outside CI, each of which rewrites committed files
JOBS ?= 4
CORNER_NETLISTS := netlist/miller_opamp.spice tests/cases/hand_design.spice tests/cases/fast_crossover.spice

tables:
	char/all $(JOBS)

size:
	bin/dewmoc size

proof: $(NETLIST)
	bin/dewmoc proof

corners: $(NETLIST)
	bin/dewmoc corners $(addprefix --netlist ,$(CORNER_NETLISTS)) --jobs $(JOBS)

crossings:
	crossings/run $(JOBS)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

FORCE:
