# noise_check

Written by scripts/record.sh, one entry a run, newest last.

## 2026-12-21T02:39Z, commit 5931033 with local changes (those of commit c77b2b9, which do not touch the noise check)

Command: `scripts/noise_check.sh`, exit status 0.

```
noise_check tt: lna_input_gamma=1.7032, pair_gamma_1ma=1.7866, gen_band_ratio=0.96992, gen_band_ratio_spread=0.0047773, gen_step_phase=0.28, gen_expected_ratio=0.9807, gen_error_pct=1.0994, gen_seed_correlation=0.0025552, gen_kurtosis=2.9965, tank_c_ff=910.73, ktc_uv=67.455, tank_dotnoise_uv=67.416, tank_transient_uv=66.489, tank_ktc_error_pct=2.8447, tank_dotnoise_error_pct=2.7332, front_dotnoise_uv=404.02, front_injected_dotnoise_uv=401.95, front_transient_uv=394.63, front_injected_share=0.98979, front_error_pct=3.6068, cpu_s=450.1
row noise_generator_error, met on the schematic: 1.09937 % (at most 5) at tt
row noise_ktc_error, met on the schematic: 2.84466 % (at most 10) at tt
row noise_front_error, met on the schematic: 3.60681 % (at most 10) at tt
```
