#!/usr/bin/env bash
# Installs what the project needs on a fresh machine, idempotently: Debian packages that are
# missing, and a Python venv (build/venv) with the packages of requirements.txt.
set -euo pipefail
cd "$(dirname "$0")/.."

need_apt=()
have() { command -v "$1" >/dev/null 2>&1; }
have cmake || need_apt+=(cmake)
have g++ || need_apt+=(g++)
have make || need_apt+=(make)
[ -d /usr/include/boost/graph ] || need_apt+=(libboost-graph-dev)
have klayout || need_apt+=(klayout)
have iverilog || need_apt+=(iverilog)
have ngspice || need_apt+=(ngspice)
python3 -c 'import venv, ensurepip' 2>/dev/null || need_apt+=(python3-venv)
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing Debian packages: ${need_apt[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${need_apt[@]}"
fi

: "${PDK_ROOT:=/opt/pdk}"
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "setup: error: the IHP SG13G2 kit is not at \$PDK_ROOT/ihp-sg13g2 (PDK_ROOT=$PDK_ROOT)" >&2
    exit 1
fi

venv=build/venv
stamp=$venv/.requirements
if [ ! -x $venv/bin/python ]; then
    python3 -m venv $venv
fi
if ! cmp -s requirements.txt $stamp; then
    $venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
    cp requirements.txt $stamp
fi
