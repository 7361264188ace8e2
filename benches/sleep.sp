LIEDA sleep bench: supply current in power-down after activity
* ----------------------------------------------------------------------------
* sleep.sp : power-down current entered from conversion
* ----------------------------------------------------------------------------

.include $ROOT/spice/lieda.spice
.include $ROOT/build/stimulus/sleep.spice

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

* ==== Current ==============================================================
* PD rises again after 48 updates of the test sine, at the falling edge
* 52 periods in. The mean VDD current is taken over 16 clock periods from
* 2 us after the next rising edge, with the clock running.
.param tclk=62.5n tsleep={52.5*tclk}
.tran 0.2n 6.4u 0 1n
.meas tran supply_a  avg i(vdd) from={tsleep+2u} to={tsleep+3u}
.meas tran supply_ua param='-supply_a*1e6'
