// ------------------------------------------------------------------
// test_characterise.cpp : tests of the characterisation measurements
// ------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "prbs.hpp"
#include "waveform.hpp"

#include "check.hpp"

namespace {

using namespace bq::measure;

using test::check;
using test::near;
using test::passed;
using test::failed;
using test::throws;

// ==================================================================
// Synthetic data path
// ==================================================================

constexpr double ui = 625e-12;
constexpr int per_ui = 125;
constexpr int span = 8;

// A smooth pulse over eight UI with a long tail, held to sum 1 at UI spacing at every phase
std::vector<double> known_pulse() {
    std::vector<double> raw(span * per_ui);
    for (size_t i = 0; i < raw.size(); ++i) {
        double t = static_cast<double>(i) / per_ui;   // UI from the pulse start
        double main = std::exp(-std::pow((t - 2.0) / 0.55, 2));
        double tail = t > 2.0 ? 0.18 * std::exp(-(t - 2.0) / 1.2) : 0.0;
        raw[i] = main + tail;
    }
    for (int phase = 0; phase < per_ui; ++phase) {
        double sum = 0;
        for (int m = 0; m < span; ++m) sum += raw[phase + per_ui * m];
        for (int m = 0; m < span; ++m) raw[phase + per_ui * m] /= sum;
    }
    return raw;
}

struct Synthetic {
    SymbolRecord record;
    std::vector<double> pulse;
    double start = 2.1e-9;
};

Synthetic synthetic_run(const Compression& g, double sign) {
    Synthetic s;
    s.pulse = known_pulse();
    s.record.levels = {3, 3, 3, 3, 3, 3, 3, 3, 0, 0, 0, 0, 0, 0, 0, 0, 2, 2, 2, 2, 2, 2, 2, 2};
    auto prbs = bq::prbs7q_levels(40);
    s.record.levels.insert(s.record.levels.end(), prbs.begin(), prbs.end());
    s.record.first_launch = 0.2e-9;
    s.record.unit_interval = ui;
    int symbols = static_cast<int>(s.record.levels.size());
    double stop = s.record.launch(symbols) + s.start + 2 * ui;
    for (double t = 0; t <= stop; t += 2.5e-12) {
        double x = 0;
        for (int n = 0; n < symbols; ++n) {
            double age = t - s.record.launch(n) - s.start;
            if (age < 0 || age >= span * ui) continue;
            // the pulse between its 5 ps samples, linearly
            double position = age / (ui / per_ui);
            size_t i = static_cast<size_t>(std::floor(position));
            double f = std::clamp(position - i, 0.0, 1.0);
            double p = i + 1 < s.pulse.size() ? s.pulse[i] * (1 - f) + s.pulse[i + 1] * f : s.pulse.back();
            x += g.drive()[s.record.levels[n]] * p;
        }
        s.record.time.push_back(t);
        s.record.value.push_back(sign * g.apply(x));
    }
    return s;
}

void test_compression() {
    // transmit levels with an MSB-LSB mismatch, settled levels compressed at the outer ones
    Compression g({-0.150, -0.051, 0.049, 0.152}, {-0.340, -0.120, 0.118, 0.345});
    check(near((g.drive()[2] - g.drive()[1]), 0.118 + 0.120, 1e-12), "compression: unit secant between the inner levels");
    check(near(g.drive()[0] / g.drive()[3], -0.150 / 0.152, 1e-9), "compression: drive keeps the transmit ratio");
    for (int a = 0; a < 4; ++a) check(near(g.apply(g.drive()[a]), std::array<double, 4>{-0.340, -0.120, 0.118, 0.345}[a], 1e-12),
                                      "compression: passes the settled level " + std::to_string(a));
    bool monotone = true;
    double previous = -1e9;
    for (double x = -0.6; x <= 0.6; x += 0.001) {
        double v = g.apply(x);
        monotone = monotone && v > previous;
        previous = v;
        if (!near(g.invert(v), x, 1e-9)) monotone = false;
    }
    check(monotone, "compression: rises everywhere and inverts");
    check(g.apply(0.5) - g.apply(0.4) < 0.1 * 1.0001 && g.apply(0.5) > g.apply(0.4), "compression: straight beyond the ends");
    check(throws([] { Compression({-0.15, 0.05, -0.05, 0.15}, {-0.3, -0.1, 0.1, 0.3}); }),
          "compression: transmit levels out of order throw");
    check(throws([] { Compression({-0.15, -0.05, 0.05, 0.15}, {-0.3, 0.1, -0.1, 0.3}); }),
          "compression: settled levels out of order throw");
    auto table = g.table(41, 0.15);
    check(table.size() == 41 && table.front().first < g.drive()[0] && table.back().first > g.drive()[3],
          "compression: table covers the drives with margin");
}

void test_pulse_fit() {
    Compression g({-0.150, -0.051, 0.049, 0.152}, {-0.340, -0.120, 0.118, 0.345});
    auto s = synthetic_run(g, 1.0);
    int first = span - 1, last = static_cast<int>(s.record.levels.size()) - 8;
    auto fit = fit_pulse(s.record, g, s.start, span, per_ui, first, last);
    double peak = *std::max_element(s.pulse.begin(), s.pulse.end()), worst = 0;
    for (size_t i = 0; i < s.pulse.size(); ++i) worst = std::max(worst, std::fabs(fit.pulse[i] - s.pulse[i]));
    check(worst < 0.01 * peak, "pulse fit: known pulse recovered within 1 % of its peak (worst " +
                                   std::to_string(100 * worst / peak) + " %)");
    double constant = 0;
    for (double c : fit.constant) constant = std::max(constant, std::fabs(c));
    check(constant < 1e-3, "pulse fit: no offset where none was put in");
    auto error = fit_error(s.record, g, fit, last, static_cast<int>(s.record.levels.size()), false);
    check(error.rms < 1e-3 && error.worst < 3e-3, "pulse fit: the held-out stretch is reproduced");
    check(near(fit.start, s.start, 1e-15) && near(fit.step, 5e-12, 1e-18), "pulse fit: time base kept");

    // the same run inverted, or with its levels halved, must not fit the pulse
    auto inverted = synthetic_run(g, -1.0);
    auto wrong = fit_pulse(inverted.record, g, s.start, span, per_ui, first, last);
    double worst_inverted = 0;
    for (size_t i = 0; i < s.pulse.size(); ++i) worst_inverted = std::max(worst_inverted, std::fabs(wrong.pulse[i] - s.pulse[i]));
    check(worst_inverted > 0.3 * peak, "pulse fit: an inverted run does not give the pulse");
    auto halved = s;
    for (auto& v : halved.record.value) v *= 0.5;
    auto half_fit = fit_pulse(halved.record, g, s.start, span, per_ui, first, last);
    auto half_error = fit_error(halved.record, g, half_fit, last, static_cast<int>(s.record.levels.size()), false);
    check(half_error.rms > 0.02, "pulse fit: a run at half the levels shows as a large error");

    // rows outside the symbols, and a record that ends too early
    check(throws([&] { fit_pulse(s.record, g, s.start, span, per_ui, 2, last); }), "pulse fit: rows before the symbols throw");
    auto truncated = s;
    truncated.record.time.resize(truncated.record.time.size() / 2);
    truncated.record.value.resize(truncated.record.time.size());
    check(throws([&] { fit_pulse(truncated.record, g, s.start, span, per_ui, first, last); }),
          "pulse fit: a record that ends early throws");
}

void test_compression_split() {
    // outer levels compressed by about a tenth, as the slow corner shows
    const std::array<double, 4> transmit = {-0.150, -0.050, 0.050, 0.152}, settled = {-0.300, -0.110, 0.110, 0.290};
    Compression straight(transmit, settled, 0.0);
    bool identity = true;
    for (double x = -0.4; x <= 0.4; x += 0.01) identity = identity && near(straight.apply(x), x, 1e-12);
    check(identity, "split: nothing behind the pulse leaves g straight, of unit slope");
    Compression half(transmit, settled, 0.5);
    check(near(half.drive()[3], 0.5 * (0.290 + 2.2 * 0.152), 1e-12) && near(half.drive()[1], -0.110, 1e-12),
          "split: half of it behind the pulse puts the drive midway");
    check(throws([&] { Compression(transmit, settled, 1.5); }) && throws([&] { Compression(transmit, settled, -0.1); }),
          "split: a share outside 0 to 1 throws");

    int first = span - 1;
    auto recovered = [&](double after) {
        auto s = synthetic_run(Compression(transmit, settled, after), 1.0);
        int last = static_cast<int>(s.record.levels.size()) - 8;
        return fit_compression_split(s.record, transmit, settled, s.start, span, per_ui, first, last);
    };
    for (double after : {0.0, 0.5, 1.0}) {
        auto split = recovered(after);
        check(near(split.after, after, 0.03) && split.error.rms < 1e-3,
              "split: a known share of " + std::to_string(after) + " recovered (" + std::to_string(split.after) + ")");
    }
    check(recovered(0.25).after < 0.4 && recovered(0.5).after > 0.4, "split: a quarter is told from a half");

    // an inverted run fits at no share
    auto inverted = synthetic_run(Compression(transmit, settled, 0.5), -1.0);
    int last = static_cast<int>(inverted.record.levels.size()) - 8;
    auto wrong = fit_compression_split(inverted.record, transmit, settled, inverted.start, span, per_ui, first, last);
    check(wrong.error.rms > 0.02, "split: an inverted run shows as a large error");
    check(throws([&] { fit_compression_split(inverted.record, transmit, settled, inverted.start, span, per_ui, 2, last); }),
          "split: rows before the symbols throw");
}

// ==================================================================
// Flips
// ==================================================================

void test_flip() {
    std::vector<Trial> clean = {{0.170, 0}, {0.172, 0}, {0.176, 1}, {0.174, 1}, {0.160, 0}, {0.190, 1}};
    auto flip = flip_point(clean);
    check(near(flip.point, 0.173, 1e-9) && flip.misplaced == 0, "flip: midway between the closest decisions");
    std::reverse(clean.begin(), clean.end());
    check(near(flip_point(clean).point, 0.173, 1e-9), "flip: order of trials does not matter");

    // one decision of the band on the wrong side
    std::vector<Trial> band = {{0.160, 0}, {0.1710, 1}, {0.1726, 0}, {0.1718, 0}, {0.1734, 0}, {0.1742, 1}, {0.180, 1}};
    auto banded = flip_point(band);
    check(banded.misplaced == 1 && banded.point > 0.171 && banded.point < 0.1742, "flip: a band of mixed decisions");

    // a flip the wrong way up is many misplaced decisions, so it throws
    std::vector<Trial> reversed = {{0.1, 1}, {0.2, 1}, {0.3, 1}, {0.4, 0}, {0.5, 0}, {0.6, 0}};
    check(throws([&] { flip_point(reversed); }), "flip: decisions falling with the input throw");
    check(throws([] { flip_point({{0.1, 0}, {0.2, 0}, {0.3, 0}}); }), "flip: no flip bracketed throws");
    check(throws([] { flip_point({}); }), "flip: no trials throw");
    check(throws([] { flip_point({{0.1, 0}, {0.2, 2}}); }), "flip: a garbled decision throws");
}

// ==================================================================
// Edges and delays
// ==================================================================

// Square wave of the given period and duty, 50 ps edges, starting low
void square(std::vector<double>& time, std::vector<double>& value, double period, double duty, double delay,
            double stop) {
    time.clear();
    value.clear();
    for (double t = 0; t <= stop; t += 2e-12) {
        double phase = std::fmod(t - delay + 10 * period, period);
        double v = 0;
        if (t >= delay) {
            if (phase < 50e-12) v = phase / 50e-12;
            else if (phase < duty * period) v = 1;
            else if (phase < duty * period + 50e-12) v = 1 - (phase - duty * period) / 50e-12;
        }
        time.push_back(t);
        value.push_back(1.2 * v);
    }
}

void test_transitions() {
    std::vector<double> time, value;
    square(time, value, 1.25e-9, 0.4, 0.3e-9, 6e-9);
    auto rises = transitions(time, value, 0.6, 0.24, 1), falls = transitions(time, value, 0.6, 0.24, -1);
    check(rises.size() == 5 && near(rises[0], 0.3e-9 + 25e-12, 0.5e-12), "transitions: rising 50 % points");
    check(falls.size() == 5 && near(falls[0] - rises[0], 0.4 * 1.25e-9, 0.5e-12), "transitions: falling, 40 % duty kept");
    check(transitions(time, value, 0.6, 0.24, 0).size() == 10, "transitions: both directions");

    // a runt that never passes the band is no edge
    std::vector<double> t2 = {0, 1e-10, 2e-10, 3e-10, 4e-10, 5e-10, 6e-10};
    std::vector<double> v2 = {0, 0.7, 0.2, 0.5, 0.9, 1.2, 1.2};
    auto edges = transitions(t2, v2, 0.6, 0.24, 1);
    check(edges.size() == 1 && edges[0] > 3e-10 && edges[0] < 4e-10, "transitions: a runt is skipped, the last crossing taken");
    check(throws([] { transitions({0}, {0}, 0.6, 0.1, 1); }), "transitions: a one-sample record throws");

    check(near(first_after({1e-9, 2e-9, 3e-9}, 1.5e-9, 1e-9), 2e-9, 1e-18), "first_after: next edge");
    check(throws([] { first_after({1e-9, 2e-9}, 2.5e-9, 1e-9); }), "first_after: none left throws");
    check(throws([] { first_after({1e-9, 3e-9}, 1.5e-9, 1e-9); }), "first_after: too far throws");

    check(near(window_mean({0, 1, 2}, {0, 2, 2}, 0.5, 1.5), 1.75, 1e-12), "window_mean: trapezoids");
    check(throws([] { window_mean({0, 1}, {0, 1}, 0.5, 2.0); }), "window_mean: outside the record throws");
}

// Stepped run: the code changes every window; window k's line delay is 1.0 ns + 8 ps k and the
// clock follows the line by 250 ps, rising and falling edges alike.
struct SteppedRecord {
    std::vector<double> input_rise, input_fall, line_rise, line_fall, clock_e, clock_o, change;
    double end = 0;
};

SteppedRecord stepped_record(int windows, double window, double fall_extra) {
    SteppedRecord r;
    const double period = 1.25e-9, first = 0.3e-9;
    for (int k = 0; k < windows; ++k) r.change.push_back(first + 8 * period - 150e-12 + k * window);
    r.end = r.change.back() + window;
    auto window_of = [&](double t) {
        int k = -1;
        for (size_t i = 0; i < r.change.size(); ++i)
            if (t >= r.change[i]) k = static_cast<int>(i);
        return std::max(k, 0);
    };
    for (double t = first; t < r.end; t += period) {
        r.input_rise.push_back(t);
        r.input_fall.push_back(t + period / 2);
        double dr = 1.0e-9 + 8e-12 * window_of(t), df = 1.0e-9 + fall_extra + 8e-12 * window_of(t + period / 2);
        r.line_rise.push_back(t + dr);
        r.line_fall.push_back(t + period / 2 + df);
        r.clock_e.push_back(t + dr + 250e-12);
        r.clock_o.push_back(t + period / 2 + df + 250e-12);
    }
    return r;
}

void test_stepped() {
    const double window = 3.75e-9;
    auto r = stepped_record(6, window, 30e-12);
    double longest = 0;
    auto rise = stepped_delays(r.input_rise, r.line_rise, r.clock_e, r.change, r.end, 1, &longest);
    auto fall = stepped_delays(r.input_fall, r.line_fall, r.clock_o, r.change, r.end, 1);
    bool right = rise.size() == 6 && fall.size() == 6;
    for (int k = 0; right && k < 6; ++k)
        right = near(rise[k], 1.25e-9 + 8e-12 * k, 1e-15) && near(fall[k], 1.28e-9 + 8e-12 * k, 1e-15);
    check(right, "stepped: each window's delay, rising and falling apart");
    check(near(longest, 1.0e-9 + 40e-12, 1e-15), "stepped: longest line delay");

    // rising delays read from the falling edges would be 30 ps long
    auto swapped = stepped_delays(r.input_rise, r.line_fall, r.clock_o, r.change, r.end, 1);
    check(!near(swapped[0], rise[0], 10e-12), "stepped: a swapped edge direction is seen");

    // windows too short for the line, a lost edge, a clock that never comes
    auto slow = stepped_record(6, 2.5e-9, 30e-12);
    for (auto& t : slow.line_rise) t += 0.9e-9;
    bool busy = false;
    try {
        stepped_delays(slow.input_rise, slow.line_rise, slow.clock_e, slow.change, slow.end, 1);
    } catch (const LineStillBusy&) {
        busy = true;
    } catch (const std::exception&) {
    }
    check(busy, "stepped: an edge still in the line at the next change is reported");
    auto lost = r;
    lost.line_rise.resize(lost.line_rise.size() / 2);
    check(throws([&] { stepped_delays(lost.input_rise, lost.line_rise, lost.clock_e, lost.change, lost.end, 1); }),
          "stepped: a lost line edge throws");
    check(throws([&] { stepped_delays(r.input_rise, r.line_rise, {}, r.change, r.end, 1); }),
          "stepped: no clock edges throw");
}

void test_monotone_cubic() {
    std::vector<std::pair<double, double>> points = {{0, -96}, {4, -73}, {8, -53}, {12, -28}, {16, 0}, {20, 17}, {31, 86}};
    bool exact = true, rising = true;
    for (const auto& p : points) exact = exact && near(monotone_cubic(points, p.first), p.second, 1e-9);
    for (double x = 0; x < 31; x += 0.25) rising = rising && monotone_cubic(points, x + 0.25) > monotone_cubic(points, x);
    check(exact && rising, "monotone cubic: through the points and rising");
    check(near(monotone_cubic({{0, 0}, {1, 2}}, 0.5), 1.0, 1e-12), "monotone cubic: a straight pair");
    check(throws([&] { monotone_cubic(points, 32); }), "monotone cubic: outside throws");
    check(throws([] { monotone_cubic({{0, 0}, {0, 1}}, 0); }), "monotone cubic: repeated x throws");
}

// ==================================================================
// A recorded table of a line and its clock, and a garbled one
// ==================================================================

void test_case_files(const std::string& cases) {
    auto wave = bq::Waveform::read(cases + "/characterise_edges.txt");
    auto line = transitions(wave.time(), wave.values(wave.column("v(sdl)")), 0.6, 0.24, 1);
    auto clock = transitions(wave.time(), wave.values(wave.column("v(cke)")), 0.6, 0.24, 1);
    check(line.size() == 2 && clock.size() == 2, "case file: two edges each, the runt on sdl skipped");
    if (line.size() == 2 && clock.size() == 2)
        check(near(clock[1] - line[1], 250e-12, 1e-12), "case file: clock 250 ps after the line");
    check(throws([&] { bq::Waveform::read(cases + "/characterise_edges_garbled.txt"); }), "case file: garbled table throws");
    check(throws([&] { bq::Waveform::read(cases + "/characterise_missing.txt"); }), "case file: missing table throws");
}

}  // namespace

int main(int argc, char** argv) {
    std::string cases = argc > 1 ? argv[1] : "tests/cases";
    try {
        test_compression();
        test_pulse_fit();
        test_compression_split();
        test_flip();
        test_transitions();
        test_stepped();
        test_monotone_cubic();
        test_case_files(cases);
    } catch (const std::exception& error) {
        std::printf("FAIL unexpected exception: %s\n", error.what());
        ++failed;
    }
    std::printf("test_characterise: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
