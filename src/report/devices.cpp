// ======================================================================
// devices.cpp  fit report of the device step
// ======================================================================
#include "report/devices.h"

#include <cmath>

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
    out += fmt::format("ngspice      {}, {} processes, {} DC points\n",
                       result.ngspice_version.empty() ? "version not read" : result.ngspice_version, result.processes,
                       result.dc_points);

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
                                   100 * device.stack_ratio.checks[3 * i + 1], 100 * device.stack_ratio.checks[3 * i + 2]);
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

    // Method note
    out += "\nResiduals are predicted / measured - 1 of R_EFF at each fit width, and of R_EFF(n) for\n"
           "n = 2 to 4 predicted from the measured single device at the same width. The midpoint\n"
           "errors are the same at the geometric midpoints of the fit widths. A field whose worst\n"
           "residual or midpoint error passes 5% is left out of the technology file.\n";
    return out;
}

}  // namespace ileff::report
