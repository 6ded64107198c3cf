#!/usr/bin/env bash
# Runs the lane bench on a copy of the tree whose named leaf blocks (all, when none are named) are the
# behavioural stand-ins; the others are the transistor blocks of spice/.
set -euo pipefail
behavioural=("$@")
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$root/build/behavioural
rm -rf "$copy"
mkdir -p "$copy"
cp -r "$root/benches" "$root/ikadem" "$root/spice" "$copy/"
mkdir -p "$copy/signoff"
cp "$root/signoff/ikadem.limits.toml" "$copy/signoff/"

# SPLIT STAND-INS
python3 - "$root/benches/behavioural/blocks.sp" "$copy/spice" "${behavioural[@]}" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
chosen = set(sys.argv[3:])
models = "\n".join(line for line in text.splitlines() if line.startswith(".model"))
for match in re.finditer(r"(?ms)^\.subckt (\w+).*?^\.ends \1", text):
    name, body = match.group(1), match.group(0)
    if chosen and name not in chosen:
        continue
    if " sw" in body:
        body = body.replace("\n.ends", "\n" + models + "\n.ends", 1)
    open(f"{sys.argv[2]}/{name}.sp", "w").write(body + "\n")
PY
if [ ${#behavioural[@]} -eq 0 ] || [[ " ${behavioural[*]} " == *" ring_stage "* ]]; then
  cp "$root/benches/behavioural/ring.sp" "$copy/spice/ring.sp"
fi

cells='"pad_esd", "term", "sampler_array", "champ", "strongarm", "retimer", "ring_stage", "ring_dac", "gatepulse", "clkbuf", "edpd", "cp", "bias"'
cat > "$copy/signoff/ikadem.toml" <<TOML
include = "signoff/ikadem.limits.toml"
name = "ikadem"
[library]
cells = [$cells]
schematic = "spice/{cell}.sp"
[[bench]]
name = "lane"
command = "python3 benches/lane.py"
cell = [$cells]
TOML
cd "$copy"
git init -q .
signoff sim signoff/ikadem.toml lane --corner typical
