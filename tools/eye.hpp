// ------------------------------------------------------------------
// eye.hpp : PAM4 eye height, eye width and level ratio
// ------------------------------------------------------------------
#pragma once
#include <array>
#include <functional>
#include <vector>

namespace bq {

struct EyeHeights {
    std::array<double, 3> height;   // eye k lies between levels k and k + 1
    int smallest_eye;
    double smallest() const { return height[smallest_eye]; }
};

// Lowest sample above threshold k minus the highest sample below it, for k = 0..2
EyeHeights eye_heights(const std::vector<double>& samples, const std::vector<int>& levels);

// Span of sampling offsets about zero over which the smallest eye stays open. sample_at(offset)
// returns the samples of every symbol at that offset from the sampling instant.
double eye_width(const std::function<std::vector<double>(double)>& sample_at,
                 const std::vector<int>& levels, double step, double limit);

// Ratio of level mismatch (RLM) from four levels in any order
double level_ratio(std::array<double, 4> levels);

// Sorted, thermometer-coded slicer decisions (low, middle, high) to a level, -1 for a bubble
int level_from_thermometer(int low, int middle, int high);

}  // namespace bq
