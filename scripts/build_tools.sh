#!/usr/bin/env bash
# configures and builds the C++ tools in the folder given
set -euo pipefail
folder=$1
jobs=${2:-2}

# a build folder copied from another checkout still points at that checkout's sources
if [ -f "$folder/CMakeCache.txt" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$PWD" "$folder/CMakeCache.txt"; then
  rm -rf "$folder"
fi
cmake -S . -B "$folder" -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build "$folder" -j "$jobs"
