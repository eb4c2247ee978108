// ======================================================================
// step.cpp  device step: sweeps and fits of one kit
// ======================================================================
#include "devices/step.h"

#include <fmt/format.h>

#include "kit/error.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/run.h"

namespace ileff::devices {

DeviceFits fit_device(Polarity polarity, const std::string& model, double vdd, const std::vector<double>& widths,
                      const std::vector<DrivePoint>& points) {
    DeviceFits fits;
    fits.polarity = polarity;
    fits.model = model;
    fits.widths = widths;
    fits.points = points;

    // R_EFF of one device, and of each stack against it
    for (const auto& point : points) {
        double single = effective_resistance(vdd, point.half_gate[0], point.half_drain[0]);
        fits.resistances.push_back(single);
        for (int n = 2; n <= max_stack; ++n) {
            double stacked = effective_resistance(vdd, point.half_gate[n - 1], point.half_drain[n - 1]);
            fits.stack_points.push_back({n, point.width, stacked / single});
        }
    }

    // Fields
    fits.eff_res_width = fit_per_width(widths, fits.resistances);
    fits.stack_ratio = fit_stack_ratio(fits.stack_points);
    return fits;
}

void check_midpoints(DeviceFits& fits, double vdd, const std::vector<double>& widths,
                     const std::vector<DrivePoint>& points) {
    fits.midpoint_widths = widths;
    fits.midpoint_points = points;
    for (std::size_t i = 0; i < points.size(); ++i) {
        // Width field against the single device
        const auto& point = points[i];
        double single = effective_resistance(vdd, point.half_gate[0], point.half_drain[0]);
        fits.eff_res_width.checks.push_back(fits.eff_res_width.value / widths[i] / single - 1);

        // Stack ratio from the measured single device
        for (int n = 2; n <= max_stack; ++n) {
            double stacked = effective_resistance(vdd, point.half_gate[n - 1], point.half_drain[n - 1]);
            fits.stack_ratio.checks.push_back(single * (1 + (n - 1) * fits.stack_ratio.value) / stacked - 1);
        }
    }
    judge(fits.eff_res_width);
    judge(fits.stack_ratio);
}

std::vector<DeviceResult> characterise_devices(const Kit& kit, const std::vector<const Corner*>& corners,
                                               const std::vector<std::string>& cells, const Options& options) {
    // Fit widths of each type, a finger each
    std::vector<Polarity> polarities = {Polarity::nmos, Polarity::pmos};
    std::vector<std::optional<WidthSpan>> spans;
    std::vector<std::vector<double>> widths, checks;
    std::optional<spice::Netlist> netlist;
    for (Polarity polarity : polarities) {
        if (options.widths) {
            spans.emplace_back();
            widths.push_back(*options.widths);
            checks.emplace_back();
            continue;
        }
        if (!netlist) netlist = spice::Netlist::read(kit.netlist);
        WidthSpan span = read_span(kit, *netlist, cells, device_model(kit, polarity));
        widths.push_back(fit_widths(span.smallest.width, span.largest.width));
        checks.push_back(midpoints(widths.back()));
        spans.push_back(std::move(span));
    }

    // One deck a corner and type, the midpoints after the fit widths
    std::string deck_template = spice::read_template(options.decks / "device_drive.sp");
    std::vector<std::vector<double>> swept;
    for (std::size_t p = 0; p < polarities.size(); ++p) {
        swept.push_back(widths[p]);
        swept.back().insert(swept.back().end(), checks[p].begin(), checks[p].end());
    }
    std::vector<spice::Run> runs;
    for (const Corner* corner : corners)
        for (std::size_t p = 0; p < polarities.size(); ++p)
            runs.push_back(drive_run(kit, *corner, polarities[p], swept[p], deck_template,
                                     fmt::format("{}/{}/devices/{}", kit.name, corner->name,
                                                 polarity_name(polarities[p]))));
    spice::Runner runner(options.runs, kit, options.jobs, options.progress);
    auto outcomes = runner.run(runs);

    // Fits per corner and type
    std::vector<DeviceResult> results;
    std::size_t index = 0;
    for (const Corner* corner : corners) {
        DeviceResult result;
        result.corner = corner;
        for (std::size_t p = 0; p < polarities.size(); ++p, ++index) {
            const auto& outcome = outcomes[index];
            try {
                auto points = read_drive(outcome.log, swept[p]);
                std::vector<DrivePoint> fit_points(points.begin(), points.begin() + widths[p].size());
                std::vector<DrivePoint> check_points(points.begin() + widths[p].size(), points.end());
                DeviceFits fits =
                    fit_device(polarities[p], device_model(kit, polarities[p]), kit.vdd, widths[p], fit_points);
                check_midpoints(fits, kit.vdd, checks[p], check_points);
                fits.span = spans[p];
                result.devices.push_back(std::move(fits));
            } catch (const Error& error) {
                throw Error(fmt::format("{} (run folder {})", error.what(), outcome.folder.string()));
            }
            result.processes += 1;
            result.dc_points += int(swept[p].size()) * 2;
        }
        results.push_back(std::move(result));
    }
    return results;
}

}  // namespace ileff::devices
