// ======================================================================
// measure.cpp  ramps, thresholds and ngspice measure lines
// ======================================================================
#include "cells/measure.h"

#include <cmath>

#include <fmt/format.h>

#include "kit/error.h"
#include "spice/deck.h"

namespace ileff::cells {

const char* edge_name(Edge edge) {
    return edge == Edge::rise ? "rise" : "fall";
}

Edge opposite(Edge edge) {
    return edge == Edge::rise ? Edge::fall : Edge::rise;
}

double full_ramp(double index_slew, const liberty::Header& header, Edge edge) {
    double lower = edge == Edge::rise ? header.slew_lower_rise : header.slew_lower_fall;
    double upper = edge == Edge::rise ? header.slew_upper_rise : header.slew_upper_fall;
    if (!(upper > lower) || !(header.slew_derate > 0))
        throw Error("Liberty header: slew thresholds or derate unusable for a ramp");
    if (!(index_slew > 0)) throw Error(fmt::format("index slew {} is not positive", index_slew));
    return index_slew * header.slew_derate / (upper - lower);
}

double written_slew(double threshold_time, const liberty::Header& header) {
    if (!(header.slew_derate > 0)) throw Error("Liberty header: slew derate is not positive");
    return threshold_time / header.slew_derate;
}

double input_threshold(const liberty::Header& header, Edge edge, double vdd) {
    return vdd * (edge == Edge::rise ? header.input_threshold_rise : header.input_threshold_fall);
}

double output_threshold(const liberty::Header& header, Edge edge, double vdd) {
    return vdd * (edge == Edge::rise ? header.output_threshold_rise : header.output_threshold_fall);
}

namespace {

std::string window_start(double from) {
    if (!std::isfinite(from) || from < 0) throw Error(fmt::format("measure window start {} is not a time", from));
    return spice::spice_number(from);
}

}  // namespace

std::string delay_measure(const std::string& name, const std::string& input_node, Edge input_edge,
                          const std::string& output_node, Edge output_edge, const liberty::Header& header, double vdd,
                          double from) {
    std::string td = window_start(from);
    return fmt::format("meas tran {} trig v({}) val={} td={} {}=1 targ v({}) val={} td={} {}=1", name, input_node,
                       spice::spice_number(input_threshold(header, input_edge, vdd)), td, edge_name(input_edge),
                       output_node, spice::spice_number(output_threshold(header, output_edge, vdd)), td,
                       edge_name(output_edge));
}

std::string slew_measure(const std::string& name, const std::string& output_node, Edge edge,
                         const liberty::Header& header, double vdd, double from) {
    std::string td = window_start(from);
    double lower = vdd * (edge == Edge::rise ? header.slew_lower_rise : header.slew_lower_fall);
    double upper = vdd * (edge == Edge::rise ? header.slew_upper_rise : header.slew_upper_fall);
    double first = edge == Edge::rise ? lower : upper;
    double second = edge == Edge::rise ? upper : lower;
    return fmt::format("meas tran {} trig v({}) val={} td={} {}=1 targ v({}) val={} td={} {}=1", name, output_node,
                       spice::spice_number(first), td, edge_name(edge), output_node, spice::spice_number(second), td,
                       edge_name(edge));
}

std::string settle_measure(const std::string& name, const std::string& input_node, Edge input_edge,
                           const std::string& output_node, double band, Edge output_edge, double input_level,
                           double from) {
    std::string td = window_start(from);
    return fmt::format("meas tran {} trig v({}) val={} td={} {}=1 targ v({}) val={} td={} {}=1", name, input_node,
                       spice::spice_number(input_level), td, edge_name(input_edge), output_node,
                       spice::spice_number(band), td, edge_name(output_edge));
}

std::string charge_measure(const std::string& name, const std::string& source, double from, double to) {
    return fmt::format("meas tran {} integ i({}) from={} to={}", name, source, spice::spice_number(from),
                       spice::spice_number(to));
}

std::string delivered_power(const std::string& name, const std::vector<std::pair<std::string, double>>& sources) {
    // Nonzero sources only
    std::string sum;
    for (const auto& [source, level] : sources) {
        if (!std::isfinite(level)) throw Error(fmt::format("source {} has no level", source));
        if (level == 0) continue;
        sum += fmt::format("{}{}*{}#branch", sum.empty() ? "" : " + ", spice::spice_number(level), source);
    }
    if (sum.empty()) throw Error(fmt::format("{}: no source at a nonzero level", name));
    return fmt::format("let {} = -({})", name, sum);
}

double leakage_power(double at_gmin, double at_lower_gmin, const std::string& what) {
    if (!std::isfinite(at_gmin) || !std::isfinite(at_lower_gmin))
        throw Error(fmt::format("{}: leakage is not a number", what));
    if (!(at_gmin > 0)) throw Error(fmt::format("{}: leakage {} W is not positive", what, at_gmin));
    if (std::fabs(at_gmin - at_lower_gmin) > 0.01 * at_gmin)
        throw Error(
            fmt::format("{}: leakage moved from {} W to {} W when gmin was cut tenfold", what, at_gmin, at_lower_gmin));
    return at_gmin;
}

void check_settled(double level, double rail, double vdd, const std::string& what) {
    if (!std::isfinite(level) || std::fabs(level - rail) > 0.02 * vdd)
        throw Error(fmt::format("{}: output at {:.4g} V, not settled to {:.4g} V", what, level, rail));
}

double pin_capacitance(double source_charge, Edge edge, double vdd, const std::string& what) {
    double capacitance = (edge == Edge::rise ? -source_charge : source_charge) / vdd;
    if (!(capacitance > 0))
        throw Error(
            fmt::format("{}: input charge {} C of a {} edge has the wrong sign", what, source_charge, edge_name(edge)));
    return capacitance;
}

double positive_slew(double seconds, const std::string& what) {
    if (!(seconds > 0) || !std::isfinite(seconds))
        throw Error(fmt::format("{}: slew {} s is not a positive number", what, seconds));
    return seconds;
}

std::string result_echo(const std::string& key, const std::string& vector) {
    return fmt::format("echo \"ileff: {} = $&{}\"", key, vector);
}

}  // namespace ileff::cells
