# Bench solves over extractions: notes

These notes go with the generated table in the bench solves report. They say why the benches solve by a fixed sequence, what the solve study and three fresh sign-off runs found, and what the sequence cannot do.

## Why a sequence

Magic names the pieces of the extracted nets differently on every run. Two of our extractions of one layout differ in about 1,600 of their 6,995 lines, with the same values, and the solve depends on the names and also on the order of the elements. In 703 of the 768 runs of the sequence in the solve study, the direct Newton iteration from the nodeset failed and ngspice went on to dynamic gmin stepping, and at the hard points a small change of the matrix order decides whether gmin and source stepping succeed. Where they fail, ngspice runs a 10 us transient and hands its last step on as the operating point, which the operating-point check refuses.

We ran the 13 hard points of the design review with the benches of commit 31ee382 on four extractions of one layout and four net orders of one of them (25 December 2026, 8 cores), and two of the 104 runs failed. Extraction 2 failed psrr at fast_cold, 3.6 V, 20 mA, and the first extraction with its elements shuffled by a fixed seed failed the loop at fast_cold, 3.6 V, 20 mA. The same order reversed, or with every piece renamed, passed. Both decks solved with a dynamic gmin factor of 2, 3 or 30 in place of 10, and the psrr deck also with reltol 1e-3 or a transient operating point of 1 or 2 ms. A gmin of 1e-10 did not solve the psrr deck, and a gshunt of 1e-12 or 1e-13 on every node solved neither. So the failures are marginal, and any fixed option set trades them for others. The sequence instead tries the deck's own options first and, only where the check refuses the result, reltol 1e-3 and then a transient operating point of 2 ms alone.

| Fallback tried on the failing psrr deck | Result | Run (s) |
|---|---|---|
| reltol 1e-3 | -57.9056 dB, no current in Cout | 3.2 |
| transient operating point, 1 ms in 100 ns steps | -57.9062 dB, 0.21 uA out of Cout | 68.9 |
| transient operating point, 1 ms in 1 us steps | -57.9057 dB, 0.52 uA into Cout | 10.2 |
| transient operating point, 2 ms in 1 us steps | -57.9057 dB, 0.46 uA into Cout | 13.9 |
| transient operating point, 2 ms in 5 or 10 us steps | the transient stopped on a time step too small | 9 |
| gmin 1e-10 | fell back to ngspice's transient, VOUT 0.21 V | 14.8 |

The extractions that converged at once read -57.9057 dB there. We chose 1 us steps, because they read the same figure as 100 ns steps in a seventh of the time, and 2 ms, twice the length at which the runs had settled. Longer steps are not an option, because a transient that stops on its time step makes ngspice abort the analysis.

The 0.2 to 0.5 uA that the check reads in Cout after a transient operating point is not a node still settling. A 4 ms transient of the same deck from zero, with 1 fF a node and Gear's method as in the start-up benches, held VOUT, the four labelled nets and the 23 named inner nets of the core within their printed five digits from 2 to 3.9 ms. It is the integration's own noise, 100 nF times a few microvolts of Newton tolerance over a 1 us step, and it lies under the check's 1 uA by a factor of 2 to 5. A fallback to the transient operating point is therefore the least sure step of the sequence.

## What the solve study found

The generated report holds the study's run with the benches of commit 7afaa1d on the three extractions and three net orders in which we had found the two failures. Today's options failed 6 of 864 solves at 3.6 V, in psrr at fast_cold, 20 mA and the loop at fast_cold_wcs, 0.5 mA on extraction 2, and in line_load at fast_cold_wcs and both loop solves at fast_cold, 20 mA on the shuffled order. Without the nodeset and with ngspice's reltol, 4 solves failed, at other points. The sequence failed none. Each of its 6 fallbacks was solved by the second step, after one refused transient of ngspice's, and read the figure of the extraction that converged at once within 0.001 in its unit: -57.9056 against -57.9055 dB, 65.19553 deg on both, 64.88231 against 64.88143 deg, 0.10245 % on both. No solve reached the transient operating point, and none at 1.5 V needed a fallback. The study ran at the lowest priority beside the three CI runs below for its first 37 minutes, so the greatest run times of its report are not the benches' own.

A first run of `make solve-study` at commit 7e68de2, on three new extractions and with step 2 not yet held back for converged states, ran 1,632 decks in 27 minutes on 8 workers with the machine to itself:

| Option set | VIN (V) | Solves | At once | After a fallback | Failed |
|---|---|---|---|---|---|
| today | 3.6 | 864 | 864 | 0 | 0 |
| none | 3.6 | 864 | 856 | 0 | 8 |
| sequence | 3.6 | 864 | 864 | 0 | 0 |
| sequence | 1.5 | 624 | 624 | 0 | 0 |

Without the nodeset and with ngspice's reltol, the loop failed both of its solves at sf_cold, 3.6 V, 0.5 mA on two extractions, at slow_cold, 3.6 V, 8 mA on the reversed net order and at fast_cold_wcs, 3.6 V, 0.5 mA on the shuffled one. Today's options failed nowhere in that set, which shows how rare and how dependent on the extraction the failures are. Its runs took a median of 4.3 s for dropout, 13.5 s for line_load, 8.2 s for the loop, 3.1 s for psrr and 7.0 s for quiescent, and at most 47.6 s, on one ngspice thread each.

No point of either run settled so slowly that it failed the check after a transient operating point, so we found no slow node of the block.

## The transient step on a block out of regulation

In the sequence as first built, every result that failed the check went on to the transient operating point. Three `.ci/run` runs of commit 1f89ea4 on clean clones then all ended SIGNOFF FAIL on the fault pass_quarter_width. With a quarter of the pass device the block cannot regulate at 1.5 V, its dropout solve converged to that state, and the transient from zero stopped on a time step too small at six of eight corners. ngspice then aborted the analysis, so those runs gave no value instead of the failing dropout of 1,500 mV. Taking the transient after ngspice's chain instead (`optran 1 1 1`) read the fault's failing figure, but on the psrr deck of extraction 2 it left 27 uA flowing into Cout after 2 ms, because that transient starts where source stepping gave up. So the sequence now takes the transient operating point alone, and only where the second step left current in Cout, which is the mark of a solve that did not converge. A converged state out of regulation keeps its failing figures. On the fault's extraction the dropout bench now reads 1,500 mV at typical, slow_hot and fast_cold without a transient.

In those three runs the design's benches solved 464 times each. Two runs needed no fallback. In the third, one of the four sweeps of line_load at typical, mismatch sample 22, failed its first step, and the second step solved it without a transient and read 0.1436%.

## Three fresh sign-off runs

We ran `.ci/run` three times on 25 December 2026, each on a clean clone of commit 7afaa1d with an empty HOME and its own cores, all three at once, so every run extracted the layout anew.

| Run | Cores | Verdict | CI (min:s) | Sign-off (min:s) | Solves | Needed a fallback | Failed | Transient notes |
|---|---|---|---|---|---|---|---|---|
| A | 2 | SIGNOFF OPEN | 33:52 | 32:28 | 464 | 1, line_load at typical, mismatch sample 22 | 0 | 1, that run |
| B | 3 | SIGNOFF OPEN | 26:56 | 25:41 | 464 | 1, line_load at fast_cold_wcs | 0 | 1, that run |
| C | 3 | SIGNOFF OPEN | 27:03 | 25:49 | 464 | 0 | 0 | 0 |

Each run passed the lock, rebuilt, DRC, LVS, extraction and all six faults, and its spec is open only on psrr_10k, node_wiring and model_tracking, the rows in `signoff/pending`. In both fallbacks the first step fell back to ngspice's transient, which the check refused, and the second step solved the sweep by Newton's method. The sign-off noted each as an operating point that converged only by ngspice's transient fallback, so runs A and B do not meet the aim of no such note. `studies/signoff_spread.py` compared the three runs' values.csv row by row. The greatest spread of any figure is 0.0154 deg, in the phase margin at fast_cold_wcs, 3.6 V, 20 mA. The start-up time spreads by 0.0080 us, the power-up inrush by 0.0078 mA, the start-up inrush by 0.0037 mA and the amplifier gain by 0.0026 dB, and every other row by less than 0.001 in its unit.

## The restart bench on a fresh extraction

The project's CI run of commit fae9e6b ended SIGNOFF FAIL on dc_restart, which read 100% at fast_cold, 3.6 V, 20 mA. The restart bench then had a single solve from VOUT = 0.47 V and no fallback. We ran that bench with a short script, not committed, at every corner, both ends of the line and both loads on the three extractions and three net orders of the solve study, 192 runs, and the first extraction failed at the same point. There the direct solve, gmin stepping and source stepping all failed, ngspice named a piece of `sink_low` as singular, and its short transient left current in Cout. The same deck with reltol 1e-3 converged from the same start and read 0.066%, so the failure was the solve's and not a second DC state.

The restart bench now takes steps 0 and 1 of the sequence, which both start from its nodeset at 0.47 V, and never the transient step, which settles where the block starts up. On the toy with two DC states both steps converge to the low state and the bench reads 100% with no transient, as `tests/test_solve.py` shows. We ran the new bench with the same script on seven extractions, four of them new, and the three net orders, 320 runs on 25 December 2026. All read within 0.23% of 1.2 V, and one solve needed the second step, the failing point above.

## Sign-off runs with the load-following zero

The sixth PSRR attempt added the zero bench, 48 runs, so a sign-off run now solves 584 times. We ran `.ci/run` on clean clones with an empty HOME on 26 December 2026.

| Commit | Cores | Verdict | CI (s) | Needed a fallback | Failed | Transient notes |
|---|---|---|---|---|---|---|
| a7b962e, thin-oxide zero | 8, beside our own studies | SIGNOFF OPEN | 1,693 | 0 | 0 | 0 |
| 5d0419d, run B | 3 | SIGNOFF FAIL on DRC | 2,436 | 3, psrr at slow_cold, 3.6 V, 20 mA and two quiescent sweeps at sf_cold, 3.6 V | 0 | 2 |
| 5d0419d, run C | 3 | SIGNOFF FAIL on DRC | 2,381 | 3, loop and zero at slow_cold, 3.6 V, 0.1 mA | 0 | 2 |

A third run of 5d0419d on 2 cores was stopped once B and C had shown the DRC error, a Metal2 notch that our router drew in the VIN row, which the next commit mended by the order of two devices. In runs B and C every fallback was solved by the second step, and the sign-off noted each first step's transient. `studies/signoff_spread.py` found every figure of the two runs within 0.05 in its unit of the other but the power-up inrush, which spread by 0.149 mA at slow_cold, 20 mA. So the thick-oxide zero did not meet the aim of no such note in either run, at the same cold corners at 3.6 V as before.

## Figures that did not repeat

Three `.ci/run` runs of commit 4dd2563 on clean clones, held to 3, 3 and 2 cores and run at once on 26 December 2026, all ended SIGNOFF OPEN. Each took 584 solves with no fallback, and the sign-off noted no transient operating point in any of them. Their CI times were 2,693, 2,676 and 3,321 s. Two figures still spread by more than 0.05 in their units, and `studies/signoff_spread.py` put every other figure within 0.023 of the others.

| Row | Point | Runs 1 and 2 | Run 3 | Spread |
|---|---|---|---|---|
| ea_gain | fast_cold, 1.5 V, 2 mA | 133.535 dB | 133.163 dB | 0.372 dB |
| powerup_inrush | fast_cold, 20 mA | 26.563 mA | 26.629 mA | 0.066 mA |

Runs 1 and 2 had drawn the same extraction to the last line, and run 3 differed in 6,700 lines. Neither spread is a solve that failed.

The loop bench read the amplifier gain in its voltage injection. There the loop holds the differential input far below the swing of VOUT, so any other path into ea_out weighs on the reading. At that point on run 1's extraction ref_ramp and fb moved by 1.708e-8 and 1.733e-8 of the injected volt, their difference was 2.5e-10, and the block's own VSS moved by 5e-6, so the reading of 133 dB stood on a difference of two nearly equal numbers. The same deck with reltol from 1e-4 to 1e-8, with and without a tighter vntol and abstol, read between 133.11 and 133.67 dB on one extraction. In the current injection the differential input was 5.1e-4 of the injected ampere, about six times ref_ramp's excursion, and the reading was 87.647 dB on both extractions at every reltol that we tried. So the bench now reads the amplifier gain in the current injection. On the extractions of runs 1 and 3 it read the same figure to the printed seven digits at all 80 loop points, where the voltage injection spread by up to 0.372 dB. The least gain moves from 70.15 dB to 71.90 dB at fast_hot, 3.6 V, 0.1 mA on those extractions, and elsewhere it moves either way, from 94.2 to 111.5 dB at typical, 1.5 V, 0.1 mA and from 133.5 to 87.6 dB at fast_cold, 1.5 V, 2 mA. `tests/test_benches.py` holds the reading to a toy loop with a path of 0.5 uS from VOUT into its 1 MOhm amplifier node. The current injection reads 2 (500 - 0.5) = 999 there, and the voltage injection read 1000 / (1 - 0.5) = 2000, 66.0 dB.

The power-up inrush at fast_cold, 20 mA did not repeat because the block beat at the start of its ramp, which the start beat report describes with its fix. The sampled peak of a beat lands wherever the time steps fall.

## Three fresh runs of commit d584a75

Commit d584a75 reads the amplifier gain in the current injection and draws the start hold. We ran `.ci/run` three times on 26 December 2026, each on a clean clone with an empty HOME, all three at once on the 8-core machine, held to 3, 3 and 2 cores. Each run drew its own extraction. Those of runs 1 and 2 differ in 9,164 lines, and that of run 3 differs from run 1's too, by a count of lines that we did not take.

| Run | Cores | Verdict | CI (s) | Sign-off (s) | Solves | Needed a fallback | Failed | Transient notes |
|---|---|---|---|---|---|---|---|---|
| 1 | 3 | SIGNOFF OPEN | 3,325 | 2,883 | 584 | 0 | 0 | none |
| 2 | 3 | SIGNOFF OPEN | 3,436 | 2,994 | 584 | 7, loop and zero at fast_cold, 3.6 V, 0.5 and 20 mA, restart at sf_cold, 3.6 V, 0.1 mA | 0 | loop, restart, zero |
| 3 | 2 | SIGNOFF OPEN | 4,236 | 3,803 | 584 | 10, loop at fast_cold, 0.5 mA and sf_cold, 8 mA, zero at fast_cold, 0.5 mA, quiescent at fast_cold_wcs and sf_cold, all at 3.6 V, and load_step at fast_cold_wcs | 0 | loop, quiescent, load_step, zero |

Every run passed the lock, the rebuild, DRC, LVS, extraction and all six faults, ran the tests with 411 passed and 7 expected failures, and left open only node_wiring and model_tracking of the spec, which `signoff/pending` lists. `studies/signoff_spread.py` put every figure of the three runs within 0.027 of the others in its unit. The greatest spreads are 0.027 mA in the start-up inrush at slow_cold, 0.1 mA, 0.020 mA in the power-up inrush at fast_cold, 0.1 mA, 0.019 us in the start-up time at slow_hot, 20 mA and 0.013 deg in the phase margin at sf_cold, 3.6 V, 20 mA. The amplifier gain spread by 0.0006 dB at most.

So the figures now repeat, but runs 2 and 3 carry the sign-off's note that an operating point converged only by ngspice's transient fallback. In each of those 17 solves the first step failed, ngspice ran its own transient, which the check refused, and the second step solved the point by Newton's method. All of them are at cold corners at 3.6 V, as in every earlier run, and among the singular nodes that ngspice named, the second stage's fold_low and sink_low came up most often again, beside internal nodes of transistors and resistors, pieces of VSS and of the divider, and the zero's dr. The aim of three runs without such a note is not met.

## What the sequence does not do

- A solve that converges to a second DC state keeps it at every step and reads a failing number, as the toy with two DC states shows for psrr and line_load. The restart bench looks for such states from VOUT = 0.47 V.
- A first step that fails still runs ngspice's own transient, because with the transient switched off ngspice aborts the analysis with an error, and that voids the run. Its log then holds "Transient op finished", and the sign-off notes that the operating point converged only by ngspice's transient fallback, even where a later step solved it by Newton's method. The note is therefore a sign that the first step failed, and the bench's `solve_fallbacks` says whether a later step passed.
- In every failing first step that we have seen, on extraction 2, on the shuffled net order and in the two line_load sweeps of runs A and B, ngspice names a piece of `sink_low` as a singular node during gmin stepping, among the internal noise nodes of some transistors. `sink_low` lies between the second stage's sink and its cascode. A DC path of its own there may make the first step converge more often, which is a design change that we have not tried.
- The restart bench takes no transient step by design, and the study does not run it. The disabled bench and the transient benches are not in the study either. Their solves at the start run through the sequence in every sign-off run, and CI prints the counts.
- A transient operating point costs 10 to 15 s on the extracted block and a second step 3 to 10 s, so a run that needs a fallback takes about twice as long.
