# PYRAC: the converter at typical, and the tests. The sign-off command `signoff` is a tool the
# project needs (it is on the machine's PATH); only its verdict SIGNOFF PASS is signed off.
#   make converter   ramp and 64-sample sine of the whole converter at typical (tt, 1.2 V, 27 C)
#   make test        pytest, then `signoff run signoff/pyrac.toml`, then the pending list
PYTHON_SYS ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
SIGNOFF    ?= signoff

.PHONY: all venv converter test pytest signoff tables budget
all: converter

venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy matplotlib pytest gdstk
	touch $@

include rtl/rtl.mk

converter: venv rtl
	$(SIGNOFF) sim signoff/pyrac.toml ramp --corner tt
	$(SIGNOFF) sim signoff/pyrac.toml power --corner tt

pytest: venv rtl
	$(PY) -m pytest -q tests

signoff: venv rtl
	$(SIGNOFF) run signoff/pyrac.toml; status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

tables: venv
	$(PY) -m pyrac.tables

budget: tables
	$(PY) scripts/error_budget.py
