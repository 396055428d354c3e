// ------------------------------------------------------------------
// spice.cpp : running ngspice decks in a work folder
// ------------------------------------------------------------------
#include "spice.hpp"

#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>
#include <stdexcept>

extern char** environ;

namespace bq {

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

std::string environment_or(const char* name, const std::string& fallback) {
    const char* value = std::getenv(name);
    return (value && *value) ? value : fallback;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

namespace {

// Runs command in /bin/sh and returns its wait status. cpu receives the CPU seconds of the shell
// and of everything it waited for, which wait4 reports for this child only.
int run_shell(const std::string& command, double& cpu) {
    std::string shell = "sh", option = "-c", text = command;
    char* arguments[] = {shell.data(), option.data(), text.data(), nullptr};
    pid_t child = 0;
    int failure = posix_spawn(&child, "/bin/sh", nullptr, nullptr, arguments, environ);
    if (failure != 0) throw std::runtime_error(std::string("cannot start /bin/sh: ") + std::strerror(failure));
    int status = 0;
    rusage usage{};
    while (wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR) throw std::runtime_error(std::string("lost the ngspice shell: ") + std::strerror(errno));
    cpu = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    return status;
}

}  // namespace

double run_ngspice(const std::string& folder, const std::string& name, const std::string& deck) {
    std::string kit = environment("PDK_ROOT") + "/ihp-sg13g2/libs.tech/ngspice/osdi/";

    // Another run in the same folder may be starting ngspice, so the start-up file is written
    // under this run's name and renamed over the shared one, which is never seen half written.
    std::string init_path = folder + "/.spiceinit", staged = folder + "/.spiceinit." + name;
    {
        std::ofstream init(staged);
        init << "set num_threads=1\n"
             << "set ng_nomodcheck\n"
             << "set numdgt=10\n"
             << "osdi " << kit << "psp103.osdi\n"
             << "osdi " << kit << "psp103_nqs.osdi\n"
             << "osdi " << kit << "r3_cmc.osdi\n"
             << "osdi " << kit << "mosvar.osdi\n";
        std::ofstream out(folder + "/" + name + ".sp");
        out << deck;
        if (!init || !out) throw std::runtime_error("cannot write the deck in " + folder);
    }
    if (std::rename(staged.c_str(), init_path.c_str()) != 0)
        throw std::runtime_error("cannot place the .spiceinit in " + folder);

    std::string command = "cd '" + folder + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
    double cpu = 0;
    int status = run_shell(command, cpu);
    std::string log = read_text(folder + "/" + name + ".log");
    if (status != 0) throw std::runtime_error("ngspice failed on " + name + ".sp (see " + name + ".log)");

    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        bool error = line.rfind("Error", 0) == 0 || line.rfind("error", 0) == 0 ||
                     line.find("simulation(s) aborted") != std::string::npos ||
                     line.find("Timestep too small") != std::string::npos;
        if (error) throw std::runtime_error("ngspice reported on " + name + ".sp: " + line);
    }
    return cpu;
}

}  // namespace bq
