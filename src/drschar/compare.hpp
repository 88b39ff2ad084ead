#pragma once

#include <string>
#include <vector>

// drs_th22_1 against the kit's smallest C-element, from the Liberty files of both corners
int run_compare(const std::vector<std::string>& args);
