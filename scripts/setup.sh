#!/usr/bin/env bash
# installs what the build and tests need where it is missing
set -euo pipefail

apt_packages=(cmake g++ make libtomlplusplus-dev)
missing=()
for package in "${apt_packages[@]}"; do
  dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

python=${PYTHON:-python3}
"$python" -m pip install -q --disable-pip-version-check --root-user-action=ignore -r scripts/requirements.txt

for tool in klayout magic netgen ngspice signoff; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH; the sign-off needs it" >&2
    exit 1
  fi
done
"$python" -c "import klayout.db" || { echo "setup: $python has no klayout module" >&2; exit 1; }
