// ======================================================================
// devices.cpp  fit report of the device step
// ======================================================================
#include "report/devices.h"

#include <algorithm>
#include <cmath>
#include <utility>

#include <boost/histogram.hpp>
#include <fmt/format.h>

namespace ileff::report {

namespace {

using devices::DeviceFits;
using devices::Fit;
using devices::polarity_field;

// Histogram bins: 2.5% wide inside the bound, one row past it on each side
constexpr int histogram_bins = 4;
constexpr double histogram_edge = 5.0;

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

// Table rows in width order, fit points ahead of midpoints of equal width
struct Row {
    double key = 0;
    bool midpoint = false;
    std::string text;
};

std::string sorted_rows(std::vector<Row> rows) {
    std::stable_sort(rows.begin(), rows.end(), [](const Row& a, const Row& b) {
        return a.key != b.key ? a.key < b.key : (!a.midpoint && b.midpoint);
    });
    std::string out;
    for (const auto& row : rows) out += row.text;
    return out;
}

const char* point_kind(bool midpoint) { return midpoint ? "mid" : "fit"; }

// Title line of a field: value, verdict and both worst errors
std::string field_title(const std::string& name, const std::string& value, const Fit& fit) {
    return fmt::format("  {} = {}: {}, worst residual {:+.2f}%, worst midpoint error {:+.2f}%\n", name, value,
                       fit.accepted ? "written" : "left out (past 5%)", 100 * fit.worst_residual(),
                       100 * fit.worst_check_error());
}

}  // namespace

std::string error_histograms(const std::vector<double>& residuals, const std::vector<double>& checks) {
    namespace bh = boost::histogram;
    auto count = [](const std::vector<double>& errors) {
        auto histogram =
            bh::make_histogram(bh::axis::regular<>(histogram_bins, -histogram_edge, histogram_edge));
        for (double error : errors) histogram(100 * error);
        std::vector<int> counts;
        for (auto&& bin : bh::indexed(histogram, bh::coverage::all)) counts.push_back(int(*bin));
        return counts;
    };
    auto fitted = count(residuals);
    auto unseen = count(checks);
    std::size_t bar = std::max<std::size_t>({residuals.size(), checks.size(), 9});

    // Rows from below the bound to past it
    std::string out = fmt::format("    {:<16} {:<{}} {}\n", "error %", "fit points", bar + 4, "midpoints");
    for (std::size_t i = 0; i < fitted.size(); ++i) {
        std::string label;
        if (i == 0)
            label = fmt::format("below {:+.1f}", -histogram_edge);
        else if (i + 1 == fitted.size())
            label = fmt::format("{:+.1f} and above", histogram_edge);
        else {
            double lower = -histogram_edge + (i - 1) * 2 * histogram_edge / histogram_bins;
            label = fmt::format("{:+.1f} to {:+.1f}", lower, lower + 2 * histogram_edge / histogram_bins);
        }
        std::string row = fmt::format("    {:<16} {:>3} {:<{}} {:>3} {}", label, fitted[i],
                                      std::string(fitted[i], '#'), bar, unseen[i], std::string(unseen[i], '#'));
        out += row.substr(0, row.find_last_not_of(' ') + 1) + "\n";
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
    out += "\nEvery field holds for one finger between the smallest and the largest fit width of\n"
           "its type, and a wider device is several fingers in parallel. Each table lists the fit\n"
           "points and the geometric midpoints between them (mid) in width order; error % is\n"
           "model / measured - 1.\n";

    for (const auto& device : result.devices) {
        std::string type = polarity_field(device.polarity);
        out += fmt::format("\n{} ({})\n", type, device.model);
        out += span_lines(device);

        // Effective resistance
        const Fit& width_fit = device.eff_res_width;
        out += "\n" + field_title(type + "->EffResWidth", fmt::format("{:.4e} ohm m", width_fit.value), width_fit);
        out += fmt::format("    {:>7} {:>5} {:>12} {:>12} {:>11} {:>11} {:>8}\n", "W (um)", "point", "I_a (A)",
                           "I_b (A)", "R_EFF (ohm)", "model", "error %");
        std::vector<Row> rows;
        auto resistance_row = [&](double width, const devices::DrivePoint& point, double measured, double error,
                                  bool midpoint) {
            rows.push_back({width, midpoint,
                            fmt::format("    {:>7.4f} {:>5} {:>12.5e} {:>12.5e} {:>11.1f} {:>11.1f} {:>+8.2f}\n",
                                        width * 1e6, point_kind(midpoint), point.half_gate[0], point.half_drain[0],
                                        measured, width_fit.value / width, 100 * error)});
        };
        for (std::size_t i = 0; i < device.points.size(); ++i)
            resistance_row(device.widths[i], device.points[i], device.resistances[i], width_fit.residuals[i], false);
        for (std::size_t i = 0; i < device.midpoint_points.size(); ++i)
            resistance_row(device.midpoint_widths[i], device.midpoint_points[i], device.midpoint_resistances[i],
                           width_fit.checks[i], true);
        out += sorted_rows(rows);
        out += "    I_a at |VGS| = VDD/2 and |VDS| = VDD, I_b at |VGS| = VDD and |VDS| = VDD/2;\n"
               "    model R_EFF = EffResWidth / W\n";
        out += error_histograms(width_fit.residuals, width_fit.checks);

        // Stack ratio
        const Fit& stack_fit = device.stack_ratio;
        out += "\n" + field_title(type + "->EffResStackRatio", fmt::format("{:.4f}", stack_fit.value), stack_fit);
        out += fmt::format("    {:>7} {:>5} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8}\n", "W (um)", "point", "R2/R1",
                           "error %", "R3/R1", "error %", "R4/R1", "error %");
        rows.clear();
        // Three stacks a width, in the order of the points and of the errors
        auto stack_rows = [&](const std::vector<devices::StackPoint>& points, const std::vector<double>& errors,
                              bool midpoint) {
            for (std::size_t i = 0; i + 2 < points.size(); i += 3)
                rows.push_back(
                    {points[i].width, midpoint,
                     fmt::format("    {:>7.4f} {:>5} {:>8.4f} {:>+8.2f} {:>8.4f} {:>+8.2f} {:>8.4f} {:>+8.2f}\n",
                                 points[i].width * 1e6, point_kind(midpoint), points[i].ratio, 100 * errors[i],
                                 points[i + 1].ratio, 100 * errors[i + 1], points[i + 2].ratio,
                                 100 * errors[i + 2])});
        };
        stack_rows(device.stack_points, stack_fit.residuals, false);
        stack_rows(device.midpoint_stack_points, stack_fit.checks, true);
        out += sorted_rows(rows);
        out += fmt::format("    stacks at the same bias; model 1 + (n - 1) x {:.4f}\n", stack_fit.value);
        out += error_histograms(stack_fit.residuals, stack_fit.checks);
    }

    // Capacitance
    const auto& capacitance = result.capacitance;
    double base = capacitance.inverter.nmos_width + capacitance.inverter.pmos_width;
    out += fmt::format("\nGate and drain capacitance ({} scaled, Wn {:.4g} um, Wp {:.4g} um)\n\n",
                       capacitance.inverter.cell, capacitance.inverter.nmos_width * 1e6,
                       capacitance.inverter.pmos_width * 1e6);
    out += field_title("Gate->CapPerWidth", fmt::format("{:.4e} F/m", capacitance.gate.value), capacitance.gate);
    out += field_title("Drain->CapPerWidth", fmt::format("{:.4e} F/m", capacitance.drain.value), capacitance.drain);
    out += fmt::format("    {:>7} {:>5} {:>12} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8}\n", "scale", "point",
                       "Wn + Wp (um)", "Qg (fC)", "model", "error %", "Qd (fC)", "model", "error %");
    std::vector<Row> rows;
    auto cap_row = [&](const devices::CapPoint& point, double gate, double drain, bool midpoint) {
        double width = point.scale * base;
        rows.push_back({point.scale, midpoint,
                        fmt::format("    {:>7.4f} {:>5} {:>12.4f} {:>8.4f} {:>8.4f} {:>+8.2f} {:>8.4f} {:>8.4f} "
                                    "{:>+8.2f}\n",
                                    point.scale, point_kind(midpoint), width * 1e6, point.gate * 1e15,
                                    capacitance.gate.value * width * kit.vdd * 1e15, 100 * gate, point.drain * 1e15,
                                    capacitance.drain.value * width * kit.vdd * 1e15, 100 * drain)});
    };
    for (std::size_t i = 0; i < capacitance.points.size(); ++i)
        cap_row(capacitance.points[i], capacitance.gate.residuals[i], capacitance.drain.residuals[i], false);
    for (std::size_t i = 0; i < capacitance.midpoints.size(); ++i)
        cap_row(capacitance.midpoints[i], capacitance.gate.checks[i], capacitance.drain.checks[i], true);
    out += sorted_rows(rows);
    out += "    charge from the source over a full swing; model field x (Wn + Wp) x VDD\n";
    out += "  Gate->CapPerWidth\n";
    out += error_histograms(capacitance.gate.residuals, capacitance.gate.checks);
    out += "  Drain->CapPerWidth\n";
    out += error_histograms(capacitance.drain.residuals, capacitance.drain.checks);

    // Off state of each type
    for (const auto& device : result.devices) {
        std::string type = polarity_field(device.polarity);
        const auto& off = device.off_current;
        out += fmt::format("\n{} off state ({}), source current at gmin {:g} S\n\n", type, device.model,
                           devices::off_gmin);
        out += field_title(type + "->OffCurrent",
                           fmt::format("{:.4e} A/m, MinOffCurrent = {:.4e} A", off.per_width, off.minimum), off.fit);
        out += field_title(type + "->SubthresholdSwing", fmt::format("{:.5f} V/dec", device.swing.value),
                           device.swing);
        out += field_title(type + "->DIBL", fmt::format("{:.5f} V/V", device.dibl_factor.value), device.dibl_factor);
        out += field_title(type + "->SubthresholdTempSwing",
                           fmt::format("{:.3f} K/dec", device.temperature_swing.value), device.temperature_swing);
        out += fmt::format("    {:>7} {:>5} {:>11} {:>11} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8} {:>8}\n", "W (um)",
                           "point", "I_OFF (A)", "model", "error %", "S V/dec", "error %", "DIBL", "error %",
                           "TS K/dec", "error %");
        rows.clear();
        auto off_row = [&](const devices::OffPoint& point, double swing, double factor, double temperature,
                           const Fit* errors[4], std::size_t i, bool midpoint) {
            auto error = [&](int k) { return 100 * (midpoint ? errors[k]->checks[i] : errors[k]->residuals[i]); };
            rows.push_back(
                {point.width, midpoint,
                 fmt::format("    {:>7.4f} {:>5} {:>11.4e} {:>11.4e} {:>+8.2f} {:>8.5f} {:>+8.2f} {:>8.5f} "
                             "{:>+8.2f} {:>8.3f} {:>+8.2f}\n",
                             point.width * 1e6, point_kind(midpoint), point.off(), off.at(point.width), error(0),
                             swing, error(1), factor, error(2), temperature, error(3))});
        };
        const Fit* errors[4] = {&off.fit, &device.swing, &device.dibl_factor, &device.temperature_swing};
        for (std::size_t i = 0; i < device.off_points.size(); ++i)
            off_row(device.off_points[i], device.swings[i], device.dibls[i], device.temperature_swings[i], errors, i,
                    false);
        for (std::size_t i = 0; i < device.off_midpoints.size(); ++i)
            off_row(device.off_midpoints[i], device.midpoint_swings[i], device.midpoint_dibls[i],
                    device.midpoint_temperature_swings[i], errors, i, true);
        out += sorted_rows(rows);
        out += "    model max(OffCurrent x W, MinOffCurrent); S, DIBL and TS take the value above;\n"
               "    TS of a fit width from T - 20, -10, +10 and +20 K, of a midpoint from T -+ 5 K\n";
        out += fmt::format("    largest change of I_OFF at gmin {:g} S: {:.3f}%, against {:g}%\n",
                           devices::off_gmin_low, 100 * device.gmin_change, 100 * devices::gmin_agreement);
        for (const auto& [name, fit] : {std::pair<const char*, const Fit*>{"OffCurrent", &off.fit},
                                        {"SubthresholdSwing", &device.swing},
                                        {"DIBL", &device.dibl_factor},
                                        {"SubthresholdTempSwing", &device.temperature_swing}}) {
            out += fmt::format("  {}->{}\n", type, name);
            out += error_histograms(fit->residuals, fit->checks);
        }
    }

    // Method note
    out += "\nThe source junction of the off-state decks sits at 0 V, where gmin carries next to\n"
           "no current, and PSP models (ihp-sg13g2) take no gmin at all, so the gmin check can fail\n"
           "only for a current read at another terminal of a model that uses gmin. A field whose\n"
           "worst residual or midpoint error passes 5% is left out of the technology file.\n";
    return out;
}

}  // namespace ileff::report
