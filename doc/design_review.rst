.. ----------------------------------------------------------------------------
.. design_review.rst : plan review findings and their coverage
.. ----------------------------------------------------------------------------

==================================
LIEDA plan review: findings
==================================

1. Findings of the first review
===============================

The plan was reviewed against the specification before any design work.
Each finding below holds a failing case, its severity, the fix that the plan
now carries, and the test or run that covers it. "Not yet" names the part
whose arrival will cover it. The figures in the failing cases are the
reviews' own estimates by calculation, not runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Code 1023 decoded as "ROWE at the row of tap 64" wraps to row 0, so
       BUSE reaches taps 0 and 64 and code 1023 reads 480 LSB low.
     - High
     - k = 63 decodes to COL0, ROWO7 and TOP with no ROWE. Tap indices use
       seven bits.
     - The bus check in every operating-point deck (loop, noise), which fails
       unless each bus reaches exactly one tap, and the loop bench at code
       1023, and the linearity bench, which checks every point's taps and
       holds code 1023 against its model. The logic bench, which checks
       codes 1008 to 1023 against a tap map of its own and TOP at every
       code.
   * - R2
     - The mutual string resistance between adjacent taps adds a
       code-dependent delay that no per-tap resistor cancels, 51 dBc at
       R_u = 634 ohm.
     - High
     - R_u of 65 ohm or less from four 5.73 um segments in parallel.
       Compensation sized from the whole loaded network.
     - The delay-against-code print of the compensation script at tt and
       ss_cold (its 0.15 ns budget is still missed and listed as open), and
       the sine bench at every corner.
   * - R3
     - A standard nfet_01v8 switch has no overdrive at the top tap at
       ss_cold, and its resistance rises about 40 times.
     - High
     - nfet_01v8_lvt switches.
     - The tapsel block run of switch resistance against tap voltage, and the
       sine bench at ss_cold. The switch-change share of the budget (0.04 ns) is missed at
       the slow corners and listed as open.
   * - R4
     - The d_cosim shim reads output bits above 31 as bits 0 to 11.
     - High
     - Two wrapper instances of the controller, each with vectors of at most
       32 bits.
     - The loop-back test, which walks a single one across every output bit
       of both vector widths through d_cosim and the bridges.
   * - R5
     - d_cosim does not run at the operating point, so .op, .ac and .noise
       decks see every switch open and both enables low.
     - High
     - Operating-point decks drive lieda_core's switch lines from a decode
       table written by a Verilator run of the RTL at build time.
     - The enable and bus checks in the loop and noise decks and at every
       operating point of the linearity bench.
   * - R6
     - The supply rows leave out the controller, whose clock runs in
       power-down.
     - High
     - A clock gate stops every register, the PD synchroniser included
       (R15). The sleep and active benches simulate the synthesised
       controller as kit standard cells.
     - The active and sleep benches, whose macro (spice/lieda_gates.spice)
       holds the flow's synthesis of the RTL as 191 kit cells.
   * - R7
     - The start-up branch of the bias conducts into the power-down clamps.
     - Medium
     - A standard-threshold series switch in the start-up branch opens with
       the clamps.
     - The sleep bench at ff_hot and the startup bench.
   * - R8
     - With two cycles of latency, 128 updates fill only 126 output periods
       of the window.
     - Medium
     - The code sequence runs from the start of the run and the window is
       the 128 periods from the first update 2 us after the PD capture edge.
     - The unit test in which an ideal staircase of the test sine reads
       70.2 dBc, and the sine bench.
   * - R9
     - Clocked transients for the linearity samples do not fit CI.
     - Medium
     - One operating point per code through lieda_core.
     - The linearity command bench, one dc sweep over 41 codes in half-code
       steps a sample: 59 s alone at tt and 109 s on average beside the
       other jobs in the run of 7828666, with the string, banks and bias
       extracted, against the aim of about 20 s, which stays on the open
       list. The CI time is recorded in the README.
   * - R10
     - Gate load moves between the buses with the fine code.
     - Medium
     - Gate-source charge is bootstrapped by the follower, and the remaining
       gate-drain and gate-body load is budgeted as 8 C_gd R_T < 0.04 ns.
     - The amplifier's input load in the compensation script, and the sine
       bench. With the moving load of 2.31 fF a pair and the longest
       compensation resistor, 8 C R_T is about 0.03 ns, inside its 0.04 ns
       share (a calculation on the amplifier block run's load).

2. Cases of the second review
=============================

A second reading of the plan and the specification gave three more cases.
Each was checked by the shortest run that shows it, as the table states.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Skew between routed switch lines moves the update instant with the
       code. Rows 4 to 7 late by 0.5 ns at ss_cold give a second harmonic
       near -59 dBc, and no budget entry or row sees it.
     - High
     - Switch-line arrival spread gets a 0.03 ns share of the delay budget,
       the flow constrains it with an output window, and every line leaves
       a reset flop with no inverter behind it.
     - The flow bench, which prints the slow-corner spread (0.256 ns over
       both edges, 0.097 ns rising), and ``make skew-sine``, which applies
       each line's routed delay in the sine bench at ss_cold (66.9 dBc). The
       share was missed until the retiming of the drawn-core stage (R21 to
       R24): the flow now spreads the lines over 0.265 ns, the latches pass
       them at one instant, the spread run reads 0.0187 ns at ss_cold and
       ``make skew-sine`` 69.63 dBc against the sine bench's 69.52.
   * - S2
     - A clock gate that closes on the edge where the synchronised PD rises
       freezes the enables and the wake-up count, so the macro stays on in
       power-down or wakes at once on the next release.
     - High
     - The gate stays open until the count, both enables and READY are
       clear.
     - The row sleep_after_activity, which requires OUT to fall by 0.7 V
       once the macro powers down after converting at code 1023, the wake
       bench's second wake-up at code 0 after that power-down, and the sleep
       bench, entered from conversion. The logic bench's second wake-up
       after conversion and its PD pulses during wake-up, checked edge by
       edge.
   * - S3
     - A bias that never starts after a supply ramp reads near 0 us in a
       bench that times the current to its own final value.
     - Medium
     - The startup bench fails unless the final current lies within a
       stated band of the intended bias current.
     - The row bias_running, which holds the final bias current of both
       start-up cases within 20 to 80 uA, and the startup bench, which
       prints an error line outside that band.

3. Review of the drawn-string stage
===================================

The first landing and the revised plan for corners, mismatch, the drawn
string, the model and the controller's flow were read once more against the
specification. The failing cases below are the review's own calculations
and readings of the first landing's runs. The last column names what covers
each case now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The wake bench timed wake-up from the PD capture edge, up to one
       clock period after PD is released at the pin.
     - Medium
     - Wake-up is timed from PD crossing VDD/2 at the pin.
     - The wake bench, which measures both wake-ups from the PD crossings
       (release_high_s, release_low_s) and keeps the second wake-up and the
       sleep_after_activity row.
   * - R12
     - Five segments a unit read 66.3 ohm at ss_cold and 69.7 ohm at ss_hot,
       above the 65 ohm bound.
     - Medium
     - Six segments a unit.
     - The string_unit block run: 49.9, 55.3, 58.1 and 44.0 ohm at tt,
       ss_cold, ss_hot and ff_hot.
   * - R13
     - The specification draws the banks as transmission gates, and the
       banks are NMOS pass gates.
     - Medium
     - The banks stay NMOS pass gates, and the datasheet says so.
     - The tapsel_ron block run, whose complementary variant (a 20 um
       pfet_01v8_lvt half at 0.35 um beside a 20 um row switch) adds 3.4 to
       16 % of conductance at 0.75 V and none below 0.5 V.
   * - R14
     - The compensation sizing equalised a surrogate step, and by its own
       figure sized resistors did worse than equal ones.
     - High
     - Sizing on the test sine's steps as they happen, with the moving
       amplifier load and the extracted wire capacitance.
     - The sizing script's own figure with sized and equal resistors, and
       the transistor delay table of ``make delay-report`` at tt and
       ss_cold. The 0.15 ns budget is listed as open.
   * - R15
     - The clock that runs in power-down would break the power-down row
       once the synthesised controller enters the sleep bench.
     - High
     - Only the clock-gate latch sees CLK in power-down. PD drives the
       gate's enable directly and the synchroniser runs on the gated clock.
     - The ctrl_sleep block run of the synthesised controller alone at
       ff_hot (0.854 uA in power-down with D toggling, kit cell netlists,
       ``signoff sim`` on 107211b), the sleep bench with
       the kit-cell controller and its powerdown_current row, and the logic
       bench, which fails on any gated clock edge in power-down once the
       sequencer has cleared.
   * - R16
     - A unit missing one segment gives about 0.2 LSB of DNL, which the DNL
       row passes.
     - High
     - The fault is aimed at the INL row, and the layout script draws the
       segments that the schematic lists.
     - The planted fault string_unit_five_segments. The inl row caught it
       (1.83 to 2.88 LSB over 80 samples in the CI run of f658f94), and it
       is now aimed at string_inl in the string's own configuration, whose
       80 samples take seconds where the linearity bench's take minutes.
   * - R17
     - The agreement row passes a model without settling.
     - High
     - Own agreement rows at ss_cold and with equal resistors, and a model
       fault without the settling term.
     - The own rows agreement_ss_cold and agreement_equal_resistors, and the
       planted fault model_drops_settling, which the equal-resistor row
       catches (4.65 dB in a run on a patched copy). The ss_cold row cannot
       catch it, because the transistors there now sit within 0.7 dB of the
       70.2 dBc floor.
   * - R18
     - Capacitance-only extraction hides the wire resistance of the turns.
     - High
     - string_dc is extracted with wire resistance, and the junctions are
       drawn alike.
     - string_inl with rc extraction in the string's own configuration, and
       the planted li1 turn link, which reads over 100 LSB there. The turns
       use plates of their own, which string_inl takes through the rc
       extraction, and the unlike wiring is listed as open.
   * - R19
     - The amplifier's settling, not the buses, sets the slow-corner SFDR,
       with slow falling steps from a fold current of half the tail.
     - High
     - Each fold source carries the whole tail current, one 1.95 pF Miller
       capacitor, a stronger second stage and a low-impedance cascode bias.
     - The glitch bench's full-scale settling row at every corner (20.9 to
       33.9 ns in the CI run of f658f94), and the sine bench's step delays
       against size and direction, whose rising and falling means differ by
       at most 0.23 ns.
   * - R20
     - The major-carry glitch is about seven times its budget.
     - High
     - The glitch_split run separates the string's shared recharge from the
       lines' injection, and 3.5 um column switches cut the larger.
     - The glitch bench and its glitch_area row at every corner, which reads
       6.0 to 11.5 LSB ns against the 12.5 LSB ns budget (CI run of
       f658f94), and the sine bench. At one crossed corner it reads 14.0 LSB
       ns, which is listed as open.

4. Review of the drawn-core stage
=================================

The plan for the drawn core, which retimes the switch lines at the banks
and draws the banks, the bias and the amplifier before the macro is
assembled, was read once more against the specification. The failing cases
below are the review's own calculations and readings of the project's
files. The last column names what covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The glitch bench timed every update from the controller's SEL15,
       which leads the retimed switch gates by half a period, so the carry
       glitch and the full-scale settling would read about 31 LSB ns and
       57 ns worse while the circuit had improved.
     - High
     - Every figure timed from an update is timed from the retimed gate
       (pair 15's BUSO switch gate, gso15) or from CLK plus the stated
       latency.
     - The glitch bench, which reads its edges from gso15, and the sine
       bench, whose record and step delays start at the falling CLK edge
       after the line register's edge. The measure's tests hold a record in
       which OUT moves with the retimed gate half a period after SEL15, a
       record without the retimed gate, which must fail, and sine records
       that update at the retimed instant and at the register's edge.
   * - R22
     - A register per line cannot be set at an operating point, so the
       loop, noise and linearity decks would see the switches in an
       arbitrary state.
     - High
     - A latch per line, transparent while the spine is low. The
       controller keeps both of its registers, and every operating-point
       deck holds the spine low.
     - The bus check of every operating-point deck, which now also fails
       when SPINE is not low, the logic bench with its two-edge latency
       unchanged, and the wake bench, whose lines are low from reset.
   * - R23
     - The latch closing on the spine's rising edge races the new code,
       with about 0.1 ns of margin that nothing checks if the spine is
       taken behind the clock tree.
     - High
     - The spine comes from its own clock gate ahead of the controller's
       tree, the flow holds every line 0.15 ns behind it at the fast view,
       and the d_cosim macro gives the spine a shorter delay than the
       lines.
     - The flow bench's spine_hold_ns and the own row spine_hold (0.396 ns
       against 0.15 ns at the fast view, routed controller, 5 fF on the
       spine pin), and the spread run, whose lines follow the spine's
       rising edge by 0.15 ns and which fails if a gate moves before the
       spine falls. Not with the spine's real load: with the kit-cell
       controller the spine rises after the lines, so the spread run's
       0.0187 ns (S1) holds only with its ideal spine.
   * - R24
     - The spread budget read on the banks alone covers 25 of 41 lines, and
       each pair's BUSE switch lagged its BUSO switch by one inverter.
     - Medium
     - Both switches of a pair take complementary outputs of one latch,
       each half written through an equal inverter and driving its switch
       through an equal inverter pair.
     - The spread run on lieda_core at ss_cold, over all 41 lines and both
       switches of each pair: 0.0187 ns against 0.03 ns (``make spread``,
       banks extracted, amplifier schematic). The pairs' part is read again
       with the amplifier drawn: not yet.
   * - R25
     - BUSE carries the tap-64 path's second switch besides its eight row
       switches, about 14 fF that BUSO lacks.
     - Medium
     - A dummy 20 um junction on BUSO with its gate at VSS.
     - The tapsel_cap block run on the extracted banks, which reads the
       buses' capacitance, devices and wiring counted: BUSE 162.87 fF and
       BUSO 163.56 fF, 0.42 % apart against 5 %.
