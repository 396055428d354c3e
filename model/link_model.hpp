// ------------------------------------------------------------------
// link_model.hpp : slicer inputs and decisions of the 16 lanes
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "link_params.hpp"

namespace bq {

constexpr int lane_count   = 16;
constexpr int slicer_count = 6;    // qe0 qe1 qe2 qo0 qo1 qo2

// ==================================================================
// Case settings
// ==================================================================

struct ForcedOffset {
    int lane;
    int slicer;
    double volts;
};

struct ModelCase {
    std::string name = "nominal";
    bool half = false;                  // mode of the cold training
    double strobe_shift = 0;            // moves every strobe delay, both banks
    int s2c_sign = +1;                  // rx_s2c offset: +1 rests sclk high while gated, -1 low
    bool noise = true;                  // noise, jitter and metastable coin flips
    std::vector<ForcedOffset> forced;   // replaces the drawn offset of one slicer
    uint64_t seed = 1;
};

// Codes of one lane as the logic drives them
struct SlicerCodes {
    int tap = 4;
    std::array<int, slicer_count> trim{16, 16, 16, 16, 16, 16};
};

enum class DriveState { off, balanced, data };

// ==================================================================
// Parameters
// ==================================================================

// Throws when the set cannot drive the model (empty pulse, unordered tables, banks out of order)
void check_link_parameters(const LinkParameters& parameters);

double pulse_at(const LinkParameters& parameters, double time);
double compress(const LinkParameters& parameters, double linear);

// Threshold of a slicer position at tap and trim code, with rx_zero's tie of the outer references
double slicer_threshold(const LinkParameters& parameters, int position, int tap, int trim, bool zero);

// Fine codes that one coarse step spans, the best fit over every overlap of neighbouring settings
int coarse_step_codes(const LinkParameters& parameters);

// Drawn untrimmed offsets and skews, none on lane 0
struct LaneMismatch {
    std::array<std::array<double, slicer_count>, lane_count> offset{};
    std::array<double, lane_count> skew{};
};

LaneMismatch draw_mismatch(const LinkParameters& parameters, const ModelCase& model_case);

// ==================================================================
// Analog link
// ==================================================================

class LinkModel {
public:
    LinkModel(const LinkParameters& parameters, const ModelCase& model_case);

    // Symbol n is launched at n * T with the driver state of its own cycle
    void launch(int64_t symbol, const std::array<int, lane_count>& levels, DriveState state);
    DriveState state_of(int64_t symbol) const;

    // Noise-free slicer input of a lane
    double input(int lane, double time) const;

    // One slicer decision, with noise and the metastable window when the case has noise on
    int decide(int lane, int slicer, double input, const SlicerCodes& codes, bool zero);

    double threshold(int lane, int slicer, const SlicerCodes& codes, bool zero) const;
    double jitter();

    const LinkParameters& parameters() const { return parameters_; }
    const LaneMismatch& mismatch() const { return mismatch_; }

private:
    struct Slot {
        int64_t symbol = -1;
        DriveState state = DriveState::off;
        std::array<double, lane_count> drive{};
    };

    LinkParameters parameters_;
    ModelCase case_;
    LaneMismatch mismatch_;
    std::vector<Slot> ring_;
    double pulse_end_;
    std::mt19937_64 noise_generator_;
    std::mt19937_64 jitter_generator_;
    std::mt19937_64 coin_generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

}  // namespace bq
