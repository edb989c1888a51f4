Design review findings
======================

The design review of the plan was written before any block was built, and its findings come from
three sides: ordinary operation, limits and mode changes, and the budgets. This table keeps each
finding with the change it made and the test or run that covers it. A finding whose test is not
built yet says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A class-A driver with a current-source pull-up left the gate at 4 to 34 MOhm, so the gate pole
       sat at 0.6 to 3.6 kHz inside every crossover, and the gate could not rise above VIN - 0.35 V,
       which lets VOUT run away at fast_hot and 0.1 mA.
     - critical
     - Current-mode driver. A PMOS diode of 1/N of the pass width shares the gate, so the gate
       impedance is 1/gm of the diode and the gate follows VIN. An rppd resistor from the gate to VIN
       holds the light-load gate pole up.
     - The sign-off's phase_margin row on the extracted netlist at every corner, both supplies and five
       loads. ``tests/test_review_loop.py`` prints VIN - v(gate) at fast_hot and 0.1 mA (0.29 V at
       1.5 V and 0.28 V at 3.6 V on the schematic) and v(gate)/v(ea_out) beside the loop figures.
   * - 2
     - PSRR of -50 dB at 10 kHz, slow_hot, VIN 1.5 V and 20 mA needs a loop gain of 150 at 10 kHz and
       a 1.5 to 2 MHz crossover, while the FB node and the bled diode nodes sit at 2 to 14 MHz, so the
       phase margin at 3.6 V, 20 mA and slow_cold fails.
     - critical
     - The sizer's pole model solves PSRR and phase margin together, with the wiring capacitance of
       the layout. The FB pole is lifted by a feed-forward capacitor across R1. The extracted layout
       put 100 to 200 fF of wiring on each amplifier node, which cost 30 deg of margin at 20 mA, so a
       300 Ohm resistor now degenerates the driver and lowers the 20 mA crossover, and the PI zero
       moved to 25 kHz.
     - The sign-off's phase_margin and psrr_10k rows, and ``tests/test_review_loop.py`` at slow_hot,
       slow_cold and sf_cold with the AC run of v(fb)/v(vsense). The phase margin is met. PSRR at
       1.5 V stays open (pending ``ldo:spec:psrr_10k``), and the three PSRR attempt reports record
       why.
   * - 3
     - An hv PMOS input pair needs 0.69 to 0.77 V of VSG at slow_cold, so the tail starves before
       VIN reaches the 1.39 V dropout point and the dropout reads 226 to 270 mV.
     - critical
     - A thin-oxide sg13_lv_pmos pair in its own well, and bleeders that mirror a replica of the tail.
     - ``tests/test_review.py`` runs the dropout bench at slow_cold and sf_cold on the schematic
       netlist and prints the tail and diode currents at VIN = 1.39 V and the highest VOUT. It also
       sweeps VIN from 1.2 to 1.5 V at 0.1 and 20 mA at slow_cold. In the run of 24 December 2026
       the tail kept 2.75 uA of its 4 uA at slow_cold and each diode 0.145 uA of its 0.2 uA, and VOUT
       never rose above 1.2 V.
   * - 4
     - A saturated replica current limit reads 1.55 to 1.87 times the pass current and trips inside
       the dropout measurement at slow_hot.
     - major
     - No replica limit. The driver's sink clamp sets the short-circuit current.
     - The first cut has no replica limit. The sign-off's dropout row runs at slow_hot and fs_hot
       on the extracted netlist. ``tests/test_review_loop.py`` holds VOUT at 0 V at fast_cold and
       reads 102.8 mA, twice the 52 mA that N times the planned clamp gives, because the cascode
       clamp is sized at slow_hot only (pending as a failing test).
   * - 5
     - Start-up charged 100 nF through the current limit with 5% margin, and the saturated amplifier
       then recovered late with VOUT about 10% high.
     - major
     - EN starts a reference ramp inside the block, so the loop regulates all the way up.
     - The ramp is in the first cut. The startup bench belongs to the trimmed regulator, which is not
       built yet (pending ``ldo_trim:*``).
   * - 6
     - LVS compared a netlist rendered from the design point, never the xschem schematic, so a
       mis-wired schematic passed CI.
     - major
     - xschem netlists the rendered schematic in batch, and that one netlist serves LVS, the quick
       checks and the benches.
     - The fault that moves one wire in the schematic template, which must fail lvs.
   * - 7
     - The DAC's sigma(INL) formula had no defined string length, so the 30% agreement was undefined.
     - major
     - INL at code 16 against the line through codes 0 and 31, giving sigma(INL) = 2.78 s.
     - Not built yet: the DAC Monte Carlo and the end-resistor unit test (pending ``trim_dac:*``).
   * - 8
     - The locked tables imply about 310 runs, and 0.7 ms start-ups of up to 1,200 devices would
       take up to 1.8 hours on 2 cores.
     - major
     - A 100 us start-up, each bench's measured time in the CI time table, and a total under
       45 minutes on 2 cores.
     - CI prints the wall time of each sign-off run. The CI time note keeps each bench's time and the
       total that the locked rows and faults imply on 2 cores.
   * - 9
     - The quarter-width fault at slow_hot drove VOUT below ground through an ideal sink, the
       dropout measure found nothing and ngspice voided the run.
     - minor
     - The dropout sink folds back below 0.2 V, and where VOUT never regulated the bench prints
       1.5 V - VOUT(1.5 V).
     - The fault ``pass_quarter_width`` must fail ``spec:dropout``, and in the sign-off run of
       24 December 2026 that closed the loop rows it read 1,339 to 1,413 mV with no voided run. ``tests/test_review.py`` puts the
       pass device at 900 um (``tests/cases/pass_900um.toml``) and reads 1,442 mV at slow_hot.
   * - 10
     - The amplifier gain was taken at the gate, after the driver, which would pass 60 dB with an
       amplifier of a few dB.
     - minor
     - ea_gain is taken from the amplifier's differential input to ea_out, in the loop bench's
       current injection, where a path from VOUT into ea_out cannot swamp it.
     - The loop bench prints ea_gain_db and gate_over_ea_db side by side, and the sign-off's ea_gain
       row holds it at every corner, supply and load. ``tests/test_benches.py`` reads 999 on a toy
       loop with a path of 0.5 uS from VOUT into its amplifier node, where the voltage injection
       read 2000.

Second review of the plan
-------------------------

A second reading of the plan and the specification found four more cases. Nothing of the trim DAC or
the trimmed regulator is built yet, so three cases stand as rules in the descriptions of their open
items in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Status
   * - 1
     - The trimmed regulator replaces the fixed divider with the DAC string and so loses the
       feed-forward capacitor across R1, and no row holds its phase margin.
     - Not built yet. The open item of the trimmed regulator requires the capacitor from VSENSE to
       FB inside ldo_core and the loop bench at codes 0, 16 and 31, held to 45 deg.
   * - 2
     - A finger-merged netlist may drop the wiring resistance and half the capacitance, so dropout
       and phase margin could pass in sign-off and fail in silicon.
     - Already handled. The sign-off simulates Magic's full RC extraction of the layout and no merged
       netlist. The wiring showed up in it: before the driver was degenerated, dropout at slow_hot rose
       from 101 mV on the schematic to 129 mV, and the phase margin at 20 mA fell by 30 deg.
   * - 3
     - A DAC with its decoder reversed keeps its DNL and monotonic rows and can pass a start-up at
       code 16.
     - Not built yet. The open item of the trim DAC requires the tap ratios at codes 0 and 31 against
       their design values, and that of the trimmed regulator a start-up at code 24.
   * - 4
     - A trim write while the regulator is enabled has no defined effect, and each plausible reading
       passes the start-up bench.
     - Not built yet. The open item of the trimmed regulator requires that, while enabled, the code
       moves one LSB per step toward the register value in either direction, tested in Icarus.

Third review of the plan
------------------------

The third review measured the extracted regulator at the locked corners, split the loop gain at low line
into its stages, and tried the plan's PSRR remedy by simulation. The table lists the findings that we
have worked on, with what was built and what stays open, and every miss stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A copy of the driver sink pulling the driver current over 10 to 40 from the bias node raised
       the slow_hot loop gain no more than the fast_cold crossover, because the driver current at
       20 mA differs by 5% between the two, and its second loop oscillated at fast_cold, 3.6 V, 20 mA.
     - critical
     - No adaptive bias. The gate diode is held at the pass device's VSD by a cascode whose gate sits
       one reference VSG below VOUT, with the pass device at 16,000 um. The PI zero that follows the
       load and the quiet amplifier supply come next.
     - PSRR attempt report 4 carries the loop-stage table (amplifier, driver, pass stage, divider and T
       at 10 kHz at every corner, and the crossover) of the sign-off run of commit a7bd36f. At slow_hot,
       1.5 V, 20 mA T rose from 30.0 to 39.7 dB and PSRR from -28.9 to -41.7 dB after extraction; the
       row stays open in ``signoff/pending``.
   * - 12
     - The extracted block read a loop gain at 10 kHz of 30.5 dB at slow_hot, 1.5 V, 20 mA against
       34.8 dB on the schematic. A lumped 0.63 Ohm on the VIN side and 0.70 Ohm on the VOUT side of
       the pass device reproduced the extracted figure, while 100 fF more on every high-impedance
       amplifier node changed it by 0.0 dB. That node capacitance, 111 to 190 fF, cost about 22 deg
       of phase margin at fast_cold, 3.6 V, 20 mA instead.
     - major
     - The array's series resistance is a design value. The design point records 0.65 Ohm a side,
       the pole model puts it in series with the pass device's source and drain, and the layout
       draws it as a serpentine in every unit of a four by four array. The compact layout labels
       each high-impedance node and keeps it as a quiet net.
     - The project's own parasitics bench reads both from the extracted netlist in every sign-off run,
       for the rows pass_vin_side and pass_vout_side (the design value within 20%) and node_wiring (30
       fF), and the fault vin_serpentine_doubled must fail pass_vin_side. In the sign-off run of commit
       a7bd36f on 25 December 2026, with the 16,000 um pass device, the sides read 0.622 and 0.603 Ohm
       and the worst node, nbl, 332.5 fF, so node_wiring stands open in ``signoff/pending``, and the regulator layout report gives each
       node and the reasons. ``tests/test_parasitics.py`` holds the script to small netlists in
       ``tests/cases`` and to a wire drawn in Magic, and ``tests/test_poles.py`` the model to a hand
       calculation of the degenerated pass device.
   * - 13
     - With the bench's current-source load the open-loop ripple at 1.5 V is about 0 dB, so PSRR is
       1 over the magnitude of 1 + T, and -50 dB needs T(10 kHz) of 53 dB.
     - major
     - The held gate diode cancels most of the pass device's output conductance. The pass-stage study
       forces VOUT with ea_out held and keeps that conductance positive at every corner, VIN of 1.5
       to 1.8 V, four loads and 40 mismatch samples, because past the null the loop has a
       right-half-plane pole. The loop bench now reads no margin where the loop gain starts out
       negative.
     - The loop-stage study prints T, the open-loop ripple at VOUT and ea_out and the crossover at
       every corner (``make loop-stages``). In the sign-off run of commit a7bd36f the open-loop ripple
       at 1.5 V is +2.9 to -6.1 dB, set mostly by the amplifier's own VIN ripple at ea_out (-23.5 to
       -38.9 dB); the held gate diode note gives the numbers. The pass-stage report (``make
       pass-stage``, schematic of commit 09ad6cf) reads at least 0.30 mS over mismatch.
       ``tests/test_pass_stage.py`` holds the study to toy pass stages of either sign, and
       ``tests/test_benches.py`` the loop bench to a toy with its amplifier's inputs swapped.
   * - 14
     - The loop bench on the extracted block at ff, -40 C, 3.6 V, 20 mA read 43.4 deg with res and
       cap at wcs, against 50.7 deg at the locked fast_cold, whose res is at bcs.
     - major
     - The project's own configuration adds that crossing as the corner fast_cold_wcs, and the
       compact layout's lighter nodes restore the margin.
     - The sign-off's phase_margin row at fast_cold_wcs, both supplies and five loads. In the sign-off
       run of commit a7bd36f on 25 December 2026 the least margin there is 58.5 deg, at 3.6 V and 20 mA,
       and at the locked fast_cold 64.2 deg. The loop bench on a new drawing of the first layout (commit
       7b3794e) read 43.4 deg at the new corner and 50.7 deg at fast_cold.
   * - 15
     - VOUT held at 0 V at fast_cold, 3.6 V drew 102.8 mA against the 52.3 mA that N times the
       planned clamp gives, because the clamp was sized at slow_hot only.
     - minor
     - Not fixed. The clamp is still the driver's cascode, whose gate its bias diode holds at 1.17 to
       1.31 V, so it follows the NMOS corner and the cascode's drain voltage. In a short circuit the hold
       cascode conducts and the gate diode is plain, so the current follows the plain diode's ratio.
     - ``tests/test_review_loop.py`` holds VOUT at 0 V at every locked corner at 1.5 and 3.6 V on the
       schematic and asks for 51.3 mA within 30%. In the run of 26 December 2026 it read 51.4 to
       103.1 mA, and nine of the 14 cases miss; they stand as one listed case in ``signoff/pending``.
   * - 16
     - When gmin and source stepping both fail, ngspice 45 runs a short transient and hands its last
       step to the analysis as the operating point, and the benches measured that state as if it
       regulated. In a run of 25 December 2026 on the schematic netlist at typical, 3.6 V and 2 mA,
       the loop bench printed 83.2 deg at 1.03 MHz from such a state, with VOUT at 0.459 V, ref_ramp
       at 0.247 V and 4.7 mA flowing into Cout. Started from the regulated point, the same run reads
       80.3 deg at 635 kHz.
     - critical
     - Every bench checks the operating point that it measures (VOUT within 2% of 1.2 V, ref_ramp
       within 1% of VREF, under 1 uA into Cout read across its ESR) and prints a failing number where
       one is off. The benches start the DC solve from the regulated point, and the project's own
       restart bench starts it from VOUT = 0.47 V at every corner, both supplies and both ends of the
       load.
     - ``tests/test_operating_point.py`` holds the check to a case just past each limit and to a bad
       point first and last in a sweep, and feeds every bench a toy with no DC operating point, a toy
       without ref_ramp and a toy that settles 2.1% high. The sign-off's ``dc_restart`` row holds the
       restart bench at every corner.
   * - 17
     - The PSRR evidence was for a 16,000 um pass device, and the plan had sized 4,000 to 8,000 um.
       At 8,000 um no offset of an ideal hold amplifier met -50 dB at fs_hot without a quiet
       amplifier supply.
     - major
     - The block keeps the 16,000 um pass device, and the amplifier's supply side is cascoded.
     - The fifth PSRR attempt report runs the drawn block at 16,000 um after extraction, with the
       open-loop ripple at ea_out and the amplifier's input-referred ripple in its loop-stage table.
   * - 18
     - The start-up at slow_cold, 1.5 V, 0.1 mA overshot to 1.233 V and settled only after about
       130 us.
     - major
     - The reference ramp takes 50 us instead of 25 us. At 25 us the loop lagged the ramp by about
       40 mV and VOUT ran past 1.2 V by up to 3.8% on the extracted block where the ramp stopped,
       with or without the held gate diode.
     - The project's own start-up and power-up benches and their rows at slow_cold, slow_hot and
       fast_cold at 0.1 and 20 mA: overshoot within vout_accuracy's 1.5%, settling within 1% and inrush
       under 40 mA. In the sign-off run of commit a7bd36f the worst overshoot is 0.92% and the longest
       start-up 88 us, both at slow_cold; the start-up ramp report compares both ramps at every corner.
       The fault start_device_removed fails startup_settling.
   * - 19
     - At 3.6 V the gate sits 1.6 to 2.2 V above VOUT, so a VOUT-referred cascode conducts and an
       offset amplifier in thin oxide would see more than its 1.6 V limits.
     - minor
     - Every device of the hold is thick-oxide, and the hold is a level shift from VOUT rather than an
       amplifier, so at high line its cascode's gate stays one reference VSG below VOUT, a defined
       state. The common-gate amplifier tried first made the DC solve fall back to a transient in 2 of
       96 loop runs.
     - The project's own line-step bench drops VIN from 3.6 to 1.5 V in 10 us at fast_cold and slow_hot
       at 0.1 and 20 mA, and its row holds VOUT within vout_accuracy 50 us later. In the sign-off run of
       commit a7bd36f the dip is 0.85% at worst. The short-circuit case above runs with the plain
       diode at every corner. The SOA check is part of the own rule script, not built yet.

Fourth review of the plan
-------------------------

The fourth review ran the regulator's sign-off twice on fresh clones of commit 31ee382, both ending
SIGNOFF FAIL on a DC solve that fell back to ngspice's transient operating point, and read the
changed PSRR plan against the measured stage table. The table lists the findings on the benches'
solves, the set-up and the amplifier's supply, which we have worked on. Findings 22 and 27, on the
load-following zero, are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The benches' DC solves passed or failed with the extraction's net names. Two fresh sign-off
       runs of one commit failed at psrr and line_step at fast_cold, 3.6 V, 20 mA, and at the loop at
       slow_cold, 3.6 V, 0.1 mA, where an earlier run had passed, and no single set of solver options
       held over six extractions.
     - critical
     - Every solve of a bench runs through one fixed sequence: the deck's own options, then reltol
       1e-3, then a transient operating point of 2 ms alone where the second step did not converge.
       A converged state out of regulation keeps its failing figures. Each result must pass the bench's
       operating-point check before the bench measures, and each bench prints its solves, the
       solves that needed a fallback and those that failed every step, which CI sums over the run.
       On an extraction where psrr at fast_cold, 3.6 V, 20 mA fell back to ngspice's transient with
       the old options, the second step solved it and read -57.9056 dB, against -57.9057 dB on the
       extractions that converged at once.
     - ``make solve-study`` runs the DC and AC benches at every corner on three fresh extractions and
       three fixed net orders of one, with the old options, none and the sequence, and the bench
       solves report counts the solves. ``tests/test_solve.py`` feeds the benches a toy with two DC
       states and a toy with none. The bench solves notes in ``doc/reports`` give three fresh
       sign-off runs of one commit.
   * - 21
     - A fallback from another start can replace a second DC state that the restart bench looks
       for, so dc_restart could not fail.
     - major
     - The restart bench takes steps 0 and 1 of the sequence, which both start from VOUT = 0.47 V,
       and never the transient step, and each other bench checks its result against its own target.
       ngspice's own short transient after a failed solve leaves current in Cout, which the check
       refuses. A single solve, as first built, failed on one fresh extraction in the project's CI
       run of commit fae9e6b, at fast_cold, 3.6 V, 20 mA, where the second step converged from the
       same start.
     - ``tests/test_solve.py`` feeds the restart bench a toy with two DC states, which reads 100%,
       and shows that the same toy regulates after a transient operating point. A DC sweep takes the
       transient operating point only where a point does not converge, so the line and load bench on
       the same toy fails every step and reads 100% too.
   * - 25
     - On a machine whose ``python3`` is the operating system's own, ``pip install`` is refused
       with "externally-managed-environment", so the README's two commands did not set up a fresh
       machine.
     - minor
     - ``make`` installs the package and its test extras into the project's own virtual
       environment, ``.venv``, which every make target, the parasitics bench and ``.ci/run`` use.
       ``.ci/run`` installs the operating system's venv package where Python lacks ensurepip.
     - ``.ci/run`` on a clean clone with Debian's Python 3.13 first on PATH and an empty HOME, and
       on one with pyenv's Python 3.11; the README's Packages section names both.
   * - 23
     - Ripple currents inside the amplifier reach ea_out through the same network as its input
       signal, so no loop gain lowers them, and the plan's target at ea_out was read at 15 pF.
     - critical
     - The target is input-referred: the open-loop ea_out ripple less the amplifier's gain at
       10 kHz, under -62 dB at every corner at 1.5 V.
     - ``make loop-stages`` prints the amplifier's input ripple at every corner and both supplies,
       and ``tests/test_loop_stages.py`` holds it to a hand calculation on a toy loop and holds a fresh
       extraction to -62 dB at every corner at 1.5 V. The fifth and sixth PSRR attempt reports give the
       table after extraction.
   * - 24
     - A quiet rail for the amplifier has no headroom at 1.5 V, where the tail's drain sits at
       1.06 V at slow_cold.
     - major
     - Cascodes on the tail and on the fold mirror, at four and eight times their devices' W/L, with
       their gates on one small diode fed from the hold's NMOS bias. On the schematic, a cascode on
       the bias source's own branch made the restart solve fail and psrr need the transient step at
       slow_cold, 1.5 V, and cascodes on the replica and ramp tails as well lowered PSRR by 0.5 to
       1.6 dB, so none of those was kept.
     - ``studies/supply_headroom.sp`` sweeps VIN from 1.5 to 1.2 V at 20 mA and prints the tail and
       replica currents and the load diodes' share of their branch at 1.5 V and at the dropout point,
       and ``tests/test_supply_headroom.py`` holds its top point to the design point. The fifth PSRR
       attempt report gives slow_cold and fs_hot.
   * - 26
     - The bias start device, on from EN, conducted at 1.5 V and fed VIN ripple into the bias.
     - critical
     - The start device pulls s1 up from VIN only while a copy of the bias current, twice the
       diode's, loses to a weak thin-oxide sink on VREF behind a switch on EN. Once the bias runs the
       copy's drain sits within 20 mV of VIN at every corner and supply on the schematic, so the start
       device is off.
     - The start-up, power-up and restart benches at every corner, both supplies and both loads on
       the schematic, the sign-off's start-up rows, the loop-stage study's input ripple, the fault
       start_device_removed, and ``tests/test_ldo.py`` for the sink's current against a direct
       operating point.
   * - 22
     - With a quarter of the Miller capacitor, a zero that follows the load as the square root of a
       1/2000 copy sits near 40 kHz at 0.5 mA, and the margin at 0.5 mA and 3.6 V at the cold corners
       falls to about 37 to 48 deg.
     - major
     - The zero follows the load weakly, through a 1/26,700 copy of the pass current, and the loop
       bench runs at 0.5 mA at every corner in the sign-off beside 0.1, 2, 8 and 20 mA.
     - The sign-off's phase_margin row at every corner, both supplies and five loads, and the zero
       bench's zero_frequency row at 0.1, 0.5 and 20 mA. The loop bench at 0.2, 0.5 and 1 mA at
       slow_cold, sf_cold and fast_cold_wcs, 3.6 V, outside CI, is in the sixth PSRR attempt report.
   * - 27
     - No fixed nulling resistor keeps 45 deg at every load with the smaller Miller capacitor, because
       light loads want the zero low and heavy loads want it high.
     - major
     - The nulling resistor is split. Its Miller side is shunted by a triode hv NMOS whose gate stands
       on a long hv NMOS diode, fed by the copy of the pass current, on a copy of the d_ref level. With
       the triode on the d_ref side, as the review drew it, ngspice's DC solve needed a fallback or
       failed at 13 of 80 loop points at 3.6 V on the schematic; on the Miller side it needed none. The
       review's lv triode and diode let the triode's gate current, which follows the pass gate, into
       d_ref, and the amplifier's gain read 61.9 dB at fast_hot, 1.5 V, 20 mA after extraction. The
       Miller capacitor is 6 pF, not 3.76 pF, because at 3.76 pF the extracted block started with bursts
       of pass current of up to 48 mA against the start-up and power-up inrush limit of 40 mA.
     - The zero bench (``benches/zero.sp``) reads where the capacitor's and the resistor's voltages
       are equal, and ``tests/test_benches.py`` holds it to 1 / (2 pi R C) on a toy. The sign-off's
       phase_margin, zero_frequency, startup_inrush and powerup_inrush rows, the fault miller_tenth,
       and ``tests/test_poles.py``, which holds the pole model to a fresh extraction at slow_hot,
       1.5 V and fast_cold, 3.6 V.
   * - 28
     - EN at 1.08 V starved the driver's cascode at slow_cold, with 263 mV of dropout and -26.0 dB of PSRR.
     - critical
     - The cascode's gate stands on a bias diode, the start sink on VREF.
     - Benches at dvdd, ``tests/test_enable_level.py``.
   * - 29
     - Quiescent current read 40.4 uA at fs, -40 C with rppd and cap at bcs, against 40 uA.
     - minor
     - A 32.8 kOhm gate resistor in place of 30.3 kOhm.
     - The project's corner fs_cold_bcs.
