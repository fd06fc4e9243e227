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
GDS := build/gds/unit_array.gds
EXTRACTED := build/extracted/unit_array_merged.spice

.PHONY: all venv test check signoff stream sim logic flow mismatch model model-long plots coefficients gmid stimulus gds placement crossings dip clean

all: $(COSIM) $(DIN) $(GDS) $(EXTRACTED)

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

# UNIT ARRAY LAYOUT
$(GDS): layout/unit_array.py layout/placement.txt data/coefficients.txt $(VENV)/.done
	$(RUN) $(PY) layout/unit_array.py --out $@

gds: $(GDS)

# The whole circuit simulates the array's own extraction with each group's
# parallel units merged into one device, which takes a trim run from about
# 700 s of CPU on the flat extraction to about 250 s.
$(EXTRACTED): $(GDS) layout/merge_units.py spice/unit_array.spice signoff/unit_array.toml
	$(RUN) signoff extract signoff/unit_array.toml unit_array
	$(RUN) $(PY) layout/merge_units.py build/extracted/unit_array.spice --out $@

# TESTS AND SIGN-OFF
test: all
	$(RUN) $(PY) -m pytest -q

# The array's own run takes -j 1, which keeps KLayout's DRC on one thread.
signoff: all
	$(RUN) signoff run $(CONFIG)
	$(RUN) signoff run signoff/unit_array.toml -j 1

check: test signoff

# One bench at one corner while designing, e.g. make sim BENCH=loop CORNER=ss_cold
sim: all
	$(RUN) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIMFLAGS)

stream:
	$(MAKE) sim BENCH=stream CORNER=$(CORNER)

# DELAY LINE
# Neither needs the analog build. The flow runs OpenROAD-flow-scripts from
# $FLOW_HOME in the bench's own folder (about 2 minutes on one core).
logic:
	$(RUN) signoff sim $(CONFIG) logic --corner tt $(SIMFLAGS) --out build/signoff/logic

flow:
	$(RUN) signoff sim $(CONFIG) flow --corner tt $(SIMFLAGS) --out build/signoff/flow

# CORNER CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI. Results are recorded by hand in doc/crossings.md. A missed row at a
# crossing ends the first sim with an error, and the array's run must still follow.
CROSSINGS := ss_cold_1v89,ff_hot_1v71,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
JOBS ?= 2
crossings: all
	-$(RUN) signoff sim crossings/ourson_taps.toml loop startup restart noise toggle rails stream \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/ourson_taps
	$(RUN) signoff sim crossings/unit_array.toml array --corner $(CROSSINGS) -j $(JOBS) \
		--out build/crossings/unit_array

# SUPPLY DIP
# The output after a supply dip from the corner's supply to 0.9 V and back, at the
# three sign-off corners, outside CI. Results are recorded by hand in the datasheet.
dip: all
	$(RUN) signoff sim benches/dip.toml dip --corner tt,ss_cold,ff_hot --samples 0 \
		-j $(JOBS) --out build/dip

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

# MODEL
# make model runs the model bench at one corner. make model-long runs the bench at tt with
# thirty fixed-seed draws, two at a time, then plays a record of at least 2^20 clocks from the
# nominal run's block records and writes it with every draw's stopband to doc/model.md, failures
# too. Not part of CI: about 20 CPU-minutes. The sim's own status is ignored, because the record
# is written whatever the rows say.
MODEL_LONG_SIM := signoff sim $(CONFIG) model --corner tt --samples 30 -j 2

model:
	$(MAKE) sim BENCH=model CORNER=$(CORNER)

model-long: all
	-$(RUN) $(MODEL_LONG_SIM) --out build/signoff/model_long
	$(RUN) $(PY) benches/model.py record build/signoff/model_long/spec/model --samples 30 \
		--command "$(MODEL_LONG_SIM)" --out doc/model.md

# GENERATED DATA
# Each writes a committed file that says it is generated.
coefficients: $(VENV)/.done
	$(RUN) $(PY) -m ourson.coefficients

gmid: $(VENV)/.done
	$(RUN) $(PY) -m ourson.gmid

stimulus: $(VENV)/.done
	$(RUN) $(PY) -m ourson.modulator

# The search stops after a fixed count of nodes and takes about six minutes.
placement: $(VENV)/.done
	$(RUN) $(PY) layout/placement.py

clean:
	rm -rf build

# Datasheet plots from the folders of a finished sign-off run, e.g.
# make plots RUN_NAME="signoff run of <commit>"
# Each plot names the run in its title. The array's picture is drawn from the GDS.
SPEC := build/signoff/ourson_taps/spec
plots: $(VENV)/.done $(GDS)
	$(RUN) $(PY) -m ourson.plots --run "$(RUN_NAME)" --stream $(SPEC)/stream/tt --startup $(SPEC)/startup/tt \
		--noise $(SPEC)/noise/tt --model $(SPEC)/model/tt --draws $(wildcard $(SPEC)/model/*_sample_*)
	cd layout && $(RUN) ../$(PY) render.py --gds ../$(GDS) --out ../doc/unit_array.png
