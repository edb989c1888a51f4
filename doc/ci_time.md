# CI time

CI must end within 60 minutes on 2 cores, and we keep the sign-off's share under 45 minutes. Each bench below was run once at the typical corner on the extracted netlist of the regulator, one ngspice thread, one run at a time, on 24 December 2026 (the extracted netlist of the sign-off run of that day, with the pass device in 50 um fingers). The runs count what the locked rows and the faults ask for.

## Bench times

| Bench | One run (s) | Runs | Why | CPU time (s) |
|---|---|---|---|---|
| line_load | 10.7 | 47 | 7 corners, and 40 mismatch samples | 503 |
| dropout | 3.1 | 7 | 7 corners | 22 |
| quiescent | 3.5 | 14 | 7 corners at two supplies | 49 |
| loop | 5.9 | 70 | 7 corners, two supplies and five loads | 413 |
| psrr | 2.6 | 14 | 7 corners at two supplies | 36 |
| load_step | 15.3 | 7 | 7 corners | 107 |
| Sum | | 159 | | 1,130 |

## Faults

| Fault | Build and extraction (s) | Runs | CPU time (s) |
|---|---|---|---|
| schematic_wire_moved | 20 | LVS only | 20 |
| divider_tap_shorted | 20 | LVS only | 20 |
| pass_quarter_width | 85 | 7 dropout | 107 |
| Miller capacitor cut to a tenth | 85 | 70 loop | 500 |
| Sum | | | 647 |

## Total

The benches and faults take about 1,780 CPU seconds, which is 15 minutes on 2 cores. DRC, LVS and extraction of the block add about 1.5 minutes, and installing, testing and building every view from source about 2 minutes. We therefore expect a CI run of about 19 minutes on 2 cores, well under 45.

The extracted netlist is large (about 3,500 resistors and 300 devices), so every bench sets `.options klu`. With the Sparse 1.3 solver and 10 um pass fingers one line_load run took about 150 s, which would have put the sign-off far over the budget.
