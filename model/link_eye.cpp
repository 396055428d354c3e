// ------------------------------------------------------------------
// link_eye.cpp : lane 0's eye and the statistical error rate
// ------------------------------------------------------------------
#include "link_eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "eye.hpp"
#include "prbs.hpp"

namespace bq {

namespace {

constexpr double histogram_step = 50e-6;    // V
constexpr double log_ten = 2.302585092994046;

// Nine-point Gauss-Hermite rule for the Gaussian jitter
constexpr std::array<double, 9> hermite_node = {0.0, 0.7235510187528376, -0.7235510187528376,
                                                1.468553289216668, -1.468553289216668, 2.266580584531843,
                                                -2.266580584531843, 3.190993201781528, -3.190993201781528};
constexpr std::array<double, 9> hermite_weight = {0.7202352156060510, 0.4326515590025558, 0.4326515590025558,
                                                  0.08847452739437657, 0.08847452739437657, 0.004943624275536947,
                                                  0.004943624275536947, 3.960697726326438e-05,
                                                  3.960697726326438e-05};

struct Cursors {
    int first = 0;               // k of values[0], the symbol launched k UI before the sample
    int main = 0;
    std::vector<double> values;
};

Cursors cursors_at(const LinkParameters& p, double instant) {
    const double T = p.unit_interval;
    double pulse_end = p.pulse_start + p.pulse_step * (p.pulse.size() - 1);
    Cursors c;
    c.first = static_cast<int>(std::ceil((p.pulse_start - instant) / T));
    int last = static_cast<int>(std::floor((pulse_end - instant) / T));
    for (int k = c.first; k <= last; ++k) c.values.push_back(pulse_at(p, instant + k * T));
    if (c.values.empty()) throw std::invalid_argument("sampling instant outside the pulse response");
    auto peak = std::max_element(c.values.begin(), c.values.end());
    c.main = c.first + static_cast<int>(peak - c.values.begin());
    return c;
}

int wrap(int64_t index, int64_t count) {
    return static_cast<int>(((index % count) + count) % count);
}

// Symbols [first, first + count) on the main cursor. A periodic sequence wraps. Otherwise the
// symbols before first are the history, and nothing is sent before the sequence starts.
struct Window {
    int first = 0, count = 0;
    bool periodic = true;
};

EyeSamples samples_with_main(const LinkParameters& p, const std::vector<int>& levels, double instant, int main,
                             const Window& window) {
    Cursors c = cursors_at(p, instant);
    int64_t size = static_cast<int64_t>(levels.size());
    EyeSamples samples;
    for (int64_t n = window.first; n < window.first + window.count; ++n) {
        double linear = 0;
        for (size_t i = 0; i < c.values.size(); ++i) {
            int64_t symbol = n + main - c.first - static_cast<int64_t>(i);
            if (!window.periodic && (symbol < 0 || symbol >= size)) continue;
            linear += p.drive[levels[wrap(symbol, size)]] * c.values[i];
        }
        samples.value.push_back(compress(p, linear));
        samples.level.push_back(levels[wrap(n, size)]);
    }
    return samples;
}

// log of the standard normal distribution function, valid far into the lower tail
double log_normal_cdf(double z) {
    if (z > -30) return std::log(0.5 * std::erfc(-z / std::sqrt(2.0)));
    double z2 = z * z;
    return -0.5 * z2 - std::log(-z) - 0.5 * std::log(2 * M_PI) + std::log1p(-1 / z2 + 3 / (z2 * z2));
}

double log_sum(const std::vector<double>& logs) {
    double top = -std::numeric_limits<double>::infinity();
    for (double v : logs) top = std::max(top, v);
    if (!std::isfinite(top)) return top;
    double sum = 0;
    for (double v : logs) sum += std::exp(v - top);
    return top + std::log(sum);
}

// Distribution of the intersymbol interference, every cursor but the main one taking each level
// with equal chance. Each shift is split between neighbouring bins, so the mean stays exact.
struct Histogram {
    int64_t origin = 0;
    std::vector<double> probability;
};

Histogram interference(const LinkParameters& p, const Cursors& c) {
    Histogram h;
    h.probability = {1.0};
    for (size_t i = 0; i < c.values.size(); ++i) {
        if (c.first + static_cast<int>(i) == c.main) continue;
        double cursor = c.values[i];
        if (std::fabs(cursor) < 1e-7) continue;
        double low = std::min(p.drive[0] * cursor, p.drive[3] * cursor);
        double high = std::max(p.drive[0] * cursor, p.drive[3] * cursor);
        int64_t shift_low = static_cast<int64_t>(std::floor(low / histogram_step));
        int64_t shift_high = static_cast<int64_t>(std::ceil(high / histogram_step)) + 1;
        Histogram next;
        next.origin = h.origin + shift_low;
        next.probability.assign(h.probability.size() + static_cast<size_t>(shift_high - shift_low) + 1, 0.0);
        for (int a = 0; a < 4; ++a) {
            double shift = p.drive[a] * cursor / histogram_step;
            int64_t whole = static_cast<int64_t>(std::floor(shift));
            double part = shift - static_cast<double>(whole);
            for (size_t b = 0; b < h.probability.size(); ++b) {
                double mass = 0.25 * h.probability[b];
                if (mass == 0) continue;
                size_t at = static_cast<size_t>(static_cast<int64_t>(b) + whole - shift_low);
                next.probability[at] += mass * (1 - part);
                next.probability[at + 1] += mass * part;
            }
        }
        h = std::move(next);
    }
    return h;
}

// Natural log of each slicer position's error probability at one instant, without jitter
std::array<double, 3> slicer_error_logs(const LinkParameters& p, double instant,
                                        const std::array<double, 3>& thresholds) {
    if (!(p.noise_rms > 0)) throw std::invalid_argument("the error-rate estimate needs noise_rms above zero");
    Cursors c = cursors_at(p, instant);
    Histogram h = interference(p, c);
    double main_cursor = c.values[static_cast<size_t>(c.main - c.first)];

    std::array<std::vector<double>, 3> terms;
    for (int a = 0; a < 4; ++a)
        for (size_t b = 0; b < h.probability.size(); ++b) {
            if (h.probability[b] <= 0) continue;
            double linear = p.drive[a] * main_cursor + static_cast<double>(h.origin + static_cast<int64_t>(b)) * histogram_step;
            double v = compress(p, linear);
            double weight = std::log(0.25 * h.probability[b]);
            for (int position = 0; position < 3; ++position) {
                double theta = thresholds[position];
                double z = a > position ? (theta + p.metastable - v) / p.noise_rms
                                        : (v - theta + p.metastable) / p.noise_rms;
                terms[position].push_back(weight + log_normal_cdf(z));
            }
        }
    return {log_sum(terms[0]), log_sum(terms[1]), log_sum(terms[2])};
}

// Jitter-averaged natural logs of the three positions' error probabilities
std::array<double, 3> jittered_error_logs(const LinkParameters& p, double instant,
                                          const std::array<double, 3>& thresholds) {
    std::array<std::vector<double>, 3> terms;
    int nodes = p.jitter_rms > 0 ? static_cast<int>(hermite_node.size()) : 1;
    for (int i = 0; i < nodes; ++i) {
        double offset = std::sqrt(2.0) * p.jitter_rms * hermite_node[i];
        double weight = nodes == 1 ? 0.0 : std::log(hermite_weight[i] / std::sqrt(M_PI));
        auto logs = slicer_error_logs(p, instant + offset, thresholds);
        for (int position = 0; position < 3; ++position) terms[position].push_back(weight + logs[position]);
    }
    return {log_sum(terms[0]), log_sum(terms[1]), log_sum(terms[2])};
}

}  // namespace

double instant_e(const LinkParameters& p, int coarse, int fine, double strobe_shift) {
    return 0.5 * p.unit_interval + p.strobe_e.at(coarse).at(fine) + strobe_shift + p.aperture[0];
}

double instant_o(const LinkParameters& p, int coarse, int fine, double strobe_shift) {
    return 0.5 * p.unit_interval + p.strobe_o.at(coarse).at(fine) + strobe_shift + p.aperture[1];
}

// ==================================================================
// Eye with noise off
// ==================================================================

EyeSamples sample_periodic(const LinkParameters& p, const std::vector<int>& levels, double instant) {
    if (levels.empty()) throw std::invalid_argument("eye needs symbols");
    Window window{0, static_cast<int>(levels.size()), true};
    return samples_with_main(p, levels, instant, cursors_at(p, instant).main, window);
}

namespace {

BankEye window_eye(const LinkParameters& p, const std::vector<int>& levels, double instant,
                   const std::array<double, 3>& thresholds, const Window& window) {
    if (levels.empty() || window.count < 1 || window.first < 0 ||
        window.first + window.count > static_cast<int>(levels.size()))
        throw std::invalid_argument("eye window outside the symbols");
    int main = cursors_at(p, instant).main;
    EyeSamples samples = samples_with_main(p, levels, instant, main, window);

    BankEye eye;
    eye.instant = instant;
    eye.threshold = thresholds;
    EyeHeights heights = eye_heights(samples.value, samples.level);
    for (int k = 0; k < 3; ++k) {
        double lowest_above = std::numeric_limits<double>::infinity();
        double highest_below = -std::numeric_limits<double>::infinity();
        for (size_t i = 0; i < samples.value.size(); ++i) {
            if (samples.level[i] > k)
                lowest_above = std::min(lowest_above, samples.value[i]);
            else
                highest_below = std::max(highest_below, samples.value[i]);
        }
        eye.height[k] = heights.height[k];
        eye.centre[k] = 0.5 * (lowest_above + highest_below);
    }
    eye.smallest_eye = heights.smallest_eye;

    // The pairing of samples with symbols stays that of the centre while the instant moves
    auto sample_at = [&](double offset) {
        return samples_with_main(p, levels, instant + offset, main, window).value;
    };
    eye.width = eye_width(sample_at, samples.level, 1e-12, p.unit_interval);
    return eye;
}

ModelEye lane0_window_eye(const LinkParameters& p, const Codes& codes, const std::vector<int>& levels,
                          const Window& window, double strobe_shift) {
    ModelEye eye;
    for (int bank = 0; bank < 2; ++bank) {
        std::array<double, 3> thresholds;
        for (int position = 0; position < 3; ++position)
            thresholds[position] = slicer_threshold(p, position, codes.tap, codes.trim[3 * bank + position], false);
        double instant = bank == 0 ? instant_e(p, codes.coarse, codes.fine, strobe_shift)
                                   : instant_o(p, codes.coarse, codes.fine, strobe_shift);
        eye.bank[bank] = window_eye(p, levels, instant, thresholds, window);
    }
    eye.smallest_bank = eye.bank[1].height[eye.bank[1].smallest_eye] <
                                eye.bank[0].height[eye.bank[0].smallest_eye]
                            ? 1
                            : 0;
    const BankEye& smallest = eye.bank[eye.smallest_bank];
    eye.smallest_eye = smallest.smallest_eye;
    eye.height = smallest.height[smallest.smallest_eye];
    eye.width = smallest.width;
    return eye;
}

}  // namespace

BankEye bank_eye(const LinkParameters& p, const std::vector<int>& levels, double instant,
                 const std::array<double, 3>& thresholds) {
    return window_eye(p, levels, instant, thresholds, Window{0, static_cast<int>(levels.size()), true});
}

ModelEye lane0_eye(const LinkParameters& p, const Codes& codes, int symbols, double strobe_shift) {
    if (symbols < 4) throw std::invalid_argument("lane 0's eye needs at least four symbols");
    std::vector<int> levels = prbs7q_levels(symbols);
    return lane0_window_eye(p, codes, levels, Window{0, symbols, true}, strobe_shift);
}

ModelEye lane0_eye(const LinkParameters& p, const Codes& codes, const std::vector<int>& levels, int first,
                   int count, double strobe_shift) {
    return lane0_window_eye(p, codes, levels, Window{first, count, false}, strobe_shift);
}

CrossingInput crossing_input(const LinkParameters& p, int coarse, int fine, double strobe_shift) {
    const std::vector<int> alternating = {1, 2};
    CrossingInput input;
    for (int bank = 0; bank < 2; ++bank) {
        double instant = bank == 0 ? instant_e(p, coarse, fine, strobe_shift) : instant_o(p, coarse, fine, strobe_shift);
        EyeSamples samples = sample_periodic(p, alternating, instant);
        for (double v : samples.value) input.bank[bank] = std::max(input.bank[bank], std::fabs(v));
    }
    input.worst = std::max(input.bank[0], input.bank[1]);
    return input;
}

CrossingInput least_crossing_input(const LinkParameters& p, int coarse, int fine, double strobe_shift) {
    double reference = instant_e(p, coarse, fine, strobe_shift);
    CrossingInput least = crossing_input(p, coarse, fine, strobe_shift);
    for (size_t c = 0; c < p.strobe_e.size(); ++c)
        for (size_t f = 0; f < p.strobe_e[c].size(); ++f) {
            int cc = static_cast<int>(c), ff = static_cast<int>(f);
            if (std::fabs(instant_e(p, cc, ff, strobe_shift) - reference) > 0.5 * p.unit_interval) continue;
            CrossingInput here = crossing_input(p, cc, ff, strobe_shift);
            if (here.worst < least.worst) least = here;
        }
    return least;
}

// ==================================================================
// Statistical eye
// ==================================================================

double slicer_error_log10(const LinkParameters& p, double instant, int position, double threshold) {
    std::array<double, 3> thresholds{};
    for (int k = 0; k < 3; ++k) thresholds[k] = k == position ? threshold : 0.0;
    return jittered_error_logs(p, instant, thresholds).at(position) / log_ten;
}

int worst_index(const std::vector<double>& values) {
    if (values.empty()) throw std::invalid_argument("no values to pick the worst from");
    int worst = 0;
    for (size_t i = 1; i < values.size(); ++i)
        if (values[i] > values[worst]) worst = static_cast<int>(i);
    return worst;
}

ErrorRateEstimate estimate_error_rate(const LinkParameters& p, const ModelCase& model_case, int coarse, int fine,
                                      const std::array<SlicerCodes, lane_count>& lanes) {
    LaneMismatch mismatch = draw_mismatch(p, model_case);
    ErrorRateEstimate estimate;
    std::vector<double> lane_logs, slicer_logs;
    for (int lane = 0; lane < lane_count; ++lane) {
        std::vector<double> logs;
        for (int bank = 0; bank < 2; ++bank) {
            std::array<double, 3> thresholds;
            for (int position = 0; position < 3; ++position) {
                int s = 3 * bank + position;
                thresholds[position] = slicer_threshold(p, position, lanes[lane].tap, lanes[lane].trim[s], false) +
                                       mismatch.offset[lane][s];
            }
            double instant = (bank == 0 ? instant_e(p, coarse, fine, model_case.strobe_shift)
                                        : instant_o(p, coarse, fine, model_case.strobe_shift)) +
                             mismatch.skew[lane];
            auto bank_logs = jittered_error_logs(p, instant, thresholds);
            for (double v : bank_logs) {
                logs.push_back(v);
                slicer_logs.push_back(v);
            }
        }

        // Each bank carries half the symbols, and a Gray-coded slicer error costs one of two bits
        double lane_log = log_sum(logs) + std::log(0.25);
        estimate.lane_log10[lane] = lane_log / log_ten;
        lane_logs.push_back(lane_log);
    }
    estimate.worst_lane = worst_index(lane_logs);
    estimate.log10_rate = estimate.lane_log10[estimate.worst_lane];
    int worst = worst_index(slicer_logs);
    estimate.worst_slicer_lane = worst / slicer_count;
    estimate.worst_slicer = worst % slicer_count;
    estimate.worst_slicer_log10 = slicer_logs[worst] / log_ten;
    return estimate;
}

}  // namespace bq
