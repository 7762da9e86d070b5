# beiholdstage: the main jobs.
#   make sim     the hold-mode HD3 bench at the typical corner, with its FFT figures
#   make test    what CI runs: the FFT's tests, then the whole sign-off run
#   make tables  regenerate the sizing tables and the design scripts' outputs
#   make layout  the drawn core, build/gds/tha_core.gds (sim and test make it first)
CONFIG := signoff/beiholdstage.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: sim test pytest signoff tables layout layout-png

sim: layout
	signoff sim $(CONFIG) hd3 --corner typ

layout:
	@$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
	$(PYTHON) layout/tha_core.py build/gds/tha_core.gds

# doc/layout.png is drawn by layout/layout_png.py through KLayout's Python
# module (pya.LayoutView), from the GDS that make layout writes
layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/gds/tha_core.gds doc/layout.png

pytest:
	$(PYTHON) -m pytest -q tests

# the sign-off tool's exit status is the verdict (1 on SIGNOFF FAIL, 2 on
# ERROR); the open list is printed after it either way
signoff:
	signoff run $(CONFIG); status=$$?; \
	echo; echo "== signoff/pending: not met or not built yet =="; \
	cat signoff/pending; exit $$status

test: layout pytest signoff

tables:
	$(PYTHON) design/ft_table.py
	$(PYTHON) design/gmid_table.py
	$(PYTHON) design/inbuf_perturbation.py
	$(PYTHON) design/hold_cap.py
