// ======================================================================
// pending.h  rules of the signoff pending list
// ======================================================================
#pragma once

#include <string>
#include <vector>

namespace ileff::report {

struct PendingRow {
    int line = 0;
    std::string key, reason;
    std::string name, check, item;  // key as NAME:CHECK[:ITEM]
};

// Checks that may never be pending: a missed delay, slew or kit median
// is left out of the Liberty and listed by cell or corner instead
extern const std::vector<std::string> accuracy_checks;

// Reads the rows; a row without a key of at least NAME:CHECK or without a
// reason is a fault, as is a row that names an accuracy check
std::vector<PendingRow> read_pending(const std::string& text, std::vector<std::string>& faults);

}  // namespace ileff::report
