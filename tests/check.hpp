// ------------------------------------------------------------------
// check.hpp : counters and helpers of the test programs
// ------------------------------------------------------------------
#pragma once
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

namespace test {

inline int passed = 0, failed = 0;

inline void check(bool condition, const std::string& what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

template <typename F>
bool throws(F f) {
    try {
        f();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

}  // namespace test
