// ======================================================================
// sweep.h  drive-current sweeps of single and stacked devices
// ======================================================================
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "spice/logcheck.h"
#include "spice/run.h"

namespace ileff::devices {

enum class Polarity { nmos, pmos };

std::string polarity_name(Polarity polarity);     // "nmos", "pmos"
std::string polarity_field(Polarity polarity);    // "Nmos", "Pmos"
const std::string& device_model(const Kit& kit, Polarity polarity);

constexpr int max_stack = 4;

// Instance line of one device, its width, length and junction given by the
// deck parameters wdev, ldev and ldiff in the kit's geometry unit
std::string device_line(const Kit& kit, Polarity polarity, const std::string& name, const std::string& drain,
                        const std::string& gate, const std::string& source, const std::string& body);

// Every instance of the kit's devices in deck must carry ad, as, pd and ps,
// because the sky130A models leave the drain junction out without them
void check_junctions(const Kit& kit, const std::string& deck, const std::string& origin);

// Template fields of every device deck: title, models, length, diffusion and
// temperature, lengths in the kit's geometry unit
std::map<std::string, std::string> deck_fields(const Kit& kit, const Corner& corner, const std::string& title);

// Numbers in the deck's form, space separated, each divided by unit
std::string number_list(const std::vector<double>& values, double unit = 1);

// Result name of a passed run as a positive number; missing or not positive throws
double positive_result(const spice::LogResult& log, const std::string& name, const std::string& sweep);

// Deck of one kit, corner and device type over the given widths (m)
spice::Run drive_run(const Kit& kit, const Corner& corner, Polarity polarity, const std::vector<double>& widths,
                     const std::string& deck_template, const std::string& run_name);

// Currents of one width, magnitudes in A; index n - 1 for n devices in series
struct DrivePoint {
    double width = 0;  // m, as the model received it
    std::array<double, max_stack> half_gate{};   // |VGS| = VDD/2, |VDS| = VDD
    std::array<double, max_stack> half_drain{};  // |VGS| = VDD, |VDS| = VDD/2
};

// Points of a passed run, in width order; a width that the model did not
// receive as asked throws
std::vector<DrivePoint> read_drive(const spice::LogResult& log, const std::vector<double>& widths);

}  // namespace ileff::devices
