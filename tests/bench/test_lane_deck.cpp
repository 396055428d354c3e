// ------------------------------------------------------------------
// test_lane_deck.cpp : tests of the lane deck and supply power
// ------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "lane_deck.hpp"
#include "prbs.hpp"

#include "check.hpp"

namespace {

using test::check;
using test::failed;
using test::near;
using test::passed;
using test::throws;

std::string cases;

// ==================================================================
// Supply power
// ==================================================================

// 100 ns at 10 ps steps. vddtx ramps from 0 to 20 mA drawn, vddtxs gives 2 mA back.
bq::Waveform supplies(bool with_strobe_receiver = true) {
    std::vector<std::string> names = {"i(vvddclk)", "i(vvddtx)", "i(vvddtxs)", "i(vvddrx)"};
    std::vector<double> time;
    for (int k = 0; k <= 10000; ++k) time.push_back(k * 10e-12);
    std::vector<std::vector<double>> columns(4);
    for (double t : time) {
        columns[0].push_back(-1e-3);
        columns[1].push_back(-20e-3 * t / 100e-9);
        columns[2].push_back(2e-3);
        columns[3].push_back(-5e-3);
    }
    if (with_strobe_receiver) {
        names.push_back("i(vvddrxs)");
        columns.push_back(std::vector<double>(time.size(), -7e-3));
    }
    return bq::Waveform::from_columns(names, time, columns);
}

double power_of(const std::vector<bq::SupplyPower>& powers, const std::string& supply) {
    for (const auto& power : powers)
        if (power.supply == supply) return power.watts;
    return NAN;
}

void test_supply_power() {
    auto wave = supplies();
    auto whole = bq::supply_powers(wave, 1.2, 0, 100e-9);
    check(whole.size() == 5, "one power for each of the five supplies");
    check(near(power_of(whole, "vddclk"), 1.2e-3, 1e-9), "constant 1 mA at 1.2 V is 1.2 mW");
    check(near(power_of(whole, "vddtx"), 12e-3, 1e-9), "ramp to 20 mA averages 12 mW");
    check(near(power_of(whole, "vddtxs"), -2.4e-3, 1e-9), "current given back reads as negative power");
    check(near(power_of(whole, "vddrx"), 6e-3, 1e-9), "vddrx read from its own source");
    check(near(power_of(whole, "vddrxs"), 8.4e-3, 1e-9), "vddrxs read from its own source");

    // the window, not the record
    auto late = bq::supply_powers(wave, 1.2, 50e-9, 100e-9);
    check(near(power_of(late, "vddtx"), 18e-3, 1e-9), "ramp over its later half averages 18 mW");
    auto early = bq::supply_powers(wave, 1.2, 0, 50e-9);
    check(near(power_of(early, "vddtx"), 6e-3, 1e-9), "ramp over its earlier half averages 6 mW");

    // scales with the supply
    check(near(power_of(bq::supply_powers(wave, 0.6, 0, 100e-9), "vddtx"), 6e-3, 1e-9), "half the supply, half the power");
}

void test_supply_power_failures() {
    auto wave = supplies();
    check(throws([&] { bq::supply_powers(supplies(false), 1.2, 0, 100e-9); }), "a missing supply current fails");
    check(throws([&] { bq::supply_powers(wave, 1.2, 0, 120e-9); }), "a window past the record fails");
    check(throws([&] { bq::supply_powers(wave, 1.2, 60e-9, 40e-9); }), "a reversed window fails");
    check(throws([&] { bq::supply_powers(wave, 1.2, 40e-9, 40e-9); }), "an empty window fails");
    check(throws([&] { bq::supply_powers(wave, 0, 0, 100e-9); }), "no supply voltage fails");
    check(throws([&] { bq::Waveform::read(cases + "/wave_garbled.txt"); }), "a garbled table fails");
    check(throws([&] { bq::Waveform::read(cases + "/no_such_table.txt"); }), "a missing table fails");
}

// ==================================================================
// Edge rate
// ==================================================================

void test_edge_rate() {
    // 800 MHz on cke, 400 MHz on cko, 1 ps steps over 100 ns
    std::vector<double> time, fast, slow, still;
    for (int k = 0; k <= 100000; ++k) {
        double t = k * 1e-12;
        time.push_back(t);
        fast.push_back(std::fmod(t + 0.3e-9, 1.25e-9) < 0.625e-9 ? 1.2 : 0);
        slow.push_back(std::fmod(t + 0.3e-9, 2.5e-9) < 1.25e-9 ? 1.2 : 0);
        still.push_back(0.02);
    }
    auto wave = bq::Waveform::from_columns({"v(cke)", "v(cko)", "v(sck)"}, time, {fast, slow, still});
    check(near(bq::edge_rate(wave, "v(cke)", 1.2, 10e-9, 90e-9), 800e6, 1e3), "800 MHz clock reads 800 MHz");
    check(near(bq::edge_rate(wave, "v(cko)", 1.2, 10e-9, 90e-9), 400e6, 1e3), "400 MHz clock reads 400 MHz");
    check(bq::edge_rate(wave, "v(sck)", 1.2, 10e-9, 90e-9) == 0, "a node held low has no edges");
    check(near(bq::high_fraction(wave, "v(cke)", 1.2, 10e-9, 90e-9), 0.5, 1e-3), "a square wave is high half the time");
    check(bq::high_fraction(wave, "v(sck)", 1.2, 10e-9, 90e-9) == 0, "a node held low is never high");
    check(near(bq::high_fraction(wave, "v(sck)", 0.02, 10e-9, 90e-9), 1, 1e-9), "a node above half the supply is high throughout");
    // cko is low over [0.95, 2.2] ns of each 2.5 ns, so [1, 2] ns is all low and [2, 3] ns four fifths high
    check(bq::high_fraction(wave, "v(cko)", 1.2, 1e-9, 2e-9) == 0, "a window inside a low phase");
    check(near(bq::high_fraction(wave, "v(cko)", 1.2, 2e-9, 3e-9), 0.8, 2e-3), "a window across a rising edge");
    check(near(bq::high_fraction(wave, "v(cko)", 1.2, 0, 1e-9), 0.95, 2e-3), "a window across a falling edge");
    check(throws([&] { bq::high_fraction(wave, "v(cke)", 1.2, 10e-9, 120e-9); }), "a high window past the record fails");
    check(throws([&] { bq::high_fraction(wave, "v(qe0)", 1.2, 10e-9, 90e-9); }), "a missing vector fails for the high share");
    check(throws([&] { bq::edge_rate(wave, "v(cke)", 1.2, 10e-9, 120e-9); }), "an edge window past the record fails");
    check(throws([&] { bq::edge_rate(wave, "v(qe0)", 1.2, 10e-9, 90e-9); }), "a missing vector fails");
}

// ==================================================================
// Deck
// ==================================================================

bq::CornerRun corner() { return {"tt", "/run/header.spice", "/run/cells.spice", "/run", "/root", 1.2}; }

bq::Codes codes() {
    bq::Codes codes;
    codes.coarse = 1;
    codes.fine = 61;
    codes.tap = 5;
    codes.impedance = 8;
    codes.trim = {16, 17, 17, 17, 17, 18};
    return codes;
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// The waveform of one plane position's source
std::string plane_line(const std::string& deck, const std::string& position) {
    auto start = deck.find("vd" + position + " ");
    if (start == std::string::npos) return "missing " + position;
    start = deck.find("pwl(", start);
    return deck.substr(start, deck.find('\n', start) - start);
}

void test_deck() {
    auto levels = bq::prbs7q_levels(32);
    std::string data = bq::lane_deck(corner(), levels, codes(), 100e-9, "lane.txt");
    check(data.rfind("* bunquat lane, PRBS7Q at 1.6 GBd on trained codes\n", 0) == 0, "title line first");
    check(holds(data, " iref_tx 0 vddtx c200\n"), "driver enabled, not balanced");
    // coarse 1 then fine 61 (d0 first), then clken
    check(holds(data, "\n+ vddrxs 0 vddrxs 0 vddrxs vddrxs vddrxs vddrxs vddrxs\n+ qe0"),
          "strobe codes least significant bit first, slicer clocks on");
    check(holds(data, "+ iref_rx 0 0 0 vddrx 0 vddrx 0 vddrx\n"), "impedance 8, references off mid, tap 5");
    check(holds(data, " i(vvddrxs)\n.endc"), "no probes beyond the usual vectors");

    bq::LaneDrive idle;
    idle.title = "idle";
    idle.idle_from = 20.25e-9;
    idle.probes = " v(xlane.xrx.sck)";
    std::string quiet = bq::lane_deck(corner(), levels, codes(), 100e-9, "idle.txt", idle);
    check(quiet.rfind("* bunquat lane, idle\n", 0) == 0, "idle title line");
    check(holds(quiet, "\nven en 0 pwl(0 1.2 2.025e-08 1.2 2.032e-08 0)\n"), "en falls at the idle edge");
    check(holds(quiet, "\nvclken clken 0 pwl(0 1.2 2.025e-08 1.2 2.032e-08 0)\n"), "clken falls with en");
    check(holds(quiet, " iref_tx 0 en c200\n"), "the lane's en follows the idle source");
    check(holds(quiet, "\n+ vddrxs 0 vddrxs 0 vddrxs vddrxs vddrxs vddrxs clken\n+ qe0"), "clken follows its source, codes kept");
    check(holds(quiet, " i(vvddrxs) v(xlane.xrx.sck)\n.endc"), "probes follow the usual vectors");
    check(plane_line(quiet, "m3") == plane_line(data, "m3"), "idle planes carry the same symbols");
    check(!holds(data, "ven ") && !holds(data, "vclken "), "no enable sources without idle");

    check(throws([&] { bq::lane_deck(corner(), bq::prbs7q_levels(30), codes(), 100e-9, "lane.txt"); }),
          "symbols short of a whole word fail");
    check(throws([&] { bq::lane_deck(corner(), {}, codes(), 100e-9, "lane.txt"); }), "no symbols fail");
}

void test_half_speed() {
    check(bq::each_twice({0, 3, 1, 2}) == std::vector<int>({0, 0, 3, 3, 1, 1, 2, 2}), "each symbol twice, in order");
    check(bq::each_twice({}).empty(), "nothing doubled is nothing");

    auto levels = bq::each_twice(bq::prbs7q_levels(32));
    std::string deck = bq::lane_deck(corner(), levels, codes(), 100e-9, "half.txt");
    check(plane_line(deck, "m0") == plane_line(deck, "m1"), "MSB positions 0 and 1 carry the same symbol");
    check(plane_line(deck, "l6") == plane_line(deck, "l7"), "LSB positions 6 and 7 carry the same symbol");
    check(plane_line(deck, "m1") != plane_line(deck, "m2"), "pairs differ from one another");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: test_lane_deck CASES_FOLDER\n");
        return 2;
    }
    cases = argv[1];
    test_supply_power();
    test_supply_power_failures();
    test_edge_rate();
    test_deck();
    test_half_speed();
    std::printf("test_lane_deck: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
