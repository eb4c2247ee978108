// ======================================================================
// model.cpp  table driver, effective capacitance and wire delay
// ======================================================================
#include "stages/model.h"

#include <cmath>
#include <vector>

#include <fmt/format.h>

#include "kit/error.h"

namespace ileff::stages {

namespace {

// b2 below this fraction of b1^2 is taken as a single pole, and a negative
// discriminant above minus this fraction of b1^2 as a double pole
constexpr double pole_floor = 1e-9;

// Poles closer than this fraction are taken as one double pole, because the
// two-pole form divides by their difference
constexpr double pole_merge = 1e-6;

// Crossing search counts
constexpr int widen_limit = 200;
constexpr int bisection_limit = 200;

struct Poles {
    int count = 2;         // 1, or 2 with p2 equal to p1 for a double pole
    double p1 = 0, p2 = 0;  // 1/s, negative
    bool double_pole = false;
};

Poles poles_of(const TwoPole& model) {
    Poles poles;
    if (model.b2 <= pole_floor * model.b1 * model.b1) {
        poles.count = 1;
        poles.p1 = -1 / model.b1;
        return poles;
    }
    double discriminant = std::max(model.b1 * model.b1 - 4 * model.b2, 0.0);
    poles.p1 = (-model.b1 + std::sqrt(discriminant)) / (2 * model.b2);
    poles.p2 = (-model.b1 - std::sqrt(discriminant)) / (2 * model.b2);
    poles.double_pole = poles.p1 - poles.p2 < pole_merge * std::abs(poles.p2);
    if (poles.double_pole) poles.p1 = poles.p2 = -2 / model.b1;
    return poles;
}

// Step response
double step_response(const Poles& poles, double time) {
    double p1 = poles.p1, p2 = poles.p2;
    if (poles.count == 1) return -std::expm1(p1 * time);
    if (poles.double_pole) return 1 - (1 - p1 * time) * std::exp(p1 * time);
    return 1 + (p2 * std::exp(p1 * time) - p1 * std::exp(p2 * time)) / (p1 - p2);
}

// Unit-ramp response
double ramp_integral(const Poles& poles, double time) {
    double p1 = poles.p1, p2 = poles.p2;
    if (poles.count == 1) return time - std::expm1(p1 * time) / p1;
    if (poles.double_pole) return time - 2 * std::expm1(p1 * time) / p1 + time * std::exp(p1 * time);
    return time + (p2 * std::expm1(p1 * time) / p1 - p1 * std::expm1(p2 * time) / p2) / (p1 - p2);
}

// Saturated ramp, or a step at 0
double response(const Poles& poles, double ramp, double time) {
    if (ramp == 0) return step_response(poles, time);
    double rising = ramp_integral(poles, time);
    if (time > ramp) rising -= ramp_integral(poles, time - ramp);
    return rising / ramp;
}

}  // namespace

const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

// ----------------------------------------------------------------------
// Ramp from the header
// ----------------------------------------------------------------------

double full_ramp(double slew, const liberty::Header& header, Edge edge) {
    double lower = edge == Edge::rise ? header.slew_lower_rise : header.slew_lower_fall;
    double upper = edge == Edge::rise ? header.slew_upper_rise : header.slew_upper_fall;
    if (!(upper > lower) || !(header.slew_derate > 0))
        throw Error(fmt::format("slew thresholds {} to {} and derate {} give no {} ramp", lower, upper,
                                header.slew_derate, edge_name(edge)));
    return slew * header.slew_derate / (upper - lower);
}

// A falling edge crosses a threshold of 45% after 55% of its swing
double threshold_fraction(const liberty::Header& header, Edge edge) {
    return edge == Edge::rise ? header.output_threshold_rise : 1 - header.output_threshold_fall;
}

// ----------------------------------------------------------------------
// Effective capacitance
// ----------------------------------------------------------------------

double charge_match(const wires::Pi& pi, double time) {
    if (!std::isfinite(time) || time <= 0)
        throw Error(fmt::format("charge match: ramp time to the threshold {} s is not positive", time));
    double tau = pi.r * pi.c_far;
    if (tau == 0) return pi.c_near + pi.c_far;

    // 1 - exp(-x) loses digits for a short tau, so expm1 is used
    double x = time / tau;
    return pi.c_near + pi.c_far * (1 + std::expm1(-x) / x);
}

double converge(double start, const std::function<double(double)>& next, const std::string& name, int& iterations) {
    double value = start;
    for (iterations = 1; iterations <= iteration_limit; ++iterations) {
        double updated = next(value);
        if (!std::isfinite(updated) || updated <= 0)
            throw Error(fmt::format("{}: Ceff iteration {} gives {} F", name, iterations, updated));
        bool settled = std::abs(updated - value) < ceff_tolerance * value;
        value = updated;
        if (settled) return value;
    }
    throw Error(fmt::format("{}: Ceff still moves by {}% or more after {} iterations", name, ceff_tolerance * 100,
                            iteration_limit));
}

CeffResult effective_capacitance(const wires::Pi& pi, const std::function<double(double)>& slew_at,
                                 const liberty::Header& header, Edge edge, const std::string& name) {
    double fraction = threshold_fraction(header, edge);

    // Charge match at the ramp of the last Ceff
    auto next = [&](double ceff) {
        try {
            double ramp = full_ramp(slew_at(ceff), header, edge);
            return charge_match(pi, fraction * ramp);
        } catch (const Error& error) {
            throw Error(fmt::format("{}: at Ceff {:.6g} F, {}", name, ceff, error.what()));
        }
    };
    CeffResult result;
    result.ceff = converge(pi.c_near + pi.c_far, next, name, result.iterations);
    result.slew = slew_at(result.ceff);
    result.full_ramp = full_ramp(result.slew, header, edge);
    return result;
}

// ----------------------------------------------------------------------
// Two-pole wire delay
// ----------------------------------------------------------------------

TwoPole two_pole(double m1, double m2, const std::string& name) {
    TwoPole model{-m1, m1 * m1 - m2};
    if (!std::isfinite(model.b1) || !std::isfinite(model.b2) || model.b1 <= 0)
        throw Error(fmt::format("{}: moments m1 {:.6g} s and m2 {:.6g} s^2 give no delay", name, m1, m2));
    double square = model.b1 * model.b1;
    if (model.b2 < -pole_floor * square)
        throw Error(fmt::format("{}: moments m1 {:.6g} s and m2 {:.6g} s^2 give a positive pole", name, m1, m2));
    if (square - 4 * model.b2 < -pole_floor * square)
        throw Error(fmt::format("{}: moments m1 {:.6g} s and m2 {:.6g} s^2 give complex poles", name, m1, m2));
    return model;
}

double crossing_time(const TwoPole& model, double ramp, double fraction, const std::string& name) {
    if (!(fraction > 0 && fraction < 1) || !std::isfinite(ramp) || ramp < 0)
        throw Error(fmt::format("{}: no crossing of {} of the swing under a ramp of {} s", name, fraction, ramp));
    Poles poles = poles_of(model);

    // Bracket, then halve
    double low = 0, high = std::max(ramp, model.b1);
    int widened = 0;
    while (response(poles, ramp, high) < fraction) {
        low = high;
        high *= 2;
        if (++widened > widen_limit)
            throw Error(fmt::format("{}: the two-pole output never reaches {} of its swing", name, fraction));
    }
    for (int step = 0; step < bisection_limit && high - low > 1e-12 * high; ++step) {
        double middle = (low + high) / 2;
        (response(poles, ramp, middle) < fraction ? low : high) = middle;
    }
    return (low + high) / 2;
}

double wire_delay(const wires::Tree& tree, double load, double ramp, const liberty::Header& header, Edge edge,
                  const std::string& name) {
    std::vector<std::vector<double>> moments = wires::voltage_moments(tree, load, 3);
    int node = tree.receiver();
    TwoPole model = two_pole(moments[1][node], moments[2][node], name);
    double fraction = threshold_fraction(header, edge);
    return crossing_time(model, ramp, fraction, name) - fraction * ramp;
}

}  // namespace ileff::stages
