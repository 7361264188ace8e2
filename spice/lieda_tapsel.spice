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
* The PMOS devices use L = 0.2 um, because at 0.15 um a pfet_01v8 leaks
* about 44 nA/um at ff_hot and the held lines drew 10 uA in power-down.
* column lines
XCOL0N1   bcol0    COL0      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL0P1   bcol0    COL0      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL0N2   gcol0    bcol0     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL0P2   gcol0    bcol0     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches
XCOL1N1   bcol1    COL1      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL1P1   bcol1    COL1      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL1N2   gcol1    bcol1     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL1P2   gcol1    bcol1     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches
XCOL2N1   bcol2    COL2      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL2P1   bcol2    COL2      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL2N2   gcol2    bcol2     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL2P2   gcol2    bcol2     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches
XCOL3N1   bcol3    COL3      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL3P1   bcol3    COL3      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL3N2   gcol3    bcol3     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL3P2   gcol3    bcol3     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches
XCOL4N1   bcol4    COL4      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL4P1   bcol4    COL4      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL4N2   gcol4    bcol4     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL4P2   gcol4    bcol4     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches
XCOL5N1   bcol5    COL5      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL5P1   bcol5    COL5      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL5N2   gcol5    bcol5     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL5P2   gcol5    bcol5     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches
XCOL6N1   bcol6    COL6      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL6P1   bcol6    COL6      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL6N2   gcol6    bcol6     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL6P2   gcol6    bcol6     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches
XCOL7N1   bcol7    COL7      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15         as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the bridge
XCOL7P1   bcol7    COL7      VDD      VDD  sky130_fd_pr__pfet_01v8     w=5.2 l=0.2        as=1.51 ad=1.51 ps=10.98 pd=10.98 $ light load on the bridge
XCOL7N2   gcol7    bcol7     VSS      VSS  sky130_fd_pr__nfet_01v8     w=4 l=0.15 m=2     as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 8 um: drives 8 column switches
XCOL7P2   gcol7    bcol7     VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=4     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um: fast rise into 8 column switches

* even row lines
XROWE0N1  brow_e0  ROWE0     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE0P1  brow_e0  ROWE0     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE0N2  grow_e0  brow_e0   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE0P2  grow_e0  brow_e0   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWE1N1  brow_e1  ROWE1     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE1P1  brow_e1  ROWE1     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE1N2  grow_e1  brow_e1   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE1P2  grow_e1  brow_e1   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWE2N1  brow_e2  ROWE2     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE2P1  brow_e2  ROWE2     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE2N2  grow_e2  brow_e2   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE2P2  grow_e2  brow_e2   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWE3N1  brow_e3  ROWE3     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE3P1  brow_e3  ROWE3     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE3N2  grow_e3  brow_e3   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE3P2  grow_e3  brow_e3   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWE4N1  brow_e4  ROWE4     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE4P1  brow_e4  ROWE4     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE4N2  grow_e4  brow_e4   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE4P2  grow_e4  brow_e4   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWE5N1  brow_e5  ROWE5     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE5P1  brow_e5  ROWE5     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE5N2  grow_e5  brow_e5   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE5P2  grow_e5  brow_e5   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWE6N1  brow_e6  ROWE6     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE6P1  brow_e6  ROWE6     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE6N2  grow_e6  brow_e6   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE6P2  grow_e6  brow_e6   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWE7N1  brow_e7  ROWE7     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWE7P1  brow_e7  ROWE7     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWE7N2  grow_e7  brow_e7   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWE7P2  grow_e7  brow_e7   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch

* odd row lines
XROWO0N1  brow_o0  ROWO0     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO0P1  brow_o0  ROWO0     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO0N2  grow_o0  brow_o0   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO0P2  grow_o0  brow_o0   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWO1N1  brow_o1  ROWO1     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO1P1  brow_o1  ROWO1     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO1N2  grow_o1  brow_o1   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO1P2  grow_o1  brow_o1   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWO2N1  brow_o2  ROWO2     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO2P1  brow_o2  ROWO2     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO2N2  grow_o2  brow_o2   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO2P2  grow_o2  brow_o2   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWO3N1  brow_o3  ROWO3     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO3P1  brow_o3  ROWO3     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO3N2  grow_o3  brow_o3   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO3P2  grow_o3  brow_o3   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWO4N1  brow_o4  ROWO4     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO4P1  brow_o4  ROWO4     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO4N2  grow_o4  brow_o4   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO4P2  grow_o4  brow_o4   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWO5N1  brow_o5  ROWO5     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO5P1  brow_o5  ROWO5     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO5N2  grow_o5  brow_o5   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO5P2  grow_o5  brow_o5   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWO6N1  brow_o6  ROWO6     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO6P1  brow_o6  ROWO6     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO6N2  grow_o6  brow_o6   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO6P2  grow_o6  brow_o6   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch
XROWO7N1  brow_o7  ROWO7     VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XROWO7P1  brow_o7  ROWO7     VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XROWO7N2  grow_o7  brow_o7   VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15 m=2     as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 um: drives one row switch
XROWO7P2  grow_o7  brow_o7   VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2        as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: fast rise into one row switch

* tap 64 line
XTOPN1    btop     TOP       VSS      VSS  sky130_fd_pr__nfet_01v8     w=1 l=0.15         as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on the bridge
XTOPP1    btop     TOP       VDD      VDD  sky130_fd_pr__pfet_01v8     w=2.6 l=0.2        as=0.754 ad=0.754 ps=5.78 pd=5.78 $ light load on the bridge
XTOPN2    gtop     btop      VSS      VSS  sky130_fd_pr__nfet_01v8     w=2 l=0.15 m=2     as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 um: drives two tap-64 switches
XTOPP2    gtop     btop      VDD      VDD  sky130_fd_pr__pfet_01v8     w=8 l=0.2 m=2     as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 16 um: fast rise into two tap-64 switches

* ==== Column bank ==========================================================
* Tap k joins its row's line of the same parity when its column is on.
* Every column change recharges the row lines through the shared string,
* and their junction load sets the carry glitch, so the switches are 3.5 um:
* the 511 to 512 glitch area falls from 93 LSB ns at 20 um to 9.5 LSB ns
* (glitch_split at tt). The switches have no pfet halves. At the top tap a pfet_01v8_lvt conducts
* at tt but hardly at ss_cold, so it would widen the change of resistance
* from the tt profile that the compensation cannot follow.
* row 0
XC0       TAP0     gcol0     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC1       TAP1     gcol1     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC2       TAP2     gcol2     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC3       TAP3     gcol3     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC4       TAP4     gcol4     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC5       TAP5     gcol5     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC6       TAP6     gcol6     line_e0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC7       TAP7     gcol7     line_o0  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
* row 1
XC8       TAP8     gcol7     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC9       TAP9     gcol6     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC10      TAP10    gcol5     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC11      TAP11    gcol4     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC12      TAP12    gcol3     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC13      TAP13    gcol2     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC14      TAP14    gcol1     line_e1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC15      TAP15    gcol0     line_o1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
* row 2
XC16      TAP16    gcol0     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC17      TAP17    gcol1     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC18      TAP18    gcol2     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC19      TAP19    gcol3     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC20      TAP20    gcol4     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC21      TAP21    gcol5     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC22      TAP22    gcol6     line_e2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC23      TAP23    gcol7     line_o2  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
* row 3
XC24      TAP24    gcol7     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC25      TAP25    gcol6     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC26      TAP26    gcol5     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC27      TAP27    gcol4     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC28      TAP28    gcol3     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC29      TAP29    gcol2     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC30      TAP30    gcol1     line_e3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC31      TAP31    gcol0     line_o3  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
* row 4
XC32      TAP32    gcol0     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC33      TAP33    gcol1     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC34      TAP34    gcol2     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC35      TAP35    gcol3     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC36      TAP36    gcol4     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC37      TAP37    gcol5     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC38      TAP38    gcol6     line_e4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC39      TAP39    gcol7     line_o4  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
* row 5
XC40      TAP40    gcol7     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC41      TAP41    gcol6     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC42      TAP42    gcol5     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC43      TAP43    gcol4     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC44      TAP44    gcol3     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC45      TAP45    gcol2     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC46      TAP46    gcol1     line_e5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC47      TAP47    gcol0     line_o5  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
* row 6
XC48      TAP48    gcol0     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC49      TAP49    gcol1     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC50      TAP50    gcol2     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC51      TAP51    gcol3     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC52      TAP52    gcol4     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC53      TAP53    gcol5     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC54      TAP54    gcol6     line_e6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC55      TAP55    gcol7     line_o6  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
* row 7
XC56      TAP56    gcol7     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC57      TAP57    gcol6     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC58      TAP58    gcol5     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC59      TAP59    gcol4     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC60      TAP60    gcol3     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC61      TAP61    gcol2     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC62      TAP62    gcol1     line_e7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch
XC63      TAP63    gcol0     line_o7  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 m=1   as=1.015 ad=1.015 ps=7.58 pd=7.58 $ 3.5 um: line charge sets the carry glitch

* ==== Row bank =============================================================
XRE0      line_e0  grow_e0   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRE1      line_e1  grow_e1   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRE2      line_e2  grow_e2   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRE3      line_e3  grow_e3   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRE4      line_e4  grow_e4   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRE5      line_e5  grow_e5   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRE6      line_e6  grow_e6   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRE7      line_e7  grow_e7   BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO0      line_o0  grow_o0   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO1      line_o1  grow_o1   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO2      line_o2  grow_o2   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO3      line_o3  grow_o3   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO4      line_o4  grow_o4   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO5      line_o5  grow_o5   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO6      line_o6  grow_o6   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load
XRO7      line_o7  grow_o7   BUSO     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 20 um: R at ss_cold vs bus load

* ==== Tap 64 path ==========================================================
* Two switches in series, sized as a column and a row switch, so tap 64
* sees the same kind of path as every other tap.
XT1       TAP64    gtop      link64   VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as a column switch
XT2       link64   gtop      BUSE     VSS  sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4     as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as a row switch

* ==== Wire loads (estimates until extraction) ==============================
* About 0.15 fF/um in a dense bundle. A row line runs along its row of
* units (about 300 um), a bus the height of the array and on to the
* amplifier (about 500 um), a column gate line across the eight rows.
CWE0      line_e0  VSS  50f
CWO0      line_o0  VSS  50f
CWE1      line_e1  VSS  50f
CWO1      line_o1  VSS  50f
CWE2      line_e2  VSS  50f
CWO2      line_o2  VSS  50f
CWE3      line_e3  VSS  50f
CWO3      line_o3  VSS  50f
CWE4      line_e4  VSS  50f
CWO4      line_o4  VSS  50f
CWE5      line_e5  VSS  50f
CWO5      line_o5  VSS  50f
CWE6      line_e6  VSS  50f
CWO6      line_o6  VSS  50f
CWE7      line_e7  VSS  50f
CWO7      line_o7  VSS  50f
CWBE      BUSE     VSS  100f
CWBO      BUSO     VSS  100f
CWL64     link64   VSS  10f
CWG0      gcol0    VSS  30f
CWG1      gcol1    VSS  30f
CWG2      gcol2    VSS  30f
CWG3      gcol3    VSS  30f
CWG4      gcol4    VSS  30f
CWG5      gcol5    VSS  30f
CWG6      gcol6    VSS  30f
CWG7      gcol7    VSS  30f

.ends lieda_tapsel
