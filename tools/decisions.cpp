// ------------------------------------------------------------------
// decisions.cpp : slicer bank decisions and symbol alignment
// ------------------------------------------------------------------
#include "decisions.hpp"

#include <algorithm>

#include "eye.hpp"

namespace bq {

std::vector<Decision> read_decisions(const Waveform& wave, const std::vector<Bank>& banks, double vdd,
                                     double from) {
    std::vector<Decision> decisions;
    if (banks.empty()) return decisions;
    auto capture = wave.crossings(wave.column(banks.front().clock), vdd / 2, +1);
    for (size_t index = 0; index < banks.size(); ++index) {
        const auto& bank = banks[index];
        int clock = wave.column(bank.clock);
        int q[3] = {wave.column(bank.low), wave.column(bank.middle), wave.column(bank.high)};
        auto rising = wave.crossings(clock, vdd / 2, +1);
        for (double edge : rising) {
            if (edge < from) continue;
            auto next = std::upper_bound(capture.begin(), capture.end(), edge);
            if (next == capture.end()) break;
            int bits[3];
            for (int s = 0; s < 3; ++s) bits[s] = wave.at(q[s], *next) > vdd / 2;
            decisions.push_back({edge, level_from_thermometer(bits[0], bits[1], bits[2]), static_cast<int>(index)});
        }
    }
    std::sort(decisions.begin(), decisions.end(),
              [](const Decision& a, const Decision& b) { return a.instant < b.instant; });
    return decisions;
}

int best_lag(const std::vector<Decision>& decisions, const std::vector<int>& levels, int first, int last,
             int& matches) {
    int best = 0;
    matches = -1;
    int count = static_cast<int>(decisions.size());
    for (int lag = -count; lag < static_cast<int>(levels.size()); ++lag) {
        int hits = 0;
        for (int n = first; n < last; ++n) {
            int j = n - lag;
            if (j >= 0 && j < count && decisions[j].level == levels[n]) ++hits;
        }
        if (hits > matches) {
            matches = hits;
            best = lag;
        }
    }
    return best;
}

int error_free_symbols(const std::vector<Decision>& decisions, const std::vector<int>& levels, int lag,
                       int first, int count, int& errors) {
    int good_run = 0;
    errors = 0;
    for (int n = first; n < first + count; ++n) {
        int j = n - lag;
        bool good = n < static_cast<int>(levels.size()) && j >= 0 &&
                    j < static_cast<int>(decisions.size()) && decisions[j].level == levels[n];
        if (!good) ++errors;
        if (good && errors == 0) ++good_run;
    }
    return good_run;
}

}  // namespace bq
