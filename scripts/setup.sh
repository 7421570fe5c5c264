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

# klayout-pex (parasitic extraction for char/extract.py) needs Python 3.12: its own venv.
# Skipped with a note (char/ then falls back to Magic) when no Python 3.12 is installed.
kpex_venv=build/kpex-venv
kpex_pin="klayout-pex==0.6.12"
if [ ! -x $kpex_venv/bin/kpex ] || ! cmp -s <(echo "$kpex_pin") $kpex_venv/.pin 2>/dev/null; then
    py312=""
    if have pyenv && [ -x "$(pyenv prefix 3.12.1 2>/dev/null)/bin/python" ]; then
        py312="$(pyenv prefix 3.12.1)/bin/python"
    elif [ -x /root/.pyenv/versions/3.12.1/bin/python ]; then
        py312=/root/.pyenv/versions/3.12.1/bin/python
    elif have python3.12; then
        py312=$(command -v python3.12)
    fi
    if [ -n "$py312" ]; then
        echo "setup: creating $kpex_venv ($kpex_pin, $py312)"
        [ -x $kpex_venv/bin/python ] || "$py312" -m venv $kpex_venv
        $kpex_venv/bin/pip install -q --disable-pip-version-check "$kpex_pin"
        echo "$kpex_pin" > $kpex_venv/.pin
    else
        echo "setup: note: no Python 3.12 found, klayout-pex not installed (extraction falls back to Magic)"
    fi
fi
