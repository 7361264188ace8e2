LIEDA active bench: supply current while converting
* ----------------------------------------------------------------------------
* active.sp : supply current over 32 updates of the test sine
* ----------------------------------------------------------------------------

.include $ROOT/spice/lieda_gates.spice
.include $ROOT/build/stimulus/active.spice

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
* Mean VDD current over 16 updates, from the second update after READY
* rises, 28 rising edges after the fifth (4.5 periods), which is the first
* to sample PD low. REFP and REFN currents are not included. The
* controller's kit cells make this bench slow, so the window is 16 updates
* and the deck takes the KLU solver.
.options klu
.param tclk=62.5n tstart={32.5*tclk}
.tran 0.2n 3.1u 0 1n
.meas tran supply_a  avg i(vdd) from={tstart} to={tstart+16*tclk}
.meas tran supply_ma param='-supply_a*1e3'
