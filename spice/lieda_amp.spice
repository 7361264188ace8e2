* ----------------------------------------------------------------------------
* lieda_amp.spice : interpolating two-stage follower amplifier
* ----------------------------------------------------------------------------

.subckt lieda_amp vdd vss buse buso
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ out fb vbp vbn en

* ==== Enable ===============================================================

* Power-down opens a series switch in the drain of every PMOS current source, so the
* sources keep their gates on vbp and enabling the amplifier does not kick the bias.
xenp      en_b       en         vdd        vdd       sky130_fd_pr__pfet_01v8      w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: drives 22 switch gates
xenn      en_b       en         vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size
xoffm     mirror     en_b       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, holds a gate node
xoffs     stage1     en_b       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ min size, holds a gate node
xoffo     out        en_b       vss        vss       sky130_fd_pr__nfet_01v8      w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 um: empties 2 pF in about 5 ns

* ==== Input pairs ==========================================================

* Pair i takes buso when sel<i> is high, else buse, and its other gate is the sense
* input fb, which the macro ties to out. Each pair sits in its own n-well tied to its
* tail node, which removes body effect and bootstraps the gate-body load.

* pair 0
xinvp0    sel_b0     sel0       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn0    sel_b0     sel0       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe0     buse       sel_b0     gate0      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo0     buso       sel0       gate0      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail0    src0       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten0     tail0      en_b       src0       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb0     fold_out   gate0      tail0      tail0     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf0     fold_ref   fb         tail0      tail0     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 1
xinvp1    sel_b1     sel1       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn1    sel_b1     sel1       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe1     buse       sel_b1     gate1      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo1     buso       sel1       gate1      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail1    src1       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten1     tail1      en_b       src1       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb1     fold_out   gate1      tail1      tail1     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf1     fold_ref   fb         tail1      tail1     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 2
xinvp2    sel_b2     sel2       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn2    sel_b2     sel2       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe2     buse       sel_b2     gate2      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo2     buso       sel2       gate2      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail2    src2       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten2     tail2      en_b       src2       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb2     fold_out   gate2      tail2      tail2     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf2     fold_ref   fb         tail2      tail2     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 3
xinvp3    sel_b3     sel3       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn3    sel_b3     sel3       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe3     buse       sel_b3     gate3      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo3     buso       sel3       gate3      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail3    src3       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten3     tail3      en_b       src3       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb3     fold_out   gate3      tail3      tail3     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf3     fold_ref   fb         tail3      tail3     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 4
xinvp4    sel_b4     sel4       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn4    sel_b4     sel4       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe4     buse       sel_b4     gate4      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo4     buso       sel4       gate4      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail4    src4       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten4     tail4      en_b       src4       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb4     fold_out   gate4      tail4      tail4     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf4     fold_ref   fb         tail4      tail4     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 5
xinvp5    sel_b5     sel5       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn5    sel_b5     sel5       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe5     buse       sel_b5     gate5      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo5     buso       sel5       gate5      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail5    src5       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten5     tail5      en_b       src5       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb5     fold_out   gate5      tail5      tail5     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf5     fold_ref   fb         tail5      tail5     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 6
xinvp6    sel_b6     sel6       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn6    sel_b6     sel6       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe6     buse       sel_b6     gate6      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo6     buso       sel6       gate6      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail6    src6       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten6     tail6      en_b       src6       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb6     fold_out   gate6      tail6      tail6     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf6     fold_ref   fb         tail6      tail6     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 7
xinvp7    sel_b7     sel7       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn7    sel_b7     sel7       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe7     buse       sel_b7     gate7      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo7     buso       sel7       gate7      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail7    src7       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten7     tail7      en_b       src7       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb7     fold_out   gate7      tail7      tail7     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf7     fold_ref   fb         tail7      tail7     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 8
xinvp8    sel_b8     sel8       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn8    sel_b8     sel8       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe8     buse       sel_b8     gate8      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo8     buso       sel8       gate8      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail8    src8       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten8     tail8      en_b       src8       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb8     fold_out   gate8      tail8      tail8     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf8     fold_ref   fb         tail8      tail8     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 9
xinvp9    sel_b9     sel9       vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn9    sel_b9     sel9       vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe9     buse       sel_b9     gate9      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo9     buso       sel9       gate9      vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail9    src9       vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten9     tail9      en_b       src9       vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb9     fold_out   gate9      tail9      tail9     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf9     fold_ref   fb         tail9      tail9     sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 10
xinvp10   sel_b10    sel10      vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn10   sel_b10    sel10      vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe10    buse       sel_b10    gate10     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo10    buso       sel10      gate10     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail10   src10      vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten10    tail10     en_b       src10      vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb10    fold_out   gate10     tail10     tail10    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf10    fold_ref   fb         tail10     tail10    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 11
xinvp11   sel_b11    sel11      vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn11   sel_b11    sel11      vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe11    buse       sel_b11    gate11     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo11    buso       sel11      gate11     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail11   src11      vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten11    tail11     en_b       src11      vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb11    fold_out   gate11     tail11     tail11    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf11    fold_ref   fb         tail11     tail11    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 12
xinvp12   sel_b12    sel12      vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn12   sel_b12    sel12      vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe12    buse       sel_b12    gate12     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo12    buso       sel12      gate12     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail12   src12      vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten12    tail12     en_b       src12      vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb12    fold_out   gate12     tail12     tail12    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf12    fold_ref   fb         tail12     tail12    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 13
xinvp13   sel_b13    sel13      vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn13   sel_b13    sel13      vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe13    buse       sel_b13    gate13     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo13    buso       sel13      gate13     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail13   src13      vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten13    tail13     en_b       src13      vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb13    fold_out   gate13     tail13     tail13    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf13    fold_ref   fb         tail13     tail13    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 14
xinvp14   sel_b14    sel14      vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn14   sel_b14    sel14      vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe14    buse       sel_b14    gate14     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo14    buso       sel14      gate14     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail14   src14      vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten14    tail14     en_b       src14      vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb14    fold_out   gate14     tail14     tail14    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf14    fold_ref   fb         tail14     tail14    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* pair 15
xinvp15   sel_b15    sel15      vdd        vdd       sky130_fd_pr__pfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xinvn15   sel_b15    sel15      vss        vss       sky130_fd_pr__nfet_01v8      w=0.42 l=0.5       as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ L=0.5: sub-nA leakage in power-down
xswe15    buse       sel_b15    gate15     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xswo15    buso       sel15      gate15     vss       sky130_fd_pr__nfet_01v8_lvt  w=0.7 l=0.15       as=0.203 ad=0.203 ps=1.98 pd=1.98 $ lvt 0.7 um: 18 kohm at 0.75 V ss_cold, 2.3 fF per pair
xtail15   src15      vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=18 l=2           as=5.22 ad=5.22 ps=36.58 pd=36.58 $ 8 uA unit, L=2: 1.6% change over input range
xten15    tail15     en_b       src15      vdd       sky130_fd_pr__pfet_01v8      w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 um: 20 to 50 mV drop at 8 uA
xinb15    fold_out   gate15     tail15     tail15    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ L=0.5: gm flat to 1.2% over input, 90 mV tail room ss_cold
xinf15    fold_ref   fb         tail15     tail15    sky130_fd_pr__pfet_01v8_lvt  w=8 l=0.5          as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xinb

* ==== Folded mirror ========================================================

* The pairs drain into low fold nodes held near 0.2 V by the cascodes, because a plain
* NMOS diode load would push the pairs out of saturation at 0.25 V input at ff_hot.
* Each fold source carries the whole tail current, so stage1 slews equally fast both ways.
xsrcr     fsrc_ref   vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=7 l=1 m=16       as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 130 uA: the full 128 uA tail current
xfenr     mirror     en_b       fsrc_ref   vdd       sky130_fd_pr__pfet_01v8      w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series off switch
xsrco     fsrc_out   vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=7 l=1 m=16       as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 130 uA: the full 128 uA tail current
xfeno     stage1     en_b       fsrc_out   vdd       sky130_fd_pr__pfet_01v8      w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series off switch
xcasr     mirror     vbn        fold_ref   vss       sky130_fd_pr__nfet_01v8      w=16 l=0.5 m=16    as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8 uA a finger as the replica: fold node at the 0.17 V of xra
xcaso     stage1     vbn        fold_out   vss       sky130_fd_pr__nfet_01v8      w=16 l=0.5 m=16    as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8 uA a finger as the replica: fold node at the 0.17 V of xra
xsinkr    fold_ref   mirror     vss        vss       sky130_fd_pr__nfet_01v8      w=10 l=1 m=18      as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 194 uA at tt, saturated at 0.14 V ss_cold
xsinko    fold_out   mirror     vss        vss       sky130_fd_pr__nfet_01v8      w=10 l=1 m=18      as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matches xsinkr

* ==== Second stage =========================================================

xload     load_src   vbp        vdd        vdd       sky130_fd_pr__pfet_01v8      w=7 l=1 m=36       as=2.03 ad=2.03 ps=14.58 pd=14.58 $ 290 uA: OUT rises as fast as stage1 falls into 3.7 pF
xlen      out        en_b       load_src   vdd       sky130_fd_pr__pfet_01v8      w=20 l=0.15        as=5.8 ad=5.8 ps=40.58 pd=40.58 $ series off switch
xdrv      out        stage1     vss        vss       sky130_fd_pr__nfet_01v8      w=10 l=0.5 m=24    as=2.9 ad=2.9 ps=20.58 pd=20.58 $ L=0.5: 1 pF of gate keeps the second pole high; saturated at 0.25 V out, ff_hot

* ==== Miller network =======================================================

xrz       stage1     zero       vss                  sky130_fd_pr__res_high_po    w=1 l=2                                        $ about 950 ohm: left-half-plane zero near twice the UGF
xcc0      zero       out                             sky130_fd_pr__cap_mim_m3_1   w=31 l=31                                      $ 1.95 pF: 55 deg at ss, low passives; 66 V/us on the 128 uA tail

.ends lieda_amp
