// ======================================================================
// test_wire_tech.cpp  tests of the Magic extract reader and hand values
// ======================================================================
#include "wires/magic_tech.h"

#include <cmath>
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
const std::filesystem::path cases_folder = std::filesystem::path(ILEFF_SOURCE_DIR) / "tests/cases/wires";

using test::expect_error;

// Per-um and per-stack figures of a probe on this machine, held to 0.1%
constexpr double probe_tolerance = 1e-3;

Kit kit_of(const std::string& name) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set, so the kit files cannot be found");
    return load_kit(kits_folder, name);
}

const WireLayer& layer_of(const Kit& kit, const std::string& name) {
    for (const WireLayer& layer : kit.wires.layers)
        if (layer.name == name) return layer;
    throw Error("kit " + kit.name + " has no wire layer " + name);
}

void expect_close(double value, double expected, const std::string& what) {
    EXPECT_LT(std::fabs(value / expected - 1), probe_tolerance) << what << " " << value << ", probe " << expected;
}

// ohm/um, aF/um, ohm a stack
void expect_layer(const MagicExtract& extract, const WireLayer& layer, double ohm_per_um, double af_per_um,
                  double stack) {
    constexpr double length = 1600e-6;
    HandWire hand = hand_wire(extract, layer, length);
    expect_close(hand.resistance_per_length * 1e-6, ohm_per_um, layer.name + " ohm/um");
    expect_close(hand.capacitance_per_length * 1e-6 / 1e-18, af_per_um, layer.name + " aF/um");
    expect_close(hand.stack_resistance, stack, layer.name + " stack ohm");
    EXPECT_DOUBLE_EQ(hand.resistance, hand.resistance_per_length * length + 2 * hand.stack_resistance);
    EXPECT_DOUBLE_EQ(hand.capacitance, hand.capacitance_per_length * length);
}

// ----------------------------------------------------------------------
// Tech files of the kits
// ----------------------------------------------------------------------

TEST(WireTech, Sky130Layers) {
    Kit kit = kit_of("sky130");
    MagicExtract extract = read_magic_extract(kit.wires.tech);
    EXPECT_EQ(extract.style, "ngspice");
    EXPECT_EQ(extract.variant, "()");
    EXPECT_DOUBLE_EQ(extract.lambda, 1e6);

    // met1 and met2 figures
    expect_layer(extract, layer_of(kit, "met1"), 0.893, 25.78 * 0.14 + 2 * 40.57, 9.3);
    expect_layer(extract, layer_of(kit, "met2"), 0.893, 78.0, 9.3 + 4.5);
}

TEST(WireTech, Sg13g2LayersThroughInclude) {
    Kit kit = kit_of("sg13g2");
    MagicExtract extract = read_magic_extract(kit.wires.tech);
    EXPECT_EQ(extract.style, "ngspice");
    EXPECT_EQ(extract.variant, "()");

    // Metal2 and Metal3 figures
    expect_layer(extract, layer_of(kit, "Metal2"), 0.44, 18.18 * 0.2 + 2 * 34.798, 9);
    expect_layer(extract, layer_of(kit, "Metal3"), 0.44, 65.1, 9 + 9);
    expect_close(extract.contact_resistance("via2"), 9, "via2");
}

TEST(WireTech, UnknownPlane) {
    Kit kit = kit_of("sky130");
    MagicExtract extract = read_magic_extract(kit.wires.tech);
    WireLayer layer = layer_of(kit, "met1");
    layer.magic = "metal9";
    expect_error([&] { hand_wire(extract, layer, 100e-6); }, {"metal9", "sky130A.tech"});
}

TEST(WireTech, UnknownContact) {
    Kit kit = kit_of("sg13g2");
    MagicExtract extract = read_magic_extract(kit.wires.tech);
    WireLayer layer = layer_of(kit, "Metal3");
    layer.vias.push_back("via9");
    expect_error([&] { hand_wire(extract, layer, 100e-6); }, {"via9", "contact"});
}

// ----------------------------------------------------------------------
// Case tech files
// ----------------------------------------------------------------------

TEST(WireTech, DefaultVariantOnly) {
    MagicExtract extract = read_magic_extract(cases_folder / "tech_small.tech");
    EXPECT_EQ(extract.variant, "()");
    EXPECT_DOUBLE_EQ(extract.sheet_resistance("metal1"), 0.125);
    EXPECT_DOUBLE_EQ(extract.contact_resistance("mcon"), 9.3);
    EXPECT_DOUBLE_EQ(extract.contact_resistance("licon"), 9.3);
    EXPECT_NEAR(extract.area_cap("metal1"), 25.78e-6, 1e-15);
    EXPECT_NEAR(extract.perimeter_cap("metal1"), 40.57e-12, 1e-21);

    // Values under (hrhc) alone or in the second style are never taken.
    expect_error([&] { extract.sheet_resistance("metal2"); }, {"tech_small.tech", "metal2"});
    expect_error([&] { extract.contact_resistance("m2c"); }, {"tech_small.tech", "m2c"});
    expect_error([&] { extract.area_cap("metal2"); }, {"tech_small.tech", "metal2"});
}

TEST(WireTech, Include) {
    MagicExtract extract = read_magic_extract(cases_folder / "tech_include.tech");
    EXPECT_DOUBLE_EQ(extract.sheet_resistance("metal1"), 0.110);
    EXPECT_DOUBLE_EQ(extract.contact_resistance("via1"), 9.0);
}

TEST(WireTech, IncludeNotFound) {
    expect_error([] { read_magic_extract(cases_folder / "tech_include_missing.tech"); },
                 {"tech_include_missing.tech:6", "tech_nowhere"});
}

// Magic appends .tech to every include name, so this one is not found either
TEST(WireTech, IncludeWithSuffix) {
    expect_error([] { read_magic_extract(cases_folder / "tech_include_suffix.tech"); },
                 {"tech_include_suffix.tech:6", "tech_include_part.tech.tech"});
}

TEST(WireTech, UnitsNotMicrons) {
    expect_error([] { read_magic_extract(cases_folder / "tech_units_lambda.tech"); },
                 {"tech_units_lambda.tech:4", "units lambda"});
}

TEST(WireTech, GarbledMetal1Resistance) {
    expect_error([] { read_magic_extract(cases_folder / "tech_garbled_metal1.tech"); },
                 {"tech_garbled_metal1.tech:5", "12o5"});
}

TEST(WireTech, GivenTwice) {
    MagicExtract extract = read_magic_extract(cases_folder / "tech_twice.tech");
    expect_error([&] { extract.sheet_resistance("metal1"); },
                 {"metal1", "on 2 lines", "tech_twice.tech:6", "tech_twice.tech:8"});
}

TEST(WireTech, CapScaleNotOne) {
    expect_error([] { read_magic_extract(cases_folder / "tech_cscale.tech"); }, {"tech_cscale.tech:3", "cscale 10"});
}

TEST(WireTech, NoExtractSection) {
    expect_error([] { read_magic_extract(cases_folder / "tech_no_extract.tech"); },
                 {"tech_no_extract.tech", "no extract section"});
}

TEST(WireTech, MissingFile) {
    expect_error([] { read_magic_extract(cases_folder / "tech_none.tech"); }, {"tech_none.tech", "cannot open"});
}

// ----------------------------------------------------------------------
// Hand values and their errors
// ----------------------------------------------------------------------

TEST(WireTech, HandWireRefusesLength) {
    MagicExtract extract = read_magic_extract(cases_folder / "tech_include.tech");
    WireLayer layer{"Metal1", "metal1", 0.16e-6, {"via1"}};
    expect_error([&] { hand_wire(extract, layer, 0); }, {"Metal1", "length"});
    layer.width = 0;
    expect_error([&] { hand_wire(extract, layer, 100e-6); }, {"Metal1", "width"});
}

TEST(WireTech, HandError) {
    HandWire hand;
    hand.resistance = 100;
    hand.capacitance = 10e-15;

    // 2% either way
    HandError high = hand_error(hand, 102, 9.8e-15);
    EXPECT_NEAR(high.resistance, 0.02, 1e-12);
    EXPECT_NEAR(high.capacitance, -0.02, 1e-12);
    HandError low = hand_error(hand, 98, 10.2e-15);
    EXPECT_NEAR(low.resistance, -0.02, 1e-12);
    EXPECT_NEAR(low.capacitance, 0.02, 1e-12);

    // Refused values
    expect_error([&] { hand_error(hand, 0, 10e-15); }, {"extracted resistance"});
    expect_error([&] { hand_error(hand, 100, std::nan("")); }, {"extracted capacitance"});
    HandWire empty;
    expect_error([&] { hand_error(empty, 100, 10e-15); }, {"hand resistance"});
}

}  // namespace
}  // namespace ileff::wires
