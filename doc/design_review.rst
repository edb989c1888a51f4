Design review findings
======================

The plan of the regulator was reviewed once, before any block was built, from three sides: ordinary
operation, limits and mode changes, and the budgets. This table keeps each finding with the change it
made and the test or run that covers it. A finding whose test is not built yet says so, and its item
stands in ``signoff/pending``.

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
     - Built in the first cut of the regulator. The loop bench at 0.1 and 20 mA and the line_load
       print of VIN - v(gate) at fast_hot are not built yet (pending ``ldo:spec:phase_margin``).
   * - 2
     - PSRR of -50 dB at 10 kHz, slow_hot, VIN 1.5 V and 20 mA needs a loop gain of 150 at 10 kHz and
       a 1.5 to 2 MHz crossover, while the FB node and the bled diode nodes sit at 2 to 14 MHz, so the
       phase margin at 3.6 V, 20 mA and slow_cold fails.
     - critical
     - The sizer keeps the full pole list and solves PSRR and phase margin together. The FB pole is
       lifted by a feed-forward capacitor across R1.
     - Not built yet: the psrr and loop benches, the pole model and its test against an AC run
       (pending ``ldo:spec:psrr_10k`` and ``ldo:spec:phase_margin``).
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
       on the extracted netlist. The short-circuit run is not built yet (pending
       ``ldo:spec:phase_margin``, whose issue carries it).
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
     - CI prints the wall time of each sign-off run, and ``doc/ci_time.md`` keeps each bench's
       time and the total that the locked rows and faults imply on 2 cores.
   * - 9
     - The quarter-width fault at slow_hot drove VOUT below ground through an ideal sink, the
       dropout measure found nothing and ngspice voided the run.
     - minor
     - The dropout sink folds back below 0.2 V, and where VOUT never regulated the bench prints
       1.5 V - VOUT(1.5 V).
     - The fault ``pass_quarter_width`` must fail ``spec:dropout``, and in the sign-off run of
       24 December 2026 it read 270 to 1,374 mV with no voided run. ``tests/test_review.py`` puts the
       pass device at 900 um (``tests/cases/pass_900um.toml``) and reads 1,442 mV at slow_hot.
   * - 10
     - The amplifier gain was taken at the gate, after the driver, which would pass 60 dB with an
       amplifier of a few dB.
     - minor
     - ea_gain is taken from the amplifier's differential input to ea_out.
     - Not built yet: the loop bench (pending ``ldo:spec:ea_gain``).
