// ======================================================================
// model.h  table driver, effective capacitance and wire delay
// ======================================================================
#pragma once

#include <functional>
#include <string>

#include "liberty/library.h"
#include "wires/pi.h"
#include "wires/tree.h"

namespace ileff::stages {

enum class Edge { rise, fall };
const char* edge_name(Edge edge);

// Ceff stops when it moves by less than this fraction, and fails after
// iteration_limit updates
constexpr double ceff_tolerance = 1e-3;
constexpr int iteration_limit = 50;

// Full-swing time of a ramp whose Liberty slew (s) is slew
double full_ramp(double slew, const liberty::Header& header, Edge edge);

// Fraction of the swing at the output threshold, counted from the start of the edge
double threshold_fraction(const liberty::Header& header, Edge edge);

// Qian, Pullela and Pillage: C1 + C2 [1 - (tau / T)(1 - exp(-T / tau))],
// tau = R C2, with C1 near and C2 far. T (s) must be positive.
double charge_match(const wires::Pi& pi, double time);

struct CeffResult {
    double ceff = 0;   // F
    int iterations = 0;
    double slew = 0;       // Liberty slew at Ceff (s)
    double full_ramp = 0;  // s
};

// Fixed point of next from start, stopping at a move below ceff_tolerance.
// Throws naming the case after iteration_limit updates without it.
double converge(double start, const std::function<double(double)>& next, const std::string& name, int& iterations);

// Table driver into the pi. slew_at gives the Liberty slew (s) at a lumped
// load (F), and the ramp takes its thresholds and derate from the header.
CeffResult effective_capacitance(const wires::Pi& pi, const std::function<double(double)>& slew_at,
                                 const liberty::Header& header, Edge edge, const std::string& name);

// Two-pole model of the transfer to one node, 1 / (1 + b1 s + b2 s^2),
// matched to the node's first two voltage moments
struct TwoPole {
    double b1 = 0, b2 = 0;  // s, s^2
};

// Throws naming the case when the moments give complex or positive poles
TwoPole two_pole(double m1, double m2, const std::string& name);

// Time from the start of a saturated ramp of full-swing time ramp (0 for a
// step) to the model's output crossing fraction of its swing
double crossing_time(const TwoPole& model, double ramp, double fraction, const std::string& name);

// Receiver-node crossing less the ramp's own, both at the output threshold
double wire_delay(const wires::Tree& tree, double load, double ramp, const liberty::Header& header, Edge edge,
                  const std::string& name);

}  // namespace ileff::stages
