// ======================================================================
// fit.cpp  device field fits on relative error
// ======================================================================
#include "devices/fit.h"

#include <algorithm>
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
        if (!(value > 0) || !std::isfinite(value))
            throw Error(fmt::format("fit: {} {} is not a positive number", what, value));
}

}  // namespace

Fit fit_per_width(const std::vector<double>& widths, const std::vector<double>& resistances) {
    // Points
    if (widths.size() != resistances.size()) throw Error("fit: widths and resistances differ in count");
    if (widths.empty()) throw Error("fit: no widths");
    check_positive(widths, "width");
    check_positive(resistances, "resistance");

    // rho scales 1 / W
    std::vector<double> inverse;
    for (double width : widths) inverse.push_back(1 / width);
    return fit_proportional(inverse, resistances);
}

Fit fit_proportional(const std::vector<double>& scales, const std::vector<double>& measured) {
    if (scales.size() != measured.size()) throw Error("fit: scales and measured values differ in count");
    if (scales.empty()) throw Error("fit: no points");
    check_positive(scales, "scale");
    check_positive(measured, "measured value");

    // Least squares of value x s / m - 1
    double sum = 0, sum_squared = 0;
    for (std::size_t i = 0; i < scales.size(); ++i) {
        double ratio = scales[i] / measured[i];
        sum += ratio;
        sum_squared += ratio * ratio;
    }
    Fit fit;
    fit.value = sum / sum_squared;
    for (std::size_t i = 0; i < scales.size(); ++i) fit.residuals.push_back(fit.value * scales[i] / measured[i] - 1);
    judge(fit);
    return fit;
}

double OffCurrentFit::at(double width) const { return std::max(per_width * width, minimum); }

OffCurrentFit fit_off_current(const std::vector<double>& widths, const std::vector<double>& currents) {
    if (widths.size() != currents.size()) throw Error("fit: widths and currents differ in count");
    if (widths.empty()) throw Error("fit: no off currents");
    check_positive(widths, "width");
    check_positive(currents, "off current");

    // Widths in ascending order
    std::vector<std::size_t> order(widths.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return widths[a] < widths[b]; });

    // Every split: geometric means on both sides, judged by the model itself
    OffCurrentFit best;
    double best_error = -1;
    for (std::size_t split = 0; split <= order.size(); ++split) {
        double log_minimum = 0, log_per_width = 0;
        for (std::size_t k = 0; k < order.size(); ++k) {
            std::size_t i = order[k];
            if (k < split)
                log_minimum += std::log(currents[i]) / split;
            else
                log_per_width += std::log(currents[i] / widths[i]) / (order.size() - split);
        }
        OffCurrentFit candidate;
        if (split == order.size()) {
            candidate.minimum = std::exp(log_minimum);
            candidate.per_width = candidate.minimum / widths[order.back()];
        } else {
            candidate.per_width = std::exp(log_per_width);
            candidate.minimum = split ? std::exp(log_minimum) : candidate.per_width * widths[order.front()];
        }
        double error = 0;
        for (std::size_t i = 0; i < widths.size(); ++i) {
            double logarithm = std::log(candidate.at(widths[i]) / currents[i]);
            error += logarithm * logarithm;
        }
        if (best_error < 0 || error < best_error) {
            best_error = error;
            best = candidate;
        }
    }

    // Residuals in the given order
    for (std::size_t i = 0; i < widths.size(); ++i) best.fit.residuals.push_back(best.at(widths[i]) / currents[i] - 1);
    best.fit.value = best.per_width;
    judge(best.fit);
    return best;
}

double slope(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size() || x.size() < 2) throw Error("slope: at least two points are needed");
    double mean_x = 0, mean_y = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        if (!std::isfinite(x[i]) || !std::isfinite(y[i])) throw Error("slope: a point is not a number");
        mean_x += x[i] / x.size();
        mean_y += y[i] / y.size();
    }
    double covariance = 0, variance = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        covariance += (x[i] - mean_x) * (y[i] - mean_y);
        variance += (x[i] - mean_x) * (x[i] - mean_x);
    }
    if (!(variance > 0)) throw Error("slope: every x is the same");
    return covariance / variance;
}

namespace {

std::vector<double> decades(const std::vector<double>& currents, const char* what) {
    std::vector<double> out;
    for (double current : currents) {
        if (!(current > 0) || !std::isfinite(current))
            throw Error(fmt::format("{}: current {} A is not a positive number", what, current));
        out.push_back(std::log10(current));
    }
    return out;
}

double inverse(double value, const char* what) {
    if (!(value > 0) || !std::isfinite(value))
        throw Error(fmt::format("{}: log10 of the current does not rise (slope {})", what, value));
    return 1 / value;
}

}  // namespace

double subthreshold_swing(const std::vector<double>& gate_voltages, const std::vector<double>& currents) {
    return inverse(slope(gate_voltages, decades(currents, "subthreshold swing")), "subthreshold swing");
}

double dibl(double swing, double vdd, double current_full, double current_half) {
    auto logs = decades({current_full, current_half}, "DIBL");
    return swing * (logs[0] - logs[1]) / (vdd / 2);
}

double temperature_swing(const std::vector<double>& kelvins, const std::vector<double>& currents) {
    return inverse(slope(kelvins, decades(currents, "temperature swing")), "temperature swing");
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
