# ---------------------------------------------------------------------------
# Makefile : build, test and sign off the DROVA library
# ---------------------------------------------------------------------------

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

# The layout rule script needs a Python with the klayout module.
PYTHON  ?= $(PYTHON_EXE)
ifeq ($(PYTHON),)
$(error PYTHON_EXE is not set; it must name a Python that has the klayout module)
endif
export PYTHON

TECH    := $(PDK_ROOT)/sky130A/libs.tech
MAGIC   := magic -dnull -noconsole -rcfile $(TECH)/magic/sky130A.magicrc
XSCHEM  := xschem -n -s -q -x --rcfile $(TECH)/xschem/xschemrc \
           --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory'
BENCH   := xschem -n -s -q -x --rcfile $(TECH)/xschem/xschemrc \
           --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

LIB      := $(wildcard lib/*.tcl)
CELLS    := $(basename $(notdir $(wildcard cells/*.tcl)))
SCHEMS   := $(basename $(notdir $(wildcard xschem/*.sch)))
BENCHES  := $(basename $(notdir $(wildcard benches/*.sch)))
CONFIGS  := primitives

LAYOUTS  := $(CELLS:%=build/cells/%.mag)
NETLISTS := $(SCHEMS:%=build/netlists/%.spice)
DECKS    := $(BENCHES:%=build/benches/%.spice)
GMID     := benches/gmid.tcl benches/gmid_tables.tcl benches/spice.tcl benches/conditions.tcl

.PHONY: all test deps layouts netlists benches unit rules signoff areas gmid xref views clean

# ---------------------------------------------------------------- top targets

all: deps layouts netlists benches signoff

test: deps unit rules layouts netlists signoff areas gmid xref
	@cat build/tests/unit.out build/tests/rules.out build/tests/areas.out build/tests/gmid.out build/tests/xref.out | \
	    awk '/^[0-9]+ listed misses$$/ { m += $$1 } /^[0-9]+ passed, [0-9]+ failed$$/ { p += $$1; f += $$3 } \
	         END { print m + 0 " listed misses"; print p + 0 " passed, " f + 0 " failed" }'

deps:
	@bash .ci/deps

# ---------------------------------------------------------------- views

layouts: $(LAYOUTS)

build/cells/%.mag: cells/%.tcl $(LIB)
	@mkdir -p build/cells build/logs
	@rm -f build/cells/$*.mag build/cells/$*.gds
	$(MAGIC) $< < /dev/null > build/logs/$*.magic.log 2>&1 || \
	    { tail -20 build/logs/$*.magic.log; exit 1; }
	@test -f build/cells/$*.gds

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists build/logs $(HOME)/.xschem
	$(XSCHEM) -o build/netlists $< < /dev/null > build/logs/$*.xschem.log 2>&1
	@test -s $@ || { cat build/logs/$*.xschem.log; exit 1; }

# Testbench decks are netlisted without the LVS options, so they keep a
# title line, and with the project's symbols on the library path. They hold
# no model library, which the bench runner (benches/spice.tcl) adds at each
# condition.
benches: $(DECKS)

build/benches/%.spice: benches/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/benches build/logs $(HOME)/.xschem
	$(BENCH) -o build/benches $< < /dev/null > build/logs/$*.bench.xschem.log 2>&1
	@test -s $@ || { cat build/logs/$*.bench.xschem.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# Committed cell files are the generated ones, refreshed from build/.
views: layouts
	cp $(LAYOUTS) cells/

# ---------------------------------------------------------------- characterisation

# The bias reference at every condition, its starts and its mismatch,
# then the tests of its figures
xref: build/xref/factors.tbl build/netlists/ddcc_xref.spice
	@mkdir -p build/tests
	@tclsh tests/xref.tcl > build/tests/xref.out 2>&1; status=$$?; \
	cat build/tests/xref.out; exit $$status

build/xref/factors.tbl: build/benches/xref_dc.spice build/benches/xref_ramp.spice \
        build/netlists/ddcc_xref.spice benches/xref.tcl benches/xref_figures.tcl \
        benches/spice.tcl benches/conditions.tcl
	@mkdir -p build/xref
	@tclsh benches/xref.tcl 2 > build/xref/run.log 2>&1 || { tail -20 build/xref/run.log; exit 1; }
	@cat build/xref/report.txt

# ---------------------------------------------------------------- checks

# Test output is kept so that make test can close on one total.
unit:
	@mkdir -p build/tests
	@tclsh tests/run.tcl > build/tests/unit.out 2>&1; status=$$?; \
	cat build/tests/unit.out; exit $$status

# Cases of the layout rule script, drawn in Magic and judged from their GDS,
# then every test instance
rules: layouts
	@mkdir -p build/tests
	@tclsh tests/guard_dummy.tcl > build/tests/rules.out 2>&1; status=$$?; \
	cat build/tests/rules.out; exit $$status

# Every configuration runs whole even after one fails, then the pending list prints.
signoff: layouts netlists
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	echo "---------------- signoff/pending"; \
	grep -v '^#' signoff/pending; \
	exit $$status

# The check compares with the area that sign-off reported in its last run.
areas: layouts signoff
	@mkdir -p build/logs
	$(MAGIC) doc/areas.tcl < /dev/null > build/logs/areas.log 2>&1 || \
	    { tail -20 build/logs/areas.log; exit 1; }
	@mkdir -p build/tests
	@tclsh tests/areas.tcl > build/tests/areas.out 2>&1; status=$$?; \
	cat build/tests/areas.out; exit $$status

# gm/Id tables of the four MOS devices at nine conditions, then their tests
build/gmid/tables.list: build/benches/gmid.spice $(GMID)
	@mkdir -p build/logs
	tclsh benches/gmid.tcl build/benches/gmid.spice build/gmid > build/logs/gmid.log 2>&1 || \
	    { tail -20 build/logs/gmid.log; exit 1; }

gmid: build/gmid/tables.list
	@mkdir -p build/tests
	@tclsh tests/gmid.tcl > build/tests/gmid.out 2>&1; status=$$?; \
	cat build/tests/gmid.out; exit $$status

clean:
	rm -rf build
