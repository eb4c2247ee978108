// ======================================================================
// off.cpp  off-state sweeps: leakage, swing, DIBL, temperature
// ======================================================================
#include "devices/off.h"

#include <cmath>

#include <fmt/format.h>

#include "kit/error.h"
#include "spice/deck.h"

namespace ileff::devices {

std::vector<double> swing_voltages(double vdd) {
    std::vector<double> out;
    for (int k = 0; k < gate_points; ++k) out.push_back(k * vdd / 100);
    return out;
}

spice::Run off_run(const Kit& kit, const Corner& corner, Polarity polarity, const std::vector<double>& widths,
                   const std::string& deck_template, const std::string& run_name) {
    if (widths.empty()) throw Error("off-state sweep: no widths");
    bool nmos = polarity == Polarity::nmos;
    double vdd = kit.vdd;
    double rail = nmos ? 0 : vdd;

    // |VGS| steps away from the rail, |VDS| = VDD
    double direction = nmos ? 1 : -1;
    std::string gate_currents;
    for (int k = 0; k < gate_points; ++k)
        gate_currents += fmt::format("  let value = current[{0}]\n  echo \"ileff: s{0}_$index = $&value\"\n", k);

    // Temperatures, each set again after the operating points above
    std::string temperatures;
    for (std::size_t k = 0; k < temperature_offsets.size(); ++k)
        temperatures += fmt::format(
            "  let celsius = {0} + {1}\n  option temp = $&celsius\n  op\n  let current = abs(i(vsource))\n"
            "  echo \"ileff: t{2}_$index = $&current\"\n",
            spice::spice_number(corner.temperature), spice::spice_number(temperature_offsets[k]), k + 1);

    // Deck
    spice::Run run;
    run.name = run_name;
    auto fields = deck_fields(kit, corner, polarity_name(polarity) + " off state");
    fields.insert({{"width", spice::spice_number(widths.front() / kit.geometry_unit)},
                   {"drain", spice::spice_number(vdd - rail)},
                   {"half_drain", spice::spice_number(vdd / 2)},
                   {"rail", spice::spice_number(rail)},
                   {"device", device_line(kit, polarity, "dev", "d", "g", "s", "b")},
                   {"gmin", spice::spice_number(off_gmin)},
                   {"gmin_low", spice::spice_number(off_gmin_low)},
                   {"widths", number_list(widths, kit.geometry_unit)},
                   {"gate_start", spice::spice_number(rail)},
                   {"gate_stop", spice::spice_number(rail + direction * vdd / 10)},
                   {"gate_step", spice::spice_number(direction * vdd / 100)},
                   {"gate_currents", gate_currents},
                   {"temperatures", temperatures}});
    run.deck = spice::fill_template(deck_template, fields, "device_off.sp");
    check_junctions(kit, run.deck, run_name);

    // Every width, current and temperature expected once; the sweep, the
    // half-drain and the gmin points must run at the corner itself
    run.rules.temperatures.assign(1, corner.temperature);
    for (double offset : temperature_offsets) run.rules.temperatures.push_back(corner.temperature + offset);
    for (std::size_t i = 1; i <= widths.size(); ++i) {
        run.rules.sequence.insert(run.rules.sequence.end(), 3, corner.temperature);
        for (double offset : temperature_offsets) run.rules.sequence.push_back(corner.temperature + offset);
        for (int k = 0; k < gate_points; ++k) run.rules.expected.push_back(fmt::format("s{}_{}", k, i));
        run.rules.expected.push_back(fmt::format("h_{}", i));
        run.rules.expected.push_back(fmt::format("g_{}", i));
        for (std::size_t k = 1; k <= temperature_offsets.size(); ++k)
            run.rules.expected.push_back(fmt::format("t{}_{}", k, i));
    }
    return run;
}

std::vector<OffPoint> read_off(const spice::LogResult& log, const std::vector<double>& widths) {
    auto value = [&](const std::string& name) { return positive_result(log, name, "off-state sweep"); };

    std::vector<OffPoint> out;
    for (std::size_t i = 0; i < widths.size(); ++i) {
        OffPoint point;
        point.width = widths[i];
        for (int k = 0; k < gate_points; ++k) point.gate[k] = value(fmt::format("s{}_{}", k, i + 1));
        point.half_drain = value(fmt::format("h_{}", i + 1));
        point.low_gmin = value(fmt::format("g_{}", i + 1));
        for (std::size_t k = 0; k < temperature_offsets.size(); ++k)
            point.temperatures[k] = value(fmt::format("t{}_{}", k + 1, i + 1));

        // Channel current, not gmin
        if (std::abs(point.low_gmin / point.off() - 1) > gmin_agreement)
            throw Error(fmt::format("off-state sweep: at W = {:.4g} um the off current moves from {:.4g} A to {:.4g} A "
                                    "at a tenfold lower gmin, more than {:.0f}%",
                                    widths[i] * 1e6, point.off(), point.low_gmin, 100 * gmin_agreement));
        out.push_back(point);
    }
    return out;
}

}  // namespace ileff::devices
