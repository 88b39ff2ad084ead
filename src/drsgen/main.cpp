#include "cases.hpp"
#include "cellfile.hpp"
#include "gds/gds_writer.hpp"
#include "generate.hpp"
#include "lef/lef_writer.hpp"
#include "netlist.hpp"
#include "template.hpp"

#include <cstdio>
#include <iostream>
#include <string>

namespace {

int usage()
{
    std::cerr << "usage: drsgen --template FILE --cell FOLDER --gds FILE --lef FILE\n"
                 "       drsgen --template FILE --cell FOLDER --figures\n"
                 "       drsgen --template FILE --cell FOLDER --search SPARE [--entries N] [--placements N]\n"
                 "       drsgen --case FILE\n";
    return 2;
}

// a whole number from the command line, or -1
int count(const std::string& text)
{
    if (text.empty() || text.size() > 6 || text.find_first_not_of("0123456789") != std::string::npos)
        return -1;
    return std::stoi(text);
}

}  // namespace

int main(int argc, char** argv)
{
    std::string template_path, cell_folder, gds_path, lef_path, case_path;
    int search = -1;
    bool figures = false;
    drs::SearchLimits limits;
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--figures" && !figures) {
            figures = true;
            continue;
        }
        if (i + 1 >= argc)
            return usage();
        const std::string value = argv[++i];
        if (option == "--template")
            template_path = value;
        else if (option == "--cell")
            cell_folder = value;
        else if (option == "--gds")
            gds_path = value;
        else if (option == "--lef")
            lef_path = value;
        else if (option == "--case")
            case_path = value;
        else if (option == "--search" && count(value) >= 0)
            search = count(value);
        else if (option == "--entries" && count(value) >= 1)
            limits.entries = count(value);
        else if (option == "--placements" && count(value) >= 1)
            limits.placements = count(value);
        else
            return usage();
    }
    std::cout << std::unitbuf;
    if (!case_path.empty()) {
        if (!template_path.empty() || !cell_folder.empty() || !gds_path.empty() || !lef_path.empty() || search >= 0 ||
            figures)
            return usage();
        try {
            std::cout << drs::solve_case(case_path) << "\n";
        } catch (const drs::Error& error) {
            std::cerr << "drsgen: " << error.what() << "\n";
            return 1;
        }
        return 0;
    }
    while (cell_folder.size() > 1 && cell_folder.back() == '/')
        cell_folder.pop_back();
    const std::string name = cell_folder.substr(cell_folder.find_last_of('/') + 1);
    // the searches outside CI print what they find and write no files
    if (figures || search >= 0) {
        if (template_path.empty() || cell_folder.empty() || !gds_path.empty() || !lef_path.empty() ||
            (figures && search >= 0))
            return usage();
        limits.spare_columns = search;
        try {
            const drs::Template tmpl = drs::load_template(template_path);
            const drs::Netlist netlist = drs::load_netlist(cell_folder + "/" + name + ".spice", name);
            const drs::CellFile file = drs::load_cell_file(cell_folder + "/" + name + ".toml");
            const bool routed = figures ? drs::search_figures(tmpl, netlist, file)
                                        : drs::search_width(tmpl, netlist, file, limits);
            return routed ? 0 : 1;
        } catch (const drs::Error& error) {
            std::cerr << "drsgen: " << error.what() << "\n";
            return 1;
        }
    }
    if (template_path.empty() || cell_folder.empty() || gds_path.empty() || lef_path.empty())
        return usage();

    // a failed run leaves no output, old or partial
    std::remove(gds_path.c_str());
    std::remove(lef_path.c_str());
    try {
        const drs::Template tmpl = drs::load_template(template_path);
        const drs::Netlist netlist = drs::load_netlist(cell_folder + "/" + name + ".spice", name);
        const drs::CellFile file = drs::load_cell_file(cell_folder + "/" + name + ".toml");
        const drs::CellViews views = drs::generate(tmpl, netlist, file);

        drs::Library library;
        library.name = name;
        library.cells.push_back(views.layout);
        drs::write_gds(library, gds_path);
        try {
            drs::write_lef(views.abstract, lef_path);
        } catch (...) {
            std::remove(gds_path.c_str());
            throw;
        }
    } catch (const drs::Error& error) {
        std::cerr << "drsgen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
