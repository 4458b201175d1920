# PYRAC: the converter at typical, and the tests. The sign-off command `signoff` is a tool the
# project needs (it is on the machine's PATH); only its verdict SIGNOFF PASS is signed off.
#   make converter   ramp and 64-sample sine of the whole converter at typical (tt, 1.2 V, 27 C)
#   make test        pytest, then `signoff run` of every configuration in signoff/, then the pending list
#   make crossings   the short benches once at each crossing corner, outside CI: doc/crossings.md
#   make flow        the encoder through the stock OpenROAD flow, into build/flow
#   make encoder     the flow, then the encoder's SPICE netlist and GDS for the top (build/cells, build/gds)
#   make macro       the whole macro drawn, its LEF and its t and ckb loads, into build/
#   make blackbox    rtl/pyrac.v, the macro's Verilog black box, from its pin list (cells/pyrac.pins)
#   make lib         the macro's Liberty at the kit's typ, slow and fast conditions, into build/lib
#   make lib-signoff the Liberty judged by signoff's kind models (liberty/pyrac_lib.toml), outside CI
#   make integration the macro beside four MCU registers through the stock flow, into build/integration
PYTHON_SYS ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
SIGNOFF    ?= signoff

.PHONY: all venv converter test pytest signoff tables budget crossings layout offset200 layout-png flow encoder datasheet macro blackbox integration lib lib-signoff
all: converter

venv: $(VENV)/.done
$(VENV)/.done:
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy matplotlib pytest gdstk
	touch $@

include rtl/rtl.mk

# the macro's Verilog black box (rtl/pyrac.v, committed) from its pin list; pytest fails when the two differ
blackbox:
	$(PYTHON_SYS) rtl/pyrac_blackbox.py

# the drawn slice: the kit's PCells read by KLayout ($PYTHON_EXE), placed and wired by gdstk; the same
# script writes the array's end dummy (build/layout/pyrac_slice_dummy.gds)
layout: build/gds/pyrac_slice.gds build/gds/pyrac_array.gds build/gds/pyrac_clkbuf.gds build/gds/pyrac_core.gds
build/gds/pyrac_slice.gds: layout/pyrac_slice.py layout/kit_cells.py $(VENV)/.done
	$(PY) layout/pyrac_slice.py
# the drawn array: fifteen slices, Rtop and the two end dummies, tiled by gdstk
build/gds/pyrac_array.gds: layout/pyrac_array.py build/gds/pyrac_slice.gds
	$(PY) layout/pyrac_array.py
# the drawn clock buffer, read and placed as the slice is
build/gds/pyrac_clkbuf.gds: layout/pyrac_clkbuf.py layout/pyrac_slice.py layout/kit_cells.py $(VENV)/.done
	$(PY) layout/pyrac_clkbuf.py
# the drawn core: the array and the clock buffer in its column; prints its ports and its density
build/gds/pyrac_core.gds: layout/pyrac_core.py build/gds/pyrac_array.gds build/gds/pyrac_clkbuf.gds
	$(PY) layout/pyrac_core.py

# small plots of the drawn slice, array and macro (doc/layout_slice.png, doc/layout_array.png,
# doc/layout_macro.png), by KLayout
layout-png: macro
	$(PYTHON_EXE) scripts/layout_png.py

# the encoder through the stock OpenROAD flow on sg13g2_stdcell, into build/flow
flow:
	flow/run.sh

# the smallest MCU-side top (the macro and four registers on the MCU's clock) through the stock flow
# to its final report, into build/integration (flow/integration/), from the macro's views that
# `make macro` and `make lib` build; the integration bench (signoff/pyrac_top.toml) runs the same
integration:
	flow/integration/run.sh

# the encoder as a strip over the core: the flow, then its final netlist as SPICE of the kit's cells
# (build/cells/pyrac_encoder.sp, flow/encoder_spice.py) and its routed GDS (build/gds/pyrac_encoder.gds)
FLOW_RESULTS := build/flow/results/ihp-sg13g2/pyrac_encoder/base
encoder: flow
	$(PYTHON_SYS) flow/encoder_spice.py --netlist $(FLOW_RESULTS)/6_final.v --out build/cells/pyrac_encoder.sp
	mkdir -p build/gds
	cp $(FLOW_RESULTS)/6_final.gds build/gds/pyrac_encoder.gds

# The whole macro drawn into build/ (PYRAC architecture, Macro): the slice, array, clock buffer and
# core (`layout`), the encoder through the flow and its SPICE (`encoder`), then the macro's GDS
# (layout/pyrac.py), its LEF by Magic's abstract writer (layout/pyrac_lef.tcl), read by the stock flow's
# OpenROAD with no warning (layout/pyrac_lef_read.tcl), signoff's extraction of
# the macro and of the cells that drive t and ckb, and the loads that t1..t15 and ckb carry on the
# extraction against the benches' (scripts/macro_loads.py, design review MR4, into
# build/macro_loads.txt for the datasheet), failing if one exceeds.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
macro: venv layout encoder
	$(PY) layout/pyrac.py
	@mkdir -p build/lef
	rm -f build/lef/pyrac.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pyrac_lef.tcl > build/lef/magic.log 2>&1 \
	  || { tail -20 build/lef/magic.log; exit 1; }
	test -s build/lef/pyrac.lef || { tail -20 build/lef/magic.log; echo "macro: Magic wrote no LEF"; exit 1; }
	openroad -no_init -no_splash layout/pyrac_lef_read.tcl > build/lef/openroad.log 2>&1 || { cat build/lef/openroad.log; exit 1; }
	grep -q "build/lef/pyrac.lef, created 1 library cells" build/lef/openroad.log || { cat build/lef/openroad.log; exit 1; }
	! grep -E "WARNING|ERROR" build/lef/openroad.log
	$(SIGNOFF) extract signoff/pyrac_top.toml pyrac pyrac_array pyrac_clkbuf
	$(PY) scripts/macro_loads.py > build/macro_loads.txt; status=$$?; cat build/macro_loads.txt; exit $$status

# The macro's Liberty (PYRAC architecture, Views and integration, Liberty; design review IR3, VR5),
# build/lib/pyrac_typ.lib, pyrac_slow.lib and pyrac_fast.lib, from `make macro`'s outputs: at each
# of the kit's standard-cell conditions, one short run of liberty/clk_ckb.sp on the extracted macro
# (CLK to ckb, the pin capacitances), then the routed encoder's timing models by the flow's STA and
# their sum (liberty/pyrac_lib.py). The three corners run side by side, one ngspice thread each.
# build/lib/pyrac_cells.sp is the macro's schematic in one file, as signoff's kind models needs it.
# build/lib/CORNER.time holds each run's processor time, counted in the whole run's.
LIB_CORNERS := typ slow fast
LIB_CELLS   := cells/pyrac.sp cells/pyrac_core.sp cells/pyrac_array.sp cells/pyrac_slice.sp \
               cells/pyrac_comparator.sp cells/pyrac_holdlatch.sp cells/pyrac_clkbuf.sp \
               build/cells/pyrac_encoder.sp
lib: venv macro
	@mkdir -p build/lib
	{ echo "* The macro's schematic in one file, generated by make lib from:"; echo "* $(LIB_CELLS)"; \
	  sed '/^\.include/d' $(LIB_CELLS); } > build/lib/pyrac_cells.sp
	for c in $(LIB_CORNERS); do \
	  ( /usr/bin/time -o build/lib/$$c.time -f "lib $$c user %U system %S elapsed %e" \
	      $(SIGNOFF) sim liberty/clk_ckb.toml clk_ckb --corner $$c -j 1 --out build/lib/$$c \
	      > build/lib/$$c.log 2>&1; echo $$? > build/lib/$$c.rc ) & \
	done; wait
	for c in $(LIB_CORNERS); do \
	  test "$$(cat build/lib/$$c.rc)" = 0 || { cat build/lib/$$c.log; exit 1; }; \
	  $(PY) liberty/pyrac_lib.py --corner $$c --sim build/lib/$$c/spec/clk_ckb/$$c \
	    --work build/lib/$$c/models --out build/lib/pyrac_$$c.lib || exit 1; \
	done

# The Liberty judged by signoff's kind models, outside CI (its arcs replay the extracted macro for
# more than an hour): liberty/pyrac_lib.toml, which includes the locked signoff/pyrac_lib.limits.toml,
# on the Liberty and the macro that `make lib` and `make macro` left in build/, on six cores (each
# corner's two arcs decks side by side). Its record (commit, start, end, processor time, exit
# status) and log go to build/lib-signoff/ for the datasheet: its verdict, each check's result and
# its cost.
LIB_SIGNOFF := build/lib-signoff
lib-signoff: venv
	for f in build/lib/pyrac_typ.lib build/lib/pyrac_slow.lib build/lib/pyrac_fast.lib build/lib/pyrac_cells.sp \
	  build/gds/pyrac.gds; do test -s $$f || { echo "lib-signoff: $$f is missing (make lib)"; exit 1; }; done
	@mkdir -p $(LIB_SIGNOFF)
	@{ echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')"; \
	  echo "start $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(LIB_SIGNOFF)/run.txt
	status=0; /usr/bin/time -a -o $(LIB_SIGNOFF)/run.txt -f "user %U system %S elapsed %e" \
	  $(SIGNOFF) run liberty/pyrac_lib.toml -j 6 --out $(LIB_SIGNOFF)/signoff > $(LIB_SIGNOFF)/signoff.log 2>&1 \
	  || status=$$?; \
	grep -v '^Command exited with non-zero status' $(LIB_SIGNOFF)/run.txt > $(LIB_SIGNOFF)/run.tmp; \
	mv $(LIB_SIGNOFF)/run.tmp $(LIB_SIGNOFF)/run.txt; \
	echo "end $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(LIB_SIGNOFF)/run.txt; \
	echo "exit $$status" >> $(LIB_SIGNOFF)/run.txt; cat $(LIB_SIGNOFF)/signoff.log; exit $$status

converter: venv rtl layout
	$(SIGNOFF) sim signoff/pyrac.toml ramp --corner tt
	$(SIGNOFF) sim signoff/pyrac.toml power --corner tt

pytest: venv rtl
	$(PY) -m pytest -q tests

# every configuration in signoff/: the drawn slice and array (DRC, LVS, extraction, their rows), then
# the converter's rows; each prints its verdict, and the pending list follows. The macro's
# configuration (signoff/pyrac_top.toml: DRC and LVS of every drawn cell, its LEF, and the sine
# through the extracted macro, one long ngspice job) starts first and runs beside the others, so that
# its one job does not add to the elapsed time (design review MR5).
SIGNOFF_CONFIGS := signoff/pyrac_slice.toml signoff/pyrac_array.toml signoff/pyrac.toml
SIGNOFF_BESIDE  := signoff/pyrac_top.toml
# build/signoff/whole-run.txt records the run for the datasheet: its commit, its start and end, and
# each configuration's processor time (user and system, seconds, GNU time) and elapsed time.
WHOLE_RUN := build/signoff/whole-run.txt
signoff: venv rtl layout macro lib
	@mkdir -p build/signoff
	@{ echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with uncommitted changes')"; \
	  echo "cores $$(nproc)"; echo "start $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(WHOLE_RUN)
	status=0; \
	( /usr/bin/time -o $(WHOLE_RUN).beside -f "config $(SIGNOFF_BESIDE) user %U system %S elapsed %e" \
	    $(SIGNOFF) run $(SIGNOFF_BESIDE) > build/signoff/beside.log 2>&1; echo $$? > build/signoff/beside.rc ) & \
	beside=$$!; \
	for c in $(SIGNOFF_CONFIGS); do \
	  /usr/bin/time -a -o $(WHOLE_RUN) -f "config $$c user %U system %S elapsed %e" $(SIGNOFF) run $$c || status=1; \
	done; \
	wait $$beside; echo "--- $(SIGNOFF) run $(SIGNOFF_BESIDE) (run beside the others)"; cat build/signoff/beside.log; \
	test "$$(cat build/signoff/beside.rc)" = 0 || status=1; \
	grep -v '^Command exited with non-zero status' $(WHOLE_RUN).beside >> $(WHOLE_RUN); \
	echo "end $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(WHOLE_RUN); \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

tables: venv
	$(PY) -m pyrac.tables

budget: tables
	$(PY) scripts/error_budget.py

# The crossing trials (PYRAC architecture, Corners; DR11), run once outside CI: the short benches at
# each crossing corner of scripts/crossings.toml, one simulation at a time on one core, then their
# table, failures included, in doc/crossings.md, naming the run. A run around which a source file
# changed (the tree is shared) is a failure. Exits non-zero if a run gave no figure.
CROSSING_CORNERS := slow ff_lowv ff_wcs ss_bcs
CROSSING_BENCHES := decision kick noise leakage
CROSSING_RUNS    := build/crossings/runs
CROSSING_COMMAND ?= make crossings
crossings: venv
	rm -rf $(CROSSING_RUNS)
	$(PY) scripts/crossings.py start --runs $(CROSSING_RUNS) --command "$(CROSSING_COMMAND)"
	for c in $(CROSSING_CORNERS); do mkdir -p $(CROSSING_RUNS)/$$c; for b in $(CROSSING_BENCHES); do \
	  echo "crossing $$c, bench $$b"; \
	  $(PY) scripts/crossings.py check --runs $(CROSSING_RUNS) --name $$c/$$b; \
	  $(SIGNOFF) sim scripts/crossings.toml $$b --corner $$c -j 1 --out $(CROSSING_RUNS)/$$c/$$b \
	    > $(CROSSING_RUNS)/$$c/$$b.log 2>&1; echo $$? > $(CROSSING_RUNS)/$$c/$$b.rc; \
	  $(PY) scripts/crossings.py check --runs $(CROSSING_RUNS) --name $$c/$$b; \
	done; done
	$(PY) scripts/crossings.py table --runs $(CROSSING_RUNS) --out doc/crossings.md

# doc/datasheet.md and its curves from the whole run in build/signoff (`make signoff`) and the
# 200-instance offset run in build/offset200 (`make offset200`); DATASHEET_OFFSET names that run.
DATASHEET_OFFSET ?= make offset200
datasheet: venv
	$(PY) scripts/datasheet.py --signoff build/signoff --offset200 build/offset200 \
	  --offset200-name "$(DATASHEET_OFFSET)" --out doc/datasheet.md --plots doc

# The offset row's sigma with its spread, outside CI: 200 fixed-seed instances of the slice at tt
# (extracted where drawn), and doc/offset-200.md from them.
offset200: venv layout
	$(SIGNOFF) sim signoff/pyrac.toml offset --corner tt --samples 200 --out build/offset200
	$(PY) scripts/offset_spread.py build/offset200 --out doc/offset-200.md
