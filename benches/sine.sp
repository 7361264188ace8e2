LIEDA sine bench: test sine from power-down
* ----------------------------------------------------------------------------
* sine.sp : 7 cycles in 128 updates, transistor macro
* ----------------------------------------------------------------------------

.include $ROOT/spice/lieda.spice
.include $ROOT/build/stimulus/sine.spice

* ==== Supplies and references ==============================================
Vdd     VDD      0  {vdd}
Vss     VSS      0  0
Vrefp   REFP_src 0  {refp}
Rrefp   REFP_src REFP  10
Vrefn   REFN_src 0  {refn}
Rrefn   REFN_src REFN  10

* ==== Macro and its next stage =============================================
Xdut    VDD VSS REFP REFN OUT CLK RST_N PD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 READY lieda
Cnext   OUT      VSS  2p
Cready  READY    VSS  20f

* ==== Solver ===============================================================
* KLU runs this transient about a third faster with the same record (sine
* bench at tt: 172 s against 262 s, OUT within 32 nV).
.options klu

* ==== Record ===============================================================
* The clock's fifth rising edge is the first to sample PD low. The analysis
* is a control command, because ngspice -b would run a .tran card again
* after the control section.
.control
save v(out) v(clk) v(xdut.xcore.buse) v(xdut.xcore.buso) v(xdut.amp_en)
set wr_singlescale
set wr_vecnames
tran 0.2n 10.5u 0 1n
let half = vecmax(v(clk)) / 2
meas tran capture_s when v(clk)=$&half rise=5
meas tran period_s  trig v(clk) val=$&half rise=5 targ v(clk) val=$&half rise=6
wrdata sine.txt v(out)
wrdata nodes.txt v(xdut.xcore.buse) v(xdut.xcore.buso) v(xdut.amp_en)
.endc
