#include "drschar/specify.hpp"
#include "liberty/liberty_reader.hpp"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

int failures = 0;

void fail(const std::string& name, const std::string& message) {
    std::cout << "FAIL " << name << ": " << message << "\n";
    ++failures;
}

void pass(const std::string& name) { std::cout << "ok   " << name << "\n"; }

// index_1 is the slew in ns and index_2 the load in pF
const std::string template_text = R"(
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.6");
    index_2 ("0.001, 0.005, 0.02");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.6");
    index_2 ("0.001, 0.02");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.6");
    index_2 ("0.001, 0.02");
  }
)";

const std::string arc_a = R"(
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.30, 0.50, 1.10", \
                  "0.40, 0.62, 1.30", \
                  "0.70, 0.95, 1.80");
        }
        rise_transition (delay_3x3) { values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3"); }
        cell_fall (delay_3x3) {
          values ("0.20, 0.40, 0.90", \
                  "0.28, 0.50, 1.06", \
                  "0.50, 0.74, 1.40");
        }
        fall_transition (delay_3x3) { values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3"); }
      }
)";

// the first group is slower on the rising edge and the second on the falling edge
const std::string arc_b_when_a = R"(
      timing () {
        related_pin : "B";
        when : "A";
        cell_rise (delay_2x2) { values ("0.4, 0.4", "0.4, 0.4"); }
        cell_fall (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
      }
)";

const std::string arc_b_when_not_a = R"(
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (delay_2x2) { values ("0.35, 0.35", "0.35, 0.35"); }
        cell_fall (delay_2x2) { values ("0.45, 0.45", "0.45, 0.45"); }
      }
)";

std::string cell_text(const std::string& name, const std::string& arcs) {
    return "  cell (" + name + R"() {
    area : 16.3296;
    leakage_power () { when : "!A & !B"; value : 10; }
    pin (A) { direction : input; capacitance : 0.001; }
    pin (B) { direction : input; capacitance : 0.001; }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
               L L : - : L";
    }
    pin (IQ) { direction : internal; internal_node : "IQ"; }
    pin (Y) {
      direction : output;
      state_function : "IQ";)" +
           arcs + R"(
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) { values ("1, 2", "3, 4"); }
        fall_power (power_2x2) { values ("1, 2", "3, 4"); }
      }
    }
  }
)";
}

std::string good_lib() {
    return "library (probe_tt) {\n"
           "  /* drschar writes comments\n     over several lines */\n"
           "  delay_model : table_lookup;\n"
           "  capacitive_load_unit (1,pf);\n"
           "  time_unit : \"1ns\";\n" +
           template_text + cell_text("drs_probe_1", arc_a + arc_b_when_a + arc_b_when_not_a) +
           cell_text("drs_probe_2", arc_a + arc_b_when_not_a + arc_b_when_a) + "}\n";
}

std::string model(const std::string& cell, const std::string& ports) {
    return "`timescale 1ns/1ps\n\n"
           "module " +
           cell + " (" + ports +
           ");\n"
           "  input A, B;\n"
           "  output reg Y;\n\n"
           "  // the scan must not take this specify or endmodule for code\n"
           "  always @(A or B)\n"
           "    if (A == B)\n"
           "      Y = A;\n"
           "endmodule\n";
}

std::string read(const fs::path& path) {
    std::ifstream stream(path, std::ios::binary);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream(path, std::ios::binary) << text;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("the sample lib has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t found = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

struct Run {
    int status = -1;
    std::string message;
};

Run run(const std::vector<std::string>& args) {
    std::ostringstream errors, output;
    std::streambuf* const old_errors = std::cerr.rdbuf(errors.rdbuf());
    std::streambuf* const old_output = std::cout.rdbuf(output.rdbuf());
    Run result;
    try {
        result.status = run_specify(args);
    } catch (const std::exception& error) {
        result.message = std::string("escaped: ") + error.what();
    }
    std::cerr.rdbuf(old_errors);
    std::cout.rdbuf(old_output);
    result.message += errors.str();
    return result;
}

struct Sample {
    fs::path folder;
    std::string lib;
    fs::path probe_1, probe_2;

    std::string cell(const std::string& name) const { return (folder / "cells" / name).string(); }
};

std::string block(const std::string& lib, const std::string& slew, const std::string& load,
                  const std::vector<std::string>& arcs) {
    std::string text = "  // specify: generated by drschar specify from " + lib + " at slew " + slew +
                       " ns and load " + load + " pF; do not edit\n  specify\n";
    for (const std::string& arc : arcs)
        text += "    " + arc + "\n";
    return text + "  endspecify\n  // end of generated specify\n";
}

std::string with_block(const std::string& cell, const std::string& text) {
    return replaced(model(cell, "A, B, Y"), "      Y = A;\nendmodule", "      Y = A;\n\n" + text + "endmodule");
}

// Hand calculation at slew 0.3 ns and load 0.008 pF, between the second and third
// points of both indexes: t = (0.3 - 0.2) / (0.6 - 0.2) = 0.25, u = (0.008 - 0.005) / (0.02 - 0.005) = 0.2.
// cell_rise: 0.62 + 0.2 * (1.30 - 0.62) = 0.756 and 0.95 + 0.2 * (1.80 - 0.95) = 1.12,
// so 0.756 + 0.25 * (1.12 - 0.756) = 0.847.
// cell_fall: 0.50 + 0.2 * (1.06 - 0.50) = 0.612 and 0.74 + 0.2 * (1.40 - 0.74) = 0.872,
// so 0.612 + 0.25 * (0.872 - 0.612) = 0.677.
// B => Y takes 0.4 rising from the "A" group and 0.45 falling from the "!A" group.
std::string expected(const Sample& sample, const std::string& cell) {
    return with_block(cell, block(sample.lib, "0.3", "0.008",
                                  {"(A => Y) = (0.847, 0.677);", "(B => Y) = (0.400, 0.450);"}));
}

std::vector<std::string> arguments(const Sample& sample, const std::string& slew, const std::string& load,
                                   const std::vector<std::string>& cells) {
    std::vector<std::string> args = {"--lib", sample.lib, "--slew", slew, "--load", load};
    args.insert(args.end(), cells.begin(), cells.end());
    return args;
}

void good_runs(const Sample& sample) {
    const std::vector<std::string> both = {sample.cell("drs_probe_1"), sample.cell("drs_probe_2") + "/"};

    Run result = run(arguments(sample, "0.3", "0.008", both));
    if (result.status != 0) {
        fail("first run", "status " + std::to_string(result.status) + ": " + result.message);
        return;
    }
    const std::pair<std::string, fs::path> models[] = {{"drs_probe_1", sample.probe_1},
                                                        {"drs_probe_2", sample.probe_2}};
    for (const auto& [cell, path] : models) {
        const std::string text = read(path);
        if (text == expected(sample, cell))
            pass("block and hand interpolation, " + cell);
        else
            fail("block and hand interpolation, " + cell, "wrote\n" + text + "expected\n" + expected(sample, cell));
    }

    // on grid points the table values come through unchanged, and the earlier block goes
    result = run(arguments(sample, "0.2", "0.005", both));
    const std::string moved = read(sample.probe_1);
    const std::string at_grid = with_block(
        "drs_probe_1", block(sample.lib, "0.2", "0.005", {"(A => Y) = (0.620, 0.500);", "(B => Y) = (0.400, 0.450);"}));
    if (result.status == 0 && moved == at_grid)
        pass("block replaced at a grid point");
    else
        fail("block replaced at a grid point", "status " + std::to_string(result.status) + ": " + result.message +
                                                  "wrote\n" + moved);

    for (int round = 1; round <= 2; ++round) {
        result = run(arguments(sample, "0.3", "0.008", both));
        const std::string text = read(sample.probe_1);
        const std::string name = "rerun " + std::to_string(round) + " gives the same file";
        if (result.status == 0 && text == expected(sample, "drs_probe_1") && count(text, "endspecify") == 1)
            pass(name);
        else
            fail(name, "status " + std::to_string(result.status) + ": " + result.message + "wrote\n" + text);
    }

    if (fs::exists(sample.probe_1.string() + ".tmp") || fs::exists(sample.probe_2.string() + ".tmp"))
        fail("temporary files", "a .tmp file was left beside a model");
    else
        pass("temporary files");
}

void expect_failure(const Sample& sample, const std::string& name, const std::vector<std::string>& args,
                    const std::vector<std::string>& reasons, int status = 1) {
    const std::string before_1 = read(sample.probe_1);
    const std::string before_2 = read(sample.probe_2);
    const Run result = run(args);
    if (result.status != status) {
        fail(name, "status " + std::to_string(result.status) + ", expected " + std::to_string(status) + ": " +
                       result.message);
        return;
    }
    for (const std::string& reason : reasons)
        if (result.message.find(reason) == std::string::npos) {
            fail(name, "message lacks '" + reason + "': " + result.message);
            return;
        }
    if (read(sample.probe_1) != before_1 || read(sample.probe_2) != before_2)
        fail(name, "a model was changed");
    else if (fs::exists(sample.probe_1.string() + ".tmp") || fs::exists(sample.probe_2.string() + ".tmp"))
        fail(name, "a .tmp file was left beside a model");
    else
        std::cout << "ok   " << name << ": " << result.message;
}

void bad_libs(const Sample& sample) {
    const std::string good = good_lib();
    const std::string at = (sample.folder / "bad.lib").string();
    const std::vector<std::string> both = {sample.cell("drs_probe_1"), sample.cell("drs_probe_2")};

    struct Case {
        std::string name;
        std::string text;
        std::string reason;
    };
    const std::vector<Case> cases = {
        {"unclosed group", good.substr(0, good.rfind('}')), "group library (probe_tt) is not closed"},
        {"unterminated string", replaced(good, "time_unit : \"1ns\";", "time_unit : \"1ns;"),
         ":6: string is not closed"},
        // the continuation carries the string on to the next quote, so the error shows one line down
        {"quote dropped before a continuation", replaced(good, "\"0.30, 0.50, 1.10\"", "\"0.30, 0.50, 1.10"),
         ":44: expected ',' or ')' in values (...), found '0.40'"},
        {"row count", replaced(good, "\"0.40, 0.62, 1.30\", \\", ""), "has 2 rows, where its index gives 3 rows"},
        {"column count", replaced(good, "\"0.40, 0.62, 1.30\"", "\"0.40, 0.62\""), "row 2 has 2 values"},
        {"non-number in a table", replaced(good, "\"0.40, 0.62, 1.30\"", "\"0.40, 0.6x2, 1.30\""),
         "'0.6x2' in cell_rise (delay_3x3) is not a number"},
        {"power table shape", replaced(good, "values (\"1, 2\", \"3, 4\")", "values (\"1, 2\")"),
         "rise_power (power_2x2) has 1 rows"},
        {"missing semicolon", replaced(good, "area : 16.3296;", "area : 16.3296"), "area is not ended by ';'"},
        {"unclosed comment", replaced(good, "over several lines */", "over several lines"), "comment is not closed"},
    };
    for (const Case& entry : cases) {
        write(at, entry.text);
        expect_failure(sample, "garbled lib, " + entry.name,
                       {"--lib", at, "--slew", "0.3", "--load", "0.008", both[0], both[1]}, {at + ":", entry.reason});
    }

    const std::string cell_fall = "        cell_fall (delay_3x3) {\n"
                                  "          values (\"0.20, 0.40, 0.90\", \\\n"
                                  "                  \"0.28, 0.50, 1.06\", \\\n"
                                  "                  \"0.50, 0.74, 1.40\");\n"
                                  "        }\n";
    write(at, replaced(good, cell_fall, ""));
    expect_failure(sample, "arc without cell_fall", {"--lib", at, "--slew", "0.3", "--load", "0.008", both[0]},
                   {at + ":", "cell drs_probe_1, arc A => Y", "no cell_fall"});

    expect_failure(sample, "missing lib", {"--lib", (sample.folder / "none.lib").string(), "--slew", "0.3", "--load",
                                           "0.008", both[0]},
                   {"none.lib: cannot read"});
}

void bad_cells(const Sample& sample) {
    const std::vector<std::string> both = {sample.cell("drs_probe_1"), sample.cell("drs_probe_2")};

    write(sample.folder / "cells/drs_probe_3/drs_probe_3.v", model("drs_probe_3", "A, B, Y"));
    expect_failure(sample, "cell not in the lib",
                   arguments(sample, "0.3", "0.008", {both[0], sample.cell("drs_probe_3")}),
                   {sample.lib, "no cell drs_probe_3"});

    fs::create_directories(sample.folder / "cells/drs_probe_4");
    expect_failure(sample, "folder without a model",
                   arguments(sample, "0.3", "0.008", {both[0], sample.cell("drs_probe_4")}),
                   {"drs_probe_4.v: cannot read"});

    expect_failure(sample, "slew above the index", arguments(sample, "0.7", "0.008", both),
                   {sample.lib + ":", "cell drs_probe_1, arc A => Y",
                    "slew 0.7 ns lies outside cell_rise index_1, 0.05 to 0.6 ns"});
    expect_failure(sample, "slew below the index", arguments(sample, "0.01", "0.008", both),
                   {"cell drs_probe_1, arc A => Y", "slew 0.01 ns lies outside"});
    expect_failure(sample, "load above the index", arguments(sample, "0.3", "0.03", both),
                   {"cell drs_probe_1, arc A => Y", "load 0.03 pF lies outside cell_rise index_2"});

    const fs::path narrow = sample.folder / "narrow/drs_probe_2/drs_probe_2.v";
    write(narrow, replaced(model("drs_probe_2", "A, Y"), "  input A, B;", "  input A;"));
    const std::string before = read(narrow);
    expect_failure(sample, "port missing from the module",
                   arguments(sample, "0.3", "0.008", {both[0], (sample.folder / "narrow/drs_probe_2").string()}),
                   {"drs_probe_2.v:3: module drs_probe_2 has no port B for arc B => Y"});
    if (read(narrow) != before)
        fail("port missing from the module", "its own model was changed");

    expect_failure(sample, "slew not a number", arguments(sample, "fast", "0.008", both), {"--slew 'fast'"}, 2);
}

void reader_details(const Sample& sample) {
    try {
        const drs::Liberty liberty = drs::read_liberty(sample.lib);
        const drs::LibertyGroup* cell = liberty.library.child("cell", "drs_probe_1");
        const drs::LibertyGroup* state = cell ? cell->child("statetable", "A B") : nullptr;
        const std::string table = state ? state->value("table") : "";
        if (table == "H H : - : H, " + std::string(15, ' ') + "L L : - : L")
            pass("string continued over two lines");
        else
            fail("string continued over two lines", "read '" + table + "'");

        const std::vector<drs::LibertyTable> tables = drs::timing_tables(liberty, "drs_probe_2", "Y", "B", "cell_fall");
        if (tables.size() == 2 && tables[0].when == "!A" && tables[1].when == "A" && tables[0].index.size() == 2 &&
            tables[0].index[0] == std::vector<double>{0.05, 0.6} && tables[0].values[1][1] == 0.45)
            pass("timing tables with their template index");
        else
            fail("timing tables with their template index", "unexpected tables");
    } catch (const std::exception& error) {
        fail("reader details", error.what());
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: specify_sample WORK_FOLDER\n";
        return 2;
    }
    Sample sample;
    sample.folder = fs::absolute(argv[1]);
    sample.lib = (sample.folder / "probe_tt.lib").string();
    sample.probe_1 = sample.folder / "cells/drs_probe_1/drs_probe_1.v";
    sample.probe_2 = sample.folder / "cells/drs_probe_2/drs_probe_2.v";

    try {
        write(sample.lib, good_lib());
        write(sample.probe_1, model("drs_probe_1", "A, B, Y"));
        write(sample.probe_2, model("drs_probe_2", "A, B, Y"));

        good_runs(sample);
        bad_libs(sample);
        bad_cells(sample);
        reader_details(sample);
    } catch (const std::exception& error) {
        fail("sample", error.what());
    }

    std::cout << (failures == 0 ? "all cases passed" : std::to_string(failures) + " cases failed") << "\n";
    return failures == 0 ? 0 : 1;
}
