// ------------------------------------------------------------------
// model_bench.cpp : training, wake and error rate on the link model
// ------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "cpu_time.hpp"
#include "link_cases.hpp"
#include "link_eye.hpp"
#include "link_params.hpp"
#include "spice.hpp"

namespace {

void print(const std::string& name, double value) { std::printf("%-34s = %.6g\n", name.c_str(), value); }
void print_count(const std::string& name, int64_t value) {
    std::printf("%-34s = %lld\n", name.c_str(), static_cast<long long>(value));
}

std::string slicer_name(int s) { return std::string(s < 3 ? "qe" : "qo") + std::to_string(s % 3); }

// ==================================================================
// Cases and rows
// ==================================================================

// A nominal case keeps the model's own strobe delay and rx_s2c sign. The rows read only these, and every
// other case is printed with its verdict, a failing one as a listed miss.
bool nominal(const bq::CaseSpec& spec, bq::Scenario scenario, bool half) {
    const bq::ModelCase defaults;
    return spec.scenario == scenario && spec.model.half == half && spec.model.strobe_shift == defaults.strobe_shift &&
           spec.model.s2c_sign == defaults.s2c_sign;
}

int find_nominal(const std::vector<bq::CaseSpec>& specs, bq::Scenario scenario, bool half) {
    int found = -1;
    for (size_t i = 0; i < specs.size(); ++i)
        if (nominal(specs[i], scenario, half)) {
            if (found >= 0) return -2;
            found = static_cast<int>(i);
        }
    return found;
}

// Lane 0's middle-slicer input with the alternating pattern at the strobe code of the middle-trim search
double crossing_input_mv(const bq::LinkParameters& parameters, const bq::CaseSpec& spec,
                         const bq::TrainingOutcome& training) {
    return 1e3 * bq::crossing_input(parameters, training.crossing_coarse, training.crossing_fine,
                                    spec.model.strobe_shift).worst;
}

void print_case(const bq::LinkParameters& parameters, const bq::CaseSpec& spec, const bq::CaseResult& result) {
    const std::string prefix = "case_" + result.name;
    print_count(prefix, result.passed ? 1 : 0);
    if (result.training.failure.empty()) print_count(prefix + "_training_cycles", result.training.cycles);
    if (result.training.trained || result.training.flagged)
        print(prefix + "_crossing_input_mv", crossing_input_mv(parameters, spec, result.training));
    for (size_t i = 0; i < result.wakes.size(); ++i) {
        std::string wake = prefix + "_wake" + (result.wakes.size() > 1 ? std::to_string(i) : "");
        if (result.wakes[i].failure.empty()) print_count(wake + "_cycles", result.wakes[i].cycles);
        print_count(wake + "_balanced_words", result.wakes[i].balanced_clocks);
    }
    print_count(prefix + "_words", result.words_compared);
    print_count(prefix + "_word_errors", result.word_errors);
}

// A row gets its figure only from a nominal case that passed; otherwise it prints none and says why
void print_row(const std::string& row, const std::vector<bq::CaseSpec>& specs,
               const std::vector<bq::CaseResult>& results, bq::Scenario scenario, bool half) {
    int index = find_nominal(specs, scenario, half);
    if (index == -1) {
        std::printf("%s: no figure, the model has no nominal case for it\n", row.c_str());
        return;
    }
    if (index == -2) {
        std::printf("%s: no figure, more than one case is nominal for it\n", row.c_str());
        return;
    }
    const bq::CaseResult& result = results[index];
    if (!result.passed) {
        std::printf("%s: no figure, nominal case %s failed: %s\n", row.c_str(), result.name.c_str(),
                    result.failure.c_str());
        return;
    }
    if (scenario == bq::Scenario::cold) {
        print_count(row + "_cycles", result.training.cycles);
        return;
    }
    if (result.wakes.size() != 1) {
        std::printf("%s: no figure, nominal case %s woke %zu times\n", row.c_str(), result.name.c_str(),
                    result.wakes.size());
        return;
    }
    print_count(row + "_cycles", result.wakes.front().cycles);
}

// The middle trims are searched where the alternating pattern crosses, so lane 0's input there is held
// against the least input found within half a unit interval of that code. A training that flagged
// still set its crossing, so the figure is printed for it too.
void print_crossing(const bq::LinkParameters& parameters, const std::vector<bq::CaseSpec>& specs,
                    const std::vector<bq::CaseResult>& results) {
    const char* mode_name[2] = {"full", "half"};
    for (int mode = 0; mode < 2; ++mode) {
        std::string row = std::string("crossing_input_") + mode_name[mode];
        int index = find_nominal(specs, bq::Scenario::cold, mode == 1);
        if (index < 0) {
            std::printf("%s: no figure, the model has no single nominal cold case\n", row.c_str());
            continue;
        }
        const bq::TrainingOutcome& training = results[index].training;
        if (!training.trained && !training.flagged) {
            std::printf("%s: no figure, nominal case %s set no crossing: %s\n", row.c_str(),
                        results[index].name.c_str(), training.failure.c_str());
            continue;
        }
        const double shift = specs[index].model.strobe_shift;
        print_count(row + "_coarse", training.crossing_coarse);
        print_count(row + "_fine", training.crossing_fine);
        print(row + "_mv", crossing_input_mv(parameters, specs[index], training));
        print(row + "_least_mv",
              1e3 * bq::least_crossing_input(parameters, training.crossing_coarse, training.crossing_fine, shift).worst);
    }
}

void print_phases(const std::string& mode, const bq::TrainingOutcome& training) {
    int64_t total = 0;
    for (int phase = 0; phase < bq::phase_count; ++phase) {
        print_count("phase_" + mode + "_" + bq::phase_names[phase] + "_cycles", training.phase_clocks[phase]);
        total += training.phase_clocks[phase];
    }
    print_count("phase_" + mode + "_total_cycles", total);
    print_count("symbols_per_code_" + mode, training.symbols_per_code);
}

// ==================================================================
// Lane 0 and the error rate
// ==================================================================

void print_lane0(const bq::LinkParameters& parameters, const bq::TrainingOutcome& training) {
    const bq::Codes& codes = training.codes;
    print_count("coarse_step_codes", bq::coarse_step_codes(parameters));
    print_count("lane0_coarse", codes.coarse);
    print_count("lane0_fine", codes.fine);
    print_count("lane0_tap", codes.tap);
    print_count("lane0_impedance", codes.impedance);
    for (int s = 0; s < bq::slicer_count; ++s) print_count("lane0_trim_" + slicer_name(s), codes.trim[s]);
    print("lane0_instant_e_ps", training.instant_e * 1e12);
    print("lane0_instant_o_ps", training.instant_o * 1e12);

    // Noise off, the same 127 PRBS7Q symbols as the transistor lane
    bq::ModelEye eye = bq::lane0_eye(parameters, codes, 127);
    print("model_eye_height_mv", eye.height * 1e3);
    print("model_eye_width_ui", eye.width / parameters.unit_interval);
    for (int bank = 0; bank < 2; ++bank)
        for (int position = 0; position < 3; ++position) {
            std::string name = slicer_name(3 * bank + position);
            print("eye_" + name + "_height_mv", eye.bank[bank].height[position] * 1e3);
            print("eye_" + name + "_centre_mv", eye.bank[bank].centre[position] * 1e3);
            print("eye_" + name + "_threshold_mv", eye.bank[bank].threshold[position] * 1e3);
        }
}

void print_error_rate(const bq::LinkParameters& parameters, const bq::ModelCase& model_case,
                      const bq::TrainingOutcome& training) {
    bq::ErrorRateEstimate estimate = bq::estimate_error_rate(parameters, model_case, training.codes.coarse,
                                                             training.codes.fine, training.lanes);
    std::printf("error-rate estimate from the statistical eye of every lane and slicer at the trained codes,\n"
                "with the noise, jitter, skew and offset below as stated assumptions\n");
    print("ber_log10", estimate.log10_rate);
    print_count("ber_worst_lane", estimate.worst_lane);
    print_count("ber_worst_slicer_lane", estimate.worst_slicer_lane);
    print_count("ber_worst_slicer", estimate.worst_slicer);
    print("assumed_noise_rms_mv", parameters.noise_rms * 1e3);
    print("assumed_jitter_rms_ps", parameters.jitter_rms * 1e12);
    print("assumed_skew_max_ps", parameters.skew_max * 1e12);
    print("assumed_offset_sigma_mv", parameters.offset_sigma * 1e3);
    print("metastable_window_mv", parameters.metastable * 1e3);
}

// Lane 0's codes at every word clock of the nominal full-rate training, for the datasheet's plot
void write_trace(const std::string& folder, const bq::TrainingOutcome& training) {
    std::string path = folder + "/training_trace.dat";
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + path);
    std::fprintf(out, "# clock phase coarse fine tap trim_qe0 trim_qe1 trim_qe2 trim_qo0 trim_qo1 trim_qo2\n");
    for (const auto& row : training.trace) {
        std::fprintf(out, "%lld %d %d %d %d", static_cast<long long>(row.clock), row.phase, row.codes.coarse,
                     row.codes.fine, row.codes.tap);
        for (int trim : row.codes.trim) std::fprintf(out, " %d", trim);
        std::fprintf(out, "\n");
    }
    std::fclose(out);
}

// Error-rate estimate against a shift of every trained strobe, for the datasheet's bathtub
void write_bathtub(const std::string& folder, const bq::LinkParameters& parameters, bq::ModelCase model_case,
                   const bq::TrainingOutcome& training) {
    std::string path = folder + "/bathtub.dat";
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out) throw std::runtime_error("cannot write " + path);
    std::fprintf(out, "# strobe_shift_ps ber_log10 (worst lane)\n");
    double trained = model_case.strobe_shift;
    for (int step = -60; step <= 60; ++step) {
        model_case.strobe_shift = trained + step * 5e-12;
        bq::ErrorRateEstimate estimate = bq::estimate_error_rate(parameters, model_case, training.codes.coarse,
                                                                 training.codes.fine, training.lanes);
        std::fprintf(out, "%.1f %.3f\n", step * 5.0, estimate.log10_rate);
    }
    std::fclose(out);
}

int run_model(const bq::LinkParameters& parameters) {
    bq::check_link_parameters(parameters);

    std::vector<bq::CaseSpec> specs = bq::model_cases();
    std::vector<bq::CaseResult> results;
    results.reserve(specs.size());
    for (const auto& spec : specs) results.push_back(bq::run_case(parameters, spec));

    // Every case and its verdict
    int misses = 0;
    for (size_t i = 0; i < results.size(); ++i) print_case(parameters, specs[i], results[i]);
    for (const auto& result : results)
        if (!result.passed) {
            ++misses;
            std::printf("miss: case %s: %s\n", result.name.c_str(), result.failure.c_str());
        }
    print_count("case_misses", misses);

    // Rows from the nominal cases
    print_row("cold_training_full", specs, results, bq::Scenario::cold, false);
    print_row("cold_training_half", specs, results, bq::Scenario::cold, true);
    print_row("wake_full", specs, results, bq::Scenario::wake_same_mode, false);
    print_row("wake_half", specs, results, bq::Scenario::wake_same_mode, true);
    print_crossing(parameters, specs, results);

    // Phases, lane 0 and the error rate from the nominal trainings
    const char* mode_name[2] = {"full", "half"};
    int trained[2] = {-1, -1};
    for (int mode = 0; mode < 2; ++mode) {
        int index = find_nominal(specs, bq::Scenario::cold, mode == 1);
        if (index >= 0 && results[index].training.failure.empty()) trained[mode] = index;
        if (trained[mode] >= 0) print_phases(mode_name[mode], results[trained[mode]].training);
    }
    if (trained[0] < 0) {
        std::printf("no nominal full-rate training: lane 0's eye and the error-rate estimate are not computed\n");
        return 0;
    }
    const bq::TrainingOutcome& training = results[trained[0]].training;
    const bq::ModelCase& nominal_case = specs[trained[0]].model;
    print_lane0(parameters, training);
    print_error_rate(parameters, nominal_case, training);
    write_trace(bq::environment_or("SIGNOFF_DIR", "."), training);
    write_bathtub(bq::environment_or("SIGNOFF_DIR", "."), parameters, nominal_case, training);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::atexit(bq::print_cpu_seconds);
    std::string write_path, read_path;
    for (int i = 1; i < argc; ++i) {
        if (std::strcmp(argv[i], "--write-params") == 0 && i + 1 < argc) {
            write_path = argv[++i];
        } else if (std::strcmp(argv[i], "--params") == 0 && i + 1 < argc) {
            read_path = argv[++i];
        } else {
            std::fprintf(stderr, "usage: model_bench [--write-params FILE | --params FILE]\n");
            return 2;
        }
    }

    try {
        // A recorded parameter set runs the model alone, for work on the logic outside sign-off
        if (!read_path.empty()) {
            std::printf("model on the recorded parameter set %s, no block runs\n", read_path.c_str());
            return run_model(bq::read_link_parameters(read_path));
        }
        bq::CornerRun corner = bq::corner_from_environment();
        bq::LinkParameters parameters = bq::characterise(corner);
        if (write_path.empty()) write_path = corner.folder + "/link.params";   // a record of the run, read by nothing
        bq::write_link_parameters(parameters, write_path);
        return run_model(parameters);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_bench: %s\n", error.what());
        return 1;
    }
}
