// ======================================================================
// sweep.cpp  drive-current sweeps of single and stacked devices
// ======================================================================
#include "devices/sweep.h"

#include <cmath>
#include <sstream>

#include <fmt/format.h>

#include "kit/error.h"
#include "spice/deck.h"

namespace ileff::devices {

std::string polarity_name(Polarity polarity) { return polarity == Polarity::nmos ? "nmos" : "pmos"; }
std::string polarity_field(Polarity polarity) { return polarity == Polarity::nmos ? "Nmos" : "Pmos"; }

const std::string& device_model(const Kit& kit, Polarity polarity) {
    return polarity == Polarity::nmos ? kit.nmos : kit.pmos;
}

std::string device_line(const Kit& kit, Polarity polarity, const std::string& name, const std::string& drain,
                        const std::string& gate, const std::string& source, const std::string& body) {
    std::string line = fmt::format(
        "X{} {} {} {} {} {} w={{wdev}} l={{ldev}} ad={{wdev*ldiff}} as={{wdev*ldiff}} pd={{2*(wdev+ldiff)}} "
        "ps={{2*(wdev+ldiff)}}",
        name, drain, gate, source, body, device_model(kit, polarity));
    if (!kit.finger_parameter.empty()) line += fmt::format(" {}=1", kit.finger_parameter);
    return line;
}

void check_junctions(const Kit& kit, const std::string& deck, const std::string& origin) {
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line)) {
        // Device instances of either model
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty() || (tokens[0][0] != 'X' && tokens[0][0] != 'x')) continue;
        bool device = false;
        for (const auto& token : tokens) device = device || token == kit.nmos || token == kit.pmos;
        if (!device) continue;

        // Junction parameters
        for (const char* key : {"ad=", "as=", "pd=", "ps="}) {
            bool found = false;
            for (const auto& token : tokens) found = found || token.rfind(key, 0) == 0;
            if (!found)
                throw Error(fmt::format("{}: device {} has no {} parameter, so its drain junction would be left out",
                                        origin, tokens[0], std::string(key, 2)));
        }
    }
}

std::string number_list(const std::vector<double>& values, double unit) {
    std::string out;
    for (double value : values) out += (out.empty() ? "" : " ") + spice::spice_number(value / unit);
    return out;
}

namespace {

std::string key(const char* bias, int devices, int index) { return fmt::format("i{}{}_{}", bias, devices, index); }

}  // namespace

std::map<std::string, std::string> deck_fields(const Kit& kit, const Corner& corner, const std::string& title) {
    return {{"title", fmt::format("{} {} {}", kit.name, corner.name, title)},
            {"models", spice::model_lines(corner)},
            {"length", spice::spice_number(kit.min_length / kit.geometry_unit)},
            {"diffusion", spice::spice_number(kit.diffusion_length / kit.geometry_unit)},
            {"temperature", spice::spice_number(corner.temperature)}};
}

spice::Run drive_run(const Kit& kit, const Corner& corner, Polarity polarity, const std::vector<double>& widths,
                     const std::string& deck_template, const std::string& run_name) {
    if (widths.empty()) throw Error("drive sweep: no widths");
    bool nmos = polarity == Polarity::nmos;
    std::string vdd = spice::spice_number(kit.vdd);
    std::string half = spice::spice_number(kit.vdd / 2);

    // Gate at VDD/2 -+ x and drain at VDD - x (NMOS) or x (PMOS), from the rail
    std::string bias = nmos ? fmt::format("Egate g gate_base x 0 1\nVgate gate_base 0 {}\n"
                                          "Edrain d drain_base x 0 -1\nVdrain drain_base 0 {}\nVrail rail 0 0",
                                          half, vdd)
                            : fmt::format("Egate g gate_base x 0 -1\nVgate gate_base 0 {}\n"
                                          "Edrain d 0 x 0 1\nVrail rail 0 {}",
                                          half, vdd);

    // Stacks: device 1 sits at the rail, device n at the common drain
    std::string stacks;
    for (int n = 1; n <= max_stack; ++n) {
        stacks += nmos ? fmt::format("Vm{0} s{0} rail 0\n", n) : fmt::format("Vm{0} rail s{0} 0\n", n);
        for (int k = 1; k <= n; ++k) {
            std::string source = k == 1 ? fmt::format("s{}", n) : fmt::format("n{}_{}", n, k - 1);
            std::string drain = k == n ? "d" : fmt::format("n{}_{}", n, k);
            stacks += device_line(kit, polarity, fmt::format("{}_{}", n, k), drain, "g", source, "rail") + "\n";
        }
    }

    // Meter readings at both bias points
    std::string currents;
    for (int n = 1; n <= max_stack; ++n)
        currents += fmt::format(
            "  let current = abs(i(vm{0}))\n"
            "  let value = current[0]\n  echo \"ileff: ia{0}_$index = $&value\"\n"
            "  let value = current[1]\n  echo \"ileff: ib{0}_$index = $&value\"\n",
            n);

    // Deck
    spice::Run run;
    run.name = run_name;
    auto fields = deck_fields(kit, corner, polarity_name(polarity) + " drive");
    fields.insert({{"width", spice::spice_number(widths.front() / kit.geometry_unit)},
                   {"bias", bias},
                   {"stacks", stacks},
                   {"widths", number_list(widths, kit.geometry_unit)},
                   {"half", half},
                   {"inner", kit.inner("x1_1", device_model(kit, polarity))},
                   {"currents", currents}});
    run.deck = spice::fill_template(deck_template, fields, "device_drive.sp");
    check_junctions(kit, run.deck, run_name);

    // Every width and meter expected once
    run.rules.temperatures.assign(1, corner.temperature);
    for (std::size_t i = 1; i <= widths.size(); ++i) {
        run.rules.expected.push_back(fmt::format("w_{}", i));
        for (int n = 1; n <= max_stack; ++n) {
            run.rules.expected.push_back(key("a", n, int(i)));
            run.rules.expected.push_back(key("b", n, int(i)));
        }
    }
    return run;
}

double positive_result(const spice::LogResult& log, const std::string& name, const std::string& sweep) {
    auto found = log.values.find(name);
    if (found == log.values.end()) throw Error(fmt::format("{}: no result {}", sweep, name));
    if (!(found->second > 0) || !std::isfinite(found->second))
        throw Error(fmt::format("{}: result {} = {} is not a positive number", sweep, name, found->second));
    return found->second;
}

std::vector<DrivePoint> read_drive(const spice::LogResult& log, const std::vector<double>& widths) {
    auto value = [&](const std::string& name) { return positive_result(log, name, "drive sweep"); };

    std::vector<DrivePoint> out;
    for (std::size_t i = 0; i < widths.size(); ++i) {
        // Width as the model received it
        DrivePoint point;
        point.width = value(fmt::format("w_{}", i + 1));
        if (std::abs(point.width / widths[i] - 1) > 1e-4)
            throw Error(fmt::format("drive sweep: the model received W = {:.6g} m where {:.6g} m was asked",
                                    point.width, widths[i]));

        // Currents of every stack
        for (int n = 1; n <= max_stack; ++n) {
            point.half_gate[n - 1] = value(key("a", n, int(i + 1)));
            point.half_drain[n - 1] = value(key("b", n, int(i + 1)));
        }
        out.push_back(point);
    }
    return out;
}

}  // namespace ileff::devices
