// ------------------------------------------------------------------
// prbs.cpp : PRBS7 generator and PAM4 Gray mapping
// ------------------------------------------------------------------
#include "prbs.hpp"

#include <stdexcept>

namespace bq {

Prbs7::Prbs7(uint8_t seed) : state_(seed & 0x7f) {
    if (state_ == 0) throw std::invalid_argument("PRBS7 seed must be non-zero");
}

int Prbs7::next_bit() {
    int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
    state_ = static_cast<uint8_t>(((state_ << 1) | bit) & 0x7f);
    return bit;
}

int level_from_gray(int g1, int g0) {
    static const int table[4] = {0, 1, 3, 2};
    return table[((g1 & 1) << 1) | (g0 & 1)];
}

void gray_from_level(int level, int& g1, int& g0) {
    static const int table[4] = {0, 1, 3, 2};
    if (level < 0 || level > 3) throw std::out_of_range("PAM4 level out of range");
    g1 = table[level] >> 1;
    g0 = table[level] & 1;
}

std::vector<int> prbs7q_levels(int count, uint8_t seed) {
    Prbs7 generator(seed);
    std::vector<int> levels;
    levels.reserve(count);
    for (int i = 0; i < count; ++i) {
        int g1 = generator.next_bit();
        int g0 = generator.next_bit();
        levels.push_back(level_from_gray(g1, g0));
    }
    return levels;
}

}  // namespace bq
