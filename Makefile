# beiholdstage: the main jobs.
#   make sim     the hold-mode HD3 bench at the typical corner, with its FFT figures
#   make test    what CI runs: the FFT's tests, then the whole sign-off run
#   make tables  regenerate the sizing tables and the design scripts' outputs
CONFIG := signoff/beiholdstage.toml
PYTHON ?= python3

.PHONY: sim test pytest signoff tables

sim:
	signoff sim $(CONFIG) hd3 --corner typ

pytest:
	$(PYTHON) -m pytest -q tests

# the sign-off tool's exit status is the verdict (1 on SIGNOFF FAIL, 2 on
# ERROR); the open list is printed after it either way
signoff:
	signoff run $(CONFIG); status=$$?; \
	echo; echo "== signoff/pending: not met or not built yet =="; \
	cat signoff/pending; exit $$status

test: pytest signoff

tables:
	$(PYTHON) design/ft_table.py
	$(PYTHON) design/gmid_table.py
	$(PYTHON) design/inbuf_perturbation.py
	$(PYTHON) design/hold_cap.py
