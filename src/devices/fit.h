// ======================================================================
// fit.h  device field fits on relative error
// ======================================================================
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace ileff::devices {

// Worst fit residual accepted, as a fraction; the proof holds fields to 5%
constexpr double fit_bound = 0.05;

// Fitted value with its relative residual at every point
struct Fit {
    double value = 0;
    std::vector<double> residuals;  // predicted / measured - 1
    std::size_t worst = 0;          // index of the largest |residual|
    bool accepted = false;          // worst residual within the bound

    double worst_residual() const { return residuals.empty() ? 0 : residuals[worst]; }
};

// Index of the largest magnitude; the first of equal ones
std::size_t largest_magnitude(const std::vector<double>& values);

// Marks the worst residual and whether it lies within bound
void judge(Fit& fit, double bound = fit_bound);

// R = rho / W by least squares on relative error; widths in m, resistances in ohm.
// At least one point, every value positive and finite.
Fit fit_per_width(const std::vector<double>& widths, const std::vector<double>& resistances);

// One point of a stack: R(n) / R(1) at one width
struct StackPoint {
    int devices = 0;     // n, 2 or more
    double width = 0;    // m
    double ratio = 0;    // R(n) / R(1)
};

// R(n) / R(1) = 1 + (n - 1) s by least squares on the relative error of R(n).
// At least three points.
Fit fit_stack_ratio(const std::vector<StackPoint>& points);

// Effective resistance from the two drive currents (A) of I_EFF at supply vdd (V)
double effective_resistance(double vdd, double current_half_gate, double current_half_drain);

}  // namespace ileff::devices
