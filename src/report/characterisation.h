// ======================================================================
// characterisation.h  characterisation report text
// ======================================================================
#pragma once

#include <string>

#include "cells/characterise.h"
#include "kit/kit.h"

namespace ileff::report {

std::string characterisation(const Kit& kit, const Corner& corner, const cells::Characterisation& result);

}  // namespace ileff::report
