#!/usr/bin/env bash
# Installs what the project needs on a fresh machine, idempotently: Debian packages that are
# missing, a Python venv (build/venv) with the packages of requirements.txt, and klayout-pex in
# build/kpex-venv. Then checks what it does not install (the kit, OpenSTA, OpenROAD, Yosys,
# OpenROAD-flow-scripts) and stops with one message naming everything missing.
set -euo pipefail
cd "$(dirname "$0")/.."

need_apt=()
have() { command -v "$1" >/dev/null 2>&1; }
have cmake || need_apt+=(cmake)
have g++ || need_apt+=(g++)
have make || need_apt+=(make)
[ -d /usr/include/boost/graph ] || need_apt+=(libboost-graph-dev)
have klayout || need_apt+=(klayout)
{ have iverilog && have vvp; } || need_apt+=(iverilog)
have ngspice || need_apt+=(ngspice)
python3 -c 'import venv, ensurepip' 2>/dev/null || need_apt+=(python3-venv)
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing Debian packages: ${need_apt[*]}"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${need_apt[@]}"
fi

missing=()    # one line each: what is missing, and how to get it
venv=build/venv
stamp=$venv/.requirements
if [ ! -x $venv/bin/python ]; then
    python3 -m venv $venv
fi
if ! cmp -s requirements.txt $stamp; then
    $venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
    cp requirements.txt $stamp
fi

# klayout-pex (parasitic extraction for char/extract.py, the only extractor) needs Python 3.12:
# its own venv. The Python is looked up without $HOME (CI runs with an empty one): $PYENV_ROOT,
# the pyenv install that holds the `pyenv` on PATH, /root/.pyenv, then python3.12 on PATH.
kpex_venv=build/kpex-venv
kpex_pin="klayout-pex==0.6.12"
python312() {
    local roots=() r p
    [ -n "${PYENV_ROOT:-}" ] && roots+=("$PYENV_ROOT")
    have pyenv && roots+=("$(dirname "$(dirname "$(readlink -f "$(command -v pyenv)")")")")
    roots+=(/root/.pyenv)
    for r in "${roots[@]}"; do
        for p in "$r"/versions/3.12.1/bin/python "$r"/versions/3.12*/bin/python; do
            [ -x "$p" ] && "$p" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null \
                && { echo "$p"; return; }
        done
    done
    have python3.12 && python3.12 -c 'import sys' 2>/dev/null && command -v python3.12
}
if [ ! -x $kpex_venv/bin/kpex ] || ! cmp -s <(echo "$kpex_pin") $kpex_venv/.pin 2>/dev/null; then
    py312=$(python312 || true)
    if [ -z "$py312" ]; then
        missing+=("Python 3.12 for klayout-pex ($kpex_venv): install it (\`pyenv install 3.12.1\`, or a python3.12 on PATH), then run \`make setup\` again")
    else
        echo "setup: creating $kpex_venv ($kpex_pin, $py312)"
        if { [ -x $kpex_venv/bin/python ] || "$py312" -m venv $kpex_venv; } &&
            $kpex_venv/bin/pip install -q --disable-pip-version-check "$kpex_pin"; then
            echo "$kpex_pin" > $kpex_venv/.pin
        else
            missing+=("klayout-pex: \`$kpex_venv/bin/pip install $kpex_pin\` failed (output above); fix that, then run \`make setup\` again")
        fi
    fi
fi

# What the tests use that set-up does not install (README, "Set-up commands").
: "${PDK_ROOT:=/opt/pdk}"
[ -d "$PDK_ROOT/ihp-sg13g2" ] ||
    missing+=("the IHP SG13G2 kit at \$PDK_ROOT/ihp-sg13g2 (PDK_ROOT=$PDK_ROOT): install it there or set PDK_ROOT")
have sta || missing+=("OpenSTA \`sta\` (Liberty checks, char/sta.py): build OpenSTA and put \`sta\` on PATH")
have openroad || missing+=("OpenROAD \`openroad\` (pin access and block flow, checks/drt_access.py, flow/): install OpenROAD and put \`openroad\` on PATH")
have yosys || missing+=("Yosys \`yosys\` with read_slang (block synthesis by ORFS): install it and put \`yosys\` on PATH")
: "${FLOW_HOME:=/opt/orfs/flow}"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] ||
    missing+=("OpenROAD-flow-scripts at \$FLOW_HOME=$FLOW_HOME (with platforms/ihp-sg13g2): install ORFS and set FLOW_HOME to its flow/ folder")
if [ ${#missing[@]} -gt 0 ]; then
    {
        echo "setup: error: missing, set-up stops:"
        printf '  - %s\n' "${missing[@]}"
    } >&2
    exit 1
fi
