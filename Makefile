# ==============================================================================
# Makefile    robias build, benches and sign-off
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/robias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= typ
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all sar layout layout-png unit signoff test function adaptive bench sar-tb sar-reset sar-flow \
        plots dac-records model model-records clean

all: sar

# ---- search logic for d_cosim
sar: build/sar/sar.vvp

build/sar/sar.vvp: rtl/sar.sv scripts/build_sar.sh
	scripts/build_sar.sh

# ---- drawn blocks: output_stage and bias_driver, GDS in build/layout
layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/draw.py

# ---- one picture of each drawn block, committed in doc/
layout-png: layout
	$(KLAYOUT) -r layout/picture.py

# ---- tests of the project's own measurement code
unit:
	python3 -m pytest -q tests

# ---- whole sign-off, every configuration in signoff/
signoff: sar layout
	@failed=""; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

test: unit
	@echo "---- signoff/pending"
	@cat signoff/pending
	$(MAKE) signoff

# ---- main job: whole circuit from power-up, live search, stepped drive
function: sar layout
	$(SIGNOFF) sim $(CONFIG) function --corner typ

# ---- one bench at one corner while designing (make bench NAME=sparam)
bench: sar layout
	$(SIGNOFF) sim $(CONFIG) $(NAME) --corner $(CORNER)

# ---- adaptive bias on transistors: compression with injection off and on
adaptive: sar layout
	scripts/adaptive.sh $(CORNER)

# ---- search logic: Icarus bench, reset test and OpenROAD flow
sar-tb:
	$(SIGNOFF) sim $(CONFIG) sar_tb --corner typ

sar-reset:
	$(SIGNOFF) sim $(CONFIG) sar_reset --corner typ

sar-flow:
	$(SIGNOFF) sim $(CONFIG) sar_flow --corner typ

# ---- stage current at every DAC code, doc/dac_CORNER.csv (make -j2 dac-records)
DAC_CORNERS   ?= typ slow_hot slow_cold fast_cold
# Corners listed here run on the schematic instead of the extracted core.
DAC_SCHEMATIC ?=

dac-records: $(DAC_CORNERS:%=dac-record-%)

dac-record-%: layout
	scripts/dac_records.py $* $(if $(filter $*,$(DAC_SCHEMATIC)),--schematic)

# ---- plots of the committed records in doc/ (make plots PLOTS="dac_code")
PLOTS ?=

plots:
	python3 -m pip install -q matplotlib
	scripts/plots.py $(PLOTS)

# ---- model bench at one corner; its fitted parameters go to model/params
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/signoff/model_$(CORNER)
	cp build/signoff/model_$(CORNER)/spec/model/$(CORNER)/$(CORNER).svh model/params/$(CORNER).svh

# ---- model records from the committed parameters, into doc/
model-records:
	python3 model/records.py

clean:
	rm -rf build
