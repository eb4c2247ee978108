// ======================================================================
// pending.cpp  rules of the signoff pending list
// ======================================================================
#include "report/pending.h"

#include <algorithm>
#include <sstream>

#include <fmt/format.h>

namespace ileff::report {

const std::vector<std::string> accuracy_checks = {"arcs", "reference"};

std::vector<PendingRow> read_pending(const std::string& text, std::vector<std::string>& faults) {
    std::vector<PendingRow> rows;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos) continue;

        PendingRow row;
        row.line = number;
        auto split = line.find_first_of(" \t", first);
        row.key = line.substr(first, split == std::string::npos ? std::string::npos : split - first);
        if (split != std::string::npos) {
            auto start = line.find_first_not_of(" \t", split);
            auto end = line.find_last_not_of(" \t\r");
            if (start != std::string::npos) row.reason = line.substr(start, end - start + 1);
        }

        std::vector<std::string> parts;
        std::stringstream key(row.key);
        std::string part;
        while (std::getline(key, part, ':')) parts.push_back(part);
        if (!row.key.empty() && row.key.back() == ':') parts.push_back("");
        bool shaped = parts.size() >= 2 && parts.size() <= 3 &&
                      std::none_of(parts.begin(), parts.end(), [](const std::string& p) { return p.empty(); });
        if (!shaped) {
            faults.push_back(fmt::format("line {}: key '{}' is not NAME:CHECK or NAME:CHECK:ITEM", number, row.key));
            continue;
        }
        row.name = parts[0];
        row.check = parts[1];
        if (parts.size() == 3) row.item = parts[2];
        if (row.reason.empty()) faults.push_back(fmt::format("line {}: row {} gives no reason", number, row.key));
        if (std::find(accuracy_checks.begin(), accuracy_checks.end(), row.check) != accuracy_checks.end())
            faults.push_back(fmt::format("line {}: row {} names the accuracy check '{}', which may not be pending",
                                         number, row.key, row.check));
        rows.push_back(row);
    }
    return rows;
}

}  // namespace ileff::report
