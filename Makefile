# ======================================================================
# Makefile  build, main job and tests of ileff
# ======================================================================

JOBS    ?= $(shell nproc)
BUILD   := build/cmake
ILEFF   := $(BUILD)/ileff
KITS    := sky130 sg13g2

# Yosys's ABC hangs with a long TMPDIR
export TMPDIR := /tmp

.PHONY: all ileff devices models sample update-models unit yosys signoff test clean

all: ileff

ileff:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev
	cmake --build $(BUILD) -j $(JOBS)

# ----------------------------------------------------------------------
# Device step: technology files of both kits, committed under models/
# ----------------------------------------------------------------------

devices: ileff
	for kit in $(KITS); do \
	    $(ILEFF) devices --kit $$kit --out build/devices/$$kit --jobs $(JOBS) || exit 1; \
	done

# ----------------------------------------------------------------------
# Main job: the device step and every cell of kits/ at every corner
# ----------------------------------------------------------------------

models: devices
	for kit in $(KITS); do \
	    $(ILEFF) characterise --kit $$kit --set full --out build/models/full/$$kit --jobs $(JOBS) || exit 1; \
	done

# ----------------------------------------------------------------------
# CI sample, committed under models/ by update-models
# ----------------------------------------------------------------------

sample: ileff
	for kit in $(KITS); do \
	    $(ILEFF) characterise --kit $$kit --set ci --out build/models/ci/$$kit --jobs $(JOBS) || exit 1; \
	done

update-models:
	for kit in $(KITS); do \
	    for folder in build/models/ci/$$kit/*/; do \
	        corner=$$(basename $$folder); mkdir -p models/$$kit/$$corner; \
	        cp $$folder/*.lib $$folder/report.txt models/$$kit/$$corner/; \
	    done; \
	    for folder in build/devices/$$kit/*/; do \
	        corner=$$(basename $$folder); mkdir -p models/$$kit/$$corner; \
	        cp $$folder/*.model $$folder/devices_report.txt models/$$kit/$$corner/; \
	    done; \
	done

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

unit: ileff
	$(BUILD)/ileff_tests

yosys:
	tests/yosys/run.sh build/models/ci/*/*/*.lib

signoff:
	status=0; \
	for kit in $(KITS); do \
	    signoff run signoff/$$kit.toml || status=1; \
	done; \
	exit $$status

test: unit devices sample yosys signoff

clean:
	rm -rf build
