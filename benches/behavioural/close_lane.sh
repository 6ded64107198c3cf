#!/usr/bin/env bash
# Runs the lane bench on a copy of the tree whose leaf blocks are the behavioural stand-ins.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$root/build/behavioural
rm -rf "$copy"
mkdir -p "$copy"
cp -r "$root/benches" "$root/ikadem" "$root/spice" "$copy/"
mkdir -p "$copy/signoff"
cp "$root/signoff/ikadem.limits.toml" "$copy/signoff/"
cp "$root/benches/behavioural/ring.sp" "$copy/spice/ring.sp"

# SPLIT STAND-INS
python3 - "$root/benches/behavioural/blocks.sp" "$copy/spice" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
models = "\n".join(line for line in text.splitlines() if line.startswith(".model"))
for name, body in re.findall(r"(?ms)^\.subckt (\w+).*?^\.ends \1", text) and [(m.group(1), m.group(0)) for m in re.finditer(r"(?ms)^\.subckt (\w+).*?^\.ends \1", text)]:
    open(f"{sys.argv[2]}/{name}.sp", "w").write(body.replace("\n.ends", "\n" + models + "\n.ends", 1) if " sw" in body else body + "\n")
PY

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
