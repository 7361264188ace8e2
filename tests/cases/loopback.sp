LIEDA d_cosim loop-back
* ----------------------------------------------------------------------------
* loopback.sp : walking one through d_cosim and the controller bridges
* ----------------------------------------------------------------------------

.param vdd = 1.8
.include $ROOT/spice/lieda_bridges.spice

* ==== Stimulus ==============================================================

* 27 clock edges from 20 ns walk the one through both vectors and out. From
* 300 ns the other inputs are raised alone for 10 ns each, 20 ns apart.
vin0  in0  0 pulse(0 {vdd} 20n 0.2n 0.2n 4.8n 10n 27)
vin1  in1  0 pwl(0 0 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0)
vin2  in2  0 pwl(0 0 320n 0 320.2n {vdd} 330n {vdd} 330.2n 0)
vin3  in3  0 pwl(0 0 340n 0 340.2n {vdd} 350n {vdd} 350.2n 0)
vin4  in4  0 pwl(0 0 360n 0 360.2n {vdd} 370n {vdd} 370.2n 0)
vin5  in5  0 pwl(0 0 380n 0 380.2n {vdd} 390n {vdd} 390.2n 0)
vin6  in6  0 pwl(0 0 400n 0 400.2n {vdd} 410n {vdd} 410.2n 0)
vin7  in7  0 pwl(0 0 420n 0 420.2n {vdd} 430n {vdd} 430.2n 0)
vin8  in8  0 pwl(0 0 440n 0 440.2n {vdd} 450n {vdd} 450.2n 0)
vin9  in9  0 pwl(0 0 460n 0 460.2n {vdd} 470n {vdd} 470.2n 0)
vin10 in10 0 pwl(0 0 480n 0 480.2n {vdd} 490n {vdd} 490.2n 0)
vin11 in11 0 pwl(0 0 500n 0 500.2n {vdd} 510n {vdd} 510.2n 0)
vin12 in12 0 pwl(0 0 520n 0 520.2n {vdd} 530n {vdd} 530.2n 0)

* ==== Loop ==================================================================

.model walk_25 d_cosim (simulation="$ROOT/build/ctrl/walk_one_25.so"
+                       delay=300p irreversible=1)
.model walk_19 d_cosim (simulation="$ROOT/build/ctrl/walk_one_19.so"
+                       delay=300p irreversible=2)

apins    [in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0]
+        [logic_in12 logic_in11 logic_in10 logic_in9 logic_in8 logic_in7
+         logic_in6  logic_in5  logic_in4  logic_in3 logic_in2 logic_in1
+         logic_in0]
+        lieda_pin

awalk_25 [logic_in12 logic_in11 logic_in10 logic_in9 logic_in8 logic_in7
+         logic_in6  logic_in5  logic_in4  logic_in3 logic_in2 logic_in1
+         logic_in0]
+        [logic_w25_24
+         logic_w25_23 logic_w25_22 logic_w25_21 logic_w25_20
+         logic_w25_19 logic_w25_18 logic_w25_17 logic_w25_16
+         logic_w25_15 logic_w25_14 logic_w25_13 logic_w25_12
+         logic_w25_11 logic_w25_10 logic_w25_9  logic_w25_8
+         logic_w25_7  logic_w25_6  logic_w25_5  logic_w25_4
+         logic_w25_3  logic_w25_2  logic_w25_1  logic_w25_0]
+        walk_25

awalk_19 [logic_in12 logic_in11 logic_in10 logic_in9 logic_in8 logic_in7
+         logic_in6  logic_in5  logic_in4  logic_in3 logic_in2 logic_in1
+         logic_in0]
+        [logic_w19_18 logic_w19_17 logic_w19_16
+         logic_w19_15 logic_w19_14 logic_w19_13 logic_w19_12
+         logic_w19_11 logic_w19_10 logic_w19_9  logic_w19_8
+         logic_w19_7  logic_w19_6  logic_w19_5  logic_w19_4
+         logic_w19_3  logic_w19_2  logic_w19_1  logic_w19_0]
+        walk_19

aout_25  [logic_w25_24
+         logic_w25_23 logic_w25_22 logic_w25_21 logic_w25_20
+         logic_w25_19 logic_w25_18 logic_w25_17 logic_w25_16
+         logic_w25_15 logic_w25_14 logic_w25_13 logic_w25_12
+         logic_w25_11 logic_w25_10 logic_w25_9  logic_w25_8
+         logic_w25_7  logic_w25_6  logic_w25_5  logic_w25_4
+         logic_w25_3  logic_w25_2  logic_w25_1  logic_w25_0]
+        [w25_24
+         w25_23 w25_22 w25_21 w25_20 w25_19 w25_18 w25_17 w25_16
+         w25_15 w25_14 w25_13 w25_12 w25_11 w25_10 w25_9  w25_8
+         w25_7  w25_6  w25_5  w25_4  w25_3  w25_2  w25_1  w25_0]
+        lieda_line

aout_19  [logic_w19_18 logic_w19_17 logic_w19_16
+         logic_w19_15 logic_w19_14 logic_w19_13 logic_w19_12
+         logic_w19_11 logic_w19_10 logic_w19_9  logic_w19_8
+         logic_w19_7  logic_w19_6  logic_w19_5  logic_w19_4
+         logic_w19_3  logic_w19_2  logic_w19_1  logic_w19_0]
+        [w19_18 w19_17 w19_16
+         w19_15 w19_14 w19_13 w19_12 w19_11 w19_10 w19_9 w19_8
+         w19_7  w19_6  w19_5  w19_4  w19_3  w19_2  w19_1 w19_0]
+        lieda_line

* ==== Run ===================================================================

.control
set num_threads=1
tran 0.1n 550n
set wr_singlescale
set wr_vecnames
wrdata loopback.txt
+ w25_0  w25_1  w25_2  w25_3  w25_4  w25_5  w25_6  w25_7
+ w25_8  w25_9  w25_10 w25_11 w25_12 w25_13 w25_14 w25_15
+ w25_16 w25_17 w25_18 w25_19 w25_20 w25_21 w25_22 w25_23 w25_24
+ w19_0  w19_1  w19_2  w19_3  w19_4  w19_5  w19_6  w19_7
+ w19_8  w19_9  w19_10 w19_11 w19_12 w19_13 w19_14 w19_15
+ w19_16 w19_17 w19_18
.endc

.end
