// ======================================================================
// characterise.cpp  combinational cell characterisation
// ======================================================================
#include "cells/characterise.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <memory>
#include <optional>
#include <ostream>
#include <sstream>

#include <fmt/format.h>

#include "cells/function.h"
#include "cells/measure.h"
#include "kit/error.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/run.h"

namespace ileff::cells {

namespace {

namespace fs = std::filesystem;
using spice::spice_number;

// Leakage decks run at a low gmin, because the default 1e-12 S across each
// drain junction read sky130A inv_1 leakage (A=0) fifteen times high in a probe.
constexpr double leakage_gmin = 1e-16;
constexpr double leakage_gmin_check = 1e-17;
constexpr double default_gmin = 1e-12;

// Output settling
constexpr double settle_band = 0.01;  // share of VDD from the rail
constexpr double settle_margin = 1.5;
constexpr double settle_floor = 20e-12;
constexpr double probe_window = 60e-9;
constexpr double probe_step = 20e-12;
constexpr double ramp_start = 10e-12;

// Maximum step follows the output transition, because the measures interpolate
// linearly between time points. In a probe on sky130A o21ai_2 a 153 ps slew read
// 1.1% high at a 40 ps step and 0.14% high at 10 ps.
constexpr double steps_per_settle = 100;
constexpr double steps_per_slew = 20;
constexpr double minimum_step = 1e-13;

// Split limit and sign-off bound
const SplitLimit split_limit{0.025, 1e-12};
const SplitLimit signoff_bound{0.05, 2e-12};

struct Sample {
    double delay[2] = {0, 0};  // by output edge: rise, fall (seconds)
    double slew[2] = {0, 0};
};

int index_of(Edge edge) {
    return edge == Edge::rise ? 0 : 1;
}

struct Stimulus {
    int output = 0;
    int arc = 0;
    int state = 0;
    int input = 0;  // index into Work::inputs
    State side = 0;
    bool inverting = false;
};

struct OutputWork {
    std::string pin;
    Function function;
    std::vector<Arc> arcs;
};

struct Work {
    std::string short_name, name;
    liberty::CellFacts facts;
    spice::Subckt subckt;
    std::vector<std::string> inputs;
    std::vector<OutputWork> outputs;
    std::vector<Stimulus> stimuli;
    std::optional<Refinement> refinement;
    std::vector<std::map<Point, Sample>> samples;  // by stimulus
    std::vector<double> cap_rise, cap_fall;        // by input, farads
    std::vector<double> leakage;                   // by input state, watts
    double settle_low = 0, settle_high = 0;
    CellSummary summary;
};

const Grid& grid(const Work& work) {
    return work.refinement->grid();
}

// Planned pass transient
struct Planned {
    int stimulus = 0;
    Point point;
    bool charge = false;
};

std::string node_of_input(const std::string& pin) {
    return "in_" + pin;
}
std::string node_of_output(const std::string& pin) {
    return "out_" + pin;
}

std::string dut_line(const Kit& kit, const Work& work) {
    std::string line = "Xdut";

    // Supply and pin nodes
    for (const auto& port : work.subckt.ports) {
        if (kit.is_power(port)) {
            line += " vdd";
            continue;
        }
        if (kit.is_ground(port)) {
            line += " 0";
            continue;
        }
        bool found = false;
        for (const auto& pin : work.facts.pins) {
            if (pin.name != port) continue;
            line += " " + (pin.direction == "input" ? node_of_input(pin.name) : node_of_output(pin.name));
            found = true;
        }
        if (!found)
            throw Error(
                fmt::format("{}: netlist port {} is neither a supply of the kit nor a Liberty pin", work.name, port));
    }
    return line + " " + work.subckt.name;
}

std::string constant_pwl(double level) {
    return fmt::format("[ 0 {} 1 {} ]", spice_number(level), spice_number(level));
}

std::string source_lines(const Work& work) {
    std::string out;
    for (const auto& pin : work.inputs) out += fmt::format("Vin_{} {} 0 pwl(0 0 1 0)\n", pin, node_of_input(pin));
    return out;
}

std::string load_lines(const Work& work, double capacitance_unit) {
    std::string out;
    for (const auto& output : work.outputs)
        out += fmt::format("Cload_{} {} 0 {}\n", output.pin, node_of_output(output.pin),
                           spice_number(grid(work).load.front() * capacitance_unit));
    return out;
}

std::map<std::string, std::string> deck_fields(const Kit& kit, const Corner& corner, const liberty::Header& header,
                                               const Work& work, const std::string& title, const std::string& sweep) {
    return {{"title", title},
            {"models", spice::model_lines(corner)},
            {"netlist", kit.netlist},
            {"vdd", spice_number(kit.vdd)},
            {"sources", source_lines(work)},
            {"dut", dut_line(kit, work)},
            {"loads", load_lines(work, header.capacitance_unit)},
            {"temperature", spice_number(corner.temperature)},
            {"sweep", sweep}};
}

double settle_at(const Work& work, double load) {
    return settle_at_load(grid(work).load.front(), grid(work).load.back(), work.settle_low, work.settle_high, load);
}

// Side inputs at their levels
std::string side_levels(const Kit& kit, const Work& work, const Stimulus& stimulus) {
    std::string out;
    for (std::size_t i = 0; i < work.inputs.size(); ++i) {
        if (static_cast<int>(i) == stimulus.input) continue;
        double level = (stimulus.side >> i) & 1u ? kit.vdd : 0.0;
        out += fmt::format("alter @vin_{}[pwl] = {}\n", work.inputs[i], constant_pwl(level));
    }
    return out;
}

struct Timing {
    double rise_ramp, fall_ramp, window, first_edge, second_edge, stop, max_step;
};

// Maximum step from the smallest output slew at the four corners of the
// point's cell in the last judged grid; 0 before the first pass.
double step_from_neighbours(const Work& work, int stimulus, const Point& point) {
    const Grid& known = work.refinement->sampled_grid();
    if (known.slew.size() < 2) return 0;
    double smallest = smallest_around(known, point, [&](const Point& corner) {
        const Sample& sample = work.samples[stimulus].at(corner);
        return std::min(sample.slew[0], sample.slew[1]);
    });
    return smallest / steps_per_slew;
}

Timing timing_of(const liberty::Header& header, const Work& work, const Point& point, double window) {
    Timing t{};
    double slew = point.slew * header.time_unit;
    t.rise_ramp = full_ramp(slew, header, Edge::rise);
    t.fall_ramp = full_ramp(slew, header, Edge::fall);
    t.window = window;
    t.first_edge = ramp_start;
    t.second_edge = t.first_edge + t.rise_ramp + window;
    t.stop = t.second_edge + t.fall_ramp + window;
    double settle = settle_at(work, point.load);
    t.max_step = std::max(minimum_step, settle / steps_per_settle);
    return t;
}

std::string ramp_pwl(double vdd, const Timing& t) {
    return fmt::format("[ 0 0 {} 0 {} {} {} {} {} 0 ]", spice_number(t.first_edge),
                       spice_number(t.first_edge + t.rise_ramp), spice_number(vdd), spice_number(t.second_edge),
                       spice_number(vdd), spice_number(t.second_edge + t.fall_ramp));
}

// Single input edge
std::string edge_pwl(double vdd, Edge edge, double start, double ramp) {
    double from = edge == Edge::rise ? 0 : vdd;
    double to = vdd - from;
    return fmt::format("[ 0 {} {} {} {} {} ]", spice_number(from), spice_number(start), spice_number(from),
                       spice_number(start + ramp), spice_number(to));
}

Edge first_output_edge(const Stimulus& stimulus) {
    return stimulus.inverting ? Edge::fall : Edge::rise;
}

// ----------------------------------------------------------------------
// Static deck: leakage and settling probes
// ----------------------------------------------------------------------

spice::Run static_run(const Kit& kit, const Corner& corner, const liberty::Header& header, const Work& work,
                      const Options& options) {
    std::ostringstream sweep;
    std::vector<std::string> expected;
    State states = State(1) << work.inputs.size();

    // Leakage at both gmins
    int step = 0;
    for (double gmin : {leakage_gmin, leakage_gmin_check}) {
        sweep << fmt::format("option gmin={}\n", spice_number(gmin));
        for (State state = 0; state < states; ++state) {
            std::vector<std::pair<std::string, double>> sources{{"vdd", kit.vdd}};
            for (std::size_t i = 0; i < work.inputs.size(); ++i) {
                double level = (state >> i) & 1u ? kit.vdd : 0.0;
                sweep << fmt::format("alter @vin_{}[pwl] = {}\n", work.inputs[i], constant_pwl(level));
                sources.push_back({"vin_" + work.inputs[i], level});
            }
            std::string key = fmt::format("l{}.{}", state, step);
            sweep << "op\n"
                  << delivered_power("leak", sources) << "\n"
                  << result_echo(key, "leak") << "\ndestroy all\n";
            expected.push_back(key);
        }
        ++step;
    }
    sweep << fmt::format("option gmin={}\n", spice_number(default_gmin));

    // Settling probes, both load ends
    int transients = 0;
    for (std::size_t n = 0; n < work.stimuli.size(); ++n) {
        const auto& stimulus = work.stimuli[n];
        const auto& pin = work.inputs[stimulus.input];
        const auto& out = work.outputs[stimulus.output].pin;
        sweep << fmt::format("* probe {} -> {} side {}\n", pin, out, stimulus.side) << side_levels(kit, work, stimulus);
        for (int end = 0; end < 2; ++end) {
            double load = end == 0 ? grid(work).load.front() : grid(work).load.back();
            Point point{grid(work).slew.front(), load};

            // Both edges, settle bands
            Timing t = timing_of(header, work, point, probe_window);
            t.max_step = probe_step;
            Edge first = first_output_edge(stimulus);
            double band_first = first == Edge::rise ? (1 - settle_band) * kit.vdd : settle_band * kit.vdd;
            double band_second = first == Edge::rise ? settle_band * kit.vdd : (1 - settle_band) * kit.vdd;
            sweep << fmt::format("alter @vin_{}[pwl] = {}\n", pin, ramp_pwl(kit.vdd, t))
                  << fmt::format("alter cload_{} {}\n", out, spice_number(load * header.capacitance_unit))
                  << fmt::format("tran {} {} 0 {}\n", spice_number(t.max_step), spice_number(t.stop),
                                 spice_number(t.max_step))
                  << settle_measure("st1", node_of_input(pin), Edge::rise, node_of_output(out), band_first, first,
                                    input_threshold(header, Edge::rise, kit.vdd), t.first_edge)
                  << "\n"
                  << settle_measure("st2", node_of_input(pin), Edge::fall, node_of_output(out), band_second,
                                    opposite(first), input_threshold(header, Edge::fall, kit.vdd), t.second_edge)
                  << "\n";

            // Echo, then reset the load
            for (int k = 1; k <= 2; ++k) {
                std::string key = fmt::format("p{}.{}.{}", n, end, k);
                sweep << result_echo(key, fmt::format("st{}", k)) << "\n";
                expected.push_back(key);
            }
            sweep << fmt::format("alter cload_{} {}\n", out,
                                 spice_number(grid(work).load.front() * header.capacitance_unit))
                  << "destroy all\n";
            ++transients;
        }
    }

    // Static deck
    std::string title = fmt::format("{} {} static", work.name, corner.name);
    auto text = spice::read_template(options.decks / "cell_static.sp");
    spice::Run run;
    run.name = fmt::format("{}/{}/{}/static", kit.name, corner.name, work.short_name);
    run.deck = spice::fill_template(text, deck_fields(kit, corner, header, work, title, sweep.str()), "cell_static.sp");
    run.rules.temperatures = {corner.temperature};
    run.rules.expected = expected;
    run.transients = transients;
    return run;
}

double value(const spice::RunOutcome& outcome, const std::string& key) {
    auto found = outcome.log.values.find(key);
    if (found == outcome.log.values.end())
        throw Error(fmt::format("{}: result {} missing", outcome.folder.string(), key));
    return found->second;
}

void read_static(Work& work, const spice::RunOutcome& outcome) {
    // Leakage by state
    State states = State(1) << work.inputs.size();
    work.leakage.assign(states, 0);
    for (State state = 0; state < states; ++state) {
        work.leakage[state] = leakage_power(
            value(outcome, fmt::format("l{}.0", state)), value(outcome, fmt::format("l{}.1", state)),
            fmt::format("{} state {} ({})", work.name, when_text(work.inputs, state), outcome.folder.string()));
    }

    // Slowest settling per load end
    double low = 0, high = 0;
    for (std::size_t n = 0; n < work.stimuli.size(); ++n) {
        for (int k = 1; k <= 2; ++k) {
            double at_low = value(outcome, fmt::format("p{}.0.{}", n, k));
            double at_high = value(outcome, fmt::format("p{}.1.{}", n, k));
            if (!(at_low > 0) || !(at_high > 0))
                throw Error(fmt::format("{}: settling time is not positive ({})", work.name, outcome.folder.string()));
            low = std::max(low, at_low);
            high = std::max(high, at_high);
        }
    }
    work.settle_low = settle_margin * low + settle_floor;
    work.settle_high = settle_margin * std::max(high, low) + settle_floor;
}

// ----------------------------------------------------------------------
// Pass decks: every stimulus at the points not simulated yet
// ----------------------------------------------------------------------

spice::Run pass_run(const Kit& kit, const Corner& corner, const liberty::Header& header, const Work& work, int pass,
                    const std::vector<Point>& points, std::vector<Planned>& planned, const Options& options) {
    std::ostringstream sweep;
    std::vector<std::string> expected;
    Point charge_point{grid(work).slew.front(), grid(work).load.front()};
    planned.clear();

    // All stimuli at all points
    for (std::size_t n = 0; n < work.stimuli.size(); ++n) {
        const auto& stimulus = work.stimuli[n];
        const auto& pin = work.inputs[stimulus.input];
        const auto& out = work.outputs[stimulus.output].pin;
        Edge first = first_output_edge(stimulus);
        sweep << fmt::format("* {} -> {} side {}\n", pin, out, stimulus.side) << side_levels(kit, work, stimulus);
        for (const auto& point : points) {
            std::size_t key_index = planned.size();
            planned.push_back({static_cast<int>(n), point, pass == 1 && point == charge_point});

            // Timing, step from the neighbours
            Timing t = timing_of(header, work, point, settle_at(work, point.load));
            double hint = step_from_neighbours(work, static_cast<int>(n), point);
            if (hint > 0) t.max_step = std::max(minimum_step, hint);
            std::string key = fmt::format("k{}", key_index);
            sweep << fmt::format("alter cload_{} {}\n", out, spice_number(point.load * header.capacitance_unit));

            // One transient per input edge, each from the operating point of its
            // own initial state
            for (Edge input : {Edge::rise, Edge::fall}) {
                std::string edge_key = input == Edge::rise ? "1" : "2";
                Edge output = input == Edge::rise ? first : opposite(first);
                double ramp = input == Edge::rise ? t.rise_ramp : t.fall_ramp;
                double stop = t.first_edge + ramp + t.window;
                sweep << fmt::format("alter @vin_{}[pwl] = {}\n", pin, edge_pwl(kit.vdd, input, t.first_edge, ramp))
                      << fmt::format("tran {} {} 0 {}\n", spice_number(t.max_step), spice_number(stop),
                                     spice_number(t.max_step))
                      << delay_measure("d" + edge_key, node_of_input(pin), input, node_of_output(out), output, header, kit.vdd,
                                       t.first_edge)
                      << "\n"
                      << slew_measure("s" + edge_key, node_of_output(out), output, header, kit.vdd, t.first_edge) << "\n"
                      << fmt::format("meas tran v{} find v({}) at={}\n", edge_key, node_of_output(out),
                                     spice_number(stop - t.max_step / 2));
                std::vector<std::string> names{"d" + edge_key, "s" + edge_key, "v" + edge_key};
                if (planned.back().charge) {
                    sweep << charge_measure("q" + edge_key, "vin_" + pin, 0, stop) << "\n";
                    names.push_back("q" + edge_key);
                }
                for (const auto& name : names) {
                    sweep << result_echo(key + "." + name, name) << "\n";
                    expected.push_back(key + "." + name);
                }
                sweep << "destroy all\n";
            }
        }
        sweep << fmt::format("alter cload_{} {}\n", out,
                             spice_number(grid(work).load.front() * header.capacitance_unit));
    }

    // Pass deck
    std::string title = fmt::format("{} {} pass {}", work.name, corner.name, pass);
    auto text = spice::read_template(options.decks / "comb_arcs.sp");
    spice::Run run;
    run.name = fmt::format("{}/{}/{}/pass{}", kit.name, corner.name, work.short_name, pass);
    run.deck = spice::fill_template(text, deck_fields(kit, corner, header, work, title, sweep.str()), "comb_arcs.sp");
    run.rules.temperatures = {corner.temperature};
    run.rules.expected = expected;
    run.transients = static_cast<int>(2 * planned.size());
    return run;
}

void read_pass(const Kit& kit, Work& work, const std::vector<Planned>& planned, const spice::RunOutcome& outcome) {
    for (std::size_t k = 0; k < planned.size(); ++k) {
        const auto& plan = planned[k];
        const auto& stimulus = work.stimuli[plan.stimulus];
        std::string key = fmt::format("k{}", k);
        Edge first = first_output_edge(stimulus);

        // Output settled after each edge
        double settled_first = first == Edge::rise ? kit.vdd : 0.0;
        for (int n = 1; n <= 2; ++n) {
            double level = value(outcome, fmt::format("{}.v{}", key, n));
            double rail = n == 1 ? settled_first : kit.vdd - settled_first;
            check_settled(level, rail, kit.vdd,
                          fmt::format("{} {} after {} input ({}, {})", work.name, work.outputs[stimulus.output].pin,
                                      n == 1 ? "a rising" : "a falling", outcome.folder.string(), key));
        }

        // Delays and slews
        Sample sample;
        sample.delay[index_of(first)] = value(outcome, key + ".d1");
        sample.slew[index_of(first)] = value(outcome, key + ".s1");
        sample.delay[index_of(opposite(first))] = value(outcome, key + ".d2");
        sample.slew[index_of(opposite(first))] = value(outcome, key + ".s2");
        for (double& slew : sample.slew)
            slew = positive_slew(slew, fmt::format("{} ({}, {})", work.name, outcome.folder.string(), key));
        work.samples[plan.stimulus][plan.point] = sample;

        // Pin capacitance at charge point
        if (plan.charge) {
            std::string what =
                fmt::format("{} pin {} ({}, {})", work.name, work.inputs[stimulus.input], outcome.folder.string(), key);
            double rise = pin_capacitance(value(outcome, key + ".q1"), Edge::rise, kit.vdd, what);
            double fall = pin_capacitance(value(outcome, key + ".q2"), Edge::fall, kit.vdd, what);
            work.cap_rise[stimulus.input] = std::max(work.cap_rise[stimulus.input], rise);
            work.cap_fall[stimulus.input] = std::max(work.cap_fall[stimulus.input], fall);
        }
    }
}

// ----------------------------------------------------------------------
// Tables and refinement
// ----------------------------------------------------------------------

// Default table of an arc at a point: the delay of the slowest side state and
// the largest slew of any state. The slew of the slowest state alone would jump
// where another state becomes the slowest, and no grid could interpolate it: a
// centre of sg13g2_a21oi_1 missed by 16.7% in a probe.
Sample slowest_sample(const Work& work, const std::vector<int>& stimuli, const Point& point) {
    Sample out;
    for (int edge = 0; edge < 2; ++edge) {
        std::vector<double> delays, slews;
        for (int n : stimuli) {
            delays.push_back(work.samples[n].at(point).delay[edge]);
            slews.push_back(work.samples[n].at(point).slew[edge]);
        }
        out.delay[edge] = delays[slowest(delays)];
        out.slew[edge] = slews[slowest(slews)];
    }
    return out;
}

std::vector<std::vector<int>> arc_groups(const Work& work) {
    std::map<std::pair<int, int>, std::vector<int>> groups;
    for (std::size_t n = 0; n < work.stimuli.size(); ++n)
        groups[{work.stimuli[n].output, work.stimuli[n].arc}].push_back(static_cast<int>(n));
    std::vector<std::vector<int>> out;
    for (auto& [key, members] : groups) out.push_back(members);
    return out;
}

// Names in table_values order
std::vector<std::string> table_names(const Work& work) {
    std::vector<std::string> out;
    for (const auto& members : arc_groups(work)) {
        const auto& first = work.stimuli[members.front()];
        const auto& arc = work.outputs[first.output].arcs[first.arc];
        std::vector<std::string> labels{"default"};
        if (members.size() > 1)
            for (int n : members) labels.push_back(arc.states[work.stimuli[n].state].when);
        for (const auto& label : labels)
            for (const char* edge : {"rise", "fall"})
                for (const char* kind : {"delay", "slew"})
                    out.push_back(fmt::format("{}->{} {} {} {}", arc.input, arc.output, label, edge, kind));
    }
    return out;
}

// Table values at a point
std::vector<double> table_values(const Work& work, const Point& point) {
    std::vector<double> out;
    for (const auto& members : arc_groups(work)) {
        std::vector<std::vector<int>> tables{members};
        if (members.size() > 1)
            for (int n : members) tables.push_back({n});
        for (const auto& table : tables) {
            Sample sample = slowest_sample(work, table, point);
            for (int edge = 0; edge < 2; ++edge) {
                out.push_back(sample.delay[edge]);
                out.push_back(sample.slew[edge]);
            }
        }
    }
    return out;
}

liberty::Table table_of(const Work& work, const liberty::Header& header, const std::vector<int>& stimuli, int edge,
                        bool delay) {
    liberty::Table table;
    table.slew = grid(work).slew;
    table.load = grid(work).load;
    table.values.resize(static_cast<Eigen::Index>(table.slew.size()), static_cast<Eigen::Index>(table.load.size()));
    for (std::size_t i = 0; i < table.slew.size(); ++i)
        for (std::size_t j = 0; j < table.load.size(); ++j) {
            Sample sample = slowest_sample(work, stimuli, {table.slew[i], table.load[j]});
            double seconds = delay ? sample.delay[edge] : written_slew(sample.slew[edge], header);
            table.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = seconds / header.time_unit;
        }
    return table;
}

liberty::TimingGroup timing_group(const Work& work, const liberty::Header& header, const Arc& arc,
                                  const std::vector<int>& stimuli, Sense sense, const std::string& when) {
    liberty::TimingGroup group;
    group.related_pin = arc.input;
    group.sense = sense_name(sense);
    group.when = when;
    group.has_rise = group.has_fall = true;
    group.cell_rise = table_of(work, header, stimuli, 0, true);
    group.rise_transition = table_of(work, header, stimuli, 0, false);
    group.cell_fall = table_of(work, header, stimuli, 1, true);
    group.fall_transition = table_of(work, header, stimuli, 1, false);
    return group;
}

liberty::Cell assemble(const liberty::Header& header, const Work& work) {
    liberty::Cell cell;
    cell.name = work.name;
    cell.area = work.facts.area;
    cell.footprint = work.facts.footprint;
    cell.pg_pins = work.facts.pg_pins;

    // Input pins
    for (std::size_t i = 0; i < work.inputs.size(); ++i) {
        liberty::InputPin pin;
        pin.name = work.inputs[i];
        for (const auto& fact : work.facts.pins)
            if (fact.name == pin.name) {
                pin.related_power_pin = fact.related_power_pin;
                pin.related_ground_pin = fact.related_ground_pin;
            }
        if (!(work.cap_rise[i] > 0) || !(work.cap_fall[i] > 0))
            throw Error(fmt::format("{}: no input charge was measured for pin {}", work.name, pin.name));
        pin.rise_capacitance = work.cap_rise[i] / header.capacitance_unit;
        pin.fall_capacitance = work.cap_fall[i] / header.capacitance_unit;
        pin.capacitance = std::max(pin.rise_capacitance, pin.fall_capacitance);
        cell.inputs.push_back(pin);
    }

    // Output pins and timing
    auto groups = arc_groups(work);
    for (std::size_t o = 0; o < work.outputs.size(); ++o) {
        const auto& output = work.outputs[o];
        liberty::OutputPin pin;
        pin.name = output.pin;
        for (const auto& fact : work.facts.pins)
            if (fact.name == pin.name) {
                pin.function = fact.function;
                pin.power_down_function = fact.power_down_function;
                pin.related_power_pin = fact.related_power_pin;
                pin.related_ground_pin = fact.related_ground_pin;
            }
        pin.max_capacitance = grid(work).load.back();
        pin.max_transition = grid(work).slew.back();
        for (const auto& members : groups) {
            const auto& first = work.stimuli[members.front()];
            if (first.output != static_cast<int>(o)) continue;
            const Arc& arc = output.arcs[first.arc];
            pin.timing.push_back(timing_group(work, header, arc, members, arc.sense, ""));
            if (members.size() > 1) {
                for (int n : members) {
                    const auto& state = arc.states[work.stimuli[n].state];
                    Sense sense = state.inverting ? Sense::negative_unate : Sense::positive_unate;
                    pin.timing.push_back(timing_group(work, header, arc, {n}, sense, state.when));
                }
            }
        }
        cell.outputs.push_back(pin);
    }

    // Leakage by state and mean
    double total = 0;
    for (State state = 0; state < work.leakage.size(); ++state) {
        double value = work.leakage[state] / header.leakage_unit;
        cell.leakage.push_back({when_text(work.inputs, state), value});
        total += value;
    }
    cell.cell_leakage_power = total / static_cast<double>(work.leakage.size());
    return cell;
}

Work prepare(const Kit& kit, const liberty::Group& kit_library, const std::string& kit_liberty,
             const spice::Netlist& netlist, const std::string& short_name, const Options& options) {
    // Kit facts and netlist
    Work work;
    work.short_name = short_name;
    work.name = kit.cell_name(short_name);
    work.facts = liberty::read_cell(kit_library, work.name, kit_liberty);
    if (!netlist.has(work.name))
        throw Error(fmt::format("cell {} is not in the netlist {}", work.name, netlist.origin()));
    work.subckt = netlist.subckt(work.name);

    // Input pins
    for (const auto& pin : work.facts.pins) {
        if (pin.direction == "input") {
            work.inputs.push_back(pin.name);
        } else if (pin.direction != "output") {
            throw Error(fmt::format("{}: pin {} has direction {}, which is not characterised yet", work.name, pin.name,
                                    pin.direction));
        }
    }
    if (work.inputs.empty()) throw Error(fmt::format("{}: cell has no input", work.name));

    // Outputs and their arcs
    for (const auto& pin : work.facts.pins) {
        if (pin.direction != "output") continue;
        if (!pin.three_state.empty())
            throw Error(fmt::format("{}: three-state output {} is not characterised yet", work.name, pin.name));
        OutputWork output;
        output.pin = pin.name;
        try {
            output.function = Function::parse(pin.function, work.inputs);
        } catch (const Error& error) {
            throw Error(
                fmt::format("{}: output {} is not a combinational function of the inputs, so the cell is "
                            "not characterised yet ({})",
                            work.name, pin.name, error.what()));
        }
        output.arcs = arcs(output.function, pin.name);
        work.outputs.push_back(output);
    }
    if (work.outputs.empty()) throw Error(fmt::format("{}: cell has no output", work.name));

    // One stimulus per side state
    for (std::size_t o = 0; o < work.outputs.size(); ++o) {
        const auto& arcs_of = work.outputs[o].arcs;
        for (std::size_t a = 0; a < arcs_of.size(); ++a) {
            ++work.summary.arcs;
            for (std::size_t s = 0; s < arcs_of[a].states.size(); ++s) {
                Stimulus stimulus;
                stimulus.output = static_cast<int>(o);
                stimulus.arc = static_cast<int>(a);
                stimulus.state = static_cast<int>(s);
                stimulus.input = arcs_of[a].input_index;
                stimulus.side = arcs_of[a].states[s].side;
                stimulus.inverting = arcs_of[a].states[s].inverting;
                work.stimuli.push_back(stimulus);
            }
        }
    }
    work.summary.states = static_cast<int>(work.stimuli.size());
    if (work.stimuli.empty()) throw Error(fmt::format("{}: no input sensitises an output", work.name));

    // Starting grid
    Grid start = options.grid ? *options.grid : Grid{work.facts.slew_index, work.facts.load_index};
    check_grid(start, work.name.c_str());
    work.refinement.emplace(start, options.max_passes, split_limit, signoff_bound);
    work.samples.resize(work.stimuli.size());
    work.cap_rise.assign(work.inputs.size(), 0);
    work.cap_fall.assign(work.inputs.size(), 0);
    work.summary.name = work.name;
    return work;
}

}  // namespace

std::string library_name(const Kit& kit, const Corner& corner) {
    return fmt::format("ileff_{}_{}", kit.library, corner.name);
}

namespace {

// Static deck, then pass decks
class CellChain : public spice::Chain {
public:
    CellChain(const Kit& kit, const Corner& corner, const liberty::Header& header, const Options& options, Work work)
        : kit_(kit), corner_(corner), header_(header), options_(options), work_(std::move(work)) {}

    std::optional<spice::Run> next() override {
        spice::Run run;
        if (!static_done_) {
            run = static_run(kit_, corner_, header_, work_, options_);
        } else {
            if (work_.refinement->done()) return std::nullopt;
            run = pass_run(kit_, corner_, header_, work_, work_.refinement->passes() + 1, work_.refinement->needed(),
                           planned_, options_);
            ++passes_given_;
        }
        given_ = true;
        transients_ = run.transients;
        return run;
    }

    int runs_left_at_most() const override {
        if (static_done_ && work_.refinement->done()) return 0;
        int passes_left = work_.refinement->max_passes() - passes_given_;
        return passes_left + (static_done_ || given_ ? 0 : 1);
    }

    int transients_known() const override {
        // Nothing is known while a run is out
        if (given_) return 0;
        if (static_done_ && work_.refinement->done()) return 0;
        int stimuli = static_cast<int>(work_.stimuli.size());
        int pass = 2 * stimuli * static_cast<int>(work_.refinement->needed().size());
        return static_done_ ? pass : 2 * stimuli + pass;
    }

    void finished(const spice::RunOutcome& outcome) override {
        if (!static_done_) {
            read_static(work_, outcome);
            static_done_ = true;
        } else {
            read_pass(kit_, work_, planned_, outcome);
            work_.refinement->finish_pass([this](const Point& p) { return table_values(work_, p); });
        }
        work_.summary.processes += 1;
        work_.summary.transients += transients_;
        given_ = false;
    }

    Work& work() { return work_; }

private:
    const Kit& kit_;
    const Corner& corner_;
    const liberty::Header& header_;
    const Options& options_;
    Work work_;
    bool static_done_ = false;
    bool given_ = false;
    int passes_given_ = 0;
    int transients_ = 0;
    std::vector<Planned> planned_;
};

Characterisation collect(const Kit& kit, const Corner& corner, const liberty::Header& header,
                         std::vector<Work*>& works, const Options& options) {
    // Library header and supplies
    Characterisation result;
    result.library.name = library_name(kit, corner);
    result.max_passes = options.max_passes;
    result.grid_given = options.grid.has_value();
    result.library.header = header;
    result.library.operating_conditions = corner.name;
    result.library.voltage = kit.vdd;
    result.library.temperature = corner.temperature;
    result.library.process = 1;
    for (const auto& port : kit.power_ports) result.library.voltage_map.push_back({port, kit.vdd});
    for (const auto& port : kit.ground_ports) result.library.voltage_map.push_back({port, 0.0});

    // Summary and cell per work
    for (Work* work : works) {
        auto final = work->refinement->final_centres([&](const Point& p) { return table_values(*work, p); });
        auto& summary = work->summary;
        summary.passes = work->refinement->passes();
        summary.checks = work->refinement->centres_judged();
        summary.check_misses = final.misses;
        summary.worst_check_pct = 100 * final.worst.fraction;
        summary.worst_check_ps = final.worst.absolute * 1e12;
        summary.worst_check_share = final.worst.share;

        // Left out past sign-off bound
        if (final.first_past_bound.bound) {
            const auto& miss = final.first_past_bound;
            summary.written = false;
            summary.left_out = fmt::format(
                "between-point error {:.1f}% ({:.1f} ps) of {} at slew {:.4g}, load {:.4g}, past {:.0f}% and {:.0f} ps",
                100 * miss.fraction, miss.absolute * 1e12, table_names(*work).at(miss.table), miss.centre.slew,
                miss.centre.load, 100 * signoff_bound.fraction, signoff_bound.absolute * 1e12);
        }

        // Grid size, totals and cell
        summary.slew_points = grid(*work).slew.size();
        summary.load_points = grid(*work).load.size();
        result.processes += summary.processes;
        result.transients += summary.transients;
        if (summary.written) result.library.cells.push_back(assemble(header, *work));
        result.cells.push_back(summary);
    }

    // Default slew limit
    for (const auto& cell : result.library.cells)
        for (const auto& pin : cell.outputs)
            if (result.library.default_max_transition == 0 || pin.max_transition < result.library.default_max_transition)
                result.library.default_max_transition = pin.max_transition;
    return result;
}

}  // namespace

std::vector<Characterisation> characterise(const Kit& kit, const std::vector<const Corner*>& corners,
                                           const std::vector<std::string>& cells, const Options& options) {
    if (cells.empty()) throw Error("no cell to characterise");
    if (corners.empty()) throw Error("no corner to characterise");
    auto netlist = spice::Netlist::read(kit.netlist);

    // Kit Liberty, once per file
    std::map<std::string, liberty::Group> kit_libraries;
    std::vector<liberty::Header> headers;
    for (const Corner* corner : corners) {
        if (!kit_libraries.count(corner->liberty))
            kit_libraries.emplace(corner->liberty, liberty::read_file(corner->liberty));
        headers.push_back(liberty::read_header(kit_libraries.at(corner->liberty), corner->liberty));
    }

    // Chains by corner and cell
    std::vector<std::unique_ptr<CellChain>> chains;
    for (std::size_t c = 0; c < corners.size(); ++c)
        for (const auto& cell : cells)
            chains.push_back(
                std::make_unique<CellChain>(kit, *corners[c], headers[c], options,
                                            prepare(kit, kit_libraries.at(corners[c]->liberty), corners[c]->liberty,
                                                    netlist, cell, options)));

    // Run the chains
    std::vector<spice::Chain*> handles;
    for (auto& chain : chains) handles.push_back(chain.get());
    spice::Runner runner(options.runs, kit, options.jobs, options.progress);
    runner.run(handles);

    // Results by corner
    std::vector<Characterisation> results;
    for (std::size_t c = 0; c < corners.size(); ++c) {
        std::vector<Work*> works;
        for (std::size_t k = 0; k < cells.size(); ++k) works.push_back(&chains[c * cells.size() + k]->work());
        results.push_back(collect(kit, *corners[c], headers[c], works, options));
    }
    return results;
}

Characterisation characterise(const Kit& kit, const Corner& corner, const std::vector<std::string>& cells,
                              const Options& options) {
    return characterise(kit, std::vector<const Corner*>{&corner}, cells, options).front();
}

}  // namespace ileff::cells
