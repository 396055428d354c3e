// ------------------------------------------------------------------
// characterise.cpp : transistor runs behind the link model
// ------------------------------------------------------------------
#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <condition_variable>
#include <cstdarg>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <functional>
#include <future>
#include <limits>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>

#include "prbs.hpp"
#include "spice.hpp"
#include "waveform.hpp"

namespace bq {

// ==================================================================
// Measurements
// ==================================================================
namespace measure {

std::vector<double> transitions(const std::vector<double>& time, const std::vector<double>& value, double level,
                                double band, int direction) {
    if (time.size() != value.size() || time.size() < 2) throw std::invalid_argument("transitions: bad record");
    std::vector<double> edges;
    int state = 0;                      // -1 below the band, +1 above, 0 not yet known
    double crossing = time.front();
    for (size_t i = 0; i < time.size(); ++i) {
        if (i > 0) {
            double a = value[i - 1] - level, b = value[i] - level;
            if ((a < 0) != (b < 0) && a != b) crossing = time[i - 1] + a / (a - b) * (time[i] - time[i - 1]);
        }
        if (value[i] > level + band) {
            if (state < 0 && direction >= 0) edges.push_back(crossing);
            state = 1;
        } else if (value[i] < level - band) {
            if (state > 0 && direction <= 0) edges.push_back(crossing);
            state = -1;
        }
    }
    return edges;
}

double first_after(const std::vector<double>& edges, double t, double limit) {
    auto next = std::upper_bound(edges.begin(), edges.end(), t);
    if (next == edges.end() || *next - t > limit) {
        char text[128];
        std::snprintf(text, sizeof text, "no edge within %.0f ps after %.1f ps", limit * 1e12, t * 1e12);
        throw std::runtime_error(text);
    }
    return *next;
}

double sample(const std::vector<double>& time, const std::vector<double>& value, double t) {
    if (time.empty() || t < time.front() || t > time.back()) {
        char text[96];
        std::snprintf(text, sizeof text, "sample at %.1f ps lies outside the record", t * 1e12);
        throw std::out_of_range(text);
    }
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end()) return value.back();
    size_t i = static_cast<size_t>(upper - time.begin());
    if (i == 0) return value.front();
    double t0 = time[i - 1], t1 = time[i];
    if (t1 == t0) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - t0) / (t1 - t0);
}

double window_mean(const std::vector<double>& time, const std::vector<double>& value, double t0, double t1) {
    if (!(t1 > t0)) throw std::invalid_argument("window_mean: empty window");
    double sum = 0, previous_t = t0, previous_v = sample(time, value, t0);
    auto first = std::upper_bound(time.begin(), time.end(), t0);
    for (size_t i = static_cast<size_t>(first - time.begin()); i < time.size() && time[i] < t1; ++i) {
        sum += 0.5 * (previous_v + value[i]) * (time[i] - previous_t);
        previous_t = time[i];
        previous_v = value[i];
    }
    sum += 0.5 * (previous_v + sample(time, value, t1)) * (t1 - previous_t);
    return sum / (t1 - t0);
}

double monotone_cubic(const std::vector<std::pair<double, double>>& points, double x) {
    size_t n = points.size();
    if (n < 2) throw std::invalid_argument("monotone_cubic: two points at least");
    for (size_t i = 1; i < n; ++i)
        if (!(points[i].first > points[i - 1].first)) throw std::invalid_argument("monotone_cubic: x must rise");
    if (x < points.front().first || x > points.back().first) throw std::out_of_range("monotone_cubic: outside the points");
    std::vector<double> secant(n - 1), slope(n);
    for (size_t i = 0; i + 1 < n; ++i)
        secant[i] = (points[i + 1].second - points[i].second) / (points[i + 1].first - points[i].first);
    slope[0] = secant[0];
    slope[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; ++i) {
        if (secant[i - 1] * secant[i] <= 0) {
            slope[i] = 0;
            continue;
        }
        double h0 = points[i].first - points[i - 1].first, h1 = points[i + 1].first - points[i].first;
        double w1 = 2 * h1 + h0, w2 = h1 + 2 * h0;
        slope[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }
    size_t i = 0;
    while (i + 2 < n && x > points[i + 1].first) ++i;
    double h = points[i + 1].first - points[i].first, s = (x - points[i].first) / h;
    return (1 + 2 * s) * (1 - s) * (1 - s) * points[i].second + s * (1 - s) * (1 - s) * h * slope[i] +
           s * s * (3 - 2 * s) * points[i + 1].second + s * s * (s - 1) * h * slope[i + 1];
}

// ------------------------------------------------------------------
// Compression
// ------------------------------------------------------------------

Compression::Compression(const std::array<double, 4>& transmit, const std::array<double, 4>& settled, double after)
    : after_(after) {
    for (int a = 1; a < 4; ++a)
        if (!(transmit[a] > transmit[a - 1]) || !(settled[a] > settled[a - 1]))
            throw std::runtime_error("levels do not rise with the symbol");
    if (!(after >= 0 && after <= 1)) throw std::invalid_argument("compression share after the pulse must lie in 0 to 1");
    double scale = (settled[2] - settled[1]) / (transmit[2] - transmit[1]);
    for (int a = 0; a < 4; ++a) {
        drive_[a] = settled[a] + after * (scale * transmit[a] - settled[a]);
        level_[a] = settled[a];
    }

    // Fritsch-Carlson slopes, so the cubic stays monotone
    double secant[3], width[3];
    for (int i = 0; i < 3; ++i) {
        width[i] = drive_[i + 1] - drive_[i];
        secant[i] = (level_[i + 1] - level_[i]) / width[i];
    }
    slope_[0] = secant[0];
    slope_[3] = secant[2];
    for (int i = 1; i < 3; ++i) {
        double w1 = 2 * width[i] + width[i - 1], w2 = width[i] + 2 * width[i - 1];
        slope_[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
    }
}

double Compression::apply(double x) const {
    if (x <= drive_[0]) return level_[0] + slope_[0] * (x - drive_[0]);
    if (x >= drive_[3]) return level_[3] + slope_[3] * (x - drive_[3]);
    int i = x < drive_[1] ? 0 : (x < drive_[2] ? 1 : 2);
    double h = drive_[i + 1] - drive_[i], s = (x - drive_[i]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    return h00 * level_[i] + h10 * h * slope_[i] + h01 * level_[i + 1] + h11 * h * slope_[i + 1];
}

double Compression::invert(double v) const {
    if (v <= level_[0]) return drive_[0] + (v - level_[0]) / slope_[0];
    if (v >= level_[3]) return drive_[3] + (v - level_[3]) / slope_[3];
    double lo = drive_[0], hi = drive_[3];
    for (int k = 0; k < 60; ++k) {
        double mid = 0.5 * (lo + hi);
        (apply(mid) < v ? lo : hi) = mid;
    }
    return 0.5 * (lo + hi);
}

std::vector<std::pair<double, double>> Compression::table(int points, double margin) const {
    if (points < 2) throw std::invalid_argument("compression table needs two points");
    double span = drive_[3] - drive_[0];
    double from = drive_[0] - margin * span, to = drive_[3] + margin * span;
    std::vector<std::pair<double, double>> rows;
    for (int k = 0; k < points; ++k) {
        double x = from + (to - from) * k / (points - 1);
        rows.emplace_back(x, apply(x));
    }
    return rows;
}

// ------------------------------------------------------------------
// Pulse fit
// ------------------------------------------------------------------

namespace {

// Gaussian elimination with partial pivoting, in place
std::vector<double> solve(std::vector<std::vector<double>> a, std::vector<double> b) {
    size_t n = b.size();
    for (size_t c = 0; c < n; ++c) {
        size_t pivot = c;
        for (size_t r = c + 1; r < n; ++r)
            if (std::fabs(a[r][c]) > std::fabs(a[pivot][c])) pivot = r;
        if (std::fabs(a[pivot][c]) < 1e-300) throw std::runtime_error("singular least-squares system");
        std::swap(a[c], a[pivot]);
        std::swap(b[c], b[pivot]);
        for (size_t r = c + 1; r < n; ++r) {
            double f = a[r][c] / a[c][c];
            for (size_t k = c; k < n; ++k) a[r][k] -= f * a[c][k];
            b[r] -= f * b[c];
        }
    }
    std::vector<double> x(n);
    for (size_t r = n; r-- > 0;) {
        double s = b[r];
        for (size_t k = r + 1; k < n; ++k) s -= a[r][k] * x[k];
        x[r] = s / a[r][r];
    }
    return x;
}

}  // namespace

PulseFit fit_pulse(const SymbolRecord& record, const Compression& g, double start, int span, int samples_a_ui,
                   int first, int last) {
    if (span < 1 || samples_a_ui < 1) throw std::invalid_argument("fit_pulse: empty pulse");
    if (first - (span - 1) < 0 || last > static_cast<int>(record.levels.size()) || last - first < span + 2)
        throw std::invalid_argument("fit_pulse: rows reach outside the symbols or are too few");
    PulseFit fit;
    fit.start = start;
    fit.step = record.unit_interval / samples_a_ui;
    fit.pulse.assign(static_cast<size_t>(span) * samples_a_ui, 0.0);
    fit.constant.assign(samples_a_ui, 0.0);

    int unknowns = span + 1;
    for (int phase = 0; phase < samples_a_ui; ++phase) {
        // normal equations of [drives | 1], bordered by the sum constraint on the drives
        std::vector<std::vector<double>> a(unknowns + 1, std::vector<double>(unknowns + 1, 0.0));
        std::vector<double> b(unknowns + 1, 0.0);
        for (int j = first; j < last; ++j) {
            double t = record.launch(j) + start + phase * fit.step;
            double u = g.invert(sample(record.time, record.value, t));
            std::vector<double> row(unknowns, 1.0);
            for (int m = 0; m < span; ++m) row[m] = g.drive()[record.levels[j - m]];
            for (int r = 0; r < unknowns; ++r) {
                for (int c = 0; c < unknowns; ++c) a[r][c] += row[r] * row[c];
                b[r] += row[r] * u;
            }
        }
        for (int m = 0; m < span; ++m) a[unknowns][m] = a[m][unknowns] = 1.0;
        b[unknowns] = 1.0;
        auto x = solve(a, b);
        for (int m = 0; m < span; ++m) fit.pulse[phase + static_cast<size_t>(samples_a_ui) * m] = x[m];
        fit.constant[phase] = x[span];
    }
    return fit;
}

FitError fit_error(const SymbolRecord& record, const Compression& g, const PulseFit& fit, int first, int last,
                   bool with_constant) {
    int samples_a_ui = static_cast<int>(fit.constant.size());
    if (samples_a_ui < 1 || fit.pulse.size() % samples_a_ui != 0) throw std::invalid_argument("fit_error: bad fit");
    int span = static_cast<int>(fit.pulse.size()) / samples_a_ui;
    if (first - (span - 1) < 0 || last > static_cast<int>(record.levels.size()) || last <= first)
        throw std::invalid_argument("fit_error: rows reach outside the symbols");
    FitError error;
    int count = 0;
    for (int j = first; j < last; ++j)
        for (int phase = 0; phase < samples_a_ui; ++phase) {
            double x = with_constant ? fit.constant[phase] : 0.0;
            for (int m = 0; m < span; ++m)
                x += g.drive()[record.levels[j - m]] * fit.pulse[phase + static_cast<size_t>(samples_a_ui) * m];
            double t = record.launch(j) + fit.start + phase * fit.step;
            double e = g.apply(x) - sample(record.time, record.value, t);
            error.rms += e * e;
            error.worst = std::max(error.worst, std::fabs(e));
            ++count;
        }
    error.rms = std::sqrt(error.rms / count);
    return error;
}

SplitFit fit_compression_split(const SymbolRecord& record, const std::array<double, 4>& transmit,
                               const std::array<double, 4>& settled, double start, int span, int samples_a_ui,
                               int first, int last) {
    SplitFit best;
    best.error.rms = std::numeric_limits<double>::infinity();
    for (int hundredths = 0; hundredths <= 100; ++hundredths) {
        Compression g(transmit, settled, hundredths / 100.0);
        auto fit = fit_pulse(record, g, start, span, samples_a_ui, first, last);
        auto error = fit_error(record, g, fit, first, last, false);
        if (error.rms < best.error.rms) best = SplitFit{g.after(), fit, error};
    }
    return best;
}

// ------------------------------------------------------------------
// Flips and delays
// ------------------------------------------------------------------

Flip flip_point(std::vector<Trial> trials) {
    if (trials.empty()) throw std::runtime_error("no trials");
    std::sort(trials.begin(), trials.end(), [](const Trial& a, const Trial& b) { return a.input < b.input; });
    for (const auto& t : trials)
        if (t.decision != 0 && t.decision != 1) throw std::runtime_error("a decision is neither 0 nor 1");

    // misplaced decisions for a cut after trial i: ones at or below it, zeros above it
    size_t n = trials.size();
    int ones_below = 0, zeros_above = 0;
    for (const auto& t : trials) zeros_above += t.decision == 0;
    int best = static_cast<int>(n) + 1;
    std::vector<size_t> cuts;
    for (size_t i = 0; i + 1 < n; ++i) {
        ones_below += trials[i].decision == 1;
        zeros_above -= trials[i].decision == 0;
        if (trials[i + 1].input == trials[i].input) continue;
        int misplaced = ones_below + zeros_above;
        if (misplaced < best) cuts.clear(), best = misplaced;
        if (misplaced == best) cuts.push_back(i);
    }
    if (cuts.empty()) throw std::runtime_error("the trials bracket no flip");
    int zeros = 0;
    for (const auto& t : trials) zeros += t.decision == 0;
    if (zeros == 0 || zeros == static_cast<int>(n)) throw std::runtime_error("the trials bracket no flip");
    if (4 * best > static_cast<int>(n)) throw std::runtime_error("the decisions do not settle into a flip");
    double low = trials[cuts.front()].input, high = trials[cuts.back() + 1].input;
    double point = 0;
    for (size_t i : cuts) point += 0.5 * (trials[i].input + trials[i + 1].input) / cuts.size();
    return Flip{point, low, high, best};
}

std::vector<double> stepped_delays(const std::vector<double>& input, const std::vector<double>& line,
                                   const std::vector<double>& clock, const std::vector<double>& change, double end,
                                   int skip, double* longest_line) {
    const double clock_limit = 600e-12;
    std::vector<double> delays;
    double longest = 0;
    for (size_t k = 0; k < change.size(); ++k) {
        double next = k + 1 < change.size() ? change[k + 1] : end;
        auto it = std::upper_bound(input.begin(), input.end(), change[k]);
        size_t i = static_cast<size_t>(it - input.begin()) + skip;
        std::string where = " in window " + std::to_string(k);
        if (i >= input.size() || input[i] >= next) throw std::runtime_error("stepped run: no input edge" + where);
        if (i >= line.size()) throw std::runtime_error("stepped run: the line lost an edge by window " + std::to_string(k));
        if (line[i] <= input[i] || (i + 1 < input.size() && line[i] > input[i + 1] + (next - change[k])))
            throw std::runtime_error("stepped run: line edges do not follow the input" + where);
        if (line[i] >= next) throw LineStillBusy("stepped run: the edge" + where + " was still in the line at the next code change");
        longest = std::max(longest, line[i] - input[i]);
        delays.push_back(first_after(clock, line[i], clock_limit) - input[i]);
    }
    if (longest_line) *longest_line = longest;
    return delays;
}

}  // namespace measure

// ==================================================================
// Runs
// ==================================================================
namespace {

using measure::first_after;
using measure::transitions;
using measure::Trial;
using measure::window_mean;

constexpr double unit_interval  = 625e-12;
constexpr double clock_period   = 2.5e-9;     // ck400, one word of four symbols a plane
constexpr double strobe_period  = 1.25e-9;
constexpr double edge_time      = 65e-12;
constexpr double clock_start    = 0.2e-9;     // ck400_0 begins its first rise
constexpr double source_ohms    = 50;
constexpr double code_ohms      = 1e3;
constexpr int    samples_a_ui   = 125;        // 5 ps pulse samples
constexpr int    pulse_span     = 8;          // UI of the pulse response
constexpr double clocked_first_rise = 0.3e-9;

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

// ------------------------------------------------------------------
// Printout and runs ahead of their turn
// ------------------------------------------------------------------

// A run that goes ahead of its turn holds what it prints here, on its own thread
thread_local std::string* held_output = nullptr;

void emit(const std::string& text) {
    if (held_output) {
        *held_output += text;
        return;
    }
    std::fputs(text.c_str(), stdout);
    std::fflush(stdout);
}

void say(const char* format, ...) __attribute__((format(printf, 1, 2)));
void say(const char* format, ...) {
    char text[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(text, sizeof text, format, arguments);
    va_end(arguments);
    emit(text);
}

void figure(const std::string& name, double value, const char* format = "%.4g") {
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    emit(name + " = " + text + "\n");
}

template <typename Result>
struct Held {
    std::string output;
    Result result{};
    std::exception_ptr error;
};

// Starts work on its own thread, its printout and any error held for take()
template <typename Work>
auto run_ahead(Work work) {
    using Result = decltype(work());
    return std::async(std::launch::async, [work] {
        Held<Result> held;
        held_output = &held.output;
        try {
            held.result = work();
        } catch (...) {
            held.error = std::current_exception();
        }
        held_output = nullptr;
        return held;
    });
}

// At the run's turn: prints what it held, then returns its result or throws its error
template <typename Result>
Result take(std::future<Held<Result>>& ahead) {
    Held<Result> held = ahead.get();
    emit(held.output);
    if (held.error) std::rethrow_exception(held.error);
    return held.result;
}

// At most four ngspice runs at once, each single-threaded
class Slots {
public:
    explicit Slots(int count) : free_(count) {}
    void acquire() {
        std::unique_lock<std::mutex> lock(mutex_);
        ready_.wait(lock, [this] { return free_ > 0; });
        --free_;
    }
    void release() {
        {
            std::lock_guard<std::mutex> lock(mutex_);
            ++free_;
        }
        ready_.notify_one();
    }

private:
    std::mutex mutex_;
    std::condition_variable ready_;
    int free_;
};

// Piecewise-linear source text, with continuation lines
class Pwl {
public:
    explicit Pwl(double initial) { points_.push_back({0.0, initial}); }
    void step(double at, double value, double edge = edge_time) {
        if (value == points_.back().second) return;
        if (at <= points_.back().first) throw std::logic_error("pwl steps out of order");
        points_.push_back({at, points_.back().second});
        points_.push_back({at + edge, value});
    }
    std::string text() const {
        std::ostringstream out;
        out << "pwl(";
        for (size_t i = 0; i < points_.size(); ++i) {
            if (i > 0 && i % 6 == 0) out << "\n+ ";
            out << number(points_[i].first) << " " << number(points_[i].second) << " ";
        }
        out << ")";
        return out.str();
    }
private:
    std::vector<std::pair<double, double>> points_;
};

// A bench source into node through a resistance
void source(std::ostream& deck, const std::string& node, const std::string& waveform, double ohms) {
    deck << "v_" << node << " src_" << node << " 0 " << waveform << "\n"
         << "r_" << node << " src_" << node << " " << node << " " << number(ohms) << "\n";
}

std::string clock_wave(double vdd, double delay, double period) {
    return "pulse(0 " + number(vdd) + " " + number(delay) + " " + number(edge_time) + " " + number(edge_time) +
           " " + number(period / 2 - edge_time) + " " + number(period) + ")";
}

// 50 % point of the rising source edge of ck400 phase k in cycle w
double phase_edge(int k, int w) { return clock_start + k * clock_period / 8 + w * clock_period + edge_time / 2; }

std::string deck_head(const CornerRun& corner, const std::string& title, bool channel, bool spine) {
    std::ostringstream deck;
    deck << "* " << title << "\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n";
    if (channel) deck << ".include " << corner.root << "/ip/ch/channel.sp\n";
    if (spine) deck << ".include " << corner.root << "/ip/rx/rx_lane.sp\n";
    deck << "\n";
    return deck.str();
}

std::string deck_tail(double stop, double max_step, const std::string& output, const std::string& vectors) {
    std::ostringstream deck;
    deck << ".tran 5p " << number(stop) << " 0 " << number(max_step) << "\n"
         << ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
         << "wrdata " << output << " " << vectors << "\n.endc\n.end\n";
    return deck.str();
}

// Bench clocks of tx_clkbuf through 50 ohm. The phases that no mux of the bench uses are held,
// complementary in pairs, because tx_clkbuf couples phase k only to phase k + 4 and their edges
// would cost time steps for nothing; ck200 is held for the same reason.
void transmit_clocks(std::ostream& deck, double vdd, int running_parity) {
    for (int k = 0; k < 8; ++k) {
        std::string held = k < 4 ? "0" : number(vdd);
        source(deck, "ck400_" + std::to_string(k),
               k % 2 == running_parity ? clock_wave(vdd, clock_start + k * clock_period / 8, clock_period) : held,
               source_ohms);
    }
    source(deck, "ck200_0", "0", source_ohms);
    source(deck, "ck200_180", number(vdd), source_ohms);
    deck << "xclk ck400_0 ck400_1 ck400_2 ck400_3 ck400_4 ck400_5 ck400_6 ck400_7 ck200_0 ck200_180\n"
         << "+ c0 c1 c2 c3 c4 c5 c6 c7 c200 c200b vddclk 0 tx_clkbuf\n";
}

void reference_current(std::ostream& deck, const std::string& supply, const std::string& node) {
    deck << "i_" << node << " " << supply << " " << node << " 50u\n"
         << "r_" << node << " " << node << " 0 1meg\n"
         << "c_" << node << " " << node << " 0 1p\n";
}

// Line-current wires of the drawn rx_cgfe as layout/rx_cgfe.py prints them, because the extraction
// carries capacitance only; the instance then connects to the nets named with a _w suffix
void cgfe_wires(std::ostream& deck, const std::string& tag, const std::string& inp, const std::string& inn,
                const std::string& vdd) {
    deck << "rwire_" << tag << "inp " << inp << " " << inp << "_w 0.307\n"
         << "rwire_" << tag << "inn " << inn << " " << inn << "_w 0.377\n"
         << "rwire_" << tag << "vdd " << vdd << " " << vdd << "_w 0.225\n";
}

// Constant-gm current of rx_cgfe, read by a unit device on its ibias
void cgm_probe(std::ostream& deck, const std::string& ibias) {
    deck << "v_icgm icgm 0 0.6\n"
         << "xm_icgm icgm " << ibias << " 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u\n";
}

struct Context {
    const CornerRun& corner;
    LinkParameters parameters;
    double data_common_mode = 0;       // slicer input, from the data path run
    double reference_common_mode = 0;  // ladder's middle tap at tap 4
    double total_cpu = 0;
    std::mutex cpu_lock;
    Slots slots{4};
    explicit Context(const CornerRun& c) : corner(c) {}
};

Waveform simulate(Context& context, const std::string& name, const std::string& deck, double& cpu) {
    context.slots.acquire();
    double used = 0;
    try {
        used = run_ngspice(context.corner.folder, name, deck);
    } catch (...) {
        context.slots.release();
        throw;
    }
    context.slots.release();
    cpu += used;
    {
        std::lock_guard<std::mutex> lock(context.cpu_lock);
        context.total_cpu += used;
    }
    return Waveform::read(context.corner.folder + "/" + name + ".txt");
}

const std::vector<double>& column(const Waveform& wave, const std::string& name) {
    return wave.values(wave.column(name));
}

std::vector<double> difference(const Waveform& wave, const std::string& plus, const std::string& minus) {
    const auto& p = column(wave, plus);
    const auto& m = column(wave, minus);
    std::vector<double> d(p.size());
    for (size_t i = 0; i < p.size(); ++i) d[i] = p[i] - m[i];
    return d;
}

double check_cgm_current(const Waveform& wave, const std::string& run) {
    double current = -column(wave, "i(v_icgm)").front() * 1e6;
    figure("char_" + run + "_icgm_ua", current, "%.2f");
    if (current < 10) throw std::runtime_error(run + " run: the constant-gm bias of rx_cgfe did not start");
    return current;
}

// ==================================================================
// 1. Data path
// ==================================================================
// ck400 phase 2s launches mux slot s: slot s passes while c(2s) is high and c(2s+2) low, so
// symbol n = 4w + s leaves on the rising edge of ck400_(2s) in cycle w, at launch(n). tx_ser2
// would move q(s) on c(2s+5), mid-way between the slot's windows, so the bench moves d(s) there.

constexpr int balanced_symbols = 4;
constexpr int run_length       = 8;
constexpr int fit_symbols      = 24;
constexpr int check_symbols    = 12;
const int run_levels[4] = {3, 0, 2, 1};

double launch(int n) { return clock_start + n * unit_interval + edge_time / 2; }

void run_data_path(Context& context) {
    const CornerRun& corner = context.corner;
    double vdd = corner.vdd;

    // symbols: balanced lead-in, four long runs, then PRBS7Q to fit and to check
    std::vector<int> levels = {1, 2, 1, 2};
    for (int level : run_levels) levels.insert(levels.end(), run_length, level);
    int fit_first = static_cast<int>(levels.size());
    auto prbs = prbs7q_levels(fit_symbols + check_symbols);
    levels.insert(levels.end(), prbs.begin(), prbs.end());
    int symbols = static_cast<int>(levels.size());
    double balance_end = launch(balanced_symbols) - 200e-12;
    double stop = launch(symbols - 1) + 3.5e-9;

    std::ostringstream deck;
    deck << deck_head(corner, "bunquat characterisation: data path, tx_mux4 to the slicer input", true, false);
    deck << "v_vddclk vddclk 0 " << vdd << "\nv_vddtx vddtx 0 " << vdd << "\nv_vddrx vddrx 0 " << vdd << "\n";
    reference_current(deck, "vddtx", "iref");
    transmit_clocks(deck, vdd, 0);

    // mux inputs as tx_ser2 would drive them
    for (int plane = 1; plane >= 0; --plane)
        for (int slot = 0; slot < 4; ++slot) {
            auto bit = [&](int n) { return plane ? msb_plane(levels[n]) : lsb_plane(levels[n]); };
            Pwl wave(bit(slot) * vdd);
            for (int n = slot + 4; n < symbols; n += 4) wave.step(launch(n) - 1.5 * unit_interval + 150e-12, bit(n) * vdd);
            source(deck, std::string(plane ? "dm" : "dl") + std::to_string(slot), wave.text(), source_ohms);
        }
    Pwl balance(vdd);
    balance.step(balance_end, 0);
    source(deck, "bal", balance.text(), code_ohms);
    source(deck, "en", number(vdd), code_ohms);
    deck << "xmm dm0 dm1 dm2 dm3 c0 c2 c4 c6 ym ymb vddtx 0 tx_mux4\n"
         << "xml dl0 dl1 dl2 dl3 c0 c2 c4 c6 yl ylb vddtx 0 tx_mux4\n"
         << "xbias iref vddtx nb vddtx 0 tx_bias\n"
         << "xpm ym ymb bal nb en mp mn vddtx 0 tx_predrv\n"
         << "xpl yl ylb bal nb en lp ln vddtx 0 tx_predrv\n"
         << "xdrv mp mn lp ln nb en txp txn vddtx 0 tx_drv\n"
         << "xch txp txn rxp rxn vddrx 0 channel\n";

    // receiver at the default impedance code 1000
    for (int bit = 0; bit < 4; ++bit) source(deck, "z" + std::to_string(bit), bit == 3 ? number(vdd) : "0", code_ohms);
    cgfe_wires(deck, "", "rxp", "rxn", "vddrx");
    deck << "xfe rxp_w rxn_w z0 z1 z2 z3 fp fn ibias vddrx_w 0 rx_cgfe\n"
         << "xgain fp fn ibias sp sn vddrx 0 rx_gain\n";
    cgm_probe(deck, "ibias");

    // Six slicers load rx_gain, three a bank, as instances of three in parallel, clocked by the
    // bench at 800 MHz with the references at the ladder's middle and trim code 16.
    source(deck, "cke", clock_wave(vdd, launch(0) + 3e-9, strobe_period), source_ohms);
    source(deck, "cko", clock_wave(vdd, launch(0) + 3e-9 + unit_interval, strobe_period), source_ohms);
    deck << "v_ref src_ref 0 " << number(vdd - 0.3) << "\nr_ref src_ref ref 5k\nc_ref ref 0 1p\n";
    source(deck, "trim", number(vdd), code_ohms);
    deck << "xsle sp sn ref ref 0 0 0 0 trim cke qe qbe vddrx 0 rx_slicer m=3\n"
         << "xslo sp sn ref ref 0 0 0 0 trim cko qo qbo vddrx 0 rx_slicer m=3\n"
         << "c_qe qe 0 15f\nc_qbe qbe 0 15f\nc_qo qo 0 15f\nc_qbo qbo 0 15f\n\n";
    deck << ".options klu\n" << deck_tail(stop, 25e-12, "char_data.txt", "v(sp) v(sn) v(txp) v(txn) v(ck400_0) v(ck400_2) v(ck400_4) v(ck400_6) v(c0) v(c2) v(c4) v(c6) v(ym) i(v_icgm)");

    double cpu = 0;
    auto wave = simulate(context, "char_data", deck.str(), cpu);
    check_cgm_current(wave, "data");
    const auto& time = wave.time();
    auto slicer = difference(wave, "v(sp)", "v(sn)");
    auto pins = difference(wave, "v(txn)", "v(txp)");

    // Launching edges. Each launch(n) must fall on the rising ck400_(2s) edge at tx_clkbuf's input,
    // c(2s) must follow it and the mux output must follow c(2s), each within a UI, and every msb
    // change must show at the same total delay after its own edge.
    double buffer = 0, mux = 0;
    {
        auto moves = transitions(time, column(wave, "v(ym)"), vdd / 2, 0.2 * vdd, 0);
        int buffered = 0, moved = 0;
        for (int slot = 0; slot < 4; ++slot) {
            std::string phase = std::to_string(2 * slot);
            auto inputs = transitions(time, column(wave, "v(ck400_" + phase + ")"), vdd / 2, 0.2 * vdd, 1);
            auto outputs = transitions(time, column(wave, "v(c" + phase + ")"), vdd / 2, 0.2 * vdd, 1);
            for (int n = slot + 4; n < symbols; n += 4) {
                double input = first_after(inputs, launch(n) - 30e-12, 60e-12);
                double c = first_after(outputs, input, unit_interval);
                buffer += c - launch(n);
                ++buffered;
                if (msb_plane(levels[n]) != msb_plane(levels[n - 1])) {
                    mux += first_after(moves, c, unit_interval) - c;
                    ++moved;
                }
            }
        }
        if (moved == 0) throw std::runtime_error("data run: no msb change to check the launching edges");
        buffer /= buffered;
        mux /= moved;
        int expected = 0, found = 0;
        for (int n = 4; n < symbols; ++n) {
            if (msb_plane(levels[n]) == msb_plane(levels[n - 1])) continue;
            ++expected;
            double at = launch(n) + buffer + mux;
            auto it = std::lower_bound(moves.begin(), moves.end(), at - 0.25 * unit_interval);
            if (it != moves.end() && *it < at + 0.25 * unit_interval) ++found;
        }
        int all = static_cast<int>(std::count_if(moves.begin(), moves.end(), [&](double t) {
            return t > launch(4) + buffer + mux - 0.25 * unit_interval &&
                   t < launch(symbols - 1) + buffer + mux + 0.25 * unit_interval;
        }));
        if (found != expected || all != expected)
            throw std::runtime_error("data run: the mux output does not follow the launching edges (" +
                                     std::to_string(found) + " of " + std::to_string(expected) +
                                     " msb changes in place, " + std::to_string(all) + " moves in all)");
        figure("char_data_clkbuf_delay_ps", buffer * 1e12, "%.1f");
        figure("char_data_mux_delay_ps", mux * 1e12, "%.1f");
    }

    // arrival of the run-3 to run-0 step at the pins and at the slicer
    int step_symbol = balanced_symbols + run_length;
    double pins_crossing = 0, slicer_crossing = 0;
    {
        auto falls = transitions(time, pins, 0, 0.02, -1);
        pins_crossing = first_after(falls, launch(step_symbol), 1e-9);
        auto slicer_falls = transitions(time, slicer, 0, 0.05, -1);
        slicer_crossing = first_after(slicer_falls, launch(step_symbol) + 1e-9, 6e-9);
    }
    double pins_delay = pins_crossing - launch(step_symbol);
    double step = unit_interval / samples_a_ui;
    double pulse_start = std::round((slicer_crossing - launch(step_symbol) - 1.5 * unit_interval) / step) * step;
    figure("char_pins_delay_ps", pins_delay * 1e12, "%.1f");
    figure("char_slicer_delay_ps", (slicer_crossing - launch(step_symbol)) * 1e12, "%.1f");

    // settled levels at the end of each run
    std::array<double, 4> settled{}, transmit{};
    for (int r = 0; r < 4; ++r) {
        int first = balanced_symbols + r * run_length, a = run_levels[r];
        double t = launch(first + run_length - 1) + pulse_start;
        settled[a] = window_mean(time, slicer, t + 0.25 * unit_interval, t + 0.75 * unit_interval);
        transmit[a] = window_mean(time, pins, launch(first + run_length - 2) + pins_delay + 0.5 * unit_interval,
                                  launch(first + run_length) + pins_delay - 0.1 * unit_interval);
    }
    for (int a = 0; a < 4; ++a) {
        figure("char_level" + std::to_string(a) + "_mv", settled[a] * 1e3, "%.2f");
        figure("char_pins_level" + std::to_string(a) + "_mv", transmit[a] * 1e3, "%.2f");
    }

    // pulse, and the share of the compression behind it
    measure::SymbolRecord record;
    record.levels = levels;
    record.first_launch = launch(0);
    record.unit_interval = unit_interval;
    record.time = time;
    record.value = slicer;
    int fit_rows_first = balanced_symbols + pulse_span - 1, fit_rows_last = fit_first + fit_symbols;
    auto split = measure::fit_compression_split(record, transmit, settled, pulse_start, pulse_span, samples_a_ui,
                                                fit_rows_first, fit_rows_last);
    measure::Compression g(transmit, settled, split.after);
    const auto& fit = split.fit;
    const auto& fitted = split.error;
    auto checked = measure::fit_error(record, g, fit, fit_rows_last, symbols, false);
    for (int a = 0; a < 4; ++a) figure("char_drive" + std::to_string(a) + "_mv", g.drive()[a] * 1e3, "%.2f");
    figure("char_compression_outer", (settled[3] - settled[0]) / (g.drive()[3] - g.drive()[0]), "%.4f");
    figure("char_compression_after", split.after, "%.2f");

    // whole compression behind the pulse, for comparison
    measure::Compression behind(transmit, settled);
    auto behind_fit = measure::fit_pulse(record, behind, pulse_start, pulse_span, samples_a_ui, fit_rows_first,
                                         fit_rows_last);
    auto behind_checked = measure::fit_error(record, behind, behind_fit, fit_rows_last, symbols, false);
    figure("char_check_rms_behind_mv", behind_checked.rms * 1e3, "%.3f");
    figure("char_check_worst_behind_mv", behind_checked.worst * 1e3, "%.3f");
    double constant = 0;
    for (double c : fit.constant) constant = std::max(constant, std::fabs(c));
    double peak = *std::max_element(fit.pulse.begin(), fit.pulse.end());
    double edge_first = 0, edge_last = 0;
    for (int i = 0; i < samples_a_ui; ++i) {
        edge_first = std::max(edge_first, std::fabs(fit.pulse[i]));
        edge_last = std::max(edge_last, std::fabs(fit.pulse[fit.pulse.size() - 1 - i]));
    }
    figure("char_pulse_start_ps", pulse_start * 1e12, "%.1f");
    figure("char_pulse_peak", peak, "%.4f");
    figure("char_pulse_first_ui_pct", 100 * edge_first / peak, "%.2f");
    figure("char_pulse_last_ui_pct", 100 * edge_last / peak, "%.2f");
    figure("char_fit_rms_mv", fitted.rms * 1e3, "%.3f");
    figure("char_fit_worst_mv", fitted.worst * 1e3, "%.3f");
    figure("char_check_rms_mv", checked.rms * 1e3, "%.3f");
    figure("char_check_worst_mv", checked.worst * 1e3, "%.3f");
    figure("char_fit_constant_max_mv", constant * 1e3, "%.3f");

    // balanced driver, from the operating point until the release reaches the slicer
    double balanced = window_mean(time, slicer, 1e-9, balance_end + 1.5e-9);
    figure("char_balanced_offset_mv", balanced * 1e3, "%.3f");

    std::vector<double> common(time.size());
    const auto& sp = column(wave, "v(sp)");
    const auto& sn = column(wave, "v(sn)");
    for (size_t i = 0; i < time.size(); ++i) common[i] = 0.5 * (sp[i] + sn[i]);
    context.data_common_mode = window_mean(time, common, launch(fit_first), launch(symbols - 1));
    figure("char_data_common_mode_mv", context.data_common_mode * 1e3, "%.1f");
    figure("char_data_cpu_s", cpu, "%.1f");

    auto& p = context.parameters;
    p.drive = g.drive();
    p.level = settled;
    p.pulse_start = fit.start;
    p.pulse_step = fit.step;
    p.pulse = fit.pulse;
    p.compression = g.table(41, 0.15);
    p.balanced_offset = balanced;
}

// ==================================================================
// 2. Thresholds
// ==================================================================
// Six slicers sit on rx_ladder as in rx_lane, low, middle and high on cke and again on cko, each
// fed its own input and trim code through the bench, so a cycle carries six decisions. Inputs and
// codes change in the precharge half, and each decision is read from the SR latch just before
// the next rising edge of its clock.

const char* const position_name[3] = {"low", "middle", "high"};
const char* const position_references[3][2] = {{"tlp", "tln"}, {"thp", "tln"}, {"thp", "thn"}};

struct SlicerPlan {
    std::vector<double> input;   // differential, one a cycle
    std::vector<int> trim;
};

struct Ladder {
    int tap = 4, zero = 0;
};

// Trials of each slicer (bank * 3 + position), cycle 0 left out as the warm-up
struct ThresholdRun {
    std::array<std::vector<Trial>, 6> trials;
    std::map<std::string, double> references;   // ladder outputs at the end
};

ThresholdRun run_threshold_cycles(Context& context, const std::string& name, const Ladder& ladder,
                                  const std::array<SlicerPlan, 6>& plans, double& cpu) {
    const CornerRun& corner = context.corner;
    double vdd = corner.vdd, cm = context.data_common_mode;
    int cycles = static_cast<int>(plans[0].input.size());
    const double first_edge = 0.6e-9;
    auto edge_of = [&](int bank, int cycle) { return first_edge + (cycle + 0.5 * bank) * strobe_period; };
    double stop = edge_of(1, cycles - 1) + 0.95 * strobe_period;

    std::ostringstream deck;
    deck << deck_head(corner, "bunquat characterisation: slicer thresholds, " + name, false, false);
    deck << "v_vddrx vddrx 0 " << vdd << "\n";
    reference_current(deck, "vddrx", "iref");
    source(deck, "en", number(vdd), code_ohms);
    source(deck, "zero", ladder.zero ? number(vdd) : "0", code_ohms);
    for (int bit = 0; bit < 3; ++bit)
        source(deck, "k" + std::to_string(bit), (ladder.tap >> bit) & 1 ? number(vdd) : "0", code_ohms);
    deck << "xbias iref en nb vddrx 0 tx_bias\n"
         << "xladder nb zero k0 k1 k2 thp thn tlp tln vddrx 0 rx_ladder\n";
    source(deck, "cke", clock_wave(vdd, edge_of(0, 0) - edge_time / 2, strobe_period), source_ohms);
    source(deck, "cko", clock_wave(vdd, edge_of(1, 0) - edge_time / 2, strobe_period), source_ohms);

    std::string vectors = "v(cke) v(cko) v(thp) v(thn) v(tlp) v(tln)";
    for (int bank = 0; bank < 2; ++bank)
        for (int position = 0; position < 3; ++position) {
            const auto& plan = plans[bank * 3 + position];
            if (static_cast<int>(plan.input.size()) != cycles || static_cast<int>(plan.trim.size()) != cycles)
                throw std::logic_error("threshold plans of unequal length");
            std::string id = std::string(bank ? "o" : "e") + std::to_string(position);
            Pwl plus(cm + plan.input[0] / 2), minus(cm - plan.input[0] / 2);
            std::array<Pwl, 5> bits{Pwl(0), Pwl(0), Pwl(0), Pwl(0), Pwl(0)};
            for (int bit = 0; bit < 5; ++bit) bits[bit] = Pwl(((plan.trim[0] >> bit) & 1) * vdd);
            for (int cycle = 1; cycle < cycles; ++cycle) {
                double at = edge_of(bank, cycle) - 0.4 * strobe_period;
                plus.step(at, cm + plan.input[cycle] / 2);
                minus.step(at, cm - plan.input[cycle] / 2);
                for (int bit = 0; bit < 5; ++bit) bits[bit].step(at, ((plan.trim[cycle] >> bit) & 1) * vdd);
            }
            source(deck, "ip_" + id, plus.text(), source_ohms);
            source(deck, "in_" + id, minus.text(), source_ohms);
            for (int bit = 0; bit < 5; ++bit)
                source(deck, "t" + std::to_string(bit) + "_" + id, bits[bit].text(), code_ohms);
            deck << "xs_" << id << " ip_" << id << " in_" << id << " " << position_references[position][0] << " "
                 << position_references[position][1];
            for (int bit = 0; bit < 5; ++bit) deck << " t" << bit << "_" << id;
            deck << " " << (bank ? "cko" : "cke") << " q_" << id << " qb_" << id << " vddrx 0 rx_slicer\n"
                 << "c_q_" << id << " q_" << id << " 0 5f\nc_qb_" << id << " qb_" << id << " 0 5f\n";
            vectors += " v(q_" + id + ")";
        }
    // Decisions within about a mV of the flip move with the time step as well as with the kicks on
    // the references, so a longer step costs no resolution that the kicks leave.
    deck << "\n" << deck_tail(stop, 50e-12, name + ".txt", vectors);

    auto wave = simulate(context, name, deck.str(), cpu);
    const auto& time = wave.time();
    ThresholdRun run;
    for (const char* node : {"thp", "thn", "tlp", "tln"})
        run.references[node] = column(wave, std::string("v(") + node + ")").back();
    for (int bank = 0; bank < 2; ++bank) {
        auto clock = transitions(time, column(wave, bank ? "v(cko)" : "v(cke)"), vdd / 2, 0.2 * vdd, 1);
        if (static_cast<int>(clock.size()) < cycles) throw std::runtime_error(name + ": too few slicer clock edges");
        for (int position = 0; position < 3; ++position) {
            std::string id = std::string(bank ? "o" : "e") + std::to_string(position);
            const auto& q = column(wave, "v(q_" + id + ")");
            for (int cycle = 1; cycle < cycles; ++cycle) {
                double read = clock[cycle] + 0.9 * strobe_period;
                run.trials[bank * 3 + position].push_back(
                    {plans[bank * 3 + position].input[cycle], measure::sample(time, q, read) > vdd / 2 ? 1 : 0});
            }
        }
    }
    return run;
}

// Each probe is one threshold: a slicer position, a ladder setting and a trim code. Its trials
// start about a prior, walk outwards by spread until they bracket the flip, then split the bracket
// until it is no wider than the resolution.
struct Probe {
    int position, trim;
    double prior, spread;
    std::vector<Trial> trials;
    double threshold = 0;
    bool done = false;
};

constexpr double threshold_resolution = 1.25e-3;

// Next trials of a probe. Decisions close to the flip can disagree by a mV or so, because each
// decision kicks the shared references and the reference capacitors keep some of it into the next
// cycles, so a probe whose decisions overlap is done at once.
std::vector<double> next_trials(Probe& probe, int points, double resolution = threshold_resolution) {
    double lowest_one = 1e9, highest_zero = -1e9;
    for (const auto& t : probe.trials) {
        if (t.decision == 1) lowest_one = std::min(lowest_one, t.input);
        if (t.decision == 0) highest_zero = std::max(highest_zero, t.input);
    }
    std::vector<double> inputs;
    if (probe.trials.empty()) {
        for (int k = 0; k < points; ++k)
            inputs.push_back(probe.prior + probe.spread * (points == 1 ? 0 : 2.0 * k / (points - 1) - 1));
    } else if (lowest_one < 1e9 && highest_zero > -1e9) {
        if (lowest_one - highest_zero <= resolution) {
            probe.threshold = measure::flip_point(probe.trials).point;
            probe.done = true;
            return inputs;
        }
        for (int k = 1; k <= points; ++k)
            inputs.push_back(highest_zero + (lowest_one - highest_zero) * k / (points + 1));
    } else {
        double from = highest_zero > -1e9 ? highest_zero : lowest_one, direction = highest_zero > -1e9 ? 1 : -1;
        for (int k = 1; k <= points; ++k) inputs.push_back(from + direction * probe.spread * k);
        probe.spread *= 2;
    }
    return inputs;
}

// Runs the probes at one ladder setting, with each position's trials shared between its two
// slicers, a round a transient, until every probe is done
void search_thresholds(Context& context, const std::string& name, const Ladder& ladder, std::vector<Probe>& probes,
                       int points, double& cpu, ThresholdRun* last = nullptr) {
    for (int round = 0; round < 10; ++round) {
        std::array<std::vector<std::pair<size_t, double>>, 3> queue;   // per position: probe, input
        for (size_t k = 0; k < probes.size(); ++k)
            if (!probes[k].done)
                for (double input : next_trials(probes[k], points)) queue[probes[k].position].push_back({k, input});
        size_t longest = 0;
        for (const auto& q : queue) longest = std::max(longest, (q.size() + 1) / 2);
        if (longest == 0) return;

        int cycles = static_cast<int>(longest) + 1;
        std::array<SlicerPlan, 6> plans;
        std::array<std::vector<size_t>, 6> owner;
        for (int slicer = 0; slicer < 6; ++slicer) {
            int position = slicer % 3, bank = slicer / 3;
            const auto& q = queue[position];
            double input = q.empty() ? 0.0 : q.front().second;
            int trim = q.empty() ? 16 : probes[q.front().first].trim;
            for (int cycle = 0; cycle < cycles; ++cycle) {
                size_t item = static_cast<size_t>(2 * (cycle - 1) + bank);
                if (cycle > 0 && item < q.size()) {
                    input = q[item].second;
                    trim = probes[q[item].first].trim;
                    owner[slicer].push_back(q[item].first);
                } else if (cycle > 0) {
                    owner[slicer].push_back(probes.size());
                }
                plans[slicer].input.push_back(input);
                plans[slicer].trim.push_back(trim);
            }
        }
        auto run = run_threshold_cycles(context, name + "_" + std::to_string(round), ladder, plans, cpu);
        if (last) *last = run;
        for (int slicer = 0; slicer < 6; ++slicer)
            for (size_t c = 0; c < owner[slicer].size(); ++c)
                if (owner[slicer][c] < probes.size()) probes[owner[slicer][c]].trials.push_back(run.trials[slicer][c]);
    }
    for (const auto& probe : probes)
        if (!probe.done)
            throw std::runtime_error(name + ": no flip found for the " + std::string(position_name[probe.position]) +
                                     " slicer at trim " + std::to_string(probe.trim));
}

void run_thresholds(Context& context) {
    double cpu = 0;
    auto& p = context.parameters;

    // Every tap at trim 16, from tap 4 outwards. Tap 4 starts from the ladder's nominal step and a
    // guess of the reference pair's compression; every other tap from a straight line through the
    // two nearest taps measured, or from one of them scaled with the reference.
    const int order[8] = {4, 3, 5, 2, 6, 1, 7, 0};
    std::array<std::array<double, 8>, 3> at_tap{};
    std::array<std::array<bool, 8>, 3> known{};
    ThresholdRun tap4;
    for (int tap : order) {
        std::vector<Probe> probes;
        for (int position = 0; position < 3; ++position) {
            double sign = position == 0 ? -1 : (position == 2 ? 1 : 0);
            std::vector<int> near;
            for (int k = 0; k < 8; ++k)
                if (known[position][k]) near.push_back(k);
            std::sort(near.begin(), near.end(), [&](int a, int b) { return std::abs(a - tap) < std::abs(b - tap); });
            double prior = sign * 0.85 * (19 + 2 * tap) * 7.42e-3, spread = 24e-3;
            if (near.size() >= 2) {
                int a = near[0], b = near[1];
                prior = at_tap[position][a] + (at_tap[position][b] - at_tap[position][a]) * (tap - a) / (b - a);
                spread = 6.5e-3;
            } else if (near.size() == 1) {
                // the outer thresholds scale with the reference, (9.5 + tap) steps a side
                double offset = at_tap[1][near[0]];
                prior = offset + (at_tap[position][near[0]] - offset) * (19 + 2 * tap) / (19 + 2 * near[0]);
                spread = 6.5e-3;
            }
            probes.push_back({position, 16, prior, spread, {}, 0, false});
        }
        ThresholdRun last;
        search_thresholds(context, "char_taps" + std::to_string(tap), Ladder{tap, 0}, probes, tap == 4 ? 8 : 12, cpu,
                          &last);
        if (tap == 4) tap4 = last;
        for (const auto& probe : probes) {
            at_tap[probe.position][tap] = probe.threshold;
            known[probe.position][tap] = true;
        }
    }
    for (int position = 0; position < 3; ++position)
        for (int tap = 0; tap < 8; ++tap)
            figure(std::string("char_threshold_") + position_name[position] + "_tap" + std::to_string(tap) + "_mv",
                   at_tap[position][tap] * 1e3, "%.2f");
    context.reference_common_mode = 0.5 * (tap4.references["thp"] + tap4.references["tln"]);
    figure("char_reference_high_tap4_mv", (tap4.references["thp"] - tap4.references["thn"]) * 1e3, "%.2f");
    figure("char_reference_low_tap4_mv", (tap4.references["tlp"] - tap4.references["tln"]) * 1e3, "%.2f");
    figure("char_reference_common_mode_mv", context.reference_common_mode * 1e3, "%.1f");

    // Trim codes at tap 4, every fourth code and both ends. The threshold follows the count of
    // identical sink units that the code enables, a smooth function of that count, so the codes
    // between are filled by a monotone cubic through the measured ones against their unit counts.
    // t4 enables 15 units, so codes 15 and 16 share a count and a cubic in the code itself would
    // bend across them. Codes 12 and 20 go first and set the others' priors.
    auto units = [](int trim) { return (trim & 15) + 15 * (trim >> 4); };
    const int centre = units(16);
    std::vector<Probe> probes;
    for (int position = 0; position < 3; ++position)
        for (int trim : {12, 20})
            probes.push_back(
                {position, trim, at_tap[position][4] + (units(trim) - centre) * 6e-3, 10e-3, {}, 0, false});
    search_thresholds(context, "char_trims_near", Ladder{4, 0}, probes, 8, cpu);
    std::vector<Probe> far;
    for (int position = 0; position < 3; ++position) {
        double below = 0, above = 0;
        for (const auto& probe : probes)
            if (probe.position == position) (probe.trim < 16 ? below : above) = probe.threshold - at_tap[position][4];
        for (int trim : {0, 4, 8, 24, 28, 31}) {
            double step = trim < 16 ? below / (units(12) - centre) : above / (units(20) - centre);
            far.push_back({position, trim, at_tap[position][4] + (units(trim) - centre) * step, 4e-3, {}, 0, false});
        }
    }
    search_thresholds(context, "char_trims_far", Ladder{4, 0}, far, 8, cpu);
    probes.insert(probes.end(), far.begin(), far.end());
    for (int position = 0; position < 3; ++position) probes.push_back({position, 16, 0, 0, {}, at_tap[position][4], true});
    for (int position = 0; position < 3; ++position) {
        std::vector<std::pair<int, double>> measured;
        for (const auto& probe : probes)
            if (probe.position == position) measured.push_back({probe.trim, probe.threshold - at_tap[position][4]});
        std::sort(measured.begin(), measured.end());
        std::vector<std::pair<double, double>> points;
        for (const auto& [trim, value] : measured) points.push_back({units(trim), value});
        auto& shift = p.trim_shift[position];
        for (int trim = 0; trim < 32; ++trim) shift[trim] = measure::monotone_cubic(points, units(trim));
        for (const auto& [trim, value] : measured)
            figure(std::string("char_trim_") + position_name[position] + "_c" + std::to_string(trim) + "_mv",
                   value * 1e3, "%.2f");
        figure(std::string("char_trim_step_") + position_name[position] + "_mv", (shift[31] - shift[0]) / 31 * 1e3,
               "%.3f");
    }
    p.threshold_at_tap = at_tap;
    figure("char_thresholds_cpu_s", cpu, "%.1f");
}

// ==================================================================
// 3 and 4. Slicers on their real clocks
// ==================================================================
// rx_clkbuf, driven at 800 MHz through 50 ohm as rx_dly would drive it, feeds cke and cko through
// the clock spine to three slicers a bank, so the slicers see the real clock edges. References
// are held at the ladder's middle and every trim at code 16.

struct ClockedRun {
    Waveform wave;
    std::array<std::vector<double>, 2> edges;   // cke and cko rising, 50 %
};

// inputs[slicer] is a PWL of the differential input, slicers 0..2 on cke and 3..5 on cko
ClockedRun run_clocked_slicers(Context& context, const std::string& name, const std::array<Pwl, 6>& inputs,
                               double stop, double max_step, const std::string& options, double& cpu) {
    const CornerRun& corner = context.corner;
    double vdd = corner.vdd, cm = context.data_common_mode;
    std::ostringstream deck;
    deck << deck_head(corner, "bunquat characterisation: slicers on cke and cko, " + name, false, true);
    deck << "v_vddrx vddrx 0 " << vdd << "\n";
    source(deck, "strobe", clock_wave(vdd, clocked_first_rise, strobe_period), source_ohms);
    source(deck, "clken", number(vdd), code_ohms);
    deck << "xclk strobe clken ckes ckos vddrx 0 rx_clkbuf\n"
         << "xspine ckes ckos cke cko vddrx 0 clock_spine\n"
         << "v_ref src_ref 0 " << number(context.reference_common_mode) << "\nr_ref src_ref ref 5k\nc_ref ref 0 1p\n";
    source(deck, "trim", number(vdd), code_ohms);
    std::string vectors = "v(cke) v(cko)";
    for (int slicer = 0; slicer < 6; ++slicer) {
        std::string id = std::to_string(slicer);
        deck << "e_ip" << id << " src_ip" << id << " 0 vol='" << number(cm) << " + v(dif" << id << ") / 2'\n"
             << "e_in" << id << " src_in" << id << " 0 vol='" << number(cm) << " - v(dif" << id << ") / 2'\n"
             << "v_dif" << id << " dif" << id << " 0 " << inputs[slicer].text() << "\n"
             << "r_ip" << id << " src_ip" << id << " ip" << id << " 50\n"
             << "r_in" << id << " src_in" << id << " in" << id << " 50\n"
             << "xs" << id << " ip" << id << " in" << id << " ref ref 0 0 0 0 trim " << (slicer < 3 ? "cke" : "cko")
             << " q" << id << " qb" << id << " vddrx 0 rx_slicer\n"
             << "c_q" << id << " q" << id << " 0 5f\nc_qb" << id << " qb" << id << " 0 5f\n";
        vectors += " v(ip" + id + ") v(in" + id + ") v(q" + id + ")";
    }
    deck << options << "\n" << deck_tail(stop, max_step, name + ".txt", vectors);
    ClockedRun run{simulate(context, name, deck.str(), cpu), {}};
    for (int bank = 0; bank < 2; ++bank)
        run.edges[bank] = transitions(run.wave.time(), column(run.wave, bank ? "v(cko)" : "v(cke)"), vdd / 2,
                                      0.2 * vdd, 1);
    return run;
}

// Cycle k of a bank is its clock edge nearest to the strobe source's edge k plus the buffer
double cycle_edge(const ClockedRun& run, int bank, int k, double buffer) {
    double expected = clocked_first_rise + edge_time / 2 + (k + 0.5 * bank) * strobe_period + buffer;
    for (double t : run.edges[bank])
        if (std::fabs(t - expected) < 0.4 * strobe_period) return t;
    throw std::runtime_error("no slicer clock edge near cycle " + std::to_string(k));
}

// ------------------------------------------------------------------
// 3. Effective sampling instant
// ------------------------------------------------------------------
// A step between the inner levels reaches each slicer at its own offset from the clock edge, rising
// in cycle 2 and falling back in cycle 3. A decision that keeps the old level came too late, so
// the aperture is where late decisions begin, searched a round a run.

void run_aperture(Context& context) {
    auto& p = context.parameters;
    double vdd = context.corner.vdd, cpu = 0;
    double low = p.level[1], high = p.level[2];
    const double buffer_guess = 350e-12;

    // searches: bank e rise, e fall, o rise, o fall
    std::array<Probe, 4> searches;
    for (auto& search : searches) search = Probe{0, 16, 60e-12, 40e-12, {}, 0, false};
    std::array<double, 2> buffer{buffer_guess, buffer_guess};
    for (int round = 0; round < 8; ++round) {
        std::array<std::vector<double>, 4> offsets;
        bool pending = false;
        for (int k = 0; k < 4; ++k)
            if (!searches[k].done) {
                offsets[k] = next_trials(searches[k], 3, 2e-12);
                pending = pending || !offsets[k].empty();
            }
        if (!pending) break;
        std::array<Pwl, 6> inputs{Pwl(low), Pwl(low), Pwl(low), Pwl(low), Pwl(low), Pwl(low)};
        for (int slicer = 0; slicer < 6; ++slicer) {
            int bank = slicer / 3, k = slicer % 3;
            double rise = offsets[2 * bank].empty() ? -0.3e-9 : offsets[2 * bank][k];
            double fall = offsets[2 * bank + 1].empty() ? -0.3e-9 : offsets[2 * bank + 1][k];
            double edge2 = clocked_first_rise + edge_time / 2 + (2 + 0.5 * bank) * strobe_period + buffer[bank];
            inputs[slicer].step(edge2 + rise - edge_time / 2, high);
            inputs[slicer].step(edge2 + strobe_period + fall - edge_time / 2, low);
        }
        std::string name = "char_aperture_" + std::to_string(round);
        auto run = run_clocked_slicers(context, name, inputs, clocked_first_rise + 5.2 * strobe_period, 10e-12, "",
                                       cpu);
        const auto& time = run.wave.time();
        for (int bank = 0; bank < 2; ++bank)
            buffer[bank] = cycle_edge(run, bank, 2, buffer[bank]) -
                           (clocked_first_rise + edge_time / 2 + (2 + 0.5 * bank) * strobe_period);
        for (int slicer = 0; slicer < 6; ++slicer) {
            int bank = slicer / 3;
            std::string id = std::to_string(slicer);
            auto input = difference(run.wave, "v(ip" + id + ")", "v(in" + id + ")");
            auto steps = transitions(time, input, 0.5 * (low + high), 0.3 * (high - low), 0);
            const auto& q = column(run.wave, "v(q" + id + ")");
            for (int direction = 0; direction < 2; ++direction) {
                auto& search = searches[2 * bank + direction];
                if (offsets[2 * bank + direction].empty()) continue;
                double edge = cycle_edge(run, bank, 2 + direction, buffer[bank]);
                double crossing = first_after(steps, edge - 0.45 * strobe_period, 0.9 * strobe_period);
                int decided = measure::sample(time, q, edge + 0.9 * strobe_period) > vdd / 2 ? 1 : 0;
                int late = direction == 0 ? 1 - decided : decided;
                search.trials.push_back({crossing - edge, late});
            }
        }
    }
    const char* names[4] = {"char_aperture_e_rise_ps", "char_aperture_e_fall_ps", "char_aperture_o_rise_ps",
                            "char_aperture_o_fall_ps"};
    for (int k = 0; k < 4; ++k) {
        if (!searches[k].done) {
            std::string text = "aperture search did not close:";
            for (const auto& t : searches[k].trials) text += " " + number(t.input * 1e12) + " ps " + std::to_string(t.decision);
            throw std::runtime_error(text);
        }
        figure(names[k], searches[k].threshold * 1e12, "%.2f");
    }
    p.aperture[0] = 0.5 * (searches[0].threshold + searches[1].threshold);
    p.aperture[1] = 0.5 * (searches[2].threshold + searches[3].threshold);
    figure("char_aperture_e_ps", p.aperture[0] * 1e12, "%.2f");
    figure("char_aperture_o_ps", p.aperture[1] * 1e12, "%.2f");
    figure("char_clock_buffer_e_ps", buffer[0] * 1e12, "%.1f");
    figure("char_clock_buffer_o_ps", buffer[1] * 1e12, "%.1f");
    figure("char_aperture_cpu_s", cpu, "%.1f");
}

// ------------------------------------------------------------------
// 4. Metastable window
// ------------------------------------------------------------------
// Each slicer holds a small input of its own size about a centre, its sign flipped every cycle,
// so its latch must change state every cycle. The resolution time runs as t0 - tau ln|v - v0|
// (exponential regeneration), fitted with v0, the true flip, free; the window is the |v - v0|
// that resolves in exactly half a strobe period. A second run centres on v0 with sizes about the
// first run's window, so that the fit interpolates.

struct Resolution {
    double input, time;
};

struct RegenerationFit {
    double centre, t0, tau, residual;
};

RegenerationFit fit_regeneration(const std::vector<Resolution>& points, double lo, double hi) {
    auto fit_at = [&](double centre) {
        double sx = 0, sy = 0, sxx = 0, sxy = 0;
        int n = 0;
        for (const auto& point : points) {
            double gap = std::fabs(point.input - centre);
            if (gap <= 0) return RegenerationFit{centre, 0, 0, 1e30};
            double x = std::log(gap);
            sx += x, sy += point.time, sxx += x * x, sxy += x * point.time, ++n;
        }
        double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx), intercept = (sy - slope * sx) / n, residual = 0;
        for (const auto& point : points) {
            double e = intercept + slope * std::log(std::fabs(point.input - centre)) - point.time;
            residual += e * e;
        }
        return RegenerationFit{centre, intercept, -slope, residual};
    };
    RegenerationFit best{0, 0, 0, 1e30};
    for (int k = 0; k <= 400; ++k) {
        auto fit = fit_at(lo + (hi - lo) * k / 400);
        if (fit.residual < best.residual) best = fit;
    }
    double step = (hi - lo) / 400;
    for (int k = -50; k <= 50; ++k) {
        auto fit = fit_at(best.centre + step * k / 50);
        if (fit.residual < best.residual) best = fit;
    }
    return best;
}

void run_metastable(Context& context) {
    auto& p = context.parameters;
    double vdd = context.corner.vdd, cpu = 0;
    const double half = strobe_period / 2, buffer_guess = 350e-12;
    const int cycles = 6;

    // The banks' thresholds differ by about a mV with their clock edges, so each bank is centred
    // and fitted on its own. The first run's inputs lie well clear of the centre's uncertainty; a
    // window wide enough to see past it gets a second run of inputs just above it.
    std::array<double, 2> centre{p.threshold_at_tap[1][4], p.threshold_at_tap[1][4]};
    std::array<std::vector<double>, 2> sizes{std::vector<double>{2e-3, 6e-3, 20e-3},
                                             std::vector<double>{2e-3, 6e-3, 20e-3}};
    std::array<std::vector<Resolution>, 2> points;
    std::array<double, 2> window{}, tau{}, smallest{1, 1};
    for (int round = 0; round < 2; ++round) {
        if (round == 1 && std::min(window[0], window[1]) < 1e-3) break;
        std::array<Pwl, 6> inputs{Pwl(centre[0]), Pwl(centre[0]), Pwl(centre[0]),
                                  Pwl(centre[1]), Pwl(centre[1]), Pwl(centre[1])};
        for (int slicer = 0; slicer < 6; ++slicer) {
            int bank = slicer / 3;
            for (int cycle = 1; cycle < cycles; ++cycle) {
                double edge = clocked_first_rise + edge_time / 2 + (cycle + 0.5 * bank) * strobe_period + buffer_guess;
                inputs[slicer].step(edge - 0.4 * strobe_period,
                                    centre[bank] + (cycle % 2 ? 1 : -1) * sizes[bank][slicer % 3]);
            }
        }
        std::string name = "char_metastable_" + std::to_string(round);
        auto run = run_clocked_slicers(context, name, inputs, clocked_first_rise + (cycles + 0.6) * strobe_period,
                                       10e-12, ".options reltol=1e-4", cpu);
        const auto& time = run.wave.time();
        for (int bank = 0; bank < 2; ++bank) {
            for (int k = 0; k < 3; ++k) {
                const auto& q = column(run.wave, "v(q" + std::to_string(3 * bank + k) + ")");
                auto ups = transitions(time, q, vdd / 2, 0.3 * vdd, 1), downs = transitions(time, q, vdd / 2, 0.3 * vdd, -1);
                for (int cycle = 2; cycle < cycles; ++cycle) {
                    double edge = cycle_edge(run, bank, cycle, buffer_guess);
                    const auto& moves = cycle % 2 ? ups : downs;
                    auto it = std::upper_bound(moves.begin(), moves.end(), edge);
                    if (it == moves.end() || *it >= edge + strobe_period) continue;
                    points[bank].push_back({centre[bank] + (cycle % 2 ? 1 : -1) * sizes[bank][k], *it - edge});
                    if (*it - edge <= half) smallest[bank] = std::min(smallest[bank], sizes[bank][k]);
                }
            }
            if (points[bank].size() < 6)
                throw std::runtime_error("metastable run: too few resolved decisions in bank " + std::to_string(bank));
            double reach = 0.8 * *std::min_element(sizes[bank].begin(), sizes[bank].end());
            auto fit = fit_regeneration(points[bank], centre[bank] - reach, centre[bank] + reach);
            if (!(fit.tau > 1e-12)) throw std::runtime_error("metastable run: resolution time does not fall with the input");
            window[bank] = std::exp((fit.t0 - half) / fit.tau);
            tau[bank] = fit.tau;
            centre[bank] = fit.centre;
            sizes[bank] = {1.5 * window[bank], 4 * window[bank], 12 * window[bank]};
        }
    }
    for (int bank = 0; bank < 2; ++bank) {
        std::string b = bank ? "o" : "e";
        figure("char_metastable_" + b + "_mv", window[bank] * 1e3, "%.4g");
        figure("char_metastable_" + b + "_tau_ps", tau[bank] * 1e12, "%.2f");
        figure("char_metastable_" + b + "_centre_mv", centre[bank] * 1e3, "%.3f");
        figure("char_metastable_" + b + "_smallest_input_mv", smallest[bank] * 1e3, "%.4g");
    }
    p.metastable = std::max(window[0], window[1]);
    figure("char_metastable_mv", p.metastable * 1e3, "%.4g");
    figure("char_metastable_cpu_s", cpu, "%.1f");
}

// ==================================================================
// 5. Strobe delay table
// ==================================================================
// ck400_1 and ck400_5 launch the rising strobe transitions (tx_mux4 slots 0 and 2, tied high) and
// ck400_3 and ck400_7 the falling ones (slots 1 and 3, tied low). cke rises on a rising transition
// and cko on a falling one, and both tables count from the edge that launched the rising
// transition, so strobe_o runs about half a strobe period behind strobe_e.
//
// The launch run holds the whole path, pads, channel and all, at coarse 0 and fine 32. The stepped
// runs drive rx_dly's input from the bench and give every setting's delay to cke and cko, and each
// entry is the launch run's delay plus the stepped delay's difference from coarse 0, fine 32, both
// taken from the same rx_dly input node.

constexpr int anchor_coarse = 0, anchor_fine = 32;

void code_sources(std::ostream& deck, int coarse, int fine, double vdd) {
    for (int bit = 0; bit < 2; ++bit)
        source(deck, "c" + std::to_string(bit), (coarse >> bit) & 1 ? number(vdd) : "0", code_ohms);
    for (int bit = 0; bit < 6; ++bit)
        source(deck, "d" + std::to_string(bit), (fine >> bit) & 1 ? number(vdd) : "0", code_ohms);
}

// rx_dly's constant-gm reference, read by half a copy of its diode
void delay_bias_probe(std::ostream& deck) {
    deck << "v_idly idly 0 0.6\n"
         << "xm_idly idly xdly.nr 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u\n";
}

double check_delay_bias(const Waveform& wave, const std::string& run) {
    double current = -2 * column(wave, "i(v_idly)").front() * 1e6;
    figure("char_" + run + "_dly_bias_ua", current, "%.2f");
    if (current < 2) throw std::runtime_error(run + " run: the constant-gm reference of rx_dly did not start");
    return current;
}

// The lane's own three slicers a clock, as the spine carries the other lanes' slicers: their tail
// and precharge gates
void slicer_clock_loads(std::ostream& deck) {
    for (const char* clock : {"cke", "cko"})
        deck << "xm_tl_" << clock << " 0 " << clock
             << " 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=3\n"
             << "xm_pl_" << clock << " vddrx " << clock << " vddrx vddrx sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p "
             << "as=2.38p pd=14.68u ps=14.68u m=3\n";
}

struct LaunchTiming {
    std::array<double, 2> to_input{};   // launching edge to rx_dly's input, rising and falling
    std::array<double, 2> to_clock{};   // launching edge to cke and cko
    double line = 0;                    // rx_dly's own delay, the longer edge
};

LaunchTiming run_strobe_launch(Context& context) {
    const CornerRun& corner = context.corner;
    double vdd = corner.vdd;
    const int first_cycle = 12;   // rx_s2c's coupling and rx_dly's bias settle from the operating point
    double stop = phase_edge(7, first_cycle) + 8.5e-9;

    std::ostringstream deck;
    deck << deck_head(corner, "bunquat characterisation: strobe path from the launching edge", true, true);
    deck << "v_vddclk vddclk 0 " << vdd << "\nv_vddtxs vddtxs 0 " << vdd << "\nv_vddrxs vddrxs 0 " << vdd
         << "\nv_vddrx vddrx 0 " << vdd << "\n";
    reference_current(deck, "vddtxs", "iref");
    transmit_clocks(deck, vdd, 1);
    source(deck, "en", number(vdd), code_ohms);
    deck << "xms vddtxs 0 vddtxs 0 c1 c3 c5 c7 ys ysb vddtxs 0 tx_mux4\n"
         << "xbias iref vddtxs nb vddtxs 0 tx_bias\n"
         << "xpsm ys ysb 0 nb en smp smn vddtxs 0 tx_predrv\n"
         << "xpsl ys ysb 0 nb en slp sln vddtxs 0 tx_predrv\n"
         << "xdrs smp smn slp sln nb en txsp txsn vddtxs 0 tx_drv\n"
         << "xchs txsp txsn rxsp rxsn vddrxs 0 channel\n";
    for (int bit = 0; bit < 4; ++bit) source(deck, "z" + std::to_string(bit), bit == 3 ? number(vdd) : "0", code_ohms);
    cgfe_wires(deck, "s", "rxsp", "rxsn", "vddrxs");
    deck << "xfes rxsp_w rxsn_w z0 z1 z2 z3 sfp sfn sbias vddrxs_w 0 rx_cgfe\n"
         << "xgains sfp sfn sbias ssp ssn vddrxs 0 rx_gain\n"
         << "xs2c ssp ssn sck vddrxs 0 rx_s2c\n";
    cgm_probe(deck, "sbias");
    code_sources(deck, anchor_coarse, anchor_fine, vdd);
    source(deck, "clken", number(vdd), code_ohms);
    deck << "xdly sck c0 c1 d0 d1 d2 d3 d4 d5 sdl vddrxs 0 rx_dly\n"
         << "xclk sdl clken ckes ckos vddrxs 0 rx_clkbuf\n"
         << "xspine ckes ckos cke cko vddrx 0 clock_spine\n";
    delay_bias_probe(deck);

    // the lane's own slicers, three a bank, deciding a held inner level
    double cm = context.data_common_mode > 0 ? context.data_common_mode : vdd - 0.35;
    deck << "v_dp src_dp 0 " << number(cm + 0.06) << "\nr_dp src_dp dp 50\n"
         << "v_dn src_dn 0 " << number(cm - 0.06) << "\nr_dn src_dn dn 50\n"
         << "v_ref src_ref 0 " << number(vdd - 0.3) << "\nr_ref src_ref ref 5k\nc_ref ref 0 1p\n";
    source(deck, "trim", number(vdd), code_ohms);
    deck << "xsle dp dn ref ref 0 0 0 0 trim cke qe qbe vddrx 0 rx_slicer m=3\n"
         << "xslo dp dn ref ref 0 0 0 0 trim cko qo qbo vddrx 0 rx_slicer m=3\n"
         << "c_qe qe 0 15f\nc_qbe qbe 0 15f\nc_qo qo 0 15f\nc_qbo qbo 0 15f\n\n";
    deck << ".options klu\n"
         << deck_tail(stop, 20e-12, "char_launch.txt",
                      "v(ck400_1) v(ck400_5) v(c1) v(c5) v(ys) v(txsp) v(txsn) v(rxsp) v(rxsn) v(sck) v(sdl) v(cke) v(cko) "
                      "i(v_icgm) i(v_idly)");

    double cpu = 0;
    auto wave = simulate(context, "char_launch", deck.str(), cpu);
    check_cgm_current(wave, "launch");
    check_delay_bias(wave, "launch");
    const auto& time = wave.time();
    auto edges = [&](const std::vector<double>& v, double level, double band, int direction) {
        return transitions(time, v, level, band, direction);
    };

    // The rising strobe launches: each phase_edge(1 or 5, w) must fall on the ck400 edge at
    // tx_clkbuf's input, and c1 or c5 and then the strobe mux must follow within a UI each.
    {
        auto moves = edges(column(wave, "v(ys)"), vdd / 2, 0.2 * vdd, 1);
        double buffer = 0, mux = 0;
        int count = 0;
        for (int phase : {1, 5}) {
            std::string k = std::to_string(phase);
            auto inputs = edges(column(wave, "v(ck400_" + k + ")"), vdd / 2, 0.2 * vdd, 1);
            auto outputs = edges(column(wave, "v(c" + k + ")"), vdd / 2, 0.2 * vdd, 1);
            for (int w = 1; w <= first_cycle; ++w) {
                double input = first_after(inputs, phase_edge(phase, w) - 30e-12, 60e-12);
                double c = first_after(outputs, input, unit_interval);
                buffer += c - phase_edge(phase, w);
                mux += first_after(moves, c, unit_interval) - c;
                ++count;
            }
        }
        figure("char_strobe_clkbuf_delay_ps", buffer / count * 1e12, "%.1f");
        figure("char_strobe_mux_delay_ps", mux / count * 1e12, "%.1f");
    }

    // The first move of the line, from the operating point, is one event at both ends of the
    // channel, so its crossings give the channel delay, which then picks each later crossing.
    auto pins = difference(wave, "v(txsn)", "v(txsp)");
    auto pads = difference(wave, "v(rxsn)", "v(rxsp)");
    auto pins_any = edges(pins, 0, 0.02, 0), pads_any = edges(pads, 0, 0.01, 0);
    if (pins_any.empty() || pads_any.empty()) throw std::runtime_error("launch run: the strobe never crossed");
    double channel = pads_any.front() - pins_any.front();
    figure("char_strobe_channel_delay_ps", channel * 1e12, "%.1f");

    const auto& sck = column(wave, "v(sck)");
    const auto& sdl = column(wave, "v(sdl)");
    LaunchTiming timing;
    for (int direction : {1, -1}) {
        int index = direction > 0 ? 0 : 1;
        auto pin_edges = edges(pins, 0, 0.02, direction), pad_edges = edges(pads, 0, 0.01, direction);
        auto input_edges = edges(sck, vdd / 2, 0.2 * vdd, direction);
        auto line_edges = edges(sdl, vdd / 2, 0.2 * vdd, direction);
        auto clock_edges = edges(column(wave, direction > 0 ? "v(cke)" : "v(cko)"), vdd / 2, 0.2 * vdd, 1);
        std::array<double, 2> clock_at{};
        for (int slot = 0; slot < 2; ++slot) {
            int phase = slot == 0 ? 1 : 5;
            double launched = phase_edge(phase, first_cycle);
            double pin = first_after(pin_edges, launched + (direction > 0 ? 0 : unit_interval), 1.25e-9);
            auto nearest = std::min_element(pad_edges.begin(), pad_edges.end(), [&](double a, double b) {
                return std::fabs(a - pin - channel) < std::fabs(b - pin - channel);
            });
            if (nearest == pad_edges.end() || std::fabs(*nearest - pin - channel) > 300e-12)
                throw std::runtime_error("launch run: no pad crossing where the channel delay puts it");
            double input = first_after(input_edges, *nearest, 1.0e-9);
            size_t i = static_cast<size_t>(std::lower_bound(input_edges.begin(), input_edges.end(), input) -
                                           input_edges.begin());
            if (i >= line_edges.size() || line_edges[i] <= input)
                throw std::runtime_error("launch run: rx_dly lost an edge, or the run ended first");
            clock_at[slot] = first_after(clock_edges, line_edges[i], 600e-12) - launched;
            timing.line = std::max(timing.line, line_edges[i] - input);
            timing.to_input[index] += (input - launched) / 2;
            timing.to_clock[index] += clock_at[slot] / 2;
        }
        figure(std::string("char_launch_slot_difference_") + (direction > 0 ? "e" : "o") + "_ps",
               (clock_at[1] - clock_at[0]) * 1e12, "%.1f");
    }
    figure("char_launch_to_dly_e_ps", timing.to_input[0] * 1e12, "%.1f");
    figure("char_launch_to_dly_o_ps", timing.to_input[1] * 1e12, "%.1f");
    figure("char_launch_to_cke_ps", timing.to_clock[0] * 1e12, "%.1f");
    figure("char_launch_to_cko_ps", timing.to_clock[1] * 1e12, "%.1f");
    figure("char_launch_cpu_s", cpu, "%.1f");
    return timing;
}

// Delay from rx_dly's input to cke (rising input) and cko (falling input) at every fine code of
// one coarse setting, with the strobe running at 800 MHz throughout and the code changed every
// half_periods half strobe periods, lead before an edge.
//
// A switch that turns off leaves its capacitor's lower node floating, and the first swing of the
// heavy node after the change runs up to 5 ps late while the switch's junction clamps that node,
// so each code is read from the second rising and falling edges after its change. An edge still
// inside the line at a change would see part of it at the old code, so those edges must leave the
// line before the next change.
struct Steps {
    std::array<std::vector<double>, 2> delay;
    double longest_line = 0, shortest_line = 0;
};

Steps run_strobe_steps(Context& context, int coarse, int half_periods, double& cpu) {
    const CornerRun& corner = context.corner;
    double vdd = corner.vdd;
    const double first_rise = 0.3e-9, lead = 150e-12;
    const int codes = 64;
    const int warm = 8;   // from the operating point the delay takes about six periods to settle
    std::vector<double> change;
    for (int code = 0; code < codes; ++code)
        change.push_back(first_rise + warm * strobe_period - lead + code * half_periods * strobe_period / 2);
    double end = change.back() + half_periods * strobe_period / 2;

    std::ostringstream deck;
    deck << deck_head(corner, "bunquat characterisation: strobe delay, coarse " + std::to_string(coarse), false, true);
    deck << "v_vddrxs vddrxs 0 " << vdd << "\nv_vddrx vddrx 0 " << vdd << "\n";
    source(deck, "sck", clock_wave(vdd, first_rise, strobe_period), source_ohms);
    for (int bit = 0; bit < 2; ++bit)
        source(deck, "c" + std::to_string(bit), (coarse >> bit) & 1 ? number(vdd) : "0", code_ohms);
    for (int bit = 0; bit < 6; ++bit) {
        Pwl wave(0);
        for (int code = 1; code < codes; ++code) wave.step(change[code], ((code >> bit) & 1) * vdd);
        source(deck, "d" + std::to_string(bit), wave.text(), code_ohms);
    }
    source(deck, "clken", number(vdd), code_ohms);
    deck << "xdly sck c0 c1 d0 d1 d2 d3 d4 d5 sdl vddrxs 0 rx_dly\n"
         << "xclk sdl clken ckes ckos vddrxs 0 rx_clkbuf\n"
         << "xspine ckes ckos cke cko vddrx 0 clock_spine\n";
    slicer_clock_loads(deck);
    delay_bias_probe(deck);

    // A longer step leaves the slow ramps of rx_dly a few ps of numerical jitter from edge to edge.
    std::string name = "char_steps" + std::to_string(coarse);
    deck << "\n" << deck_tail(end + 0.6e-9, 20e-12, name + ".txt", "v(sck) v(sdl) v(cke) v(cko) i(v_idly)");

    auto wave = simulate(context, name, deck.str(), cpu);
    check_delay_bias(wave, "steps" + std::to_string(coarse));
    const auto& time = wave.time();
    auto at_half = [&](const char* node, int direction) {
        return transitions(time, column(wave, node), vdd / 2, 0.2 * vdd, direction);
    };
    Steps steps;
    double longest_rise = 0, longest_fall = 0;
    auto rises = at_half("v(sck)", 1), lines = at_half("v(sdl)", 1);
    steps.delay[0] = measure::stepped_delays(rises, lines, at_half("v(cke)", 1), change, end, 1, &longest_rise);
    steps.delay[1] = measure::stepped_delays(at_half("v(sck)", -1), at_half("v(sdl)", -1), at_half("v(cko)", 1),
                                             change, end, 1, &longest_fall);
    steps.longest_line = std::max(longest_rise, longest_fall);
    size_t first = static_cast<size_t>(std::upper_bound(rises.begin(), rises.end(), change[0]) - rises.begin()) + 1;
    steps.shortest_line = lines.at(first) - rises.at(first);
    return steps;
}

void run_strobe(Context& context) {
    auto launch_timing = run_strobe_launch(context);

    // Each coarse setting gets enough half periods a code for two edges of each direction to enter
    // and the later two to leave the line, from the longest line delay so far and the half of a
    // fine span that the next setting adds; a setting that proves too short runs once more.
    auto half_periods_for = [](double expected) {
        return static_cast<int>(std::ceil((150e-12 + 1.5 * strobe_period + expected) / (strobe_period / 2)));
    };
    double cpu = 0, expected = launch_timing.line + 300e-12;

    // Every setting starts at once on coarse 0's count, which the others mostly share. A setting
    // whose own count turns out different is run again at its turn, after its early run has
    // ended, because both write the same files.
    int guess = half_periods_for(expected);
    std::array<double, 4> early_cpu{};
    std::array<std::future<Held<Steps>>, 4> early;
    for (int coarse = 0; coarse < 4; ++coarse)
        early[coarse] = run_ahead([&context, &early_cpu, coarse, guess] {
            return run_strobe_steps(context, coarse, guess, early_cpu[coarse]);
        });

    std::array<std::array<std::vector<double>, 2>, 4> steps;
    for (int coarse = 0; coarse < 4; ++coarse) {
        int half_periods = half_periods_for(expected);
        early[coarse].wait();
        cpu += early_cpu[coarse];
        Steps measured;
        for (int attempt = 0;; ++attempt) {
            try {
                if (attempt == 0 && half_periods == guess)
                    measured = take(early[coarse]);
                else
                    measured = run_strobe_steps(context, coarse, half_periods, cpu);
                break;
            } catch (const measure::LineStillBusy& busy) {
                if (attempt > 0) throw;
                say("coarse %d: %s, again at %d half periods a code\n", coarse, busy.what(), half_periods + 1);
                ++half_periods;
            }
        }
        figure("char_steps_c" + std::to_string(coarse) + "_half_periods", half_periods, "%.0f");
        steps[coarse] = measured.delay;
        expected = measured.longest_line + 0.6 * (measured.longest_line - measured.shortest_line) + 100e-12;
    }

    auto& p = context.parameters;
    for (int bank = 0; bank < 2; ++bank) {
        const char* name = bank == 0 ? "e" : "o";
        // The table joins at rx_dly's input. The launch run's own line delay at the anchor code came out
        // 182 ps longer than the stepped run's at tt, while the whole lane at that code agreed with the
        // stepped run within 4 ps, so the launch run's line delay is printed as a check only.
        double anchor = steps[anchor_coarse][bank][anchor_fine];
        figure(std::string("char_join_error_") + name + "_ps",
               (launch_timing.to_clock[bank] - launch_timing.to_input[bank] - anchor) * 1e12, "%.2f");
        for (int coarse = 0; coarse < 4; ++coarse) {
            auto& table = bank == 0 ? p.strobe_e[coarse] : p.strobe_o[coarse];
            double worst_step = 0;
            for (int fine = 0; fine < 64; ++fine) {
                table[fine] = launch_timing.to_input[bank] + steps[coarse][bank][fine];
                if (fine > 0) worst_step = std::max(worst_step, std::fabs(table[fine] - table[fine - 1]));
                if (fine > 0 && !(table[fine] > table[fine - 1]))
                    say("note: strobe_%s coarse %d falls from fine %d to %d\n", name, coarse, fine - 1, fine);
            }
            std::string key = std::string("char_strobe_") + name + "_c" + std::to_string(coarse);
            figure(key + "_f0_ps", table[0] * 1e12, "%.1f");
            figure(key + "_f32_ps", table[32] * 1e12, "%.1f");
            figure(key + "_f63_ps", table[63] * 1e12, "%.1f");
            figure(key + "_fine_step_ps", (table[63] - table[0]) / 63 * 1e12, "%.2f");
            figure(key + "_worst_step_ps", worst_step * 1e12, "%.2f");
        }
    }
    figure("char_fine_step_ps", (p.strobe_e[0][63] - p.strobe_e[0][0]) / 63 * 1e12, "%.2f");
    figure("char_steps_cpu_s", cpu, "%.1f");
}

}  // namespace

// ==================================================================
// Entry points
// ==================================================================

CornerRun corner_from_environment() {
    CornerRun corner;
    corner.name = environment("SIGNOFF_CORNER");
    corner.header = environment("SIGNOFF_HEADER");
    corner.netlist = environment("SIGNOFF_NETLIST");
    corner.folder = environment("SIGNOFF_DIR");
    corner.vdd = std::stod(environment("SIGNOFF_VDD"));
    corner.root = environment_or("ROOT", std::filesystem::current_path().string());
    for (const auto& path : {corner.header, corner.netlist, corner.folder, corner.root + "/ip/ch/channel.sp"})
        if (!std::filesystem::exists(path)) throw std::runtime_error("characterisation: no " + path);
    if (!(corner.vdd > 0.9 && corner.vdd < 1.5)) throw std::runtime_error("characterisation: odd SIGNOFF_VDD");
    return corner;
}

LinkParameters characterise(const CornerRun& corner) {
    Context context(corner);
    context.parameters.corner = corner.name;
    context.parameters.vdd = corner.vdd;
    context.parameters.unit_interval = unit_interval;
    std::printf("characterisation at %s, vdd %.3f V\n", corner.name.c_str(), corner.vdd);
    run_data_path(context);

    // The strobe runs read nothing but the data path's results and write only the strobe tables,
    // so they go ahead beside the slicer runs and print after them.
    auto strobe = run_ahead([&context] {
        run_strobe(context);
        return true;
    });
    run_thresholds(context);
    run_aperture(context);
    run_metastable(context);
    take(strobe);
    figure("char_cpu_s", context.total_cpu, "%.1f");
    return context.parameters;
}

}  // namespace bq
