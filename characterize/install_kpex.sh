#!/usr/bin/env bash
# Installs klayout-pex into build/kpex-venv (kpex needs Python 3.12; the project venv is 3.11).
# Idempotent: silent when the pinned version is already there.
set -euo pipefail
KPEX_VERSION=0.6.12
ROOT=$(cd "$(dirname "$0")/.." && pwd)
VENV=$ROOT/build/kpex-venv

have() { "$VENV/bin/python" -c "import importlib.metadata as m, sys; sys.exit(m.version('klayout-pex') != '$KPEX_VERSION')" 2>/dev/null; }
if [ -x "$VENV/bin/kpex" ] && have; then exit 0; fi

PY312=
for c in /root/.pyenv/versions/3.12.1/bin/python "$(command -v python3.12 || true)"; do
    if [ -n "$c" ] && [ -x "$c" ] && "$c" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null; then
        PY312=$c; break
    fi
done
if [ -z "$PY312" ]; then
    echo "install_kpex.sh: no Python 3.12 found (tried /root/.pyenv/versions/3.12.1/bin/python and python3.12 on PATH); klayout-pex needs 3.12" >&2
    exit 1
fi

# A half-made venv from an interrupted run would fool the check above: start over.
rm -rf "$VENV"
if ! "$PY312" -m venv "$VENV"; then
    echo "install_kpex.sh: '$PY312 -m venv $VENV' failed" >&2; exit 1
fi
log=$VENV/install.log
if command -v uv >/dev/null; then
    inst=(uv pip install --python "$VENV/bin/python" "klayout-pex==$KPEX_VERSION")
else
    inst=("$VENV/bin/pip" install -q "klayout-pex==$KPEX_VERSION")
fi
if ! "${inst[@]}" >"$log" 2>&1; then
    echo "install_kpex.sh: installing klayout-pex==$KPEX_VERSION failed; see $log" >&2
    tail -5 "$log" >&2; exit 1
fi
if ! "$VENV/bin/kpex" --help >/dev/null 2>&1 || ! have; then
    echo "install_kpex.sh: klayout-pex installed but '$VENV/bin/kpex --help' does not run; see $log" >&2
    exit 1
fi
