CONFIG := signoff/beiholdstage.toml
CORE := signoff/tha_core.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: sim test pytest signoff tables layout layout-png crossed datasheet model-sweep

# main job: hold-mode hd3 at typ with its fft figures
sim: layout
	signoff sim $(CONFIG) hd3 --corner typ

# what ci runs
test: layout pytest signoff

layout:
	@$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check gdstk
	$(PYTHON) layout/tha_core.py build/gds/tha_core.gds

# doc/layout.png, drawn through klayout's python module from the gds of make layout
layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/gds/tha_core.gds doc/layout.png

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core's checks, then every row; the worse exit status wins
# (1 on SIGNOFF FAIL, 2 on ERROR), and the open list prints either way
signoff:
	status=0; \
	signoff run $(CORE) || status=$$?; \
	signoff run $(CONFIG) || { s=$$?; [ $$s -gt $$status ] && status=$$s; }; \
	echo; echo "== signoff/pending: not met or not built yet =="; \
	cat signoff/pending; exit $$status

tables:
	$(PYTHON) design/ft_table.py
	$(PYTHON) design/gmid_table.py
	$(PYTHON) design/inbuf_perturbation.py
	$(PYTHON) design/hold_cap.py

# design check outside ci: each block's shortest benches at corners the
# specification's ranges allow beyond its five
crossed:
	signoff sim design/crossed_corners.toml vce track_bw core_hd3 droop --samples 0 --schematic

# the model alone over frequency and amplitude at typ, with its parameters from
# the model bench's run, and the transistor points beside it; outside ci
model-sweep: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) model --corner typ --samples 0 -j 1 --out build/model
	$(PYTHON) model/sweep.py build/model
	$(PYTHON) model/points.py build/model

# the datasheet's curves in doc/datasheet and its table, one simulation at a
# time; ONLY=bw,step leaves out the hd3 plots, which read the model's sweep,
# and SIGNOFF_RUN=CLONE copies the values of a clean clone's make test
datasheet: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet.py $(if $(ONLY),--only $(ONLY)) $(if $(SIGNOFF_RUN),--signoff-run $(SIGNOFF_RUN))
