#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vtha.h"
#include "verilated.h"

static const char *NAMES[] = {"alpha1", "tau1", "alpha3", "alpha5", "alpha7", "tau3", "bandwidth", "droop",
                              "feedthrough", "noise", "gain1", "gain3", "gain5", "kick1", "kick3"};

[[noreturn]] static void fail(const std::string &msg) {
    std::fprintf(stderr, "tha: error: %s\n", msg.c_str());
    std::exit(2);
}

static double number(const std::string &text, const std::string &where) {
    const char *s = text.c_str();
    char *end = nullptr;
    errno = 0;
    double v = std::strtod(s, &end);
    if (end == s || *end != '\0' || errno != 0 || !std::isfinite(v))
        fail(where + ": '" + text + "' is not a number");
    return v;
}

// name = value lines; # starts a comment
static std::map<std::string, double> read_parameters(const std::string &path) {
    std::ifstream f(path);
    if (!f) fail(path + ": cannot read");
    std::map<std::string, double> p;
    std::string line;
    for (int n = 1; std::getline(f, line); ++n) {
        std::string where = path + ":" + std::to_string(n);
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream words(line);
        std::string name, eq, value, extra;
        if (!(words >> name)) continue;
        if (!(words >> eq) || eq != "=" || !(words >> value) || (words >> extra))
            fail(where + ": expected 'name = value'");
        bool known = false;
        for (auto k : NAMES) known = known || name == k;
        if (!known) fail(where + ": unknown parameter '" + name + "'");
        if (p.count(name)) fail(where + ": '" + name + "' given twice");
        p[name] = number(value, where);
    }
    for (auto k : NAMES)
        if (!p.count(k)) fail(path + ": no value for '" + std::string(k) + "'");
    if (p["bandwidth"] <= 0) fail(path + ": bandwidth must be positive");
    if (p["noise"] < 0) fail(path + ": noise must not be negative");
    return p;
}

int main(int argc, char **argv) {
    std::string params, out;
    double amp = 0.4, fin = 61e9 / 128, stop = 140e-9, dt = 1e-12, every = 5e-12;
    unsigned long seed = 1;
    bool noise = true;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        auto next = [&]() -> std::string {
            if (i + 1 >= argc) fail(a + " needs a value");
            return argv[++i];
        };
        if (a == "--params") params = next();
        else if (a == "--out") out = next();
        else if (a == "--amp") amp = number(next(), a);
        else if (a == "--fin") fin = number(next(), a);
        else if (a == "--stop") stop = number(next(), a);
        else if (a == "--every") every = number(next(), a);
        else if (a == "--seed") seed = static_cast<unsigned long>(number(next(), a));
        else if (a == "--no-noise") noise = false;
        else fail("unknown option " + a);
    }
    if (params.empty() || out.empty()) fail("usage: tha --params FILE --out FILE [--amp V] [--fin HZ] [--stop S] [--seed N] [--no-noise]");
    auto p = read_parameters(params);

    Vtha m;
    m.dt = dt;
    m.alpha1 = p["alpha1"];
    m.tau1 = p["tau1"];
    m.alpha3 = p["alpha3"];
    m.alpha5 = p["alpha5"];
    m.alpha7 = p["alpha7"];
    m.tau3 = p["tau3"];
    m.bandwidth = p["bandwidth"];
    m.droop = p["droop"];
    m.feedthrough = p["feedthrough"];
    m.noise = noise ? p["noise"] : 0.0;
    m.gain1 = p["gain1"];
    m.gain3 = p["gain3"];
    m.gain5 = p["gain5"];
    m.kick1 = p["kick1"];
    m.kick3 = p["kick3"];

    std::mt19937_64 random(seed);
    std::normal_distribution<double> gauss(0.0, 1.0);
    FILE *f = std::fopen(out.c_str(), "w");
    if (!f) fail(out + ": cannot write");

    // bench clock: track from 0, hold edges at 0.5 ns, 25 ps edges drawn for the record
    const double period = 1e-9, half = 0.5e-9, edge = 20.8e-12;
    const long steps = std::lround(stop / dt), stride = std::lround(every / dt);
    const long cycle = std::lround(period / dt), split = std::lround(half / dt);
    if (stride < 1 || steps < cycle) fail("--every and --stop must each span at least a model step and a clock period");
    for (long k = 0; k <= steps; ++k) {
        double t = k * dt;
        double phase = (k % cycle) * dt;
        m.vin = amp * std::sin(2.0 * M_PI * fin * t);
        m.track = k % cycle < split;
        if (k % cycle == split) m.draw = gauss(random);
        m.clk = 0;
        m.eval();
        m.clk = 1;
        m.eval();
        if (k % stride == 0) {
            double near = std::min({std::fabs(phase), std::fabs(phase - half), std::fabs(period - phase)});
            double vclk = (m.track ? 0.3 : -0.3) * std::min(1.0, near / edge);
            std::fprintf(f, "%.6e %.9e %.4e\n", t, m.vout, vclk);
        }
    }
    if (std::fclose(f) != 0) fail(out + ": write failed");
    return 0;
}
