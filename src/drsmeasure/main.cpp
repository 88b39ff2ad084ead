#include "drsmeasure/hold.hpp"
#include "gds/layout.hpp"

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

namespace {

const char* usage = "usage: drsmeasure hold --raw FILE --holds N [--output NET] [--source NAME]\n";

int hold(int argc, char** argv)
{
    std::string raw, output = "y", source = "vdut";
    long holds = 0;
    for (int i = 2; i < argc; ++i) {
        std::string arg = argv[i];
        if (i + 1 >= argc)
            throw drs::Error(arg + " needs a value\n" + usage);
        std::string value = argv[++i];
        if (arg == "--raw")
            raw = value;
        else if (arg == "--output")
            output = value;
        else if (arg == "--source")
            source = value;
        else if (arg == "--holds") {
            char* end = nullptr;
            holds = std::strtol(value.c_str(), &end, 10);
            if (*end != '\0' || holds < 1)
                throw drs::Error("--holds must be a whole number above zero");
        } else
            throw drs::Error("unknown argument '" + arg + "'\n" + usage);
    }
    if (raw.empty() || holds == 0)
        throw drs::Error(std::string("missing arguments\n") + usage);

    drs::HoldFigures figures = drs::measure_hold(drs::read_raw(raw), static_cast<std::size_t>(holds), output, source);
    for (std::size_t k = 0; k < figures.holds.size(); ++k) {
        const auto& hold = figures.holds[k];
        std::printf("# hold %zu, %.1f ns to %.1f ns: droop %.4g%%, current %.4g nA\n", k + 1, hold.start * 1e9, hold.end * 1e9,
                    100 * hold.droop, 1e9 * hold.current);
    }
    std::printf("droop_pct = %.6g\nhold_current_na = %.6g\n", figures.droop_pct, figures.hold_current_na);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc > 1 && std::string(argv[1]) == "hold")
            return hold(argc, argv);
        std::cerr << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "drsmeasure: " << error.what() << "\n";
        return 1;
    }
}
