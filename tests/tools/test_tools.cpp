// ------------------------------------------------------------------
// test_tools.cpp : tests of the measurement library
// ------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "decisions.hpp"
#include "eye.hpp"
#include "prbs.hpp"
#include "waveform.hpp"

#include "check.hpp"

namespace {

using test::check;
using test::near;
using test::passed;
using test::failed;
using test::throws;

std::string cases;

// ==================================================================
// PRBS7 and PRBS7Q
// ==================================================================

void test_prbs() {
    std::ifstream in(cases + "/prbs7_first32.txt");
    std::string line, expected;
    while (std::getline(in, line))
        if (!line.empty() && line[0] != '#') expected = line;
    check(expected.size() == 32, "prbs7 case file read");

    bq::Prbs7 generator;
    std::string first;
    for (int i = 0; i < 32; ++i) first += char('0' + generator.next_bit());
    check(first == expected, "prbs7 first 32 bits");

    bq::Prbs7 again;
    std::vector<int> bits;
    for (int i = 0; i < 254; ++i) bits.push_back(again.next_bit());
    bool periodic = true;
    for (int i = 0; i < 127; ++i) periodic &= bits[i] == bits[i + 127];
    check(periodic, "prbs7 period 127");
    int ones = 0;
    for (int i = 0; i < 127; ++i) ones += bits[i];
    check(ones == 64, "prbs7 has 64 ones a period");
    bool shorter = false;
    for (int p = 1; p < 127; ++p) {
        bool same = true;
        for (int i = 0; i < 127 && same; ++i) same = bits[i] == bits[i + p];
        shorter |= same;
    }
    check(!shorter, "prbs7 has no shorter period");

    check(bq::level_from_gray(0, 0) == 0 && bq::level_from_gray(0, 1) == 1 &&
              bq::level_from_gray(1, 1) == 2 && bq::level_from_gray(1, 0) == 3,
          "gray to level");
    bool round_trip = true;
    for (int level = 0; level < 4; ++level) {
        int g1, g0;
        bq::gray_from_level(level, g1, g0);
        round_trip &= bq::level_from_gray(g1, g0) == level;
        round_trip &= (bq::msb_plane(level) == g1) && (bq::lsb_plane(level) == (g1 ^ g0));
    }
    check(round_trip, "level to gray and planes");
    check(throws([] { int a, b; bq::gray_from_level(4, a, b); }), "level 4 refused");

    auto levels = bq::prbs7q_levels(254);
    bool symbol_period = true;
    for (int i = 0; i < 127; ++i) symbol_period &= levels[i] == levels[i + 127];
    check(symbol_period, "prbs7q period 127 symbols");
    check(levels[0] == bq::level_from_gray(expected[0] - '0', expected[1] - '0') &&
              levels[3] == bq::level_from_gray(expected[6] - '0', expected[7] - '0'),
          "prbs7q first bit is the msb");
    int count[4] = {0, 0, 0, 0};
    for (int i = 0; i < 127; ++i) ++count[levels[i]];
    check(count[0] == 31 && count[1] == 32 && count[2] == 32 && count[3] == 32, "prbs7q level counts");
}

// ==================================================================
// Waveform files
// ==================================================================

void test_waveform() {
    auto wave = bq::Waveform::read(cases + "/wave_small.txt");
    int a = wave.column("v(a)"), b = wave.column("v(b)");
    check(near(wave.at(a, 0.5e-10), 0.5, 1e-12), "interpolation");
    check(near(wave.difference_at(a, b, 0.5e-10), -0.5, 1e-12), "difference sign");
    auto rising = wave.crossings(a, 0.5, +1);
    auto falling = wave.crossings(a, 0.5, -1);
    check(rising.size() == 1 && near(rising[0], 0.5e-10, 1e-15), "rising edge found");
    check(falling.size() == 1 && near(falling[0], 2.5e-10, 1e-15), "falling edge found");
    check(near(wave.integral(b, 0, 3e-10), 1.5e-10, 1e-18), "integral");
    check(throws([&] { wave.column("v(c)"); }), "unknown vector refused");
    check(throws([&] { wave.at(a, 4e-10); }), "time outside refused");
    check(throws([] { bq::Waveform::read(cases + "/wave_garbled.txt"); }), "garbled number refused");
    check(throws([] { bq::Waveform::read(cases + "/wave_short_row.txt"); }), "short row refused");
    check(throws([] { bq::Waveform::read(cases + "/wave_header_only.txt"); }), "empty table refused");
    check(throws([] { bq::Waveform::read(cases + "/no_such_file.txt"); }), "missing file refused");
}

// ==================================================================
// Eye height, eye width, level ratio
// ==================================================================

// Ideal PAM4 at -300, -100, 100, 300 mV, linear between symbol centres: every eye is 200 mV
// high at the centre and closes a quarter UI either side, so the width is 0.5 UI
void test_eye() {
    auto levels = bq::prbs7q_levels(127);
    auto value = [&](int i) {
        int n = static_cast<int>(levels.size());
        return -0.3 + 0.2 * levels[((i % n) + n) % n];
    };
    auto sample_at = [&](double offset) {
        std::vector<double> samples;
        for (int i = 0; i < static_cast<int>(levels.size()); ++i) {
            int step = offset >= 0 ? 1 : -1;
            double f = std::fabs(offset);
            samples.push_back((1 - f) * value(i) + f * value(i + step));
        }
        return samples;
    };
    auto eye = bq::eye_heights(sample_at(0), levels);
    check(near(eye.height[0], 0.2, 1e-9) && near(eye.height[1], 0.2, 1e-9) &&
              near(eye.height[2], 0.2, 1e-9),
          "ideal eye heights 200 mV");
    check(near(bq::eye_width(sample_at, levels, 0.01, 0.5), 0.5, 1e-6), "ideal eye width 0.5 UI");

    std::vector<int> few = {0, 1, 2, 3, 0, 1, 2, 3};
    std::vector<double> low_small = {-0.30, -0.15, 0.10, 0.30, -0.28, -0.10, 0.12, 0.29};
    auto first = bq::eye_heights(low_small, few);
    check(first.smallest_eye == 0 && near(first.smallest(), 0.13, 1e-12), "smallest eye low");
    std::vector<double> high_small(low_small.size());
    for (size_t i = 0; i < low_small.size(); ++i) high_small[i] = -low_small[(i / 4) * 4 + 3 - i % 4];
    auto second = bq::eye_heights(high_small, few);
    check(second.smallest_eye == 2 && near(second.smallest(), 0.13, 1e-12), "smallest eye high");

    std::vector<double> closed = {-0.30, -0.10, 0.10, 0.30, -0.05, -0.10, 0.10, 0.30};
    check(bq::eye_heights(closed, few).smallest() < 0, "closed eye is negative");

    check(throws([&] { bq::eye_heights({0.1, 0.2}, {0, 1}); }), "eye without every level refused");
    check(throws([&] { bq::eye_heights({0.1}, {0, 1}); }), "eye with unequal lengths refused");
    check(throws([&] { bq::eye_heights({0.1, NAN, 0.3, 0.4}, {0, 1, 2, 3}); }), "eye with NaN refused");

    check(near(bq::level_ratio({-3, -1, 1, 3}), 1.0, 1e-12), "level ratio of equal steps");
    check(near(bq::level_ratio({-3, -1.2, 1, 3}), 0.8, 1e-12), "level ratio of an inner step");
    check(near(bq::level_ratio({3, 1, -1.2, -3}), 0.8, 1e-12), "level ratio in reverse order");
    check(near(bq::level_ratio({-3, -1, 1.3, 3}), 0.7, 1e-12), "level ratio of the upper step");
    check(throws([] { bq::level_ratio({1, 1, 1, 1}); }), "level ratio without swing refused");

    check(bq::level_from_thermometer(0, 0, 0) == 0 && bq::level_from_thermometer(1, 0, 0) == 1 &&
              bq::level_from_thermometer(1, 1, 0) == 2 && bq::level_from_thermometer(1, 1, 1) == 3,
          "thermometer levels");
    check(bq::level_from_thermometer(0, 1, 0) == -1 && bq::level_from_thermometer(1, 0, 1) == -1,
          "thermometer bubbles");
}

// ==================================================================
// Slicer decisions and alignment
// ==================================================================

// Two half-rate banks at 800 MHz; each latch settles 200 ps after its rising clock edge to the
// thermometer code of the symbol that edge samples, and symbol n is sampled by edge n - lag
bq::Waveform synthetic_banks(const std::vector<int>& levels, int lag, double vdd, double resolve = 200e-12) {
    const double half = 625e-12, step = 5e-12;
    int edges = static_cast<int>(levels.size()) - lag;
    std::vector<double> time;
    std::vector<std::vector<double>> columns(8);
    for (double t = 0; t < (edges + 2) * half; t += step) {
        time.push_back(t);
        int phase = static_cast<int>(std::floor(t / half));
        double in_phase = t - phase * half;
        double clock = in_phase < 20e-12 ? in_phase / 20e-12 : 1.0;
        bool even = phase % 2 == 0;
        columns[0].push_back(even ? clock * vdd : (1 - clock) * vdd);   // cke
        columns[4].push_back(even ? (1 - clock) * vdd : clock * vdd);   // cko
        for (int bank = 0; bank < 2; ++bank) {
            // latest edge of this bank whose latch has resolved
            int edge = -1;
            for (int e = phase; e >= 0 && e >= phase - 2; --e)
                if ((e % 2 == 0) == (bank == 0) && t >= e * half + resolve) {
                    edge = e;
                    break;
                }
            int level = edge >= 0 && edge + lag < static_cast<int>(levels.size()) ? levels[edge + lag] : 0;
            for (int s = 0; s < 3; ++s) columns[bank * 4 + 1 + s].push_back(level > s ? vdd : 0);
        }
    }
    return bq::Waveform::from_columns({"v(cke)", "v(qe0)", "v(qe1)", "v(qe2)", "v(cko)", "v(qo0)", "v(qo1)",
                                       "v(qo2)"},
                                      time, columns);
}

void test_decisions() {
    const std::vector<bq::Bank> banks = {{"v(cke)", "v(qe0)", "v(qe1)", "v(qe2)"},
                                         {"v(cko)", "v(qo0)", "v(qo1)", "v(qo2)"}};
    auto levels = bq::prbs7q_levels(80);
    const int lag = 7;
    auto wave = synthetic_banks(levels, lag, 1.2);
    auto decisions = bq::read_decisions(wave, banks, 1.2, 0);
    check(decisions.size() >= 70, "decisions from both banks");
    bool ordered = true, spaced = true;
    for (size_t j = 1; j < decisions.size(); ++j) {
        ordered &= decisions[j].instant > decisions[j - 1].instant;
        spaced &= near(decisions[j].instant - decisions[j - 1].instant, 625e-12, 10e-12);
    }
    check(ordered && spaced, "decisions alternate banks a UI apart");
    bool alternate = true;
    for (size_t j = 0; j < decisions.size(); ++j)
        alternate &= decisions[j].bank == static_cast<int>((j + (decisions[0].bank)) % 2);
    check(alternate && decisions[0].bank == 0, "each decision names its bank, E first");

    int matches = 0;
    int found = bq::best_lag(decisions, levels, 16, 70, matches);
    check(found == lag && matches == 54, "lag recovered");
    int errors = 0;
    check(bq::error_free_symbols(decisions, levels, found, 16, 54, errors) == 54 && errors == 0,
          "every symbol checks");
    check(bq::error_free_symbols(decisions, levels, found + 1, 16, 54, errors) < 54 && errors > 0,
          "a lag one off fails");

    auto broken = decisions;
    broken[30 - lag].level = (broken[30 - lag].level + 1) % 4;
    check(bq::error_free_symbols(broken, levels, lag, 16, 54, errors) == 14 && errors == 1,
          "first error ends the count");

    // A latch that resolves 800 ps after its edge is read in time for bank E (a whole period) and
    // too early for bank O (half a period), whichever bank is listed first
    auto slow = synthetic_banks(levels, lag, 1.2, 800e-12);
    for (int order = 0; order < 2; ++order) {
        std::vector<bq::Bank> listed = banks;
        if (order) std::swap(listed[0], listed[1]);
        auto late = bq::read_decisions(slow, listed, 1.2, 0);
        int right[2] = {0, 0}, total[2] = {0, 0};
        for (size_t j = 0; j < late.size(); ++j) {
            int n = static_cast<int>(j) + found;
            if (n < 16 || n >= 70) continue;
            ++total[late[j].bank];
            right[late[j].bank] += late[j].level == levels[n];
        }
        int first = 0, second = 1;
        check(total[first] > 20 && right[first] == total[first] && right[second] < total[second] / 2,
              order ? "a slow latch is read in time in the first-listed bank only (O first)"
                    : "a slow latch is read in time in the first-listed bank only (E first)");
    }

    const std::vector<bq::Bank> swapped = {{"v(cke)", "v(qe2)", "v(qe1)", "v(qe0)"},
                                           {"v(cko)", "v(qo2)", "v(qo1)", "v(qo0)"}};
    auto reversed = bq::read_decisions(wave, swapped, 1.2, 0);
    int bubbles = 0;
    for (const auto& decision : reversed) bubbles += decision.level < 0;
    check(bubbles > 10, "latches in the wrong order give bubbles");
    check(throws([&] { bq::read_decisions(wave, {{"v(ck)", "v(qe0)", "v(qe1)", "v(qe2)"}}, 1.2, 0); }),
          "missing clock refused");
}

}  // namespace

int main(int argc, char** argv) {
    cases = argc > 1 ? argv[1] : "tests/cases";
    test_prbs();
    test_waveform();
    test_eye();
    test_decisions();
    std::printf("tools: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
