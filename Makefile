MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

CELLS := pixel pixel_array column meadow_top
SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all layout netlists primitives sizing lef test check-layout signoff clean

all: netlists layout primitives sizing lef

netlists: $(SPICE)

layout: $(GDS)

build/spice/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/spice $(HOME)/.xschem
	$(XSCHEM) -o build/spice $<
	@test -s $@
	@! grep -n tcleval $@

build/spice/pixel_array.spice: xschem/pixel.sch xschem/pixel.sym

# The column schematic reads its sizes with tcleval(), so a netlist with a
# tcleval left in it means the sizes were not there.
build/spice/column.spice: build/sizing/sizes.tcl

build/gds/pixel.gds: cells/pixel.tcl
	@mkdir -p build/gds build/mag
	$(MAGIC) cells/pixel.tcl < /dev/null
	@test -s $@

build/gds/pixel_array.gds: cells/pixel_array.tcl build/gds/pixel.gds $(wildcard meadow/*.tcl)
	@mkdir -p build/gds build/mag
	$(MAGIC) cells/pixel_array.tcl < /dev/null
	@test -s $@

build/gds/column.gds: cells/column.tcl build/sizing/sizes.tcl $(wildcard meadow/*.tcl)
	@mkdir -p build/gds build/mag
	$(MAGIC) cells/column.tcl < /dev/null
	@test -s $@

build/mag/column.mag: build/gds/column.gds

build/spice/meadow_top.spice: xschem/pixel.sch xschem/pixel.sym xschem/pixel_array.sch xschem/pixel_array.sym \
	xschem/column.sch xschem/column.sym build/sizing/sizes.tcl

build/gds/meadow_top.gds: cells/meadow_top.tcl build/gds/pixel_array.gds build/gds/column.gds \
	build/sizing/sizes.tcl $(wildcard meadow/*.tcl)
	@mkdir -p build/gds build/mag
	$(MAGIC) cells/meadow_top.tcl < /dev/null
	@test -s $@

lef: build/lef/meadow_top.lef

build/lef/meadow_top.lef: cells/lef.tcl build/gds/meadow_top.gds
	$(MAGIC) cells/lef.tcl < /dev/null
	@test -s $@

primitives: build/primitives.stamp

build/primitives.stamp: cells/primitives.tcl $(wildcard meadow/*.tcl) $(wildcard tests/cases/*.tcl)
	@mkdir -p build/gds build/mag build/spice
	$(MAGIC) cells/primitives.tcl < /dev/null
	@touch $@

sizing: build/sizing/sizes.tcl

# The run fails, and leaves no sizes, when a check misses at a locked corner.
build/sizing/sizes.tcl: $(wildcard sizing/*.tcl) xschem/pixel.sch
	tclsh sizing/size.tcl build/sizing

test: layout netlists
	tclsh tests/all.tcl

# The target fails unless the check's last line is the pass line, so a
# crash or a time-out is never a pass.
check-layout: build/gds/meadow_top.gds check/layout.tcl
	@mkdir -p build/check
	timeout 300 $(MAGIC) check/layout.tcl meadow_top build/mag < /dev/null > build/check/layout.txt 2>&1; \
	status=$$?; cat build/check/layout.txt; \
	test $$status -eq 0 && test "$$(tail -n 1 build/check/layout.txt)" = "layout check: pass"

# Both configurations run even when the first fails, so one run shows everything.
signoff: all
	status=0; \
	signoff run signoff/meadow.toml || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	exit $$status

clean:
	rm -rf build spec
