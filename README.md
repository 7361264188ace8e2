<!-- ------------------------------------------------------------------------
     README.md : LIEDA datasheet and build guide
     ------------------------------------------------------------------------ -->

# LIEDA: 10-bit, 16 MS/s voltage-output DAC macro in SKY130

LIEDA is a 10-bit, 16 MS/s voltage-output DAC hard macro in SKY130 for one
I or Q path of a sub-GHz radio transmitter. It converts a code D[9:0] on
every rising edge of a 16 MHz clock into a voltage between REFN (0.25 V)
and REFP (0.75 V) and drives the 2 pF input of the next stage directly,
from one 1.62 to 1.98 V supply, with a power-down mode that holds the code
and draws under 2 uA. A 64-unit res_high_po string gives the six coarse
bits, two switch banks put two adjacent taps on the buses BUSE and BUSO,
and a two-stage amplifier with sixteen interpolating input pairs forms the
four fine bits and drives OUT as a follower. A beta-multiplier bias serves
the amplifier, and a synchronous controller registers the code, drives
every switch line and sequences wake-up. Every switch line passes a latch
next to its switches, which moves all switches at one instant only where the
spine rises before the controller's new code (section 5).

```
 REFP --+-----------------+
        |  lieda_string   |  64 units of 6 x res_high_po, 65 tap resistors
 REFN --+--------+--------+
                 | TAP0..TAP64
        +--------+--------+     COL0..7 ROWE0..7 ROWO0..7 TOP
        |  lieda_tapsel   |<----------------------------------+
        | 25 line latches |<-----------------------------+    |
        +---+---------+---+                              |    |
          BUSE       BUSO                          SPINE |    |
        +---+---------+---+     SEL0..15                 |    |
        |   lieda_amp     |<---------------------+       |    |
        | 16 pair latches |<---------------------|-------+    |
        +---+---------+---+     AMP_EN           |       |    |
        VBP,VBN      OUT ---> 2 pF          +----+-------+----+--+
        +---+-------------+                 |     lieda_ctrl      |<-- CLK RST_N PD D[9:0]
        |   lieda_bias    |<-- BIAS_EN -----|   (SystemVerilog)   |--> READY
        +-----------------+                 +---------------------+
```

The headline figures are below, each the worst over the four corners of
section 3, with the string, the banks and the bias drawn and extracted
and the amplifier a schematic (the run of d176b37, `.ci/run` on a clean
clone, section 9). Section 4 gives every row at every corner.

| Figure | Worst corner | Value | Limit | Source |
|---|---|---|---|---|
| SFDR, 875 kHz full-scale sine | ss_cold | 69.52 dBc | at least 60 dBc | sine bench, extracted |
| INL, 20 seeds at 1.62 V | ff_hot | 0.506 LSB | at most 1 LSB | linearity, model fed by extracted DC runs |
| DNL, 20 seeds at 1.62 V | ss_cold | 0.046 LSB | at most 0.5 LSB | linearity, model fed by extracted DC runs |
| Full-scale settling to 1 LSB | ss_cold | 33.6 ns | at most 40 ns | glitch bench, extracted |
| Major-carry glitch area | ff_hot | 43.4 LSB ns | at most 12.5 LSB ns, missed and open | glitch bench, extracted |
| Wake-up from PD to within 1 LSB | ss_hot | 0.719 us | at most 2 us | wake bench, extracted |
| Phase margin into 2 pF | ff_hot | 69.4 deg | at least 55 deg | loop bench, amplifier schematic |
| Active current, controller included | tt | 0.816 mA | at most 1.4 mA | active bench, kit-cell controller |
| Power-down current, controller included | ff_hot | 0.898 uA | at most 2 uA | sleep bench, kit-cell controller without junction areas or wiring (reads low, section 6) |
| Output noise, 1 kHz to 8 MHz | ss_hot | 78.4 uVrms | at most 120 uVrms | .noise estimate, extracted |
| Spread of the retimed switch gates | ss_cold | 0.0187 ns | at most 0.03 ns | spread run, banks extracted, spine from an ideal source |
| Size of the drawn blocks (string, banks, bias) | | 106.1 x 658.8 um and 42.4 x 62.4 um | | layout scripts |

The design's one technique is time-constant equalisation. Every tap carries
a series res_high_po resistor, sized by `lieda/compensation.py` from the
loaded network with the extraction of the drawn string and banks, so that
the steps of the test sine reach the amplifier input with one delay and
settling adds as little harmonic as the network allows. Everything else is
plain.

## 1. Description

The code is D[9:0], with k = D[9:4] and m = D[3:0], and the ideal output is

    Vout = REFN + (REFP - REFN) (16 k + m) / 1024,   1 LSB = 0.488 mV.

The string gives tap k on BUSE or BUSO by its parity and tap k + 1 on the
other, and the amplifier places m of its pairs on the upper tap. The banks
are NMOS pass gates, not the transmission gates that the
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
at each corner, and the amplifier and bias figures from the loop and
startup benches of the run of d176b37 (string, banks and bias extracted).

| Block | Contents |
|---|---|
| lieda_string | 64 units of six 5.73 x 4.00 um res_high_po segments in parallel, each its own instance, so that R_u stays under 65 ohm at every corner (49.9 ohm at tt, 55.3 at ss_cold, 58.1 at ss_hot, 44.0 at ff_hot, 0.25 % one sigma by the kit's matching figures). 65 compensation resistors 2.85 um wide and 0.60 to 11.75 um long, 212 to 1482 ohm at tt (sizing script, from the extraction of the string and the banks together). Dummy rows above and below every unit row, six-segment dummy columns at the row ends, dummies closing every compensation band and a top dummy row |
| lieda_tapsel | Odd and even column banks of 3.5 um and row banks of 20 um nfet_01v8_lvt switches, a two-switch 20 um path from tap 64 to BUSE and a dummy 20 um junction on BUSO with its gate at VSS. Every one of the 25 lines has a latch, transparent while the spine is low, with its own two spine inverters, and a two-inverter driver on its gate line. A selected path reads 83 to 592 ohm over 0.25 to 0.75 V at tt, 85 to 2148 ohm at ss_cold, 129 to 1857 ohm at ss_hot and 80 to 418 ohm at ff_hot |
| lieda_amp | Sixteen 8/0.5 um pfet_01v8_lvt pairs, each with an 8 uA tail, its own bus switches and a select latch beside it that drives both switches from complementary outputs, feeding folded NMOS cascodes whose PMOS sources carry the whole 128 uA tail current each. NMOS common-source second stage at about 290 uA, one 1.95 pF MIM Miller capacitor (31 x 31 um) and a 950 ohm res_high_po nulling resistor. Unity-gain frequency 69 to 99 MHz at code 512 and loop gain at 1 kHz above 83 dB over the corners |
| lieda_bias | Beta multiplier with its K = 8 device and a 4.9 kohm res_high_po resistor (1.41 x 20.19 um), a VBN cascode replica of two units into 10.8 kohm (0.69 x 21.76 um), a start-up branch with its own series switch, and standard-threshold clamps to the zero-current state. The bias block draws 37 to 68 uA over the corners, replica included |
| lieda_ctrl | Code register, registered row, column, top and select decode, two-stage PD synchroniser and wake-up counter behind one clock gate, and a second clock gate for the spine. The flow's synthesis gives 191 sky130_fd_sc_hd cells (61 dfrtp_1, two dlclkp_1), 2786 transistors |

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

The figures below come from the run of d176b37 (`.ci/run` on a clean clone,
section 9), with the string, the banks and the bias drawn and extracted
and put back (capacitance only in the macro's benches, resistance and
capacitance in the string's own run) and the amplifier a schematic, the
switch lines retimed at the banks and the pairs. Each cell gives that
figure and, in brackets, the previous landing's figure from the CI run of
f658f94, with only the string extracted and no retiming. The signal
benches run the controller from its RTL through d_cosim, and the supply
benches run it as kit-cell transistors. The model rows are marked. Where a
bench prints several values (codes, wake-ups, seeds, steps), the worst is
given. In that run the agreement and stretch rows gave no figure: the
kernel's out-of-memory killer stopped the tapsel block runs of the
agreement run at tt and of 15 of the 20 stretch samples (design note 7.7),
and the run was stopped with the agreement run at ss_cold and the
agreement_equal run under way, before the faults of `signoff/lieda.toml`.
The bench is mended, and after the mend `signoff sim` on 85ea7d9 at tt
read the agreement row (model 69.57 dBc, transistors 70.02 dBc; at
ss_cold model 69.51 and transistors 69.52 dBc, on 856c4e2), the
agreement_equal row (model 68.59 dBc, transistors 67.89 dBc) and two stretch
seeds; those figures stand in the table as after the mend, outside CI.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| SFDR, 875 kHz full scale (dBc) | 70.02 (70.1) | 69.52 (69.4) | 69.55 (69.6) | 70.14 (70.2) | at least 60 | sine | extracted |
| INL, 20 seeds at 1.62 V (LSB) | 0.468 (0.498) | 0.491 (0.482) | 0.466 (0.473) | 0.506 (0.426) | at most 1 | linearity | model fed by extracted DC runs |
| DNL, 20 seeds at 1.62 V (LSB) | 0.035 (0.041) | 0.046 (0.058) | 0.031 (0.036) | 0.028 (0.032) | at most 0.5 | linearity | model fed by extracted DC runs |
| Wake-up to within 1 LSB, from PD at the pin (us) | 0.708 (0.705) | 0.712 (0.711) | 0.719 (0.719) | 0.698 (0.697) | at most 2 | wake | extracted |
| Phase margin into 2 pF (deg) | 75.9 (76.0) | 78.9 (79.0) | 76.9 (77.1) | 69.4 (69.5) | at least 55 | loop | amplifier schematic, extracted bias |
| Bias start-up (us) | 0.38 (0.38) | 0.54 (0.53) | 0.45 (0.45) | 0.29 (0.30) | at most 2 | startup | extracted |
| Active current, controller included (mA) | 0.816 (0.765) |  |  |  | at most 1.4 | active | extracted, kit-cell controller |
| Power-down current, controller included (uA) |  |  |  | 0.898 (0.723) | at most 2 | sleep | extracted, kit-cell controller without junction areas or wiring (reads low, section 6) |
| Output noise, 1 kHz to 8 MHz, 85 C (uVrms) | 77.4 (77.4) |  | 78.4 (78.4) | 76.4 (76.4) | at most 120 | noise | extracted, .noise estimate |
| Model against transistor SFDR (dB) | no figure; 0.45 after the mend (0.60) |  |  |  | at most 3 | agreement | model and extracted |
| Stretch: model SFDR, 4096 samples, 223 cycles, worst of 20 seeds (dBc) | no figure; 73.6 and 73.8 on two seeds after the mend (67.8) |  |  |  | at least 66, printed only | stretch | model |
| String INL, 20 seeds, rc-extracted string alone (LSB) | 0.430 (0.473) | 0.433 (0.477) | 0.429 (0.461) | 0.426 (0.472) | at most 1 | string_dc | extracted |
| Logic bench failures, unknown outputs after reset | 0, 0 (0, 0) |  |  |  | 0 | logic | RTL |
| Flow violations, setup and hold slack (ns) | 0, 0.048, 0.144 (0, 0.071, 0.126) |  |  |  | 0, at least 0 | flow | routed controller |

The project's own rows, in `signoff/lieda.toml`, are below. The first fails
if the clock gate closes before the enables are cleared, so that the
amplifier stays on after a power-down that follows conversion. The second
fails for a bias that never leaves its zero-current state. The glitch row
holds the budget of 0.2 LSB over one update period, and the settling row a
full-scale step well inside the 62.5 ns period. The agreement rows repeat
the agreement row where the transistors sit below the quantisation floor
(section 4.5), and the last holds every switch line behind the spine.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| OUT fall on power-down after code 1023 (mV) | 748 (748) | 748 (748) | 748 (748) | 748 (748) | at least 700 | wake |
| Final bias current, both start-up cases (uA) | 50.8 (50.8) | 37.1 (37.2) | 48.4 (48.6) | 68.5 (68.3) | 20 to 80 | startup |
| Major-carry glitch area (LSB ns) | 38.9 (8.2) | 33.4 (6.0) | 37.1 (7.5) | 43.4 (11.5) | at most 12.5, missed | glitch |
| Full-scale settling to 1 LSB (ns) | 25.2 (25.6) | 33.6 (33.9) | 32.5 (32.4) | 20.9 (20.9) | at most 40 | glitch |
| Model against transistor SFDR (dB) |  | no figure; 0.01 after the mend (0.13) |  |  | at most 3 | agreement |
| Model against transistor SFDR, equal compensation resistors (dB) | no figure; 0.70 after the mend (0.95) |  |  |  | at most 3 | agreement_equal |
| Lines behind the spine's rise, fast view, 5 fF on the spine pin (ns) | 0.396 (new) |  |  |  | at least 0.15 | flow |

The noise figure is a .noise estimate at code 512, because ngspice has no
periodic noise analysis for a clocked circuit. The wake bench wakes the
macro at code 1023, powers it down from there, and wakes it again at code
0, and times both wake-ups from PD crossing VDD/2 at the pin.

### 4.1 SFDR and settling

The SFDR of every corner sits within 0.7 dB of the floor of the ideal
10-bit staircase, which reads 70.2 dBc through the same code with its
largest spur at bin 13. The table gives each corner's largest spur and the
step delays of its record. The delay of a step is its error area over its
size, read from the sine record for every step of 16 LSB or more
(`step_delays.txt` in the run folder), timed from the retimed update, and
the spread is the greatest less the least over the record (the run of
d176b37, sine bench, string, banks and bias extracted; the CI run of
f658f94 in brackets).

| Corner | SFDR (dBc), spur | Delay spread (ns) | Rising, falling mean delay (ns) |
|---|---|---|---|
| tt | 70.02, bin 13 (70.1, bin 13) | 2.49 (1.96) | 3.34, 3.62 (3.44, 3.56) |
| ss_cold | 69.52, bin 13 (69.4, bin 14) | 1.53 (0.98) | 4.37, 4.54 (4.34, 4.25) |
| ss_hot | 69.55, bin 13 (69.6, bin 13) | 1.96 (1.46) | 4.27, 4.57 (4.27, 4.42) |
| ff_hot | 70.14, bin 13 (70.2, bin 13) | 3.44 (2.83) | 2.59, 2.95 (2.76, 2.98) |

In the run of 7828666 (string, banks and bias extracted, amplifier
schematic) the sine bench, now a command that shares its transient with the
agreement bench, read 70.02, 69.52, 69.57 and 70.09 dBc
at tt, ss_cold, ss_hot and ff_hot. It runs ngspice without the HSPICE
compatibility mode that the deck had, and that mode alone moves ff_hot by
0.05 dB (design note 7.9). The plots below come from that run.

The spur is the staircase's own quantisation spur at every corner, ss_cold
included, where the second harmonic led before the retiming. The shortest
delays belong to the steps into codes 1008 to 1023, where BUSE reaches tap
64 through its own path of two 20 um switches instead of a 3.5 um column
switch, and they set most of the remaining spread. Before the amplifier
rework of the drawn-string stage the largest spurs were even harmonics,
because falling steps were 0.8 to 1.7 ns slower than rising ones (design
note 3.5).

OUT and both buses of the sine bench at ss_cold, read with the banks
extracted, are described in section 5 of `doc/design_notes.rst`: OUT lies
within 1 LSB of each new code 16.9 ns after the retimed update in the
median and 21.8 ns at most, the buses end every period one tap apart, and
the spine's rise half a period later moves a bus by up to 0.80 mV and OUT
by up to 0.13 LSB.

![Test sine at tt](doc/sine_tt.png)

![Test sine at ss_cold](doc/sine_ss_cold.png)

A full-scale step (0 to 1023 and back) settles within 1 LSB within 33.6 ns
at every corner (section 4.3), timed from the retimed gate of pair 15's
BUSO switch to the last exit from a 1 LSB band around the value at the end
of the code's 250 ns hold.

### 4.2 Static linearity

INL and DNL are endpoint-fit over 1024 codes assembled by
`lieda/linearity.py` from 41 operating points of lieda_core a sample (the
65 tap voltages, every fine code at k = 32 and 33, eight coarse codes and
code 1023), at 1.62 V and 20 fixed seeds at every corner. The worst seed of
each corner is given below (the run of d176b37, string, banks and bias
extracted; the CI run of f658f94 in brackets).

| Corner | Worst INL (LSB) | Code, seed | Worst DNL (LSB) | Code, seed |
|---|---|---|---|---|
| tt | 0.468 (0.498) | 471, 12 | 0.035 (0.041) | 347, 4 |
| ss_cold | 0.491 (0.482) | 471, 12 | 0.046 (0.058) | 1003, 11 |
| ss_hot | 0.466 (0.473) | 471, 12 | 0.031 (0.036) | 347, 4 |
| ff_hot | 0.506 (0.426) | 471, 12 | 0.028 (0.032) | 347, 4 |

The assembly is shown against direct operating points by `make
linearity-check` (run on the circuits of the CI run of f658f94): over 64 codes spread across the range at tt on two seeds,
the assembled transfer differs from the direct operating points by at most
0.0018 LSB (code 719 on the second seed, 0.0006 LSB on the first), with
the string extracted and the other blocks as schematics; it has not been
run on the drawn banks. The figure below shows the worst sample of the
run of 7828666 (ff_hot, seed 12), whose samples read as in the run of d176b37.

![INL and DNL of the worst sample](doc/linearity_worst.png)

### 4.3 Carry glitch

The glitch bench steps the macro through the major carries 127/128,
255/256, 511/512 and 767/768, up and down, and integrates |OUT - final|
over the update period after each carry, timed from the retimed gate of
pair 15's BUSO switch, so that a clean 1 LSB step still counts its own
settling (about 3 LSB ns). The worst carry at every corner is below
(the run of d176b37, string, banks and bias extracted), beside the
previous landing's figure with the schematic banks and no retiming.

| Corner | Worst carry | Area (LSB ns) | Previous (f658f94) | Full-scale settling, rising, falling (ns) |
|---|---|---|---|---|
| tt | 511 to 512 | 38.9 | 8.2 | 25.2, 25.1 |
| ss_cold | 511 to 512 | 33.4 | 6.0 | 32.6, 33.6 |
| ss_hot | 511 to 512 | 37.1 | 7.5 | 29.8, 32.5 |
| ff_hot | 511 to 512 | 43.4 | 11.5 | 20.9, 19.6 |

Every carry reads 19 to 43 LSB ns, the 511 to 512 carry the most at every
corner. Full-scale settling is timed from the same retimed gate to the last
exit from a 1 LSB band around the value at the end of the code's 250 ns
hold, and stays within 33.6 ns at every corner.

The row of 12.5 LSB ns is missed at every corner with the banks drawn,
and stands on the open list. The drawn banks' wiring carries every
gate-line edge into the string: each row line's met2 stubs run past the
gate stubs of its column switches, 0.17 um away, so a column gate line's
edge pushes charge into the row lines, and they, each on its tap, pass it
to the string, which lifts every tap by 3 to 6 mV and recovers through
its own resistance. Leaving groups of capacitors out of the extracted
banks in a run of the same carries at tt showed the share of each: the
row lines' coupling to the column gate lines is the largest (22.4 instead
of 38.9 LSB ns at 511 to 512 without it), and without all their coupling
but that to VSS the worst carry read 11.0 LSB ns (design note 7.6, with
three attempts at the drawing).

The split run (`signoff sim signoff/lieda.toml glitch_split`) steps one core
with the drawn string and one whose taps are ideal sources behind their own
compensation resistors through the 511 to 512 carry. With 20 um column
switches (revision b00253f) the first read 93 LSB ns at tt and the second
3.1 LSB ns, so the string's shared recharge of the row lines and the moving
bus, not the lines' own injection, was the larger part, and narrowing the
column switches to 3.5 um cut it (design note 4.5). With the schematic
banks and the 1.7 pF Miller capacitor of revision 8242766 it read the
figures below (extracted string).

| Corner | Drawn string (LSB ns) | Ideal taps (LSB ns) | String's share (LSB ns) |
|---|---|---|---|
| tt | 8.8 | 2.9 | 5.8 |
| ss_cold | 6.8 | 4.3 | 2.4 |
| ss_hot | 7.2 | 4.0 | 3.3 |
| ff_hot | 12.4 | 2.3 | 10.1 |

### 4.4 Time-constant equalisation

The compensation is sized by `make compensation` from the extraction of the
drawn string and the drawn banks together, over tt, ss_cold and ff_hot at
once, on the steps of the test sine as they happen, and the array is drawn
and extracted again until no length moves by more than the sizing grid of
0.01 um. Six passes were needed on the drawn banks, the last moving no
length. The sizing model is the linear RC network of string, banks, lines,
buses and the amplifier's input load, with the buses' extracted coupling
to each other. Its figure is the spread of each step's delay at the
amplifier input less the common delay, weighted by the step's size (`make
delay-report` on d60bd17, model, extracted string and banks).

| Corner | Common delay (ns) | Weighted spread, sized (ns) | Weighted spread, equal (ns) |
|---|---|---|---|
| tt | 0.329 | 0.168 | 0.209 |
| ss_cold | 0.403 | 0.188 | 0.305 |
| ff_hot | 0.280 | 0.152 | 0.178 |

The same comparison on transistors is a transient of lieda_core over the
test sine at each corner, with the sized and with equal resistors (2.35 um,
their mean), both with the string and the banks extracted, whose every
coarse step's delay (first moment from the line edge) `make delay-report`
prints (d60bd17).

| Corner, resistors | BUSE spread (ns) | BUSO spread (ns) | Input, weighted spread (ns) |
|---|---|---|---|
| tt, sized | 2.343 | 1.636 | 0.960 |
| tt, equal | 1.133 | 1.694 | 1.017 |
| ss_cold, sized | 1.921 | 2.647 | 0.984 |
| ss_cold, equal | 1.459 | 2.743 | 1.059 |

At the amplifier input the sized set beats the equal one at both corners,
by less than in the model, while each bus alone may spread wider, because
the banks' switching charge, which the linear model does not hold,
dominates a bus's own delay (design note 4.8). The sine bench gives the
worth of the sizing on the drawn and extracted macro: `make
uncompensated-sine` draws and extracts the array with every compensation
resistor at the mean length and runs the sine bench on it with the banks
and the bias extracted (d60bd17).

| Corner | Sized (dBc) | Equal resistors (dBc) | Worth (dB) |
|---|---|---|---|
| tt | 70.02 | 67.93 | 2.09 |
| ss_cold | 69.52 | 64.55 | 4.97 |

Before the banks were drawn the same comparison read 70.2 against 65.0 dBc
at tt and 69.6 against 65.1 dBc at ss_cold (CI run of 23cc110).

The 0.15 ns budget for the delay at the amplifier input is not met. The
attempts and the mechanism that limits it (the row lines that recharge
through the string's shared resistance on a column change) stand in the
open item of `signoff/pending`. With the amplifier's moving load of
2.31 fF a pair and the longest compensation resistor, 8 C R_T is about
0.03 ns, inside its 0.04 ns share of the budget (a calculation on the
amplifier block run's load).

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

The agreement bench runs these block runs, two ngspice processes at a
time, and then the transistor sine of section 4.1, and reads both records
with the same SFDR measure. The sine bench runs the same deck, so at tt and
ss_cold the two benches share one transient, run by whichever comes first. The agreement_equal bench does
the same with every compensation resistor of the extracted string at the
mean length, for the transistors and the model alike. The figures below
come from the run of 7828666 (`.ci/run` on a clean clone, string, banks and
bias extracted), with those of the CI run of f658f94 (extracted string,
schematic blocks) in brackets.

| Bench, corner | Model (dBc) | Transistors (dBc) | Gap (dB) | Limit (dB) |
|---|---|---|---|---|
| agreement, tt | 69.57 (69.53) | 70.02 (70.13) | 0.45 (0.60) | 3 |
| agreement, ss_cold | 69.51 (69.42) | 69.52 (69.29) | 0.01 (0.13) | 3 |
| agreement_equal, tt | 68.59 (66.00) | 67.89 (65.06) | 0.70 (0.95) | 3 |

Both the model and the ideal staircase read about 70.2 dBc with the sized
resistors, so the locked row at tt would also pass a model without
settling. Only the row with equal resistors, where the transistors read
65.1 dBc with their largest spur at bin 21 in the run of f658f94, told the
settling apart. The
planted fault `tests/faults/model_drops_settling.patch` drops the buses'
settling term, and the model then reads 69.76 dBc there, 4.70 dB from the
transistors (the fault's run in the CI run of f658f94). At ss_cold the
transistors sit within 0.9 dB of the floor, so that row does not catch
the fault. On the drawn banks the equal
resistors read 67.89 dBc at tt, and the patched model's 69.76 dBc is only
1.87 dB away, so the fault is no longer caught (design note 7.8).

The block runs give the model the figures below at tt (agreement bench,
`signoff sim` on 85ea7d9 after the tapsel block run's mend, model fed by
block runs on the extracted string, banks and bias and the amplifier
schematic).

| Figure | Value |
|---|---|
| Unit resistance, and its one-sigma mismatch | 49.9 ohm, 0.29 % |
| Pair weight mismatch, one sigma, from the tails' threshold mismatch | 0.54 % |
| Follower: integrator unity frequency, second pole | 115 MHz, 926 MHz |
| Follower: integrator slew limit, rising and falling | 55 V/us, 88 V/us |
| Output noise, 1 kHz to 8 MHz | 72.6 uVrms |

The stretch bench runs the model over 4096 updates of a sine of 223 cycles
(871 kHz) with the seed of each sample for both mismatch draws and the
noise, and reads the carrier against every other bin up to 2048. `make
stretch` runs its 20 seeds and prints the worst. In the CI run of f658f94 the
seeds read 67.8 to 71.3 dBc (model), the worst being seed 18 with its largest spur at the second
harmonic (bin 446), against the specification's 66 dBc. In the run of
7828666, on the drawn banks, the worst seed was again seed 18, at 68.21 dBc. The stretch draws
the mismatch in the model rather than taking it from DC runs of the
sample, because its block runs must give the nominal network, and the
model's draw then counts the string and the pairs once. Its block runs
therefore take signoff's header with the kit's mismatch switched off.

Alone on the machine, an agreement run took 3.1 minutes of wall time and
3.8 CPU-minutes at tt, little more than the transistor sine alone, and a
stretch sample about 75 CPU-seconds, of which the block runs take about 45
and the model about 20 (`signoff sim` at revision 02be540). In the CI run the agreement runs took 5.6 to 6.8 minutes and the
stretch samples 71 to 90 s each, beside seven other jobs. Nearly all of the
tapsel block run's 34 s was ngspice's expansion of its six bank instances,
with 1.3 s of analysis (the stretch's tapsel deck of the CI run of 23cc110
run alone with ngspice's rusage). With a latch on every line each bank
instance costs about half a gigabyte, and in the run of d176b37 the six
instances took 14 minutes and more than 4 GB each, until the kernel's
out-of-memory killer stopped the agreement run at tt and 15 of the 20
stretch samples. The bench now holds two instances, which give the old deck's
figures within 4 parts per million in 38 s and 1.3 GB alone on the
schematic banks (design note 7.7). The stretch samples now share one set of
block runs, since with the kit's mismatch off their decks read the same,
and in the run of 7828666 the twenty samples took 706 s of job time in
all, the one that ran the block runs 188 s (design note 7.9).

The figure below shows both spectra of the three agreement runs of the run
of 7828666 (`make plots` on that run's folders).

![Model and transistor spectra](doc/model_vs_transistors.png)

### 4.6 Crossed corners

Each block's shortest bench was run once outside CI at nine crossings of
the specification's supply, temperature, process and passive ranges that
the locked corners keep apart (`make crossed`, configuration
`corners/lieda_crossed.toml`, which holds the same rows). The figures come
from the schematics with the drawn string extracted, at revision a4fc7a6,
before the banks and the bias were drawn and the lines retimed; `make
crossed`, which now runs the sine bench too, has not been run on the drawn
banks, whose carry glitch already misses its row at the locked corners
(section 4.3). Every bias started within 0.56 us and settled at 37 to 69 uA, and the unit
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
CLK and the decode is registered again, so every line leaves the controller
once per rising edge, two edges after D is sampled. Every switch line then
passes a latch next to its switches, transparent while the spine is low:
the 25 bank lines inside lieda_tapsel, and the 16 select lines beside their
pairs in lieda_amp, where each latch drives both switches of its pair from
complementary outputs through equal inverters. The spine is the
controller's clock behind its own clock gate, taken ahead of the clock
tree, so its rising edge closes every latch before the registers' new code
arrives, and its falling edge, half a period later, passes the code to
every switch at one instant. That order holds in the d_cosim benches, which
give the spine 100 ps and the lines 300 ps, and in the flow's timing, which
loads the spine pin with 5 fF. With the synthesised controller as kit-cell
transistors (`spice/lieda_gates.spice`), whose clock gate drives the spine
into the 41 latches directly, the spine rises after the lines at every
corner, so the latches pass the code while transparent and the switch gates
move soon after the rising CLK edge with the controller's own skew. The
edges below count rising CLK edges from the first one that samples PD low,
and follow from the RTL (two synchroniser stages, then 8 and 24 counts
after bias_en).

| Event | Edge |
|---|---|
| bias_en rises | 2 |
| amp_en rises, output pull-down released | 10 |
| READY rises | 26 |
| Lines leave the controller | two edges after D is sampled, with D changed at the falling edge |
| Switch gates move, d_cosim benches | at the falling CLK edge after that, 1.5 periods after D is sampled, plus the delays below |

In the d_cosim benches the latency from the CLK edge that samples D to the
switch gates is 1.5 periods (93.75 ns) plus the spine's delay from the
falling CLK edge and the latch's own delay, about 1.9 ns at the slow
corner:

| Part | Value | Run |
|---|---|---|
| Falling CLK edge to the spine's fall at the controller's pin | 1.311 ns at the slow view, 0.437 ns at the fast view | flow bench, routed controller |
| Spine's fall to every switch gate at VDD/2 | 0.591 to 0.610 ns at ss_cold | spread run, banks extracted, amplifier schematic, spine from an ideal source |

Every figure of the d_cosim benches timed from an update is timed from the
retimed gate of pair 15's BUSO switch (gso15) or from CLK plus this latency.

PD is asynchronous. It drives the clock gates' enable directly, so the
gates open on its release, and the first gated edge after a release close
to a rising CLK edge can be short. The two synchroniser stages take that
edge. On PD assertion the gates stay open until the synchroniser, the
count, both enables and READY are clear, which takes the capture edge and
two more, and then stop every register, the synchroniser included, and the
spine, which stays low and draws no current. The switch lines hold their
code in power-down. Every line resets to zero, so that no tap reaches a bus
between reset and the first wake-up.

The routed controller (section 8) launches its lines at the slow view
(ss_n40C_1v60) 2.46 to 2.59 ns after CLK on rising edges and 2.65 to 2.73
ns on falling ones (`build/flow/arrivals.txt`, `make flow`), a spread that
the latches take out where the spine leads the lines. The retiming's
figures are below.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Spread of the instants at which all 41 lines' switch gates, both switches of each pair, cross VDD/2 after the spine's fall, both edges, ss_cold | 0.0187 ns | 0.03 ns | `make spread`, banks extracted, amplifier schematic, spine from an ideal source |
| Every line behind the spine's rising edge at the fast view, 5 fF on the spine pin | 0.396 ns | at least 0.15 ns | flow bench, row spine_hold |
| Sine at ss_cold with each line at its routed rise and fall delay | 69.63 dBc | within 0.3 dB of the sine bench's 69.52 dBc | `make skew-sine`, string, banks and bias extracted |
| Setup and hold slack, slow and fast views with 5 % derate | 0.048 ns, 0.144 ns | at least 0 | flow bench, the run of d176b37 |

Before the retiming the same skew-sine run read 66.9 dBc against 69.4 dBc
with one common delay (`make skew-sine` on f658f94).

## 6. Power modes and wake-up

The macro has two modes. While PD is low it converts, and while PD is high
the bias, the amplifier and the line drivers are off, OUT is pulled to VSS,
the switch lines hold their code in their latches, the spine is held low
and only the two clock gates' latches see CLK. The currents below are VDD
currents of the macro with the controller as kit-cell transistors from the
flow's synthesis (the run of d176b37, string, banks and bias extracted,
amplifier schematic). The kit-cell controller is written from the kit's
cell netlists, which carry no junction areas or wiring, so the controller's
share of both figures reads low, the power-down figure most. With the
active deck's 1 ns maximum step some of that view's flops miss a falling
edge at a few updates, an error of the step that a 0.25 ns step removes
(design note 7.11). The active figure is the mean over 16 updates of the
test sine from the second update after READY, and the power-down figure the
mean over 16 clock periods with D toggling, 1 us after a power-down that
follows 16 updates of conversion.

| Mode | Corner | Current | Previous (f658f94) | Limit |
|---|---|---|---|---|
| Converting, controller included | tt | 0.816 mA | 0.765 mA | 1.4 mA |
| Power-down, controller included | ff_hot | 0.898 uA | 0.723 uA | 2 uA |

The power-down budget below follows the measured figures. The synthesised
controller alone, as kit-cell transistors at ff_hot with the sleep bench's
stimulus and its spine loaded, draws 0.854 uA in power-down and 49.7 uA
while converting (`signoff sim signoff/lieda.toml ctrl_sleep --corner
ff_hot` on 8b2cf03, and again on 107211b); the second clock gate's latch,
which the spine needs, adds to the 0.70 uA of the controller with one gate
(the same command on 34aef21). The extracted banks alone draw 0.0158 uA in
power-down at ff_hot with CLK running, their lines held and the spine low
(tapsel_sleep bench, `signoff/lieda_tapsel.toml`, the run of d176b37).

| Item | Power-down at ff_hot |
|---|---|
| Banks, extracted, tapsel_sleep bench | 0.016 uA |
| Bias, amplifier and their enables, the rest of the sleep figure | 0.028 uA |
| Controller, synthesised netlist, kit cell netlists without junction areas or wiring, both gate latches clocked, D toggling | 0.854 uA |
| Macro, sleep bench | 0.898 uA, limit 2 |

The routed controller holds timing-repair buffers, clock buffers and tap
cells beside the synthesised cells (section 8), which the benches do not
hold yet. By the kit's ff_100C_1v95 Liberty the routed netlist of f658f94
leaked 4.08 uW against 3.06 uW for the synthesised one (a sum of
cell_leakage_power over the netlists), so the controller's power-down
current may rise by a third, a calculation and not a run; the supply
benches on the routed netlist come with the macro's assembly.

Wake-up is timed from PD crossing VDD/2 at the pin until OUT stays within
1 LSB of its final value. The bias starts within 0.54 us at every corner,
amp_en releases the output ten edges after the capture edge, and OUT
settles within 0.719 us at every corner (table of section 4). The figure
shows both wake-ups at ss_hot, the slowest corner (the run of 7828666,
which read as the run of d176b37).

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

The checks of `signoff/lieda_string.toml` in the run of d176b37 are given below,
beside those of the CI run of f658f94.

| Check | Result | Previous (f658f94) |
|---|---|---|
| Size | 106.1 x 555.1 um, 58,905 um^2 | 106.1 x 547.3 um, 58,082 um^2 |
| DRC, KLayout (`sky130A_mr.drc`) and Magic | no errors | no errors |
| LVS, Magic and netgen | 738 devices and 68 ports match | match |
| Extraction with wire resistance (rc) | 4553 fF and 8319 resistors of wiring, which string_dc simulates | done |
| string_inl, 20 seeds (LSB) | 0.430 at tt, 0.433 at ss_cold, 0.429 at ss_hot, 0.426 at ff_hot | 0.473, 0.477, 0.461, 0.472 |
| Planted li1 turn link (string_turn_in_li1) | caught by string_inl, 64.4 to 83.1 LSB over 80 samples | caught by string_inl |
| Planted unit of five segments (string_unit_five_segments) | caught by string_inl, 1.93 to 2.55 LSB over 80 samples | caught by the inl row of `signoff/lieda.toml` |

The string is 7.8 um taller than in f658f94. Its drawing script is
unchanged since then, and only the compensation lengths, sized again on
the drawn banks, moved.

Magic extracts the string with wire resistance, so whatever the turns'
plates add to a junction reaches string_inl, which is met at every corner.
A turn cannot take an in-row junction's shape in a folded array, because
both of its units meet at the same end, so the turns keep their plates and
the difference stays on the open list. The tap nets carry 12.3 to 82.4 fF
each in the capacitance extraction (`signoff extract signoff/lieda.toml
lieda_string`), which the sizing and every macro bench take.

![String array](doc/lieda_string.png)

The switch banks are drawn by `layout/lieda_tapsel.py` as a strip directly
under the string array, of its width (106.1 x 103.7 um, placed at x 0,
y -7.6 under the string, `make layout`). It reads every device from
`spice/lieda_tapsel.spice`. One 3.5 um column switch stands under each of
the string's 64 tap lines, on the tap line's own pitch; below them run the
eight column gate lines, each between two VSS shields, then the sixteen
row lines on met3 across the strip between a VSS shield above and the
buses below, then the row switches of 20 um each with the two-switch path
from tap 64 to BUSE and the dummy 20 um junction on BUSO with its gate on
the substrate strip. The latches and drivers of the 25 lines stand in two
rows under the row bank, each row-line latch under its own row switch, and
the column gate lines reach up the left margin, each with the same riser,
trunk and drop. The checks of `signoff/lieda_tapsel.toml` in the run of 0977b2b are
below, with one more DRC deck, the kit's `sky130A.lydrc` with its
front-end rules on (`FEOL = true` in a copy outside the checkout, run by
`klayout -b -rd input=build/layout/lieda_tapsel.gds -r` on 0977b2b),
which holds rules that the sign-off DRC's `sky130A_mr.drc` lacks, licon.15
among them.

| Check | Result |
|---|---|
| Size | 106.1 x 103.7 um, 11,004 um^2 |
| DRC, KLayout (`sky130A_mr.drc`) and Magic | no errors |
| DRC, KLayout (`sky130A.lydrc`, front-end rules on) | no items |
| LVS, Magic and netgen | 533 devices and 95 ports match |
| Extraction (capacitance) | 2127 fF of wiring, which every macro bench simulates |
| tapsel_powerdown_current at ff_hot, power-down, lines held, CLK running, spine low | 0.0158 uA, limit 2 uA |
| Planted gate vias one track too high, on the VSS shield (tapsel_gate_via_off_by_one) | caught by LVS |

The extracted capacitance of every row line and of both buses, devices and
wiring counted, from the tapsel_cap bench on the extracted banks at tt
(`signoff sim signoff/lieda_tapsel.toml tapsel_cap --corner tt` on
c848800, extracted banks), against the budgets of the LIEDA architecture,
section 10.6 (row lines within 10 % of each other, buses within 5 %):

| Net | Row 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Even row lines (fF) | 74.24 | 74.34 | 74.12 | 74.11 | 74.12 | 74.15 | 74.13 | 74.14 |
| Odd row lines (fF) | 74.19 | 74.18 | 74.14 | 74.15 | 74.09 | 74.16 | 74.11 | 74.49 |

| Figure | Value | Budget |
|---|---|---|
| Row lines, largest less smallest over their mean | 0.53 % (74.09 to 74.49 fF) | 10 % |
| BUSE, BUSO | 162.87 fF, 163.56 fF | |
| Buses, difference over their mean | 0.42 % | 5 % |


![Switch banks](doc/lieda_tapsel.png)

The bias is drawn by `layout/lieda_bias.py` (42.4 x 62.4 um): the beta
multiplier's K = 8 device as eight fingers around its unit, its 4.9 kohm
resistor and the replica's 10.8 kohm as res_high_po bars beside them, the
start-up branch and the clamps, inside a substrate ring. It reads every
device from `spice/lieda_bias.spice`. The checks of
`signoff/lieda_bias.toml` in the run of d176b37 are below.

| Check | Result |
|---|---|
| Size | 42.4 x 62.4 um, 2,646 um^2 |
| DRC, KLayout (`sky130A_mr.drc`) and Magic | no errors |
| LVS, Magic and netgen | 18 devices and 5 ports match |
| Extraction (capacitance) | 231.8 fF of wiring |
| bias_startup after enable, tt, ss_cold, ss_hot, ff_hot (us) | 0.378, 0.536, 0.447, 0.295, limit 2 |
| bias_startup after a slow supply ramp | running at the ramp's end at every corner (0 us) |
| Final bias current, both cases, tt, ss_cold, ss_hot, ff_hot (uA) | 50.8, 37.1, 48.4, 68.5 |
| Planted K island drain strap stopped short of VBP (bias_k_drain_off_vbp) | caught by LVS |

![Bias](doc/lieda_bias.png)

The controller is routed apart from the string, by the kit's stock
OpenROAD flow on sky130hd (`make flow`, the flow bench). The run of
d176b37 reports the figures below, with those of the CI run of f658f94,
before the spine's clock gate, in brackets.

| Figure | Value |
|---|---|
| Die | 80.5 x 80.5 um (79.9 x 79.9 um) |
| Cells in the final netlist | 262, with 61 flip-flops, two clock gates, 63 buffers and 13 clock buffers (328 placed with 75 tap cells, one clock gate) |
| Routing, DRC and antenna violations, unrouted nets | 0 (0) |
| Worst setup and hold slack, slow and fast views, 5 % derate | 0.048 ns, 0.144 ns (0.071 ns, 0.126 ns) |
| Every line behind the spine's rise, fast view, 5 fF on the spine pin | 0.396 ns |

## 9. Verification

`signoff` is a tool the project needs: it judges the benches and the
drawn blocks against the specification's rows. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Each configuration in
`signoff/` judges one part:

| Configuration | Judges | Verdict in the run of f2fe770 |
|---|---|---|
| `signoff/lieda.toml` | the whole macro, with the string, the banks and the bias extracted (capacitance) and the amplifier a schematic | SIGNOFF OPEN: the glitch row and the model fault fail, and both stand on the open list |
| `signoff/lieda_string.toml` | the drawn string alone: DRC, LVS, extraction with wire resistance and string_inl | SIGNOFF PASS |
| `signoff/lieda_tapsel.toml` | the drawn banks: DRC, LVS, extraction and tapsel_powerdown_current | SIGNOFF PASS |
| `signoff/lieda_bias.toml` | the drawn bias: DRC, LVS, extraction and bias_startup | SIGNOFF PASS |
| `signoff/lieda_amp.toml` | the amplifier, not drawn yet (`layout = ""`) | SIGNOFF OPEN: amp_phase_margin has no amp_loop bench on an extracted amplifier yet |
| `signoff/lieda_macro.toml` | the assembled macro, not assembled yet (`layout = ""`) | SIGNOFF OPEN: macro_powerdown_current has no macro_sleep bench on an assembled macro yet |

The project needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus
Verilog 13 (`iverilog` on the path), Yosys with read_slang and OpenROAD
with its flow scripts in `$FLOW_HOME`, the SKY130 PDK in `$PDK_ROOT`, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`, else `python3`),
make, g++, patch and python3 with venv (and rsync for `make
uncompensated-sine`). The Python packages (numpy, scipy, matplotlib,
pytest) are installed by make into `build/venv`. On a fresh machine these
two commands do all the set-up and run the work:

    make signoff    # build everything, then signoff run on every configuration
    make test       # build everything, then the unit and interface tests

`.ci/run` installs the system packages, builds with four jobs, runs the
tests beside the sign-off and prints the open items of `signoff/pending`.
`make signoff` runs `signoff/lieda.toml` on eight cores and the block
configurations one after another beside it on two. The run of f2fe770 on a
clean clone took 2524 s of wall time on 8 cores, against the aim of 30
minutes (section 10): 1984 s for the rows of `signoff/lieda.toml` and 506 s
for its faults. Its unit tests passed (375 tests in 140 s). The run of
7828666 on a clean clone had taken 5792 s and 514 CPU-minutes (4628 s for
the rows, 1095 s for the faults), and why the run of f2fe770 took less than
half of that was not looked into. The run of 7828666 ended in SIGNOFF FAIL
only because the model fault's pending row had its key run into its reason;
the row was mended in 45043bd, and the run of f2fe770 is the first to
finish since. In the run of 7828666 every transient of the macro took 15 to
33 minutes a corner beside the other jobs, because the extracted banks and
the 41 retiming latches are in every deck, and the model fault reruns the
agreement_equal row's own transient after the rows. In job time that run
spent 7754 s on the sine bench, 8707 s on the 80 linearity samples, 5615 s
on the wake bench, 2781 s on the glitch bench, 2027 s on the active and
sleep benches and 1182 s on agreement_equal. The run of 4fab0ce in CI had
stopped at its 7200 s limit, and design note 7.9 gives what was changed
since. Each change gave the same figures, except that the sine bench now
runs without the HSPICE compatibility mode (section 4.1).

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
| flow | The stock OpenROAD flow and the routed block's timing at the slow and fast views, with every line's hold behind the spine |
| spread (block run) | lieda_core with the banks extracted at ss_cold and the spine from an ideal source: every retimed switch gate's crossing after the spine's fall |
| tapsel_sleep, tapsel_cap (`signoff/lieda_tapsel.toml`) | The extracted banks' power-down current at ff_hot with CLK running, and the capacitance of every row line and bus |
| bias_startup (`signoff/lieda_bias.toml`) | The extracted bias alone with the amplifier's bias load, after enable and after a slow supply ramp |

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
copy of the project, whose first lines say it is a deliberate test bug.
The table gives the check that catches each in the run of 7828666. The
figures of the block faults come from the run of d176b37, and the run of
7828666 caught each of them again.

| Fault | Configuration | Caught by, in the run of 7828666 |
|---|---|---|
| string_turn_in_li1, a turn link in li1 | `signoff/lieda_string.toml` | string_inl, 64.4 to 83.1 LSB over 80 samples |
| string_unit_five_segments, one unit of five segments, drawn and extracted | `signoff/lieda_string.toml` | string_inl, 1.93 to 2.55 LSB over 80 samples |
| tapsel_gate_via_off_by_one, the column gate vias one track too high, on the VSS shield | `signoff/lieda_tapsel.toml` | LVS: every column switch's gate on VSS |
| bias_k_drain_off_vbp, one drain strap of the K device short of VBP | `signoff/lieda_bias.toml` | LVS: nine nfet_01v8 in the layout against eight |
| amp_miller_to_vss, Miller capacitor to VSS | `signoff/lieda.toml` | phase_margin, -23.4 to -16.8 deg at every corner |
| logic_dropped_odd_row_flip | `signoff/lieda.toml` | logic_bench, 4016 failures |
| model_drops_settling, the model without the buses' settling | `signoff/lieda.toml` | not caught: agreement_equal_resistors reads 1.87 dB (patched model 69.76 dBc, transistors 67.89 dBc at tt), under the row's 3 dB, a listed miss on the open list; it read 4.70 dB in the CI run of f658f94 |

The measurement code, the model and the generators have short tests
(`make test`), each with a signal of known answer, values in both orders
where a worst is picked, and garbled input that must fail.

Longer runs are make targets, whose results the sections above give.

| Target | Run |
|---|---|
| `make compensation` | sizes the compensation resistors from the extraction of the string and the banks over tt, ss_cold and ff_hot and rewrites their generated lines |
| `make delay-report` | the sizing model's delays at tt, ss_cold and ff_hot, then a transient of lieda_core over the test sine with sized and with equal resistors, string and banks extracted |
| `make uncompensated-sine` | the sine bench at tt and ss_cold with every compensation resistor at the mean length, drawn and extracted |
| `make linearity-check` | the assembled 1024-code transfer against direct operating points of 64 codes |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow`, timed at the slow and fast views, with each line's slow arrival in `arrivals.txt` |
| `make skew-sine` | the sine bench at ss_cold with each switch line at its routed rise and fall delay from `make flow` |
| `make spread` | the spread run at ss_cold: every retimed switch gate's crossing after the spine's fall, both edges, banks extracted |
| `make stretch` | the model's 4096-sample record over 20 seeds, and the worst seed |
| `make gates` | the flow's synthesis of the controller, written as kit-cell transistors for the supply benches |
| `make crossed` | each block's shortest bench at nine crossed corners, outside CI, with a summary table |
| `make plots`, `make layout-png` | the figures in `doc/` from a sign-off run's folders (`SIGNOFF_RUN`, `RUN_LABEL`) and the layout |

## 10. Open items

Every row of the specification that is not met, every missed budget and
every part not built yet stands in `signoff/pending` with its reason, and
CI prints that list.

With the banks drawn and extracted, the major-carry glitch misses its
12.5 LSB ns row at every corner (33.4 to 43.4 LSB ns, section 4.3): the
drawn banks' wiring carries the gate-line edges into the string, and
three attempts at the drawing did not mend it (design note 7.6). The
carry glitch also missed at one crossed corner with the schematic banks
(section 4.6). Three budgets stay open with their best figures: the delay
spread at the amplifier input (0.188 ns by the sizing model at ss_cold
against 0.15 ns, section 4.4), the switch-resistance change from its tt
profile (0.362 ns at ss_cold against its 0.04 ns share), and the same
wiring at every junction of the string (section 8). The retimed switch
lines meet their 0.03 ns spread (0.0187 ns, section 5) with the spine from
an ideal source. With the kit-cell controller driving the spine the lines
are not retimed, and the arrival spread of the controller's lines stays
open.

On the drawn banks the planted model without settling is no longer caught:
with equal resistors the transistors read 67.89 dBc at tt, only 2 dB under
the sized set, so the model without settling stays within the row's 3 dB,
and at ss_cold, where the two part, the model as it is reads 5.0 dB from
the transistors with equal resistors. The fault stands on the open list
as a listed miss.

CI is past its aim of 30 minutes (section 9), and a linearity sample
and a stretch sample take longer than their aims. The amplifier's drawing,
its amp_phase_margin row on the extracted amplifier, the macro's assembly
with its LEF and macro_powerdown_current row, the supply benches on the
routed controller, the wake-up excursion row and the pair row's fine-code
INL come with the next stage of the drawn core.
