#!/usr/bin/env bash
# ======================================================================
# run.sh  Yosys mapping of the comparator onto each written Liberty
# ======================================================================
# Each Liberty given must map with no Yosys warning and no unmapped cell.
# Three inputs that must fail are run too: a missing file, a garbled file
# and a library with an inverter alone.
set -u
cd "$(dirname "$0")/../.."

design=tests/cases/yosys/comparator.v
failures=0

map() {
    LIBERTY="$1" DESIGN="$design" TOP=comparator yosys -q -e '.*' -c tcl/yosys_map.tcl > "$2" 2>&1
}

if [ "$#" -eq 0 ]; then
    echo "yosys: no Liberty given"
    exit 1
fi

mkdir -p build/yosys
for liberty in "$@"; do
    log="build/yosys/$(basename "$liberty" .lib).out"
    if map "$liberty" "$log"; then
        echo "yosys: mapped comparator onto $liberty"
    else
        echo "yosys: FAILED on $liberty (see $log)"
        failures=$((failures + 1))
    fi
done

# Inputs that must fail
for liberty in build/yosys/no_such.lib tests/cases/yosys/garbled.lib tests/cases/yosys/inverter_only.lib; do
    log="build/yosys/$(basename "$liberty" .lib).out"
    if map "$liberty" "$log"; then
        echo "yosys: $liberty mapped, but it must fail"
        failures=$((failures + 1))
    else
        echo "yosys: $liberty failed, as it must"
    fi
done

[ "$failures" -eq 0 ]
