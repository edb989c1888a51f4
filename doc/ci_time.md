# CI time

CI must end within 60 minutes on 2 cores, and we keep the sign-off's share under 45 minutes. The figures below come from two runs of `.ci/run` on clean clones on 25 December 2026, each held to 2 cores with taskset and an empty HOME: commit e563004, with the 16,000 um pass device drawn in 50 um fingers, and commit a2c9518, drawn in 100 um fingers. Each bench time is the mean wall time of its runs in that sign-off run, two at a time on the two cores, read from the run folders.

## Bench times

| Bench | Runs | Why | One run, 50 um fingers (s) | One run, 100 um fingers (s) | CPU time, 100 um fingers (s) |
|---|---|---|---|---|---|
| line_load | 48 | 8 corners, and 40 mismatch samples | 32.1 | 21.0 | 1,007 |
| dropout | 8 | 8 corners | 11.5 | 5.5 | 44 |
| quiescent | 16 | 8 corners at two supplies | 10.6 | 8.0 | 128 |
| loop | 80 | 8 corners, two supplies and five loads | 15.7 | 9.9 | 795 |
| psrr | 16 | 8 corners at two supplies | 5.3 | 4.6 | 73 |
| load_step | 8 | 8 corners | 34.4 | 21.9 | 175 |
| restart | 32 | 8 corners, two supplies and two loads | 7.2 | 4.3 | 138 |
| parasitics | 8 | 8 corners, one operating point each | 6.2 | 4.2 | 34 |
| startup | 6 | 3 corners and two loads | 39.6 | 26.1 | 157 |
| powerup | 6 | 3 corners and two loads | 29.8 | 20.0 | 120 |
| line_step | 4 | 2 corners and two loads | 14.0 | 8.9 | 36 |
| Sum | 232 | | | | 2,706 |

## Faults

Each fault that fails a spec row rebuilds the block from the patched design point and extracts it again before it runs that row.

| Fault | Fails | CPU time of its runs, 50 um fingers (s) | 100 um fingers (s) |
|---|---|---|---|
| schematic_wire_moved | lvs | | |
| divider_tap_shorted | lvs | | |
| pass_quarter_width | spec:dropout, 8 runs | 80 | 69 |
| miller_tenth | spec:phase_margin, 80 runs | 2,294 | 1,255 |
| start_device_removed | spec:startup_settling, 6 runs | 420 | 218 |
| vin_serpentine_doubled | spec:pass_vin_side, 8 runs | 102 | 63 |

The loop runs of miller_tenth take about 1.6 to 1.8 times as long as the design's, and we did not look into why.

## Total

With 50 um fingers the run took 58 minutes 28 seconds, of which the sign-off took 57 minutes 10 seconds (spec 36 minutes, faults 21 minutes). That was under the 60 minutes of CI but over the 45 minutes that we allow the sign-off. The 16,000 um pass device had doubled the extracted netlist against the 8,000 um one, to 7,713 resistors, 5,100 of them on VIN, VOUT and the gate of the array. A CI run of the 8,000 um design on commit 85a88d6 had taken 22 minutes 21 seconds.

In 100 um fingers the netlist has about 4,300 resistors, and the run of commit a2c9518 took 38 minutes 27 seconds, of which the sign-off took 36 minutes 57 seconds (spec 24.5 minutes, faults 12.4 minutes). That run ended SIGNOFF FAIL, because the quiescent bench's solve at 20 mA fell back to a transient at two corners, which the next commit mended without adding runs.

The extracted netlist is large, so every bench sets `.options klu`. With the Sparse 1.3 solver and 10 um pass fingers one line_load run of the first layout took about 150 s.
