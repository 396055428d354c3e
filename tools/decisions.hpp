// ------------------------------------------------------------------
// decisions.hpp : slicer bank decisions and symbol alignment
// ------------------------------------------------------------------
#pragma once
#include <string>
#include <vector>

#include "waveform.hpp"

namespace bq {

struct Decision {
    double instant;   // slicer clock edge at vdd / 2
    int level;        // -1 for a bubble
    int bank = 0;     // index into the banks read
};

// A bank is its clock and its low, middle and high SR-latch outputs
struct Bank {
    std::string clock, low, middle, high;
};

// Decisions of every bank after time from, in time order. Each is taken at a rising edge of its
// bank's clock and read from the latches at the next rising edge of the capture clock, as the
// deserialiser captures them: the first bank's clock, so bank E has a whole strobe period to resolve
// and bank O half of one.
std::vector<Decision> read_decisions(const Waveform& wave, const std::vector<Bank>& banks, double vdd,
                                     double from);

// Decision j carries symbol j + lag; the lag with the most matches over symbols [first, last)
int best_lag(const std::vector<Decision>& decisions, const std::vector<int>& levels, int first, int last,
             int& matches);

// Symbols from first on that match before the first error, at most count
int error_free_symbols(const std::vector<Decision>& decisions, const std::vector<int>& levels, int lag,
                       int first, int count, int& errors);

}  // namespace bq
