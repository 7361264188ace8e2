.. ----------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
LIEDA design notes
=========================

Each note below records one failure met while building the macro, its cause
and the fix that the sources now carry. Figures of versions that no longer
exist come from scratch runs of those versions on the schematic, or from
the string's scratch model with an ideal amplifier where a note says so, and
cannot be rerun from this checkout. Figures of the current design name their
bench.

1. Controller link
==================

1.1 Two Verilator libraries ran one model
-----------------------------------------

With both controller halves in one deck, the select half raised bias_en
while reset was still held, and no error was printed. d_cosim opens every
library with RTLD_GLOBAL, and every vlnggen library exports the same model
symbols, so the second library ran the first library's code. Each library
is now built with hidden symbols and exports only its set-up entry
(scripts/cosim_export.h), and both halves match the decode table.

1.2 Registers kept zero when reset had no edge
-----------------------------------------------

With RST_N low from the start of a transient, d_cosim's two-state model
never sees a falling reset edge, and the first controller left every switch
line at zero, which connects no tap. The clock gate is now open while RST_N
is low, so every register takes its reset value on a clock edge, and the
synchroniser stores a wake request so that the all-zero start means asleep.

1.3 Equal irreversible numbers crash ngspice
--------------------------------------------

Two d_cosim instances with the default irreversible value made ngspice
exit with a segmentation fault. The two halves now use 1 and 2. The shim
also keeps its state in static memory, so a deck can hold only one lieda.
The wake bench therefore wakes one macro twice (code 1023, then code 0)
instead of holding two macros.

1.4 The synchroniser ran on the free clock in power-down
-------------------------------------------------------

The first controller synchronised PD on CLK, so in power-down the two
synchroniser flops, the gate's latch and its AND gate saw every edge, which
the kit's ff_100C_1v95 Liberty puts near 1.1 uA at ff_hot on top of about
0.7 uA of leakage. PD now drives the gate's enable directly and the
synchroniser runs on the gated clock, so only the latch sees CLK. The gate
stays open while the first synchroniser stage is set, because a PD pulse
shorter than a period could otherwise leave it set with the gate closed.
The synthesised controller alone, then with one clock gate, drew 0.70 uA
at ff_hot in power-down with D toggling, and 45.7 uA while converting
(``signoff sim signoff/lieda.toml ctrl_sleep --corner ff_hot`` on
34aef21, kit-cell transistors).

1.5 The kit cells made the supply benches slow
----------------------------------------------

The synthesised controller was 189 cells with 2738 transistors at 34aef21,
three times the analog core's count. The kit's models carry their bins
inside each device's subcircuit, so ngspice spent about three minutes
expanding the controller before the first time point, and about 13 ms for
each Newton iteration of it. The first active bench with the kit-cell
controller, a 4.4 us transient, had not finished after 30 minutes. The
active bench now averages 16 updates from the second update after READY,
the sleep bench powers down 16 updates after release instead of 48, and
both decks take the KLU solver, which cut the controller's analysis time by
a quarter in a 0.6 us trial.

The kit's cell netlists carry no junction areas or perimeters, so their
drain junctions leak nothing in the benches. In a trial at ff and 85 C, an
off nfet_01v8 of 0.42 um and an off pfet_01v8_hvt of 0.64 um leaked 27.3
and 607 pA without areas and 1 % and 0.1 % more with them, so the cells are
simulated as the kit gives them. Those netlists carry no wiring either, so
the controller's share of the supply figures reads low, the power-down
figure most (datasheet, section 6).

1.6 Set flops and inverted lines skewed the switch lines
--------------------------------------------------------

The switch lines that reset to one (the taps of code 0) came from dfstp_1
flops, whose clock-to-Q rise at the slow view is 0.5 ns later than the
dfrtp_1 of the other lines, or, with set flops excluded, through an
inverter after a reset flop. Every line now resets to zero, so each leaves
a dfrtp_1 directly. No tap reaches a bus from reset until the first gated
edge of a wake-up, eight edges before amp_en. The rise and fall difference
of dfrtp_1 and the port buffer still spreads the lines over 0.256 ns at the
slow view, which stood open until the latches of section 7 took it out.

1.7 The stock port buffer skewed the lines with their load
----------------------------------------------------------

The flow's default port buffering placed a delay cell on each output, whose
delay moves with the wire behind it, so lines of equal registers reached
their pins at different times. Every port now takes the same buf_4
(flow/config.mk), and the output window of flow/constraint.sdc holds every
switch line within 1.22 ns of the mean clock arrival at the slow view.
Tighter windows for each edge left setup misses that sizing could not close
and a wider spread (0.289 ns), because the rest is the rise and fall
difference of the line's register and buffer.

2. Benches
==========

2.1 Measures computed from measures fail in decks with a control block
----------------------------------------------------------------------

In a deck whose .control block calls run, ngspice evaluates every .meas
twice, and a ".meas ... param=" line fails the second time. A failed
measure voids the figure, so the decks that compute a figure from another
measure (active, sleep) have no control block, and the decks that need one
(sine, wake) only measure edge times there. ngspice also refuses a measure
result inside a later measure's from or to, so window edges come from
parameters of the stimulus.

2.2 Batch ngspice ran the sine and wake transients twice
--------------------------------------------------------

The sine log at tt held two initial transient solutions, every measure
twice and 1220 s of analysis. ngspice -b runs a deck's .tran card once more
after a control block that calls run. The sine, wake and glitch decks now
give their transient as a control command with control measures and no
.tran card, and the wake bench at tt takes 3.8 minutes.

2.3 Floating lines at the operating point
-----------------------------------------

The first glitch split run started at code 511 from an operating point, in
which the row lines that no column reaches float at whatever the solver
leaves on them. Its 511 to 512 glitch read 109 LSB ns, against 93 LSB ns
once the run first steps through 255, 256 and 255 as the glitch bench does,
which leaves each line at the tap it last held.

2.4 Bus check after gmin stepping
---------------------------------

With the default reltol of 1e-3, an operating point of the linearity bench
left BUSO 0.29 mV from its tap after gmin stepping, and the bench's tap
check failed it. The linearity deck uses reltol=1e-5 and vntol=1e-8.

2.5 The model held the amplifier error flat above the last coarse point
-----------------------------------------------------------------------

The linearity model first held the amplifier's error flat above tap 63,
and a unit test with a gain error read a false INL at codes 1009 to 1022.
The model now extends the slope of its last segment there, and code 1023,
simulated directly in every sample, checks it (top_code_gap_lsb).

3. Amplifier and bias
=====================

3.1 A plain mirror load leaves no room at the bottom tap
--------------------------------------------------------

At ff_hot and 0.25 V input, the pfet_01v8_lvt pairs need their drains below
about 0.33 V to stay saturated, while a plain NMOS mirror holds its gate at
0.42 V or more even with nfet_01v8_lvt at 128 um. The pairs therefore feed
two low fold nodes (about 0.2 V) held by NMOS cascodes biased from VBN, with
a PMOS source into each fold. This also lifts the loop gain at 1 kHz above
83 dB at every corner (loop bench).

3.2 Clamping VBP in power-down slowed the wake-up
-------------------------------------------------

The first amplifier pulled its current-source gates to VDD while EN was low.
On wake-up that charge dragged VBP to 1.66 V, and the bias needed about
3 us to recover. Each PMOS source now has a series switch in its drain,
opened by EN, and the amplifier leaves VBP to the bias.

3.3 Trapezoidal ringing defeated the 5 % start-up band
------------------------------------------------------

The trapezoidal rule rang the bias ammeter current by about 5 % from step
to step, and once gave a false 19.5 us start-up at ss_cold. The startup
bench uses Gear integration.

3.4 Leaking select inverters
----------------------------

The 32 select inverters at L = 0.15 um leaked 59 nA at ff_hot in power-down.
They now use L = 0.5 um.

3.5 Half the tail current in the folds made falling steps slow
--------------------------------------------------------------

In the first amplifier each fold source carried 65 uA of the 128 uA tail
current, so stage1 charged at 65 uA into 3.4 pF, and falling steps were
slow (design review R19 read 19 V/us falling at tt and 12 V/us at ss_cold
in the first landing's sine records). Each fold source now carries the whole tail current,
the Miller capacitor is one 1.7 pF MIM (1.95 pF since note 3.8) and the
second stage runs at about 290 uA. The glitch bench's full-scale steps then
settled in 24.4 and 23.5 ns at tt (rising, falling) and 26.6 and 30.1 ns at
ss_cold (CI run of 23cc110, extracted string).

3.6 Slewing fold nodes kicked the cascode bias
----------------------------------------------

After the first change a full-scale fall at ss_cold came within a few
millivolts and then drifted back before it settled. The fold nodes, which
swing while the pairs slew, kicked VBN through the cascode gates, and VBN
recovered slowly through the replica's 21 kohm. Four replica units into
5.3 kohm removed the drift, but they lifted the bias block's current to 90 uA at ff_hot, outside the
20 to 80 uA band that the startup bench holds for a running bias. The
replica now runs two units into 10.6 kohm, which reads 68 uA there, and the
glitch bench's worst full-scale settling moves from 28.9 to 30.1 ns
(signoff sim glitch at every corner).

3.7 The smaller Miller capacitor cost phase margin at ff_hot
------------------------------------------------------------

With one 1.7 pF Miller capacitor and the second stage's driver widened to
360 um x 0.7 um, the loop bench fell below the 55 degree row at ff_hot. The
driver's gate, about 2 pF on stage1, held the second pole too low. The
driver is now 240 um x 0.5 um, and the nulling resistor of about 950 ohm
sets a left-half-plane zero, which gave 61.8 to 74.3 degrees over the
corners (loop bench, CI run of 23cc110).

3.8 Low passives at ss cost phase margin at a crossed corner
------------------------------------------------------------

At ss, 1.62 V and -40 C with low passives, a crossing of the specification's
ranges that no locked corner holds, the loop bench read 54.5 degrees at code
1023 (``make crossed``). The beta multiplier's current follows 1/R of its
res_high_po resistor, so low passives raised the bias current by 37 % and
the unity-gain frequency from 75 to 113 MHz, while the MIM capacitor was
about 20 % smaller than at high passives. A longer nulling resistor (l = 2.5
um) made it worse, 52.6 degrees. The Miller capacitor is now 31 x 31 um,
about 1.95 pF, which reads 62.6 degrees there and 69.5 degrees at ff_hot
(``signoff sim`` of loop on the crossed and the sign-off configuration).
Full-scale settling at ss_cold rose from 30.1 to 33.9 ns and the sine
bench at ss_cold read 69.4 dBc against 69.6 dBc (``signoff sim``, extracted
string).

4. String and switch banks
==========================

4.1 Sizing each tap for its own bus alone
-----------------------------------------

The first compensation sized each tap for a step of its own bus alone, and
the model of the test sine reached 65.8 dBc at tt. Most of the error came
from the other bus, whose charge flows through the shared string. Sizing
for a step in which both buses move together gave 66.7 dBc at tt, and that
criterion is kept. Both figures come from the string's scratch model with an
ideal amplifier.

4.2 Wider switches do not meet the switch-change budget
-------------------------------------------------------

At 80 um the switch-resistance change from its tt profile times the bus
capacitance fell to 0.082 ns at ss_cold, still above its budget,
and the extra junction load cost SFDR. Junction capacitance sets a floor of
about 50 ps at any width for nfet_01v8_lvt with its body at VSS. The 20 um
switches were kept, and the budget stays an open item. The column switches
later became 5 um for the carry glitch (note 4.5).

4.3 Minimum-length PMOS drivers leaked 10 uA in power-down
----------------------------------------------------------

The first sleep run at ff_hot read 10.06 uA against the 2 uA row
(signoff sim sleep --corner ff_hot). An operating point of each block with
its own ammeter put 10.06 uA in lieda_tapsel, 0.5 nA in the amplifier and
0.7 nA in the bias. The switch lines hold their code in power-down, so half
of the line drivers' PMOS devices sit off, and a pfet_01v8 at L = 0.15 um
leaks about 44 nA/um at ff_hot against 0.15 nA/um at 0.18 um and 6 pA/um at
0.2 um. The driver PMOS devices now use L = 0.2 um, widened by a third to
keep their edges. In a scratch operating point the tapsel now draws 5.6 nA
asleep at ff_hot, and the sleep bench reads 0.013 uA for the analog macro.

4.4 Unit resistance above 65 ohm at the slow corners
----------------------------------------------------

Five 5.73 x 4.00 um segments gave R_u = 59.9 ohm at tt, but 66.3 ohm at
ss_cold and 69.7 ohm at ss_hot (string_unit block run, schematic), above
the 65 ohm that bounds the mutual string resistance. A unit is now six
segments, which read 49.9, 55.3, 58.1 and 44.0 ohm at tt, ss_cold, ss_hot
and ff_hot (string_unit, schematic) for 157 uA of reference current at tt.

4.5 The carry glitch came through the shared string
---------------------------------------------------

The 511 to 512 carry gave 81 LSB ns of glitch area at tt in the glitch
bench, with 20 um column switches (revision 600e0df). The glitch_split run
steps a core with the drawn string and a core whose taps are ideal sources
behind their own compensation resistors through the same carry. At tt the
second core read 3.1 LSB ns and the first 93 LSB ns (revision b00253f), and
in the first core both buses sagged together after the edge. The charge that
recharges the row lines at a column change and the bus that moves by two
taps is drawn through the one string, so the sag reaches the bus that holds
its tap. The row lines' load is mostly the junctions of their eight column
switches, and narrower column switches cut it, while narrower row switches
did not help in a trial that was not kept. With 5 um column switches the
glitch bench read 11.7 to 20.2 LSB ns over the corners (revision c112a0e,
missing the budget at tt, ss_hot and ff_hot). The column switches are now
3.5 um, and the glitch bench read 6.4 to 11.8 LSB ns, under the 12.5 LSB ns
budget (CI run of 23cc110), and 6.0 to 11.5 LSB ns with the wider Miller
capacitor of note 3.8 (CI run of f658f94).

4.6 Dummy rows fence the li1 of a planted link
----------------------------------------------

The dummy rows above and below every unit row are shorted in li1 from ring
to ring. The planted li1 turn link then shorted S8 to VSS and failed LVS
instead of string_inl. The patch now runs its li1 link up the band and
crosses the dummy row on met1, which the product does not change.

4.7 The shortest compensation resistor broke Magic's DRC
--------------------------------------------------------

Sized from the extracted string with the kit's shortest length of 0.5 um
as the floor, 41 of the 65 compensation resistors sat on the floor, and
Magic reported 41 'xhrpoly resistor width < 0.35um' errors. The heads' li1
reaches 0.08 um into each end of the body, which leaves 0.34 um between
them. The sizing floor is now 0.6 um.

4.8 Sized resistors against equal ones on transistors
-----------------------------------------------------

By the sizing model's own figure the sized resistors beat equal ones, but
in the transistor transient of lieda_core over the test sine the bus delay
spread is wider with sized than with equal resistors (make delay-report).
The spread is taken to come from the banks' switching, the charge of
note 4.5 that the linear model does not hold, an inference that no bench
separates yet. The sized set still gives the better SFDR on the sine bench (section
4.4 of the README), and the delay budget stays open.

5. Waveforms read
=================

The waveforms below were read from the sine bench at ss_cold in the CI run
of revision 8242766 (signoff run, drawn string extracted with capacitance, the
other blocks as schematics).

- OUT stays at 0 V until amp_en rises at 0.907 us, ten clock edges after the
  PD capture edge at 0.281 us, then rises to the code and follows the 0.25
  to 0.75 V staircase of the test sine (0.2512 to 0.7491 V over the
  record). After each update it is within 1 LSB of its final value in
  16 ns typically and 21 ns at most, well inside the 62.5 ns period.
- BUSE and BUSO carry the two taps of each code, one tap (7.8 mV) apart,
  and after each update settle within 0.5 mV of the new tap in 5.1 ns
  typically and 9.1 ns at most.
- amp_en switches cleanly from 0 V to VDD with the 150 ps bridge edge, and
  the output pull-down releases OUT on the same edge.

The glitch bench of the same run shows a full-scale fall at ss_cold
reaching 1 LSB after 30.1 ns and a full-scale rise after 26.6 ns, each a
slewed ramp that approaches its final value from one side. While OUT slews,
the selected bus is pulled up to 9.6 mV off its tap on the rise and 2.7 mV
on the fall. At the 511 to 512 carry BUSE now moves by at most 1.2 mV and
OUT by at most 0.6 mV. The wake bench of the
same run wakes the macro within 0.694 to 0.714 us of PD at the pin over the
corners, and OUT falls by 748 mV when the macro powers down from code 1023.

On the wake bench at ss_cold of the same run, OUT leaves 0 V at 0.907 us,
overshoots to 0.889 V on enable and settles at 0.748 V for code 1023. On
the second wake-up it leaves 0 V at 8.157 us, overshoots to 0.654 V and
settles at 0.251 V for code 0. The overshoot on enable, up to 0.4 V into
the next stage before READY, is judged by no row. Between the two, OUT stays
within 0.05 mV of 0 V in power-down.

The sleep bench at ff_hot with the kit-cell controller (the deck of the CI
run of f658f94, run again with the supply current written out) draws about
1.08 mA while converting. bias_en and amp_en fall at 1.407 us, two edges
after PD is captured, and the current falls to 4.7 uA over the next
0.37 us and then holds at 0.74 and 0.72 uA over the two halves of the
measured window (2.28 to 3.28 us), which reads 0.726 uA. OUT is at 0 V
from 1.8 us on.

In the CI run of f658f94, with the 1.95 pF Miller capacitor, the sine bench
at ss_cold shows amp_en at 0.907 us and OUT within 5.9 mV of 0 V before it.
Over the record OUT runs from 0.2514 to 0.7485 V and lies within 1 LSB of
each new code 16.7 ns after the update in the median and 21.5 ns at most.
The buses part by up to 47 mV while a coarse step settles and rejoin their
adjacent taps within the period. The glitch bench at ss_cold swings OUT
from -1.6 mV to 0.748 V on its full-scale steps with SEL15 at full swing,
and the wake bench at ss_hot overshoots to 0.786 V on enable before
settling at 0.748 V, and holds OUT within 0.73 mV of 0 V while asleep.

With the banks and the bias drawn and extracted, the sine bench at
ss_cold of the run of d176b37 (.ci/run on a clean clone) was read with a short script outside the repository
over the nets that the bench writes (OUT, BUSE, BUSO and amp_en). amp_en
rises at 0.907 us, and OUT stays within 6.3 mV of 0 V before it. Over the
record OUT runs from 0.2512 to 0.7485 V and lies within 1 LSB of each new
code 16.9 ns after the retimed update in the median and 21.8 ns at most,
against 16.7 and 21.5 ns with the schematic banks before the retiming,
timed then from the lines' own edge. The buses part by up to
52.8 mV while a coarse step settles and end every period 7.77 mV apart,
one tap less their loads' drop. Each bus is within 0.5 mV of its final
value 8.2 ns after the update in the median, but at some updates a bus
moves again half a period later, when the spine rises and the latches
close: by up to 0.80 mV on a bus (0.49 mV in the median over the updates)
and by up to 0.13 LSB at OUT, which the SFDR of 69.52 dBc at ss_cold
absorbs.

6. Compensation against a plain string
======================================

With every compensation resistor at their mean length of 2.13 um, drawn and
extracted (make uncompensated-sine), the sine bench reads 65.0 dBc at tt
and 65.1 dBc at ss_cold, against 70.2 and 69.6 dBc with the sized
resistors in the CI run of 23cc110. With the banks drawn and the
compensation sized again from the string's and the banks' extraction, the
mean length is 2.35 um, and the same run on d60bd17 reads 67.93 dBc at tt
and 64.55 dBc at ss_cold, against 70.02 and 69.52 dBc with the sized
resistors in the run of d176b37, all with the string, the banks and the bias
extracted.

7. Retimed lines and the drawn banks and bias
=============================================

7.1 One spine wire made the bank latches late
---------------------------------------------

The first retiming latches took one inverted spine, made once at the
strip's edge and wired across the latch band to all 25 latches. That wire
and its gates came to about 215 fF in the extracted banks, and the far
latches passed their lines 250 to 450 ps after the near ones (spread run,
banks extracted). Every latch now makes its own inverted and true spine
with two small inverters beside it (spice/lieda_tapsel.spice), so the
shared SPINE net carries only gates and every latch sees one edge.

7.2 The keeper fought a rising latch node
-----------------------------------------

With the keeper's NMOS half clocked by the local true spine, it let go one
inverter after the transmission gate opened, and a rising latch node
fought it for that time, which delayed the rising gate lines against the
falling ones. The NMOS half is now clocked by SPINE itself, so it lets go
before the transmission gate opens.

7.3 The flow put delay buffers on the spine
-------------------------------------------

The spine leaves the controller through its own clock gate, ahead of the
controller's clock tree, so that its rising edge is meant to reach every latch
before the new code. The stock flow's clock-tree step treated the spine
as a clock and inserted delay buffers to balance it with the register
clocks, which took away the lead. The flow now runs its clock-tree step
with -no_insertion_delay (flow/config.mk), and the flow bench prints the
hold figure of every line behind the spine at the fast view (0.396 ns
against 0.15 ns with 5 fF on the spine pin, spine_hold row). With the
kit-cell controller driving the 41 latches the spine still rises after
the lines (datasheet, section 5).

7.4 A pair's BUSE switch lagged its BUSO switch
-----------------------------------------------

In the amplifier's first select latches the BUSE switch of each pair took
the latch's inverted output through one more inverter than the BUSO
switch took the true one, and lagged it by that inverter. Both halves are
now written through equal inverters from complementary outputs of one
latch, and each drives its switch through an equal inverter pair (design
review R24).

7.5 The spread of the retimed gates, in three attempts
------------------------------------------------------

The spread run reads, at ss_cold, the instants at which all 41 lines'
switch gates cross VDD/2 after the spine's falling edge, over both edges,
on lieda_core with the banks extracted. Over three attempts at the latch
band it read 39.2 ps, then 22.1 ps at ss_cold with 53.2 ps at ff_hot, and
then 18.7 ps at ss_cold and 19.8 ps at ff_hot, against the 0.03 ns budget
(spread run, banks extracted, amplifier schematic). The last attempt is the
committed band: every latch with its own spine inverters (note 7.1), the
gate lines padded and shielded in the redrawn band, the last stage of each
driver made strong and the delay taken upstream, since only the last stage
sees a switch's gate charge, which moves with its tap voltage and with the
lines that switch beside it.

7.6 The drawn banks' wiring carries the gate-line edges into the string
-----------------------------------------------------------------------

With the banks drawn and extracted, the glitch bench at tt read 38.9 LSB ns
at the 511 to 512 carry against the 12.5 LSB ns row (``signoff sim`` of the
glitch bench at tt on d60bd17), where the schematic banks had read 8.2 in
the CI run of f658f94, before the retiming. A
run of the glitch deck through its first carries with more nets saved
(outside the repository) showed every tap of the string lifted by 3 to 6 mV
within 0.4 ns of the retimed edge, and both buses with it, recovering over
about 5 ns through the string. At the 127 to 128 carry the drawn banks read
27.4 LSB ns and the schematic banks 8.3. Leaving single groups of
capacitors out of the extracted banks put the cause on the row lines'
coupling: without their coupling to the column gate lines the worst carry
read 22.4 LSB ns, without that to the buses 31.8, without that to each
other 33.8, and without all of it but that to VSS 11.0. Each row line runs
a met2 stub from every one of its four column switches past that switch's
own gate stub, 0.17 um away, so a rising column gate line pushes charge into
the row lines, and each row line, being on its tap, passes it to the string.

Three attempts at the drawing, each extracted and run through the same
carries at tt, read 38.3 LSB ns with every row line cut to its stubs'
reach, 33.6 with the column gate lines side by side between two shields
instead of each between its own, and 34.1 with every stub ending at its own
track as well. None was kept.

A redraw on the branch glitch-floorplan (revision 07c0998) takes each line
stub up to met4 right under its switch, over a VSS plane on met3 that
covers the column gate lines, with a met2 VSS strip where the old stub ran
beside its gate stub. It cut each row line's coupling to the gate lines
from 8.1 to 1.2 fF in the extraction. Four drawings were run through the
511 to 512 carry at tt:

.. list-table::
   :header-rows: 1

   * - Drawing of the banks
     - 511 to 512 at tt (LSB ns)
   * - Met4 stubs over the VSS plane, row lines side by side
     - 28.7
   * - The same with a VSS shield between every two row lines
     - 23.6 (27.9 at ff_hot)
   * - The same with every stub ending at its own track (row lines 21 %
       apart in capacitance, not kept)
     - 22.0
   * - The same with every other stub on met2 under the row lines
     - 19.4 (23.5 at ff_hot)

The second and last figures come from the full glitch bench, the others
from a copy of its deck stopped after that carry, which read within
0.03 LSB ns of the full bench on the same netlist. Balance between gate
lines cannot help at a major carry, because the decode raises one column
gate line there and lowers none (code 511 drives COL0, code 512 COL0 and
COL1). On the second drawing, moving the row lines' coupling to each other
to VSS in the extracted netlist gave 14.7 LSB ns, and moving that to the
buses 18.2. What is left appears to be the row lines that are off their taps
between two carries, which jump when they are put back and kick their
neighbours and the buses, and over the gate lines each met4 stub still runs
beside those of the next and the previous row, 1.085 um apart, with no room
for a shield on the tap pitch. The redraw moves the row lines to 82.8 to
88.2 fF (6.3 % apart, 74.1 to 74.5 fF before), so it stays off the tree
until the compensation has been sized again on it and the macro's rows have
been rerun. The row stays open.

7.7 Six bank instances ran the machine out of memory
----------------------------------------------------

With the latches in the banks, every instance of lieda_tapsel costs ngspice
about half a gigabyte, and the tapsel block run held six of them: 3.4 GB
and about 4.4 minutes alone on the schematic banks, and more than 4 GB and
14 minutes beside the other jobs of a sign-off run on the extracted banks.
In the run of d176b37 (.ci/run on a clean clone) the kernel's
out-of-memory killer stopped 15 of the 20 stretch samples and the agreement
run at tt at their tapsel block runs.
The bench now holds two instances: the four capacitance probes reuse the
first one, its lines, tap 28 and tap 64 given their own sources and set
for each probe in turn. On the schematic banks at tt it gives all 143 of
the old deck's figures within 4 parts per million (the 1 mohm that joins
each probed tap to its source), in 38 s and 1.3 GB.

7.8 The drawn banks took the planted model fault out of reach
-------------------------------------------------------------

With the string and the banks drawn and the compensation sized again, the
equal resistors cost only 2.1 dB at tt (70.02 against 67.93 dBc), where
they cost 5 dB before. The planted model without settling reads 69.76 dBc
there, 1.87 dB from the transistors' 67.89 dBc, inside the 3 dB of the
agreement row with equal resistors, so that row no longer catches it
(``signoff run --only faults`` on e972cf6). At ss_cold the equal resistors
cost 5.0 dB and would part the two, but there the model as it is reads
69.51 dBc against the transistors' 64.50 dBc (``signoff sim
agreement_equal --corner ss_cold`` on c6d3ad9), so moving the row there
would fail the model itself. The fault stays on the open list until the
model holds what limits the plain string on the drawn banks at ss_cold.

7.9 Reading the extracted cells took most of a linearity sample
---------------------------------------------------------------

The CI run of 4fab0ce stopped at its 7200 s limit while the transistor rows
were still running (5736 s for the rows of signoff/lieda.toml alone). With
``rusage all`` added to decks copied from the run of d176b37 (string, banks
and bias extracted, amplifier schematic), a linearity sample at tt
took 175 s alone, of which 66 s went into expanding the kit's device
subcircuits (about 2050 of them in lieda_core with the string and banks
extracted) and 107 s into 5488 Newton iterations over 41 points with the
default sparse solver. The loop bench spent 173 s and 4.4 GB expanding its
three cores, and about 20 s solving.

Three changes were kept, each giving the same figures:

* ngspice's ``skywaterpdk`` setting, in every configuration's start-up file
  and in the project's own runs, halves the expansion (66 to 35 s). The
  sample's 41 operating points were the same to the last printed digit.
* The linearity sweep steps its index by half a code with KLU, so that every
  changed line passes VDD/2 between two codes and each point starts near its
  own. The sample took 59 s, against 149 s with the setting alone, and every
  saved node stayed within 0.1 nV of the old sweep.
* The loop bench steps one core through its three codes with indexed line
  sources, in 101 s at tt against 295 s for three cores, with the same phase
  margins, unity-gain frequencies and DC gains to five digits.

The twenty stretch samples also share one set of block runs, since with the
kit's mismatch off their decks read the same; each sample still draws its own
mismatch in the model. The first try gave every sample its own key, because
signoff's header carries the sample's seed and a comment naming it; the
nominal header now sets seed 1 and drops comment lines, and two samples read
73.61 and 73.85 dBc as before. The sine bench became a command that runs the same
deck as the agreement bench's transistor sine, so at tt and ss_cold the two
benches read one transient: at tt both gave 70.02 dBc and the agreement
0.45 dB, as before (``signoff sim`` of both at tt on the code of 0125020).

A run of f9ff0c6 on a clean clone here, beside two glitch runs outside it,
showed the next limit. Every long transient then had 40 minutes, and the four
sine runs ended without a record near that limit. The long transients now
have 60 minutes.

The command benches run ngspice with the project's own start-up file (one
thread and skywaterpdk). signoff's deck benches run with its own, which also
selects ngspice's HSPICE compatibility mode. The sine bench, now a command,
therefore reads 70.02, 69.52, 69.57 and 70.09 dBc at tt, ss_cold, ss_hot and
ff_hot (a run of 4dcc0c7 on a clean clone, stopped after the sine runs),
where the deck read 70.02, 69.52, 69.55 and 70.14 dBc in the run of d176b37.
The same command with signoff's start-up file read 70.14 dBc at ff_hot
(``signoff sim sine --corner ff_hot`` with that change), so the 0.05 dB is
the mode alone. With signoff's start-up file a linearity sample at tt
needed dynamic gmin stepping at 59 of its 81 points and had not finished
after about six minutes, against 2 points and about a minute without it, so
the change was not kept and the command benches stay on their own file.

7.10 A pending key ran into its reason
--------------------------------------

The run of 7828666 ended in SIGNOFF FAIL although every failed item had its
row on the open list. The model fault's key, longer than the column the rows
are aligned to, had been written with no space before its reason, so signoff
read the key ``lieda:faults:model_drops_settlingon``, which covered nothing.
A key longer than the column now takes two spaces before its reason.

7.11 The active deck's 1 ns step makes kit-cell flops miss falling edges
------------------------------------------------------------------------

The active deck at tt, as ``signoff sim signoff/lieda.toml active --corner
tt`` writes it on b05e95f (string, banks and bias extracted, amplifier
schematic, controller from the kit's plain cell netlists), was run by hand
twice with OUT, the gated clock, the code flops and the row and column
lines saved: once with its maximum step of 1 ns and once with only that
step changed to 0.25 ns. OUT was read 6 ns before each rising CLK edge over
the 29 updates from 1.3 to 3.1 us against a straight line through the
codes, with one edge of latency.

With the 1 ns step, code_0 reads one 20 ns after the gated clock's edge of
2.282 us with its D input at zero, and code_0 and code_7 after that of 2.470
us. OUT is more than 6 LSB off at the reads of 2.338, 2.525 and 2.588 us
(128 LSB at worst); at the first two, two even rows and two odd rows are on,
and at the third no even row. With the 0.25 ns step every code flop takes
its D at each gated edge after reset, one even row and one odd row are on at
those reads, and no update is more than 6 LSB off (0.005 LSB at worst). The
gated clock that drives all 61 flops rises in 1.25 to 1.27 ns (10 to 90 %),
little more than one step of 1 ns. The miss is an error of the integration,
not of the flops. The active and sleep benches read only supply currents and
keep the 1 ns step; a run that reads OUT or the lines through the kit-cell
controller takes 0.25 ns.

7.12 The sign-off DRC deck has no licon.15
------------------------------------------

The kit's rule licon.15 asks npc to enclose every poly contact by 0.1 um.
The sign-off DRC runs ``sky130A_mr.drc``, which has no licon.15, and
Magic's deck; the kit's ``sky130A.lydrc`` has it among its front-end rules,
which that deck leaves off unless ``FEOL = true``. The npc strip over the
column bank's gate contacts began at the left edge of the first switch's
diffusion, 0.05 um from that switch's gate contact, and only
``sky130A.lydrc`` with front-end rules on reported it. The strip now begins
0.1 um left of the first gate contact, and that deck reports no item on the
banks (by hand on 0977b2b, section 8 of the README).
