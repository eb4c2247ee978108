// ======================================================================
// stage_file.h  stages.txt of one corner
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "stages/step.h"

namespace ileff::stages {

// Text of stages.txt for the kit's process: receiver, then a case line and an
// sta line a case, with a left line after a case whose stage delay is left
// out of the judged figure for a measured miss, and a skip line a case past
// max_capacitance. Values in
// seconds and farads. Throws when a name holds a blank or a figure is not
// finite.
std::string stages_text(const std::string& process, const std::vector<std::string>& comments,
                        const CornerStages& stages);

}  // namespace ileff::stages
