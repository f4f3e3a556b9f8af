# ---------------------------------------------------------------------------
# layout.mk  the drawn bitcell array, for signoff/array.toml
# ---------------------------------------------------------------------------
#
# Included from the top Makefile, or run alone from the project's root:
#   make -f layout/layout.mk layout
# Magic reads only the kit's own start-up file, so an empty HOME is fine.

MAGIC        ?= magic
PDK_ROOT     ?= /opt/pdk
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD := build/layout
ARRAY_GDS    := $(LAYOUT_BUILD)/bitcell_array.gds

.PHONY: layout layout-picture

layout: $(ARRAY_GDS)

# Drawn again on every call (it takes a second), so that a copy never keeps a stale GDS.
# Magic writes the flat GDS last, and the .mag cells, into build/layout; its log stays there.
$(ARRAY_GDS): layout/bitcell_array.tcl FORCE
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/bitcell_array.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
		|| { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "Magic wrote no $@; see $(LAYOUT_BUILD)/magic.log"; exit 1; }

FORCE:

# Outside CI: the picture in doc/, with the Python that has the klayout module.
layout-picture: $(ARRAY_GDS)
	$(PYTHON_EXE) layout/plot_array.py $(ARRAY_GDS) doc/array_layout.png
