// ------------------------------------------------------------------
// spice.cpp : running ngspice decks in a work folder
// ------------------------------------------------------------------
#include "spice.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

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

void run_ngspice(const std::string& folder, const std::string& name, const std::string& deck) {
    std::string kit = environment("PDK_ROOT") + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    {
        std::ofstream init(folder + "/.spiceinit");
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

    std::string command = "cd '" + folder + "' && ngspice -b " + name + ".sp > " + name + ".log 2>&1";
    int status = std::system(command.c_str());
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
}

}  // namespace bq
