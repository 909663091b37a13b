#!/usr/bin/env bash
# ==============================================================================
# setup.sh    Tools and Python packages for the lane runs
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

apt_install() {
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: $* must be installed, and apt-get needs root"
        exit 1
    fi
    export DEBIAN_FRONTEND=noninteractive
    if [ -z "${APT_UPDATED:-}" ]; then
        apt-get update -qq
        APT_UPDATED=1
    fi
    apt-get install -y -qq --no-install-recommends "$@" >/dev/null
}

# ------------------------------------------------------------------------------
# System packages
# ------------------------------------------------------------------------------
echo "== setup: system tools"
if ! command -v iverilog >/dev/null; then
    echo "   installing iverilog with apt-get"
    apt_install iverilog
fi
if ! python3 -m pip --version >/dev/null 2>&1; then
    echo "   installing python3-pip with apt-get"
    apt_install python3-pip
fi

# ngspice, xschem, signoff and the kit come with the machine image
for tool in ngspice xschem signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is missing from this machine"; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/asap7" ]; then
    echo "setup: PDK_ROOT does not name a kit folder with asap7"
    exit 1
fi

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
# pip leaves satisfied requirements alone and needs no network for them. A
# Debian system interpreter refuses pip outside a virtual environment, so on
# such a machine the packages go in beside the system's own.
echo "== setup: Python packages of requirements.txt"
managed=$(python3 - <<'EOF'
import os, sys, sysconfig
inside = sys.prefix != sys.base_prefix
marker = os.path.join(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED")
print(int(not inside and os.path.exists(marker)))
EOF
)
options=(-q --disable-pip-version-check)
[ "$managed" = 1 ] && options+=(--break-system-packages)
python3 -m pip install "${options[@]}" -r requirements.txt
python3 -c "import numpy, matplotlib, pytest, cocotb, cocotb_tools.runner" || {
    echo "setup: the Python packages of requirements.txt do not import"
    exit 1
}
