#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
venv=$root/build/peers/charlib/venv
requirements=$here/requirements.txt
patchfile=$here/pyspice-ngspice45.patch
python=${PYTHON:-python3}

# pip keeps no cache under HOME, which CI leaves empty
export PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_INPUT=1

wanted() { grep -vE '^[[:space:]]*(#|$)' "$requirements" | LC_ALL=C sort; }
installed() { "$venv/bin/python" -m pip freeze 2>/dev/null | LC_ALL=C sort; }

# the pinned packages, installed afresh when the venv holds anything else
if [ -x "$venv/bin/python" ] && [ "$(installed)" = "$(wanted)" ]; then
    echo "peers/charlib: $venv holds the pinned packages"
else
    rm -rf "$venv"
    mkdir -p "$(dirname "$venv")"
    "$python" -m venv "$venv"
    "$venv/bin/python" -m pip install --quiet --no-deps -r "$requirements"
    "$venv/bin/python" -m pip check
    if [ "$(installed)" != "$(wanted)" ]; then
        echo "peers/charlib: the venv does not hold exactly $requirements:" >&2
        diff <(wanted) <(installed) >&2 || true
        exit 1
    fi
    echo "peers/charlib: installed $(wanted | wc -l) pinned packages in $venv"
fi

# the simulator interface patch, once
site=$("$venv/bin/python" -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')
if patch -d "$site" -p1 -R -f --dry-run --silent < "$patchfile" > /dev/null 2>&1; then
    echo "peers/charlib: PySpice is patched already"
elif patch -d "$site" -p1 -f --dry-run --silent < "$patchfile" > /dev/null 2>&1; then
    patch -d "$site" -p1 -f --silent --no-backup-if-mismatch < "$patchfile"
    echo "peers/charlib: patched PySpice with $(basename "$patchfile")"
else
    echo "peers/charlib: PySpice in $site is neither as shipped nor patched" >&2
    exit 1
fi
