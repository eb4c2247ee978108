// ======================================================================
// test_characterise.cpp  characterisation inputs that must fail
// ======================================================================
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cells/characterise.h"
#include "kit/error.h"
#include "kit/kit.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace ileff;

namespace {

const fs::path source_dir = ILEFF_SOURCE_DIR;

// Error before any ngspice run
std::string failure(const Kit& kit, const std::vector<std::string>& cells) {
    cells::Options options;
    options.decks = source_dir / "decks";
    options.runs = test::scratch("characterise");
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
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    auto message = failure(kit, {"nosuchcell_1"});
    EXPECT_NE(message.find("sky130_fd_sc_hd__nosuchcell_1"), std::string::npos) << message;
}

TEST(Characterise, CellMissingFromTheNetlistFails) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    kit.netlist = (source_dir / "tests/cases/netlists/inv_only.spice").string();
    auto message = failure(kit, {"o21ai_2"});
    EXPECT_NE(message.find("sky130_fd_sc_hd__o21ai_2"), std::string::npos) << message;
    EXPECT_NE(message.find("inv_only.spice"), std::string::npos) << message;
}

TEST(Characterise, ThreeStateCellIsRefusedByName) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    auto message = failure(kit, {"ebufn_2"});
    EXPECT_NE(message.find("three-state"), std::string::npos) << message;
}

TEST(Characterise, SequentialCellIsRefusedByName) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sg13g2");
    auto message = failure(kit, {"dfrbp_1"});
    EXPECT_NE(message.find("not a combinational function"), std::string::npos) << message;
}

TEST(Characterise, CellWithoutInputIsRefusedByName) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    kit.corners.front().liberty = (source_dir / "tests/cases/liberty/tie_conb_1.lib").string();
    auto message = failure(kit, {"conb_1"});
    EXPECT_NE(message.find("sky130_fd_sc_hd__conb_1"), std::string::npos) << message;
    EXPECT_NE(message.find("has no input"), std::string::npos) << message;
}

TEST(Characterise, NoCellFails) {
    if (!std::getenv("PDK_ROOT")) FAIL() << "PDK_ROOT is not set, so the kit files cannot be read";
    Kit kit = load_kit(source_dir / "kits", "sky130");
    EXPECT_FALSE(failure(kit, {}).empty());
}
