#------------------------------------------------------------------------------
# Makefile
# Build, characterisation and sign-off of tspc_hs
#------------------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS     := $(sort $(notdir $(wildcard cells/*)))
CENTRAL   := tspc_hs__dff_1 tspc_hs__nand2_nlatch_1 tspc_hs__nlatch_1 tspc_hs__platch_1
EXTENDED  := $(filter-out $(CENTRAL),$(CELLS))
FLOPS     := tspc_hs__dff_1 $(filter tspc_hs__dff%,$(EXTENDED))
EXTRACT_CONFIG := signoff/tspc_hs.toml
SUBSET    := $(addprefix sky130_fd_sc_hs__,inv_1 inv_2 nand2_1 nor2_1 xor2_1 a21oi_1 buf_2 buf_4 clkbuf_4 clkbuf_8 conb_1)
KIT_FLOPS := sky130_fd_sc_hs__dfxtp_1 sky130_fd_sc_hs__dlxtp_1
KIT_COMPARE := sky130_fd_sc_hs__dlxtn_1 sky130_fd_sc_hs__dfxtp_2 sky130_fd_sc_hs__dfxtp_4 sky130_fd_sc_hs__dfrtp_1
KIT_CELLS ?= $(KIT_FLOPS) $(KIT_COMPARE) $(SUBSET)
KIT_LEF   := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
KIT_LIB   := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
JOBS      ?= $(shell nproc)
corner_temp = $(word 2,$(subst :, ,$(filter $(1):%,tt:25 ss:100 ff:-40)))
CORNERS   := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIBS      := $(foreach corner,$(CORNERS),build/lib/tspc_hs__$(corner).lib)
EXT_LIBS  := $(foreach corner,$(CORNERS),build/lib/ext/tspc_hs_ext__$(corner).lib)
SUBSET_LIBS := $(foreach corner,$(CORNERS),build/lib/hs_subset__$(corner).lib)
KIT       := sky130
PLATFORM  := sky130hs
MAX_TRANSITION ?= reports/clock_race.txt
RETENTION_REPORT ?= reports/retention.txt

# Longest held phase of the library, in ns, which every constraint run
# holds after its clock edge
HELD_PHASE = held=$$(tclsh benches/retention.tcl -held-phase $(RETENTION_REPORT)) &&

# The kit flops of the second simulation have no clock race, so their CLK
# takes the max_transition of the kit's own Liberty
KIT_CLOCK_TRANSITION := 1.0

.PHONY: all draw redraw views lef kit kitlib second extract lib lib-ext take-lib test test-central test-full
.PHONY: pin-access block-central block-sta signoff signoff-central signoff-full
.PHONY: max-transition race race-check race-check-full compare compare-check compare-check-full
.PHONY: retention retention-check retention-check-full FORCE
.PHONY: case-race case-share case-glitch case-hold case-leak case-precharged case-recovery clean

all: lib lib-ext

# Layouts: redraw each .mag from its Tcl source and require the committed copy to agree
draw:
	tclsh scripts/draw.tcl -compare build/mag $(CELLS)

# Write the layouts into cells/ after a change to their Tcl sources
redraw:
	for cell in $(CELLS); do tclsh scripts/draw.tcl cells/$$cell $$cell || exit 1; done

# GDS, LEF, CDL and extraction
views: draw
	VIEWS_CELLS="$(CELLS)" $(MAGIC) scripts/views.tcl </dev/null >build/views.log 2>&1 || \
	    { tail -20 build/views.log; exit 1; }
	@for cell in $(CELLS); do \
	    test -s build/lef/$$cell.lef || { echo "views: no LEF for $$cell"; exit 1; }; \
	done

# Take the rebuilt abstracts into lef/ after a layout change
lef: views
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/

# SPICE netlists of kit cells, extracted from the kit's GDS as in sign-off
kit:
	mkdir -p build
	KIT_CELLS="$(KIT_CELLS)" $(MAGIC) scripts/kit.tcl </dev/null >build/kit.log 2>&1 || \
	    { tail -20 build/kit.log; exit 1; }
	@for cell in $(KIT_CELLS); do \
	    test -s build/kit/$$cell.spice || { echo "kit: no netlist for $$cell"; exit 1; }; \
	done

# Netlists that are characterised and simulated by sign-off
extract: views kit
	signoff extract $(EXTRACT_CONFIG)

# Liberty at every corner, and the Verilog models from it, of the central
# cells and of the hs subset that the blocks use
lib: extract
	$(HELD_PHASE) tclsh scripts/characterise.tcl -jobs $(JOBS) -out build/lib -max-transition $(MAX_TRANSITION) \
	    -held-phase $$held $(CENTRAL)
	tclsh scripts/characterise.tcl -jobs $(JOBS) -netlist build/kit/{cell}.spice -lef $(KIT_LEF) \
	    -out build/lib -library hs_subset -folder build/char/subset \
	    -source "netlists that scripts/kit.tcl extracted from the kit's GDS" $(SUBSET)
	mkdir -p build/verilog
	tclsh scripts/verilog.tcl $(foreach lib,$(LIBS),-lib $(lib)) -out build/verilog/tspc_hs.v
	tclsh scripts/verilog.tcl $(foreach lib,$(SUBSET_LIBS),-lib $(lib)) -out build/verilog/hs_subset.v

# Liberty and Verilog of the cells outside the central configuration
lib-ext: extract
	$(HELD_PHASE) tclsh scripts/characterise.tcl -jobs $(JOBS) -out build/lib/ext -library tspc_hs_ext \
	    -max-transition $(MAX_TRANSITION) -held-phase $$held $(EXTENDED)
	mkdir -p build/verilog
	tclsh scripts/verilog.tcl $(foreach lib,$(EXT_LIBS),-lib $(lib)) -out build/verilog/tspc_hs_ext.v

# Second simulation: the kit flops characterised here at tt, and the hs
# subset against the kit's tt Liberty
kitlib: kit
	$(HELD_PHASE) tclsh scripts/characterise.tcl -corners tt -jobs $(JOBS) -netlist build/kit/{cell}.spice -lef $(KIT_LEF) \
	    -out build/kitlib -library kit -folder build/char/kit -clock-transition $(KIT_CLOCK_TRANSITION) \
	    -held-phase $$held $(KIT_FLOPS)

second: kitlib lib
	tclsh scripts/second_simulation.tcl -ours build/kitlib/kit__tt_025C_1v80.lib -kit $(KIT_LIB) \
	    -out reports/second_simulation.txt
	tclsh scripts/second_simulation.tcl -set gates -ours build/lib/hs_subset__tt_025C_1v80.lib -kit $(KIT_LIB) \
	    -out reports/hs_subset_compare.txt

# Take the rebuilt Liberty and Verilog into lib/ and verilog/
take-lib:
	mkdir -p lib/ext verilog
	cp $(LIBS) $(SUBSET_LIBS) lib/
	cp $(EXT_LIBS) lib/ext/
	cp build/verilog/tspc_hs.v build/verilog/hs_subset.v build/verilog/tspc_hs_ext.v verilog/

# The central configuration first; the rest of the library only after it
# has passed
test: test-central test-full

test-central: lib kitlib
	tclsh tests/all.tcl
	$(MAKE) max-transition
	$(MAKE) pin-access
	$(MAKE) block-central
	$(MAKE) block-sta
	$(MAKE) signoff-central
	$(MAKE) race-check
	$(MAKE) retention-check
	$(MAKE) compare-check

test-full: test-central lib-ext
	$(MAKE) max-transition
	$(MAKE) signoff-full
	$(MAKE) race-check-full
	$(MAKE) retention-check-full
	$(MAKE) compare-check-full

# CLK max_transition of the committed Liberty against the clock race margins
max-transition:
	tclsh scripts/max_transition.tcl -report $(MAX_TRANSITION) $(wildcard lib/tspc_hs__*.lib lib/ext/tspc_hs_ext__*.lib)

# Access points of OpenROAD pin_access on the committed LEF, then their tracks
pin-access: views
	@for cell in $(CELLS); do \
	    cmp -s lef/$$cell.lef build/lef/$$cell.lef || { echo "pin-access: lef/$$cell.lef differs from the rebuilt LEF"; exit 1; }; \
	done
	mkdir -p build/pin_access
	rm -f build/pin_access/access_points.txt
	PIN_ACCESS_PLATFORM=$(PLATFORM) PIN_ACCESS_LEF="$(foreach cell,$(CELLS),lef/$(cell).lef)" \
	    PIN_ACCESS_OUTPUT=build/pin_access/access_points.txt \
	    openroad -no_init -no_splash -threads 2 -exit scripts/pin_access.tcl >build/pin_access/openroad.log 2>&1 || \
	    { tail -20 build/pin_access/openroad.log; exit 1; }
	tclsh scripts/pin_access_check.tcl -kit $(KIT) -points build/pin_access/access_points.txt \
	    -out reports/pin_access.txt $(foreach cell,$(CELLS),lef/$(cell).lef)

signoff: signoff-central signoff-full

signoff-central:
	signoff run signoff/central.toml

signoff-full:
	signoff run signoff/tspc_hs.toml

# Clock race at every corner at -40 C and 125 C, JOBS points at once, and
# its report. The central cells and the others run apart, as in the two
# sign-off configurations, because the configurations of one deck share its
# time steps and a margin moves by a few ps with the deck.
RACE_POINTS  := $(foreach corner,tt ss ff,$(foreach temp,-40 125,$(corner)_$(temp)))
RACE_RESULTS := $(foreach set,central extended,$(foreach point,$(RACE_POINTS),build/margins/clock_race/$(set)/$(point)/results.txt))
RACE_CELLS_central  := $(CENTRAL)
RACE_CELLS_extended := $(EXTENDED)

race: extract
	$(MAKE) -j$(JOBS) $(RACE_RESULTS)
	tclsh benches/clock_race.tcl -report reports/clock_race.txt $(RACE_RESULTS)

build/margins/clock_race/%/results.txt: benches/clock_race.tcl benches/common.tcl $(wildcard build/extracted/tspc_hs__*.spice)
	mkdir -p $(@D)
	point=$(lastword $(subst /, ,$*)); \
	tclsh benches/clock_race.tcl -corner $${point%_*} -temp $${point#*_} -cells "$(RACE_CELLS_$(firstword $(subst /, ,$*)))" \
	    -dir $(@D) >$(@D)/bench.log 2>&1 || { tail -20 $(@D)/bench.log; exit 1; }
	cat $(@D)/bench.log

# Kit comparison at every corner, one corner a job, and its report
COMPARE_RESULTS := $(foreach corner,tt ss ff,build/kit_compare/$(corner)/results.txt)

compare: extract
	$(MAKE) -j$(JOBS) $(COMPARE_RESULTS)
	tclsh benches/kit_compare.tcl -report reports/kit_compare.rst $(COMPARE_RESULTS)

build/kit_compare/%/results.txt: benches/kit_compare.tcl benches/common.tcl $(wildcard build/extracted/*.spice)
	mkdir -p $(@D)
	tclsh benches/kit_compare.tcl -corner $* -temp $(call corner_temp,$*) -dir $(@D) >$(@D)/bench.log 2>&1 || \
	    { tail -20 $(@D)/bench.log; exit 1; }
	cat $(@D)/bench.log

# Figures of signoff's own kit comparison runs against the committed report,
# for the cells of each configuration's bench
compare-check:
	tclsh benches/kit_compare.tcl -compare reports/kit_compare.txt -cells "$(CENTRAL)" \
	    $(wildcard build/signoff/central/spec/kit_compare/*/results.txt)

compare-check-full:
	tclsh benches/kit_compare.tcl -compare reports/kit_compare.txt -cells "$(FLOPS)" \
	    $(wildcard build/signoff/tspc_hs/spec/kit_compare/*/results.txt)

# Margins of signoff's own clock race runs against the committed report
race-check:
	tclsh benches/clock_race.tcl -compare reports/clock_race.txt -cells "$(CENTRAL)" \
	    $(wildcard build/signoff/central/spec/clock_race/*/results.txt)

race-check-full:
	tclsh benches/clock_race.tcl -compare reports/clock_race.txt -cells "$(EXTENDED)" \
	    $(wildcard build/signoff/tspc_hs/spec/clock_race/*/results.txt)

# The retention runs of the last signoff run against the committed report,
# whose lowest clock sets the held phase of the clock race bench
retention-check:
	tclsh benches/retention.tcl -compare reports/retention.txt -cells "$(CENTRAL)" \
	    $(wildcard build/signoff/central/spec/retention/*/results.txt)

retention-check-full:
	tclsh benches/retention.tcl -compare reports/retention.txt -cells "$(EXTENDED)" \
	    $(wildcard build/signoff/tspc_hs/spec/retention/*/results.txt)

# Case decks: run one deck from tests/cases and require its count of figure lines
# run-case DECK, PATTERN, LINES
define run-case
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' tests/cases/$(1).sp > build/$(1).sp
	cd build && ngspice -b $(1).sp > $(1).out 2>&1 || true
	grep -E '$(2)' build/$(1).out > build/$(1).figures || true
	cat build/$(1).figures
	test "$$(wc -l < build/$(1).figures)" = $(3) || { echo "$(1): $(3) figure lines expected"; exit 1; }
endef

# Second-review case 1 at ff, 1.95 V and 125 C; needs the netlists of a signoff run
case-race:
	$(call run-case,race_after_hold,^slew [0-9.]+n q_after_edge [-+.0-9eE]+ q_after_hold [-+.0-9eE]+,5)

# Charge sharing of the NAND node x, with the m1 precharge device and with its gate tied off
case-share:
	signoff extract signoff/central.toml tspc_hs__nand2_nlatch_1
	mkdir -p build/share
	sed -E -e 's/^(\.subckt|\.ends) tspc_hs__nand2_nlatch_1/\1 tspc_hs__nand2_nlatch_1_defeated/' \
	    -e 's/^(X[0-9]+ VPWR) CLK (m1 VPB sky130_fd_pr__pfet_01v8 )/\1 VPWR \2/' \
	    -e 's/^(X[0-9]+ m1) CLK (VPWR VPB sky130_fd_pr__pfet_01v8 )/\1 VPWR \2/' \
	    build/extracted/tspc_hs__nand2_nlatch_1.spice > build/share/tspc_hs__nand2_nlatch_1_defeated.spice
	test "$$(grep -cE '^X[0-9]+ (VPWR VPWR m1|m1 VPWR VPWR) VPB' build/share/tspc_hs__nand2_nlatch_1_defeated.spice)" = 1 || \
	    { echo "case-share: no single m1 precharge device in the extracted netlist"; exit 1; }
	$(call run-case,nand2_charge_share,^(droop_x|x_after_first_evaluation) = [-+.0-9eE]+,5)

# Rising-edge dip of Q and y with A = B = 1, at ff, 1.95 V and 125 C
case-glitch:
	signoff extract signoff/central.toml tspc_hs__nand2_nlatch_1
	$(call run-case,nand2_rising_glitch,^slew [0-9.]+n q_min [-+.0-9eE]+ y_min [-+.0-9eE]+,6)

# On and off current of the pull-ups next to nodes that float low, against length
case-leak:
	mkdir -p build
	$(call run-case,pfet_leakage,^length [0-9.]+ on [-+.0-9eE]+ off [-+.0-9eE]+,3)

# Stored 1 of tspc_hs__dff_1 with CLK stopped low, at ff, 1.95 V and 125 C
case-hold:
	signoff extract signoff/central.toml tspc_hs__dff_1
	$(call run-case,dff_y2_hold,^(q_stored|y2_hold_ns|q_hold_ns) = [-+.0-9eE]+,3)

# Study flip-flop with a precharged middle stage against the tspc_hs__dff_1
# schematic, at tt and at ff, 1.95 V and 125 C
case-precharged:
	mkdir -p build
	$(call run-case,precharged_dff,^(tt|ff) (dff_1|precharged) (slew [0-9.]+ )?[a-z0-9_]+ = [-+.0-9eE]+,80)

# Release of RESET_B of tspc_hs__dffr_1 at its recovery time and 10 ps
# inside it, at ss and ff, 125 C
RECOVERY_LIB_ss := lib/ext/tspc_hs_ext__ss_100C_1v60.lib
RECOVERY_LIB_ff := lib/ext/tspc_hs_ext__ff_n40C_1v95.lib
RECOVERY_VDD_ss := 1.60
RECOVERY_VDD_ff := 1.95

case-recovery:
	signoff extract $(EXTRACT_CONFIG) tspc_hs__dffr_1
	rm -f build/dffr_recovery.figures
	for corner in ss ff; do \
	    lib=$$(case $$corner in ss) echo $(RECOVERY_LIB_ss);; ff) echo $(RECOVERY_LIB_ff);; esac); \
	    vdd=$$(case $$corner in ss) echo $(RECOVERY_VDD_ss);; ff) echo $(RECOVERY_VDD_ff);; esac); \
	    recovery=$$(tclsh scripts/figures.tcl -first $$lib tspc_hs__dffr_1 RESET_B recovery_rising rise_constraint) || exit 1; \
	    inside=$$(echo "puts [format %.1f [expr {$$recovery - 10}]]" | tclsh); \
	    sed -e 's|$$PDK_ROOT|$(PDK_ROOT)|' -e "s/CORNER/$$corner/g" -e "s/VDD/$$vdd/" \
	        -e "s/RECOVERY/$${recovery}p/g" -e "s/INSIDE/$${inside}p/" \
	        tests/cases/dffr_recovery.sp > build/dffr_recovery_$$corner.sp; \
	    (cd build && ngspice -b dffr_recovery_$$corner.sp > dffr_recovery_$$corner.out 2>&1) || true; \
	    grep -E '^(ss|ff) release [0-9.]+p q_before [-+.0-9eE]+ q_first [-+.0-9eE]+ q_second [-+.0-9eE]+' \
	        build/dffr_recovery_$$corner.out >> build/dffr_recovery.figures || true; \
	done
	cat build/dffr_recovery.figures
	test "$$(wc -l < build/dffr_recovery.figures)" = 4 || { echo "case-recovery: 4 figure lines expected"; exit 1; }

# Retention with CLK stopped at tt, ss and ff, 125 C, three runs at a time.
# The central cells and the others run apart, as in the two sign-off
# configurations.
RETENTION := $(foreach set,central extended,$(foreach corner,tt ss ff,build/margins/retention/$(set)/$(corner)_125/results.txt))

retention:
	signoff extract $(EXTRACT_CONFIG) $(CELLS)
	$(MAKE) -j3 $(RETENTION)
	tclsh benches/retention.tcl -report reports/retention.txt $(RETENTION)

build/margins/retention/%_125/results.txt: FORCE
	mkdir -p $(@D)
	corner=$(lastword $(subst /, ,$*)); \
	tclsh benches/retention.tcl -corner $$corner -temp 125 -dir $(@D) $(RACE_CELLS_$(firstword $(subst /, ,$*))) \
	    >$(@D)/bench.log 2>&1 || { tail -20 $(@D)/bench.log; exit 1; }
	cat $(@D)/bench.log

FORCE:

# Central block
BLOCK          := build/block/central
BLOCK_PREFIX   := sky130_fd_sc_hs__
BLOCK_SUBSET   := $(SUBSET)
BLOCK_PHYSICAL := $(addprefix $(BLOCK_PREFIX),tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8)
BLOCK_RESULTS  := $(BLOCK)/results/sky130hs/central/base
KIT_TECH_LEF   := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef
KIT_KLAYOUT    := $(FLOW_HOME)/platforms/sky130hs/sky130hs.lyt
NUM_CORES      ?= 2

# The flow runs inside build/block/central, so that nothing lands in
# $FLOW_HOME or the source tree. Each run starts from an empty folder.
block-central: views
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	tclsh scripts/block.tcl tech -lef $(KIT_TECH_LEF) -out $(BLOCK)/platform/sky130_fd_sc_hs.tlef
	tclsh scripts/block.tcl klayout -lyt $(KIT_KLAYOUT) -out $(BLOCK)/platform/sky130hs.lyt
	tclsh scripts/block.tcl dont-use -lef $(KIT_LEF) -lib $(KIT_LIB) -prefix $(BLOCK_PREFIX) \
	    -keep "$(BLOCK_SUBSET) $(BLOCK_PHYSICAL)" -out $(BLOCK)/dont_use
	start=$$(date +%s); \
	cd $(BLOCK) && BLOCK_FOLDER=$(CURDIR)/$(BLOCK) BLOCK_PHYSICAL="$(BLOCK_PHYSICAL)" \
	    $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/central/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(NUM_CORES) finish >flow.log 2>&1 || \
	    { tail -30 flow.log; echo "block-central: the flow failed, see $(BLOCK)/flow.log"; exit 1; }; \
	echo "block-central: flow took $$(( $$(date +%s) - start )) s with NUM_CORES=$(NUM_CORES)" | tee time.log
	tclsh scripts/block.tcl check -def $(BLOCK_RESULTS)/6_final.def -prefix $(BLOCK_PREFIX) \
	    -allowed "$(BLOCK_SUBSET) $(BLOCK_PHYSICAL)" -own "$(CENTRAL)" -out $(BLOCK)/cells.txt
	for view in odb gds def v sdc; do \
	    ln -sf results/sky130hs/central/base/6_final.$$view $(BLOCK)/6_final.$$view || exit 1; \
	done

# Block STA at each corner, on the routed block and its OpenRCX parasitics.
# HS_SUBSET_LIB_tt, _ss and _ff name the hs Liberty of each corner.
STA_CORNERS      ?= tt ss ff
CORNER_tt        := tt_025C_1v80
CORNER_ss        := ss_100C_1v60
CORNER_ff        := ff_n40C_1v95
HS_SUBSET_LIB_tt ?= lib/hs_subset__tt_025C_1v80.lib
HS_SUBSET_LIB_ss ?= lib/hs_subset__ss_100C_1v60.lib
HS_SUBSET_LIB_ff ?= lib/hs_subset__ff_n40C_1v95.lib
KIT_RCX          := $(FLOW_HOME)/platforms/sky130hs/rcx_patterns.rules

block-sta:
	@for path in $(BLOCK)/6_final.odb $(BLOCK)/6_final.v $(BLOCK)/time.log $(KIT_RCX) \
	    $(foreach corner,$(STA_CORNERS),lib/tspc_hs__$(CORNER_$(corner)).lib $(HS_SUBSET_LIB_$(corner))); do \
	    test -s $$path || { echo "block-sta: no $$path"; exit 1; }; \
	done
	BLOCK_ODB=$(BLOCK)/6_final.odb BLOCK_RCX=$(KIT_RCX) BLOCK_SPEF=$(BLOCK)/central.spef \
	    openroad -no_init -no_splash -exit scripts/block_parasitics.tcl >$(BLOCK)/parasitics.log 2>&1 || \
	    { tail -20 $(BLOCK)/parasitics.log; exit 1; }
	test -s $(BLOCK)/central.spef || { echo "block-sta: OpenRCX wrote no SPEF"; exit 1; }
	$(foreach corner,$(STA_CORNERS),BLOCK_CORNER=$(corner) BLOCK_LIBERTY="lib/tspc_hs__$(CORNER_$(corner)).lib $(HS_SUBSET_LIB_$(corner))" \
	    BLOCK_NETLIST=$(BLOCK)/6_final.v BLOCK_TOP=central BLOCK_SDC=block/central/central.sdc \
	    BLOCK_SPEF=$(BLOCK)/central.spef sta -no_init -no_splash -exit scripts/block_timing.tcl \
	    >$(BLOCK)/sta_$(corner).txt 2>&1 || { tail -20 $(BLOCK)/sta_$(corner).txt; exit 1; };)
	tclsh scripts/block_sta.tcl \
	    -run "Run: make block-sta STA_CORNERS=\"$(STA_CORNERS)\" $(foreach corner,$(STA_CORNERS),HS_SUBSET_LIB_$(corner)=$(HS_SUBSET_LIB_$(corner)))" \
	    -run "Routed block: $(BLOCK)/6_final.odb, $$(cat $(BLOCK)/time.log)" \
	    $(foreach corner,$(STA_CORNERS),-corner $(corner) -sta $(BLOCK)/sta_$(corner).txt \
	    -liberty lib/tspc_hs__$(CORNER_$(corner)).lib) -out reports/block_sta.txt

clean:
	rm -rf build
