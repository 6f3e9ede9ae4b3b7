#!/usr/bin/env bash
# usage: benches/run_block.sh DECK [CORNER]
set -euo pipefail
deck=$(realpath --relative-to="$(cd "$(dirname "$0")/.." && pwd)" "$1")
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=$root/build/blocks/$name/$corner
rm -rf "$run"
mkdir -p "$run"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
cp "$root/benches/models/$corner.spice" "$run/models.spice"
cat "$root"/build/netlist/*.spice > "$run/cells.spice"
{ cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$run/.spiceinit"

# same deck as under signoff: models and cells go in after the title line
{
  head -n 1 "$root/$deck"
  echo ".include models.spice"
  echo ".include cells.spice"
  tail -n +2 "$root/$deck" | python3 -c '
import re, sys
root = sys.argv[1]
def expand(text):
    out = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if match:
            out.append(expand(open(f"{root}/{match.group(1)}").read()))
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out)
print(expand(sys.stdin.read()))
' "$root"
} > "$run/deck.sp"

cd "$run"
status=0
ngspice -b deck.sp > run.log 2>&1 || status=$?
if [ $status -ne 0 ] || grep -qiE '^error|fatal|simulation interrupted|timestep too small' run.log; then
  grep -iE 'error|fatal|interrupted|too small' run.log | head -20 >&2
  echo "run failed: $run/run.log" >&2
  exit 1
fi
grep -E '^[A-Za-z_0-9]+ *= *[-+0-9.eE]+' run.log || true
