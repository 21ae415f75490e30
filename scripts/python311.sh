#!/usr/bin/env bash
# Python 3.11 with venv and ensurepip, from Debian's packages where the machine lacks it
set -uo pipefail

usable() {
    command -v python3.11 >/dev/null && python3.11 -c 'import ensurepip, venv' 2>/dev/null
}

usable && exit 0

echo "installing python3.11 python3.11-venv"
if ! { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends \
        python3.11 python3.11-venv; }; then
    echo "error: python3.11 and python3.11-venv could not be installed with apt-get; Zirc needs Python 3.11" >&2
    exit 1
fi
hash -r
if ! usable; then
    echo "error: python3.11 is still missing or has no venv module after apt-get install" >&2
    exit 1
fi
