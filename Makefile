# Ourson-Taps build, tests and sign-off
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
RUN := PATH=$(CURDIR)/$(VENV)/bin:$$PATH OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1
CONFIG := signoff/ourson_taps.toml
CORNER ?= tt
SIMFLAGS ?= -j 1
COSIM := build/cosim/delay_line.so
DIN := build/stream/din.txt

.PHONY: all venv test check signoff stream sim mismatch plots coefficients gmid stimulus clean

all: $(COSIM) $(DIN)

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# DELAY LINE FOR D_COSIM
# vlnggen names its library after the first .v file, and the sources are .sv,
# so the library comes out as .so and is renamed.
$(COSIM): rtl/delay_line.sv rtl/delay_line_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module delay_line_cosim \
		$(CURDIR)/rtl/delay_line_cosim.sv $(CURDIR)/rtl/delay_line.sv > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# STIMULUS
$(DIN): tests/cases/stream_stimulus.txt ourson/stream.py $(VENV)/.done
	$(RUN) $(PY) -m ourson.stream --source $@

# TESTS AND SIGN-OFF
test: all
	$(RUN) $(PY) -m pytest -q

signoff: all
	$(RUN) signoff run $(CONFIG)

check: test signoff

# One bench at one corner while designing, e.g. make sim BENCH=loop CORNER=ss_cold
sim: all
	$(RUN) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIMFLAGS)

stream:
	$(MAKE) sim BENCH=stream CORNER=$(CORNER)

# MISMATCH DRAWS
# Thirty fixed-seed draws of the trim bench at tt, two at a time, written to doc/mismatch.md
# with failures too. Not part of CI: about 140 CPU-minutes. The sim's own status is ignored,
# because the record is written whatever the rows say, and the script fails on a draw that
# ran badly or lies outside -8% to +9% before trim.
MISMATCH_SIM := signoff sim $(CONFIG) trim --corner tt --samples 30 -j 2

mismatch: all
	-$(RUN) $(MISMATCH_SIM) --out build/signoff/mismatch
	$(RUN) $(PY) -m ourson.mismatch build/signoff/mismatch/spec/trim --samples 30 \
		--command "$(MISMATCH_SIM)" --out doc/mismatch.md

# GENERATED DATA
# Each writes a committed file that says it is generated.
coefficients: $(VENV)/.done
	$(RUN) $(PY) -m ourson.coefficients

gmid: $(VENV)/.done
	$(RUN) $(PY) -m ourson.gmid

stimulus: $(VENV)/.done
	$(RUN) $(PY) -m ourson.modulator

clean:
	rm -rf build

# Datasheet plots from a finished stream run, e.g.
# make plots STREAM=build/signoff/ourson_taps/spec/stream/tt RUN_NAME="signoff run of <commit>"
plots: $(VENV)/.done
	$(RUN) $(PY) -m ourson.plots $(if $(STREAM),--stream $(STREAM) --run "$(RUN_NAME)")
