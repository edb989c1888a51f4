# CI time

CI must end within 60 minutes on 2 cores, and we keep the sign-off's share under 45 minutes. Each bench below was run once at the typical corner on the extracted netlist of the regulator, with one ngspice thread and one run at a time, on 24 December 2026. The netlist was the one extracted by the sign-off run of that day, with the pass device in 50 um fingers and the degenerated driver. The runs count what the locked rows and the faults ask for. The restart bench came later, and its time was measured in the same way on 25 December 2026, on the netlist of that day's second sign-off run. In that measurement the other benches, which now check their operating point and start from a nodeset, took between 4.3 s less and 0.6 s more than the times below.

## Bench times

| Bench | One run (s) | Runs | Why | CPU time (s) |
|---|---|---|---|---|
| line_load | 12.9 | 47 | 7 corners, and 40 mismatch samples | 606 |
| dropout | 3.7 | 7 | 7 corners | 26 |
| quiescent | 7.0 | 14 | 7 corners at two supplies | 98 |
| loop | 4.6 | 70 | 7 corners, two supplies and five loads | 322 |
| psrr | 1.9 | 14 | 7 corners at two supplies | 27 |
| load_step | 18.5 | 7 | 7 corners | 130 |
| restart | 5.0 | 28 | 7 corners, two supplies and two loads | 140 |
| Sum | | 187 | | 1,349 |

## Faults

Each fault that fails a spec row rebuilds the block from the patched design point and extracts it again, which takes about 100 s, before it runs that row.

| Fault | Fails | CPU time (s) |
|---|---|---|
| schematic_wire_moved | lvs | 20 |
| divider_tap_shorted | lvs | 20 |
| pass_quarter_width | spec:dropout, 7 runs | 126 |
| miller_tenth | spec:phase_margin, 70 runs | 422 |
| start_device_removed | spec:dc_restart, 28 runs | 240 |
| Sum | | 828 |

## Total

The benches and faults take about 2,200 CPU seconds, which is 18 minutes on 2 cores. DRC, LVS and extraction of the block add about 2 minutes, and installing, testing and building every view from source about 3 minutes. We therefore expect a CI run of about 23 minutes on 2 cores, under the 45 minutes we allow the sign-off. A run of `.ci/run` on a clean clone of commit 3978181 on 24 December 2026, held to 2 cores with taskset and an empty HOME, took 17 minutes 18 seconds in all, of which the sign-off took 16 minutes 42 seconds. With the restart bench and its fault, a run on a clean clone of commit a0730a5 on 25 December 2026, held to 2 cores in the same way, took 20 minutes 55 seconds in all, of which the sign-off took 19 minutes 56 seconds.

The extracted netlist is large (about 3,500 resistors and 300 devices), so every bench sets `.options klu`. With the Sparse 1.3 solver and 10 um pass fingers one line_load run took about 150 s, which would have put the sign-off far over the budget.
