# ============================================================================
# Makefile          Todiv simulation, tests and sign-off
# ============================================================================
SIGNOFF ?= signoff
PYTHON  ?= python3
MAGIC   ?= magic
KLAYOUT ?= klayout
VERILATOR ?= verilator
CONFIG  := signoff/todiv.toml
BLOCKS  := $(filter-out $(CONFIG),$(wildcard signoff/todiv_*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test pytest signoff sweep coverage crossed noise figures dual-figures curves lock layout extract layout-png model model-corners codes clean

# ----------------------------------------------------------------------------
# Everyday targets
# ----------------------------------------------------------------------------
sim: extract
	$(SIGNOFF) sim $(CONFIG) typical --corner tt

test: pytest signoff

pytest: model
	$(PYTHON) -m pytest -q

# Every configuration runs even when another one fails. The drawn blocks'
# own configurations are short, so they run beside the whole IP's, each
# into a log of its own that is printed after it.
SIGNOFF_LOGS := build/signoff-logs

signoff: extract model
	rm -rf $(SIGNOFF_LOGS)
	mkdir -p $(SIGNOFF_LOGS)
	status=0; \
	for config in $(BLOCKS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait; \
	for config in $(BLOCKS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  test "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 || \
	    { echo "signoff: $$config did not end with exit 0" >&2; status=1; }; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# Every layout/todiv_BLOCK.tcl draws one block. Magic runs in a fresh folder
# for each, because it loads a stale .mag of a cell's name in place of the
# cell that the script draws.
DRAWN := $(basename $(notdir $(wildcard layout/todiv_*.tcl)))

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set" >&2; exit 1; }
	@test -n "$(DRAWN)" || { echo "layout: no layout/todiv_*.tcl" >&2; exit 1; }
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -rf build/layout/magic-$$cell build/layout/$$cell.gds; \
	  mkdir -p build/layout/magic-$$cell; \
	  ( cd build/layout/magic-$$cell && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	      ../../../layout/$$cell.tcl </dev/null ) || exit 1; \
	  test -s build/layout/magic-$$cell/$$cell.gds || \
	    { echo "layout: $$cell.tcl wrote no $$cell.gds" >&2; exit 1; }; \
	  mv build/layout/magic-$$cell/$$cell.gds build/layout/$$cell.gds; \
	done

# The whole-IP configuration simulates these netlists of the drawn blocks.
extract: layout
	mkdir -p build/extract
	for cell in $(DRAWN); do \
	  rm -f build/extract/$$cell.*; \
	  ( cd build/extract && CELL=$$cell $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	      ../../layout/extract.tcl </dev/null ) || exit 1; \
	  test -s build/extract/$$cell.spice || \
	    { echo "extract: Magic wrote no netlist of $$cell" >&2; exit 1; }; \
	done

layout-png: layout
	for cell in $(DRAWN); do \
	  $(KLAYOUT) -zz -r layout/picture.py \
	    -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
MODEL_SOURCES := model/todiv_latch_rn.sv model/todiv_model.sv model/todiv_model_tb.sv
MODEL_MAIN    := model/todiv_model_main.cpp

model: build/model/todiv_model

build/model/todiv_model: $(MODEL_SOURCES) $(MODEL_MAIN)
	rm -rf build/model/obj
	mkdir -p build/model
	$(VERILATOR) --cc --exe --build -j 2 -Wall -O3 \
	  --top-module todiv_model_tb -Mdir build/model/obj -o todiv_model \
	  $(MODEL_SOURCES) $(abspath $(MODEL_MAIN))
	cp build/model/obj/todiv_model $@

# The model bench at every locked corner, outside CI. A corner that fails is
# tabulated as failed and the target still ends non-zero.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model-corners: extract model
	rm -rf build/model-corners
	mkdir -p build/model-corners
	status=0; \
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 \
	    > build/model-corners/$$corner.log 2>&1 || status=1; \
	  cp build/signoff/todiv.sim.model/spec/model/$$corner/model_windows.json \
	    build/model-corners/$$corner.json 2>/dev/null || true; \
	done; \
	$(PYTHON) doc/model_table.py build/model-corners --run "$$(git rev-parse --short HEAD)" \
	  --out doc/model_windows.rst || status=1; \
	exit $$status

# Every band code at every locked corner, outside CI, and doc/code_table.rst
# from the records. A corner whose run fails is tabulated as failed and the
# target still ends non-zero. signoff empties the bench's run folder at the
# next corner, so each corner's notes are kept beside its record.
CODES_RUN := build/signoff/todiv.sim.codes/spec/codes

codes: extract
	rm -rf build/codes
	mkdir -p build/codes
	status=0; \
	for corner in $(CORNERS); do \
	  if $(SIGNOFF) sim $(CONFIG) codes --corner $$corner --samples 0 \
	      > build/codes/$$corner.log 2>&1; then \
	    cp $(CODES_RUN)/$$corner/codes.json build/codes/$$corner.json || status=1; \
	  else \
	    status=1; \
	  fi; \
	  cp $(CODES_RUN)/$$corner/command.log build/codes/$$corner.notes 2>/dev/null; \
	done; \
	$(PYTHON) doc/code_table.py build/codes --run "$$(git rev-parse --short HEAD)" \
	  --out doc/code_table.rst || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Design sweeps, recorded in doc/design_notes.rst
# ----------------------------------------------------------------------------
# Quiet free-running sweep of all eight codes at the corners that set b
sweep: extract
	$(SIGNOFF) sim $(CONFIG) quiet --corner ss_hot --samples 0
	$(SIGNOFF) sim $(CONFIG) quiet --corner ff_cold --samples 0

# The same sweep between the corners: ss and ff over supply and temperature
coverage: extract
	for corner in ss_hot ff_cold; do \
	  for vdd in 1.62 1.8 1.98; do \
	    for temp in -40 27 85; do \
	      $(SIGNOFF) sim $(CONFIG) quiet --corner $$corner --samples 0 \
	        --at vdd=$$vdd --at temp=$$temp || exit 1; \
	    done; \
	  done; \
	done

# Every block's shortest bench at the crossed corners
crossed: extract
	$(SIGNOFF) run benches/crossed.toml

# Latch .noise run that sizes the injected noise currents
noise:
	for corner in tt ss_hot ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) noise --corner $$corner --samples 0 || exit 1; \
	done

# Datasheet figures at tt: gate tuning against the bank, input admittance,
# power by block and the jitter estimate
figures: extract
	for bench in gatetuned inputcap blockpower jitter; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# Divide-by-4/5 mode at tt: the dual bench and the quadrature bench with the
# stage on over the 30 mismatch samples, the stage's load on the I pair with
# den high and low, and the counter's delay window at every corner
dual-figures: extract
	$(SIGNOFF) sim $(CONFIG) dual --corner tt --samples 30
	$(SIGNOFF) sim $(CONFIG) quaddual --corner tt --samples 30
	$(SIGNOFF) sim $(CONFIG) dualcap --corner tt --samples 0 --at den=1
	$(SIGNOFF) sim $(CONFIG) dualcap --corner tt --samples 0 --at den=0
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) mctiming --corner $$corner --samples 0 || exit 1; \
	done

# Datasheet curves (doc/curves/*.png), generated from named runs: the
# records of make model-corners, a whole signoff run and the gatetuned bench.
# matplotlib lives in a venv of its own, because CI does not need it.
RUN       ?= build/signoff/todiv
GATETUNED ?= build/signoff/todiv.sim.gatetuned/spec/gatetuned/tt/command.log

curves:
	@test -n "$(MODEL_LABEL)" -a -n "$(RUN_LABEL)" -a -n "$(GATETUNED_LABEL)" || \
	  { echo "curves: name the runs with MODEL_LABEL, RUN_LABEL and GATETUNED_LABEL" >&2; exit 1; }
	$(PYTHON) -m venv build/curve-venv
	build/curve-venv/bin/python -m pip install --quiet numpy matplotlib
	build/curve-venv/bin/python doc/curves.py --model build/model-corners \
	  --model-label "$(MODEL_LABEL)" --run $(RUN) --run-label "$(RUN_LABEL)" \
	  --gatetuned $(GATETUNED) --gatetuned-label "$(GATETUNED_LABEL)" --out doc/curves

# Refresh the copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
