# ==============================================================================
# Makefile    robias build, benches and sign-off
# ==============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/robias.toml
CORNER  ?= typ

.PHONY: all sar unit signoff test function adaptive bench clean

all: sar

# ---- search logic for d_cosim
sar: build/sar/sar.vvp

build/sar/sar.vvp: rtl/sar.sv scripts/build_sar.sh
	scripts/build_sar.sh

# ---- tests of the project's own measurement code
unit:
	python3 -m pytest -q tests

# ---- whole sign-off, every configuration in signoff/
signoff: sar
	$(SIGNOFF) run $(CONFIG)

test: unit
	@echo "---- signoff/pending"
	@cat signoff/pending
	$(MAKE) signoff

# ---- main job: whole circuit from power-up, live search, stepped drive
function: sar
	$(SIGNOFF) sim $(CONFIG) function --corner typ

# ---- one bench at one corner while designing (make bench NAME=sparam)
bench: sar
	$(SIGNOFF) sim $(CONFIG) $(NAME) --corner $(CORNER)

# ---- adaptive bias on transistors: compression with injection off and on
adaptive: sar
	scripts/adaptive.sh $(CORNER)

clean:
	rm -rf build
