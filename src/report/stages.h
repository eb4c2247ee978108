// ======================================================================
// stages.h  stage step report
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"
#include "stages/step.h"

namespace ileff::report {

std::string stage_report(const Kit& kit, const std::string& set, const std::string& sta_version,
                         const std::vector<stages::CornerStages>& corners);

}  // namespace ileff::report
