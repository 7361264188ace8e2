LIEDA sleep bench: supply current in power-down after activity
* ----------------------------------------------------------------------------
* sleep.sp : power-down current entered from conversion
* ----------------------------------------------------------------------------

.include $ROOT/spice/lieda_gates.spice
.include $ROOT/build/stimulus/sleep.spice

* ==== Supplies and references ==============================================
Vdd     VDD      0  {vdd}
Vss     VSS      0  0
Vrefp   REFP_src 0  {refp}
Rrefp   REFP_src REFP  10
Vrefn   REFN_src 0  {refn}
Rrefn   REFN_src REFN  10

* ==== Macro and its next stage =============================================
Xdut    VDD VSS REFP REFN OUT CLK RST_N PD D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 READY lieda_gates
Cnext   OUT      VSS  2p
Cready  READY    VSS  20f

* ==== Current ==============================================================
* PD rises again 16 updates after release, at the falling edge 20 periods
* in, after amp_en has risen. The mean VDD current is taken over 16 clock
* periods from 1 us after the next rising edge, with the clock running and
* D toggling. The controller's kit cells make this bench slow, so the
* conversion before power-down is kept short.
.options klu
.param tclk=62.5n tsleep={20.5*tclk}
.tran 0.2n 3.4u 0 1n
.meas tran supply_a  avg i(vdd) from={tsleep+1u} to={tsleep+2u}
.meas tran supply_ua param='-supply_a*1e6'
