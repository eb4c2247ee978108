// ======================================================================
// cap.h  gate and drain charge of inverter-sized devices
// ======================================================================
#pragma once

#include <string>
#include <vector>

#include "devices/span.h"
#include "kit/kit.h"
#include "spice/logcheck.h"
#include "spice/netlist.h"
#include "spice/run.h"

namespace ileff::devices {

// Inverter whose widths are scaled from the kit's inv_1
struct Inverter {
    std::string cell;
    double nmos_width = 0, pmos_width = 0;  // m, one finger each
};

// NMOS and PMOS widths of the kit's inv_1
Inverter read_inverter(const Kit& kit, const spice::Netlist& netlist);

// Scale factors that keep both devices inside their own spans: from the
// larger of the two smallest ratios to the smaller of the two largest
std::vector<double> scale_factors(const Inverter& inverter, const WidthSpan& nmos, const WidthSpan& pmos,
                                  int count = 6);

// Charges of one scale factor (C), magnitudes
struct CapPoint {
    double scale = 0;
    double gate = 0;   // into the inverter input over its full swing
    double drain = 0;  // into the joined drains of the off pair over the same swing
};

// Input ramp and transient of the charge deck (s)
constexpr double ramp_start = 100e-12;
constexpr double ramp_time = 1e-9;
constexpr double charge_stop = 2.1e-9;
constexpr double charge_step = 1e-12;

spice::Run cap_run(const Kit& kit, const Corner& corner, const Inverter& inverter, const std::vector<double>& scales,
                   const std::string& deck_template, const std::string& run_name);

std::vector<CapPoint> read_cap(const spice::LogResult& log, const std::vector<double>& scales);

}  // namespace ileff::devices
