LIEDA wake bench: power-down release to output within 1 LSB
* ----------------------------------------------------------------------------
* wake.sp : wake-up at code 1023, then again at code 0
* ----------------------------------------------------------------------------

.include $ROOT/spice/lieda.spice
.include $ROOT/build/stimulus/wake.spice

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
* PD falls at 4 periods with code 1023, rises at 104 periods, the code
* becomes 0 at 110 while OUT is pulled down, and PD falls again at 120.
* Wake-up is timed from PD crossing half the supply at the pin.
.control
save v(out) v(clk) v(pd)
set wr_singlescale
set wr_vecnames
tran 0.2n 13.6u 0 1n
let half = vecmax(v(clk)) / 2
meas tran release_high_s when v(pd)=$&half fall=1
meas tran release_low_s  when v(pd)=$&half fall=2
wrdata wake.txt v(out)

* OUT must fall from code 1023 once the macro is asleep again
meas tran out_awake_v  find v(out) at=6.45u
meas tran out_asleep_v find v(out) at=7.45u
let sleep_drop_mv = (out_awake_v - out_asleep_v) * 1e3
print sleep_drop_mv
.endc
