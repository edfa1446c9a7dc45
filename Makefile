#------------------------------------------------------------------------------
# Makefile
# Build, characterisation and sign-off of tspc_hs
#------------------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS    := $(sort $(notdir $(wildcard cells/*)))
CONFIGS  := signoff/central.toml

.PHONY: all draw redraw views lef test signoff case-race clean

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

clean:
	rm -rf build
