// ======================================================================
// sta.cpp  OpenSTA timing of the stage cases
// ======================================================================
#include "stages/sta.h"

#include <cmath>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "kit/error.h"
#include "spice/run.h"

namespace ileff::stages {

namespace fs = std::filesystem;

namespace {

// Command units that the script sets, in SI
constexpr double time_unit = 1e-9;
constexpr double cap_unit = 1e-12;

// A little over half a unit of the sixth printed decimal, in command units
constexpr double printed = 0.6e-6;

std::string instance(const char* kind, std::size_t index) { return fmt::format("{}{}", kind, index); }

// Lines of known form that carry no figure
const std::vector<std::regex>& quiet_lines() {
    static const std::vector<std::regex> lines = [] {
        std::vector<std::regex> out;
        for (const char* pattern : {
                 R"(\s*)",
                 R"(Startpoint: .*)",
                 R"(Endpoint: .*)",
                 R"(Path Group: unconstrained)",
                 R"(Path Type: max)",
                 R"(\s*Cap\s+Slew\s+Delay\s+Time\s+Description)",
                 R"(-+)",
                 R"(\s*\S+\s+\S+\s+[v^] input external delay)",
                 R"(\s*\S+\s+data arrival time)",
                 R"(\(Path is unconstrained\))",
                 R"(Library: .*)",
                 R"(Cell: .*)",
                 R"(Arc sense: .*)",
                 R"(Arc type: combinational)",
                 R"(P = \S+ V = \S+ T = \S+)",
                 R"(-+ (input_net_transition|total_output_net_capacitance) = \S+)",
                 R"(\|\s+(input_net_transition|total_output_net_capacitance) = \S+)",
                 R"(\|(\s+\S+)+)",
                 R"(v\s+-+)",
                 R"(\S+ \|(\s+\S+)+)",
                 R"(Table value = \S+)",
                 R"(PVT scale factor = \S+)",
                 R"(Slew = \S+)",
                 R"(\.+)",
             })
            out.emplace_back(pattern);
        return out;
    }();
    return lines;
}

double number_of(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value)) throw Error(fmt::format("{}: garbled number '{}'", where, text));
    return value;
}

// Figures gathered between the case's markers
struct CaseLog {
    std::map<std::string, std::vector<double>> rows;  // description pin -> numbers
    std::map<std::string, char> edges;
    struct Arc {
        char from = 0, to = 0;
        double ceff = NAN, delay = NAN, waveform = NAN;
        int line = 0;
    };
    std::vector<Arc> arcs;
    bool ended = false;
};

}  // namespace

// ----------------------------------------------------------------------
// Design and cases
// ----------------------------------------------------------------------

wires::SpefDesign sta_design(const CornerStages& stages, const std::vector<wires::Tree>& trees,
                             const std::vector<std::string>& receiver_outputs, const std::string& version) {
    wires::SpefDesign design;
    design.name = fmt::format("stages_{}", stages.corner->name);
    design.version = version;
    for (std::size_t index = 0; index < stages.cases.size(); ++index) {
        const StageCase& item = stages.cases[index];
        const wires::Tree* tree = nullptr;
        for (const auto& candidate : trees)
            if (candidate.name == item.tree) tree = &candidate;
        if (!tree) throw Error(fmt::format("{}: no tree {}", item.name(), item.tree));

        // Tree under the case's driver
        wires::SpefNet net;
        net.name = instance("s", index);
        net.driver_instance = instance("d", index);
        net.receiver_instance = instance("r", index);
        net.driver_inputs.push_back(item.pin);
        for (const auto& tie : item.ties) net.driver_inputs.push_back(tie.first);
        net.receiver_outputs = receiver_outputs;
        net.tree = *tree;
        net.tree.driver_cell = item.cell;
        net.tree.driver_pin = item.output;
        net.tree.nodes.front() = item.output;
        design.nets.push_back(net);
    }
    return design;
}

std::string sta_cases(const CornerStages& stages, const wires::SpefDesign& design) {
    std::string text = fmt::format("set liberty {{{}}}\nset design {}\nset cases {{\n",
                                   fs::absolute(stages.liberty).string(), design.name);
    for (std::size_t index = 0; index < stages.cases.size(); ++index) {
        const StageCase& item = stages.cases[index];
        const wires::SpefNet& net = design.nets[index];
        std::string ties;
        for (const auto& [pin, level] : item.ties)
            ties += fmt::format("{}{}_{} {}", ties.empty() ? "" : " ", net.driver_instance, pin, level);
        text += fmt::format("  {{{} {}_{} {{{}}} {} {} {:.9g} {}/{} {}/{} {}/{} {}_{}}}\n", index,
                            net.driver_instance, item.pin, ties, edge_name(item.input_edge),
                            edge_name(item.output_edge), item.input_slew / time_unit, net.driver_instance, item.pin,
                            net.driver_instance, item.output, net.receiver_instance, net.tree.receiver_pin,
                            net.receiver_instance, net.receiver_outputs.front());
    }
    return text + "}\n";
}

// ----------------------------------------------------------------------
// Log reader
// ----------------------------------------------------------------------

void read_sta_log(const std::string& text, CornerStages& stages, const std::string& origin) {
    static const std::regex start(R"(ileff: case (\d+))"), end(R"(ileff: end (\d+))");
    static const std::regex row(R"(\s*((?:-?\d+\.\d+\s+){2,4})([v^]) (\S+) \(.*\))");
    static const std::regex arc(R"((\S+) ([v^]) -> (\S+) ([v^])(?: \(.*\))?)");
    static const std::regex pi(R"(Pi model C2=\S+ Rpi=\S+ C1=\S+, Ceff=(\S+))");
    static const std::regex delay(R"(Delay = (\S+))");
    static const std::regex waveform(R"(Driver waveform slew = (\S+))");

    // Lines into case logs
    std::vector<CaseLog> logs(stages.cases.size());
    CaseLog* current = nullptr;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    bool banner = true;
    std::smatch match;
    while (std::getline(lines, line)) {
        ++number;
        std::string where = fmt::format("{}:{}", origin, number);
        if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
            throw Error(fmt::format("{}: OpenSTA reports '{}'", where, line));

        // Case markers
        if (std::regex_match(line, match, start)) {
            std::size_t index = std::stoul(match[1]);
            if (current || index >= logs.size() || !logs[index].rows.empty() || logs[index].ended)
                throw Error(fmt::format("{}: case marker '{}' out of order", where, line));
            current = &logs[index];
            banner = false;
            continue;
        }
        if (std::regex_match(line, match, end)) {
            std::size_t index = std::stoul(match[1]);
            if (!current || index >= logs.size() || current != &logs[index])
                throw Error(fmt::format("{}: end marker '{}' out of order", where, line));
            current->ended = true;
            current = nullptr;
            continue;
        }

        // Banner before the first case
        if (!current) {
            if (banner || line.empty()) continue;
            throw Error(fmt::format("{}: line outside any case: '{}'", where, line));
        }

        // Path rows
        if (std::regex_match(line, match, row)) {
            std::vector<double> numbers;
            std::istringstream fields(match[1].str());
            std::string field;
            while (fields >> field) numbers.push_back(number_of(field, where));
            (*current).rows[match[3]] = numbers;
            (*current).edges[match[3]] = match[2].str().front();
            continue;
        }

        // Arc blocks of report_dcalc
        if (std::regex_match(line, match, arc)) {
            CaseLog::Arc item;
            item.from = match[2].str().front();
            item.to = match[4].str().front();
            item.line = number;
            current->arcs.push_back(item);
            continue;
        }
        if (std::regex_match(line, match, pi)) {
            if (current->arcs.empty()) throw Error(fmt::format("{}: Pi model line before any arc", where));
            current->arcs.back().ceff = number_of(match[1], where);
            continue;
        }
        if (std::regex_match(line, match, delay)) {
            if (current->arcs.empty()) throw Error(fmt::format("{}: Delay line before any arc", where));
            current->arcs.back().delay = number_of(match[1], where);
            continue;
        }
        if (std::regex_match(line, match, waveform)) {
            if (current->arcs.empty()) throw Error(fmt::format("{}: Driver waveform slew line before any arc", where));
            current->arcs.back().waveform = number_of(match[1], where);
            continue;
        }
        if (line == "No paths found.") throw Error(fmt::format("{}: OpenSTA finds no path", where));

        // Everything else must be of a known quiet form
        bool known = false;
        for (const auto& pattern : quiet_lines()) known = known || std::regex_match(line, pattern);
        if (!known) throw Error(fmt::format("{}: unparsed OpenSTA line '{}'", where, line));
    }
    if (current) throw Error(fmt::format("{}: the log ends inside a case", origin));

    // Figures of each case
    for (std::size_t index = 0; index < logs.size(); ++index) {
        StageCase& item = stages.cases[index];
        const CaseLog& log = logs[index];
        std::string driver = instance("d", index), receiver = instance("r", index);
        std::string what = fmt::format("{}: case {} ({})", origin, index, item.name());
        if (!log.ended) throw Error(fmt::format("{}: no report", what));

        // Path rows at the driver input, driver output and receiver pin
        auto figures = [&](const std::string& pin, Edge edge, std::size_t least) {
            auto found = log.rows.find(pin);
            if (found == log.rows.end()) throw Error(fmt::format("{}: no path row of {}", what, pin));
            char mark = edge == Edge::rise ? '^' : 'v';
            if (log.edges.at(pin) != mark)
                throw Error(fmt::format("{}: {} {} in the path, not {}", what, pin, log.edges.at(pin), mark));
            if (found->second.size() < least)
                throw Error(fmt::format("{}: path row of {} holds {} numbers", what, pin, found->second.size()));
            return found->second;
        };
        figures(driver + "/" + item.pin, item.input_edge, 3);
        std::vector<double> out = figures(driver + "/" + item.output, item.output_edge, 4);
        std::vector<double> in = figures(receiver + "/" + stages.receiver_pin, item.output_edge, 3);
        double driver_delay = out[out.size() - 2];
        item.sta.driver_delay = driver_delay * time_unit;
        item.sta.wire_delay = in[in.size() - 2] * time_unit;

        // Ceff of the arcs whose delay is the path's
        char from = item.input_edge == Edge::rise ? '^' : 'v', to = item.output_edge == Edge::rise ? '^' : 'v';
        std::vector<const CaseLog::Arc*> matching;
        for (const auto& candidate : log.arcs) {
            if (candidate.from != from || candidate.to != to) continue;
            if (std::isnan(candidate.ceff) || std::isnan(candidate.delay) || std::isnan(candidate.waveform))
                throw Error(fmt::format("{}: arc at line {} lacks its Ceff, delay or driver waveform slew", what,
                                        candidate.line));
            if (std::abs(candidate.delay - driver_delay) <= printed) matching.push_back(&candidate);
        }
        if (matching.empty())
            throw Error(fmt::format("{}: no arc of report_dcalc has the path's delay {:.6f}", what, driver_delay));

        // The pin's slew in the path is the slowest over every arc, the disabled ones too, so the driver
        // slew is taken from the live arc's waveform instead
        for (const auto* candidate : matching)
            if (std::abs(candidate->ceff - matching.front()->ceff) > printed ||
                std::abs(candidate->waveform - matching.front()->waveform) > printed)
                throw Error(fmt::format("{}: arcs of the path's delay at lines {} and {} differ in Ceff or driver "
                                        "waveform slew",
                                        what, matching.front()->line, candidate->line));
        item.sta.slew = matching.front()->waveform * time_unit;
        item.sta.ceff = matching.front()->ceff * cap_unit;
    }
}

// ----------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------

std::string sta_version(const Kit& kit, const fs::path& folder) {
    fs::create_directories(folder);
    int code = spice::run_program({"sta", "-version"}, folder, "version.log", spice::child_environment(kit, folder));
    std::ifstream stream(folder / "version.log");
    std::string line;
    std::getline(stream, line);
    if (code != 0 || line.empty())
        throw Error(fmt::format("sta -version exited with code {}; see {}", code, (folder / "version.log").string()));

    // The log reader knows the reports of OpenSTA 3.1 alone
    if (line.rfind("3.1.", 0) != 0)
        throw Error(fmt::format("sta on PATH is version {}, but the stage step reads the reports of OpenSTA 3.1",
                                line));
    return line;
}

void time_in_sta(CornerStages& stages, const std::vector<wires::Tree>& trees,
                 const std::vector<std::string>& receiver_outputs, const std::string& version, const Kit& kit,
                 const fs::path& script, const fs::path& folder) {
    // Fresh folder and inputs
    fs::remove_all(folder);
    fs::create_directories(folder);
    wires::SpefDesign design = sta_design(stages, trees, receiver_outputs, version);
    auto write = [&](const std::string& name, const std::string& text) {
        std::ofstream stream(folder / name);
        stream << text;
        if (!stream) throw Error(fmt::format("cannot write {}", (folder / name).string()));
    };
    write("design.v", wires::write_verilog(design));
    write("design.spef", wires::write_spef(design));
    write("cases.tcl", sta_cases(stages, design));

    // One OpenSTA run
    int code = spice::run_program({"sta", "-no_init", "-exit", fs::absolute(script).string()}, folder, "sta.log",
                                  spice::child_environment(kit, folder));
    std::ifstream stream(folder / "sta.log");
    std::stringstream text;
    text << stream.rdbuf();
    if (code != 0)
        throw Error(fmt::format("OpenSTA exited with code {}; see {}", code, (folder / "sta.log").string()));
    read_sta_log(text.str(), stages, (folder / "sta.log").string());
}

}  // namespace ileff::stages
