<!-- ------------------------------------------------------------------------
     README.md : LIEDA datasheet and build guide
     ------------------------------------------------------------------------ -->

# LIEDA: 10-bit, 16 MS/s voltage-output DAC macro in SKY130

## 1. Design

LIEDA is a 10-bit, 16 MS/s voltage-output DAC hard macro for one I or Q path
of a sub-GHz radio transmitter. A 64-unit res_high_po string between REFN
(0.25 V) and REFP (0.75 V) gives the six coarse bits. Odd and even switch
banks put two adjacent taps on the buses BUSE and BUSO. A two-stage Miller
amplifier with sixteen interpolating pfet_01v8_lvt input pairs places m of
its pairs on the upper tap and forms the four fine bits, and drives the
2 pF next stage as a follower. A beta-multiplier bias serves the amplifier,
and a synchronous controller registers the code, drives every switch line
and sequences wake-up.

The design's one technique is time-constant equalisation. Every tap carries
a series res_high_po resistor, sized by `lieda/compensation.py` from the
loaded network with the drawn string's extracted wire capacitance, so that
the steps of the test sine reach the amplifier input with one delay and
settling adds as little harmonic as the network allows. Everything else is
plain.

The banks are NMOS pass gates, not the transmission gates that the
specification draws. Over the taps' 0.25 to 0.75 V a PMOS half hardly
conducts. In the tapsel block run a 20 um pfet_01v8_lvt half at 0.35 um
beside a 20 um row switch adds 5.8 % of conductance at 0.75 V at tt, 3.4 %
at ss_cold, 16 % at ss_hot and 6.6 % at ff_hot, and none below 0.5 V, for
twice the gate charge and junction load (`signoff sim signoff/lieda.toml
tapsel_ron`, schematic).

```
 REFP --+----------------+
        |  lieda_string  |  64 units of 6 x res_high_po, 65 tap resistors
 REFN --+-------+--------+
                | TAP0..TAP64
        +-------+--------+     COL0..7 ROWE0..7 ROWO0..7 TOP
        |  lieda_tapsel  |<---------------------------------+
        +---+--------+---+                                  |
          BUSE      BUSO                                    |
        +---+--------+---+     SEL0..15                     |
        |   lieda_amp    |<------------------------+        |
        +---+--------+---+     AMP_EN              |        |
        VBP,VBN     OUT ---> 2 pF            +-----+--------+----+
        +---+--------+                       |    lieda_ctrl     |<-- CLK RST_N PD D[9:0]
        |  lieda_bias   |<-- BIAS_EN --------|  (SystemVerilog)  |--> READY
        +---------------+                    +-------------------+
```

The code is D[9:0], with k = D[9:4] and m = D[3:0], and the ideal output is

    Vout = REFN + (REFP - REFN) (16 k + m) / 1024,   1 LSB = 0.488 mV.

## 2. Pins

The macro has one supply domain for the analog blocks and the logic.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REFP, REFN | input | String references, 0.75 V and 0.25 V, about 160 uA |
| OUT | output | Follower output into 2 pF, pulled to VSS in power-down |
| CLK | input | 16 MHz update clock, rising edge, running in power-down |
| RST_N | input | Asynchronous controller reset, active low |
| PD | input | Power-down, sampled on CLK through a two-stage synchroniser |
| D[9:0] | input | Code, sampled on CLK |
| READY | output | High once the wake-up sequence has finished |

## 3. Results

The figures below come from the CI run of this revision (`.ci/run` on a
clean clone, `signoff run` on both configurations). They are transistor
figures with the drawn string extracted and put back (capacitance only in
the macro's benches, resistance and capacitance in the string's own run)
and the other blocks as schematics, with the controller running through
d_cosim. None of them comes from the model, whose figures section 3.5 gives
from `signoff sim` runs. Where a bench prints several values
(codes, wake-ups, seeds, steps), the worst is given.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| SFDR, 875 kHz full scale (dBc) | 70.2 | 69.6 | 69.7 | 70.2 | at least 60 | sine |
| INL, 20 seeds at 1.62 V (LSB) | 0.498 | 0.482 | 0.473 | 0.426 | at most 1 | linearity |
| DNL, 20 seeds at 1.62 V (LSB) | 0.041 | 0.058 | 0.036 | 0.032 | at most 0.5 | linearity |
| Wake-up to within 1 LSB, from PD at the pin (us) | 0.704 | 0.712 | 0.714 | 0.694 | at most 2 | wake |
| Phase margin into 2 pF (deg) | 68.6 | 71.8 | 69.6 | 61.8 | at least 55 | loop |
| Bias start-up (us) | 0.38 | 0.53 | 0.45 | 0.30 | at most 2 | startup |
| Active current (mA) | 0.739 |  |  |  | at most 1.4 | active |
| Power-down current (uA) |  |  |  | 0.016 | at most 2 | sleep |
| Output noise, 1 kHz to 8 MHz, 85 C (uVrms) | 77.5 |  | 78.4 | 76.4 | at most 120 | noise |
| String INL, 20 seeds, rc-extracted string alone (LSB) | 0.473 | 0.477 | 0.461 | 0.472 | at most 1 | string_dc |
| OUT fall on power-down after code 1023 (mV) | 748 | 748 | 748 | 748 | at least 700 | wake |
| Final bias current, both start-up cases (uA) | 50.8 | 37.2 | 48.6 | 68.3 | 20 to 80 | startup |
| Major-carry glitch area (LSB ns) | 8.5 | 6.4 | 7.9 | 11.8 | at most 12.5 | glitch |
| Full-scale settling to 1 LSB (ns) | 24.4 | 30.1 | 29.0 | 21.4 | at most 40 | glitch |

The last four rows are the project's own, in `signoff/lieda.toml`. The
first fails if the clock gate closes before the enables are cleared, so that
the amplifier stays on after a power-down that follows conversion. The
second fails for a bias that never leaves its zero-current state. The
glitch row holds the budget of 0.2 LSB over one update period, and the
settling row a full-scale step well inside the 62.5 ns period.

Note that the active and sleep figures leave out the controller, because
d_cosim draws no current. They cover the analog macro and the switch-line
drivers only. The noise figure is a .noise estimate at code 512, because
ngspice has no periodic noise analysis for a clocked circuit. The wake
bench wakes the macro at code 1023, powers it down from there, and wakes it
again at code 0, and times both wake-ups from PD crossing VDD/2 at the pin.

### 3.1 SFDR and settling

The SFDR of every corner now sits at or within 0.6 dB of the floor of the
ideal 10-bit staircase, which reads 70.2 dBc through the same code with its
largest spur at bin 13. The table compares three versions of the macro at each corner.
The first landing's figures come from its CI run (revision b71739b) on
schematics with five segments a unit. The figures before the amplifier rework come from
`signoff sim signoff/lieda.toml sine` at revision 5295c1b (six segments a
unit, schematic string, the first landing's amplifier, compensation and
20 um column switches), with this revision's `lieda/measure.py` reading the
records. The delay of a step is its error area over its
size, read from the sine record for every step of 16 LSB or more
(`step_delays.txt` in the run folder), and the spread is the greatest less
the least over the record.

| Corner | First landing SFDR | Before: SFDR, spur | Before: delay spread, rise / fall mean (ns) | Now: SFDR, spur | Now: delay spread, rise / fall mean (ns) |
|---|---|---|---|---|---|
| tt | 67.3 | 66.9, bin 14 | 5.78, 5.31 / 5.90 | 70.2, bin 13 | 1.96, 3.14 / 3.27 |
| ss_cold | 65.1 | 64.5, bin 14 | 2.58, 6.80 / 7.00 | 69.6, bin 14 | 0.99, 3.98 / 3.89 |
| ss_hot | 66.2 | 66.6, bin 28 | 4.72, 6.61 / 7.17 | 69.7, bin 13 | 1.46, 3.91 / 4.06 |
| ff_hot | 66.1 | 66.3, bin 28 | 7.55, 4.16 / 4.89 | 70.2, bin 13 | 2.82, 2.52 / 2.75 |

Before the rework the largest spurs were even harmonics (bin 14 at tt and
ss_cold, bin 28 at ss_hot and ff_hot). Falling steps of 16 to 80 LSB took
0.8 to 1.7 ns longer than rising ones, because each fold source carried only
half the tail current, and such a direction-dependent delay makes even
harmonics. Now the spur is the staircase's own quantisation spur at every
corner but ss_cold, where the second harmonic (bin 14) leads at 69.6 dBc.
Rising and falling steps differ by at most 0.23 ns on average. The
shortest delays belong to the steps into codes 1008 to 1023 (1.7 ns at tt,
0.3 ns at ff_hot, against a mean near 3.2 and 2.6 ns), where BUSE reaches
tap 64 through its own path of two 20 um switches instead of a 3.5 um
column switch, and they set most of the remaining spread.

A full-scale step (0 to 1023 and back) settles within 1 LSB in the times
below, from the glitch bench's SEL15 edge (the amplifier's local select
line) to the last exit from a 1 LSB band around the value at the end of
the code's 250 ns hold.

| Corner | Rising (ns) | Falling (ns) |
|---|---|---|
| tt | 24.4 | 23.5 |
| ss_cold | 26.6 | 30.1 |
| ss_hot | 29.0 | 27.8 |
| ff_hot | 21.4 | 19.7 |

### 3.2 Static linearity

INL and DNL are endpoint-fit over 1024 codes assembled by
`lieda/linearity.py` from 41 operating points of lieda_core a sample (the
65 tap voltages, every fine code at k = 32 and 33, eight coarse codes and
code 1023), at 1.62 V and 20 fixed seeds at every corner. The worst seed of
each corner is given below.

| Corner | Worst INL (LSB) | Code, seed | Worst DNL (LSB) | Code, seed |
|---|---|---|---|---|
| tt | 0.498 | 402, 2 | 0.041 | 706, 10 |
| ss_cold | 0.482 | 398, 2 | 0.058 | 706, 10 |
| ss_hot | 0.473 | 402, 2 | 0.036 | 706, 10 |
| ff_hot | 0.426 | 402, 2 | 0.032 | 706, 10 |

The assembly is shown against direct operating points by `make
linearity-check`: over 64 codes spread across the range at tt on two seeds,
the assembled transfer differs from the direct operating points by at most
0.0018 LSB (code 719 on the second seed, 0.0006 LSB on the first), with
the string extracted and the other blocks as schematics. The figure below
shows the worst sample of the CI run.

![INL and DNL of the worst sample](doc/linearity_worst.png)

### 3.3 Carry glitch

The glitch bench steps the macro through the major carries 127/128,
255/256, 511/512 and 767/768, up and down, and integrates |OUT - final|
over the update period after each carry, so that a clean 1 LSB step still
counts its own settling (about 3 LSB ns). The worst carry at every corner
is below.

| Corner | Worst carry | Area (LSB ns) |
|---|---|---|
| tt | 511 to 512 | 8.5 |
| ss_cold | 255 to 256 | 6.4 |
| ss_hot | 255 to 256 | 7.9 |
| ff_hot | 511 to 512 | 11.8 |

The split run (`signoff sim signoff/lieda.toml glitch_split`) steps one core
with the drawn string and one whose taps are ideal sources behind their own
compensation resistors through the 511 to 512 carry. With 20 um column
switches (revision b00253f) the first read 93 LSB ns at tt and the second
3.1 LSB ns, so the string's shared recharge of the row lines and the moving
bus, not the lines' own injection, was the larger part. Narrowing the
column switches, whose junctions are most of a row line's load, cut it.
With the 3.5 um column switches of this revision it reads the figures below (`signoff sim signoff/lieda.toml
glitch_split` at every corner, extracted string). The narrower switches
move the switch-change figure of section 3.4 the wrong way, but the sine
bench meets its rows with them at every corner (section 3.1), and the
sizing takes their resistance into account.

| Corner | Drawn string (LSB ns) | Ideal taps (LSB ns) | String's share (LSB ns) |
|---|---|---|---|
| tt | 8.8 | 2.9 | 5.8 |
| ss_cold | 6.8 | 4.3 | 2.4 |
| ss_hot | 7.2 | 4.0 | 3.3 |
| ff_hot | 12.4 | 2.3 | 10.1 |

### 3.4 Time-constant equalisation

The compensation is sized by `make compensation` from the extracted string
at tt and ss_cold together, on the steps of the test sine as they happen,
and the array is drawn and extracted again until no length moves by more
than the sizing grid of 0.01 um. Three passes were needed (largest moves
0.03 and then 0.01 um). The sizing model is the linear RC network of
string, banks, lines, buses and the amplifier's input load, which moves from
7.7 to 44.8 fF a bus with the fine code at tt (amplifier block run). Its
figure is the spread of each step's delay at the amplifier input less the
common delay, weighted by the step's size (`make delay-report`, model,
extracted string).

| Corner | Common delay (ns) | Weighted spread, sized (ns) | Weighted spread, equal (ns) |
|---|---|---|---|
| tt | 0.472 | 0.214 | 0.291 |
| ss_cold | 0.582 | 0.214 | 0.390 |

The same comparison on transistors is a transient of lieda_core over the
test sine at each corner, with the sized and with equal resistors (2.13 um,
their mean), whose every coarse step's delay (first moment from the line
edge) `make delay-report` prints. This transient uses the string's
schematic, without the extracted wire capacitance. Its spreads are given
below (schematic).

| Corner, resistors | BUSE spread (ns) | BUSO spread (ns) | Input, weighted spread (ns) |
|---|---|---|---|
| tt, sized | 1.518 | 1.653 | 0.654 |
| tt, equal | 1.116 | 1.572 | 0.721 |
| ss_cold, sized | 1.109 | 1.824 | 0.637 |
| ss_cold, equal | 0.949 | 1.865 | 0.743 |

At the amplifier input the sized set beats the equal one at both corners,
while each bus alone spreads wider, because the banks' switching charge,
which the linear model does not hold, dominates a bus's own delay. The sine
bench gives the worth of the sizing on the drawn and extracted macro
(`make uncompensated-sine` draws and extracts the array with equal
resistors).

| Corner | Sized (dBc) | Equal resistors (dBc) |
|---|---|---|
| tt | 70.2 | 65.0 |
| ss_cold | 69.6 | 65.1 |

The 0.15 ns budget for the delay at the amplifier input is not met. The
three attempts made while the sizing was reworked, and the mechanism that
limits it (the row lines that recharge through the string's shared
resistance on a column change), stand in the open item of
`signoff/pending`. With the amplifier's moving load of 2.31 fF a pair and
the longest compensation resistor, 8 C R_T is about 0.03 ns, inside its
0.05 ns share of the budget (a calculation on the amplifier block run's
load).

### 3.5 Behavioural model

The model (`lieda/model.py`) builds v(OUT) of a code sequence from the
macro's equations, and takes every part from block runs at the bench's
corner. The tap levels follow from the unit resistance of the resistor run,
with a seeded mismatch of each unit drawn from the kit's res_high_po figures.
Sixteen pair weights, seeded as well, share the amplifier input between the
buses. Each update settles the buses through the RC network that the
compensation sizing uses (`lieda/rcnetwork.py`), which holds the extracted
string, the compensation resistors, the banks' resistance from the tapsel
run, the row lines that keep their charge while floating and the
amplifier's moving input load, and which is solved through its modes. A
two-pole follower whose integrator is limited to separate rising and
falling slew rates carries the input to OUT. It is fitted to a step run of
lieda_amp and lieda_bias into 2 pF. Noise with the density of a .noise run
of lieda_core at code 512 is added as seeded samples. The model does not
read the transistor sine.

The agreement bench runs these block runs and the transistor sine of
section 3.1 in one command, two ngspice processes at a time, and reads
both records with the same SFDR measure. The agreement_equal bench does
the same with every compensation resistor of the extracted string at the
mean length of 2.13 um, for the transistors and the model alike. The
figures below come from `signoff sim signoff/lieda.toml agreement --corner
tt`, `... agreement --corner ss_cold` and `... agreement_equal --corner tt`
(model, and transistors with the extracted string and schematic blocks).

| Bench, corner | Model (dBc) | Transistors (dBc) | Gap (dB) | Limit (dB) |
|---|---|---|---|---|
| agreement, tt | 69.49 | 70.17 | 0.68 | 3 |
| agreement, ss_cold | 69.45 | 69.51 | 0.06 | 3 |
| agreement_equal, tt | 66.08 | 65.11 | 0.98 | 3 |

Both the model and the ideal staircase read about 70.2 dBc with the sized
resistors, so the locked row at tt would also pass a model without
settling. Only the row with equal resistors, where the transistors read
65.1 dBc with their largest spur at bin 21, tells the settling apart. The
planted fault `tests/faults/model_drops_settling.patch` drops the buses'
settling term, and the model then reads 69.76 dBc there, 4.65 dB from the
transistors (`signoff sim signoff/lieda.toml agreement_equal --corner tt`
on a copy of the project with the patch applied). At ss_cold the
transistors sit within 0.7 dB of the floor, so that row does not catch
the fault.

The block runs give the model the figures below at tt (agreement bench).

| Figure | Value |
|---|---|
| Unit resistance, and its one-sigma mismatch | 49.9 ohm, 0.29 % |
| Pair weight mismatch, one sigma, from the tails' threshold mismatch | 0.54 % |
| Follower: integrator unity frequency, second pole | 129 MHz, 410 MHz |
| Follower: integrator slew limit, rising and falling | 62 V/us, 105 V/us |
| Output noise, 1 kHz to 8 MHz | 72.7 uVrms |

The stretch bench runs the model over 4096 updates of a sine of 223 cycles
(871 kHz) with the seed of each sample for both mismatch draws and the
noise, and reads the carrier against every other bin up to 2048. `make
stretch` runs its 20 seeds and prints the worst. In `signoff sim -j 1
signoff/lieda.toml stretch --samples 20` the seeds read 67.8 to 71.5 dBc
(model), the worst being seed 18 with its largest spur at the second
harmonic (bin 446), against the specification's 66 dBc. The stretch draws
the mismatch in the model rather than taking it from DC runs of the
sample, because its block runs must give the nominal network, and the
model's draw then counts the string and the pairs once. Its block runs
therefore take signoff's header with the kit's mismatch switched off.

An agreement run took 3.1 minutes of wall time and 3.8 CPU-minutes at tt,
little more than the transistor sine alone. A stretch sample took about
75 CPU-seconds (25 CPU-minutes for the 20 seeds), of which the block runs
take about 45 and the model about 20, above the aim of about 45 seconds a
sample.

The figure below shows both spectra of the three agreement runs of the
first table (`make model-plot` with their run folders).

![Model and transistor spectra](doc/model_vs_transistors.png)

## 4. Blocks

Each block is one hand-written subcircuit in `spice/`, with the reason for
each size beside its device. `lieda_core` holds the four analog blocks with
the switch lines as ports, and `lieda` adds the controller.

The sizes below are the ones in the netlists. The unit resistance comes from
the string block run (`signoff sim signoff/lieda.toml string_unit`, schematic
string), the switch resistance from the tapsel block run (`signoff sim
signoff/lieda.toml tapsel_ron`, schematic), both at each corner, and the
amplifier and bias figures from the loop, startup and glitch benches of the
CI run (extracted string).

| Block | Contents |
|---|---|
| lieda_string | 64 units of six 5.73 x 4.00 um res_high_po segments in parallel, each its own instance, so that R_u stays under 65 ohm at every corner (49.9 ohm at tt, 55.3 at ss_cold, 58.1 at ss_hot, 44.0 at ff_hot, 0.25 % one sigma by the kit's matching figures). It carries 157 uA from REFP at tt. 65 compensation resistors 2.85 um wide and 0.60 to 10.78 um long, 212 to 1371 ohm at tt (sizing script). Dummy rows above and below every unit row, six-segment dummy columns at the row ends, dummies closing every compensation band and a top dummy row |
| lieda_tapsel | Odd and even column banks of 3.5 um and row banks of 20 um nfet_01v8_lvt switches, a two-switch 20 um path from tap 64 to BUSE, and a two-inverter driver on every line. A selected path reads 83 to 592 ohm over 0.25 to 0.75 V at tt, 85 to 2148 ohm at ss_cold, 129 to 1857 ohm at ss_hot and 80 to 418 ohm at ff_hot. The column switches are narrow for the carry glitch (section 3.3) |
| lieda_amp | Sixteen 8/0.5 um pfet_01v8_lvt pairs, each with an 8 uA tail and its own bus switches, feeding folded NMOS cascodes whose PMOS sources carry the whole 128 uA tail current each. NMOS common-source second stage at about 290 uA, one 1.7 pF MIM Miller capacitor and a 950 ohm res_high_po nulling resistor. Unity-gain frequency 76 to 109 MHz at code 512 and loop gain at 1 kHz above 83 dB over the corners |
| lieda_bias | Beta multiplier with a 4.8 kohm res_high_po resistor, a VBN cascode replica of two units into 10.6 kohm, a start-up branch with its own series switch, and standard-threshold clamps to the zero-current state. The bias block draws 37 to 68 uA over the corners, replica included |

## 5. Layout

The string, its compensation resistors and its dummies are drawn as one
matched array by `layout/lieda_string.py`, a klayout.db script run with the
kit's Python (`make layout`, which writes `build/layout/lieda_string.gds`).
It reads every segment, every compensation length and every dummy from
`spice/lieda_string.spice`, so schematic and layout cannot drift apart.

The units lie horizontally, six segments stacked, eight units a row in the
serpentine order, so taps k and k+1 sit side by side. Each in-row junction
is one met1 bar over both facing head columns, and the seven turns and the
reference ends are met1 to met3 plates at the array's edges, with REFP and
REFN leaving on 37 um of met2 and met3. Every unit row has a dummy row
above and below it and a six-segment dummy column at each end, so every
active segment has segments of its own size on all sides. Each row's
compensation resistors sit in a band next to it, one per tap with its
string end next to its tap, closed by dummies. The 65 tap lines leave on
met2 at the bottom edge on one 1.085 um pitch, a p-tap ring ties the
substrate to VSS, and every port is labelled on metal in the top cell.

The checks of `signoff/lieda_string.toml` in the CI run of this revision
are given below.

| Check | Result |
|---|---|
| Size | 106.1 x 547.3 um, 58,082 um^2 |
| DRC, KLayout and Magic | no errors |
| LVS, Magic and netgen | match |
| Extraction with wire resistance (rc) | done, and string_dc simulates it |
| string_inl, 20 seeds (LSB) | 0.473 at tt, 0.477 at ss_cold, 0.461 at ss_hot, 0.472 at ff_hot |
| Planted li1 turn link | caught by string_inl |
| Planted unit of five segments (macro) | caught by the inl row of `signoff/lieda.toml` |

Magic extracts the string with wire resistance, so whatever the turns'
plates add to a junction reaches string_inl, which is met at every corner.
A turn cannot take an in-row junction's shape in a folded array, because
both of its units meet at the same end, so the turns keep their plates and
the difference stays on the open list. The tap nets carry 12.2 to 81.5 fF
each in the capacitance extraction (`signoff extract signoff/lieda.toml
lieda_string`), which the sizing and every macro bench take.

![String array](doc/lieda_string.png)

## 6. Controller timing

The controller (`rtl/lieda_ctrl.sv`) runs in ngspice through d_cosim and
Verilator, as two wrapper instances of the same RTL whose output vectors
stay within the 32 bits that the simulator's shim reads correctly. The
edges below count rising CLK edges from the first one that samples PD low.
They follow from the RTL (two synchroniser stages, then 8 and 24 counts
after bias_en). The sine bench of this revision's CI run shows amp_en at
0.907 us at ss_cold, ten edges after the capture edge at 0.281 us.

| Event | Edge |
|---|---|
| bias_en rises | 2 |
| amp_en rises, output pull-down released | 10 |
| READY rises | 26 |
| Switch lines follow D | one edge after D is sampled, with D changed at the falling edge |

On PD assertion the clock gate stays open until the synchroniser, the
count, both enables and READY are clear, which takes the capture edge and
two more, and then stops every register, the synchroniser included. The switch lines hold
their code in power-down.

The logic bench (`make logic-bench`, the command bench logic) checks the
RTL in Verilator against a serpentine tap map and a cycle model of its own,
written apart from the RTL's decode. It runs all 1024 codes three times
(ascending, descending and shuffled) and checks every switch line, the
two-edge latency, SEL and the path to tap 64 at each code. It times the
enables edge by edge through two wake-ups around a power-down after
conversion, PD pulses during wake-up, short PD pulses while asleep and
resets in mid-sequence. It fails on a line that moves in power-down or away
from a rising CLK edge, and on any gated clock edge once the gate should be
shut. A reset test in Icarus reads the same RTL and tests each of the 44
output bits for X or Z in reset and after it, once with a reset edge and no
clock, and once with reset low from the start and the clock running.

Both figures read zero on the RTL of this revision (`signoff sim
signoff/lieda.toml logic --corner tt`). With the planted fault that drops
the odd-row flip applied to a copy (`make logic`, then `make -s
logic-bench`), the bench counts 4016 failures.

## 7. Building, testing and sign-off

The project needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus
Verilog 13 (`iverilog` on the path), the SKY130 PDK in `$PDK_ROOT`, Magic, netgen, KLayout with its Python module
(`$PYTHON_EXE`, else `python3`), make, g++, patch and python3 with venv
(and rsync for `make uncompensated-sine`). The Python packages (numpy,
scipy, matplotlib, pytest) are installed by make into `build/venv`.
`signoff` is a tool the project needs: it judges the benches against the
specification's rows. Its last line is the verdict, and only SIGNOFF PASS
is signed off.

On a fresh machine these two commands do all the set-up and run the work:

    make signoff    # build everything, then signoff run on both configurations
    make test       # build everything, then the unit and interface tests

`signoff/lieda_string.toml` judges the drawn string alone (DRC, LVS,
extraction and string_inl), and `signoff/lieda.toml` the whole macro with
the extracted string. `.ci/run` installs the system packages, runs both
commands and prints the open items of `signoff/pending`. The CI run of this
revision (8242766, whose figures section 3 gives) took 1531 s of wall time
on 8 cores. `signoff/lieda.toml` spent 889 s on its rows and 440 s on its
two faults, and `signoff/lieda_string.toml` ran beside it on two cores.

Longer runs are make targets, whose results are given in section 3.

| Target | Run |
|---|---|
| `make compensation` | sizes the compensation resistors from the extracted string at tt and ss_cold and rewrites their generated lines |
| `make delay-report` | the sizing model's delays at tt and ss_cold, then a transient of lieda_core over the test sine with sized and with equal resistors |
| `make uncompensated-sine` | the sine bench at tt and ss_cold with every compensation resistor at the mean length, drawn and extracted |
| `make linearity-check` | the assembled 1024-code transfer against direct operating points of 64 codes |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow`, timed at the slow and fast views, with each line's slow arrival in `arrivals.txt` |
| `make skew-sine` | the sine bench at ss_cold with each switch line at its routed rise and fall delay from `make flow` |
| `make plots`, `make layout-png` | the figures in `doc/` from the last sign-off run and the layout |
| `make stretch` | the model's 4096-sample record over 20 seeds, and the worst seed |
| `make model-plot` | the model's and the transistors' spectra from agreement run folders |

## 8. Open items

Every row of the specification that is not met or not built yet, and every
missed budget, stands in `signoff/pending` with its reason, and CI prints
that list.

Three budgets of this stage stay open with their best figures: the delay
spread at the amplifier input (0.214 ns by the sizing model against
0.15 ns, section 3.4), the switch-resistance change from its tt profile
(0.464 ns at ss_cold against 0.05 ns, since the column switches were
narrowed for the carry glitch) and the same wiring at every junction of the
string (section 5). A linearity sample takes about 17 s at tt but 28 s at
ss_cold (`signoff sim -j 1 signoff/lieda.toml linearity --samples 2` on a
loaded machine) against the aim of about 20 s.
