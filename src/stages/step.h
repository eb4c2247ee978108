// ======================================================================
// step.h  stage cases of the table driver
// ======================================================================
#pragma once

#include <filesystem>
#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

#include "kit/kit.h"
#include "liberty/library.h"
#include "stages/model.h"
#include "wires/tree.h"

namespace ileff::stages {

// OpenSTA's figures of one case
struct StaFigures {
    double ceff = 0;          // F, report_dcalc
    double driver_delay = 0;  // s, report_checks
    double slew = 0;          // s, at the driver pin
    double wire_delay = 0;    // s
};

// Driver arc, edge, input slew and wire
struct StageCase {
    std::string cell;  // full name
    std::string pin, output;
    std::vector<std::pair<std::string, int>> ties;  // side inputs and their levels
    Edge input_edge = Edge::rise, output_edge = Edge::rise;
    double input_slew = 0;  // s, Liberty slew
    std::string tree;

    double total = 0;  // F, wire and receiver pin
    CeffResult ceff;
    double driver_delay = 0, wire_delay = 0;  // s

    StaFigures sta;
    std::string left_out;  // reason the stage delay is not judged, for a measured miss

    double stage_delay() const { return driver_delay + wire_delay; }
    std::string name() const;  // inv_1 A fall 10ps met1_1600
};

// Case whose load passes the driver's max_capacitance
struct SkippedCase {
    std::string cell, output;
    Edge output_edge = Edge::rise;
    double input_slew = 0;
    std::string tree;
    double total = 0, max_capacitance = 0;  // F
};

// Driver and wire left out for a measured miss
struct LeftCase {
    std::string cell;  // full name
    std::string wire;  // layer and length, met1_25
    std::string reason;
};

struct CornerStages {
    const Corner* corner = nullptr;
    std::filesystem::path liberty;
    liberty::Header header;
    std::string receiver_cell, receiver_pin;
    double receiver_cap = 0;  // F
    std::vector<StageCase> cases;
    std::vector<SkippedCase> skipped;
};

// Layer and length of a tree name (met1_1600_inv_1 -> met1_1600)
std::string wire_label(const std::string& tree);

// Input slews of a set: the grid's smallest (ci), and its middle too (full)
std::vector<double> case_slews(const std::vector<double>& index, const std::string& set);

// Trees drawn under the receiver cell, one a layer and length. Throws naming
// a missing wire.
std::vector<wires::Tree> stage_trees(const Kit& kit, const std::vector<wires::Tree>& trees);

// Cases of one driver cell at one corner, with Ileff's figures. For each
// output edge, input slew and tree the slowest arc at the total load is
// taken; a total past max_capacitance is skipped, and a driver and wire of
// left_out are built with the reason that leaves their stage delay unjudged.
// Throws naming the case when an arc has no table, a function cannot be
// read, or Ceff does not settle.
void plan_cell(CornerStages& stages, const liberty::Group& library, const std::string& cell,
               const std::vector<wires::Tree>& trees, const std::string& set,
               const std::vector<LeftCase>& left_out = {});

}  // namespace ileff::stages
