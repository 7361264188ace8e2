<!-- ------------------------------------------------------------------------
     README.md : LIEDA datasheet and build guide
     ------------------------------------------------------------------------ -->

# LIEDA: 10-bit, 16 MS/s voltage-output DAC macro in SKY130

## 1. Description

LIEDA is a 10-bit, 16 MS/s voltage-output DAC hard macro for one I or Q path
of a sub-GHz radio transmitter. A 64-unit res_high_po string between REFN
(0.25 V) and REFP (0.75 V) gives the six coarse bits. Odd and even switch
banks put two adjacent taps on the buses BUSE and BUSO. A two-stage Miller
amplifier with sixteen interpolating pfet_01v8_lvt input pairs places m of
its pairs on the upper tap, forms the four fine bits and drives the 2 pF
next stage as a follower. A beta-multiplier bias serves the amplifier, and
a synchronous controller registers the code, drives every switch line and
sequences wake-up.

The design's one technique is time-constant equalisation. Every tap carries
a series res_high_po resistor, sized by `lieda/compensation.py` from the
loaded network with the drawn string's extracted wire capacitance, so that
the steps of the test sine reach the amplifier input with one delay and
settling adds as little harmonic as the network allows. Everything else is
plain.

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

The banks are NMOS pass gates, not the transmission gates that the
specification draws. Over the taps' 0.25 to 0.75 V a PMOS half hardly
conducts. In the tapsel block run a 20 um pfet_01v8_lvt half at 0.35 um
beside a 20 um row switch adds 5.8 % of conductance at 0.75 V at tt, 3.4 %
at ss_cold, 16 % at ss_hot and 6.6 % at ff_hot, and none below 0.5 V, for
twice the gate charge and junction load (`signoff sim signoff/lieda.toml
tapsel_ron`, schematic).

Each block is one hand-written subcircuit in `spice/`, with the reason for
each size beside its device, and the controller is SystemVerilog in `rtl/`.
The table below gives their contents. The unit resistance comes from the
string block run (`signoff sim signoff/lieda.toml string_unit`, schematic
string), the switch resistance from the tapsel block run (schematic), both
at each corner, and the amplifier and bias figures from the loop, startup
and glitch benches of the CI run of f658f94 (extracted string).

| Block | Contents |
|---|---|
| lieda_string | 64 units of six 5.73 x 4.00 um res_high_po segments in parallel, each its own instance, so that R_u stays under 65 ohm at every corner (49.9 ohm at tt, 55.3 at ss_cold, 58.1 at ss_hot, 44.0 at ff_hot, 0.25 % one sigma by the kit's matching figures). 65 compensation resistors 2.85 um wide and 0.60 to 10.78 um long, 212 to 1371 ohm at tt (sizing script). Dummy rows above and below every unit row, six-segment dummy columns at the row ends, dummies closing every compensation band and a top dummy row |
| lieda_tapsel | Odd and even column banks of 3.5 um and row banks of 20 um nfet_01v8_lvt switches, a two-switch 20 um path from tap 64 to BUSE, and a two-inverter driver on every line. A selected path reads 83 to 592 ohm over 0.25 to 0.75 V at tt, 85 to 2148 ohm at ss_cold, 129 to 1857 ohm at ss_hot and 80 to 418 ohm at ff_hot |
| lieda_amp | Sixteen 8/0.5 um pfet_01v8_lvt pairs, each with an 8 uA tail and its own bus switches, feeding folded NMOS cascodes whose PMOS sources carry the whole 128 uA tail current each. NMOS common-source second stage at about 290 uA, one 1.95 pF MIM Miller capacitor (31 x 31 um) and a 950 ohm res_high_po nulling resistor. Unity-gain frequency 69 to 99 MHz at code 512 and loop gain at 1 kHz above 83 dB over the corners |
| lieda_bias | Beta multiplier with a 4.8 kohm res_high_po resistor, a VBN cascode replica of two units into 10.6 kohm, a start-up branch with its own series switch, and standard-threshold clamps to the zero-current state. The bias block draws 37 to 68 uA over the corners, replica included |
| lieda_ctrl | Code register, registered row, column, top and select decode, two-stage PD synchroniser and wake-up counter behind one clock gate. The flow's synthesis gives 189 sky130_fd_sc_hd cells (61 dfrtp_1, one dlclkp_1), 2738 transistors |

`spice/lieda.spice` is the macro with the controller run from its RTL
through d_cosim, which the signal benches use. `spice/lieda_gates.spice` is
the same macro with the synthesised controller as kit-cell transistors,
which the supply benches use.

## 2. Pins

The macro has one supply domain for the analog blocks and the logic. The
table gives each pin's function.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REFP, REFN | input | String references, 0.75 V and 0.25 V (section 7) |
| OUT | output | Follower output into 2 pF, pulled to VSS in power-down |
| CLK | input | 16 MHz update clock, rising edge, running in power-down |
| RST_N | input | Asynchronous controller reset, active low |
| PD | input | Power-down, active high, asynchronous (section 5) |
| D[9:0] | input | Code, sampled on the rising edge of CLK |
| READY | output | High once the wake-up sequence has finished |

## 3. Operating conditions

The macro is specified and simulated under the conditions below. The
corners are those of `signoff/lieda.limits.toml`, and every bench drives the
pins as the table states.

| Condition | Value |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high passives), ss_hot (ss, 1.62 V, 85 C, high passives), ff_hot (ff, 1.98 V, 85 C, low passives) |
| REFP, REFN | 0.75 V and 0.25 V, each through 10 ohm |
| Load on OUT | 2 pF |
| Digital inputs | 100 ohm source, 200 ps edges, D changed at the falling edge of CLK |
| Update clock | 16 MHz |

## 4. Results

The figures below come from the CI run of f658f94 (`.ci/run` on a clean clone,
`signoff run` on both configurations). They are transistor figures with the
drawn string extracted and put back (capacitance only in the macro's
benches, resistance and capacitance in the string's own run) and the other
blocks as schematics. The signal benches run the controller from its RTL
through d_cosim, and the supply benches run it as kit-cell transistors.
The model rows are marked. Where a bench prints several values (codes,
wake-ups, seeds, steps), the worst is given.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| SFDR, 875 kHz full scale (dBc) | 70.1 | 69.4 | 69.6 | 70.2 | at least 60 | sine | extracted |
| INL, 20 seeds at 1.62 V (LSB) | 0.498 | 0.482 | 0.473 | 0.426 | at most 1 | linearity | model fed by extracted DC runs |
| DNL, 20 seeds at 1.62 V (LSB) | 0.041 | 0.058 | 0.036 | 0.032 | at most 0.5 | linearity | model fed by extracted DC runs |
| Wake-up to within 1 LSB, from PD at the pin (us) | 0.705 | 0.711 | 0.719 | 0.697 | at most 2 | wake | extracted |
| Phase margin into 2 pF (deg) | 76.0 | 79.0 | 77.1 | 69.5 | at least 55 | loop | extracted |
| Bias start-up (us) | 0.38 | 0.53 | 0.45 | 0.30 | at most 2 | startup | extracted |
| Active current, controller included (mA) | 0.765 |  |  |  | at most 1.4 | active | extracted, kit-cell controller |
| Power-down current, controller included (uA) |  |  |  | 0.723 | at most 2 | sleep | extracted, kit-cell controller |
| Output noise, 1 kHz to 8 MHz, 85 C (uVrms) | 77.4 |  | 78.4 | 76.4 | at most 120 | noise | extracted, .noise estimate |
| Model against transistor SFDR (dB) | 0.60 |  |  |  | at most 3 | agreement | model and extracted |
| Stretch: model SFDR, 4096 samples, 223 cycles, worst of 20 seeds (dBc) | 67.8 |  |  |  | at least 66, printed only | stretch | model |
| String INL, 20 seeds, rc-extracted string alone (LSB) | 0.473 | 0.477 | 0.461 | 0.472 | at most 1 | string_dc | extracted |
| Logic bench failures, unknown outputs after reset | 0, 0 |  |  |  | 0 | logic | RTL |
| Flow violations, setup and hold slack (ns) | 0, 0.071, 0.126 |  |  |  | 0, at least 0 | flow | routed controller |

The project's own rows, in `signoff/lieda.toml`, are below. The first fails
if the clock gate closes before the enables are cleared, so that the
amplifier stays on after a power-down that follows conversion. The second
fails for a bias that never leaves its zero-current state. The glitch row
holds the budget of 0.2 LSB over one update period, and the settling row a
full-scale step well inside the 62.5 ns period. The last two repeat the
agreement row where the transistors sit below the quantisation floor
(section 4.5).

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| OUT fall on power-down after code 1023 (mV) | 748 | 748 | 748 | 748 | at least 700 | wake |
| Final bias current, both start-up cases (uA) | 50.8 | 37.2 | 48.6 | 68.3 | 20 to 80 | startup |
| Major-carry glitch area (LSB ns) | 8.2 | 6.0 | 7.5 | 11.5 | at most 12.5 | glitch |
| Full-scale settling to 1 LSB (ns) | 25.6 | 33.9 | 32.4 | 20.9 | at most 40 | glitch |
| Model against transistor SFDR (dB) |  | 0.13 |  |  | at most 3 | agreement |
| Model against transistor SFDR, equal compensation resistors (dB) | 0.95 |  |  |  | at most 3 | agreement_equal |

The noise figure is a .noise estimate at code 512, because ngspice has no
periodic noise analysis for a clocked circuit. The wake bench wakes the
macro at code 1023, powers it down from there, and wakes it again at code
0, and times both wake-ups from PD crossing VDD/2 at the pin.

### 4.1 SFDR and settling

The SFDR of every corner sits at or within 0.9 dB of the floor of the ideal
10-bit staircase, which reads 70.2 dBc through the same code with its
largest spur at bin 13. The table gives each corner's largest spur and the
step delays of its record. The delay of a step is its error area over its
size, read from the sine record for every step of 16 LSB or more
(`step_delays.txt` in the run folder), and the spread is the greatest less
the least over the record (CI run of f658f94, sine bench, extracted string).

| Corner | SFDR (dBc), spur | Delay spread (ns) | Rising, falling mean delay (ns) |
|---|---|---|---|
| tt | 70.1, bin 13 | 1.96 | 3.44, 3.56 |
| ss_cold | 69.4, bin 14 | 0.98 | 4.34, 4.25 |
| ss_hot | 69.6, bin 13 | 1.46 | 4.27, 4.42 |
| ff_hot | 70.2, bin 13 | 2.83 | 2.76, 2.98 |

The spur is the staircase's own quantisation spur at every corner but
ss_cold, where the second harmonic (bin 14) leads. The shortest delays
belong to the steps into codes 1008 to 1023, where BUSE reaches tap 64
through its own path of two 20 um switches instead of a 3.5 um column
switch, and they set most of the remaining spread. Before the amplifier
rework of the drawn-string stage the largest spurs were even harmonics,
because falling steps were 0.8 to 1.7 ns slower than rising ones (design
note 3.5).

![Test sine at tt](doc/sine_tt.png)

![Test sine at ss_cold](doc/sine_ss_cold.png)

A full-scale step (0 to 1023 and back) settles within 1 LSB in the times
below (CI run of f658f94, glitch bench, extracted string), from the glitch
bench's SEL15 edge (the amplifier's local select
line) to the last exit from a 1 LSB band around the value at the end of
the code's 250 ns hold.

| Corner | Rising (ns) | Falling (ns) |
|---|---|---|
| tt | 25.4 | 25.6 |
| ss_cold | 32.9 | 33.9 |
| ss_hot | 30.0 | 32.4 |
| ff_hot | 20.9 | 20.1 |

### 4.2 Static linearity

INL and DNL are endpoint-fit over 1024 codes assembled by
`lieda/linearity.py` from 41 operating points of lieda_core a sample (the
65 tap voltages, every fine code at k = 32 and 33, eight coarse codes and
code 1023), at 1.62 V and 20 fixed seeds at every corner. The worst seed of
each corner is given below (CI run of f658f94).

| Corner | Worst INL (LSB) | Code, seed | Worst DNL (LSB) | Code, seed |
|---|---|---|---|---|
| tt | 0.498 | 402, 2 | 0.041 | 706, 10 |
| ss_cold | 0.482 | 398, 2 | 0.058 | 706, 10 |
| ss_hot | 0.473 | 402, 2 | 0.036 | 706, 10 |
| ff_hot | 0.426 | 402, 2 | 0.032 | 706, 10 |

The assembly is shown against direct operating points by `make
linearity-check` (run on the circuits of the CI run of f658f94): over 64 codes spread across the range at tt on two seeds,
the assembled transfer differs from the direct operating points by at most
0.0018 LSB (code 719 on the second seed, 0.0006 LSB on the first), with
the string extracted and the other blocks as schematics. The figure below
shows the worst sample of the CI run of f658f94.

![INL and DNL of the worst sample](doc/linearity_worst.png)

### 4.3 Carry glitch

The glitch bench steps the macro through the major carries 127/128,
255/256, 511/512 and 767/768, up and down, and integrates |OUT - final|
over the update period after each carry, so that a clean 1 LSB step still
counts its own settling (about 3 LSB ns). The worst carry at every corner
is below (CI run of f658f94, extracted string).

| Corner | Worst carry | Area (LSB ns) |
|---|---|---|
| tt | 511 to 512 | 8.2 |
| ss_cold | 255 to 256 | 6.0 |
| ss_hot | 255 to 256 | 7.5 |
| ff_hot | 511 to 512 | 11.5 |

The split run (`signoff sim signoff/lieda.toml glitch_split`) steps one core
with the drawn string and one whose taps are ideal sources behind their own
compensation resistors through the 511 to 512 carry. With 20 um column
switches (revision b00253f) the first read 93 LSB ns at tt and the second
3.1 LSB ns, so the string's shared recharge of the row lines and the moving
bus, not the lines' own injection, was the larger part. Narrowing the
column switches, whose junctions are most of a row line's load, cut it.
With the 3.5 um column switches it reads the figures below (`signoff sim
signoff/lieda.toml glitch_split` at every corner at revision 8242766, with
the 1.7 pF Miller capacitor of that revision, extracted string). The narrower switches
move the switch-change figure of section 4.4 the wrong way, but the sine
bench meets its rows with them at every corner (section 4.1), and the
sizing takes their resistance into account.

| Corner | Drawn string (LSB ns) | Ideal taps (LSB ns) | String's share (LSB ns) |
|---|---|---|---|
| tt | 8.8 | 2.9 | 5.8 |
| ss_cold | 6.8 | 4.3 | 2.4 |
| ss_hot | 7.2 | 4.0 | 3.3 |
| ff_hot | 12.4 | 2.3 | 10.1 |

### 4.4 Time-constant equalisation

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
0.04 ns share of the budget (a calculation on the amplifier block run's
load).

### 4.5 Behavioural model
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
section 4.1 in one command, two ngspice processes at a time, and reads
both records with the same SFDR measure. The agreement_equal bench does
the same with every compensation resistor of the extracted string at the
mean length of 2.13 um, for the transistors and the model alike. The
figures below come from the CI run of f658f94 (model, and transistors with
the extracted string and schematic blocks).

| Bench, corner | Model (dBc) | Transistors (dBc) | Gap (dB) | Limit (dB) |
|---|---|---|---|---|
| agreement, tt | 69.53 | 70.13 | 0.60 | 3 |
| agreement, ss_cold | 69.42 | 69.29 | 0.13 | 3 |
| agreement_equal, tt | 66.00 | 65.06 | 0.95 | 3 |

Both the model and the ideal staircase read about 70.2 dBc with the sized
resistors, so the locked row at tt would also pass a model without
settling. Only the row with equal resistors, where the transistors read
65.1 dBc with their largest spur at bin 21, tells the settling apart. The
planted fault `tests/faults/model_drops_settling.patch` drops the buses'
settling term, and the model then reads 69.76 dBc there, 4.70 dB from the
transistors (the fault's run in the CI run of f658f94). At ss_cold the
transistors sit within 0.9 dB of the floor, so that row does not catch
the fault.

The block runs give the model the figures below at tt (agreement bench).

| Figure | Value |
|---|---|
| Unit resistance, and its one-sigma mismatch | 49.9 ohm, 0.29 % |
| Pair weight mismatch, one sigma, from the tails' threshold mismatch | 0.54 % |
| Follower: integrator unity frequency, second pole | 115 MHz, 911 MHz |
| Follower: integrator slew limit, rising and falling | 55 V/us, 88 V/us |
| Output noise, 1 kHz to 8 MHz | 72.7 uVrms |

The stretch bench runs the model over 4096 updates of a sine of 223 cycles
(871 kHz) with the seed of each sample for both mismatch draws and the
noise, and reads the carrier against every other bin up to 2048. `make
stretch` runs its 20 seeds and prints the worst. In the CI run of f658f94 the
seeds read 67.8 to 71.3 dBc (model), the worst being seed 18 with its largest spur at the second
harmonic (bin 446), against the specification's 66 dBc. The stretch draws
the mismatch in the model rather than taking it from DC runs of the
sample, because its block runs must give the nominal network, and the
model's draw then counts the string and the pairs once. Its block runs
therefore take signoff's header with the kit's mismatch switched off.

Alone on the machine, an agreement run took 3.1 minutes of wall time and
3.8 CPU-minutes at tt, little more than the transistor sine alone, and a
stretch sample about 75 CPU-seconds, of which the block runs take about 45
and the model about 20 (`signoff sim` at revision 02be540). In the CI run the agreement runs took 5.6 to 6.8 minutes and the
stretch samples 71 to 90 s each, beside seven other jobs. Nearly all of the
tapsel block run's 34 s is ngspice's expansion of its six bank instances,
with 1.3 s of analysis (the stretch's tapsel deck of the CI run of 23cc110
run alone with ngspice's rusage).

The figure below shows both spectra of the three agreement runs of the
first table (`make plots` on the CI run's folders).

![Model and transistor spectra](doc/model_vs_transistors.png)

### 4.6 Crossed corners

Each block's shortest bench was run once outside CI at nine crossings of
the specification's supply, temperature, process and passive ranges that
the locked corners keep apart (`make crossed`, configuration
`corners/lieda_crossed.toml`, which holds the same rows). The figures come
from the schematics with the drawn string extracted, at revision a4fc7a6.
Every bias started within 0.56 us and settled at 37 to 69 uA, and the unit
resistance stayed within 41.7 to 58.3 ohm. The table gives the worst of
each bench's rows.

| Crossing | Phase margin (deg) | Glitch area (LSB ns) | Full-scale settling (ns) |
|---|---|---|---|
| ss, 1.98 V, -40 C, high passives | 81.1 | 10.2 | 32.4 |
| ff, 1.62 V, 85 C, low passives | 68.5 | 6.8 | 21.1 |
| ss, 1.62 V, -40 C, low passives | 62.6 | 5.7 | 22.6 |
| ff, 1.98 V, 85 C, high passives | 83.6 | 14.0 | 31.9 |
| ff, 1.98 V, -40 C, low passives | 71.4 | 10.3 | 20.6 |
| sf, 1.62 V, -40 C, high passives | 80.9 | 7.9 | 34.4 |
| fs, 1.62 V, -40 C, high passives | 82.3 | 6.8 | 34.4 |
| fs, 1.98 V, 85 C, low passives | 68.1 | 8.7 | 21.8 |
| sf, 1.98 V, 85 C, low passives | 65.4 | 12.2 | 21.6 |

The first run, with a 1.7 pF Miller capacitor, read 54.5 degrees at ss,
1.62 V, -40 C with low passives, where low poly resistance raises the bias
current while the MIM capacitor is smallest (design note 3.8). The
capacitor is now 1.95 pF. The carry glitch still misses its 12.5 LSB ns at
ff, 1.98 V, 85 C with high passives, where most of it is the string's
shared recharge, and stands on the open list. In the kit's parameter files
sf holds the fast NMOS and the slow PMOS.

## 5. Timing

The controller has one clock domain. D is registered on the rising edge of
CLK, the decode is registered again, so every switch line changes once per
rising edge, two edges after D is sampled. The edges below count rising CLK
edges from the first one that samples PD low, and follow from the RTL (two
synchroniser stages, then 8 and 24 counts after bias_en). The sine bench of
the CI run of f658f94 shows amp_en at 0.907 us at ss_cold, ten edges after the capture
edge at 0.281 us.

| Event | Edge |
|---|---|
| bias_en rises | 2 |
| amp_en rises, output pull-down released | 10 |
| READY rises | 26 |
| Switch lines follow D | two edges after D is sampled, with D changed at the falling edge |

PD is asynchronous. It drives the clock gate's enable directly, so the gate
opens on its release, and the first gated edge after a release close to a
rising CLK edge can be short. The two synchroniser stages take that edge.
On PD assertion the gate stays open until the synchroniser, the count, both
enables and READY are clear, which takes the capture edge and two more, and
then stops every register, the synchroniser included. The switch lines hold
their code in power-down. Every line resets to zero, so that no tap reaches
a bus between reset and the first wake-up.

The routed controller (section 8) launches its switch lines at the slow
view (ss_n40C_1v60) between the arrivals below, counted from CLK at the
block's pin (CI run of f658f94, flow bench). The flow holds every line within 1.22 ns
of the mean clock arrival. The spread within one edge is small, and the
rise and fall difference of the line's own dfrtp_1 and port buffer sets
the rest.

| Figure | Value |
|---|---|
| Rising edges, earliest to latest (ns) | 2.008 to 2.104 |
| Falling edges, earliest to latest (ns) | 2.206 to 2.263 |
| Spread over both edges (ns) | 0.256 |
| Setup and hold slack, slow and fast views with 5 % derate (ns) | 0.071, 0.126 |

A code-dependent update instant makes harmonics like a code-dependent delay
at the amplifier input, so the spread takes a 0.03 ns share of the 0.15 ns
delay budget (section 4.4), and the plan's other three shares are cut from
0.05 to 0.04 ns each. The share is missed. `make skew-sine` gives each switch line
of the d_cosim macro its routed rise and fall delay at the slow view and
runs the sine bench at ss_cold: it reads 66.9 dBc with its largest spur at
the second harmonic, against 69.4 dBc with one common delay (`make
skew-sine` on the circuits of f658f94, and the sine bench of the CI run of
f658f94, extracted string).

## 6. Power modes and wake-up

The macro has two modes. While PD is low it converts, and while PD is high
the bias, the amplifier and the line drivers are off, OUT is pulled to VSS,
the switch lines hold their code and only the clock gate's latch sees CLK.
The currents below are VDD currents of the macro with the controller as
kit-cell transistors from the flow's synthesis (CI run of f658f94, extracted string).
The active figure is the mean over 16 updates of the test sine from the
second update after READY, and the power-down figure the mean over 16 clock
periods with D toggling, 1 us after a power-down that follows 16 updates of
conversion.

| Mode | Corner | Current | Limit |
|---|---|---|---|
| Converting, controller included | tt | 0.765 mA | 1.4 mA |
| Power-down, controller included | ff_hot | 0.723 uA | 2 uA |

The power-down budget below follows the measured figures. The synthesised
controller alone, as kit-cell transistors at ff_hot with the sleep bench's
stimulus, draws 0.70 uA in power-down and 45.7 uA while converting
(`signoff sim signoff/lieda.toml ctrl_sleep --corner ff_hot`), and the whole
macro with it reads 0.723 uA in the sleep bench, so the analog blocks and
the line drivers draw about 0.02 uA.

| Item | Power-down at ff_hot |
|---|---|
| Bias, amplifier and line drivers | 0.02 uA |
| Controller, synthesised netlist, gate latch clocked, D toggling | 0.70 uA |
| Macro, sleep bench | 0.723 uA, limit 2 |

The routed controller holds 61 timing-repair buffers, 10 clock buffers and
75 tap cells beside the synthesised cells, which the benches do not hold.
By the kit's ff_100C_1v95 Liberty the routed netlist leaks 4.08 uW against
3.06 uW for the synthesised one (a sum of cell_leakage_power over the
netlists), so the controller's power-down current may rise by a third, to
about 0.93 uA, a calculation and not a run.

Wake-up is timed from PD crossing VDD/2 at the pin until OUT stays within
1 LSB of its final value. The bias starts within 0.53 us at every corner,
amp_en releases the output ten edges after the capture edge, and OUT
settles within 0.719 us at every corner (table of section 4). The figure
shows both wake-ups at ss_hot, the slowest corner.

![Wake-up at ss_hot](doc/wake_ss_hot.png)

## 7. Application of REFP and REFN

REFP and REFN carry the string current, 0.5 V over 64 units: 157 uA at tt,
and about 134 to 178 uA over the corners (calculated from R_u of the
string_unit block run, schematic string). The
string has no power-down switch, so the current flows while REFP and REFN
are driven, in power-down too, and the reference drivers should be turned
off with PD where that current matters. The benches drive each reference
through 10 ohm, which with the string's 3.2 kohm gives a gain error of
about 0.6 % (a calculation) and no INL, since INL and DNL are endpoint-fit.
Each coarse step recharges the row lines and the buses through the string,
so the references must hold their value against that charge, which no
bench here sizes beyond the 10 ohm sources.

REFP must stay at or below 0.75 V, which keeps the top tap inside the
pfet_01v8_lvt pairs' common-mode range at 1.62 V and ss_cold, and REFN at
or above 0.25 V, which keeps the bottom tap above the mirror's headroom at
ff_hot. Other reference values are not characterised.

## 8. Layout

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

The checks of `signoff/lieda_string.toml` in the CI run of f658f94 are
given below.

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

The controller is routed apart from the string, by the kit's stock
OpenROAD flow on sky130hd (`make flow`, the flow bench). The CI run of f658f94 reports
the figures below.

| Figure | Value |
|---|---|
| Die | 79.9 x 79.9 um, 6,381 um^2, 53 % utilisation |
| Cells | 328 placed: 61 flip-flops, one clock gate, 108 logic cells, 61 timing-repair and 10 clock buffers, 75 tap cells |
| Routing, DRC and antenna violations, unrouted nets | 0 |
| Worst setup and hold slack, slow and fast views, 5 % derate | 0.071 ns, 0.126 ns |

## 9. Verification

`signoff` is a tool the project needs: it judges the benches against the
specification's rows. Its last line is the verdict, and only SIGNOFF PASS
is signed off. `signoff/lieda_string.toml` judges the drawn string alone
(DRC, LVS, extraction and string_inl), and `signoff/lieda.toml` the whole
macro with the extracted string. The CI run of f658f94 ended with SIGNOFF PASS on both.

The project needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus
Verilog 13 (`iverilog` on the path), Yosys with read_slang and OpenROAD
with its flow scripts in `$FLOW_HOME`, the SKY130 PDK in `$PDK_ROOT`, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`, else `python3`),
make, g++, patch and python3 with venv (and rsync for `make
uncompensated-sine`). The Python packages (numpy, scipy, matplotlib,
pytest) are installed by make into `build/venv`. On a fresh machine these
two commands do all the set-up and run the work:

    make signoff    # build everything, then signoff run on both configurations
    make test       # build everything, then the unit and interface tests

`.ci/run` installs the system packages, builds with four jobs, runs the
tests beside the sign-off and prints the open items of `signoff/pending`.
In the CI run of f658f94 `signoff/lieda.toml` spent 1119 s on its rows and
736 s on its four faults, `signoff/lieda_string.toml` ran beside it on two
cores, and the whole run took 1897 s of wall time on 8 cores, against the
aim of 30 minutes (section 10).

The benches and what they hold are listed below. Each is a plain ngspice
deck or a command in `signoff/lieda.toml`.

| Bench | Holds |
|---|---|
| sine | The macro from power-down through the 128-update test sine, SFDR |
| linearity | 41 operating points of lieda_core a sample, assembled to 1024 codes, INL and DNL |
| wake | Two wake-ups and the power-down between them |
| glitch | Major carries up and down and full-scale steps, glitch area and settling |
| loop, noise, startup | Loop gain into 2 pF, .noise at code 512, bias start-up after PD release and a supply ramp |
| active, sleep | Supply current with the kit-cell controller |
| agreement, agreement_equal, stretch | The model against the transistor sine, and its long record |
| logic | The Verilator bench against its own tap map, and the Icarus reset test |
| flow | The stock OpenROAD flow and the routed block's timing at the slow and fast views |

The logic bench (`make logic-bench`) checks the RTL in Verilator against a
serpentine tap map and a cycle model of its own, written apart from the
RTL's decode. It runs all 1024 codes three times (ascending, descending and
shuffled) and checks every switch line, the two-edge latency, SEL and the
path to tap 64 at each code. It times the enables edge by edge through two
wake-ups around a power-down after conversion, PD pulses during wake-up,
short PD pulses while asleep and resets in mid-sequence. It fails on a line
that moves in power-down or away from a rising CLK edge, and on any gated
clock edge once the gate should be shut. A reset test in Icarus reads the
same RTL and tests each of the 44 output bits for X or Z in reset and after
it, once with a reset edge and no clock, and once with reset low from the
start and the clock running.

Each planted fault is a patch in `tests/faults/` that signoff applies to a
copy of the project. The table gives the row that catches each in the
CI run of f658f94.

| Fault | Caught by |
|---|---|
| amp_miller_to_vss, Miller capacitor to VSS | phase_margin (-23.1 to -16.5 deg) |
| string_unit_five_segments, one unit of five segments, drawn and extracted | inl (1.83 to 2.88 LSB over 80 samples) |
| logic_dropped_odd_row_flip | logic_bench (4016 failures) |
| model_drops_settling, the model without the buses' settling | agreement_equal_resistors (4.70 dB) |
| string_turn_in_li1, a turn link in li1 (`signoff/lieda_string.toml`) | string_inl |

The measurement code, the model and the generators have short tests
(`make test`), each with a signal of known answer, values in both orders
where a worst is picked, and garbled input that must fail.

Longer runs are make targets, whose results the sections above give.

| Target | Run |
|---|---|
| `make compensation` | sizes the compensation resistors from the extracted string at tt and ss_cold and rewrites their generated lines |
| `make delay-report` | the sizing model's delays at tt and ss_cold, then a transient of lieda_core over the test sine with sized and with equal resistors |
| `make uncompensated-sine` | the sine bench at tt and ss_cold with every compensation resistor at the mean length, drawn and extracted |
| `make linearity-check` | the assembled 1024-code transfer against direct operating points of 64 codes |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow`, timed at the slow and fast views, with each line's slow arrival in `arrivals.txt` |
| `make skew-sine` | the sine bench at ss_cold with each switch line at its routed rise and fall delay from `make flow` |
| `make stretch` | the model's 4096-sample record over 20 seeds, and the worst seed |
| `make gates` | the flow's synthesis of the controller, written as kit-cell transistors for the supply benches |
| `make crossed` | each block's shortest bench at nine crossed corners, outside CI, with a summary table |
| `make plots`, `make layout-png` | the figures in `doc/` from a sign-off run's folders (`SIGNOFF_RUN`, `RUN_LABEL`) and the layout |

## 10. Open items

Every row of the specification that is not met, and every missed budget,
stands in `signoff/pending` with its reason, and CI prints that list. Every
row of the specification is built and met in the CI run of f658f94.

Four budgets stay open with their best figures: the delay spread at the
amplifier input (0.214 ns by the sizing model against 0.15 ns, section
4.4), the switch-resistance change from its tt profile (0.464 ns at
ss_cold against its 0.04 ns share, since the column switches were narrowed for the
carry glitch), the switch lines' arrival spread (0.256 ns against its
0.03 ns share, section 5) and the same wiring at every junction of the
string (section 8). The carry glitch misses its budget at one crossed
corner (14.0 LSB ns at ff, 1.98 V, 85 C with high passives, section 4.6).
A linearity sample takes about 17 s at tt but 28 s at
ss_cold against the aim of about 20 s, and a stretch sample about 75 CPU-s
against about 45 s. CI took 1897 s against the aim of 30 minutes. The rows
need about 150 CPU-minutes, of which the linearity and stretch samples
and the sine transients take half, and the four faults run side by side
on a quarter of the cores each, so the five-segment fault's 80 linearity
samples set the fault phase.
