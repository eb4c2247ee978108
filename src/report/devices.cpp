// ======================================================================
// devices.cpp  fit report of the device step
// ======================================================================
#include "report/devices.h"

#include <cmath>
#include <tuple>
#include <utility>

#include <boost/histogram.hpp>
#include <fmt/format.h>

namespace ileff::report {

namespace {

using devices::DeviceFits;
using devices::polarity_field;

std::string span_lines(const DeviceFits& device) {
    if (!device.span) return "  widths given on the command line, not read from cells\n";
    const auto& span = *device.span;
    std::string out = fmt::format("  span         {:.4g} to {:.4g} um, one finger each, over {} instances\n",
                                  span.smallest.width * 1e6, span.largest.width * 1e6, span.widths.size());
    out += fmt::format("  narrowest    {} {}\n", span.smallest.cell, span.smallest.instance);
    out += fmt::format("  widest       {} {}\n", span.largest.cell, span.largest.instance);
    out += "  cells       ";
    for (const auto& cell : span.cells) out += " " + cell;
    return out + "\n";
}

}  // namespace

std::string residual_histogram(const std::vector<double>& residuals) {
    namespace bh = boost::histogram;
    auto histogram = bh::make_histogram(bh::axis::regular<>(10, -5.0, 5.0));
    for (double residual : residuals) histogram(100 * residual);

    std::string out;
    for (auto&& bin : bh::indexed(histogram, bh::coverage::all)) {
        int count = int(*bin);
        std::string label;
        if (bin.index() < 0)
            label = "    below -5.0%";
        else if (bin.index() >= 10)
            label = "+5.0% and above";
        else
            label = fmt::format("{:+5.1f} to {:+5.1f}%", bin.bin().lower(), bin.bin().upper());
        out += fmt::format("    {} {:>3} {}\n", label, count, std::string(count, '#'));
    }
    return out;
}

std::string device_fits(const Kit& kit, const devices::DeviceResult& result) {
    const Corner& corner = *result.corner;

    // Heading
    std::string out;
    out += "Ileff device fit report (written by ileff devices)\n\n";
    out += fmt::format("kit          {}\n", kit.process);
    out += fmt::format("corner       {}, {} C, {} V\n", corner.name, corner.temperature, kit.vdd);
    out += fmt::format("ngspice      {}, {} processes, {} DC points, {} transients\n",
                       result.ngspice_version.empty() ? "version not read" : result.ngspice_version, result.processes,
                       result.dc_points, result.transients);

    for (const auto& device : result.devices) {
        // Span and widths
        std::string field = polarity_field(device.polarity);
        out += fmt::format("\n{} ({})\n", field, device.model);
        out += span_lines(device);

        // Points
        out += fmt::format("\n  {:>9} {:>12} {:>12} {:>11} {:>9}   {:>8} {:>8} {:>8}\n", "W (um)", "I_a (A)", "I_b (A)",
                           "R_EFF (ohm)", "resid %", "R2/R1", "R3/R1", "R4/R1");
        for (std::size_t i = 0; i < device.points.size(); ++i) {
            const auto& point = device.points[i];
            out += fmt::format("  {:>9.4f} {:>12.5e} {:>12.5e} {:>11.1f} {:>+9.2f}   {:>8.4f} {:>8.4f} {:>8.4f}\n",
                               device.widths[i] * 1e6, point.half_gate[0], point.half_drain[0], device.resistances[i],
                               100 * device.eff_res_width.residuals[i], device.stack_points[3 * i].ratio,
                               device.stack_points[3 * i + 1].ratio, device.stack_points[3 * i + 2].ratio);
        }
        out += "  I_a at |VGS| = VDD/2, |VDS| = VDD; I_b at |VGS| = VDD, |VDS| = VDD/2; stacks at the same bias\n";

        // Midpoints
        if (!device.midpoint_widths.empty()) {
            out += fmt::format("\n  Midpoint widths, not fitted: error of each field in %\n");
            out += fmt::format("  {:>9} {:>11} {:>9}   {:>8} {:>8} {:>8}\n", "W (um)", "R_EFF (ohm)", "width",
                               "n = 2", "n = 3", "n = 4");
            for (std::size_t i = 0; i < device.midpoint_points.size(); ++i) {
                const auto& point = device.midpoint_points[i];
                out += fmt::format("  {:>9.4f} {:>11.1f} {:>+9.2f}   {:>+8.2f} {:>+8.2f} {:>+8.2f}\n",
                                   device.midpoint_widths[i] * 1e6,
                                   devices::effective_resistance(kit.vdd, point.half_gate[0], point.half_drain[0]),
                                   100 * device.eff_res_width.checks[i], 100 * device.stack_ratio.checks[3 * i],
                                   100 * device.stack_ratio.checks[3 * i + 1],
                                   100 * device.stack_ratio.checks[3 * i + 2]);
            }
        }

        // Fits and histograms
        for (const auto& [name, fit, format] :
             {std::tuple<const char*, const devices::Fit*, const char*>{"EffResWidth", &device.eff_res_width,
                                                                        "{:.4e} ohm m"},
              {"EffResStackRatio", &device.stack_ratio, "{:.4f}"}}) {
            out += fmt::format("\n  {}->{} = {}, worst residual {:+.2f}% over {} points, worst midpoint error "
                               "{:+.2f}% over {}, {}\n",
                               field, name, fmt::format(fmt::runtime(format), fit->value), 100 * fit->worst_residual(),
                               fit->residuals.size(), 100 * fit->worst_check_error(), fit->checks.size(),
                               fit->accepted ? "written" : "left out (past 5%)");
            out += residual_histogram(fit->residuals);
        }
    }

    // Capacitance
    const auto& capacitance = result.capacitance;
    out += fmt::format("\nGate and drain capacitance ({} scaled, Wn {:.4g} um, Wp {:.4g} um)\n",
                       capacitance.inverter.cell, capacitance.inverter.nmos_width * 1e6,
                       capacitance.inverter.pmos_width * 1e6);
    out += fmt::format("\n  {:>7} {:>14} {:>11} {:>11} {:>9} {:>9}\n", "scale", "Wn + Wp (um)", "Qg (fC)", "Qd (fC)",
                       "gate %", "drain %");
    auto cap_row = [&](const devices::CapPoint& point, double gate, double drain, const char* mark) {
        double base = capacitance.inverter.nmos_width + capacitance.inverter.pmos_width;
        out += fmt::format("  {:>7.4f} {:>14.4f} {:>11.4f} {:>11.4f} {:>+9.2f} {:>+9.2f}{}\n", point.scale,
                           point.scale * base * 1e6, point.gate * 1e15, point.drain * 1e15, 100 * gate, 100 * drain,
                           mark);
    };
    for (std::size_t i = 0; i < capacitance.points.size(); ++i)
        cap_row(capacitance.points[i], capacitance.gate.residuals[i], capacitance.drain.residuals[i], "");
    for (std::size_t i = 0; i < capacitance.midpoints.size(); ++i)
        cap_row(capacitance.midpoints[i], capacitance.gate.checks[i], capacitance.drain.checks[i], "  midpoint");
    out += "  Charge from the source over a full swing; % is the field's error at that point\n";
    for (const auto& [name, fit] : {std::pair<const char*, const devices::Fit*>{"Gate->CapPerWidth", &capacitance.gate},
                                    {"Drain->CapPerWidth", &capacitance.drain}}) {
        out += fmt::format("\n  {} = {:.4e} F/m, worst residual {:+.2f}% over {} points, worst midpoint error "
                           "{:+.2f}% over {}, {}\n",
                           name, fit->value, 100 * fit->worst_residual(), fit->residuals.size(),
                           100 * fit->worst_check_error(), fit->checks.size(),
                           fit->accepted ? "written" : "left out (past 5%)");
        out += residual_histogram(fit->residuals);
    }

    // Off state of each type
    for (const auto& device : result.devices) {
        std::string field = polarity_field(device.polarity);
        out += fmt::format("\n{} off state ({}), source current at gmin 1e-15 S\n", field, device.model);
        out += fmt::format("\n  {:>9} {:>12} {:>12} {:>8} {:>9} {:>9} {:>10}\n", "W (um)", "I_OFF (A)", "model (A)",
                           "model %", "S (V/dec)", "DIBL", "TS (K/dec)");
        for (std::size_t i = 0; i < device.off_points.size(); ++i) {
            const auto& point = device.off_points[i];
            out += fmt::format("  {:>9.4f} {:>12.4e} {:>12.4e} {:>+8.2f} {:>9.5f} {:>9.5f} {:>10.3f}\n",
                               point.width * 1e6, point.off(), device.off_current.at(point.width),
                               100 * device.off_current.fit.residuals[i], device.swings[i], device.dibls[i],
                               device.temperature_swings[i]);
        }
        for (std::size_t i = 0; i < device.off_midpoints.size(); ++i) {
            const auto& point = device.off_midpoints[i];
            out += fmt::format("  {:>9.4f} {:>12.4e} {:>12.4e} {:>+8.2f}   midpoint: S {:+.2f}%, DIBL {:+.2f}%, "
                               "TS {:+.2f}%\n",
                               point.width * 1e6, point.off(), device.off_current.at(point.width),
                               100 * device.off_current.fit.checks[i], 100 * device.swing.checks[i],
                               100 * device.dibl_factor.checks[i], 100 * device.temperature_swing.checks[i]);
        }
        out += "  The model column is max(OffCurrent x W, MinOffCurrent). At the midpoints TS is\n"
               "  checked against the pair at T - 5 K and T + 5 K.\n";
        out += fmt::format("  Largest change of I_OFF at gmin 1e-16 S: {:.3f}%, against 1%\n",
                           100 * device.gmin_change);
        out += "  The source junction sits at 0 V, where gmin carries next to no current, and PSP\n"
               "  models (ihp-sg13g2) take no gmin at all, so this check can fail only for a current\n"
               "  read at another terminal of a model that uses gmin.\n";

        for (const auto& [name, fit, value] :
             {std::tuple<std::string, const devices::Fit*, std::string>{
                  "OffCurrent", &device.off_current.fit,
                  fmt::format("{:.4e} A/m, MinOffCurrent = {:.4e} A", device.off_current.per_width,
                              device.off_current.minimum)},
              {"SubthresholdSwing", &device.swing, fmt::format("{:.5f} V/dec", device.swing.value)},
              {"DIBL", &device.dibl_factor, fmt::format("{:.5f} V/V", device.dibl_factor.value)},
              {"SubthresholdTempSwing", &device.temperature_swing,
               fmt::format("{:.3f} K/dec", device.temperature_swing.value)}}) {
            out += fmt::format("\n  {}->{} = {}, worst residual {:+.2f}% over {} points, worst midpoint error "
                               "{:+.2f}% over {}, {}\n",
                               field, name, value, 100 * fit->worst_residual(), fit->residuals.size(),
                               100 * fit->worst_check_error(), fit->checks.size(),
                               fit->accepted ? "written" : "left out (past 5%)");
            out += residual_histogram(fit->residuals);
        }
    }

    // Method note
    out += "\nResiduals are predicted / measured - 1 of each field at its fit points: R_EFF at each\n"
           "fit width, R_EFF(n) for n = 2 to 4 predicted from the measured single device at the\n"
           "same width, charge over swing at each scale factor, and the off-state values at each\n"
           "fit width. The midpoint errors are the same at the geometric midpoints of the fit\n"
           "widths and scale factors. A field whose worst residual or midpoint error passes 5% is\n"
           "left out of the technology file.\n";
    return out;
}

}  // namespace ileff::report
