* ----------------------------------------------------------------------------
* lieda_bridges.spice : bridges between the pins, the controller and the banks
* ----------------------------------------------------------------------------

* Pins to logic, switching at half the supply
.model lieda_pin  adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                             rise_delay=10p fall_delay=10p)

* Logic to switch lines and READY. The bridge default of 1 ns edges is
* replaced by the 150 ps of the controller's output drivers.
.model lieda_line dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                             t_rise=150p t_fall=150p)
