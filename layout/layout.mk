# ---------------------------------------------------------------------------
# layout.mk    GDS and picture of the drawn ccii
# ---------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_RUN := build/layout/run

# Keep the including Makefile's default goal, wherever this file is included
LAYOUT_GOAL := $(.DEFAULT_GOAL)

.PHONY: layout layout-png

layout: build/gds/ccii.gds build/pex/ccii.spice

# Magic runs in a scratch folder under build/ so that nothing it writes lands in the tree
build/gds/ccii.gds: layout/ccii.tcl layout/extblock.py
	mkdir -p build/gds $(LAYOUT_RUN)
	rm -f $@
	cd $(LAYOUT_RUN) && CCII_GDS=ccii_magic.gds magic -dnull -noconsole \
	  -rcfile $(MAGICRC) ../../../layout/ccii.tcl > magic.log 2>&1 \
	  || { tail -n 30 magic.log; exit 1; }
	grep -q '^ccii: ' $(LAYOUT_RUN)/magic.log
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_RUN)/ccii_magic.gds $@

# Magic's extraction through the kit's match, with its fingers joined
build/pex/ccii.spice: build/gds/ccii.gds tools/merge_fingers.py
	mkdir -p build/pex
	rm -f $@ build/extracted/ccii.spice
	signoff extract signoff/ccii.toml ccii
	$(PYTHON_EXE) tools/merge_fingers.py build/extracted/ccii.spice $@

layout-png: build/gds/ccii.gds layout/png.py
	$(PYTHON_EXE) layout/png.py build/gds/ccii.gds doc/ccii_layout.png

.DEFAULT_GOAL := $(LAYOUT_GOAL)
