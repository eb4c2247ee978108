// ======================================================================
// off.h  off-state sweeps: leakage, swing, DIBL, temperature
// ======================================================================
#pragma once

#include <array>
#include <string>
#include <vector>

#include "devices/sweep.h"
#include "kit/kit.h"
#include "spice/logcheck.h"
#include "spice/run.h"

namespace ileff::devices {

constexpr int gate_points = 11;  // |VGS| from 0 to VDD/10
constexpr double off_gmin = 1e-15;
constexpr double off_gmin_low = 1e-16;
constexpr double gmin_agreement = 0.01;

// Offsets from the corner temperature (K): the fit takes +-10 and +-20, the
// midpoint check the pair at +-5
constexpr std::array<double, 6> temperature_offsets{-20, -10, -5, 5, 10, 20};

// Source currents of one width, magnitudes in A
struct OffPoint {
    double width = 0;                               // m
    std::array<double, gate_points> gate{};         // |VDS| = VDD, |VGS| = k VDD / 100
    double half_drain = 0;                          // |VDS| = VDD/2, VGS = 0
    double low_gmin = 0;                            // as gate[0] at the tenfold lower gmin
    std::array<double, temperature_offsets.size()> temperatures{};  // as gate[0]

    double off() const { return gate[0]; }
};

// Deck of one kit, corner and device type over the given widths (m)
spice::Run off_run(const Kit& kit, const Corner& corner, Polarity polarity, const std::vector<double>& widths,
                   const std::string& deck_template, const std::string& run_name);

// Points of a passed run, in width order. A current that moves by more than
// 1% at the tenfold lower gmin throws.
std::vector<OffPoint> read_off(const spice::LogResult& log, const std::vector<double>& widths);

// Gate voltages of the swing sweep, magnitudes in V
std::vector<double> swing_voltages(double vdd);

}  // namespace ileff::devices
