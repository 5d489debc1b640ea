#!/usr/bin/env bash
# Each block's shortest bench at the crossings that the supply, temperature and passive ranges allow.
set -eu
folder=build/crossings
mkdir -p "$folder"

# CROSSING CORNERS
# The locked corners are kept through the include, and --corner below runs only these.
cat > "$folder/receiver.toml" <<'TOML'
include = "signoff/receiver.toml"

[[corner]]
name = "ss_cold_high_supply"
process = "ss"
vdd = 1.98
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "tt_hot_low_supply"
process = "tt"
vdd = 1.62
temp = 85

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.98
temp = -20
res = "high"
cap = "high"
TOML

corners=ss_cold_high_supply,ff_hot_low_supply,tt_hot_low_supply,ss_passives_low,ff_passives_high
signoff sim "$folder/receiver.toml" lna ring_cal bias tail_cal det --corner "$corners" --samples 0 -j "${JOBS:-2}" --out "$folder/out"
