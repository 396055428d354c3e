// ------------------------------------------------------------------
// link_params.hpp : transistor-derived parameters of one lane
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <string>
#include <utility>
#include <vector>

namespace bq {

// Times are in seconds and voltages are differential, at the slicer input. The time reference of
// every table is the 50 % point of the bench's ck400 source edge that launches a symbol (data) or a
// rising strobe transition (strobe), so data and strobe timing meet on one scale.
struct LinkParameters {
    std::string corner;
    double vdd = 0;
    double unit_interval = 625e-12;

    // ==============================================================
    // Data path: v(t) = g(sum_n drive[a_n] * p(t - t_n))
    // ==============================================================
    std::array<double, 4> drive{};            // linear drive of levels 0..3, before compression
    std::array<double, 4> level{};            // settled levels, g(drive)
    double pulse_start = 0;                   // time of pulse[0] after the launching edge
    double pulse_step = 5e-12;
    std::vector<double> pulse;                // one UI of unit drive; sums to 1 at UI spacing
    std::vector<std::pair<double, double>> compression;   // g as (linear, slicer input), ascending
    double balanced_offset = 0;               // slicer input with bal on, the driver pairs' own offset

    // ==============================================================
    // Slicers: position 0 low, 1 middle, 2 high
    // ==============================================================
    std::array<std::array<double, 8>, 3> threshold_at_tap{};    // at trim code 16
    std::array<std::array<double, 32>, 3> trim_shift{};         // against code 16, at the position's reference
    std::array<double, 2> aperture{};         // effective sampling instant after cke (0) and cko (1)
    double metastable = 0;                    // smallest |input| resolved within half a strobe period

    // ==============================================================
    // Strobe: launching edge to the slicer clock at the far end of the spine
    // ==============================================================
    std::array<std::array<double, 64>, 4> strobe_e{};   // [coarse][fine] to cke rising
    std::array<std::array<double, 64>, 4> strobe_o{};   // [coarse][fine] to cko rising

    // ==============================================================
    // Stated assumptions, not measured
    // ==============================================================
    double noise_rms = 1e-3;
    double jitter_rms = 2e-12;
    double skew_max = 20e-12;                 // uniform +-, lanes 1..15
    double offset_sigma = 20e-3;              // untrimmed slicer offset, lanes 1..15
};

// Text form, one "key value..." line a scalar or table row; write then read gives the same values.
// read_link_parameters throws on a missing file, a missing key or an unparsed line.
void write_link_parameters(const LinkParameters& parameters, const std::string& path);
LinkParameters read_link_parameters(const std::string& path);

}  // namespace bq
