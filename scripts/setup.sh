#!/usr/bin/env bash
# packages that the build and the tests use beyond the machine image
set -euo pipefail

if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq --no-install-recommends make >/dev/null
fi
python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# xschem exits without a netlist where HOME has no .xschem
mkdir -p "${HOME:-/tmp}/.xschem"
