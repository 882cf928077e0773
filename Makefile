CELLS := vfc_bias vfc_gm vfc_relax vfc_comp vfc_latch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist sim test clean

all: netlist

netlist: $(NETLISTS)

# xschem: one run per cell; undo_type memory keeps parallel runs from failing
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(dir $@) $<
	@grep -q '^\*\*\.ends' $@ || { echo "xschem: $@ is cut off"; rm -f $@; exit 1; }

sim: netlist
	signoff sim signoff/vfc.toml vfc --corner tt

test: netlist
	python3 -m unittest discover -s tests -v

clean:
	rm -rf build
