# habgmc: make targets. The sign-off itself is the installed `signoff` command.
#   make datasheet CODE=8   the filter's response and figures at that trim code, typical corner:
#                           its seven benches side by side (DATASHEET_JOBS=7), then doc/datasheet.md
#   make test               the project's tests, the drawn core and the whole sign-off runs
#   make layout             the drawn core (build/layout/mibd_ota.gds)
#   make sim BENCH=ac CORNER=tt   one bench at one corner while designing
#   make sweep CORNER=tt          THD against amplitude of the ladder model (doc/thd_sweep.md,
#                                 doc/thd_sweep.png; the result appended to doc/notes.md)
#   make results COMMIT=abc1234   README's table of results from the last whole sign-off run,
#                                 made at that commit
#   make blocker-sweep CODE=8 JOBS=4   the blocker bench at a handful of tone amplitudes at tt, the
#                                 tone of 0.1 dB loss (doc/blocker_sweep.md, for the datasheet)

CODE ?= 8
BENCH ?= ac
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/habgmc.toml

.PHONY: deps datasheet test pytest signoff sim sweep results clean layout

# the Python packages that the project imports (numpy, scipy, matplotlib) and its test runner,
# from PyPI where missing
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

# The datasheet's benches side by side, each one `signoff sim` (one ngspice thread) with a run
# folder of its own, build/datasheet/BENCH (a run empties its --out folder first: two runs never
# share one), at most DATASHEET_JOBS at once, each bench's output printed whole when it ends;
# then tools/datasheet.py reads their spec folders.
DATASHEET_BENCHES := ac power noise trim model pd wake
DATASHEET_RUNS := $(addprefix datasheet-,$(DATASHEET_BENCHES))
DATASHEET_JOBS ?= 7
DS := build/datasheet
.PHONY: $(DATASHEET_RUNS)

datasheet: deps layout
	rm -rf $(DS)
	$(MAKE) --no-print-directory --output-sync=target -j $(DATASHEET_JOBS) $(DATASHEET_RUNS) \
	  CODE=$(CODE)
	$(PYTHON) tools/datasheet.py --code $(CODE) --ac $(DS)/ac/spec --power $(DS)/power/spec \
	  --noise $(DS)/noise/spec --trim $(DS)/trim/spec --model $(DS)/model/spec \
	  --pd $(DS)/pd/spec --wake $(DS)/wake/spec --out doc

# one bench of the datasheet at tt and CODE; the trim search runs every code at 27 C, 1.8 V
$(filter-out datasheet-trim,$(DATASHEET_RUNS)): datasheet-%:
	signoff sim $(CONFIG) $* --corner tt --at code=$(CODE) --out $(DS)/$*

datasheet-trim:
	signoff sim $(CONFIG) trim --corner tt --at temp=27 --at vdd=1.8 --out $(DS)/trim

test: pytest layout signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== open items (signoff/pending) =="
	@cat signoff/pending
	signoff run signoff/mibd_ota.toml
	signoff run $(CONFIG)

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the model bench at CORNER, then the long sweep on the model it fitted
sweep: deps layout
	$(PYTHON) tools/thd_sweep.py --corner $(CORNER)

# the blocker bench at tt at each tone amplitude of tools/blocker_sweep.py, each in its own run
# folder (build/blocker-sweep/), at most JOBS (1 to 4) side by side; writes doc/blocker_sweep.md
JOBS ?= 4
.PHONY: blocker-sweep
blocker-sweep: deps layout
	$(PYTHON) tools/blocker_sweep.py --code $(CODE) --jobs $(JOBS)

results:
	@test -n "$(COMMIT)" || { echo "make results: name the commit of the run, COMMIT=..." >&2; exit 1; }
	$(PYTHON) tools/results.py --spec build/signoff/habgmc/spec --commit $(COMMIT)
	$(PYTHON) tools/results.py --config signoff/mibd_ota.toml --spec build/signoff/mibd_ota/spec --commit $(COMMIT)

# the drawn core: Magic runs layout/mibd_ota.tcl headless (the kit's device generators) and writes
# build/layout/mibd_ota.gds, which signoff/mibd_ota.toml judges; a run that stops early leaves no GDS
layout:
	rm -f build/layout/mibd_ota.gds
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/mibd_ota.tcl </dev/null
	test -s build/layout/mibd_ota.gds

clean:
	rm -rf build
