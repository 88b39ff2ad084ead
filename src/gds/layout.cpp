#include "layout.hpp"

#include <filesystem>
#include <fstream>
#include <system_error>

namespace drs {

void Cell::add_box(LayerSpec layer, const Box& box) {
    if (box.empty()) {
        throw Error("cell " + name + ": empty box on layer " + std::to_string(layer.layer) + "/" +
                    std::to_string(layer.datatype));
    }
    boundaries.push_back({layer, {{box.x0, box.y0}, {box.x1, box.y0}, {box.x1, box.y1}, {box.x0, box.y1}}});
}

namespace {

// a directory or device at the path is left alone
void remove_file(const std::string& path) {
    std::error_code code;
    const auto status = std::filesystem::symlink_status(path, code);
    if (code) {
        return;
    }
    if (std::filesystem::is_regular_file(status) || std::filesystem::is_symlink(status)) {
        std::filesystem::remove(path, code);
    }
}

void store(const std::string& path, const std::string& contents) {
    const std::string temporary = path + ".tmp";

    std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
    if (!stream) {
        throw Error("cannot open " + temporary + " for writing");
    }
    stream.write(contents.data(), static_cast<std::streamsize>(contents.size()));
    stream.close();
    if (!stream) {
        throw Error("cannot write " + temporary);
    }

    std::error_code code;
    std::filesystem::rename(temporary, path, code);
    if (code) {
        throw Error("cannot rename " + temporary + " to " + path + ": " + code.message());
    }
}

}  // namespace

void write_output(const std::string& path, const std::function<std::string()>& contents) {
    if (path.empty()) {
        throw Error("empty output path");
    }
    try {
        store(path, contents());
    } catch (...) {
        remove_file(path + ".tmp");
        remove_file(path);
        throw;
    }
}

}  // namespace drs
