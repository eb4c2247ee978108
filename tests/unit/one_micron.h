// ======================================================================
// one_micron.h  device step at 1 um, shared by the second decks
// ======================================================================
#pragma once

#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "devices/step.h"
#include "devices/techfile.h"
#include "kit/kit.h"
#include "support.h"

namespace ileff::test {

// Step at W = 1 um and the inverter at inv_1's widths, at the kit's first
// corner, with its technology file
struct StepAtOneMicron {
    Kit kit;
    devices::DeviceResult result;
    std::string text;
    std::string progress;
};

// One run a kit for the whole test program, because the sky130A model
// load makes each run cost about half a minute
inline const StepAtOneMicron& step_at_one_micron(const std::string& kit_name) {
    static std::map<std::string, StepAtOneMicron> runs;
    auto found = runs.find(kit_name);
    if (found != runs.end()) return found->second;

    std::filesystem::path source_dir = ILEFF_SOURCE_DIR;
    StepAtOneMicron run;
    run.kit = load_kit(source_dir / "kits", kit_name);
    devices::Options options;
    options.decks = source_dir / "decks";
    options.runs = scratch(kit_name + "-one-micron");
    options.jobs = 2;
    options.widths = std::vector<double>{1e-6};
    std::ostringstream progress;
    options.progress = &progress;
    run.result = devices::characterise_devices(run.kit, {&run.kit.corners.front()}, {}, options).front();
    run.progress = progress.str();
    run.text = devices::technology_file(run.kit, run.result);
    return runs.emplace(kit_name, std::move(run)).first->second;
}

}  // namespace ileff::test
