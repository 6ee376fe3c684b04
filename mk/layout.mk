# Integrator layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

# Draw the OTA and the integrator into build/layout
layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/kloslope_integrator.tcl < /dev/null

# Draw the picture for the documentation
layout-picture: layout
	$(PYTHON_EXE) doc/integrator_layout.py
