* ----------------------------------------------------------------------------
* lieda.spice : DAC macro, analog core with its controller
* ----------------------------------------------------------------------------

.include $ROOT/spice/lieda_bridges.spice
.include $ROOT/spice/lieda_core.spice

* ==== Controller models =====================================================

* The libraries run the same RTL from the same pins, split so that no output
* vector is wider than the 32 bits that the Verilator shim reads correctly.
* Every d_cosim instance in a deck needs its own library and irreversible
* number, so a deck can hold only one lieda.
.model lieda_ctrl_a d_cosim (simulation="$ROOT/build/ctrl/lieda_ctrl_cosim_a.so"
+                            delay=300p irreversible=1)
.model lieda_ctrl_b d_cosim (simulation="$ROOT/build/ctrl/lieda_ctrl_cosim_b.so"
+                            delay=300p irreversible=2)

* This view gives the spine 100 ps against the lines' 300 ps, so here its rising
* edge closes the latches before the registers' new code arrives. With the
* kit-cell controller of lieda_gates.spice the spine rises after the lines.
.model lieda_ctrl_c d_cosim (simulation="$ROOT/build/ctrl/lieda_ctrl_cosim_c.so"
+                            delay=100p irreversible=3)

* ==== Macro =================================================================

.subckt lieda VDD VSS REFP REFN OUT CLK RST_N PD
+             D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 READY

* pins, MSB first as {d, pd, rst_n, clk}
apins   [D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PD RST_N CLK]
+       [logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3
+        logic_d2 logic_d1 logic_d0 logic_pd logic_rst_n logic_clk]
+       lieda_pin

* controller, lines half: {top, rowo, rowe, col}
actrl_a [logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3
+        logic_d2 logic_d1 logic_d0 logic_pd logic_rst_n logic_clk]
+       [logic_top
+        logic_rowo7 logic_rowo6 logic_rowo5 logic_rowo4
+        logic_rowo3 logic_rowo2 logic_rowo1 logic_rowo0
+        logic_rowe7 logic_rowe6 logic_rowe5 logic_rowe4
+        logic_rowe3 logic_rowe2 logic_rowe1 logic_rowe0
+        logic_col7  logic_col6  logic_col5  logic_col4
+        logic_col3  logic_col2  logic_col1  logic_col0]
+       lieda_ctrl_a

* controller, select half: {ready, amp_en, bias_en, sel}
actrl_b [logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3
+        logic_d2 logic_d1 logic_d0 logic_pd logic_rst_n logic_clk]
+       [logic_ready logic_amp_en logic_bias_en
+        logic_sel15 logic_sel14 logic_sel13 logic_sel12
+        logic_sel11 logic_sel10 logic_sel9  logic_sel8
+        logic_sel7  logic_sel6  logic_sel5  logic_sel4
+        logic_sel3  logic_sel2  logic_sel1  logic_sel0]
+       lieda_ctrl_b

* controller, spine
actrl_c [logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3
+        logic_d2 logic_d1 logic_d0 logic_pd logic_rst_n logic_clk]
+       [logic_spine]
+       lieda_ctrl_c

* output bridges
alines  [logic_top
+        logic_rowo7 logic_rowo6 logic_rowo5 logic_rowo4
+        logic_rowo3 logic_rowo2 logic_rowo1 logic_rowo0
+        logic_rowe7 logic_rowe6 logic_rowe5 logic_rowe4
+        logic_rowe3 logic_rowe2 logic_rowe1 logic_rowe0
+        logic_col7  logic_col6  logic_col5  logic_col4
+        logic_col3  logic_col2  logic_col1  logic_col0]
+       [TOP
+        ROWO7 ROWO6 ROWO5 ROWO4 ROWO3 ROWO2 ROWO1 ROWO0
+        ROWE7 ROWE6 ROWE5 ROWE4 ROWE3 ROWE2 ROWE1 ROWE0
+        COL7  COL6  COL5  COL4  COL3  COL2  COL1  COL0]
+       lieda_line
aflags  [logic_ready logic_amp_en logic_bias_en
+        logic_sel15 logic_sel14 logic_sel13 logic_sel12
+        logic_sel11 logic_sel10 logic_sel9  logic_sel8
+        logic_sel7  logic_sel6  logic_sel5  logic_sel4
+        logic_sel3  logic_sel2  logic_sel1  logic_sel0]
+       [READY AMP_EN BIAS_EN
+        SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8
+        SEL7  SEL6  SEL5  SEL4  SEL3  SEL2  SEL1 SEL0]
+       lieda_line
aspine  [logic_spine] [SPINE] lieda_line

* analog core, follower sense tied to OUT at the pin
xcore   VDD VSS REFP REFN OUT OUT
+       COL0  COL1  COL2  COL3  COL4  COL5  COL6  COL7
+       ROWE0 ROWE1 ROWE2 ROWE3 ROWE4 ROWE5 ROWE6 ROWE7
+       ROWO0 ROWO1 ROWO2 ROWO3 ROWO4 ROWO5 ROWO6 ROWO7
+       TOP
+       SEL0  SEL1  SEL2  SEL3  SEL4  SEL5  SEL6  SEL7
+       SEL8  SEL9  SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+       BIAS_EN AMP_EN SPINE
+       lieda_core

.ends lieda
