# CI time

CI must end within 60 minutes on 2 cores, and we keep the sign-off's share under 45 minutes. Each bench below was run once at the typical corner on the extracted netlist of the compact regulator layout, with one ngspice thread and one run at a time, on 25 December 2026. The netlist was the one extracted by the sign-off run of commit 2ac3ea2, and the runs were that sign-off run's own decks. The runs count what the rows and the faults ask for, at the seven locked corners and the project's corner fast_cold_wcs.

## Bench times

| Bench | One run (s) | Runs | Why | CPU time (s) |
|---|---|---|---|---|
| line_load | 11.1 | 48 | 8 corners, and 40 mismatch samples | 533 |
| dropout | 3.3 | 8 | 8 corners | 26 |
| quiescent | 4.3 | 16 | 8 corners at two supplies | 69 |
| loop | 8.1 | 80 | 8 corners, two supplies and five loads | 648 |
| psrr | 2.7 | 16 | 8 corners at two supplies | 43 |
| load_step | 14.7 | 8 | 8 corners | 118 |
| restart | 3.9 | 32 | 8 corners, two supplies and two loads | 125 |
| parasitics | 2.9 | 8 | 8 corners, one operating point each | 23 |
| Sum | | 216 | | 1,585 |

## Faults

Each fault that fails a spec row rebuilds the block from the patched design point and extracts it again, which takes about 100 s, before it runs that row.

| Fault | Fails | CPU time (s) |
|---|---|---|
| schematic_wire_moved | lvs | 20 |
| divider_tap_shorted | lvs | 20 |
| pass_quarter_width | spec:dropout, 8 runs | 126 |
| miller_tenth | spec:phase_margin, 80 runs | 748 |
| start_device_removed | spec:dc_restart, 32 runs | 225 |
| vin_serpentine_doubled | spec:pass_vin_side, 8 runs | 123 |
| Sum | | 1,262 |

## Total

The benches and faults take about 2,850 CPU seconds, which is 24 minutes on 2 cores. DRC, LVS and extraction of the block add about 2 minutes, and installing, testing and building every view from source about 3 minutes. We therefore expect a CI run of about 29 minutes on 2 cores, under the 45 minutes we allow the sign-off. A run of `.ci/run` on a clean clone of commit 85a88d6 on 25 December 2026, held to 2 cores with taskset and an empty HOME, took 22 minutes 21 seconds in all, of which the sign-off took 21 minutes 29 seconds. It ran beside a second clone's run on the other 6 cores, which took 14 minutes 54 seconds. The benches ran faster than the per-run sum above suggests, so the sum is a bound rather than a forecast.

The extracted netlist is large (about 4,400 resistors and 320 devices), so every bench sets `.options klu`. With the Sparse 1.3 solver and 10 um pass fingers one line_load run of the first layout took about 150 s, which would have put the sign-off far over the budget.
