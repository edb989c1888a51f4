# CI time

CI must end within 60 minutes on 2 cores, and we keep the sign-off's share under 45 minutes. The figures below come from a run of `.ci/run` on a clean clone of commit e563004 on 25 December 2026, held to 2 cores with taskset and an empty HOME, with the 16,000 um pass device drawn in 50 um fingers. Each bench time is the mean wall time of its runs in that sign-off run, two at a time on the two cores, read from the run folders.

## Bench times

| Bench | One run (s) | Runs | Why | CPU time (s) |
|---|---|---|---|---|
| line_load | 32.1 | 48 | 8 corners, and 40 mismatch samples | 1,539 |
| dropout | 11.5 | 8 | 8 corners | 92 |
| quiescent | 10.6 | 16 | 8 corners at two supplies | 169 |
| loop | 15.7 | 80 | 8 corners, two supplies and five loads | 1,253 |
| psrr | 5.3 | 16 | 8 corners at two supplies | 85 |
| load_step | 34.4 | 8 | 8 corners | 275 |
| restart | 7.2 | 32 | 8 corners, two supplies and two loads | 230 |
| parasitics | 6.2 | 8 | 8 corners, one operating point each | 50 |
| startup | 39.6 | 6 | 3 corners and two loads | 238 |
| powerup | 29.8 | 6 | 3 corners and two loads | 179 |
| line_step | 14.0 | 4 | 2 corners and two loads | 56 |
| Sum | | 232 | | 4,166 |

## Faults

Each fault that fails a spec row rebuilds the block from the patched design point and extracts it again before it runs that row.

| Fault | Fails | CPU time of its runs (s) |
|---|---|---|
| schematic_wire_moved | lvs | |
| divider_tap_shorted | lvs | |
| pass_quarter_width | spec:dropout, 8 runs | 80 |
| miller_tenth | spec:phase_margin, 80 runs | 2,294 |
| start_device_removed | spec:startup_settling, 6 runs | 420 |
| vin_serpentine_doubled | spec:pass_vin_side, 8 runs | 102 |

The loop runs of miller_tenth take 29 s each, about twice as long as the design's, and we did not look into why.

## Total

That run took 58 minutes 28 seconds, of which the sign-off took 57 minutes 10 seconds (spec 36 minutes, faults 21 minutes). That is under the 60 minutes of CI but over the 45 minutes that we allow the sign-off. The 16,000 um pass device had doubled the extracted netlist against the 8,000 um one, to 7,713 resistors, 5,100 of them on VIN, VOUT and the gate of the array, and every run had grown with it. A CI run of the 8,000 um design on commit 85a88d6 had taken 22 minutes 21 seconds.

We therefore drew the pass device in 100 um fingers (commit 94b8a46). The extracted netlist has about 4,300 resistors, and the loop bench at typical, 1.5 V, 20 mA took 13.1 s on it against 18.1 s on the 50 um fingers, both run alone on an 8-core machine. With every bench about 30% shorter we expect the sign-off on 2 cores to take about 40 minutes.

The extracted netlist is large, so every bench sets `.options klu`. With the Sparse 1.3 solver and 10 um pass fingers one line_load run of the first layout took about 150 s.
