# urban-sizer

urban-sizer sizes a 1.2 V low-dropout regulator for IHP SG13G2 from equations, renders its xschem schematics and its Magic layout script from the sized design point, and hands the laid-out block to the sign-off. The regulator runs from 1.5 to 3.6 V and delivers 0.1 to 20 mA into 100 nF. Its specification is the set of limits files in `signoff/`, copied from the locked specification, and the sizer reads its targets from those same files.

## Ports

| Port | Kind | Range | Notes |
|---|---|---|---|
| VIN | supply | 1.5 to 3.6 V | amplifier, driver and pass supply |
| VSS | ground | 0 V | substrate tie |
| VOUT | output | 1.2 V, 0.1 to 20 mA | pass device drain, 100 nF with 10 mOhm outside the block |
| VSENSE | input | VOUT | top of the feedback divider, joined to VOUT at the load |
| VREF | input | 0.6 V | gates only |
| EN | input | 0 V low, 1.08 to 1.32 V high | logic from the always-on 1.2 V domain, level-shifted to VIN inside. The benches drive it at each corner's dvdd, and `tests/test_enable_level.py` at both ends of the range at slow_cold and slow_hot. |

## Set-up

On a machine with the EDA tools and the IHP SG13G2 kit under `$PDK_ROOT` (ngspice 45, xschem, Magic, Netgen, KLayout) and a `python3` of 3.11 or later, two commands do everything:

```
make ldo     # install the package, size, render, netlist, lay out and quick-check the regulator
make test    # the unit tests
```

The package and its test extras go into the project's own virtual environment, `.venv`, which every make target, the sign-off's parasitics bench and `.ci/run` use. So an operating system's Python, which refuses `pip install` beside its own packages, serves as well as one of the user's own, such as pyenv's. The first target that needs Python makes the environment, and `make install` brings it up to date. On Debian and Ubuntu the environment needs the venv package of the Python in use (`python3.13-venv` for Python 3.13), which `.ci/run` installs where it is missing.

`make ldo` runs these steps, which can also be run alone as `make STEP` or `.venv/bin/urban-sizer STEP ldo`:

| Step | Command | Writes |
|---|---|---|
| Kit fit | `urban-sizer kit` | `design/kit_fit.toml`, square-law constants from single-device sweeps (committed) |
| Size | `urban-sizer size ldo` | `design/ldo.toml`, every W, L, finger count, current, resistor and capacitor |
| Render | `urban-sizer emit ldo` | `xschem/*.sch` and `*.sym`, `layout/ldo.tcl` (committed, generated) |
| Netlist | `urban-sizer netlist ldo` | `build/ldo.spice`, xschem's netlist of the schematics |
| Layout | `urban-sizer layout ldo` | `build/ldo.gds`, drawn by Magic from the layout script |
| Quick check | `urban-sizer check ldo` | typical-corner figures beside the sizer's predictions, among them the pole model's gain and phase margin |

The kit fit is not part of `make ldo`, because its result is committed and changes only with the kit.

## gm/ID tables

`make tables` runs `urban-sizer tables`, which sweeps sg13_hv_nmos, sg13_hv_pmos, sg13_lv_nmos and sg13_lv_pmos in ngspice and writes one table for each device and corner into `build/tables`, such as `build/tables/sg13_hv_pmos_ss_125.mat`. The corners are tt_27 and every process and temperature of the limits file's corners, which are the ones the sizer reads from the kit fit. The lengths are every length in `design/ldo.toml`, from the pass device's 0.45 um to 50 um, so a lookup at a length of the design lands on the grid. Each run is one ngspice thread in its own folder under `build/runs/tables`, and the runs share a pool of as many workers as the machine has cores, or fewer with `--workers`. `--device`, `--corner`, `--length` and `--out` make a smaller set. The tables are not committed. `make ldo` does not build them, and CI builds only the tt_27 tables of the four devices, for the gain-boost study.

Each point holds ID, gm, gds, gmb, Cgg, Cgs, Cgd and Vth from the PSP model's operating point, read with `save @device[param]` over DC sweeps. We sweep a 10 um wide device and store every current, conductance and capacitance per um of width.

| Devices | VGS | VDS | VSB |
|---|---|---|---|
| sg13_hv_nmos, sg13_hv_pmos | 0 to 3.3 V in 25 mV | 16 values from 0.05 to 3.6 V, closest below 0.3 V | 0 to 1.5 V in 0.25 V |
| sg13_lv_nmos, sg13_lv_pmos | 0 to 1.5 V in 25 mV | 11 values from 0.05 to 1.5 V | 0 to 0.8 V in 0.2 V |

The PMOS tables hold magnitudes, as the PSP model reports them, so VGS, VDS, VSB, ID and Vth are all positive there too.

A table is a MATLAB struct named after the device, with the fields of the gm/ID starter kit (L, VGS, VDS, VSB, ID, GM, GDS, GMB, CGG, CGS, CGD, VT, W, TEMP in K), and FT besides. pygmid's `Lookup` opens it as it is:

```python
from pygmid import Lookup

pmos = Lookup("build/tables/sg13_hv_pmos_tt_27.mat")
pmos.look_up("GM_ID", L=2.0, VGS=0.8, VDS=1.0, VSB=0.0)
```

The sizer reads the tables through `urban_sizer.tables.Table`, which hands the interpolation to pygmid but fails on a point outside the grid, where pygmid extrapolates without a word, and on a missing or unreadable file. Besides the stored quantities it gives GM_ID in 1/V, ID_W in A/um, GM_GDS, and FT, which is gm/(2 pi Cgg) in Hz. Interpolation is linear on all four axes. That suits the ratios, but not ID itself in weak inversion, and a lookup between two VSB values or two lengths is rougher than one on them, so we keep the grid's VSB values and the design's lengths where we can.

At -40 C the PSP model gives sg13_hv_nmos of 16 um and longer a negative gds at VGS of 1.2 to 2.1 V and VDS of 0.6 to 1.5 V, and the tables keep it as the model gives it. We found it in the tables of commit d41b21c and saw the same gds in an operating point of its own at ff_-40, 50 um, VGS 1.575 V and VDS 0.9 V.

`tests/test_tables.py` holds lookups to ngspice operating points of the same device and size, tests the range check and the file checks, and reads `tests/cases/tables`, a slice of the sg13_lv_nmos table at tt_27.

## Gain-boost study

The first stage's diode loads hand most of their branch current to the bleeders beside them, which lowers the diodes' gm and raises the stage's gain. This is the gain boost of "Technique For A Higher PSRR In The Regulator Low-Dropout Voltage in 90 nm CMOS Technology", section 2.2.1, whose equation (A.5) puts the gain against the unbled stage at sqrt(10/i), with i the diodes' share of the current in tenths. `make gain-boost` checks that equation. It sweeps the tt_27 tables of the four devices into `build/tables` and runs `urban-sizer study gain-boost`, which writes `doc/gain_boost.md` and prints its gain-ratio table and the cases more than 3 dB off. CI runs it after the tests and writes the report into `build/gain_boost.md` instead.

For bleeds of 0.5, 0.8 and 0.9 the study predicts the gain ratio by the square law, sqrt(10/i), by weak inversion, 10/i, and from the tables, with the diode's gm/ID at both current densities and the gds of the pair, the diode and the bleeder. It simulates two stages alone in ngspice at tt, 27 C, the regulator's thin-oxide stage with the sizes of the design point and a thick-oxide stage of the same sizes, with an ideal tail and an ideal bias on the bleeders. Each of the eight runs is one ngspice thread in its own folder under `build/runs/gain_boost`.

In the report, the gain-ratio table gives each prediction and the simulated ratio in dB, and each stage's own gain beside them. Under it stands every case more than 3 dB from the simulation, with its cause. The study splits each error into the diode's gm, the rest of the conductance at the diode node and the pair's gm, reads them from ngspice's operating point, and names each part of more than 0.5 dB with its numbers, such as the diode's gm/ID at each current and its inversion coefficient. The operating-point tables give those numbers for every run. The study fails and writes no report on a missing ngspice or table, on a figure that ngspice did not print or printed as no number, on a run whose diodes miss their share by more than 1%, and on one whose AC gain is not the gain that its operating point gives. `tests/test_gain_boost.py` tests the closed forms, the comparison at the 3 dB edge, the table lookups on the committed slice, and the tables form against ngspice at the drawn bleed.

## Sign-off

The sign-off is the `signoff` command, a tool the project needs but does not write. `signoff run signoff/ldo.toml` runs DRC, LVS, extraction, every bench at every corner and mismatch sample on the extracted netlist, and the planted faults. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every open item of the specification with its reason.

`.ci/run` installs what it uses, runs the tests, builds every view from source, runs `signoff run` on each configuration, and prints the open items and the time of each run.

The benches in `benches/` are plain ngspice decks that the sign-off runs on the extracted netlist at every corner of the specification.

| Bench | Figures | What it does |
|---|---|---|
| line_load | vout_error_pct | VIN from 1.5 to 3.6 V at 0.1 and 20 mA, and the load at both ends of VIN |
| dropout | dropout_mv, vout_peak_error_pct | VIN from 1.5 down to 1.0 V at 20 mA into a sink that folds back below 0.2 V |
| quiescent | iq_ua, ignd_full_ua | VIN current less the load current at 0.1 and 20 mA |
| loop | pm_deg, ea_gain_db | loop gain by Middlebrook's double injection between VOUT and VSENSE, and the amplifier's gain from its differential input to ea_out, read in the current injection |
| psrr | psrr_10k_db, psrr_100k_db | VOUT ripple over VIN ripple at 20 mA |
| load_step | undershoot_mv, fom_ns | VOUT for a 0.1 to 20 mA step with a 10 us edge |
| restart | vout_error_pct | a DC solve started from VOUT = 0.47 V at 0.1 and 20 mA, for the project's own row dc_restart |
| disabled | vout_mv, vin_current_ua | the DC state with EN low at both ends of VIN and both loads, for the project's own row disabled_vout and its stretch row disabled_vin_current |
| startup | peak_error_pct, settle_error_pct, settle_time_us, inrush_ma | EN steps at 1 us with VIN at the supply, for the project's own start-up rows |
| powerup | peak_error_pct, settle_error_pct, settle_time_us, inrush_ma | VIN rises from 0 V to the supply in 10 us with EN high, for the project's own power-up rows |
| line_step | line_step_error_pct, line_step_dip_pct | VIN falls from 3.6 to 1.5 V in 10 us, and the largest VOUT error over the last 10 us of the 50 us after is read, for the project's own row line_step_error |
| zero | zero_khz | the frequency at which the Miller capacitor's voltage equals its nulling resistor's, read from the loop bench's voltage injection at 0.1, 0.5 and 20 mA, for the project's stretch row zero_frequency |
| parasitics | worst_wiring_ff, vin_side_error_pct, vout_side_error_pct | `urban-sizer parasitics` on the extracted netlist: the wiring capacitance of each high-impedance amplifier node, and the pass array's series resistance on each side from an operating point at 20 mA, for the project's own rows node_wiring, pass_vin_side and pass_vout_side |

Every load folds back below 0.2 V, so a starved pass device gives a failing number and not a voided run. The tests in `tests/test_benches.py` run each bench on a toy regulator whose figures follow from a hand calculation, and `tests/test_review.py` runs the design review's headroom and starved-pass cases on the schematic netlist.

The project's own configuration adds the corner fast_cold_wcs (ff, -40 C, 3.6 V, res and cap at wcs) to the locked corners, because the design review found the least phase margin of eight crossings there, and every row holds at it. It adds fs_cold_bcs (fs, -40 C, 1.5 V, res and cap at bcs) as well, which draws more quiescent current than any locked corner, because none of them pairs the low rppd corner with slow PMOS at cold.

### Operating-point check

When gmin and source stepping both fail, ngspice falls back to a short transient and hands its last step on as the operating point, with the output still charging. So every bench checks the operating point that it measures before it prints a figure. The check is `benches/operating_point.inc`, which each bench includes, and it finds a fault where, at any point checked, VOUT is more than 2% from 1.2 V, ref_ramp is more than 1% from VREF, or more than 1 uA flows into Cout, read across its ESR. The DC sweeps are checked at every point, except that the dropout bench checks VOUT and ref_ramp at 1.5 V only. The AC benches keep the operating point that they linearise about (`.options keepopinfo`) and check that one. Each bench prints `op_fault`, and where it is 1 the figures read fixed failing values.

| Bench | Figures out of regulation |
|---|---|
| line_load, restart | vout_error_pct = 100 |
| dropout | dropout_mv = VIN at the start, in mV, and vout_peak_error_pct = 100 |
| quiescent | iq_ua = ignd_full_ua = 1000 |
| loop | every figure 0, also where the loop gain is negative at DC (positive_feedback = 1) |
| psrr | both figures 0 dB |
| load_step | undershoot_mv = 1200, iq_ua = 1000, and fom_ns from those |
| startup, powerup | peak_error_pct = settle_error_pct = 100, settle_time_us = the whole 249 us, inrush_ma = 1000 |
| line_step | both figures 100 |
| disabled | vout_mv = 1200 and vin_current_ua = 1000, where no DC state is found |
| zero | zero_khz = 0, and 0 too where the two voltages never cross between 100 Hz and 100 MHz |

The benches start the DC solve from the regulated point with a nodeset, and the restart bench starts it from VOUT = 0.47 V instead. `tests/test_operating_point.py` tests the check alone and feeds every bench toy circuits that cannot regulate.

### Solve sequence

Magic names the pieces of the extracted nets differently on every run, so ngspice orders its matrix differently, and a DC solve that converges on one extraction of a layout can fail on the next. No single set of solver options holds on every extraction, so every solve of a bench runs through one fixed sequence, and each step's result must pass the operating-point check before the bench measures.

| Step | Solve |
|---|---|
| 0 | the deck's own options: the nodeset at the regulated point, reltol 1e-4 and ngspice's usual chain of gmin and source stepping |
| 1 | the same with reltol 1e-3, and ngspice's Sparse 1.3 solver in place of KLU |
| 2 | a transient operating point alone, 2 ms in steps of 1 us, with reltol 1e-4, only where step 1 did not converge and left current in Cout |

Sparse 1.3 pivots in another order than KLU, and on one extraction of the block the restart bench at slow_cold, 3.6 V and 20 mA failed both of its steps with KLU and solved with Sparse 1.3 at the second. The sequence is written once, in `benches/solve_begin.inc` and `benches/solve_end.inc`, which open and close a loop around the bench's own analysis and check. Each bench prints how many solves it made (`solves`), how many needed a fallback (`solve_fallbacks`) and how many failed every step (`solve_failures`), and `.ci/run` prints the totals over the design's bench runs. A solve that fails every step leaves the bench's failing figures. The restart bench takes steps 0 and 1 only, which both start from its nodeset at VOUT = 0.47 V, because the transient step settles where the block starts up and would hide the second DC state that it looks for. The disabled bench counts only an unconverged solve as faulty, since a block that holds VOUT up with EN low is in a state of its own, which its figure judges. The start-up and power-up benches check their start against the disabled or unpowered block instead, with VOUT under 60 mV and under 1 uA into Cout.

A solve that converges to a DC state out of regulation takes no transient operating point, because that state is the block's own, and a transient from zero can stop on its time step there, which aborts the run. Such a solve reads the bench's failing figures, as the quarter-width fault needs. In a DC sweep, ngspice takes the transient operating point only where a point does not converge anyway. `tests/test_solve.py` shows both on a toy with two DC states, and shows step 2 running on a toy with no DC solution and held back where ngspice's own transient settles.

`make solve-study`, run after `make layout` and outside CI, extracts the layout three times with `signoff extract`, makes three fixed net orders of the first extraction (elements reversed, elements shuffled with a fixed seed, and every numbered piece of a net renamed), and runs the DC and AC benches on all six at every corner at 3.6 V, the loop at its five loads. It runs them with the first step alone, with the first step without the nodeset and with ngspice's reltol of 1e-3, and with the sequence, and with the sequence at 1.5 V too. `doc/reports/bench_solves.md` counts the solves that converged at once, needed a fallback or failed, with the time of each run. `tests/test_solve_study.py` tests its option sets, net orders and counts.

The benches shunt every node to ground with 1 TOhm (`.options rshunt=1e12`). Magic's substrate mesh joins some pieces of a net only through resistors of 1e10 to 1e15 Ohm, and on the extracted netlist of the compact layout the transient Newton solve stalled there. The load_step bench ran out of its 30 minutes at four corners, and the first 100 ns of its transient at typical took 67 s, against 0.6 s with the shunt. The shunt adds 4 nA to the quiescent current at typical. The disabled bench shunts with 10 GOhm instead. With EN low many nodes carry only femtoamps at cold, and at fs_cold_bcs and 1.5 V its DC solve with 1 TOhm failed, or ended on a transient that had not settled, on eight of the nine extractions we tried. One of those eight is of the layout before the driver cascode's bias diode, whose other extraction solved. The 10 GOhm shunts add about 0.15 uA per volt of VIN to its VIN current. The transient benches also put 1 fF from every node to ground, and the start-up, power-up and line-step benches integrate with Gear's method, because start-up runs at fast_cold stopped on a time step too small at nodes of the metal mesh on some extractions.

### Loop study

`make loop-stages`, run after a sign-off run and outside CI, splits the loop gain T at 10 kHz and 20 mA into the divider, the amplifier, the driver and the pass stage, at every corner and both ends of the line, on the netlist that the sign-off extracted. It also gives the open-loop VIN ripple at VOUT, ea_out and the gate, and the crossover, and writes them into `doc/reports/loop_stages.md`. `tests/test_loop_stages.py` checks each stage against a hand calculation on toy loops, and holds the sum of the stages to T within 0.5 dB on the schematic at slow_hot and 1.5 V.

### Pass-stage study

`make pass-stage`, run outside CI on the schematic netlist, closes the loop at each corner, VIN of 1.5, 1.6 and 1.8 V and four loads, then holds ea_out and forces VOUT from 1.15 to 1.25 V. The slope of the pass current gives the pass stage's output conductance, which the held gate diode must leave positive. It repeats 1.5 V and 20 mA over 40 mismatch samples at typical, slow_cold and sf_cold, and writes `doc/reports/pass_stage.md`. `tests/test_pass_stage.py` holds the deck to toy pass stages of known conductance and sign.

## Layout

`templates/magic/ldo.tcl.j2` says which device goes where, and `layout/library/place_route.tcl` draws it with Magic. Everything comes from the design point, so a new sizing redraws the block.

The pass device is a grid of its units, four by four, on the left of the block. Each unit's sources and drains join two Metal3 combs over its fingers. From each comb a serpentine leads to the TopMetal1 straps, in Metal4 on the VIN side and in Metal5 on the VOUT side, and its length sets the array's series resistance on that side to the design point's `vin_side_ohm` and `vout_side_ohm`, shared evenly by the units. The VIN straps join a bar on the block's top edge and the VOUT straps one on its bottom edge, where the two pins are. The gate runs in a Metal3 track above each row of units to the gate column. The hold's reference senses VOUT through its own column, which drops to the VOUT bar.

The rest of the block stands in rows to the right of a strip of Metal4 columns, one for each net that reaches more than one channel. Two neighbouring rows share the channel between them, and a net that both use gets one Metal3 track there. The amplifier's high-impedance nodes and ref_ramp are quiet nets, whose tracks and columns keep 1.2 um from their neighbours and lie next to the row that they serve. The ground's tracks and column are 2 um wide, because the driver's current flows in them past the foot of the divider. The input pair and the diode loads are split in halves and placed common-centroid (ABBA) with a dummy at each end, and the dummies' terminals are strapped to their own guard rings. The bleeders interleave in two rows. Each high-impedance node carries a label, so that the extracted netlist keeps its name. The start sink and its switch stand at the far end of row 1, beyond the ramp capacitor, because their node st follows VIN. Placed between the start device and the ramp, they raised the amplifier's input ripple by 4 to 5 dB at every corner in the loop-stage study of one extraction of each placement.

| Row, bottom to top | Devices |
|---|---|
| 1 | bias and its start device, reference ramp and the ramp capacitor, then the start sink and its switch |
| 2, 3 | the bleeders and the replica diode, interleaved |
| 4 | the loads, the second stage's input and cascodes, the driver and its cascode's bias diode, the hold's sink and its diode |
| 5 | the tail and its cascode, the input pair, the feed-forward capacitor, the fold diode and second-stage source with their cascodes, the replica, the hold's bias, the driver cascode's bias source, the cascodes' bias diode and sink, the hold's reference, the enable level shifter and inverter |
| 6 | the nulling resistor, the degeneration, gate and driver resistors, half the Miller capacitor, the gate diode, the bias resistor, the hold cascode |
| 7 | the feedback divider with its dummies, the other half of the Miller capacitor |

`tests/test_layout.py` checks the serpentine's sizing in tclsh against a hand calculation. The regulator layout report in `doc/reports` compares the block with the first layout.

## Status

The regulator is laid out as a compact block and extracted, with a 16,000 um pass device whose gate diode a cascode holds at the pass device's VSD (the held gate diode note in `doc/reports`). Its bias starts through a device that a copy of the bias current turns off, the amplifier's tail and fold mirror are cascoded from VIN, and a 6 pF Miller capacitor has a nulling resistor whose Miller side a triode on a copy of the pass current shunts, so that the zero follows the load (the fifth and sixth PSRR attempt reports). While VOUT is below about one NMOS threshold, a small detector holds that triode on, which keeps the loop from beating at the start of the reference ramp (the start beat report). The driver's cascode stands on its own bias diode and the bias start sink on VREF, so no row depends on EN's level within its 1.08 to 1.32 V. A `.ci/run` run of commit d2dcccb on a clean clone with Debian's Python 3.13, an empty HOME and all 8 cores on 27 December 2026 ended SIGNOFF OPEN. It passed DRC, LVS, extraction and all six planted faults, and its spec rows are met except those listed in `signoff/pending`. 26 of its 630 solves needed a fallback and none failed. The table gives that run.

| Row | Limit | Worst after extraction | Where |
|---|---|---|---|
| vout_accuracy | 1.5 % | 0.214 % | fast_hot |
| vout_accuracy_mismatch | 1.5 % | 0.650 % | typical, sample 24 of 40 |
| dropout | 200 mV | 84.8 mV | slow_hot |
| quiescent_current | 40 uA | 39.1 uA | fs_cold_bcs, 1.5 V |
| phase_margin | 45 deg | 52.2 deg | fast_hot, 3.6 V, 0.1 mA |
| ea_gain | 60 dB | 69.8 dB | fast_hot, 3.6 V, 0.1 mA |
| psrr_10k | -50 dB | -60.3 dB | slow_hot, 1.5 V, 20 mA |
| psrr_10k_mismatch, the project's own | -50 dB | -66.9 dB | typical, 1.5 V, 20 mA, sample 24 of 40 |
| dc_restart, the project's own | 1.5 % | 0.214 % | fast_hot, 1.5 V, 20 mA |
| node_wiring, the project's own | 30 fF | 347.8 fF on nbl, not met | every corner |
| pass_vin_side, the project's own | within 20 % of 0.65 Ohm | +1.6 % | fs_cold_bcs |
| pass_vout_side, the project's own | within 20 % of 0.65 Ohm | +0.03 % | fast_hot |
| startup_peak, the project's own | 1.5 % | 0.98 % | slow_cold, 0.1 mA |
| startup_settling, the project's own | 1 % | 0.16 % | slow_hot, 20 mA |
| startup_inrush, the project's own | 40 mA | 24.2 mA | fast_cold, 20 mA |
| powerup_peak, the project's own | 1.5 % | 0.22 % | slow_cold, 0.1 mA, 10 us VIN ramp |
| powerup_settling, the project's own | 1 % | 0.16 % | slow_hot, 20 mA, 10 us VIN ramp |
| powerup_inrush, the project's own | 40 mA | 24.3 mA | fast_cold, 20 mA, 10 us VIN ramp |
| line_step_error, the project's own | 1.5 % | 0.155 % | slow_hot, 3.6 V, 20 mA |
| disabled_vout, the project's own | 60 mV | 3.18 mV | fast_hot, 3.6 V, 0.1 mA sink, 2 kOhm near 0 V |

With EN high on a slower VIN ramp, such as 1 ms, VOUT overshoots past the 1.5 % bar, because the reference ramp ends before VIN has headroom, so raise EN once VIN is up. With EN low the disabled bench reads at most 2.15 uA from VIN, at fast_hot, 3.6 V, the load's share and about 0.55 uA in the bench's shunts included. VOUT with EN low is the block's leakage through the load and the feedback divider, so it rises with the load's resistance. At the locked corners the quiescent current is at most 34.2 uA, at fast_cold, 3.6 V. At the project's corner fast_cold_wcs the phase margin at 3.6 V and 20 mA is 70.9 deg. The zero moves from 28 to 52 kHz at 0.1 mA to 77 to 125 kHz at 20 mA over the corners and supplies (stretch row zero_frequency). The start-up settles within 75 us and the power-up within 81 us at the three start-up corners, and the block is 179,050 um2.

PSRR at 10 kHz is met at every corner and supply with 10.3 dB to spare, where attempt 5 read -48.2 dB at slow_hot, 1.5 V. The PSRR attempt reports in `doc/reports` record the six attempts. `signoff/pending` lists every part of the specification that is not met or not built yet.

## Packages

The package runs on Python 3.11 or later with numpy, scipy, spicelib, jinja2 and pygmid, all served by PyPI. pygmid brings matplotlib, tqdm and psf-utils with it, though the tables use only its `Lookup`. CI has run it on Python 3.11 and 3.13.

## Folders

| Folder | Contents |
|---|---|
| `urban_sizer/` | the package: limits, kit fit, gm/ID tables, equations, sizer, rendering, ngspice runner, command line |
| `templates/` | Jinja2 templates of the schematics and the Magic layout script |
| `design/` | the design points and the kit fit (generated, committed) |
| `xschem/` | the rendered schematics and symbols (generated, committed) |
| `layout/` | the rendered layout script (generated, committed) |
| `layout/library/` | the hand-written layout library, the row placer and router, and the EXTBlock step |
| `benches/` | the ngspice decks that the sign-off runs |
| `studies/` | ngspice decks of the design review's own runs, outside the sign-off |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest, with inputs in `tests/cases` and planted faults in `tests/faults` |
| `doc/` | design notes and the design review table |
