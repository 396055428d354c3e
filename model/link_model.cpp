// ------------------------------------------------------------------
// link_model.cpp : slicer inputs and decisions of the 16 lanes
// ------------------------------------------------------------------
#include "link_model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace bq {

namespace {

constexpr uint64_t offset_seed = 16001;
constexpr uint64_t skew_seed   = 16002;

void require(bool condition, const std::string& what) {
    if (!condition) throw std::invalid_argument("link parameters: " + what);
}

bool finite_table(const std::vector<double>& values) {
    return std::all_of(values.begin(), values.end(), [](double v) { return std::isfinite(v); });
}

}  // namespace

// ==================================================================
// Parameters
// ==================================================================

void check_link_parameters(const LinkParameters& p) {
    require(p.unit_interval > 0, "unit interval must be positive");
    require(p.pulse.size() >= 2 && p.pulse_step > 0, "pulse needs two points and a positive step");
    require(finite_table(p.pulse) && std::isfinite(p.pulse_start), "pulse holds a non-number");
    require(p.compression.size() >= 2, "compression needs two points");
    for (size_t i = 1; i < p.compression.size(); ++i) {
        require(p.compression[i].first > p.compression[i - 1].first, "compression not ascending");
        require(p.compression[i].second >= p.compression[i - 1].second, "compression not monotonic");
    }
    for (int a = 1; a < 4; ++a) require(p.drive[a] > p.drive[a - 1], "drive levels not ascending");
    for (int position = 0; position < 3; ++position)
        for (int tap = 0; tap < 8; ++tap)
            require(std::isfinite(p.threshold_at_tap[position][tap]), "threshold holds a non-number");
    for (int position = 0; position < 3; ++position)
        for (int code = 0; code < 32; ++code)
            require(std::isfinite(p.trim_shift[position][code]), "trim shift holds a non-number");

    // Bank O's edge follows bank E's from the same launching edge, within one strobe period
    for (int coarse = 0; coarse < 4; ++coarse)
        for (int fine = 0; fine < 64; ++fine) {
            double e = p.strobe_e[coarse][fine], o = p.strobe_o[coarse][fine];
            require(std::isfinite(e) && std::isfinite(o), "strobe table holds a non-number");
            require(e > 0 && o > e && o - e < 2 * p.unit_interval - 100e-12,
                    "strobe_o must follow strobe_e within one strobe period");
        }
    require(p.metastable >= 0 && p.noise_rms >= 0 && p.jitter_rms >= 0 && p.skew_max >= 0 &&
                p.offset_sigma >= 0,
            "stated assumptions must not be negative");
}

double pulse_at(const LinkParameters& p, double time) {
    double position = (time - p.pulse_start) / p.pulse_step;
    if (position < 0) return 0;
    size_t i = static_cast<size_t>(position);
    if (i + 1 >= p.pulse.size()) return 0;
    double f = position - static_cast<double>(i);
    return p.pulse[i] + f * (p.pulse[i + 1] - p.pulse[i]);
}

double compress(const LinkParameters& p, double linear) {
    const auto& g = p.compression;

    // Past either end the end segment's slope carries on, so a small overshoot stays monotonic
    size_t i = 1;
    while (i + 1 < g.size() && linear > g[i].first) ++i;
    double f = (linear - g[i - 1].first) / (g[i].first - g[i - 1].first);
    return g[i - 1].second + f * (g[i].second - g[i - 1].second);
}

double slicer_threshold(const LinkParameters& p, int position, int tap, int trim, bool zero) {
    int reference = (zero && position != 1) ? 1 : position;
    return p.threshold_at_tap[reference][tap] + p.trim_shift[position][trim];
}

int coarse_step_codes(const LinkParameters& p) {
    int best = 1;
    double best_error = std::numeric_limits<double>::infinity();
    for (int step = 1; step < 64; ++step) {
        double error = 0;
        int count = 0;
        for (int coarse = 0; coarse < 3; ++coarse)
            for (int fine = 0; fine + step < 64; ++fine) {
                error += std::fabs(p.strobe_e[coarse + 1][fine] - p.strobe_e[coarse][fine + step]);
                ++count;
            }
        error /= count;
        if (error < best_error) {
            best_error = error;
            best = step;
        }
    }
    return best;
}

LaneMismatch draw_mismatch(const LinkParameters& p, const ModelCase& model_case) {
    LaneMismatch mismatch;
    std::mt19937_64 offset_generator(offset_seed), skew_generator(skew_seed);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::uniform_real_distribution<double> uniform(-1.0, 1.0);
    for (int lane = 1; lane < lane_count; ++lane) {
        for (int s = 0; s < slicer_count; ++s) mismatch.offset[lane][s] = p.offset_sigma * normal(offset_generator);
        mismatch.skew[lane] = p.skew_max * uniform(skew_generator);
    }
    for (const auto& forced : model_case.forced) {
        if (forced.lane < 0 || forced.lane >= lane_count || forced.slicer < 0 || forced.slicer >= slicer_count)
            throw std::out_of_range("forced offset names no slicer");
        mismatch.offset[forced.lane][forced.slicer] = forced.volts;
    }
    return mismatch;
}

// ==================================================================
// Analog link
// ==================================================================

LinkModel::LinkModel(const LinkParameters& parameters, const ModelCase& model_case)
    : parameters_(parameters),
      case_(model_case),
      mismatch_(draw_mismatch(parameters, model_case)),
      noise_generator_(model_case.seed * 3 + 1),
      jitter_generator_(model_case.seed * 3 + 2),
      coin_generator_(model_case.seed * 3 + 3) {
    check_link_parameters(parameters_);

    // A tail below a millionth of the peak moves no decision, so it is cut to save time
    auto& pulse = parameters_.pulse;
    double peak = 0;
    for (double v : pulse) peak = std::max(peak, std::fabs(v));
    while (pulse.size() > 2 && std::fabs(pulse.back()) < 1e-6 * peak && std::fabs(pulse[pulse.size() - 2]) < 1e-6 * peak)
        pulse.pop_back();
    pulse_end_ = parameters_.pulse_start + parameters_.pulse_step * (pulse.size() - 1);

    // The ring holds the pulse's memory plus the symbols launched ahead of the sampling instants
    double span = (pulse_end_ - std::min(0.0, parameters_.pulse_start)) / parameters_.unit_interval;
    ring_.resize(static_cast<size_t>(span) + 256);
}

void LinkModel::launch(int64_t symbol, const std::array<int, lane_count>& levels, DriveState state) {
    Slot& slot = ring_[static_cast<size_t>(symbol % static_cast<int64_t>(ring_.size()))];
    slot.symbol = symbol;
    slot.state = state;
    for (int lane = 0; lane < lane_count; ++lane) {
        if (levels[lane] < 0 || levels[lane] > 3) throw std::out_of_range("PAM4 level out of range");
        slot.drive[lane] = state == DriveState::data ? parameters_.drive[levels[lane]] : 0.0;
    }
}

DriveState LinkModel::state_of(int64_t symbol) const {
    if (symbol < 0) return DriveState::off;
    const Slot& slot = ring_[static_cast<size_t>(symbol % static_cast<int64_t>(ring_.size()))];
    return slot.symbol == symbol ? slot.state : DriveState::off;
}

double LinkModel::input(int lane, double time) const {
    const double T = parameters_.unit_interval;
    int64_t first = static_cast<int64_t>(std::ceil((time - pulse_end_) / T));
    int64_t last = static_cast<int64_t>(std::floor((time - parameters_.pulse_start) / T));
    first = std::max<int64_t>(first, 0);

    // The balanced driver's offset rides on the same pulse response as data, so it fades in and out
    double linear = 0, balanced = 0;
    for (int64_t n = first; n <= last; ++n) {
        const Slot& slot = ring_[static_cast<size_t>(n % static_cast<int64_t>(ring_.size()))];
        if (slot.symbol != n) continue;
        double p = pulse_at(parameters_, time - static_cast<double>(n) * T);
        linear += slot.drive[lane] * p;
        if (slot.state == DriveState::balanced) balanced += p;
    }
    return compress(parameters_, linear) + balanced * parameters_.balanced_offset;
}

double LinkModel::threshold(int lane, int slicer, const SlicerCodes& codes, bool zero) const {
    return slicer_threshold(parameters_, slicer % 3, codes.tap, codes.trim[slicer], zero) +
           mismatch_.offset[lane][slicer];
}

int LinkModel::decide(int lane, int slicer, double input, const SlicerCodes& codes, bool zero) {
    double difference = input - threshold(lane, slicer, codes, zero);

    // Noise is drawn only where it can move a decision, 12 sigma or less from the threshold
    if (case_.noise && std::fabs(difference) < 12 * parameters_.noise_rms + parameters_.metastable) {
        difference += parameters_.noise_rms * normal_(noise_generator_);
        if (std::fabs(difference) < parameters_.metastable) return static_cast<int>(coin_generator_() & 1);
    }
    return difference > 0 ? 1 : 0;
}

double LinkModel::jitter() {
    return case_.noise ? parameters_.jitter_rms * normal_(jitter_generator_) : 0.0;
}

}  // namespace bq
