// ======================================================================
// techfile.h  technology file in the Bulk45LVT layout
// ======================================================================
#pragma once

#include <string>

#include "devices/step.h"
#include "kit/kit.h"

namespace ileff::devices {

// File name of a corner: sky130A_tt_025C_1v80.model
std::string technology_file_name(const Kit& kit, const Corner& corner);

// Name, Vdd and Temperature of the corner and every accepted field, in SI
// units; a field whose fit was refused is left out and named in a comment
std::string technology_file(const Kit& kit, const DeviceResult& result);

}  // namespace ileff::devices
