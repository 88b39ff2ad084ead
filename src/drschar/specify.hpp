#pragma once

#include <string>
#include <vector>

// args are the words after "drschar specify", and the result is 0 when every model
// was written, 1 when an error left every model unchanged and 2 for a usage error
int run_specify(const std::vector<std::string>& args);
