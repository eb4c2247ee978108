// ======================================================================
// pending.cpp  ileff pending subcommand
// ======================================================================
#include <fstream>
#include <iostream>
#include <sstream>

#include <fmt/format.h>

#include "cli/commands.h"
#include "kit/error.h"
#include "report/pending.h"

namespace ileff::cli {

void add_pending(CLI::App& app, std::function<int()>& action) {
    auto file = std::make_shared<std::string>("signoff/pending");
    auto* command = app.add_subcommand("pending", "print the pending list and fail on a row that may not stand");
    command->add_option("file", *file, "pending list");
    command->callback([file, &action]() {
        action = [file]() {
            std::ifstream in(*file);
            if (!in) throw Error(fmt::format("cannot read pending list {}", *file));
            std::stringstream text;
            text << in.rdbuf();
            std::vector<std::string> faults;
            auto rows = report::read_pending(text.str(), faults);
            std::cout << fmt::format("{}: {} open rows\n", *file, rows.size()) << text.str();
            for (const auto& fault : faults) std::cerr << fmt::format("ileff: {}: {}\n", *file, fault);
            return faults.empty() ? 0 : 1;
        };
    });
}

}  // namespace ileff::cli
