#include "drschar/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>

namespace drs {

namespace {

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

}  // namespace

std::string net_node(const std::string& net)
{
    return "xdut." + lower(net);
}

std::string Job::label() const
{
    return cell->name + " pin " + plan.pin + " at " + corner->name;
}

std::size_t simulated_steps(const Job& job, std::size_t load)
{
    return load == 0 ? job.plan.steps.size() : std::max<std::size_t>(1, job.plan.switching_steps);
}

Timing timing(const CharConfig& config, const Job& job, double slew_ns, std::size_t load)
{
    Timing result;
    result.ramp = slew_ns * 1e-9 / 0.6;
    const double setup_ramp = config.setup_slew * 1e-9 / 0.6;
    double at = config.first_edge * 1e-9;
    for (std::size_t step = 0; step < simulated_steps(job, load); ++step) {
        result.starts.push_back(at);
        at += (job.plan.steps[step].event >= 0 ? result.ramp : setup_ramp) + config.settle * 1e-9;
        result.ends.push_back(at);
    }
    result.stop = at;
    return result;
}

std::string data_file(const Job& job, std::size_t slew, std::size_t load)
{
    return job.cell->name + "." + job.plan.pin + "." + job.corner->name + "." + std::to_string(slew) + "." + std::to_string(load) + ".txt";
}

std::vector<std::string> data_columns(const Job& job)
{
    std::vector<std::string> columns;
    for (const auto& pin : job.cell->inputs)
        columns.push_back("v(" + lower(pin) + ")");
    for (const auto& pin : job.cell->outputs)
        columns.push_back("v(" + lower(pin) + ")");
    for (const auto& net : job.cell->nets)
        columns.push_back("v(" + net_node(net.name) + ")");
    columns.push_back("i(v" + lower(job.cell->power) + ")");
    for (const auto& pin : job.cell->inputs)
        columns.push_back("i(v" + lower(pin) + ")");
    return columns;
}

std::string write_deck(const CharConfig& config, const Job& job, const std::string& pdk_root)
{
    const CellSpec& cell = *job.cell;
    const Corner& corner = *job.corner;
    const std::string vdd = number(corner.vdd);
    const std::string models = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/";
    std::ostringstream deck;

    deck << "* drschar: " << cell.name << ", related pin " << job.plan.pin << ", corner " << corner.name << " (" << corner.process
         << ", " << vdd << " V, " << number(corner.temp) << " C)\n";
    deck << ".lib " << models << "cornerMOSlv.lib mos_" << corner.process << "\n";
    deck << ".lib " << models << "cornerMOShv.lib mos_" << corner.process << "\n";
    deck << ".lib " << models << "cornerRES.lib res_" << corner.res << "\n";
    deck << ".lib " << models << "cornerCAP.lib cap_" << corner.cap << "\n";
    deck << ".lib " << models << "cornerHBT.lib hbt_typ\n";
    deck << ".lib " << models << "cornerDIO.lib dio_" << corner.process << "\n";
    deck << ".include " << models << "sg13g2_bondpad.lib\n";
    deck << ".temp " << number(corner.temp) << "\n";

    // levels of the held states for the leakage runs, set to the start state until then
    State start = start_state(cell);
    deck << ".param vdd=" << vdd << " r=" << number(config.slews.front() * 1e-9 / 0.6) << " cl=" << number(config.loads.front() * 1e-12);
    for (std::size_t i = 0; i < cell.inputs.size(); ++i)
        deck << " l_" << lower(cell.inputs[i]) << "=" << (start.inputs[i] ? vdd : "0");
    for (const auto& output : cell.outputs)
        deck << " n_" << lower(output) << "=" << (cell.output(output, start.inputs, start.nodes) ? vdd : "0");
    for (const auto& net : cell.nets)
        deck << " n_" << lower(net.name) << "=" << (cell.level(net.name, start.inputs, start.nodes) ? vdd : "0");
    deck << "\n";
    deck << ".include \"" << job.netlist << "\"\n";

    deck << "xdut";
    for (const auto& port : subckt_ports(job.netlist, cell.name))
        deck << " " << port;
    deck << " " << cell.name << "\n";
    deck << "v" << lower(cell.power) << " " << cell.power << " 0 " << vdd << "\n";
    deck << "v" << lower(cell.ground) << " " << cell.ground << " 0 0\n";

    // each step starts after the slots before it, a measured edge's of r plus the settling time and a set-up edge's
    // of the set-up ramp plus the same
    const double settle = config.settle * 1e-9;
    const double setup_ramp = config.setup_slew * 1e-9 / 0.6;
    std::vector<std::string> starts;
    double fixed = config.first_edge * 1e-9;
    std::size_t measured = 0;
    for (const auto& edge : job.plan.steps) {
        starts.push_back(number(fixed) + "+" + std::to_string(measured) + "*r");
        fixed += settle + (edge.event >= 0 ? 0.0 : setup_ramp);
        measured += edge.event >= 0 ? 1 : 0;
    }
    const std::string setup = number(setup_ramp);
    for (std::size_t pin = 0; pin < cell.inputs.size(); ++pin) {
        bool level = start.inputs[pin];
        deck << "v" << lower(cell.inputs[pin]) << " " << cell.inputs[pin] << " 0 dc {l_" << lower(cell.inputs[pin]) << "} pwl(0 "
             << (level ? vdd : "0");
        for (std::size_t step = 0; step < job.plan.steps.size(); ++step) {
            const Step& edge = job.plan.steps[step];
            if (edge.pin != pin)
                continue;
            std::string ramp = edge.event >= 0 ? "r" : setup;
            deck << "\n+ {" << starts[step] << "} " << (level ? vdd : "0") << " {" << starts[step] << "+" << ramp << "} "
                 << (edge.rising ? vdd : "0");
            level = edge.rising;
        }
        deck << "\n+ 1 " << (level ? vdd : "0") << ")\n";
    }
    for (const auto& output : cell.outputs) {
        deck << "cload_" << lower(output) << " " << output << " 0 {cl}\n";
        deck << ".nodeset v(" << output << ")={n_" << lower(output) << "}\n";
    }
    for (const auto& net : cell.nets)
        deck << ".nodeset v(" << net_node(net.name) << ")={n_" << lower(net.name) << "}\n";
    deck << ".option " << config.options << "\n";

    deck << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n";
    std::string columns;
    for (const auto& column : data_columns(job))
        columns += " " + column;
    for (std::size_t slew = 0; slew < config.slews.size(); ++slew)
        for (std::size_t load = 0; load < config.loads.size(); ++load) {
            Timing times = timing(config, job, config.slews[slew], load);
            deck << "alterparam r=" << number(times.ramp) << "\n";
            deck << "alterparam cl=" << number(config.loads[load] * 1e-12) << "\n";
            deck << "reset\n";
            deck << "tran 1e-12 " << number(times.stop) << " 0 " << number(config.max_step * 1e-9) << "\n";
            deck << "wrdata " << data_file(job, slew, load) << columns << "\n";
            deck << "destroy all\n";
        }

    // leakage of every held state, all sources counted
    for (std::size_t index = 0; index < job.held.size(); ++index) {
        const State& state = job.held[index];
        for (std::size_t i = 0; i < cell.inputs.size(); ++i)
            deck << "alterparam l_" << lower(cell.inputs[i]) << "=" << (state.inputs[i] ? vdd : "0") << "\n";
        for (const auto& output : cell.outputs)
            deck << "alterparam n_" << lower(output) << "=" << (cell.output(output, state.inputs, state.nodes) ? vdd : "0") << "\n";
        for (const auto& net : cell.nets)
            deck << "alterparam n_" << lower(net.name) << "=" << (cell.level(net.name, state.inputs, state.nodes) ? vdd : "0") << "\n";
        deck << "reset\nop\n";
        deck << "let leak = -(" << vdd << ")*i(v" << lower(cell.power) << ")";
        for (const auto& pin : cell.inputs)
            deck << " - v(" << lower(pin) << ")*i(v" << lower(pin) << ")";
        deck << "\necho \"drschar leakage " << index << " $&leak\"\n";
        for (const auto& output : cell.outputs)
            deck << "let level = v(" << lower(output) << ")\necho \"drschar level " << index << " " << output << " $&level\"\n";
        for (const auto& net : cell.nets)
            deck << "let level = v(" << net_node(net.name) << ")\necho \"drschar level " << index << " " << net.name << " $&level\"\n";
        deck << "destroy all\n";
    }
    deck << "echo \"drschar done\"\nquit\n.endc\n.end\n";
    return deck.str();
}

std::string write_spiceinit(const std::string& pdk_root)
{
    std::string osdi = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    return "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi " + osdi + "mosvar.osdi\nosdi " + osdi + "psp103.osdi\nosdi " +
           osdi + "psp103_nqs.osdi\nosdi " + osdi + "r3_cmc.osdi\n";
}

}  // namespace drs
