// ======================================================================
// test_kit.cpp  tests of the kit and cell list loader
// ======================================================================
#include "kit/kit.h"

#include "kit/error.h"

#include <gtest/gtest.h>

#include "support.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace ileff {
namespace {

const std::filesystem::path kits_folder = std::filesystem::path(ILEFF_SOURCE_DIR) / "kits";
const std::filesystem::path cases_folder = std::filesystem::path(ILEFF_SOURCE_DIR) / "tests/cases/kits";

// Variable cases rely on these names being absent from the environment
const char* const unset_variable = "ILEFF_NOKIT_UNSET_ROOT";
const char* const empty_variable = "ILEFF_NOKIT_EMPTY_ROOT";

using test::expect_error;

bool contains(const std::vector<std::string>& list, const std::string& item) {
    return std::find(list.begin(), list.end(), item) != list.end();
}

bool has_pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    return root && *root;
}

// ----------------------------------------------------------------------
// Kits of the project
// ----------------------------------------------------------------------

TEST(KitLoad, Sky130) {
    if (!has_pdk_root()) FAIL() << "PDK_ROOT is not set, so the kit files cannot be found";
    Kit kit = load_kit(kits_folder, "sky130");

    // Top-level keys
    EXPECT_EQ(kit.name, "sky130");
    EXPECT_EQ(kit.process, "sky130A");
    EXPECT_DOUBLE_EQ(kit.geometry_unit, 1e-6);
    EXPECT_DOUBLE_EQ(kit.vdd, 1.8);
    EXPECT_EQ(kit.power_ports, (std::vector<std::string>{"VPWR", "VPB"}));
    EXPECT_EQ(kit.ground_ports, (std::vector<std::string>{"VGND", "VNB"}));

    // Both corners
    ASSERT_EQ(kit.corners.size(), 2u);
    EXPECT_EQ(kit.corners[0].name, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(kit.corners[0].temperature, 25);
    EXPECT_EQ(kit.corners[1].name, "tt_340K_1v80");
    EXPECT_DOUBLE_EQ(kit.corners[1].temperature, 66.85);
    EXPECT_DOUBLE_EQ(kit.corner("tt_340K_1v80").temperature, 66.85);

    // Start-up file and environment
    ASSERT_EQ(kit.startup.size(), 1u);
    EXPECT_EQ(kit.startup[0].target, ".spiceinit");
    EXPECT_TRUE(std::filesystem::is_regular_file(kit.startup[0].source)) << kit.startup[0].source;
    EXPECT_TRUE(kit.environment.empty());

    // Paths expanded
    EXPECT_EQ(kit.netlist.find('$'), std::string::npos) << kit.netlist;
    EXPECT_EQ(kit.corners[0].liberty.find('$'), std::string::npos) << kit.corners[0].liberty;
    ASSERT_EQ(kit.corners[0].models.size(), 1u);
    EXPECT_EQ(kit.corners[0].models[0].find('$'), std::string::npos) << kit.corners[0].models[0];
}

TEST(KitLoad, Sg13g2) {
    if (!has_pdk_root()) FAIL() << "PDK_ROOT is not set, so the kit files cannot be found";
    Kit kit = load_kit(kits_folder, "sg13g2");

    // Top-level keys
    EXPECT_EQ(kit.name, "sg13g2");
    EXPECT_EQ(kit.process, "ihp-sg13g2");
    EXPECT_DOUBLE_EQ(kit.geometry_unit, 1);
    EXPECT_DOUBLE_EQ(kit.vdd, 1.2);
    EXPECT_EQ(kit.power_ports, (std::vector<std::string>{"VDD"}));
    EXPECT_EQ(kit.ground_ports, (std::vector<std::string>{"VSS"}));

    // Both corners
    ASSERT_EQ(kit.corners.size(), 2u);
    EXPECT_EQ(kit.corners[0].name, "typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(kit.corners[0].temperature, 25);
    EXPECT_EQ(kit.corners[1].name, "typ_1p20V_340K");
    EXPECT_DOUBLE_EQ(kit.corners[1].temperature, 66.85);

    // Start-up file and environment
    ASSERT_EQ(kit.startup.size(), 1u);
    EXPECT_EQ(kit.startup[0].target, ".spiceinit");
    EXPECT_TRUE(std::filesystem::is_regular_file(kit.startup[0].source)) << kit.startup[0].source;
    EXPECT_EQ(kit.environment, (std::map<std::string, std::string>{{"PDK", "ihp-sg13g2"}}));
}

TEST(KitLoad, UnknownCornerIsNamed) {
    if (!has_pdk_root()) FAIL() << "PDK_ROOT is not set, so the kit files cannot be found";
    Kit kit = load_kit(kits_folder, "sky130");
    expect_error([&] { kit.corner("ff_100C_1v95"); }, {"ff_100C_1v95", "tt_025C_1v80", "tt_340K_1v80"});
}

TEST(KitLoad, CellNamesAndPorts) {
    if (!has_pdk_root()) FAIL() << "PDK_ROOT is not set, so the kit files cannot be found";
    Kit sky130 = load_kit(kits_folder, "sky130");
    Kit sg13g2 = load_kit(kits_folder, "sg13g2");

    // Short and full cell names
    EXPECT_EQ(sky130.cell_name("inv_1"), "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(sky130.cell_name("sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(sg13g2.cell_name("a21oi_1"), "sg13g2_a21oi_1");
    EXPECT_EQ(sg13g2.cell_name("sg13g2_a21oi_1"), "sg13g2_a21oi_1");

    // sky130 supply ports
    for (const char* port : {"VPWR", "VPB"}) {
        EXPECT_TRUE(sky130.is_power(port)) << port;
        EXPECT_FALSE(sky130.is_ground(port)) << port;
    }
    for (const char* port : {"VGND", "VNB"}) {
        EXPECT_TRUE(sky130.is_ground(port)) << port;
        EXPECT_FALSE(sky130.is_power(port)) << port;
    }
    EXPECT_FALSE(sky130.is_power("A"));
    EXPECT_FALSE(sky130.is_ground("Y"));

    // sg13g2 supply ports
    EXPECT_TRUE(sg13g2.is_power("VDD"));
    EXPECT_TRUE(sg13g2.is_ground("VSS"));
    EXPECT_FALSE(sg13g2.is_power("VSS"));
    EXPECT_FALSE(sg13g2.is_ground("VDD"));
    EXPECT_FALSE(sg13g2.is_power("VPWR"));
}

TEST(KitLoad, UnknownKitListsTheKits) {
    expect_error([] { load_kit(kits_folder, "nokit"); }, {"nokit", "sky130", "sg13g2"});
}

// ----------------------------------------------------------------------
// Broken kit descriptions
// ----------------------------------------------------------------------

TEST(KitBroken, GarbledToml) {
    expect_error([] { load_kit(cases_folder, "garbled"); }, {"garbled.toml:7"});
}

TEST(KitBroken, MissingVdd) {
    expect_error([] { load_kit(cases_folder, "no_vdd"); }, {"no_vdd.toml", "'vdd'"});
}

TEST(KitBroken, NegativeGeometryUnit) {
    expect_error([] { load_kit(cases_folder, "negative_unit"); }, {"negative_unit.toml", "geometry_unit", "positive"});
}

TEST(KitBroken, NetlistNotFound) {
    expect_error([] { load_kit(cases_folder, "missing_netlist"); },
                 {"missing_netlist.toml", "tests/cases/kits/nokit_cells.spice"});
}

TEST(KitBroken, CornerGivenTwice) {
    expect_error([] { load_kit(cases_folder, "corner_twice"); }, {"corner_twice.toml", "tt_025C_1v80", "twice"});
}

TEST(KitBroken, EmptyPortName) {
    expect_error([] { load_kit(cases_folder, "empty_port"); }, {"empty_port.toml", "'ports.power'", "non-empty"});
}

TEST(KitBroken, NumberAsPortName) {
    expect_error([] { load_kit(cases_folder, "number_port"); }, {"number_port.toml", "'ports.power'", "non-empty"});
}

TEST(KitBroken, EmptyProcess) {
    expect_error([] { load_kit(cases_folder, "empty_process"); }, {"empty_process.toml", "'process'", "non-empty"});
}

TEST(KitBroken, NumberAsCornerName) {
    expect_error([] { load_kit(cases_folder, "number_corner_name"); },
                 {"number_corner_name.toml", "[[corner]] 1", "'name'", "non-empty"});
}

TEST(KitBroken, UnsetVariable) {
    ASSERT_EQ(std::getenv(unset_variable), nullptr) << unset_variable << " must not be set";
    expect_error([] { load_kit(cases_folder, "unset_variable"); }, {unset_variable, "is not set"});
}

TEST(KitBroken, EmptyVariable) {
    ASSERT_EQ(std::getenv(empty_variable), nullptr) << empty_variable << " must not be set";
    ASSERT_EQ(setenv(empty_variable, "", 1), 0);
    expect_error([] { load_kit(cases_folder, "empty_variable"); }, {empty_variable, "is set but empty"});
    unsetenv(empty_variable);
}

// ----------------------------------------------------------------------
// Unknown keys
// ----------------------------------------------------------------------

// A misspelt key leaves the real one missing; the misspelling is named first
TEST(KitUnknownKey, MisspeltDeviceKey) {
    expect_error([] { load_kit(cases_folder, "misspelt_length"); },
                 {"misspelt_length.toml:17:", "unknown key 'devices.min_lenght'"});
}

TEST(KitUnknownKey, TopLevel) {
    expect_error([] { load_kit(cases_folder, "unknown_top_key"); },
                 {"unknown_top_key.toml:10:", "unknown key 'temperature'"});
}

TEST(KitUnknownKey, InsideCorner) {
    expect_error([] { load_kit(cases_folder, "unknown_corner_key"); },
                 {"unknown_corner_key.toml:88:", "unknown key 'corner.voltage'"});
}

TEST(KitUnknownKey, InsideCellList) {
    expect_error([] { load_cells(cases_folder, "misspelt_support"); },
                 {"misspelt_support.cells.toml:6:", "unknown key 'suport'"});
}

// ----------------------------------------------------------------------
// Variable expansion
// ----------------------------------------------------------------------

class KitExpand : public ::testing::Test {
protected:
    void SetUp() override { ASSERT_EQ(setenv("ILEFF_KIT_TEST_ROOT", "kit-root", 1), 0); }
    void TearDown() override { unsetenv("ILEFF_KIT_TEST_ROOT"); }
};

TEST_F(KitExpand, PlainAndBraced) {
    EXPECT_EQ(expand("$ILEFF_KIT_TEST_ROOT/sky130A"), "kit-root/sky130A");
    EXPECT_EQ(expand("${ILEFF_KIT_TEST_ROOT}_x/y"), "kit-root_x/y");
    EXPECT_EQ(expand(".lib \"$ILEFF_KIT_TEST_ROOT/a.lib\" tt"), ".lib \"kit-root/a.lib\" tt");
    EXPECT_EQ(expand("${ILEFF_KIT_TEST_ROOT}${ILEFF_KIT_TEST_ROOT}"), "kit-rootkit-root");
    EXPECT_EQ(expand("no variable"), "no variable");
}

TEST_F(KitExpand, UnsetNameThrows) {
    ASSERT_EQ(std::getenv(unset_variable), nullptr) << unset_variable << " must not be set";
    expect_error([] { expand(std::string("$") + unset_variable + "/x"); }, {unset_variable});
    expect_error([] { expand(std::string("${") + unset_variable + "}/x"); }, {unset_variable});
}

TEST_F(KitExpand, BadReferenceThrows) {
    expect_error([] { expand("${X"); }, {"${X"});
    expect_error([] { expand("${ILEFF_KIT_TEST_ROOT"); }, {"${ILEFF_KIT_TEST_ROOT"});
    expect_error([] { expand("$"); }, {"'$'"});
    expect_error([] { expand("a/$/b"); }, {"a/$/b"});
    expect_error([] { expand("${}"); }, {"${}"});
}

// ----------------------------------------------------------------------
// Cell lists
// ----------------------------------------------------------------------

TEST(KitCells, Sky130) {
    CellList cells = load_cells(kits_folder, "sky130");
    EXPECT_TRUE(contains(cells.brief, "o21ai_2"));
    EXPECT_TRUE(contains(cells.ci, "o21ai_2"));
    EXPECT_TRUE(contains(cells.support, "inv_1"));
    EXPECT_FALSE(cells.full.empty());
}

TEST(KitCells, Sg13g2) {
    CellList cells = load_cells(kits_folder, "sg13g2");
    EXPECT_TRUE(contains(cells.brief, "a21oi_1"));
    EXPECT_TRUE(contains(cells.ci, "a21oi_1"));
    EXPECT_TRUE(contains(cells.support, "inv_1"));
    EXPECT_FALSE(cells.full.empty());
}

TEST(KitCells, MissingListThrows) {
    expect_error([] { load_cells(kits_folder, "nokit"); }, {"nokit", "nokit.cells.toml"});
    expect_error([] { load_cells(cases_folder, "no_vdd"); }, {"no_vdd.cells.toml"});
}

}  // namespace
}  // namespace ileff
