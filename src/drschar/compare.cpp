#include "drschar/compare.hpp"

#include "drschar/expression.hpp"
#include "liberty/liberty_reader.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <sstream>

namespace {

using drs::Error;

const char* usage = "usage: drschar compare --drs-tt FILE --drs-ss FILE [--kit-tt FILE] [--kit-ss FILE] [--slew NS] [--load PF] [--csv]\n";
const std::string drs_cell = "drs_th22_1";
const std::string nand = "sg13g2_nand2_1";
const std::string oai = "sg13g2_o21ai_1";
const double kit_area = 23.59;

using State = std::map<std::string, bool>;

struct Grid {
    std::vector<double> slews{0.0}, loads{0.0};
    std::vector<std::vector<double>> values;  // [slew][load]

    // outside the grid the end segments are extended, as timing tools do
    double at(double slew, double load) const
    {
        auto segment = [](const std::vector<double>& axis, double x, std::size_t& low, double& share) {
            if (axis.size() == 1) {
                low = 0;
                share = 0;
                return;
            }
            std::size_t upper = static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
            low = std::min(std::max<std::size_t>(upper, 1) - 1, axis.size() - 2);
            share = (x - axis[low]) / (axis[low + 1] - axis[low]);
        };
        std::size_t i = 0, j = 0;
        double u = 0, v = 0;
        segment(slews, slew, i, u);
        segment(loads, load, j, v);
        std::size_t i1 = slews.size() > 1 ? i + 1 : i, j1 = loads.size() > 1 ? j + 1 : j;
        return (1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j1] + u * (1 - v) * values[i1][j] + u * v * values[i1][j1];
    }
};

class Library {
public:
    explicit Library(const std::string& path) : liberty(drs::read_liberty(path))
    {
        const auto& top = liberty.library;
        const drs::LibertyAttribute* load = top.attribute("capacitive_load_unit");
        bool picofarad = load && load->values.size() == 2 && std::atof(load->values[0].c_str()) == 1 &&
                         (load->values[1] == "pf" || load->values[1] == "PF" || load->values[1] == "pF");
        if (top.value("time_unit") != "1ns" || top.value("voltage_unit") != "1V" || !picofarad)
            fail("units are not 1ns, 1V and 1pf");
    }

    [[noreturn]] void fail(const std::string& message) const { throw Error(liberty.path + ": " + message); }

    double number(const drs::LibertyGroup& group, const std::string& name, const std::string& where) const
    {
        std::string text = group.value(name);
        if (text.empty())
            fail(where + " has no " + name);
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (*end != '\0')
            fail(where + ": " + name + " is not a number");
        return value;
    }

    double top(const std::string& name) const { return number(liberty.library, name, "library"); }

    const drs::LibertyGroup& cell(const std::string& name) const
    {
        const drs::LibertyGroup* found = liberty.library.child("cell", name);
        if (!found)
            fail("no cell " + name);
        return *found;
    }

    double area(const std::string& name) const { return number(cell(name), "area", name); }

    const drs::LibertyGroup& pin(const std::string& cell_name, const std::string& pin_name) const
    {
        const drs::LibertyGroup* found = cell(cell_name).child("pin", pin_name);
        if (!found)
            fail("cell " + cell_name + " has no pin " + pin_name);
        return *found;
    }

    double capacitance(const std::string& cell_name, const std::string& pin_name, const std::string& edge) const
    {
        const auto& group = pin(cell_name, pin_name);
        std::string name = group.attribute(edge + "_capacitance") ? edge + "_capacitance" : "capacitance";
        return number(group, name, cell_name + " pin " + pin_name);
    }

    // a conditional arc whose condition holds in the state comes first, then the default one
    Grid table(const std::string& cell_name, const std::string& pin_name, const std::string& kind, const std::string& related,
               const std::string& name, const State& state) const
    {
        std::string where = cell_name + " " + kind + " " + related + "->" + pin_name;
        std::vector<const drs::LibertyGroup*> arcs, chosen;
        for (const auto* group : pin(cell_name, pin_name).children(kind)) {
            std::istringstream pins(group->value("related_pin"));
            for (std::string word; pins >> word;)
                if (word == related)
                    arcs.push_back(group);
        }
        for (const auto* group : arcs) {
            std::string when = group->value("when");
            if (when.empty())
                continue;
            try {
                if (drs::Expression(when).eval(state))
                    chosen.push_back(group);
            } catch (const std::exception& error) {
                fail(where + ": " + error.what());
            }
        }
        if (chosen.empty())
            for (const auto* group : arcs)
                if (group->value("when").empty())
                    chosen.push_back(group);
        if (chosen.size() != 1)
            fail(std::to_string(chosen.size()) + " arcs " + where + " fit the state");
        auto tables = chosen.front()->children(name);
        if (tables.size() != 1)
            fail("no single " + name + " table in " + where);

        drs::LibertyTable read = drs::read_table(liberty, *tables.front());
        Grid grid;
        std::vector<std::string> order;
        for (std::size_t k = 0; k < read.variables.size(); ++k) {
            const std::string& variable = read.variables[k];
            if (variable == "input_net_transition" || variable == "input_transition_time") {
                grid.slews = read.index.at(k);
                order.push_back("slew");
            } else if (variable == "total_output_net_capacitance") {
                grid.loads = read.index.at(k);
                order.push_back("load");
            } else {
                fail(where + " " + name + ": unexpected table variable " + variable);
            }
        }
        grid.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size()));
        bool transposed = order.size() == 2 && order[0] == "load";
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j)
                grid.values[i][j] = transposed ? read.values.at(j).at(i) : read.values.at(i).at(j);
        return grid;
    }

    drs::Liberty liberty;
};

struct Figures {
    double area = 0, rise = 0, fall = 0, energy = 0;
};

Figures drs_figures(const Library& library, double slew, double load)
{
    // A is the later input, so B is 1 when Y rises and 0 when it falls
    State rising{{"B", true}, {"IQ", false}, {"Y", false}};
    State falling{{"B", false}, {"IQ", true}, {"Y", true}};
    auto at = [&](const std::string& kind, const std::string& name, const State& state) {
        return library.table(drs_cell, "Y", kind, "A", name, state).at(slew, load);
    };
    return {library.area(drs_cell), at("timing", "cell_rise", rising), at("timing", "cell_fall", falling),
            at("internal_power", "rise_power", rising) + at("internal_power", "fall_power", falling)};
}

Figures kit_figures(const Library& library, double slew, double load)
{
    // Y = NAND(m, n) with n = NAND(A, B) on its B pin and m = O21AI(A1=A, A2=B, B1=Y) on its A pin, the pin
    // whose NMOS sits next to the output, because m is the late input of every fall of Y
    Figures figures;
    figures.area = 2 * library.area(nand) + library.area(oai);
    if (std::fabs(figures.area - kit_area) > 0.005) {
        std::ostringstream text;
        text << "area of two " << nand << " and one " << oai << " is " << figures.area << " um2, not " << kit_area;
        library.fail(text.str());
    }
    auto at = [&](const std::string& cell, const std::string& kind, const std::string& related, const std::string& name,
                  const State& state, double input_slew, double output_load) {
        return library.table(cell, "Y", kind, related, name, state).at(input_slew, output_load);
    };

    // inner net loads
    double n_fall = library.capacitance(nand, "B", "fall"), n_rise = library.capacitance(nand, "B", "rise");
    double m_fall = library.capacitance(nand, "A", "fall"), m_rise = library.capacitance(nand, "A", "rise");
    double y_fall = load + library.capacitance(oai, "B1", "fall"), y_rise = load + library.capacitance(oai, "B1", "rise");

    // A rises with B at 1: n falls, then Y rises
    double n_slew = at(nand, "timing", "A", "fall_transition", {{"B", true}}, slew, n_fall);
    figures.rise = at(nand, "timing", "A", "cell_fall", {{"B", true}}, slew, n_fall) +
                   at(nand, "timing", "B", "cell_rise", {{"A", true}}, n_slew, y_rise);
    double y_slew = at(nand, "timing", "B", "rise_transition", {{"A", true}}, n_slew, y_rise);

    // A falls with B at 0 and Y at 1: m rises, then Y falls
    State oai_fall{{"A2", false}, {"B1", true}};
    double m_slew = at(oai, "timing", "A1", "rise_transition", oai_fall, slew, m_rise);
    figures.fall = at(oai, "timing", "A1", "cell_rise", oai_fall, slew, m_rise) +
                   at(nand, "timing", "A", "cell_fall", {{"B", true}}, m_slew, y_fall);

    // one cycle of Y switches each of the three outputs up and down once
    figures.energy = at(nand, "internal_power", "A", "fall_power", {{"B", true}}, slew, n_fall) +
                     at(nand, "internal_power", "B", "rise_power", {{"A", true}}, slew, n_rise) +
                     at(nand, "internal_power", "B", "rise_power", {{"A", true}}, n_slew, y_rise) +
                     at(nand, "internal_power", "A", "fall_power", {{"B", true}}, m_slew, y_fall) +
                     at(oai, "internal_power", "B1", "fall_power", {{"A1", true}, {"A2", true}}, y_slew, m_fall) +
                     at(oai, "internal_power", "A1", "rise_power", oai_fall, slew, m_rise);

    // the inner nets and the B1 pin on Y are charged once a cycle inside the C-element, where the drs cell's
    // internal power already holds its own inner nodes
    double vdd = library.top("nom_voltage");
    figures.energy += (0.5 * (n_rise + n_fall) + 0.5 * (m_rise + m_fall) + 0.5 * (y_rise + y_fall) - load) * vdd * vdd;
    return figures;
}

std::string kit_path(const std::string& corner)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw Error("PDK_ROOT is not set, so the kit Liberty files cannot be found");
    std::string folder = std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/";
    return folder + (corner == "tt" ? "sg13g2_stdcell_typ_1p20V_25C.lib" : "sg13g2_stdcell_slow_1p08V_125C.lib");
}

double positive(const std::string& text, const std::string& option)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (*end != '\0' || !(value > 0))
        throw Error(option + " must be a number above zero");
    return value;
}

}  // namespace

int run_compare(const std::vector<std::string>& args)
{
    try {
        std::map<std::string, std::string> files;
        double slew = 0.08, load = 0.005;
        bool csv = false;
        for (std::size_t i = 0; i < args.size(); ++i) {
            if (args[i] == "--csv") {
                csv = true;
                continue;
            }
            if (i + 1 >= args.size())
                throw Error(args[i] + " needs a value\n" + usage);
            const std::string& option = args[i];
            const std::string& value = args[++i];
            if (option == "--slew")
                slew = positive(value, option);
            else if (option == "--load")
                load = positive(value, option);
            else if (option == "--drs-tt" || option == "--drs-ss" || option == "--kit-tt" || option == "--kit-ss")
                files[option.substr(2)] = value;
            else
                throw Error("unknown argument '" + option + "'\n" + usage);
        }
        if (!files.count("drs-tt") || !files.count("drs-ss"))
            throw Error(std::string("missing arguments\n") + usage);

        std::vector<std::pair<std::string, Figures>> drs_rows, kit_rows;
        for (const std::string corner : {"tt", "ss"}) {
            Library drs(files.at("drs-" + corner));
            Library kit(files.count("kit-" + corner) ? files.at("kit-" + corner) : kit_path(corner));
            for (const char* name : {"nom_voltage", "nom_temperature"})
                if (drs.top(name) != kit.top(name))
                    drs.fail(std::string(name) + " differs from the " + corner + " kit Liberty " + kit.liberty.path);
            drs_rows.push_back({corner, drs_figures(drs, slew, load)});
            kit_rows.push_back({corner, kit_figures(kit, slew, load)});
        }

        if (csv) {
            std::printf("circuit,corner,area_um2,rise_ns,fall_ns,energy_pj\n");
            for (const auto* rows : {&drs_rows, &kit_rows})
                for (const auto& [corner, figures] : *rows)
                    std::printf("%s,%s,%.9g,%.9g,%.9g,%.9g\n", rows == &drs_rows ? drs_cell.c_str() : "kit", corner.c_str(),
                                figures.area, figures.rise, figures.fall, figures.energy);
            return 0;
        }
        std::printf("Input slew %g ps (20%% to 80%%), output load %g fF, delays from 50%% to 50%%.\n\n", slew * 1000, load * 1000);
        std::printf("| circuit | corner | area (um2) | rise A→Y (ps) | fall A→Y (ps) | energy per cycle of Y (fJ) |\n");
        std::printf("|---|---|---|---|---|---|\n");
        auto row = [](const std::string& circuit, const std::string& corner, const Figures& figures) {
            std::printf("| %s | %s | %.2f | %.1f | %.1f | %.2f |\n", circuit.c_str(), corner.c_str(), figures.area, figures.rise * 1000,
                        figures.fall * 1000, figures.energy * 1000);
        };
        for (const auto& [corner, figures] : drs_rows)
            row(drs_cell, corner, figures);
        for (const auto& [corner, figures] : kit_rows)
            row("2 " + nand + " + " + oai, corner, figures);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "drschar compare: " << error.what() << "\n";
        return 1;
    }
}
