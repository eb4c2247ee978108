// ======================================================================
// sta.h  OpenSTA timing of the stage cases
// ======================================================================
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "stages/step.h"
#include "wires/spef.h"
#include "wires/tree.h"

namespace ileff::stages {

// One driver, net and receiver a case: ports d<index>_<pin>, instances
// d<index> and r<index>, net s<index>
wires::SpefDesign sta_design(const CornerStages& stages, const std::vector<wires::Tree>& trees,
                             const std::vector<std::string>& receiver_outputs, const std::string& version);

// cases.tcl, which tcl/stages.tcl sources: Liberty, design name and one list a case
std::string sta_cases(const CornerStages& stages, const wires::SpefDesign& design);

// Fills every case's OpenSTA figures from the log of tcl/stages.tcl. Throws
// naming the line on a warning, an error, a line of no known form, a missing
// path or arc, or an edge other than the case's.
void read_sta_log(const std::string& text, CornerStages& stages, const std::string& origin);

// Version line of the sta on PATH (3.1.0), from a run in folder
std::string sta_version(const Kit& kit, const std::filesystem::path& folder);

// Writes the design, SPEF and cases into folder (emptied first), runs
// sta -no_init -exit on script there and reads its log
void time_in_sta(CornerStages& stages, const std::vector<wires::Tree>& trees,
                 const std::vector<std::string>& receiver_outputs, const std::string& version, const Kit& kit,
                 const std::filesystem::path& script, const std::filesystem::path& folder);

}  // namespace ileff::stages
