# Crossing corners

`make crossings` (santrip/crossings.py) runs the shortest bench of each block once at the crossings of the ranges that no CI corner covers, with the rows of those benches and without mismatch samples. It writes its own configuration to build/crossings/crossings.toml and runs `signoff run` on it; it is not part of CI.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_1v0_hot | ff | 1.0 V | 125 C | typical |
| ss_1v32_hot | ss | 1.32 V | 125 C | typical |
| fs_1v32_cold | fs | 1.32 V | -40 C | typical |
| ff_wcs | ff | 1.32 V | 125 C | wcs |
| ss_bcs | ss | 1.0 V | -40 C | bcs |

Results from the run of 2026-12-22 on the schematic (21 CPU minutes, 2 jobs), as `make crossings` printed them. That run used the sense-amplifier tails of 0.33/0.2 um and 0.66/0.2 um, before they grew to four times the area (doc/failures.md); it has not been repeated since.

| Bench | Row | Limit | ff_1v0_hot | ss_1v32_hot | fs_1v32_cold | ff_wcs | ss_bcs | Status |
|---|---|---|---|---|---|---|---|---|
| access | access_fast | at most 6 ns | 2.6826 | 2.5674 | 2.3686 | 2.2235 | 4.244 | met on the schematic |
| access | access_robust | at most 9 ns | 2.7265 | 2.6892 | 2.8008 | 2.4394 | 4.384 | met on the schematic (stretch) |
| stability | autozero_phase_margin | at least 45 deg | 94.922 | 94.791 | 93.565 | 95.775 | 68.843 | met on the schematic |
| startup | autozero_startup | at most 5 ns | 5.852 | 5.6153 | 4.1675 | 5.0358 | 11.902 | missed on the schematic |
| trip | trip_robust_floor | at least 202 mV | 217.894 | 290.984 | 282.968 | 245.674 | 250.22 | met on the schematic |
| trip_history | trip_history_shift | at most 1 mV | 0.0409 | 0.021 | 0.005 | 1.192 | 0.1662 | missed on the schematic |
| access | rwl_after_release | at least 0 ns | 0.9417 | 0.8671 | 0.6167 | 0.6187 | 1.4797 | met on the schematic |
| access | rwl_after_precharge | at least 0 ns | 0.8541 | 0.7809 | 0.548 | 0.5667 | 1.3025 | met on the schematic |
| rowdec | rowdec_glitches | at most 0  | 0 | 0 | 0 | 0 | 0 | met on the schematic |

Two rows miss at a crossing:

- autozero_startup misses at four crossings (5.04 to 11.9 ns), as it does at the CI corners; it is in signoff/pending with its attempts in doc/failures.md.
- trip_history_shift is 1.19 mV at ff_wcs against 1 mV, while it is at most 0.17 mV at every other crossing. It is listed in signoff/pending as crossing-ff-wcs-history; no change has been tried for it yet.
