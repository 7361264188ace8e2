* ----------------------------------------------------------------------------
* lieda_tapsel.spice : odd/even column and row switch banks
* ----------------------------------------------------------------------------

.subckt lieda_tapsel VDD VSS
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25
+ TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38
+ TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51
+ TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64
+ BUSE BUSO
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ ROWE0 ROWE1 ROWE2 ROWE3 ROWE4 ROWE5 ROWE6 ROWE7
+ ROWO0 ROWO1 ROWO2 ROWO3 ROWO4 ROWO5 ROWO6 ROWO7
+ TOP

* ==== Switch-line drivers ==================================================
* Every line is rebuffered locally so the switch gates swing rail to rail
* with fast edges. A slow gate edge turns the switch on later at high tap
* voltages, which is a code-dependent delay.
* column lines
XNcol0a   bcol0    COL0      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol0a   bcol0    COL0      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol0b   gcol0    bcol0     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol0b   gcol0    bcol0     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches
XNcol1a   bcol1    COL1      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol1a   bcol1    COL1      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol1b   gcol1    bcol1     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol1b   gcol1    bcol1     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches
XNcol2a   bcol2    COL2      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol2a   bcol2    COL2      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol2b   gcol2    bcol2     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol2b   gcol2    bcol2     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches
XNcol3a   bcol3    COL3      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol3a   bcol3    COL3      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol3b   gcol3    bcol3     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol3b   gcol3    bcol3     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches
XNcol4a   bcol4    COL4      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol4a   bcol4    COL4      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol4b   gcol4    bcol4     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol4b   gcol4    bcol4     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches
XNcol5a   bcol5    COL5      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol5a   bcol5    COL5      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol5b   gcol5    bcol5     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol5b   gcol5    bcol5     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches
XNcol6a   bcol6    COL6      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol6a   bcol6    COL6      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol6b   gcol6    bcol6     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol6b   gcol6    bcol6     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches
XNcol7a   bcol7    COL7      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XPcol7a   bcol7    COL7      VDD      VDD  sky130_fd_pr__pfet_01v8     w=4 l=0.15         as=1.16 ad=1.16 ps=8.58 pd=8.58 $ input stage, light bridge load
XNcol7b   gcol7    bcol7     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XPcol7b   gcol7    bcol7     VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=4     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 24 um: fast rise into 8 column switches

* even row lines
XNrow_e0a brow_e0  ROWE0     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e0a brow_e0  ROWE0     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e0b grow_e0  brow_e0   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e0b grow_e0  brow_e0   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_e1a brow_e1  ROWE1     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e1a brow_e1  ROWE1     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e1b grow_e1  brow_e1   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e1b grow_e1  brow_e1   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_e2a brow_e2  ROWE2     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e2a brow_e2  ROWE2     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e2b grow_e2  brow_e2   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e2b grow_e2  brow_e2   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_e3a brow_e3  ROWE3     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e3a brow_e3  ROWE3     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e3b grow_e3  brow_e3   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e3b grow_e3  brow_e3   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_e4a brow_e4  ROWE4     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e4a brow_e4  ROWE4     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e4b grow_e4  brow_e4   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e4b grow_e4  brow_e4   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_e5a brow_e5  ROWE5     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e5a brow_e5  ROWE5     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e5b grow_e5  brow_e5   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e5b grow_e5  brow_e5   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_e6a brow_e6  ROWE6     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e6a brow_e6  ROWE6     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e6b grow_e6  brow_e6   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e6b grow_e6  brow_e6   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_e7a brow_e7  ROWE7     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_e7a brow_e7  ROWE7     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_e7b grow_e7  brow_e7   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_e7b grow_e7  brow_e7   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch

* odd row lines
XNrow_o0a brow_o0  ROWO0     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o0a brow_o0  ROWO0     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o0b grow_o0  brow_o0   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o0b grow_o0  brow_o0   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_o1a brow_o1  ROWO1     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o1a brow_o1  ROWO1     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o1b grow_o1  brow_o1   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o1b grow_o1  brow_o1   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_o2a brow_o2  ROWO2     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o2a brow_o2  ROWO2     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o2b grow_o2  brow_o2   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o2b grow_o2  brow_o2   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_o3a brow_o3  ROWO3     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o3a brow_o3  ROWO3     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o3b grow_o3  brow_o3   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o3b grow_o3  brow_o3   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_o4a brow_o4  ROWO4     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o4a brow_o4  ROWO4     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o4b grow_o4  brow_o4   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o4b grow_o4  brow_o4   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_o5a brow_o5  ROWO5     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o5a brow_o5  ROWO5     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o5b grow_o5  brow_o5   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o5b grow_o5  brow_o5   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_o6a brow_o6  ROWO6     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o6a brow_o6  ROWO6     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o6b grow_o6  brow_o6   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o6b grow_o6  brow_o6   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch
XNrow_o7a brow_o7  ROWO7     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XProw_o7a brow_o7  ROWO7     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNrow_o7b grow_o7  brow_o7   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XProw_o7b grow_o7  brow_o7   VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15         as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 6 um: fast rise into one row switch

* tap 64 line
XNtopa    btop     TOP       VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ input stage, light bridge load
XPtopa    btop     TOP       VDD      VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ input stage, light bridge load
XNtopb    gtop     btop      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 m=2     as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 um: drives two tap-64 switches
XPtopb    gtop     btop      VDD      VDD  sky130_fd_pr__pfet_01v8     w=6 l=0.15 m=2     as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 12 um: fast rise into two tap-64 switches

* ==== Column bank ==========================================================
* Tap k joins its row's line of the same parity when its column is on.
* row 0
XC0       TAP0     gcol0     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC1       TAP1     gcol1     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC2       TAP2     gcol2     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC3       TAP3     gcol3     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC4       TAP4     gcol4     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC5       TAP5     gcol5     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC6       TAP6     gcol6     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC7       TAP7     gcol7     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
* row 1
XC8       TAP8     gcol7     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC9       TAP9     gcol6     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC10      TAP10    gcol5     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC11      TAP11    gcol4     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC12      TAP12    gcol3     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC13      TAP13    gcol2     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC14      TAP14    gcol1     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC15      TAP15    gcol0     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
* row 2
XC16      TAP16    gcol0     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC17      TAP17    gcol1     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC18      TAP18    gcol2     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC19      TAP19    gcol3     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC20      TAP20    gcol4     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC21      TAP21    gcol5     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC22      TAP22    gcol6     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC23      TAP23    gcol7     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
* row 3
XC24      TAP24    gcol7     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC25      TAP25    gcol6     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC26      TAP26    gcol5     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC27      TAP27    gcol4     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC28      TAP28    gcol3     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC29      TAP29    gcol2     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC30      TAP30    gcol1     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC31      TAP31    gcol0     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
* row 4
XC32      TAP32    gcol0     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC33      TAP33    gcol1     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC34      TAP34    gcol2     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC35      TAP35    gcol3     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC36      TAP36    gcol4     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC37      TAP37    gcol5     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC38      TAP38    gcol6     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC39      TAP39    gcol7     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
* row 5
XC40      TAP40    gcol7     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC41      TAP41    gcol6     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC42      TAP42    gcol5     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC43      TAP43    gcol4     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC44      TAP44    gcol3     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC45      TAP45    gcol2     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC46      TAP46    gcol1     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC47      TAP47    gcol0     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
* row 6
XC48      TAP48    gcol0     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC49      TAP49    gcol1     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC50      TAP50    gcol2     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC51      TAP51    gcol3     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC52      TAP52    gcol4     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC53      TAP53    gcol5     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC54      TAP54    gcol6     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC55      TAP55    gcol7     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
* row 7
XC56      TAP56    gcol7     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC57      TAP57    gcol6     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC58      TAP58    gcol5     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC59      TAP59    gcol4     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC60      TAP60    gcol3     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC61      TAP61    gcol2     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC62      TAP62    gcol1     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XC63      TAP63    gcol0     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold

* ==== Row bank =============================================================
XRE0      line_e0  grow_e0   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRE1      line_e1  grow_e1   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRE2      line_e2  grow_e2   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRE3      line_e3  grow_e3   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRE4      line_e4  grow_e4   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRE5      line_e5  grow_e5   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRE6      line_e6  grow_e6   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRE7      line_e7  grow_e7   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO0      line_o0  grow_o0   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO1      line_o1  grow_o1   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO2      line_o2  grow_o2   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO3      line_o3  grow_o3   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO4      line_o4  grow_o4   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO5      line_o5  grow_o5   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO6      line_o6  grow_o6   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold
XRO7      line_o7  grow_o7   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um: top-tap R at ss_cold

* ==== Tap 64 path ==========================================================
* Two switches in series, sized as a column and a row switch, so tap 64
* sees the same kind of path as every other tap.
XT1       TAP64    gtop      link64   VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as a column switch
XT2       link64   gtop      BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as a row switch

* ==== Wire loads (estimates until extraction) ==============================
* Row lines run the length of a row of units, buses the height of the
* array and on to the amplifier.
CWE0      line_e0   VSS 0.1p
CWO0      line_o0   VSS 0.1p
CWE1      line_e1   VSS 0.1p
CWO1      line_o1   VSS 0.1p
CWE2      line_e2   VSS 0.1p
CWO2      line_o2   VSS 0.1p
CWE3      line_e3   VSS 0.1p
CWO3      line_o3   VSS 0.1p
CWE4      line_e4   VSS 0.1p
CWO4      line_o4   VSS 0.1p
CWE5      line_e5   VSS 0.1p
CWO5      line_o5   VSS 0.1p
CWE6      line_e6   VSS 0.1p
CWO6      line_o6   VSS 0.1p
CWE7      line_e7   VSS 0.1p
CWO7      line_o7   VSS 0.1p
CWBE      BUSE     VSS 0.3p
CWBO      BUSO     VSS 0.3p
CWL64     link64   VSS 10f
CWG0      gcol0    VSS 30f
CWG1      gcol1    VSS 30f
CWG2      gcol2    VSS 30f
CWG3      gcol3    VSS 30f
CWG4      gcol4    VSS 30f
CWG5      gcol5    VSS 30f
CWG6      gcol6    VSS 30f
CWG7      gcol7    VSS 30f

.ends lieda_tapsel
