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

// Hand calculation bound, relative
constexpr double hand_bound = 0.02;

struct Options {
    std::filesystem::path script;  // Magic script, tcl/wires.tcl
    std::filesystem::path runs;    // one folder per Magic run
    std::filesystem::path models;  // written Liberty, MODELS/CORNER/*.lib
    int jobs = 0;
    std::ostream* progress = nullptr;
};

struct WireResult {
    Tree tree;
    std::string driver;  // short name (inv_1)
    int drc_count = 0;
    double resistance = 0;       // ohm, pin to pin
    double wire_resistance = 0;  // ohm, the labelled pieces alone
    double driver_stack = 0, receiver_stack = 0;  // ohm, each end's via stack
    double capacitance = 0;      // F, wire and vias only
    HandWire hand;               // from the tech file

    double resistance_error() const;  // pieces against sheet over width
    double capacitance_error() const;  // against area and perimeter
    double stack_error() const;        // worse end against contacts' sum
};

// Judges the stacks of every wire, but resistance and capacitance per length
// at the longest wire only. Throws naming the first wire and figure past
// hand_bound.
void check_hand(const std::vector<WireResult>& wires, const std::string& tech);

struct CornerResult {
    const Corner* corner = nullptr;
    std::string liberty;        // written Liberty file name
    double receiver_cap = 0;    // F, the receiver's input pin
    std::vector<Pi> pis;        // one a wire, in order
};

struct StepResult {
    std::vector<WireResult> wires;
    std::vector<CornerResult> corners;
    std::string magic_version, ngspice_version;
};

// Name with um length (met1_1600_inv_1)
std::string wire_name(const std::string& layer, double length, const std::string& driver);

// The one written Liberty of MODELS/CORNER. None or several throw.
std::filesystem::path written_liberty(const std::filesystem::path& models, const Corner& corner);

// Input pin capacitance (F)
double pin_capacitance(const std::filesystem::path& file, const std::string& cell, const std::string& pin);

// Wire to draw and extract
struct WirePlan {
    Layout layout;
    WireFacts facts;
    std::string driver;  // short name
    HandWire hand;
};

// Jobs by layer, length, driver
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
