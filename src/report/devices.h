// ======================================================================
// devices.h  fit report of the device step
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "devices/step.h"
#include "kit/kit.h"

namespace ileff::report {

// Text histograms of the fit residuals and the midpoint errors side by side,
// in percent: bins of 2.5% from -5% to +5% and a row past each end
std::string error_histograms(const std::vector<double>& residuals, const std::vector<double>& checks);

std::string device_fits(const Kit& kit, const devices::DeviceResult& result);

}  // namespace ileff::report
