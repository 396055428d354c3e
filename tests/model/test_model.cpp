// ------------------------------------------------------------------
// test_model.cpp : tests of the link model's eye and error rate
// ------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "link_eye.hpp"
#include "link_model.hpp"
#include "link_params.hpp"
#include "prbs.hpp"
#include "synthetic_link.hpp"

#include "check.hpp"

namespace {

using test::check;
using test::near;
using test::passed;
using test::failed;
using test::throws;

// log10 of the upper tail of the standard normal distribution
double log10_q(double z) { return std::log10(0.5 * std::erfc(z / std::sqrt(2.0))); }

// Channel of whole-UI cursors, cursor 0 from launch to one UI later
bq::LinkParameters cursor_channel(const std::vector<double>& cursors) {
    bq::LinkParameters p = bq::synthetic_link_parameters();
    p.drive = {-0.3, -0.1, 0.1, 0.3};
    p.level = p.drive;
    p.pulse_start = 0;
    p.pulse_step = 5e-12;
    p.pulse.clear();
    for (double cursor : cursors)
        for (int i = 0; i < 125; ++i) p.pulse.push_back(cursor);
    p.pulse.push_back(0);
    p.pulse.push_back(0);
    p.jitter_rms = 0;
    p.metastable = 0;
    return p;
}

// ==================================================================
// Eye with noise off
// ==================================================================

void test_eye() {
    std::vector<int> levels = bq::prbs7q_levels(127);
    const double T = 625e-12;

    auto one_tap = cursor_channel({1.0});
    auto eye = bq::bank_eye(one_tap, levels, 0.5 * T, {-0.2, 0.0, 0.2});
    check(near(eye.height[0], 0.2, 1e-9) && near(eye.height[1], 0.2, 1e-9) && near(eye.height[2], 0.2, 1e-9),
          "one-tap eye heights are the level spacing");
    check(near(eye.centre[0], -0.2, 1e-9) && near(eye.centre[1], 0.0, 1e-9) && near(eye.centre[2], 0.2, 1e-9),
          "one-tap eye centres");
    check(near(eye.width, T, 2e-12), "one-tap eye is one UI wide");

    // sample = 0.8 d(n) + 0.2 d(n-1): every eye is 0.8 * 0.2 - 2 * 0.2 * 0.3 = 0.04 high
    auto two_tap = cursor_channel({0.8, 0.2});
    eye = bq::bank_eye(two_tap, levels, 0.5 * T, {-0.16, 0.0, 0.16});
    check(near(eye.height[0], 0.04, 1e-9) && near(eye.height[1], 0.04, 1e-9) && near(eye.height[2], 0.04, 1e-9),
          "two-tap eye heights 40 mV");
    check(near(eye.centre[0], -0.16, 1e-9) && near(eye.centre[2], 0.16, 1e-9), "two-tap eye centres");

    // The symbol on the main cursor is paired with its sample, wherever the pulse starts
    auto late = cursor_channel({0.2, 0.8});
    eye = bq::bank_eye(late, levels, 0.5 * T, {-0.16, 0.0, 0.16});
    check(near(eye.height[1], 0.04, 1e-9), "main cursor found one UI late");

    // Smallest eye picked from unequal eyes in both orders
    auto top_squeezed = one_tap;
    top_squeezed.compression = {{-1.0, -1.0}, {0.2, 0.2}, {1.0, 0.3}};
    auto squeezed_eye = bq::bank_eye(top_squeezed, levels, 0.5 * T, {-0.2, 0.0, 0.2});
    check(squeezed_eye.smallest_eye == 2 && near(squeezed_eye.height[2], 0.1125, 1e-9), "smallest eye on top");
    auto bottom_squeezed = one_tap;
    bottom_squeezed.compression = {{-1.0, -0.3}, {-0.2, -0.2}, {1.0, 1.0}};
    squeezed_eye = bq::bank_eye(bottom_squeezed, levels, 0.5 * T, {-0.2, 0.0, 0.2});
    check(squeezed_eye.smallest_eye == 0 && near(squeezed_eye.height[0], 0.1125, 1e-9), "smallest eye at bottom");
}

void test_lane0_eye() {
    auto p = bq::synthetic_link_parameters();
    bq::Codes codes;
    codes.fine = 8;
    check(near(bq::instant_e(p, 0, 8), 0.5 * 625e-12 + 625e-12 - 24 * 6e-12 + 20e-12, 1e-15),
          "bank E instant from the table and aperture");
    check(near(bq::instant_o(p, 0, 8) - bq::instant_e(p, 0, 8), 633e-12, 1e-15), "bank O instant follows E");

    auto eye = bq::lane0_eye(p, codes);
    check(eye.height > 0.03 && eye.height < 0.32, "synthetic lane 0 eye open and below the level spacing");
    check(near(eye.bank[0].threshold[2], 0.272, 1e-9) && near(eye.bank[1].threshold[1], 0.0, 1e-9),
          "thresholds at tap 4 and trim 16");

    // A window with enough history gives the periodic eye
    std::vector<int> long_levels = bq::prbs7q_levels(127 + 20);
    auto window = bq::lane0_eye(p, codes, long_levels, 20, 127);
    check(near(window.height, eye.height, 1e-9) && near(window.bank[1].centre[2], eye.bank[1].centre[2], 1e-9),
          "windowed eye with history equals the periodic eye");
    check(throws([&] { bq::lane0_eye(p, codes, long_levels, 30, 127); }), "window past the symbols refused");

    // A bank moved off centre holds the smallest eye, in both orders
    auto late_o = p;
    for (auto& row : late_o.strobe_o)
        for (auto& v : row) v += 150e-12;
    auto eye_o = bq::lane0_eye(late_o, codes);
    check(eye_o.smallest_bank == 1 && eye_o.height < eye.height, "late bank O holds the smallest eye");
    auto late_e = p;
    for (auto& row : late_e.strobe_e)
        for (auto& v : row) v += 150e-12;
    auto eye_e = bq::lane0_eye(late_e, codes);
    check(eye_e.smallest_bank == 0 && eye_e.height < eye.height, "late bank E holds the smallest eye");
}

// ==================================================================
// Statistical eye
// ==================================================================

void test_error_rate() {
    const double T = 625e-12;
    auto p = cursor_channel({1.0});
    p.drive = {-0.3, -0.1, 0.1, 0.35};
    p.level = p.drive;
    p.noise_rms = 0.01;

    // Middle slicer at zero: levels 1 and 2 each sit 10 sigma away, a quarter of the symbols each
    double middle = bq::slicer_error_log10(p, 0.5 * T, 1, 0.0);
    check(near(middle, std::log10(0.5) + log10_q(10), 1e-3), "middle slicer error rate 0.5 Q(10)");

    // Upper slicer at 0.2 V: level 2 is 10 sigma below, level 3 is 15 sigma above
    double upper = bq::slicer_error_log10(p, 0.5 * T, 2, 0.2);
    check(near(upper, std::log10(0.25) + log10_q(10), 1e-3), "upper slicer error rate 0.25 Q(10)");

    // A threshold moved up by 20 mV nears level 3 and leaves level 2
    double raised = bq::slicer_error_log10(p, 0.5 * T, 2, 0.23);
    check(near(raised, std::log10(0.25) + log10_q(12), 1e-3), "raised upper threshold nears level 3");

    // The metastable window widens the threshold both ways
    p.metastable = 5e-3;
    double window = bq::slicer_error_log10(p, 0.5 * T, 1, 0.0);
    check(near(window, std::log10(0.5) + log10_q(9.5), 1e-3), "metastable window counted as errors");
    p.metastable = 0;

    // Jitter on a pulse with edges inside the UI can only add errors
    auto ramp = bq::synthetic_link_parameters();
    ramp.jitter_rms = 0;
    double still = bq::slicer_error_log10(ramp, 800e-12, 1, 0.0);
    ramp.jitter_rms = 10e-12;
    double shaken = bq::slicer_error_log10(ramp, 800e-12, 1, 0.0);
    check(shaken > still, "jitter raises the error rate");

    check(throws([&] {
              auto quiet = p;
              quiet.noise_rms = 0;
              bq::slicer_error_log10(quiet, 0.5 * T, 1, 0.0);
          }),
          "estimate without noise refused");
}

void test_worst_lane() {
    auto p = bq::synthetic_link_parameters();
    p.offset_sigma = 0;
    p.skew_max = 0;
    p.jitter_rms = 0;
    std::array<bq::SlicerCodes, bq::lane_count> lanes{};

    bq::ModelCase first;
    first.forced = {{2, 1, 0.09}, {9, 4, 0.07}};
    auto a = bq::estimate_error_rate(p, first, 0, 6, lanes);
    check(a.worst_lane == 2 && a.worst_slicer_lane == 2 && a.worst_slicer == 1, "worst lane 2 of 2 and 9");

    bq::ModelCase second;
    second.forced = {{2, 1, 0.07}, {9, 4, 0.09}};
    auto b = bq::estimate_error_rate(p, second, 0, 6, lanes);
    check(b.worst_lane == 9 && b.worst_slicer_lane == 9 && b.worst_slicer == 4, "worst lane 9 of 2 and 9");
    check(near(a.log10_rate, b.log10_rate, 0.05), "swapped offsets give the same worst rate");
    check(a.lane_log10[0] < a.log10_rate - 3, "nominal lane well below the offset lanes");

    check(bq::worst_index({1.0, 3.0, 2.0}) == 1 && bq::worst_index({3.0, 1.0, 2.0}) == 0 &&
              bq::worst_index({1.0, 2.0, 3.0}) == 2,
          "worst index in every order");
    check(throws([] { bq::worst_index({}); }), "worst of nothing refused");
}

// ==================================================================
// Slicer input and decisions
// ==================================================================

void test_link_model() {
    auto p = bq::synthetic_link_parameters();
    bq::ModelCase quiet;
    quiet.noise = false;
    quiet.forced = {{3, 1, 0.05}};
    bq::LinkModel link(p, quiet);
    const double T = p.unit_interval;

    std::array<int, bq::lane_count> levels;
    levels.fill(3);
    for (int n = 0; n < 40; ++n) link.launch(n, levels, bq::DriveState::data);
    check(near(link.input(0, 39 * T), 0.48, 1e-6), "long run settles at the drive level");

    for (int n = 40; n < 80; ++n) link.launch(n, levels, bq::DriveState::balanced);
    check(near(link.input(0, 79 * T), p.balanced_offset, 1e-6), "balanced driver leaves its own offset");

    for (int n = 80; n < 120; ++n) link.launch(n, levels, bq::DriveState::off);
    check(near(link.input(0, 119 * T), 0.0, 1e-6), "gated driver leaves nothing");

    bq::SlicerCodes codes;
    check(link.decide(3, 1, 0.04, codes, false) == 0 && link.decide(3, 1, 0.06, codes, false) == 1,
          "drawn offset raises the threshold");
    check(link.decide(0, 1, 0.001, codes, false) == 1 && link.decide(0, 1, -0.001, codes, false) == 0,
          "lane 0 has no offset");
    codes.trim[1] = 20;
    check(near(link.threshold(0, 1, codes, false), 0.02, 1e-12), "trim shift adds to the threshold");
    check(near(link.threshold(0, 2, codes, true), 0.0, 1e-12) && near(link.threshold(0, 2, codes, false), 0.272, 1e-12),
          "rx_zero ties the outer reference to mid");
    check(link.mismatch().skew[0] == 0 && link.mismatch().offset[0][5] == 0, "lane 0 is nominal");
    check(link.mismatch().skew[7] != 0 && std::fabs(link.mismatch().skew[7]) <= p.skew_max, "lane 7 skew drawn");
}

// ==================================================================
// Parameter files
// ==================================================================

void test_parameters(const std::string& cases) {
    check(throws([&] { bq::read_link_parameters(cases + "/no_such_file.params"); }), "missing parameter file refused");
    check(throws([&] { bq::read_link_parameters(cases + "/link_garbled.params"); }), "garbled parameter file refused");

    auto p = bq::synthetic_link_parameters();
    check(!throws([&] { bq::check_link_parameters(p); }), "synthetic set accepted");
    auto empty = p;
    empty.pulse.clear();
    check(throws([&] { bq::check_link_parameters(empty); }), "empty pulse refused");
    auto crossed = p;
    crossed.strobe_o[2][10] = crossed.strobe_e[2][10] - 1e-12;
    check(throws([&] { bq::check_link_parameters(crossed); }), "bank O ahead of bank E refused");
    check(bq::coarse_step_codes(p) == 30, "coarse step of 30 fine codes found");
    auto short_step = p;
    for (int coarse = 0; coarse < 4; ++coarse)
        for (int fine = 0; fine < 64; ++fine)
            short_step.strobe_e[coarse][fine] = 625e-12 + (22 * coarse + fine - 32) * 7e-12;
    check(bq::coarse_step_codes(short_step) == 22, "coarse step of 22 fine codes found");

    auto unordered = p;
    unordered.drive = {0.16, -0.16, 0.48, -0.48};
    check(throws([&] { bq::check_link_parameters(unordered); }), "unordered drive levels refused");
}

}  // namespace

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";
    test_eye();
    test_lane0_eye();
    test_error_rate();
    test_worst_lane();
    test_link_model();
    test_parameters(cases);
    std::printf("test_model: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
