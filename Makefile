# keeperslice: make builds every cell and view, make test runs the unit tests and signoff

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# The README's tools, named before anything starts when one is missing
TOOLS := magic netgen ngspice openroad iverilog vvp klayout tclsh signoff
MISSING := $(foreach tool,$(TOOLS),$(if $(shell command -v $(tool)),,$(tool)))
MISSING += $(if $(wildcard $(MAGICRC)),,sky130A under PDK_ROOT=$(PDK_ROOT))
MISSING += $(if $(shell echo 'package require json; package require sha256' | tclsh 2>&1),tcllib)
ifneq ($(strip $(MISSING)),)
ifeq ($(filter clean,$(MAKECMDGOALS)),)
$(error missing tools: $(strip $(MISSING)))
endif
endif

CELLS := inv_1 tap_1 dom_ao21_1_fast dom_ao21_1_mixed dom_and2_1_mixed xor2_1 xor2_1_mixed
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_100C_1v95
TYPICAL := tt_025C_1v80
PROBES := probe_vth probe_vth_lvtn9 probe_vth_lvtn3b
ASSIGNED := dom_and2_1 dom_or2_1 dom_ao21_1
# static cells that a domino output drives, and the decks their part variants are dealt into
STATIC := xor2_1
STATIC_DECKS := 0 1 2 3 4 5 6 7
SIZED := dom_and2_1_fast dom_or2_1_fast dom_ao21_1_fast
EXTRACTED := dom_ao21_1
RUNS := score slow hot

# sources
GEN := $(wildcard gen/*.tcl) template/ks12t.tcl
LIMITS := signoff/keeperslice.limits.toml
SPICE_CONFIG := signoff/keeperslice.toml
DECKS := char/corners.tcl char/plan.tcl char/deck.tcl char/measure.tcl gen/table.tcl template/ks12t.tcl $(LIMITS) $(SPICE_CONFIG)
CHAR := char/characterise.tcl char/grid.tcl $(DECKS)
BENCHES := $(DECKS) gen/diffusion.tcl assign/netlist.tcl assign/bench.tcl assign/score.tcl assign/prune.tcl assign/params.tcl
ASSIGN := $(BENCHES) assign/assign.tcl assign/study.tcl
STATIC_ASSIGN := $(BENCHES) assign/assign.tcl char/switch.tcl assign/static.tcl assign/static_study.tcl
NAND2 := $(BENCHES) assign/nand2.tcl assign/study.tcl study/nand2/nand2.tcl
SIZING := $(BENCHES) $(wildcard study/sizing/*.tcl) $(SIZED:%=cells/%.tcl)
EXTRACTION := $(BENCHES) assign/assign.tcl $(wildcard study/extracted/*.tcl) char/extraction.tcl
XOR2_RUNS := build/study/xor2/delay/ngspice.txt build/study/xor2/leakage/ngspice.txt
SLEEP_CELLS := dom_and2_1_fast dom_and2_1_mixed dom_ao21_1_fast dom_ao21_1_mixed dom_or2_1_fast dom_or2_1_mixed xor2_1 xor2_1_mixed inv_1
SLEEP_OPS := sleep r1 r2 r3 r4 dr42 sleep_ss sleep_ff low
SLEEP := study/sleep/block.tcl study/sleep/params.tcl $(DECKS) char/switch.tcl char/libread.tcl
SLEEP_SEARCH := $(SLEEP) study/sleep/run.tcl study/sleep/page.tcl gen/diffusion.tcl assign/netlist.tcl
TB := tb/adder8.tcl tb/adder8_tb.v rtl/adder8.v gen/table.tcl $(wildcard verilog/*.v)
DATASHEET := char/datasheet.tcl char/switch.tcl char/libread.tcl char/layout_png.py char/corners.tcl char/deck.tcl gen/table.tcl template/ks12t.tcl $(LIMITS) char/extraction.tcl

# built views, each compared with its committed copy by signoff's rebuilt check
GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/keeperslice_site.lef
PROBE_GDS := $(PROBES:%=build/probe/%.gds)
LIBS := $(CORNERS:%=build/lib/keeperslice__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/datasheets/%.md)
PNGS := $(CELLS:%=build/datasheets/%.png)
MIXED := $(ASSIGNED:%=build/assign/%_mixed.tcl) $(STATIC:%=build/assign/%_mixed.tcl)
STUDIES := $(ASSIGNED:%=build/assign/vth_%.md) $(STATIC:%=build/assign/vth_%.md) build/assign/nand2.md
SIZING_PAGE := build/study/sizing.md
MARGINS_PAGE := build/study/margins.md
BLOCK_PAGE := build/block/block.md
SLEEP_PAGE := build/study/sleep.md
BUILT := $(BUILT_LEF) $(LIBS) $(VERILOG) $(DATASHEETS) $(PNGS) $(MIXED) $(STUDIES) $(SIZING_PAGE) $(MARGINS_PAGE) $(BLOCK_PAGE) \
	$(SLEEP_PAGE)

# source files of a rule, which a generated page names by their digest
sources = $(sort $(filter-out build/%,$^))

.PHONY: all cells char assign studies margins sleep block built views probes tb xor2-topology test unit signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

all: views block

cells: $(GDS) build/lef/keeperslice_site.lef

probes: $(PROBE_GDS)

char: $(LIBS) $(VERILOG)

assign: $(MIXED) $(STUDIES)

studies: $(STUDIES) $(SIZING_PAGE) $(MARGINS_PAGE) $(SLEEP_PAGE)

margins: $(MARGINS_PAGE)

sleep: $(SLEEP_PAGE)

tb: build/tb/adder8_block.txt

xor2-topology: $(XOR2_RUNS)

built: $(BUILT)

# Committed views are copies of the built ones; signoff's rebuilt check compares them.
# A file is copied only when it changed, because the mixed tables are also sources of
# their cells, and a fresh time stamp on them would rebuild every view on the next make.
copy_changed = for file in $(1); do cmp -s $$file $(2)/$$(basename $$file) || cp $$file $(2)/ || exit 1; done

views: built
	mkdir -p doc/studies lib verilog doc/datasheets
	$(call copy_changed,$(BUILT_LEF),lef)
	$(call copy_changed,$(MIXED),cells)
	$(call copy_changed,$(STUDIES) $(SIZING_PAGE) $(MARGINS_PAGE) $(BLOCK_PAGE) $(SLEEP_PAGE),doc/studies)
	$(call copy_changed,$(LIBS),lib)
	$(call copy_changed,$(VERILOG),verilog)
	$(call copy_changed,$(DATASHEETS) $(PNGS),doc/datasheets)

# One ngspice process per target, in the folder of its deck, so make -jN runs at most N.
# The list is explicit because a pattern rule may appear only once in a chain.
CHAR_RUNS := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(foreach pass,first refined,build/char/$(cell)/$(corner)/$(pass)/ngspice.txt)))
ASSIGN_RUNS := $(foreach cell,$(ASSIGNED),$(foreach part,dynamic inverter cell,$(RUNS:%=build/assign/$(cell)_fast/$(part)_%/ngspice.txt)))
SIZING_RUNS := $(foreach cell,$(SIZED),$(RUNS:%=build/study/sizing/$(cell)/%/ngspice.txt))
EXTRACTED_RUNS := $(EXTRACTED:%=build/study/extracted/%/ngspice.txt)
STATIC_PART_RUNS := $(foreach cell,$(STATIC),$(STATIC_DECKS:%=build/assign/$(cell)/part_%/ngspice.txt))
STATIC_CELL_RUNS := $(foreach cell,$(STATIC),build/assign/$(cell)/cell_score/ngspice.txt build/assign/$(cell)/cell_slow/ngspice.txt)
ASSIGN_RUNS += $(STATIC_PART_RUNS) $(STATIC_CELL_RUNS)
SLEEP_CHOICE := tt_025C_1v80 ff_100C_1v95
SLEEP_CELL_RUNS := $(foreach corner,$(SLEEP_CHOICE),$(SLEEP_CELLS:%=build/study/sleep/cell/$(corner)/%/ngspice.txt))
SLEEP_RUNS := $(SLEEP_CELL_RUNS) $(SLEEP_OPS:%=build/study/sleep/op_%/ngspice.txt) \
	build/study/sleep/floor_tt/ngspice.txt build/study/sleep/floor_ss/ngspice.txt
NGSPICE_RUNS := $(CHAR_RUNS) $(ASSIGN_RUNS) $(SIZING_RUNS) $(EXTRACTED_RUNS) $(XOR2_RUNS) $(SLEEP_RUNS) build/assign/nand2/ngspice.txt

$(NGSPICE_RUNS): %/ngspice.txt: %/deck.sp
	@echo "ngspice $(subst /, ,$(patsubst build/%/ngspice.txt,%,$@))"
	@cd $(@D) && ngspice -b deck.sp > ngspice.part 2>&1 || { tail -n 30 ngspice.part; exit 1; }
	mv $(@D)/ngspice.part $@

# One Magic run per cell in its own folder, so make -j is safe. $(1) is the table,
# $(2) the folder that receives the GDS and LEF.
define magic_build
	@echo "magic build $*"
	@rm -rf build/work/$*
	@mkdir -p build/work/$* build/mag $(2)
	@cd build/work/$* && KS_CELL=$* KS_ROOT=$(CURDIR) KS_TABLE=$(CURDIR)/$(1) \
		KS_WORK=$(CURDIR)/build/work/$* \
		$(MAGIC) $(CURDIR)/gen/build_cell.tcl < /dev/null > build.log 2>&1 \
		|| { cat build.log; exit 1; }
	cp build/work/$*/$*.mag build/mag/$*.mag
	cp build/work/$*/$*.gds $(2)/$*.gds
	{ echo "# Generated by gen/build_cell.tcl (Magic lef write) from $(1); do not edit"; \
		cat build/work/$*/$*.lef; } > $(2)/$*.lef
endef

# The LEF is written after the GDS, so that it is never older than its GDS and is not
# remade, with all that reads it, on every make
build/gds/%.gds: cells/%.tcl $(GEN)
	@mkdir -p build/lef
	$(call magic_build,cells/$*.tcl,build/gds)
	mv build/gds/$*.lef build/lef/$*.lef

build/lef/%.lef: build/gds/%.gds ;

build/probe/%.gds: tests/cases/%.tcl $(GEN)
	$(call magic_build,tests/cases/$*.tcl,build/probe)

build/lef/keeperslice_site.lef: template/ks12t.tcl gen/site_lef.tcl gen/table.tcl
	@mkdir -p build/lef
	tclsh gen/site_lef.tcl template/ks12t.tcl $@

# signoff extract writes every netlist in one run, which keeps its own folders unshared
build/extracted/stamp: $(GDS) $(CELLS:%=schematics/%.spice) $(SPICE_CONFIG)
	@echo "signoff extract $(CELLS)"
	@signoff extract $(SPICE_CONFIG) $(CELLS)
	touch $@

# Characterisation of one cell at one corner: the base grid with midpoint probes,
# then only the points that the refined grid adds, then the tables
CELL_OF = $(word 1,$(subst /, ,$*))

build/char/%/first/deck.sp: build/extracted/stamp $(CHAR) cells/$$(CELL_OF).tcl
	tclsh char/characterise.tcl first $(subst /, ,$*)

build/char/%/refined/deck.sp: build/char/%/first/ngspice.txt
	tclsh char/characterise.tcl refine $(subst /, ,$*)

build/char/%/results.tcl: build/char/%/first/ngspice.txt build/char/%/refined/ngspice.txt
	tclsh char/characterise.tcl results $(subst /, ,$*)

build/lib/keeperslice__%.lib: $(foreach cell,$(CELLS),build/char/$(cell)/%/results.tcl) char/liberty.tcl
	tclsh char/liberty.tcl $* $@ $(CELLS)

build/verilog/%.v: build/lib/keeperslice__$(TYPICAL).lib char/verilog.tcl char/libread.tcl
	tclsh char/verilog.tcl $< $* $@

build/datasheets/%.png: build/gds/%.gds char/layout_png.py
	@mkdir -p build/datasheets
	klayout -zz -r char/layout_png.py -rd gds=$< -rd out=$@

build/datasheets/%.md: $(LIBS) build/lef/%.lef cells/%.tcl $(DATASHEET) build/datasheets/%.png
	KS_INPUTS='$(sources) $(LIBS) build/lef/$*.lef' tclsh char/datasheet.tcl $* $@ $*.png

# A drawn domino cell's datasheet also sets its extracted netlist beside the schematic-level one
DRAWN_DOMINO := $(foreach base,$(EXTRACTED),$(base)_fast $(base)_mixed)
BASE_OF = $(patsubst %_fast,%,$(patsubst %_mixed,%,$(1)))
$(DRAWN_DOMINO:%=build/datasheets/%.md): build/datasheets/%.md: $(LIBS) build/lef/%.lef cells/%.tcl $(DATASHEET) \
		build/datasheets/%.png build/study/extracted/$$(call BASE_OF,$$*)/results.tcl
	KS_INPUTS='$(sources) $(LIBS) build/lef/$*.lef $(filter build/study/extracted/%,$^)' \
		tclsh char/datasheet.tcl $* $@ $*.png -extraction $(filter build/study/extracted/%,$^)

# A static cell that a domino output drives also gives its falling arcs from its assigner run
$(STATIC:%=build/datasheets/%.md): build/datasheets/%.md: $(LIBS) build/lef/%.lef cells/%.tcl $(DATASHEET) \
		build/datasheets/%.png build/assign/vth_%.md
	KS_INPUTS='$(sources) $(LIBS) build/lef/$*.lef build/assign/$*/summary.tcl' \
		tclsh char/datasheet.tcl $* $@ $*.png -falling build/assign/$*/summary.tcl

# The assigner: the decks of both parts, then the decks of every surviving pair as a
# whole cell, then the choice, which writes the mixed table and its study page
$(foreach part,dynamic inverter,$(RUNS:%=build/assign/\%_fast/$(part)_%/deck.sp)): cells/%_fast.tcl $(ASSIGN)
	tclsh assign/assign.tcl part-decks $*_fast

$(RUNS:%=build/assign/\%_fast/cell_%/deck.sp): $(foreach part,dynamic inverter,$(RUNS:%=build/assign/\%_fast/$(part)_%/ngspice.txt)) cells/%_fast.tcl $(ASSIGN)
	tclsh assign/assign.tcl cell-decks $*_fast

build/assign/%_mixed.tcl build/assign/vth_%.md: $(RUNS:%=build/assign/\%_fast/cell_%/ngspice.txt) cells/%_fast.tcl $(ASSIGN)
	KS_INPUTS='$(sources)' tclsh assign/assign.tcl choose $*_fast build/assign/$*_mixed.tcl build/assign/vth_$*.md

# The static assigner: every part variant dealt round the part decks, then the whole
# cells, then the choice
$(foreach cell,$(STATIC),$(STATIC_DECKS:%=build/assign/$(cell)/part_%/deck.sp)) &: $(STATIC:%=cells/%.tcl) $(STATIC_ASSIGN)
	$(foreach cell,$(STATIC),tclsh assign/static.tcl part-decks $(cell) $(words $(STATIC_DECKS)) &&) true

$(foreach cell,$(STATIC),build/assign/$(cell)/cell_score/deck.sp build/assign/$(cell)/cell_slow/deck.sp) &: $(STATIC_PART_RUNS) $(STATIC:%=cells/%.tcl) $(STATIC_ASSIGN)
	$(foreach cell,$(STATIC),tclsh assign/static.tcl cell-decks $(cell) $(words $(STATIC_DECKS)) &&) true

$(STATIC:%=build/assign/%_mixed.tcl) $(STATIC:%=build/assign/vth_%.md) &: $(STATIC_CELL_RUNS) $(STATIC_PART_RUNS) $(STATIC:%=cells/%.tcl) $(STATIC_ASSIGN)
	$(foreach cell,$(STATIC),KS_INPUTS='$(sources)' tclsh assign/static.tcl choose $(cell) $(words $(STATIC_DECKS)) \
		build/assign/$(cell)_mixed.tcl build/assign/vth_$(cell).md &&) true

build/assign/nand2/deck.sp: $(NAND2)
	tclsh assign/nand2.tcl deck

build/assign/nand2.md: build/assign/nand2/ngspice.txt $(NAND2)
	KS_INPUTS='$(sources)' tclsh assign/nand2.tcl page $@

# The sizing study: three decks per fast cell, then the page
$(RUNS:%=build/study/sizing/\%/%/deck.sp): cells/%.tcl $(SIZING)
	tclsh study/sizing/run.tcl decks $*

$(SIZING_PAGE): $(SIZING_RUNS) $(SIZING)
	KS_INPUTS='$(sources)' tclsh study/sizing/run.tcl page $@

# Both extracted cells beside their schematic-level netlists on the assigner's score bench
build/study/extracted/%/deck.sp: build/extracted/stamp cells/%_fast.tcl cells/%_mixed.tcl $(EXTRACTION)
	tclsh study/extracted/run.tcl deck $*

build/study/extracted/%/results.tcl: build/study/extracted/%/ngspice.txt $(EXTRACTION)
	tclsh study/extracted/run.tcl results $* $@

# The margin benches under signoff sim, each target in its own folder. A sim empties
# build/signoff/keeperslice.sim.BENCH first, so each target copies the run logs it needs.
MARGIN_BENCHES := keeper_hold evaluate charge_share min_supply
MARGIN_INPUTS := $(SPICE_CONFIG) $(LIMITS) $(GDS)
MARGIN_SIMS := $(MARGIN_BENCHES:%=build/study/margins/%/nominal/sim.txt) \
	$(foreach bench,keeper_hold evaluate,build/study/margins/$(bench)/mismatch/sim.txt)

# signoff sim exits 1 when a row is missed. We still want the page then, so only a higher
# status stops here, and the page refuses a failed run from sim.txt. With -j 1, make -jN
# runs at most N ngspice processes.
define margin_sim
	@echo "signoff sim $(1)"
	@rm -rf $(@D)
	@mkdir -p $(@D)
	@signoff sim -j 1 $(SPICE_CONFIG) $(1) > $(@D)/sim.part 2>&1; test $$? -le 1 || { cat $(@D)/sim.part; exit 1; }
	cd build/signoff/keeperslice.sim.$(word 1,$(1))/spec/$(word 1,$(1)) && for run in *; do \
		mkdir -p $(CURDIR)/$(@D)/$$run && cp $$run/run.log $(CURDIR)/$(@D)/$$run/ || exit 1; done
	mv $(@D)/sim.part $@
endef

$(MARGIN_BENCHES:%=build/study/margins/%/nominal/sim.txt): build/study/margins/%/nominal/sim.txt: benches/%.sp $(MARGIN_INPUTS)
	$(call margin_sim,$*)

# Mismatch samples at the rows' own corners. Each sim waits for the nominal one of its
# bench, which would otherwise empty the folder it copies from.
build/study/margins/keeper_hold/mismatch/sim.txt: benches/keeper_hold.sp $(MARGIN_INPUTS) | build/study/margins/keeper_hold/nominal/sim.txt
	$(call margin_sim,keeper_hold --corner ff_100C_1v95 --samples 30)

build/study/margins/evaluate/mismatch/sim.txt: benches/evaluate.sp $(MARGIN_INPUTS) | build/study/margins/evaluate/nominal/sim.txt
	$(call margin_sim,evaluate --corner ss_100C_1v60 --samples 30)

$(MARGINS_PAGE): $(MARGIN_SIMS) study/margins/run.tcl char/corners.tcl $(GEN) $(MARGIN_BENCHES:%=benches/%.sp) \
		$(SPICE_CONFIG) $(LIMITS) $(CELLS:%=cells/%.tcl)
	KS_INPUTS='$(sources)' tclsh study/margins/run.tcl page $@

# The sleep study: each cell's leakage states at schematic level, the search over the
# block's vectors, the block's operating points on the extracted cells and the
# domino floor by device, then the page
build/study/sleep/cell/%/deck.sp: cells/$$(notdir $$*).tcl $(SLEEP_SEARCH)
	tclsh study/sleep/run.tcl cell-deck $(notdir $*) $(patsubst %/,%,$(dir $*)) $(@D)

build/study/sleep/search.tcl: $(SLEEP_CELL_RUNS) $(LIBS) $(SLEEP_SEARCH) \
		block/adder8_block.v $(CELLS:%=cells/%.tcl) $(SLEEP_CELLS:%=cells/%.tcl) $(ASSIGNED:%=build/assign/vth_%.md)
	tclsh study/sleep/run.tcl search $@

build/study/sleep/op_%/deck.sp: build/study/sleep/search.tcl build/extracted/stamp study/sleep/blockop.tcl $(SLEEP) \
		block/adder8_block.v $(CELLS:%=cells/%.tcl)
	tclsh study/sleep/blockop.tcl deck $* $(@D)

build/study/sleep/blockop.tcl: $(SLEEP_OPS:%=build/study/sleep/op_%/ngspice.txt) build/study/sleep/search.tcl \
		$(LIBS) study/sleep/blockop.tcl $(SLEEP)
	tclsh study/sleep/blockop.tcl results $@

SLEEP_FLOOR := $(SLEEP) study/sleep/floor.tcl assign/params.tcl assign/bench.tcl $(CELLS:%=cells/%.tcl) \
	$(CELLS:%=schematics/%.spice)

build/study/sleep/floor_%/deck.sp: $(SLEEP_FLOOR)
	tclsh study/sleep/floor.tcl deck $* $(@D)

build/study/sleep/floor.tcl: build/study/sleep/floor_tt/ngspice.txt build/study/sleep/floor_ss/ngspice.txt \
		build/lib/keeperslice__$(TYPICAL).lib $(SLEEP_FLOOR)
	tclsh study/sleep/floor.tcl results $(filter %/ngspice.txt,$^) $@

$(SLEEP_PAGE): build/study/sleep/search.tcl build/study/sleep/blockop.tcl build/study/sleep/floor.tcl \
		$(SLEEP_SEARCH) $(SLEEP_FLOOR) study/sleep/blockop.tcl block/adder8_block.v $(SLEEP_CELLS:%=cells/%.tcl) \
		$(LIBS) $(ASSIGNED:%=build/assign/vth_%.md)
	KS_INPUTS='$(sources) $(LIBS) $(ASSIGNED:%=build/assign/vth_%.md)' tclsh study/sleep/run.tcl page $@

# The two xor2_1 forms at schematic level, whose figures doc/spec.rst quotes
build/study/xor2/%/deck.sp: study/xor2/%.sp study/xor2/forms.sp
	@mkdir -p $(@D)
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' $< > $@

# The block netlist against the RTL adder on every input vector, under Icarus
build/tb/adder8_block.txt: block/adder8_block.v $(TB)
	tclsh tb/adder8.tcl $< build/tb

# The routed block of the central cells
BLOCK_NETLIST := block/adder8_block.v
BLOCK_TOP := adder8_block
BLOCK_CELLS := $(CELLS)
TECH_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
LAYER_MAP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map
BLOCK_INPUTS := $(filter-out block/report.tcl,$(wildcard block/*.tcl)) $(BLOCK_NETLIST) template/ks12t.tcl gen/table.tcl \
	build/lef/keeperslice_site.lef $(BLOCK_CELLS:%=build/lef/%.lef) build/lib/keeperslice__$(TYPICAL).lib
BLOCK_ENV := KS_NETLIST=$(BLOCK_NETLIST) KS_TOP=$(BLOCK_TOP) KS_CELLS='$(BLOCK_CELLS)' \
	KS_LEF_DIR=build/lef KS_LIBERTY=build/lib/keeperslice__$(TYPICAL).lib

block: build/block/final.gds $(BLOCK_PAGE)

build/block/final.def: $(BLOCK_INPUTS) $(TECH_LEF)
	rm -rf $(@D)
	mkdir -p $(@D)
	@echo "openroad block/flow.tcl $(BLOCK_TOP)"
	@$(BLOCK_ENV) KS_OUT=$(@D) openroad -no_init -exit block/flow.tcl > $(@D)/flow.part 2>&1 \
		|| { tail -n 30 $(@D)/flow.part; exit 1; }
	mv $(@D)/flow.part $(@D)/flow.log

build/block/final.odb: build/block/final.def ;

build/block/final.gds: build/block/final.def block/stream.py $(BLOCK_CELLS:%=build/gds/%.gds) $(LAYER_MAP)
	klayout -zz -r block/stream.py -rd def=$< -rd top=$(BLOCK_TOP) -rd map=$(LAYER_MAP) -rd out=$@ \
		-rd lefs='$(TECH_LEF) build/lef/keeperslice_site.lef $(BLOCK_CELLS:%=build/lef/%.lef)' \
		-rd cells='$(BLOCK_CELLS:%=build/gds/%.gds)'

$(BLOCK_PAGE): build/block/final.def block/report.tcl $(BLOCK_INPUTS)
	KS_INPUTS='$(sources)' $(BLOCK_ENV) tclsh block/report.tcl $(@D) $@

unit: built probes
	tclsh tests/all.tcl

signoff: cells build/block/final.gds
	signoff run $(SPICE_CONFIG)

test: unit build/block/final.gds
	signoff run $(SPICE_CONFIG)

clean:
	rm -rf build
