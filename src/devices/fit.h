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

// measured = value x scale by least squares on relative error: capacitance
// over width, or one value of a field measured at every width (scale 1)
Fit fit_proportional(const std::vector<double>& scales, const std::vector<double>& measured);

// Off current model max(OffCurrent x W, MinOffCurrent)
struct OffCurrentFit {
    double per_width = 0;  // A/m
    double minimum = 0;    // A
    Fit fit;               // residuals of the model against the measured currents

    double at(double width) const;
};

// Two-point fit in log space: the narrowest k widths take the minimum, the rest
// scale with width, for the k of the least squared log error. With k = 0 the
// minimum is set where it takes no effect over the widths (per_width times the
// narrowest). Widths need not be sorted.
OffCurrentFit fit_off_current(const std::vector<double>& widths, const std::vector<double>& currents);

// Slope of least squares of y on x; at least two distinct x
double slope(const std::vector<double>& x, const std::vector<double>& y);

// Subthreshold swing (V/dec) from |VGS| and |I_S|: inverse slope of log10 I_S
double subthreshold_swing(const std::vector<double>& gate_voltages, const std::vector<double>& currents);

// DIBL (V/V): swing x log10(I_OFF at VDD / I_OFF at VDD/2) / (VDD/2)
double dibl(double swing, double vdd, double current_full, double current_half);

// Temperature swing (K/dec): inverse slope of log10 I_OFF against temperature
double temperature_swing(const std::vector<double>& kelvins, const std::vector<double>& currents);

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
