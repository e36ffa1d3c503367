#!/usr/bin/env bash
# Packages that the build, tests and benches use, on a fresh machine of this kind
set -euo pipefail
if [ "$(id -u)" = 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make python3-pip > /dev/null
fi
python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
