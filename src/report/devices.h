// ======================================================================
// devices.h  fit report of the device step
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "devices/step.h"
#include "kit/kit.h"

namespace ileff::report {

// Text histogram of relative residuals in percent, bins of 1% from -5% to
// +5% with an under- and overflow row each
std::string residual_histogram(const std::vector<double>& residuals);

std::string device_fits(const Kit& kit, const devices::DeviceResult& result);

}  // namespace ileff::report
