// ======================================================================
// cap.cpp  gate and drain charge of inverter-sized devices
// ======================================================================
#include "devices/cap.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "devices/sweep.h"
#include "kit/error.h"
#include "spice/deck.h"

namespace ileff::devices {

Inverter read_inverter(const Kit& kit, const spice::Netlist& netlist) {
    Inverter inverter;
    inverter.cell = kit.cell_name("inv_1");
    WidthSpan nmos = read_span(kit, netlist, {"inv_1"}, kit.nmos);
    WidthSpan pmos = read_span(kit, netlist, {"inv_1"}, kit.pmos);
    if (nmos.widths.size() != 1 || pmos.widths.size() != 1)
        throw Error(fmt::format("{} holds {} {} and {} {} devices, not one each", inverter.cell, nmos.widths.size(),
                                kit.nmos, pmos.widths.size(), kit.pmos));
    inverter.nmos_width = nmos.widths.front().width;
    inverter.pmos_width = pmos.widths.front().width;
    return inverter;
}

std::vector<double> scale_factors(const Inverter& inverter, const WidthSpan& nmos, const WidthSpan& pmos,
                                  int count) {
    double smallest = std::max(nmos.smallest.width / inverter.nmos_width, pmos.smallest.width / inverter.pmos_width);
    double largest = std::min(nmos.largest.width / inverter.nmos_width, pmos.largest.width / inverter.pmos_width);
    if (!(largest > smallest))
        throw Error(fmt::format("{} scaled from {:.4g} to {:.4g} leaves no span inside both device spans",
                                inverter.cell, smallest, largest));
    return fit_widths(smallest, largest, count);
}

spice::Run cap_run(const Kit& kit, const Corner& corner, const Inverter& inverter, const std::vector<double>& scales,
                   const std::string& deck_template, const std::string& run_name) {
    if (scales.empty()) throw Error("charge sweep: no scale factors");

    // Inverter and off pair with their own width parameters
    auto line = [&](Polarity polarity, const std::string& name, const std::string& drain, const std::string& gate,
                    const std::string& rail) {
        std::string text = device_line(kit, polarity, name, drain, gate, rail, rail);
        std::string width = polarity == Polarity::nmos ? "wn" : "wp";
        for (std::string::size_type at; (at = text.find("wdev")) != std::string::npos;) text.replace(at, 4, width);
        return text;
    };
    std::string inverter_lines =
        line(Polarity::nmos, "inverter_n", "out", "in", "0") + "\n" +
        line(Polarity::pmos, "inverter_p", "out", "in", "vdd");
    std::string pair_lines =
        line(Polarity::nmos, "off_n", "node", "0", "0") + "\n" + line(Polarity::pmos, "off_p", "node", "vdd", "vdd");

    // Deck
    spice::Run run;
    run.name = run_name;
    auto fields = deck_fields(kit, corner, "gate and drain charge");
    fields.insert({{"scale", spice::spice_number(scales.front())},
                   {"nmos_base", spice::spice_number(inverter.nmos_width / kit.geometry_unit)},
                   {"pmos_base", spice::spice_number(inverter.pmos_width / kit.geometry_unit)},
                   {"vdd", spice::spice_number(kit.vdd)},
                   {"ramp_start", spice::spice_number(ramp_start)},
                   {"ramp_end", spice::spice_number(ramp_start + ramp_time)},
                   {"inverter", inverter_lines},
                   {"off_pair", pair_lines},
                   {"scales", number_list(scales)},
                   {"step", spice::spice_number(charge_step)},
                   {"stop", spice::spice_number(charge_stop)}});
    run.deck = spice::fill_template(deck_template, fields, "device_cap.sp");
    check_junctions(kit, run.deck, run_name);

    // Both charges of every scale factor
    run.rules.temperatures.assign(1, corner.temperature);
    for (std::size_t i = 1; i <= scales.size(); ++i) {
        run.rules.expected.push_back(fmt::format("qg_{}", i));
        run.rules.expected.push_back(fmt::format("qd_{}", i));
    }
    run.transients = int(scales.size());
    return run;
}

std::vector<CapPoint> read_cap(const spice::LogResult& log, const std::vector<double>& scales) {
    auto value = [&](const std::string& name) { return positive_result(log, name, "charge sweep"); };
    std::vector<CapPoint> out;
    for (std::size_t i = 0; i < scales.size(); ++i)
        out.push_back({scales[i], value(fmt::format("qg_{}", i + 1)), value(fmt::format("qd_{}", i + 1))});
    return out;
}

}  // namespace ileff::devices
