# ----------------------------------------------------------------------------
# Makefile    set-up, main job, tests and the CI sample
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
FANOS   := $(VENV)/bin/fanos
SET     := sets/powertrain.txt
CELLS   := $(shell sed -e 's/\#.*//' $(SET))
WORKERS ?=
SAMPLES ?= 200
SEED    ?= 11
JOBS    := $(if $(WORKERS),--workers $(WORKERS),)

.PHONY: install extract demo test sample sample-cold40 sample-sens sample-mc sample-hot125 \
        kit-median commit-samples clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

# Cells that only method 3 runs so far, and the ring's edge-to-pulse stage
RING_CELLS := sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__dlclkp_2 \
              sky130_fd_sc_hd__sdlclkp_4 sky130_fd_sc_hd__xnor2_1

extract: install
	signoff extract signoff/fanos.toml $(CELLS) sky130_fd_sc_hd__dfrtp_1
	signoff extract signoff/ring.toml $(RING_CELLS) --out build/signoff/ring

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

# The whole chain on the default set: sensitivities, then Monte Carlo against
# them, then Liberty with the LVF tables that passed
demo: extract
	$(FANOS) sens --corner hot125 $(JOBS)
	$(FANOS) mc --corner hot125 --samples $(SAMPLES) --seed $(SEED) $(JOBS)
	$(FANOS) lib --corner hot125 -o build/ $(JOBS)

# The unit tests share the cores that this process may use. nproc obeys
# OMP_NUM_THREADS, which CI sets to 1 for ngspice, so it is cleared here.
TEST_WORKERS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

test: extract
	$(VENV)/bin/python -m pytest -q -n $(TEST_WORKERS) --dist loadgroup

# ----------------------------------------------------------------------------
# CI sample: nominal tables at cold40 and hot125, sensitivities and Monte
# Carlo of dlxtn_1 and inv_1 at hot125
# ----------------------------------------------------------------------------

# Every point is simulated once, at the step its cell's step file gives.
# The parts run in this order, and CI times each.
sample: sample-cold40 sample-sens sample-mc sample-hot125

sample-cold40: extract
	$(FANOS) lib --corner cold40 -o build/ $(JOBS)

sample-sens: extract
	$(FANOS) sens --corner hot125 $(JOBS)

sample-mc: extract
	$(FANOS) mc --corner hot125 --samples $(SAMPLES) --seed $(SEED) $(JOBS)

sample-hot125: extract
	$(FANOS) lib --corner hot125 -o build/ $(JOBS)

# ----------------------------------------------------------------------------
# Each cell against the kit: libraries of the kit-median set at the corners
# with kit tables, inv_1 among them although its description leaves it out
# there
# ----------------------------------------------------------------------------

KIT_CORNERS := cold40 hot100
KIT_SET     := sets/kitmedian.txt
KIT_BUILD   := build/kitmedian
KIT_SIGNOFF := build/signoff/kitmedian

# With inv_1 written, signoff fails the library's median at hot100 (status
# 1), as it must, and a pending row can't cover an accuracy miss. These
# libraries are measured and never signed off, so that status goes on to
# the medians, while any other status or a missing table stops.
kit-median: extract
	for corner in $(KIT_CORNERS); do \
	  $(FANOS) lib --corner $$corner --cells $(KIT_SET) --with-left-out --prove \
	    --build $(KIT_BUILD) -o $(KIT_BUILD)/ $(JOBS) || exit 1; \
	done
	signoff run signoff/kitmedian.toml --only reference || test $$? -eq 1
	for corner in $(KIT_CORNERS); do \
	  test -s $(KIT_SIGNOFF)/models/reference.$$corner.csv || exit 1; \
	done
	$(VENV)/bin/python -m fanos.kitmedian $(KIT_SIGNOFF) -o reports/kit_median.txt

# ----------------------------------------------------------------------------
# Committed samples and study data, copied from a finished full run of
# fanos sens --prove, fanos mc and fanos lib --prove. The whole-bracket
# constraint searches of fanos lib --prove are what CI's searches start from.
# ----------------------------------------------------------------------------

# The study's core-seconds give a fresh run its estimate
STUDY := reports/data/sens/hot125

commit-samples:
	rm -f lib/cold40/*.lib lib/hot100/*.lib lib/hot125/*.lib
	mkdir -p lib/cold40 lib/hot100 lib/hot125
	cp build/lib/cold40/*.lib lib/cold40/
	cp build/lib/hot100/*.lib lib/hot100/
	cp build/lib/hot125/*.lib lib/hot125/
	for cell in $(CELLS); do \
	  mkdir -p reports/data/mc/hot125 reports/hot125 $(STUDY)/$$cell; \
	  cp build/sens/hot125/$$cell/core_seconds.json $(STUDY)/$$cell/; \
	  cp build/mc/hot125/$$cell/samples.csv reports/data/mc/hot125/$$cell.csv; \
	  cp build/sens/hot125/$$cell/report.txt reports/hot125/$$cell.sens.txt; \
	  cp build/mc/hot125/$$cell/report.txt reports/hot125/$$cell.mc.txt; \
	done
	for corner in cold40 hot100 hot125; do \
	  for cell in $(CELLS); do \
	    if [ -f build/constraints/$$corner/$$cell.json ]; then \
	      mkdir -p reports/data/constraints/$$corner; \
	      cp build/constraints/$$corner/$$cell.json reports/data/constraints/$$corner/; \
	    fi; \
	    if [ -f build/char/$$corner/$$cell/steps.txt ]; then \
	      mkdir -p reports/$$corner; \
	      cp build/char/$$corner/$$cell/steps.txt reports/$$corner/$$cell.table_steps.txt; \
	    fi; \
	  done; \
	done

clean:
	rm -rf build
