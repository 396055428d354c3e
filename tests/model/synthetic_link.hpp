// ------------------------------------------------------------------
// synthetic_link.hpp : link parameters from simple equations
// ------------------------------------------------------------------
#pragma once
#include <cmath>

#include "link_params.hpp"

namespace bq {

// First-order channel whose main cursor is 0.85, a linear ladder, 6 ps fine steps, a coarse step of
// 30 fine codes and 20 ps of slicer aperture
inline LinkParameters synthetic_link_parameters() {
    LinkParameters p;
    p.corner = "synthetic";
    p.vdd = 1.2;
    const double T = 625e-12;
    p.unit_interval = T;

    // ==============================================================
    // Data path
    // ==============================================================
    p.drive = {-0.48, -0.16, 0.16, 0.48};
    p.level = p.drive;
    p.compression = {{-1.0, -1.0}, {1.0, 1.0}};
    p.balanced_offset = 12.5e-3;

    const double tau = T / std::log(1 / 0.15);
    p.pulse_start = 200e-12;
    p.pulse_step = 5e-12;
    for (int i = 0; i < 2000; ++i) {
        double t = i * p.pulse_step;
        p.pulse.push_back(t < T ? 1 - std::exp(-t / tau) : (1 - std::exp(-T / tau)) * std::exp(-(t - T) / tau));
    }

    // ==============================================================
    // Slicers
    // ==============================================================
    for (int tap = 0; tap < 8; ++tap) {
        double outer = 0.32 * (0.65 + 0.05 * tap);
        p.threshold_at_tap[0][tap] = -outer;
        p.threshold_at_tap[1][tap] = 0;
        p.threshold_at_tap[2][tap] = outer;
    }
    for (int position = 0; position < 3; ++position)
        for (int code = 0; code < 32; ++code) p.trim_shift[position][code] = (code - 16) * 5e-3;
    p.aperture = {20e-12, 20e-12};
    p.metastable = 1e-3;

    // ==============================================================
    // Strobe
    // ==============================================================
    const double fine_step = 6e-12;
    for (int coarse = 0; coarse < 4; ++coarse)
        for (int fine = 0; fine < 64; ++fine) {
            p.strobe_e[coarse][fine] = T + (30 * coarse + fine - 32) * fine_step;
            p.strobe_o[coarse][fine] = p.strobe_e[coarse][fine] + T + 8e-12;
        }
    return p;
}

}  // namespace bq
