// ------------------------------------------------------------------
// link_eye.hpp : lane 0's eye and the statistical error rate
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <vector>

#include "link_model.hpp"

namespace bq {

// Codes of lane 0 together with the strobe and impedance codes of the slice
struct Codes {
    int coarse = 0, fine = 32, tap = 4, impedance = 8;
    std::array<int, slicer_count> trim{16, 16, 16, 16, 16, 16};   // qe0 qe1 qe2 qo0 qo1 qo2
};

// Sampling instants of both banks after the launch of the symbol whose strobe edge clocks them
double instant_e(const LinkParameters& parameters, int coarse, int fine, double strobe_shift = 0);
double instant_o(const LinkParameters& parameters, int coarse, int fine, double strobe_shift = 0);

// ==================================================================
// Eye with noise off
// ==================================================================

// Samples of a periodic symbol sequence at one instant after launch, each paired with the level of
// the symbol on the main cursor there
struct EyeSamples {
    std::vector<double> value;
    std::vector<int> level;
};

EyeSamples sample_periodic(const LinkParameters& parameters, const std::vector<int>& levels, double instant);

struct BankEye {
    double instant = 0;                    // s after the symbol's launch
    std::array<double, 3> height{};        // eye k lies between levels k and k + 1
    std::array<double, 3> centre{};        // midway between the lowest level above and the highest below
    std::array<double, 3> threshold{};     // the slicer's threshold at the codes
    double width = 0;                      // s over which the smallest eye stays open
    int smallest_eye = 0;
};

struct ModelEye {
    std::array<BankEye, 2> bank;           // E, O
    double height = 0;                     // smallest eye of both banks
    double width = 0;                      // width of the bank that holds it
    int smallest_bank = 0;
    int smallest_eye = 0;
};

BankEye bank_eye(const LinkParameters& parameters, const std::vector<int>& levels, double instant,
                 const std::array<double, 3>& thresholds);

// Lane 0 (nominal, no offset or skew) over a PRBS7Q sequence of the given length, repeated
ModelEye lane0_eye(const LinkParameters& parameters, const Codes& codes, int symbols = 127,
                   double strobe_shift = 0);

// The same over levels[first, first + count), with the symbols before first as history
ModelEye lane0_eye(const LinkParameters& parameters, const Codes& codes, const std::vector<int>& levels, int first,
                   int count, double strobe_shift = 0);

// Lane 0's middle-slicer inputs with the alternating pattern of levels 1 and 2, noise off: the larger
// magnitude over both pattern phases in each bank at the given strobe code
struct CrossingInput {
    double worst = 0;                       // V, the larger of the two banks
    std::array<double, 2> bank{};           // E, O
};

CrossingInput crossing_input(const LinkParameters& parameters, int coarse, int fine, double strobe_shift = 0);

// The code within half a unit interval of the given one, by bank E's instant, where that input is least
CrossingInput least_crossing_input(const LinkParameters& parameters, int coarse, int fine,
                                   double strobe_shift = 0);

// ==================================================================
// Statistical eye
// ==================================================================

// log10 of the probability that one slicer decides wrongly, over random PAM4 symbols, at one instant
// with the stated noise and clock jitter. Inputs within the metastable window count as wrong.
double slicer_error_log10(const LinkParameters& parameters, double instant, int position, double threshold);

struct ErrorRateEstimate {
    double log10_rate = 0;      // bit errors a bit, worst lane
    int worst_lane = 0;
    int worst_slicer_lane = 0;
    int worst_slicer = 0;
    double worst_slicer_log10 = 0;
    std::array<double, lane_count> lane_log10{};
};

// Every lane and slicer at the trained strobe codes, with the drawn offsets and skews of the case
ErrorRateEstimate estimate_error_rate(const LinkParameters& parameters, const ModelCase& model_case, int coarse,
                                      int fine, const std::array<SlicerCodes, lane_count>& lanes);

// Index of the largest value, the first of equals
int worst_index(const std::vector<double>& values);

}  // namespace bq
