// ======================================================================
// measure.h  ramps, thresholds and ngspice measure lines
// ======================================================================
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "liberty/library.h"

namespace ileff::cells {

enum class Edge { rise, fall };
const char* edge_name(Edge edge);
Edge opposite(Edge edge);

// Full-swing time of the straight ramp for an index slew (seconds)
double full_ramp(double index_slew, const liberty::Header& header, Edge edge);

// Slew as Liberty states it: time between the slew thresholds over the derate
double written_slew(double threshold_time, const liberty::Header& header);

// Threshold voltages of an edge
double input_threshold(const liberty::Header& header, Edge edge, double vdd);
double output_threshold(const liberty::Header& header, Edge edge, double vdd);

// meas line: delay from the input crossing its threshold to the output
// crossing its own. Both crossings are looked for from the start of the input
// edge (from, seconds), so an output glitch before it is never read as the
// edge. The window opens at the edge's start, not at the input threshold,
// because a delay can be negative at a slow input slew.
std::string delay_measure(const std::string& name, const std::string& input_node, Edge input_edge,
                          const std::string& output_node, Edge output_edge, const liberty::Header& header, double vdd,
                          double from);

// meas line: time between the slew thresholds of one output edge (not
// derated), looked for from the start of the input edge
std::string slew_measure(const std::string& name, const std::string& output_node, Edge edge,
                         const liberty::Header& header, double vdd, double from);

// meas line: time from the input crossing its threshold to the output
// entering the band of its new rail, both looked for from the start of the
// input edge
std::string settle_measure(const std::string& name, const std::string& input_node, Edge input_edge,
                           const std::string& output_node, double band, Edge output_edge, double input_level,
                           double from);

// meas line: source charge
std::string charge_measure(const std::string& name, const std::string& source, double from, double to);

// let line: power that voltage sources deliver at their levels, -sum(V x I)
// with ngspice's current into the positive node. Every source at a nonzero
// level counts, inputs held high too, because the models draw gate current
// from them; a source at 0 V delivers nothing and is left out.
std::string delivered_power(const std::string& name, const std::vector<std::pair<std::string, double>>& sources);

// Leakage from a deck's run at its gmin, checked against the same state at a
// tenfold lower gmin: the two must agree within 1%, and be positive
double leakage_power(double at_gmin, double at_lower_gmin, const std::string& what);

// An output at the end of its edge must lie within 2% of VDD of its rail
void check_settled(double level, double rail, double vdd, const std::string& what);

// Pin capacitance from the integral of an input source's current over one
// edge. ngspice counts source current into its positive node, so a rising
// input reads a negative integral. A result that is not positive throws.
double pin_capacitance(double source_charge, Edge edge, double vdd, const std::string& what);

// Slew, or throws unless positive
double positive_slew(double seconds, const std::string& what);

// echo line read back by the log check: ileff: KEY = VALUE
std::string result_echo(const std::string& key, const std::string& vector);

}  // namespace ileff::cells
