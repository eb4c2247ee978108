// ======================================================================
// step.h  device step: sweeps and fits of one kit
// ======================================================================
#pragma once

#include <filesystem>
#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

#include "devices/cap.h"
#include "devices/fit.h"
#include "devices/off.h"
#include "devices/span.h"
#include "devices/sweep.h"
#include "kit/kit.h"

namespace ileff::devices {

struct Options {
    std::filesystem::path decks;  // deck templates
    std::filesystem::path runs;   // run folders
    int jobs = 0;                 // 0: every core
    std::ostream* progress = nullptr;
    std::optional<std::vector<double>> widths;  // fit widths (m) of both types instead of the cells' span
};

// Fits of one device type at one corner
struct DeviceFits {
    Polarity polarity = Polarity::nmos;
    std::string model;
    std::optional<WidthSpan> span;  // absent when the widths were given
    std::vector<double> widths;     // m
    std::vector<DrivePoint> points;
    std::vector<double> resistances;      // R_EFF of one device at each width, ohm
    Fit eff_res_width;                    // ohm m
    std::vector<StackPoint> stack_points;  // n = 2..4 at every width
    Fit stack_ratio;

    // Geometric midpoints of the fit widths, which the fits did not see
    std::vector<double> midpoint_widths;
    std::vector<DrivePoint> midpoint_points;
    std::vector<double> midpoint_resistances;       // ohm
    std::vector<StackPoint> midpoint_stack_points;  // n = 2..4 at every midpoint

    // Off state at the fit widths and the midpoints
    std::vector<OffPoint> off_points, off_midpoints;
    std::vector<double> swings, dibls, temperature_swings;  // measured at each fit width
    std::vector<double> midpoint_swings, midpoint_dibls;    // and at each midpoint
    std::vector<double> midpoint_temperature_swings;        // from the T -+ 5 K pair
    OffCurrentFit off_current;                               // A/m and A
    Fit swing;                                               // V/dec
    Fit dibl_factor;                                         // V/V
    Fit temperature_swing;                                   // K/dec
    double gmin_change = 0;                                  // largest relative change at the lower gmin
};

// Gate and drain capacitance of one corner
struct CapFits {
    Inverter inverter;
    std::vector<double> scales, midpoint_scales;
    std::vector<CapPoint> points, midpoints;
    Fit gate, drain;  // F/m
};

struct DeviceResult {
    const Corner* corner = nullptr;
    std::vector<DeviceFits> devices;  // NMOS, then PMOS
    CapFits capacitance;
    int processes = 0;
    int dc_points = 0;
    int transients = 0;
    std::string ngspice_version;
};

// Fits of one device type from its sweep
DeviceFits fit_device(Polarity polarity, const std::string& model, double vdd, const std::vector<double>& widths,
                      const std::vector<DrivePoint>& points);

// Errors of both fields at the midpoint widths, n = 2..4 for the stack ratio,
// which then decide with the fit residuals whether a field is written
void check_midpoints(DeviceFits& fits, double vdd, const std::vector<double>& widths,
                     const std::vector<DrivePoint>& points);

// Off-state fields from the fit widths, checked at the midpoints
void fit_off_state(DeviceFits& fits, double vdd, double kelvin, const std::vector<OffPoint>& points,
                   const std::vector<OffPoint>& midpoints);

// Capacitance per width from the fit scale factors, checked at the midpoints
void fit_capacitance(CapFits& fits, double vdd, const std::vector<CapPoint>& points,
                     const std::vector<CapPoint>& midpoints);

// Every fitted field of a corner with its fit, in the order of the file;
// OffCurrent and MinOffCurrent share one fit and one name
struct FieldFit {
    std::string name;  // "Gate->CapPerWidth", "Nmos->OffCurrent and MinOffCurrent"
    const Fit* fit = nullptr;
    int fields = 1;    // fields of the file that the fit decides
};
std::vector<FieldFit> field_fits(const DeviceResult& result);

// Fields of the file left out at a corner, OffCurrent and MinOffCurrent as two
int fields_left_out(const DeviceResult& result);

// Sweeps both device types at every corner over the span of the given cells
// (or the widths of options) and fits their fields. A failed run throws,
// naming its folder.
std::vector<DeviceResult> characterise_devices(const Kit& kit, const std::vector<const Corner*>& corners,
                                               const std::vector<std::string>& cells, const Options& options);

}  // namespace ileff::devices
