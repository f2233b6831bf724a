# Drawn core: Magic batch run of layout/dco_core.tcl with the kit's magicrc

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: core-layout core-netlist core-png

# Always redrawn, because it takes seconds and a copied tree may not keep file times.
core-layout:
	@mkdir -p build/core
	@rm -f build/core/dco_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dco_core.tcl < /dev/null > build/core/magic.log 2>&1
	@test -s build/core/dco_core.gds || { tail -20 build/core/magic.log; echo "core-layout: no GDS written" >&2; exit 1; }
	@grep "^dco_core:" build/core/magic.log

# Magic's extraction through signoff, with the fingers merged back for simulation
core-netlist: core-layout
	signoff extract layout/dco_core.toml dco_core > build/core/extract.log 2>&1 || { tail -20 build/core/extract.log; exit 1; }
	python3 layout/merge_fingers.py build/extracted/dco_core.spice build/core/dco_core.extracted.spice

core-png: core-layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/core/dco_core.gds -rd png=doc/dco_core_layout.png
