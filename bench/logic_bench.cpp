// ------------------------------------------------------------------
// logic_bench.cpp : the logic's loops closed around the link model
// ------------------------------------------------------------------
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vbq_top.h"
#include "cpu_time.hpp"
#include "link_cases.hpp"
#include "link_params.hpp"

namespace {

const char* default_parameters = "tests/cases/link_synthetic.params";

// An offset beyond the trim range of every corner
constexpr int unreachable_lane      = 5;
constexpr int unreachable_slicer    = 5;     // qo2
constexpr double unreachable_volts  = 0.150;

struct Tally {
    int failures = 0;
    void fail(const std::string& name, const std::string& why) {
        ++failures;
        std::printf("case %s failed: %s\n", name.c_str(), why.c_str());
    }
    void pass(const std::string& name) { std::printf("case %s passed\n", name.c_str()); }
};

bq::ModelCase make_case(const std::string& name, bool half, uint64_t seed) {
    bq::ModelCase model_case;
    model_case.name = name;
    model_case.half = half;
    model_case.seed = seed;
    return model_case;
}

// ==================================================================
// Cases
// ==================================================================

// Nominal cold training flags nothing and leaves every trim inside codes 2 to 29
void cold_training(const bq::LinkParameters& p, bool half, Tally& tally) {
    std::string name = half ? "cold_training_half" : "cold_training_full";
    bq::TrainingOutcome outcome = bq::train_cold(p, make_case(name, half, half ? 11 : 10));
    if (!outcome.failure.empty()) return tally.fail(name, outcome.failure);
    std::printf("%s: %lld word clocks, at least %d symbols counted at each code\n", name.c_str(),
                static_cast<long long>(outcome.cycles), outcome.symbols_per_code);
    if (outcome.symbols_per_code < 127)
        return tally.fail(name, "a code counted " + std::to_string(outcome.symbols_per_code) +
                                    " symbols, less than the PRBS7Q period");
    for (int lane = 0; lane < bq::lane_count; ++lane)
        for (int s = 0; s < bq::slicer_count; ++s) {
            int trim = outcome.lanes[lane].trim[s];
            if (trim < 2 || trim > 29)
                return tally.fail(name, "lane " + std::to_string(lane) + " slicer " + std::to_string(s) +
                                            " trimmed to code " + std::to_string(trim));
        }
    tally.pass(name);
}

// The last word accepted before idle, one in the same clock as idle_req too, reaches the DRAM side
void idle_drain(const bq::LinkParameters& p, Tally& tally) {
    const std::string name = "idle_drain";
    bq::LinkHarness harness(p, make_case(name, false, 12));
    harness.reset();
    bq::TrainingOutcome training = bq::run_training(harness);
    if (!training.failure.empty()) return tally.fail(name, training.failure);

    harness.clear_traffic();
    harness.set_source(true);
    harness.clock(40);
    bq::IdleOutcome idle = bq::enter_idle(harness, true);
    if (!idle.idle) return tally.fail(name, idle.failure);
    if (harness.accepted().empty()) return tally.fail(name, "no word accepted");
    if (idle.delivered != idle.accepted)
        return tally.fail(name, std::to_string(idle.accepted - idle.delivered) + " of " +
                                    std::to_string(idle.accepted) + " accepted words not delivered before idle");
    bq::TrafficOutcome traffic = bq::compare_words(harness);
    if (traffic.errors) return tally.fail(name, traffic.failure);
    tally.pass(name);
}

// Half speed at the real clock ratio, every word compared
void half_speed(const bq::LinkParameters& p, Tally& tally) {
    const std::string name = "half_speed_traffic";
    bq::LinkHarness harness(p, make_case(name, false, 13));
    harness.reset();
    bq::TrainingOutcome training = bq::run_training(harness);
    if (!training.failure.empty()) return tally.fail(name, training.failure);

    bq::IdleOutcome idle = bq::enter_idle(harness);
    if (!idle.idle) return tally.fail(name, idle.failure);
    bq::set_mode(harness, true);
    harness.clock(static_cast<int>(bq::idle_hold));
    bq::WakeOutcome woken = bq::wake(harness);
    if (!woken.failure.empty()) return tally.fail(name, woken.failure);
    if (!woken.mode_half) return tally.fail(name, "mode_half low after the switch");

    bq::TrafficOutcome traffic = bq::send_words(harness, 512);
    if (!traffic.failure.empty()) return tally.fail(name, traffic.failure);
    tally.pass(name);
}

// Training asked for from READY in the other mode, then every word compared
void retrain_from_ready(const bq::LinkParameters& p, bool to_half, Tally& tally) {
    const std::string name = to_half ? "retrain_ready_to_half" : "retrain_ready_to_full";
    bq::LinkHarness harness(p, make_case(name, !to_half, to_half ? 17 : 18));
    harness.reset();
    bq::TrainingOutcome first = bq::run_training(harness);
    if (!first.failure.empty()) return tally.fail(name, "first training: " + first.failure);

    harness.set_source(true);
    harness.clock(37);
    harness.set_source(false);
    bq::TrainingOutcome second = bq::run_training(harness, to_half);
    if (!second.failure.empty()) return tally.fail(name, "second training: " + second.failure);

    harness.clear_traffic();
    bq::TrafficOutcome traffic = bq::send_words(harness, 256);
    if (!traffic.failure.empty()) return tally.fail(name, traffic.failure);
    tally.pass(name);
}

// Idle and wake keep the latency from acceptance to delivery in lockstep
void lockstep_wake(const bq::LinkParameters& p, bool half, Tally& tally) {
    bq::CaseSpec spec;
    spec.model = make_case(half ? "lockstep_wake_half" : "lockstep_wake_full", half, half ? 15 : 14);
    spec.scenario = bq::Scenario::wake_same_mode;
    bq::CaseResult result = bq::run_case(p, spec);
    if (!result.passed) return tally.fail(spec.model.name, result.failure);
    tally.pass(spec.model.name);
}

bool unreachable_offset_case(const bq::LinkParameters& p, Tally& tally) {
    const std::string name = "unreachable_offset";
    bq::ModelCase model_case = make_case(name, false, 16);
    model_case.forced = {{unreachable_lane, unreachable_slicer, unreachable_volts}};
    bq::TrainingOutcome outcome = bq::train_cold(p, model_case);
    if (!outcome.flagged) {
        tally.fail(name, outcome.timed_out ? "training timed out without the flag" : "no error flag");
        return false;
    }
    if (outcome.error_lane != unreachable_lane || outcome.error_slicer != unreachable_slicer ||
        outcome.error_phase != 0) {
        tally.fail(name, outcome.failure + ", expected lane 5, slicer qo2, phase offset");
        return false;
    }
    tally.pass(name);
    return true;
}

// ==================================================================
// Reset test in Icarus
// ==================================================================

std::string run_command(const std::string& command, int& status) {
    std::string output;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run " + command);
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe)) output += buffer;
    status = pclose(pipe);
    return output;
}

int unknown_outputs_after_reset(const std::string& folder) {
    namespace fs = std::filesystem;
    if (!fs::exists("tb/bq_reset_tb.sv")) throw std::runtime_error("tb/bq_reset_tb.sv is missing");
    std::vector<std::string> sources;
    for (const auto& entry : fs::directory_iterator("rtl"))
        if (entry.path().extension() == ".sv") sources.push_back(entry.path().string());
    if (sources.empty()) throw std::runtime_error("rtl/ holds no SystemVerilog");

    std::string image = folder + "/bq_reset_tb.vvp";
    std::string command = "iverilog -g2012 -o " + image + " tb/bq_reset_tb.sv";
    for (const auto& source : sources) command += " " + source;
    int status = 0;
    std::string log = run_command(command, status);
    if (status != 0) throw std::runtime_error("iverilog failed:\n" + log);

    log = run_command("vvp -n " + image, status);
    std::ofstream(folder + "/bq_reset_tb.log") << log;

    // The test stops with an error when it counts unknown bits, so only a run that counted none must end cleanly
    std::smatch match;
    static const std::regex count_line(R"(unknown_outputs_after_reset\s*=\s*(\d+))");
    if (!std::regex_search(log, match, count_line))
        throw std::runtime_error("the reset test printed no unknown_outputs_after_reset line:\n" + log);
    int unknown = std::stoi(match[1]);
    if (unknown == 0 && status != 0) throw std::runtime_error("vvp failed on the reset test:\n" + log);
    return unknown;
}

}  // namespace

int main(int argc, char** argv) {
    std::atexit(bq::print_cpu_seconds);
    std::string path = argc > 1 ? argv[1] : default_parameters;
    try {
        bq::LinkParameters parameters = bq::read_link_parameters(path);
        bq::check_link_parameters(parameters);
        if (parameters.corner == "synthetic")
            std::printf("link parameters from %s, a synthetic set, not characterised at any corner\n", path.c_str());
        else
            std::printf("link parameters from %s, characterised at corner %s\n", path.c_str(),
                        parameters.corner.c_str());

        Tally tally;
        cold_training(parameters, false, tally);
        cold_training(parameters, true, tally);
        idle_drain(parameters, tally);
        half_speed(parameters, tally);
        retrain_from_ready(parameters, true, tally);
        retrain_from_ready(parameters, false, tally);
        lockstep_wake(parameters, false, tally);
        lockstep_wake(parameters, true, tally);
        bool flagged = unreachable_offset_case(parameters, tally);

        std::printf("failures = %d\n", tally.failures);
        std::printf("unreachable_offset_flagged = %d\n", flagged ? 1 : 0);

        const char* folder_variable = std::getenv("SIGNOFF_DIR");
        std::string folder = folder_variable ? folder_variable : "build/logic_bench";
        std::filesystem::create_directories(folder);
        int unknown = unknown_outputs_after_reset(folder);
        std::printf("unknown_outputs_after_reset = %d\n", unknown);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
}
