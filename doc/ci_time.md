# CI time

CI must end within 60 minutes on 2 cores, and we keep the sign-off's share under 45 minutes. The figures below come from three runs of `.ci/run` on clean clones on 25 December 2026, each held to 2 cores with taskset and an empty HOME: commit e563004, with the 16,000 um pass device drawn in 50 um fingers, commit a2c9518, drawn in 100 um fingers, and commit 7afaa1d, the same drawing with the benches' solve sequence, 1 fF a node in the transient benches, Gear's method and reltol 1e-4. Each bench time is the mean wall time of its runs in that sign-off run, two at a time on the two cores, read from the times of each run's deck and log. The run of commit 7afaa1d shared the machine with two other CI runs on the other six cores and with a study at the lowest priority.

## Bench times

| Bench | Runs | Why | One run, 50 um fingers (s) | One run, 100 um fingers (s) | CPU time, 100 um fingers (s) | One run, commit 7afaa1d (s) | CPU time, commit 7afaa1d (s) |
|---|---|---|---|---|---|---|---|
| line_load | 48 | 8 corners, and 40 mismatch samples | 32.1 | 21.0 | 1,007 | 16.9 | 812 |
| dropout | 8 | 8 corners | 11.5 | 5.5 | 44 | 6.4 | 51 |
| quiescent | 16 | 8 corners at two supplies | 10.6 | 8.0 | 128 | 6.2 | 100 |
| loop | 80 | 8 corners, two supplies and five loads | 15.7 | 9.9 | 795 | 9.0 | 719 |
| psrr | 16 | 8 corners at two supplies | 5.3 | 4.6 | 73 | 3.0 | 47 |
| load_step | 8 | 8 corners | 34.4 | 21.9 | 175 | 16.7 | 134 |
| restart | 32 | 8 corners, two supplies and two loads | 7.2 | 4.3 | 138 | 3.1 | 100 |
| parasitics | 8 | 8 corners, one operating point each | 6.2 | 4.2 | 34 | not read |  |
| startup | 6 | 3 corners and two loads | 39.6 | 26.1 | 157 | 25.4 | 152 |
| powerup | 6 | 3 corners and two loads | 29.8 | 20.0 | 120 | 19.8 | 119 |
| line_step | 4 | 2 corners and two loads | 14.0 | 8.9 | 36 | 8.4 | 33 |
| Sum | 232 | | | | 2,706 | | 2,267 |

## Faults

Each fault that fails a spec row rebuilds the block from the patched design point and extracts it again before it runs that row.

| Fault | Fails | CPU time of its runs, 50 um fingers (s) | 100 um fingers (s) | commit 7afaa1d (s) |
|---|---|---|---|---|
| schematic_wire_moved | lvs | | |  |
| divider_tap_shorted | lvs | | |  |
| pass_quarter_width | spec:dropout, 8 runs | 80 | 69 | 110 |
| miller_tenth | spec:phase_margin, 80 runs | 2,294 | 1,255 | 1,156 |
| start_device_removed | spec:startup_settling, 6 runs | 420 | 218 | 220 |
| vin_serpentine_doubled | spec:pass_vin_side, 8 runs | 102 | 63 | not read |

The loop runs of miller_tenth take about 1.6 to 1.8 times as long as the design's, and we did not look into why.

## Total

With 50 um fingers the run took 58 minutes 28 seconds, of which the sign-off took 57 minutes 10 seconds (spec 36 minutes, faults 21 minutes). That was under the 60 minutes of CI but over the 45 minutes that we allow the sign-off. The 16,000 um pass device had doubled the extracted netlist against the 8,000 um one, to 7,713 resistors, 5,100 of them on VIN, VOUT and the gate of the array. A CI run of the 8,000 um design on commit 85a88d6 had taken 22 minutes 21 seconds.

In 100 um fingers the netlist has about 4,300 resistors, and the run of commit a2c9518 took 38 minutes 27 seconds, of which the sign-off took 36 minutes 57 seconds (spec 24.5 minutes, faults 12.4 minutes). That run ended SIGNOFF FAIL, because the quiescent bench's solve at 20 mA fell back to a transient at two corners, which the next commit mended without adding runs.

The run of commit 7afaa1d took 33 minutes 52 seconds, of which the sign-off took 32 minutes 28 seconds (spec 20.9 minutes, faults 11.5 minutes), and it ended SIGNOFF OPEN. One solve of its 464 needed a fallback, a line_load sweep at typical, mismatch sample 22, which the second step solved. A solve that needs the transient operating point adds 10 to 15 s to its run, and the second step 3 to 10 s. The parasitics bench and the fault vin_serpentine_doubled run the project's own command, whose folders hold no deck, so their times were not read.

Commit 4f2f6ac added the disabled bench, 32 runs of one operating point (8 corners, two supplies and two loads), and made the project's virtual environment in CI. In two runs at once on clean clones, each held to 4 cores, a disabled run took 3.3 and 3.5 s on the mean, 106 and 111 s of CPU time, and the whole of `.ci/run` took 22 minutes 55 seconds and 22 minutes 53 seconds. We have not run that commit on 2 cores. Commit 3b14311 added the start device, the cascodes and the 40 mismatch runs of psrr_10k_mismatch, and its run on a clean clone with all 8 cores took 21 minutes 31 seconds, of which the sign-off took 19 minutes 32 seconds (spec 6.4 minutes, faults 13.2 minutes).

Commit 6a3d0ff added the zero bench, 48 runs of one AC analysis, and the pole model's test on a fresh extraction, which draws the layout and extracts it once more. Its run on a clean clone with all 8 cores, beside a few of our own studies, took 27 minutes 32 seconds, of which the tests took 3 minutes 46 seconds and the sign-off 23 minutes 22 seconds (spec 8.6 minutes, faults 14.7 minutes). Two runs of commit 5d0419d at once, each held to 3 cores, took 40 minutes 36 seconds and 39 minutes 41 seconds. We have not run these commits on 2 cores.

Commit d584a75 ran three times at once on clean clones with an empty HOME on 26 December 2026, held to 3, 3 and 2 cores. The 2-core run took 70 minutes 36 seconds, of which the tests took 6 minutes 25 seconds, the gain-boost study 11 seconds and the sign-off 63 minutes 23 seconds (spec 41.3 minutes, faults 22.1 minutes). That is over the 60 minutes that CI must keep. The two 3-core runs took 55 minutes 25 seconds and 57 minutes 16 seconds. Ten of the 2-core run's solves needed a fallback, and the three runs shared the machine's memory and disk, so we do not know how much of the time is the runs' own. We have not run that commit on 2 cores alone. The mean wall time of one run of each bench in the 2-core run was 24.4 s for line_load (48 runs), 8.8 s for dropout (8), 18.6 s for quiescent (16), 12.8 s for the loop (80), 5.0 s for psrr (56), 39.8 s for load_step (8), 5.3 s for restart (32), 45.2 s for startup (6), 31.6 s for powerup (6), 16.5 s for line_step (4), 12.0 s for disabled (32) and 8.1 s for zero (48), 4,627 s of CPU time in all.

The extracted netlist is large, so every bench sets `.options klu`. With the Sparse 1.3 solver and 10 um pass fingers one line_load run of the first layout took about 150 s.

## gm/ID tables

CI builds only the tt_27 tables of the four devices, for the gain-boost study below. `urban-sizer tables --workers 4` at commit d9509ff swept all four devices at the seven corners, 28 ngspice runs of one thread each, on 26 December 2026 on an 8-core machine that another CI run's benches shared. Three runs took 18.6, 19.2 and 20.6 s of wall time and 70 to 77 s of CPU time, and wrote 231 MB into `build/tables`. The same sweep with one worker took 75.7 s at commit d41b21c, beside three CI runs. `tests/test_tables.py`, which sweeps a two-length table of sg13_hv_pmos and runs two operating points, took 3.8 s alone.

## Gain-boost study

CI runs `make gain-boost` after the tests. It sweeps the tt_27 tables of the four devices at every length of the design, four ngspice runs on two workers, and then runs `urban-sizer study gain-boost`, eight ngspice runs of one operating point and one AC point each, on two workers. We ran it three times on a clean `build/` of commit 6a0b144, on 26 December 2026, held to 2 cores with taskset on the 8-core machine beside other simulations, with the project's environment already installed. The three runs took 10.5, 8.9 and 9.9 s of wall time and 15.3 to 17.8 s of CPU time, of which the study itself took 2.0 to 2.3 s, and the sweep wrote 35 MB into `build/tables`. We have not timed the whole of `.ci/run` with the study in it.

Commit d2dcccb added the corner fs_cold_bcs, which every row without a corner list runs at, 32 more bench runs in all, and ten more loop runs in the fault miller_tenth. Its run on a clean clone with all 8 cores and an empty HOME on 27 December 2026, alone on the machine, took 73 minutes 12 seconds, of which the tests took 9 minutes 30 seconds, the gain-boost study 14 seconds and the sign-off 62 minutes 39 seconds (spec 22.0 minutes, faults 40.7 minutes). That is over the 60 minutes that CI must keep, on 8 cores as well as on 2. The mean wall time of one run, eight at a time and read from the times of its folder and its log, was 71.1 s for line_load (49 runs), 15.3 s for dropout (9), 39.7 s for quiescent (18), 29.9 s for the loop (90), 7.8 s for psrr (58), 59.9 s for load_step (9), 10.2 s for restart (36), 58.3 s for startup (6), 42.5 s for powerup (6), 21.5 s for line_step (4), 14.2 s for disabled (36) and 15.0 s for zero (54), and 53.5 s for the loop runs of miller_tenth (90). On the same machine that night, the quiescent, line_load and loop benches at typical, three at a time, took 36.7 s on an extraction of the layout from before the driver cascode's bias diode and 33.8 s on one of this layout, so the new devices did not slow the runs. We have not run this commit on 2 cores.
