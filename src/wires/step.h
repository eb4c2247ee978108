// ======================================================================
// step.h  wire step: layouts, trees, pi models
// ======================================================================
#pragma once

#include <filesystem>
#include <iosfwd>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "wires/extraction.h"
#include "wires/magic.h"
#include "wires/magic_tech.h"
#include "wires/pi.h"
#include "wires/tree.h"

namespace ileff::wires {

// Agreement of the extracted resistance and capacitance per length with the
// hand calculation from the Magic tech file, at the longest wire
constexpr double hand_bound = 0.02;

struct Options {
    std::filesystem::path script;  // tcl/wires.tcl
    std::filesystem::path runs;    // one folder a Magic run below it
    std::filesystem::path models;  // written Liberty, MODELS/CORNER/*.lib
    int jobs = 0;
    std::ostream* progress = nullptr;
};

struct WireResult {
    Tree tree;
    std::string driver;  // short name (inv_1)
    int drc_count = 0;
    double resistance = 0;       // ohm, driver pin to receiver pin
    double wire_resistance = 0;  // ohm, the labelled pieces alone
    double driver_stack = 0, receiver_stack = 0;  // ohm, the via stack at each end
    double capacitance = 0;      // F, the wire and its vias alone
    HandWire hand;               // from the tech file

    double resistance_error() const;  // pieces per length against sheet over width
    double capacitance_error() const;  // per length, against area and perimeter
    double stack_error() const;        // the end further from the contacts' sum
};

// Stacks of every wire, and resistance and capacitance per length at the
// longest wire, against the hand calculation within hand_bound; throws
// naming the first wire and figure past it
void check_hand(const std::vector<WireResult>& wires, const std::string& tech);

struct CornerResult {
    const Corner* corner = nullptr;
    std::string liberty;        // file name of the written Liberty read
    double receiver_cap = 0;    // F, the receiver's input pin
    std::vector<Pi> pis;        // one a wire, in order
};

struct StepResult {
    std::vector<WireResult> wires;
    std::vector<CornerResult> corners;
    std::string magic_version, ngspice_version;
};

// Wire name: layer, length in um, driver's short name (met1_1600_inv_1)
std::string wire_name(const std::string& layer, double length, const std::string& driver);

// The one written Liberty of MODELS/CORNER; none or several throw
std::filesystem::path written_liberty(const std::filesystem::path& models, const Corner& corner);

// Capacitance (F) of an input pin in a written Liberty
double pin_capacitance(const std::filesystem::path& file, const std::string& cell, const std::string& pin);

// One wire as it is to be drawn and extracted
struct WirePlan {
    Layout layout;
    WireFacts facts;
    std::string driver;  // short name
    HandWire hand;
};

// Every layer, length and driver of the kit, in that order
std::vector<WirePlan> plan_wires(const Kit& kit);

// Draws and extracts one wire in folder, which is emptied first
WireResult extract_wire(const Kit& kit, const WirePlan& plan, const std::filesystem::path& script,
                        const std::filesystem::path& folder);

// Draws, checks and extracts every wire of the kit, then reduces each to its
// pi at every corner. Throws naming the wire on a failed Magic run, a DRC
// error, a tree that cannot be read, a hand calculation missed at the
// longest wire, or a pi that cannot be formed.
StepResult run_wire_step(const Kit& kit, const std::vector<const Corner*>& corners, const Options& options);

}  // namespace ileff::wires
