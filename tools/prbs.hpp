// ------------------------------------------------------------------
// prbs.hpp : PRBS7 generator and PAM4 Gray mapping
// ------------------------------------------------------------------
#pragma once
#include <cstdint>
#include <vector>

namespace bq {

// x^7 + x^6 + 1, Fibonacci form, period 127
class Prbs7 {
public:
    explicit Prbs7(uint8_t seed = 0x7f);
    int next_bit();
private:
    uint8_t state_;
};

// Gray symbol (g1 g0) to level 0..3: 00, 01, 11, 10 from the lowest up
int level_from_gray(int g1, int g0);
void gray_from_level(int level, int& g1, int& g0);

// PRBS7Q: two bits a symbol, first bit as MSB, Gray-mapped; period 127 symbols
std::vector<int> prbs7q_levels(int count, uint8_t seed = 0x7f);

// Binary driver planes from a level: MSB plane b1 = g1, LSB plane b0 = g1 xor g0
inline int msb_plane(int level) { return level >> 1; }
inline int lsb_plane(int level) { return level & 1; }

}  // namespace bq
