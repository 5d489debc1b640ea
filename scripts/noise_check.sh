#!/usr/bin/env bash
# The noisy bench's own checks at tt: generator spectrum, kT/C of the tank and the front end against .noise.
set -eu
folder=build/noise_check
mkdir -p "$folder"

cat > "$folder/receiver.toml" <<'TOML'
include = "signoff/receiver.toml"

[[bench]]
name = "noise_check"
command = "python3 benches/noise_check.py"
cell = ["lna", "sro", "det"]
minutes = 30

[[spec]]
name = "noise_generator_error"
figure = "noise_check.gen_error_pct"
max = 5
unit = "%"
corners = ["tt"]
reason = "the generator does not depend on the corner"
about = "Seeded noise generator alone, four seeds: band density over 2.2 to 2.7 GHz against the target after its linear joining and the simulator's step phase, absolute error"

[[spec]]
name = "noise_ktc_error"
figure = "noise_check.tank_ktc_error_pct"
max = 10
unit = "%"
corners = ["tt"]
reason = "a check of the injected coil noise, whose sizing follows the corner's temperature by formula"
about = "Tank with the tail off and only its coil resistances noisy: transient variance of the differential voltage against kT/C, absolute error"

[[spec]]
name = "noise_front_error"
figure = "noise_check.front_error_pct"
max = 10
unit = "%"
corners = ["tt"]
reason = "a check of the injected sources against .noise, which the rx_noise bench sizes afresh at every corner"
about = "Front end with the tail below start-up: injected noise at the tank over 2.2 to 2.7 GHz in a transient against the integrated .noise of the same sources, absolute error"
TOML

signoff sim "$folder/receiver.toml" noise_check --corner tt --samples 0 --out "$folder/out"
