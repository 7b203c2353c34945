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

.PHONY: install extract demo test sample lib-samples clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/.installed

extract: install
	signoff extract signoff/fanos.toml $(CELLS)

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

demo: extract
	$(FANOS) lib --corner hot125 -o build/ $(JOBS)

test: extract
	$(VENV)/bin/python -m pytest -q

# ----------------------------------------------------------------------------
# CI sample: nominal tables at cold40 and hot125, sensitivities and Monte
# Carlo of dlxtn_1 and inv_1 at hot125
# ----------------------------------------------------------------------------

sample: extract
	$(FANOS) lib --corner cold40 -o build/ $(JOBS)
	$(FANOS) sens --corner hot125 $(JOBS)
	$(FANOS) mc --corner hot125 --samples $(SAMPLES) --seed $(SEED) $(JOBS)
	$(FANOS) lib --corner hot125 -o build/ $(JOBS)

# Committed samples are copies of a finished sample run
lib-samples:
	mkdir -p lib/cold40 lib/hot125
	cp build/lib/cold40/*.lib lib/cold40/
	cp build/lib/hot125/*.lib lib/hot125/

clean:
	rm -rf build
