// ======================================================================
// logcheck.h  failed-run rules for ngspice logs
// ======================================================================
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace ileff::spice {

// Log rules of a deck
struct LogRules {
    std::set<std::string> may_fail;     // measures whose failure reads "not captured"
    std::vector<double> temperatures;   // analysis temperatures in C
    std::vector<std::string> expected;  // result names that must be printed
    std::vector<double> sequence;       // when given, every analysis temperature in order (C)
};

struct LogResult {
    std::vector<std::string> faults;       // empty when the run passed
    std::map<std::string, double> values;  // "ileff: NAME = VALUE" lines
    std::set<std::string> not_captured;    // declared measures that failed
    int analyses = 0;

    bool ok() const { return faults.empty(); }
};

// Result lines are written by the deck as: ileff: NAME = VALUE
LogResult check_log(const std::string& log, int exit_code, const LogRules& rules);

}  // namespace ileff::spice
