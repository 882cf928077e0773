PDK_ROOT ?= /opt/pdk
CELLS := vfc_bias vfc_gm vfc_relax vfc_comp vfc_latch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# KLayout's Python, for the layout picture
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout layout-png sim check signoff test crossings mismatch plots flow clean

all: netlist

netlist: $(NETLISTS) build/netlist/vfc_bias.spice build/netlist/vfc_relax.spice

# xschem: one run per cell; undo_type memory keeps parallel runs from failing
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(dir $@) $<
	@grep -q '^\*\*\.ends' $@ || { echo "xschem: $@ is cut off"; rm -f $@; exit 1; }

# plain subcircuits of the schematic netlists, for configurations that include them as netlists
build/netlist/%.spice: build/xschem/%.spice
	@mkdir -p $(dir $@)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# Magic: the drawn core, written with its device cells to build/layout/
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vfc_gm.tcl </dev/null
	@test -s build/layout/vfc_gm.gds || { echo "magic: layout/vfc_gm.tcl wrote no layout"; exit 1; }

layout-png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/vfc_gm.gds doc/vfc_gm_layout.png

# every converter bench simulates the extracted core, so the layout comes first
sim: netlist layout
	signoff sim signoff/vfc.toml vfc --corner tt

check:
	python3 -m unittest discover -s tests -v

# SIGNOFF OPEN exits 0; only SIGNOFF PASS is a sign-off
signoff: netlist layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: check signoff

# outside CI: the crossings of the ranges, once before the corners count as closed
crossings: netlist layout
	signoff run crossings/crossings.toml

# outside CI: longer mismatch runs, recorded in doc/design_review.rst
mismatch: netlist layout
	@mkdir -p build/mismatch
	signoff sim signoff/vfc.toml startup --corner ss_cold --samples 100 | tee build/mismatch/startup.txt
	signoff sim signoff/vfc.toml gm_offset --corner tt --samples 100 | tee build/mismatch/gm_offset.txt
	signoff sim signoff/vfc.toml gm_dc --corner tt --samples 30 | tee build/mismatch/gm_dc.txt
	signoff sim signoff/vfc.toml offset_budget --corner tt --samples 30 | tee build/mismatch/offset_budget.txt
	signoff sim signoff/vfc.toml gm_offset_slow --corner tt --samples 100 | tee build/mismatch/gm_offset_slow.txt
	signoff sim signoff/vfc.toml gm_dc_slow --corner tt --samples 30 | tee build/mismatch/gm_dc_slow.txt

# outside CI: datasheet plots in doc/, with matplotlib installed for this python3 first
plots: netlist layout
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --user matplotlib || apt-get install -y python3-matplotlib
	python3 scripts/plots.py

flow:
	sh flow/run.sh

clean:
	rm -rf build
