// ======================================================================
// test_characterise.cpp  characterisation inputs that must fail
// ======================================================================
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cells/characterise.h"
#include "kit/error.h"
#include "kit/kit.h"

namespace fs = std::filesystem;
using namespace ileff;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;

// Message of the error that characterise throws before any ngspice run
std::string failure(const Kit& kit, const std::vector<std::string>& cells) {
    cells::Options options;
    options.decks = source_dir / "decks";
    options.runs = fs::temp_directory_path() / "ileff-test-characterise";
    options.jobs = 1;
    try {
        cells::characterise(kit, kit.corners.front(), cells, options);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Characterise, CellMissingFromTheLibertyFails) {
    if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    auto message = failure(kit, {"nosuchcell_1"});
    EXPECT_NE(message.find("sky130_fd_sc_hd__nosuchcell_1"), std::string::npos) << message;
}

TEST(Characterise, CellMissingFromTheNetlistFails) {
    if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    kit.netlist = (source_dir / "tests/cases/netlists/inv_only.spice").string();
    auto message = failure(kit, {"o21ai_2"});
    EXPECT_NE(message.find("sky130_fd_sc_hd__o21ai_2"), std::string::npos) << message;
    EXPECT_NE(message.find("inv_only.spice"), std::string::npos) << message;
}

TEST(Characterise, ThreeStateCellIsRefusedByName) {
    if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    auto message = failure(kit, {"ebufn_2"});
    EXPECT_NE(message.find("three-state"), std::string::npos) << message;
}

TEST(Characterise, SequentialCellIsRefusedByName) {
    if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sg13g2");
    auto message = failure(kit, {"dfrbp_1"});
    EXPECT_NE(message.find("not a combinational function"), std::string::npos) << message;
}

TEST(Characterise, NoCellFails) {
    if (!std::getenv("PDK_ROOT")) GTEST_SKIP() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    EXPECT_FALSE(failure(kit, {}).empty());
}

// One static deck and one deck a pass for each cell (DR11), read from the
// committed reports of the CI sample
TEST(Characterise, CommittedReportsHoldOneDeckACellAndPass) {
    int cells = 0;
    for (const auto& kit : fs::directory_iterator(source_dir / "models")) {
        if (!kit.is_directory()) continue;
        for (const auto& corner : fs::directory_iterator(kit.path())) {
            std::ifstream in(corner.path() / "report.txt");
            ASSERT_TRUE(in) << "no report in " << corner.path();
            std::string line;
            std::vector<std::string> header;
            while (std::getline(in, line)) {
                std::istringstream words(line);
                std::vector<std::string> fields{std::istream_iterator<std::string>(words), {}};
                if (!fields.empty() && fields[0] == "cell") header = fields;
                if (header.empty() || fields.size() < header.size() || fields[0] == "cell") continue;
                if (fields[0].find('_') == std::string::npos) continue;
                auto column = [&](const std::string& name) {
                    auto at = std::find(header.begin(), header.end(), name);
                    EXPECT_NE(at, header.end()) << name << " missing from " << corner.path();
                    return fields.at(static_cast<std::size_t>(at - header.begin()));
                };
                EXPECT_EQ(std::stoi(column("decks")), std::stoi(column("passes")) + 1)
                    << fields[0] << " in " << corner.path();
                ++cells;
            }
            EXPECT_FALSE(header.empty()) << "no cell table in " << corner.path();
        }
    }
    EXPECT_GE(cells, 12);
}
