export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# several xschem runs may start together under make -j
XSCHEM := xschem -n -s -q -x --rcfile schematic/xschemrc --tcl 'set undo_type memory'

PAIRS := pair_n pair_p
CELLS := $(PAIRS) pair_n_iso swcap bank4 varactor spiral corebias
# schematic only until their layouts exist
SCHEMATICS := det_n det_p vco
BENCHES := pair_tb balance_tb iso_tb swcap_tb bank_tb varactor_tb spiral_tb corebias_tb osc_tb startup_tb tune_tb
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/bench/%.spice)
RING_REPORTS := $(CELLS:%=build/checks/%.ring.txt)
# isolated p-wells a cell must hold, 0 for a cell not listed
ISOLATED_WELLS := pair_n_iso=1

.PHONY: all layouts netlists benches checks studies extractions test unit clean
.DELETE_ON_ERROR:

all: layouts netlists benches checks studies extractions

layouts: $(GDS)
checks: $(RING_REPORTS)
netlists: $(NETLISTS) build/sim/vco.spice
benches: $(DECKS)

# $(call generate,GENERATOR,CELL,COMMAND,OUT): run a Magic generator in its
# own folder and collect the shape record that it writes beside OUT
define generate
	@mkdir -p $(@D) build/magic/$(2) build/shapes
	cd build/magic/$(2) && echo "$(3) -gds $(CURDIR)/$(4)" | \
		$(MAGIC) $(CURDIR)/layout/$(1) > magic.log 2>&1 || \
		{ tail -5 magic.log; exit 1; }
	mv $(4).shape build/shapes/$(2).shape
endef

# LAYOUT
build/gds/pair_%.gds: layout/pair.tcl layout/args.tcl layout/draw.tcl sizing/sizes.tcl
	$(call generate,pair.tcl,pair_$*,pair::main -name pair_$* $$(tclsh $(CURDIR)/sizing/args.tcl pair_$*),$@)

build/gds/pair_n_iso.gds: build/gds/pair_n.gds layout/isoring.tcl layout/args.tcl layout/draw.tcl
	$(call generate,isoring.tcl,pair_n_iso,isoring::main -name pair_n_iso -inner pair_n -inner_gds $(CURDIR)/$<,$@)

build/gds/swcap.gds: layout/swcap.tcl layout/args.tcl layout/draw.tcl sizing/sizes.tcl layout/post/extblock.py
	$(call generate,swcap.tcl,swcap,swcap::main -name swcap $$(tclsh $(CURDIR)/sizing/args.tcl swcap),$@.magic)
	$(PYTHON_EXE) layout/post/extblock.py $@.magic $@
	rm $@.magic

build/gds/varactor.gds: layout/varactor.tcl layout/pair.tcl layout/args.tcl layout/draw.tcl sizing/sizes.tcl
	$(call generate,varactor.tcl,varactor,varactor::main -name varactor $$(tclsh $(CURDIR)/sizing/args.tcl varactor | sed 's/-type pmos //'),$@)

build/gds/spiral.gds: layout/spiral.tcl layout/spiral_geometry.tcl layout/args.tcl layout/draw.tcl sizing/sizes.tcl layout/post/indmarks.py
	$(call generate,spiral.tcl,spiral,spiral::main -name spiral $$(tclsh $(CURDIR)/sizing/args.tcl spiral),$@.magic)
	$(PYTHON_EXE) layout/post/indmarks.py $@.magic $@.magic.marks $@
	rm $@.magic $@.magic.marks

# the unit is drawn again in the same session: a GDS read loses the rppd
build/gds/bank4.gds: layout/bank.tcl layout/swcap.tcl layout/args.tcl layout/draw.tcl sizing/sizes.tcl layout/post/extblock.py
	$(call generate,bank.tcl,bank4,bank::main -name bank4 $$(tclsh $(CURDIR)/sizing/args.tcl bank4) $$(tclsh $(CURDIR)/sizing/args.tcl swcap | sed 's/^-/-unit_/; s/ -/ -unit_/g'),$@.magic)
	$(PYTHON_EXE) layout/post/extblock.py $@.magic $@
	rm $@.magic

build/gds/corebias.gds: layout/corebias.tcl layout/pair.tcl layout/swcap.tcl layout/args.tcl layout/draw.tcl sizing/sizes.tcl layout/post/extblock.py
	$(call generate,corebias.tcl,corebias,corebias::main -name corebias $$(tclsh $(CURDIR)/sizing/args.tcl corebias),$@.magic)
	$(PYTHON_EXE) layout/post/extblock.py $@.magic $@
	rm $@.magic

# SHAPE RECORDS
# Run on request, not by all: this rewrites the committed records of
# tests/cases from the build, on purpose, with a generator change that moves
# a pin, the box or the area.
.PHONY: shape-records
shape-records: layouts
	cp $(CELLS:%=build/shapes/%.shape) tests/cases/

# OWN EXTRACTION of cells that hold the spiral
extractions: build/extract/spiral.spice

build/extract/spiral.spice: build/gds/spiral.gds build/netlist/spiral.spice layout/extract.tcl layout/spiral_geometry.tcl layout/args.tcl model/inductor.tcl sizing/sizes.tcl
	@mkdir -p $(@D)
	args=$$(tclsh sizing/args.tcl spiral) && \
	echo "extract::main -cell spiral -gds $(CURDIR)/build/gds/spiral.gds -schematic $(CURDIR)/build/netlist/spiral.spice $$args -spice $(CURDIR)/$@" | \
		$(MAGIC) $(CURDIR)/layout/extract.tcl > $(@D)/spiral.log 2>&1 || \
		{ tail -5 $(@D)/spiral.log; exit 1; }

# OWN RULE DECKS
build/checks/%.ring.txt: build/gds/%.gds layout/checks/ring_shield.drc
	@mkdir -p $(@D)
	klayout -b -r layout/checks/ring_shield.drc -rd input=$< -rd report=$@.part \
		-rd wells=$(or $(patsubst $*=%,%,$(filter $*=%,$(ISOLATED_WELLS))),0) > $@.log 2>&1 || \
		{ cat $@.part $@.log; exit 1; }
	mv $@.part $@

# SCHEMATIC NETLISTS
# a netlist holds the subcircuits of every schematic below it, so it follows them all
build/netlist/%.spice: schematic/%.sch $(wildcard schematic/*.sch schematic/*.sym) sizing/sizes.spice schematic/xschemrc
	@mkdir -p $(@D) build/xschem/$*
	@mkdir -p $${HOME:-/tmp}/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/xschem/$* $< > build/xschem/$*/xschem.log 2>&1
	@test -s build/xschem/$*/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q 'IS MISSING' build/xschem/$*/$*.spice || { grep 'IS MISSING' build/xschem/$*/$*.spice; exit 1; }
	cat sizing/sizes.spice build/xschem/$*/$*.spice > $@

# the VCO schematic for simulation, with the spiral as it is signed off: the
# model holds only the winding, and its oxide network comes with our extraction
build/sim/vco.spice: build/netlist/vco.spice build/extract/spiral.spice
	@mkdir -p $(@D)
	awk '/^\.subckt spiral /{skip=1} !skip{print} skip && /^\.ends/{skip=0}' build/netlist/vco.spice > $@.part
	@! grep -q '^\.subckt spiral ' $@.part
	cat build/extract/spiral.spice >> $@.part
	mv $@.part $@

# TESTBENCHES
build/bench/%.spice: bench/%.sch schematic/xschemrc $(wildcard schematic/*.sym)
	@mkdir -p $(@D)
	@mkdir -p $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o $(@D) $< > build/bench/$*.log 2>&1
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# QUARTER-STEP COPIES of the benches, for the one-off step checks of doc/vco.md
# run through bench/outside_ci.toml; built on request, not by all
.PHONY: quarter-steps
quarter-steps: build/bench/osc_tb_quarter.spice build/bench/startup_tb_quarter.spice build/bench/tune_tb_quarter.spice

build/bench/%_quarter.spice: build/bench/%.spice
	sed 's/^\( *tran\) 30p \(.*\) 30p$$/\1 7.5p \2 7.5p/' $< > $@.part
	@grep -q '^ *tran 7.5p ' $@.part || { echo "no 30 ps tran line in $<"; exit 1; }
	mv $@.part $@

# the tune bench extrapolates from 12.5 and 25 ps; its copy runs 3.125 and 6.25 ps
build/bench/tune_tb_quarter.spice: build/bench/tune_tb.spice
	sed 's/^tran 12.5p \(.*\) 12.5p$$/tran 3.125p \1 3.125p/; s/^tran 25p \(.*\) 25p$$/tran 6.25p \1 6.25p/' $< > $@.part
	@test $$(grep -cE '^tran (3.125|6.25)p ' $@.part) -eq 2 || { echo "no 12.5 and 25 ps tran lines in $<"; exit 1; }
	mv $@.part $@

# STUDIES
studies: build/study/body_lever/tables.md build/study/inductor/figures.txt

build/study/inductor/figures.txt: model/inductor.tcl model/sweep.tcl layout/spiral_geometry.tcl sizing/sizes.tcl
	@mkdir -p $(@D)
	tclsh model/sweep.tcl build/study/inductor > build/study/inductor.log 2>&1 || \
		{ tail -20 build/study/inductor.log; exit 1; }

build/study/body_lever/tables.md: $(wildcard bench/body_lever/*.tcl bench/body_lever/*.py) sizing/sizes.tcl
	@mkdir -p build/study
	$(MAKE) -f bench/body_lever/Makefile study > build/study/body_lever.log 2>&1 || \
		{ tail -20 build/study/body_lever.log; exit 1; }

# SEGMENTED NETLIST
# Run on request, not by all: the spiral's second calculation beside the
# lumped model (doc/inductor.md), about 5 s a spiral. pick is the drawn
# spiral, second the best of four turns in the sweep and choice what the
# sweep now chooses (doc/inductor.md).
SEGMENTED := pick second choice
SEGMENTS_second := -n 4 -w 12 -s 2 -d_out 365
SEGMENTS_choice := -n 6 -w 10 -s 5 -d_out 350
segment_args = $(if $(filter pick,$(1)),$$(tclsh $(CURDIR)/sizing/args.tcl spiral),$(SEGMENTS_$(1)))

.PHONY: segments segments-plot
.SECONDARY: $(SEGMENTED:%=build/study/segments/%/spiral.gds) $(SEGMENTED:%=build/study/segments/%/split.spice)
segments: build/study/segments/stack.txt build/study/segments/spread.txt $(SEGMENTED:%=build/study/segments/%/figures.txt)

build/study/segments/pick/spiral.gds: build/gds/spiral.gds
	@mkdir -p $(@D)
	cp $< $@

build/study/segments/%/spiral.gds: layout/spiral.tcl layout/spiral_geometry.tcl layout/args.tcl layout/draw.tcl layout/post/indmarks.py
	@mkdir -p $(@D)
	cd $(@D) && echo "spiral::main -name spiral $(SEGMENTS_$*) -gds $(CURDIR)/$@.magic" | \
		$(MAGIC) $(CURDIR)/layout/spiral.tcl > magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	$(PYTHON_EXE) layout/post/indmarks.py $@.magic $@.magic.marks $@
	rm $@.magic $@.magic.marks $@.magic.shape

build/study/segments/%/split.spice: build/study/segments/%/spiral.gds model/split.tcl model/segments.tcl model/inductor.tcl layout/extract.tcl layout/spiral_geometry.tcl sizing/sizes.tcl
	cd $(@D) && echo "split::main -cell spiral -gds $(CURDIR)/$< $(call segment_args,$*) -out $(CURDIR)/$(@D)" | \
		$(MAGIC) $(CURDIR)/model/split.tcl > split.log 2>&1 || { tail -5 split.log; exit 1; }

build/study/segments/%/figures.txt: build/study/segments/%/split.spice model/segments.tcl model/inductor.tcl sizing/sizes.tcl
	tclsh model/segments.tcl $(call segment_args,$*) -extraction $(@D) -out $(@D) > $(@D)/segments.log 2>&1 || \
		{ tail -5 $(@D)/segments.log; exit 1; }
	cat $(@D)/segments.log

build/study/segments/stack.txt: model/split.tcl model/segments.tcl
	@mkdir -p $(@D)/stack
	cd $(@D)/stack && echo "split::stack -out $(CURDIR)/$(@D)/stack" | \
		$(MAGIC) $(CURDIR)/model/split.tcl > magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	tclsh model/segments.tcl -stack $(@D)/stack/stack.spice > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

build/study/segments/spread.txt: model/segments.tcl model/inductor.tcl sizing/sizes.tcl
	@mkdir -p $(@D)
	tclsh model/segments.tcl -spread $$(tclsh sizing/args.tcl spiral) > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@

# the plot of doc/inductor.md, which needs gnuplot
segments-plot: $(SEGMENTED:%=build/study/segments/%/figures.txt)
	gnuplot -e "dir='build/study/segments'" model/segments_plot.gp

# SIZING
# Run on request, not by all: size.tcl writes the committed sizing/sizes.tcl and
# sizes.spice, and collect.tcl the committed primitive figures it reads,
# from the last `signoff run signoff/primitives.toml`.
.PHONY: sizes primitive-figures
sizes: build/extract/spiral.spice build/netlist/corebias.spice
	tclsh sizing/size.tcl

primitive-figures:
	tclsh sizing/collect.tcl

# CHECKS
unit: all
	tests/run

# every configuration runs whole even when the unit tests fail
test: all
	@status=0; tests/run || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
