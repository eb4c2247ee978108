# ======================================================================
# Makefile  build, main job and tests of ileff
# ======================================================================

JOBS    ?= $(shell nproc)
BUILD   ?= build/cmake
TARGETS ?= all
ILEFF   := $(BUILD)/ileff
KITS    := sky130 sg13g2

# Builds go through ccache where it is installed. Paths below the project's
# root are hashed relative to it, so the fault builds of a copy made
# elsewhere recompile only the files that their patch changes.
CCACHE := $(shell command -v ccache 2> /dev/null)
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_DIR ?= $(CURDIR)/build/ccache
LAUNCHER := $(if $(CCACHE),-DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE))

# Yosys's ABC hangs with a long TMPDIR
export TMPDIR := /tmp

.PHONY: all ileff devices wires stages models sample update-models unit yosys signoff test clean

all: ileff

ileff:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release $(LAUNCHER) -Wno-dev
	cmake --build $(BUILD) -j $(JOBS) --target $(TARGETS)

# ----------------------------------------------------------------------
# Device step: technology files of both kits, committed under models/
# ----------------------------------------------------------------------

devices: ileff
	for kit in $(KITS); do \
	    $(ILEFF) devices --kit $$kit --out build/devices/$$kit --jobs $(JOBS) || exit 1; \
	done

# ----------------------------------------------------------------------
# Wire step: Magic layouts, RC trees, pi models and SPEF of both kits
# ----------------------------------------------------------------------

wires: ileff
	for kit in $(KITS); do \
	    $(ILEFF) wires --kit $$kit --out build/wires/$$kit --jobs $(JOBS) || exit 1; \
	done

# ----------------------------------------------------------------------
# Stage step: the CI sample's stage drivers into the wires, beside OpenSTA
# ----------------------------------------------------------------------

stages: ileff
	for kit in $(KITS); do \
	    $(ILEFF) stages --kit $$kit --set ci --models build/models/ci --out build/stages/ci/$$kit || exit 1; \
	done

# ----------------------------------------------------------------------
# Main job: the device step and every cell of kits/ at every corner, then
# every written cell's stages
# ----------------------------------------------------------------------

models: devices wires
	for kit in $(KITS); do \
	    $(ILEFF) characterise --kit $$kit --set full --out build/models/full/$$kit --jobs $(JOBS) || exit 1; \
	    $(ILEFF) stages --kit $$kit --set full --models build/models/full --out build/stages/full/$$kit || exit 1; \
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
	    cp build/wires/$$kit/wires_report.txt build/stages/ci/$$kit/stages_report.txt models/$$kit/; \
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

test: unit devices sample wires stages yosys signoff

clean:
	rm -rf build
