PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/bogbean.toml
COLUMN_CONFIG := signoff/column.toml
MISMATCH_CONFIG := sweeps/macro_mismatch.toml
MISMATCH_RUN := build/signoff/macro_mismatch
MISMATCH_RECORD := doc/records/macro_mismatch.txt
MISMATCH_JOBS ?= 2
# a second, fixed draw of two dies a corner beside the configuration's own samples
MISMATCH_DRAW_SEED := 7
MISMATCH_DRAW_RUN := build/signoff/macro_mismatch_seed7
MISMATCH_DRAW_RECORD := doc/records/macro_mismatch_seed7.txt
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all pattern test pytest signoff mismatch layout layout_png plots netlists clean

all: pattern

pattern: layout
	signoff sim $(CONFIG) macro_pattern --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails
signoff: layout
	status=0; signoff run $(COLUMN_CONFIG) || status=1; signoff run $(CONFIG) || status=1; exit $$status

# the mismatch sweep of the whole macro, too long for CI, on the configuration's samples and
# on a second draw; each record is written whatever the verdict, and the target then exits
# with the first failing status of signoff
mismatch: layout
	status=0; signoff run $(MISMATCH_CONFIG) --out $(MISMATCH_RUN) -j $(MISMATCH_JOBS) || status=$$?; \
	$(PYTHON) scripts/record_sweep.py $(MISMATCH_RUN) --target mismatch --out $(MISMATCH_RECORD) || exit 1; \
	draw=0; signoff sim $(MISMATCH_CONFIG) macro_mismatch --samples 2 --seed $(MISMATCH_DRAW_SEED) \
	  -j $(MISMATCH_JOBS) --out $(MISMATCH_DRAW_RUN) || draw=$$?; \
	$(PYTHON) scripts/record_sweep.py $(MISMATCH_DRAW_RUN) --target mismatch --out $(MISMATCH_DRAW_RECORD) || exit 1; \
	if [ $$status -eq 0 ]; then status=$$draw; fi; exit $$status

layout: build/gds/column.gds

build/gds/column.gds: layout/column.tcl
	$(MAGIC) layout/column.tcl

# the datasheet's picture of the drawn column
layout_png: layout
	$(KLAYOUT_PYTHON) scripts/layout_png.py

# the datasheet's plots from build/signoff/bogbean, or from the run folder RUN names, captioned LABEL
plots:
	$(PYTHON) scripts/plots.py $(if $(RUN),--run $(RUN)) $(if $(LABEL),--label "$(LABEL)") $(PLOTS)

netlists:
	$(PYTHON) scripts/netlists.py

clean:
	rm -rf build
