// ------------------------------------------------------------------
// eye.cpp : PAM4 eye height, eye width and level ratio
// ------------------------------------------------------------------
#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace bq {

EyeHeights eye_heights(const std::vector<double>& samples, const std::vector<int>& levels) {
    if (samples.size() != levels.size() || samples.empty())
        throw std::invalid_argument("eye needs one sample for every symbol");

    EyeHeights eye{};
    for (int k = 0; k < 3; ++k) {
        double lowest_above = std::numeric_limits<double>::infinity();
        double highest_below = -std::numeric_limits<double>::infinity();
        for (size_t i = 0; i < samples.size(); ++i) {
            if (levels[i] < 0 || levels[i] > 3) throw std::out_of_range("PAM4 level out of range");
            if (!std::isfinite(samples[i])) throw std::invalid_argument("sample is not a number");
            if (levels[i] > k)
                lowest_above = std::min(lowest_above, samples[i]);
            else
                highest_below = std::max(highest_below, samples[i]);
        }
        if (!std::isfinite(lowest_above) || !std::isfinite(highest_below))
            throw std::invalid_argument("eye " + std::to_string(k) + " has no symbols on one side");
        eye.height[k] = lowest_above - highest_below;
    }
    eye.smallest_eye = 0;
    for (int k = 1; k < 3; ++k)
        if (eye.height[k] < eye.height[eye.smallest_eye]) eye.smallest_eye = k;
    return eye;
}

namespace {

// Offset, walking from zero in one direction, at which the smallest eye closes
double closing_offset(const std::function<std::vector<double>(double)>& sample_at,
                      const std::vector<int>& levels, double direction, double step, double limit,
                      double open_height) {
    double previous_offset = 0, previous_height = open_height;
    for (double offset = step; offset <= limit + 1e-18; offset += step) {
        double height = eye_heights(sample_at(direction * offset), levels).smallest();
        if (height <= 0) {
            double f = previous_height / (previous_height - height);
            return previous_offset + f * (offset - previous_offset);
        }
        previous_offset = offset;
        previous_height = height;
    }
    return limit;
}

}  // namespace

double eye_width(const std::function<std::vector<double>(double)>& sample_at,
                 const std::vector<int>& levels, double step, double limit) {
    if (step <= 0 || limit <= 0) throw std::invalid_argument("eye scan needs a positive step and limit");
    double centre = eye_heights(sample_at(0), levels).smallest();
    if (centre <= 0) return 0;
    return closing_offset(sample_at, levels, -1, step, limit, centre) +
           closing_offset(sample_at, levels, +1, step, limit, centre);
}

double level_ratio(std::array<double, 4> levels) {
    std::sort(levels.begin(), levels.end());
    double mid = 0.5 * (levels[0] + levels[3]);
    double low_span = levels[0] - mid, high_span = levels[3] - mid;
    if (low_span == 0 || high_span == 0) throw std::invalid_argument("PAM4 levels have no swing");
    double es1 = (levels[1] - mid) / low_span;
    double es2 = (levels[2] - mid) / high_span;
    return std::min({3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2});
}

int level_from_thermometer(int low, int middle, int high) {
    int count = low + middle + high;
    int expected_low = count >= 1, expected_middle = count >= 2, expected_high = count >= 3;
    if (low != expected_low || middle != expected_middle || high != expected_high) return -1;
    return count;
}

}  // namespace bq
