// ======================================================================
// step.cpp  device step: sweeps and fits of one kit
// ======================================================================
#include "devices/step.h"

#include <algorithm>
#include <cmath>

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
        fits.midpoint_resistances.push_back(single);
        fits.eff_res_width.checks.push_back(fits.eff_res_width.value / widths[i] / single - 1);

        // Stack ratio from the measured single device
        for (int n = 2; n <= max_stack; ++n) {
            double stacked = effective_resistance(vdd, point.half_gate[n - 1], point.half_drain[n - 1]);
            fits.midpoint_stack_points.push_back({n, widths[i], stacked / single});
            fits.stack_ratio.checks.push_back(single * (1 + (n - 1) * fits.stack_ratio.value) / stacked - 1);
        }
    }
    judge(fits.eff_res_width);
    judge(fits.stack_ratio);
}

void fit_off_state(DeviceFits& fits, double vdd, double kelvin, const std::vector<OffPoint>& points,
                   const std::vector<OffPoint>& midpoints) {
    fits.off_points = points;
    fits.off_midpoints = midpoints;
    auto voltages = swing_voltages(vdd);

    // Temperatures of the fit, +-10 and +-20 K
    std::vector<double> fit_kelvins;
    std::vector<std::size_t> fit_steps;
    for (std::size_t k = 0; k < temperature_offsets.size(); ++k)
        if (std::abs(temperature_offsets[k]) >= 10) {
            fit_kelvins.push_back(kelvin + temperature_offsets[k]);
            fit_steps.push_back(k);
        }
    auto swing_of = [&](const OffPoint& point) {
        return subthreshold_swing(voltages, std::vector<double>(point.gate.begin(), point.gate.end()));
    };
    auto temperature_swing_of = [&](const OffPoint& point) {
        std::vector<double> currents;
        for (std::size_t step : fit_steps) currents.push_back(point.temperatures[step]);
        return temperature_swing(fit_kelvins, currents);
    };

    // Per-width values and fits
    std::vector<double> widths, currents, ones;
    for (const auto& point : points) {
        widths.push_back(point.width);
        currents.push_back(point.off());
        double swing = swing_of(point);
        fits.swings.push_back(swing);
        fits.dibls.push_back(dibl(swing, vdd, point.off(), point.half_drain));
        fits.temperature_swings.push_back(temperature_swing_of(point));
        ones.push_back(1);
    }
    fits.off_current = fit_off_current(widths, currents);
    fits.swing = fit_proportional(ones, fits.swings);
    fits.dibl_factor = fit_proportional(ones, fits.dibls);
    fits.temperature_swing = fit_proportional(ones, fits.temperature_swings);

    // Midpoints: the swing from the T -+ 5 K pair
    std::size_t below = 0, above = 0;
    for (std::size_t k = 0; k < temperature_offsets.size(); ++k) {
        if (temperature_offsets[k] == -5) below = k;
        if (temperature_offsets[k] == 5) above = k;
    }
    for (const auto& point : midpoints) {
        fits.off_current.fit.checks.push_back(fits.off_current.at(point.width) / point.off() - 1);
        double swing = swing_of(point);
        double factor = dibl(swing, vdd, point.off(), point.half_drain);
        double pair =
            temperature_swing({kelvin - 5, kelvin + 5}, {point.temperatures[below], point.temperatures[above]});
        fits.midpoint_swings.push_back(swing);
        fits.midpoint_dibls.push_back(factor);
        fits.midpoint_temperature_swings.push_back(pair);
        fits.swing.checks.push_back(fits.swing.value / swing - 1);
        fits.dibl_factor.checks.push_back(fits.dibl_factor.value / factor - 1);
        fits.temperature_swing.checks.push_back(fits.temperature_swing.value / pair - 1);
    }
    for (Fit* fit : {&fits.off_current.fit, &fits.swing, &fits.dibl_factor, &fits.temperature_swing}) judge(*fit);

    // Largest move at the lower gmin
    for (const auto* group : {&points, &midpoints})
        for (const auto& point : *group)
            fits.gmin_change = std::max(fits.gmin_change, std::abs(point.low_gmin / point.off() - 1));
}

void fit_capacitance(CapFits& fits, double vdd, const std::vector<CapPoint>& points,
                     const std::vector<CapPoint>& midpoints) {
    fits.points = points;
    fits.midpoints = midpoints;
    double base = fits.inverter.nmos_width + fits.inverter.pmos_width;

    // Charge over swing against the total width
    std::vector<double> widths, gate, drain;
    for (const auto& point : points) {
        widths.push_back(point.scale * base);
        gate.push_back(point.gate / vdd);
        drain.push_back(point.drain / vdd);
    }
    fits.gate = fit_proportional(widths, gate);
    fits.drain = fit_proportional(widths, drain);
    for (const auto& point : midpoints) {
        fits.gate.checks.push_back(fits.gate.value * point.scale * base / (point.gate / vdd) - 1);
        fits.drain.checks.push_back(fits.drain.value * point.scale * base / (point.drain / vdd) - 1);
    }
    judge(fits.gate);
    judge(fits.drain);
}

std::vector<FieldFit> field_fits(const DeviceResult& result) {
    std::vector<FieldFit> out{{"Gate->CapPerWidth", &result.capacitance.gate},
                              {"Drain->CapPerWidth", &result.capacitance.drain}};
    for (const auto& device : result.devices) {
        std::string type = polarity_field(device.polarity) + "->";
        out.push_back({type + "EffResWidth", &device.eff_res_width});
        out.push_back({type + "EffResStackRatio", &device.stack_ratio});
        out.push_back({type + "OffCurrent and MinOffCurrent", &device.off_current.fit, 2});
        out.push_back({type + "SubthresholdSwing", &device.swing});
        out.push_back({type + "DIBL", &device.dibl_factor});
        out.push_back({type + "SubthresholdTempSwing", &device.temperature_swing});
    }
    return out;
}

int fields_left_out(const DeviceResult& result) {
    int count = 0;
    for (const auto& field : field_fits(result))
        if (!field.fit->accepted) count += field.fields;
    return count;
}

std::vector<DeviceResult> characterise_devices(const Kit& kit, const std::vector<const Corner*>& corners,
                                               const std::vector<std::string>& cells, const Options& options) {
    // Fit widths of each type, a finger each
    std::vector<Polarity> polarities = {Polarity::nmos, Polarity::pmos};
    std::vector<std::optional<WidthSpan>> spans;
    std::vector<std::vector<double>> widths, checks;
    std::optional<spice::Netlist> netlist = spice::Netlist::read(kit.netlist);
    for (Polarity polarity : polarities) {
        if (options.widths) {
            spans.emplace_back();
            widths.push_back(*options.widths);
            checks.emplace_back();
            continue;
        }
        WidthSpan span = read_span(kit, *netlist, cells, device_model(kit, polarity));
        widths.push_back(fit_widths(span.smallest.width, span.largest.width));
        checks.push_back(midpoints(widths.back()));
        spans.push_back(std::move(span));
    }

    // Inverter scale factors inside both spans; one factor when widths are given
    Inverter inverter = read_inverter(kit, *netlist);
    std::vector<double> scales{1.0}, scale_checks;
    if (!options.widths) {
        scales = scale_factors(inverter, *spans[0], *spans[1]);
        scale_checks = midpoints(scales);
    }
    std::vector<double> scales_swept = scales;
    scales_swept.insert(scales_swept.end(), scale_checks.begin(), scale_checks.end());

    // Decks of a corner: drive and off state of each type, then charge; the
    // midpoints follow the fit points in every sweep
    std::string deck_template = spice::read_template(options.decks / "device_drive.sp");
    std::string off_template = spice::read_template(options.decks / "device_off.sp");
    std::string cap_template = spice::read_template(options.decks / "device_cap.sp");
    std::vector<std::vector<double>> swept;
    for (std::size_t p = 0; p < polarities.size(); ++p) {
        swept.push_back(widths[p]);
        swept.back().insert(swept.back().end(), checks[p].begin(), checks[p].end());
    }
    std::vector<spice::Run> runs;
    for (const Corner* corner : corners) {
        std::string folder = fmt::format("{}/{}/devices", kit.name, corner->name);
        for (std::size_t p = 0; p < polarities.size(); ++p) {
            std::string name = polarity_name(polarities[p]);
            runs.push_back(drive_run(kit, *corner, polarities[p], swept[p], deck_template, folder + "/" + name));
            runs.push_back(off_run(kit, *corner, polarities[p], swept[p], off_template, folder + "/" + name + "_off"));
        }
        runs.push_back(cap_run(kit, *corner, inverter, scales_swept, cap_template, folder + "/charge"));
    }
    spice::Runner runner(options.runs, kit, options.jobs, options.progress);
    auto outcomes = runner.run(runs);

    // Fits per corner and type
    std::vector<DeviceResult> results;
    std::size_t index = 0;
    for (const Corner* corner : corners) {
        DeviceResult result;
        result.corner = corner;
        double kelvin = corner->temperature + 273.15;
        for (std::size_t p = 0; p < polarities.size(); ++p, index += 2) {
            const auto& drive = outcomes[index];
            const auto& off = outcomes[index + 1];
            std::size_t fitted = widths[p].size();

            // Drive fields
            DeviceFits fits;
            try {
                auto points = read_drive(drive.log, swept[p]);
                fits = fit_device(polarities[p], device_model(kit, polarities[p]), kit.vdd, widths[p],
                                  std::vector<DrivePoint>(points.begin(), points.begin() + fitted));
                check_midpoints(fits, kit.vdd, checks[p],
                                std::vector<DrivePoint>(points.begin() + fitted, points.end()));
                fits.span = spans[p];
            } catch (const Error& error) {
                throw Error(fmt::format("{} (run folder {})", error.what(), drive.folder.string()));
            }

            // Off-state fields
            try {
                auto points = read_off(off.log, swept[p]);
                fit_off_state(fits, kit.vdd, kelvin, std::vector<OffPoint>(points.begin(), points.begin() + fitted),
                              std::vector<OffPoint>(points.begin() + fitted, points.end()));
            } catch (const Error& error) {
                throw Error(fmt::format("{} (run folder {})", error.what(), off.folder.string()));
            }
            result.devices.push_back(std::move(fits));
            result.processes += 2;
            result.dc_points += int(swept[p].size()) * (2 + gate_points + 2 + int(temperature_offsets.size()));
        }

        // Capacitance
        const auto& charge = outcomes[index++];
        try {
            auto points = read_cap(charge.log, scales_swept);
            result.capacitance.inverter = inverter;
            result.capacitance.scales = scales;
            result.capacitance.midpoint_scales = scale_checks;
            fit_capacitance(result.capacitance, kit.vdd,
                            std::vector<CapPoint>(points.begin(), points.begin() + scales.size()),
                            std::vector<CapPoint>(points.begin() + scales.size(), points.end()));
        } catch (const Error& error) {
            throw Error(fmt::format("{} (run folder {})", error.what(), charge.folder.string()));
        }
        result.processes += 1;
        result.transients += int(scales_swept.size());
        results.push_back(std::move(result));
    }
    return results;
}

}  // namespace ileff::devices
