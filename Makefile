#------------------------------------------------------------------------------
# Makefile
# Build, characterisation and sign-off of tspc_hs
#------------------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS    := $(sort $(notdir $(wildcard cells/*)))
CONFIGS  := signoff/central.toml

.PHONY: all draw redraw views lef test signoff case-race case-share case-glitch case-hold clean

all: views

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

test: views
	tclsh tests/all.tcl
	$(MAKE) signoff

signoff:
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# Second-review case 1 at ff, 1.95 V and 125 C; needs the netlists of a signoff run
case-race:
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' tests/cases/race_after_hold.sp > build/race_after_hold.sp
	cd build && ngspice -b race_after_hold.sp 2>&1 | grep '^slew'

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
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' tests/cases/nand2_charge_share.sp > build/nand2_charge_share.sp
	cd build && ngspice -b nand2_charge_share.sp 2>&1 | grep -E '^(droop_x|x_after)'

# Rising-edge dip of Q and y with A = B = 1, at ff, 1.95 V and 125 C
case-glitch:
	signoff extract signoff/central.toml tspc_hs__nand2_nlatch_1
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' tests/cases/nand2_rising_glitch.sp > build/nand2_rising_glitch.sp
	cd build && ngspice -b nand2_rising_glitch.sp 2>&1 | grep '^slew'

# Stored 1 of tspc_hs__dff_1 with CLK stopped low, at ff, 1.95 V and 125 C
case-hold:
	signoff extract signoff/central.toml tspc_hs__dff_1
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' tests/cases/dff_y2_hold.sp > build/dff_y2_hold.sp
	cd build && ngspice -b dff_y2_hold.sp 2>&1 | grep -E '^(q_stored|y2_hold_ns|q_hold_ns) ='

clean:
	rm -rf build
