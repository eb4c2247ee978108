// ======================================================================
// fit.cpp  device field fits on relative error
// ======================================================================
#include "devices/fit.h"

#include <cmath>

#include <fmt/format.h>

#include "kit/error.h"

namespace ileff::devices {

std::size_t largest_magnitude(const std::vector<double>& values) {
    std::size_t worst = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (std::abs(values[i]) > std::abs(values[worst])) worst = i;
    return worst;
}

void judge(Fit& fit, double bound) {
    fit.worst = largest_magnitude(fit.residuals);
    fit.worst_check = largest_magnitude(fit.checks);
    fit.accepted = !fit.residuals.empty() && std::abs(fit.worst_residual()) <= bound &&
                   std::abs(fit.worst_check_error()) <= bound;
}

namespace {

void check_positive(const std::vector<double>& values, const char* what) {
    for (double value : values)
        if (!(value > 0) || !std::isfinite(value)) throw Error(fmt::format("fit: {} {} is not a positive number", what, value));
}

}  // namespace

Fit fit_per_width(const std::vector<double>& widths, const std::vector<double>& resistances) {
    // Points
    if (widths.size() != resistances.size()) throw Error("fit: widths and resistances differ in count");
    if (widths.empty()) throw Error("fit: no widths");
    check_positive(widths, "width");
    check_positive(resistances, "resistance");

    // Least squares of rho / (R W) - 1
    double sum_inverse = 0, sum_inverse_squared = 0;
    for (std::size_t i = 0; i < widths.size(); ++i) {
        double inverse = 1 / (resistances[i] * widths[i]);
        sum_inverse += inverse;
        sum_inverse_squared += inverse * inverse;
    }
    Fit fit;
    fit.value = sum_inverse / sum_inverse_squared;

    // Residuals
    for (std::size_t i = 0; i < widths.size(); ++i) fit.residuals.push_back(fit.value / (resistances[i] * widths[i]) - 1);
    judge(fit);
    return fit;
}

Fit fit_stack_ratio(const std::vector<StackPoint>& points) {
    if (points.size() < 3) throw Error(fmt::format("fit: {} stack points, at least three are needed", points.size()));
    for (const auto& point : points) {
        if (point.devices < 2) throw Error(fmt::format("fit: stack of {} devices; stacks start at two", point.devices));
        if (!(point.ratio > 0) || !std::isfinite(point.ratio))
            throw Error(fmt::format("fit: stack ratio {} is not a positive number", point.ratio));
    }

    // Least squares of (1 + (n - 1) s) / q - 1 over s
    double numerator = 0, denominator = 0;
    for (const auto& point : points) {
        double extra = (point.devices - 1) / point.ratio;
        numerator += extra * (1 - 1 / point.ratio);
        denominator += extra * extra;
    }
    Fit fit;
    fit.value = numerator / denominator;

    // Residuals
    for (const auto& point : points)
        fit.residuals.push_back((1 + (point.devices - 1) * fit.value) / point.ratio - 1);
    judge(fit);
    return fit;
}

double effective_resistance(double vdd, double current_half_gate, double current_half_drain) {
    double current = (current_half_gate + current_half_drain) / 2;
    if (!(current > 0) || !std::isfinite(current))
        throw Error(fmt::format("effective resistance: I_EFF {} A is not a positive number", current));
    return vdd / current / (2 * std::log(2.0));
}

}  // namespace ileff::devices
