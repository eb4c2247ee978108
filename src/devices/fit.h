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

// Fitted value with its relative residual at every fit point, and its
// relative error at points that the fit did not see
struct Fit {
    double value = 0;
    std::vector<double> residuals;  // predicted / measured - 1
    std::size_t worst = 0;          // index of the largest |residual|
    std::vector<double> checks;     // the same at unseen points
    std::size_t worst_check = 0;
    bool accepted = false;          // every residual and check within the bound

    double worst_residual() const { return residuals.empty() ? 0 : residuals[worst]; }
    double worst_check_error() const { return checks.empty() ? 0 : checks[worst_check]; }
};

// Index of the largest magnitude; the first of equal ones
std::size_t largest_magnitude(const std::vector<double>& values);

// Marks the worst residual and check, and whether both lie within bound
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
