# ============================================================================
# Makefile                    builds, tests and signs off flash4
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/flash4.toml
DRAWN   := signoff/comparator.toml

.PHONY: all generated encoder layout test signoff check bench conversion corners crossings pin-ends \
        bad-input datasheet model-linearity model-spectrum overdrive clean

BENCH   ?= ramp64
CORNER  ?= tt

all: generated encoder layout

# ----------------------------------------------------------------------------
# Generated sources, rebuilt and compared with the committed copies
# ----------------------------------------------------------------------------
generated:
	$(PYTHON) benches/make_decision.py
	$(PYTHON) tests/cases/make_ramp_cases.py
	$(PYTHON) tb/make_vectors.py
	git diff --exit-code -- benches/decision.sp tests/cases

# ----------------------------------------------------------------------------
# Encoder image for d_cosim
# ----------------------------------------------------------------------------
encoder: build/encoder/encoder_cosim.vvp

build/encoder/encoder_cosim.vvp: rtl/encoder_cosim.sv rtl/encoder.sv
	mkdir -p build/encoder
	iverilog -g2012 -s encoder_cosim -o $@ rtl/encoder_cosim.sv rtl/encoder.sv

# ----------------------------------------------------------------------------
# Comparator and array layout (GDS is built, never committed)
# ----------------------------------------------------------------------------
layout: build/layout/comparator.gds
	$(PYTHON) layout/rules.py build/layout/comparator.gds build/layout/comparator_array.gds

build/layout/comparator.gds: layout/comparator.py
	$(PYTHON) layout/comparator.py --out build/layout

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

# The drawn comparator's configuration runs first, so that the last line is the
# quantizer's verdict; a failing configuration stops the target.
signoff: all
	$(SIGNOFF) run $(DRAWN)
	$(SIGNOFF) run $(CONFIG)

check: test signoff

# ----------------------------------------------------------------------------
# One bench at one corner, at the nominal point
# ----------------------------------------------------------------------------
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

conversion:
	$(MAKE) bench BENCH=ramp64 CORNER=tt

# ----------------------------------------------------------------------------
# Thresholds and ENOB with 24 mismatch samples at every corner, outside CI
# ----------------------------------------------------------------------------
corners: all
	$(SIGNOFF) sim $(CONFIG) thresholds model --corner tt,ss,ff --samples 24 \
	    --out build/signoff/corners

# ----------------------------------------------------------------------------
# Long ramp and spectrum of the model at the nominal points, outside CI
# ----------------------------------------------------------------------------
MODEL_RUNS    ?= build/signoff/model-records
MODEL_SAMPLES ?= build/signoff/model-samples
MODEL_FITS    := $(foreach corner,tt ss ff,$(MODEL_RUNS)/spec/model/$(corner)) \
                 $(foreach sample,$(shell seq 1 24),$(MODEL_SAMPLES)/spec/model/ss_sample_$(sample))

$(MODEL_RUNS)/spec/model/ss/parameters.json:
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff --samples 0 -j 2 --out $(MODEL_RUNS)

$(MODEL_SAMPLES)/spec/model/ss_sample_24/parameters.json:
	$(SIGNOFF) sim $(CONFIG) model --corner ss --samples 24 -j 2 --out $(MODEL_SAMPLES)

model-linearity: $(MODEL_RUNS)/spec/model/ss/parameters.json \
                 $(MODEL_SAMPLES)/spec/model/ss_sample_24/parameters.json
	$(PYTHON) benches/model_records.py linearity $(MODEL_FITS) > doc/model_linearity.txt

model-spectrum: $(MODEL_RUNS)/spec/model/ss/parameters.json \
                $(MODEL_SAMPLES)/spec/model/ss_sample_24/parameters.json
	$(PYTHON) benches/model_records.py spectrum $(MODEL_FITS) > doc/model_spectrum.txt

# ----------------------------------------------------------------------------
# Shortest block benches at the crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
crossings: all
	SIGNOFF=$(SIGNOFF) bash benches/crossings.sh

# ----------------------------------------------------------------------------
# Thresholds at the ends of the pin impedance ranges, outside CI
# ----------------------------------------------------------------------------
pin-ends: all
	SIGNOFF=$(SIGNOFF) bash benches/pin_ends.sh

# ----------------------------------------------------------------------------
# Over-range sine and input common-mode ends at tt, outside CI
# ----------------------------------------------------------------------------
bad-input: all
	SIGNOFF=$(SIGNOFF) bash benches/bad_input.sh

# ----------------------------------------------------------------------------
# Decision time against overdrive at ss, outside CI
# ----------------------------------------------------------------------------
overdrive: all
	SIGNOFF=$(SIGNOFF) bash benches/overdrive.sh

# ----------------------------------------------------------------------------
# Datasheet tables and plots from a whole sign-off run and the records
# ----------------------------------------------------------------------------
RUN ?= build/signoff/flash4

datasheet: layout
	$(PYTHON) doc/datasheet.py --run $(RUN)

clean:
	rm -rf build
