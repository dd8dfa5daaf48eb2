#!/usr/bin/env bash
# ======================================================================================================
# setup.sh    system packages that the build needs
# ======================================================================================================
set -euo pipefail

# Tools that the machine image provides are checked, not installed: ngspice, Yosys, Icarus,
# KLayout, OpenROAD and signoff come with it, the kit lies in $PDK_ROOT and the OpenROAD flow
# scripts in $FLOW_HOME.
missing=()
for tool in ngspice yosys iverilog vvp klayout openroad signoff make; do
    command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: missing tools: ${missing[*]}" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ]; then
    echo "setup: no ihp-sg13g2 kit under PDK_ROOT" >&2
    exit 1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: no OpenROAD flow scripts under FLOW_HOME" >&2
    exit 1
fi

# Python's venv module is a Debian package of its own.
if ! /usr/bin/python3 -c 'import ensurepip' 2>/dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq python3-venv
fi
