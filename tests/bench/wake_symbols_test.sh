#!/usr/bin/env bash
# ------------------------------------------------------------------
# wake_symbols_test.sh : the wake deck carries its generator's sources
# ------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

sources=$(mktemp)
trap 'rm -f "$sources"' EXIT
python3 bench/wake_symbols.py > "$sources"
[ -s "$sources" ] || { echo "wake_symbols: no sources written"; exit 1; }

python3 - "$sources" bench/wake.sp <<'PY'
import sys
sources, deck = (open(path).read() for path in sys.argv[1:3])
if sources.strip() not in deck:
    sys.exit("wake_symbols: bench/wake.sp does not carry the sources that bench/wake_symbols.py writes")
print("wake_symbols: bench/wake.sp carries the generated sources")
PY
