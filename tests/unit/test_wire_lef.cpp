// ======================================================================
// test_wire_lef.cpp  tests of the LEF pin reader and via points
// ======================================================================
#include "wires/lef.h"

#include <cstdlib>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "kit/error.h"
#include "kit/kit.h"
#include "support.h"

namespace ileff::wires {
namespace {

const std::filesystem::path kits_folder = std::filesystem::path(ILEFF_SOURCE_DIR) / "kits";
const std::filesystem::path cells_lef = std::filesystem::path(ILEFF_SOURCE_DIR) / "tests/cases/wires/lef_cells.lef";
const std::filesystem::path garbled_lef =
    std::filesystem::path(ILEFF_SOURCE_DIR) / "tests/cases/wires/lef_garbled.lef";

using test::expect_error;

constexpr double um = 1e-6;
constexpr double near = 1e-12;  // tolerance in m
constexpr double mcon = 0.17e-6;

Kit kit_of(const std::string& name) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set, so the kit files cannot be found");
    return load_kit(kits_folder, name);
}

// First layer's bottom via
double via_size(const Kit& kit) {
    return kit.wires.via(kit.wires.layers.front().vias.front()).size;
}

ViaPoints kit_points(const Kit& kit, const std::string& driver, const std::string& pin) {
    return via_points(kit.lef, kit.cell_name(driver), pin, kit.cell_name("inv_1"), "A", kit.wires.pin_layer,
                      via_size(kit));
}

ViaPoints case_points(const std::string& driver, const std::string& receiver) {
    auto cells = read_lef(cells_lef, {driver, receiver});
    return via_points(cells.at(driver), "Y", cells.at(receiver), "A", "li1", mcon);
}

// ----------------------------------------------------------------------
// Kit LEF files
// ----------------------------------------------------------------------

TEST(WireLef, Sky130ViaPoints) {
    Kit kit = kit_of("sky130");
    // inv_1 driver
    ViaPoints inverter = kit_points(kit, "inv_1", "Y");
    EXPECT_NEAR(inverter.y, 1.195 * um, near);
    EXPECT_NEAR(inverter.receiver_x, 0.485 * um, near);
    EXPECT_NEAR(inverter.driver_x, 0.935 * um, near);

    // buf_8 driver
    ViaPoints buffer = kit_points(kit, "buf_8", "X");
    EXPECT_NEAR(buffer.y, 1.195 * um, near);
    EXPECT_NEAR(buffer.driver_x, 4.4175 * um, near);
}

TEST(WireLef, Sg13g2ViaPoints) {
    Kit kit = kit_of("sg13g2");
    // inv_1 driver
    ViaPoints inverter = kit_points(kit, "inv_1", "Y");
    EXPECT_NEAR(inverter.y, 1.685 * um, near);
    EXPECT_NEAR(inverter.receiver_x, 0.4675 * um, near);
    EXPECT_NEAR(inverter.driver_x, 0.97 * um, near);

    // Of the two X rects that hold the via, the one at 5.26..5.95 lies further right.
    ViaPoints buffer = kit_points(kit, "buf_8", "X");
    EXPECT_NEAR(buffer.driver_x, 5.605 * um, near);
}

TEST(WireLef, MacroWidths) {
    Kit sky130 = kit_of("sky130");
    EXPECT_NEAR(macro_size(sky130.lef, sky130.cell_name("inv_1")).width, 1.38 * um, near);
    EXPECT_NEAR(macro_size(sky130.lef, sky130.cell_name("inv_1")).height, 2.72 * um, near);
    EXPECT_NEAR(macro_size(sky130.lef, sky130.cell_name("tapvpwrvgnd_1")).width, 0.46 * um, near);
    Kit sg13g2 = kit_of("sg13g2");
    EXPECT_NEAR(macro_size(sg13g2.lef, sg13g2.cell_name("inv_1")).width, 1.44 * um, near);
}

TEST(WireLef, RealRects) {
    Kit kit = kit_of("sky130");
    LefMacro inverter = read_lef_macro(kit.lef, kit.cell_name("inv_1"));
    const auto& rects = inverter.rects("Y", "li1");
    ASSERT_EQ(rects.size(), 3u);
    EXPECT_NEAR(rects[1].left, 0.82 * um, near);
    EXPECT_NEAR(rects[1].bottom, 0.885 * um, near);
    EXPECT_NEAR(rects[1].right, 1.05 * um, near);
    EXPECT_NEAR(rects[1].top, 1.485 * um, near);
}

TEST(WireLef, MissingMacroPinLayer) {
    Kit kit = kit_of("sky130");
    expect_error([&] { read_lef_macro(kit.lef, "sky130_fd_sc_hd__nomacro_1"); },
                 {"sky130_fd_sc_hd.lef", "sky130_fd_sc_hd__nomacro_1"});
    LefMacro inverter = read_lef_macro(kit.lef, kit.cell_name("inv_1"));
    expect_error([&] { inverter.rects("Z", "li1"); }, {"sky130_fd_sc_hd__inv_1", "PIN Z"});
    expect_error([&] { inverter.rects("A", "met2"); }, {"sky130_fd_sc_hd__inv_1", "PIN A", "met2"});
}

// ----------------------------------------------------------------------
// Case LEF
// ----------------------------------------------------------------------

TEST(WireLef, CaseReceiver) {
    ViaPoints points = case_points("drv_exact", "rcv");
    EXPECT_NEAR(points.y, 1.195 * um, near);
    EXPECT_NEAR(points.receiver_x, 0.485 * um, near);
}

TEST(WireLef, LargestReceiverRectInBothOrders) {
    for (const char* receiver : {"rcv_large_first", "rcv_large_last"}) {
        auto cells = read_lef(cells_lef, {receiver});
        const LefMacro& cell = cells.at(receiver);
        ViaPoints points = via_points(cell, "A", cell, "A", "li1", mcon);
        EXPECT_NEAR(points.y, 1.2 * um, near) << receiver;
        EXPECT_NEAR(points.receiver_x, 0.35 * um, near) << receiver;
    }
}

TEST(WireLef, ReceiverRectAtAndPastTheVia) {
    ViaPoints exact = case_points("drv_exact", "rcv_exact");
    EXPECT_NEAR(exact.y, 1.195 * um, near);
    EXPECT_NEAR(exact.receiver_x, 0.485 * um, near);
    expect_error([] { case_points("drv_exact", "rcv_narrow"); }, {"rcv_narrow", "pin A", "lef_cells.lef:70"});
}

TEST(WireLef, DriverRectAtTheVia) {
    EXPECT_NEAR(case_points("drv_exact", "rcv").driver_x, 0.885 * um, near);
}

TEST(WireLef, NoDriverRectHoldsTheVia) {
    expect_error([] { case_points("drv_none", "rcv"); }, {"drv_none", "pin Y", "li1"});
}

TEST(WireLef, RightmostDriverRectInBothOrders) {
    EXPECT_NEAR(case_points("drv_two_ab", "rcv").driver_x, 1.15 * um, near);
    EXPECT_NEAR(case_points("drv_two_ba", "rcv").driver_x, 1.15 * um, near);
}

TEST(WireLef, ShiftedOrigin) {
    expect_error([] { read_lef_macro(cells_lef, "shifted"); }, {"lef_cells.lef:125", "ORIGIN"});
}

TEST(WireLef, GarbledRect) {
    expect_error([] { read_lef_macro(garbled_lef, "short_rect"); }, {"lef_garbled.lef:9", "RECT"});
    expect_error([] { read_lef_macro(garbled_lef, "bad_number"); }, {"lef_garbled.lef:19", "0.65O"});
}

TEST(WireLef, MissingFile) {
    expect_error([] { read_lef_macro(cells_lef.parent_path() / "lef_none.lef", "rcv"); },
                 {"lef_none.lef", "cannot open"});
}

}  // namespace
}  // namespace ileff::wires
