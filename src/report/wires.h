// ======================================================================
// wires.h  wire step report
// ======================================================================
#pragma once

#include <string>

#include "kit/kit.h"
#include "wires/step.h"

namespace ileff::report {

std::string wire_report(const Kit& kit, const wires::StepResult& result);

}  // namespace ileff::report
