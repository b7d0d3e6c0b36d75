#!/usr/bin/env bash
# PERLOG set-up on a fresh machine: the Debian and Python packages the project
# uses, and a check that the tools and the kit that come with the machine are there.
set -euo pipefail

missing=""
for t in make patch; do command -v "$t" >/dev/null 2>&1 || missing="$missing $t"; done
if [ -n "$missing" ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y -q $missing
fi

python3 -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest spicelib==1.6.4

# klayout.db draws the leaves (perlog/layout.py)
python3 -c 'import klayout.db' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check klayout

for t in ngspice signoff; do
  command -v "$t" >/dev/null 2>&1 || { echo "setup: $t is not on this machine" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }
