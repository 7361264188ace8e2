* ----------------------------------------------------------------------------
* lieda_string.spice : 64-unit reference string with tap compensation
* ----------------------------------------------------------------------------

.subckt lieda_string REFP REFN VSS
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25
+ TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38
+ TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51
+ TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64

* ==== String units =========================================================
* A unit is five 5.73 x 4.00 um segments in parallel, 59.9 ohm at tt. Each
* segment is its own instance so it draws its own mismatch. Per segment
* the body gives 0.43 % and the head 2.6 %, 0.62 % in all, so a unit
* matches to 0.28 % one sigma. Unit j lies between taps j and j + 1.
* row 0, units 0 to 7
XU0A     REFN   S1     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU0B     REFN   S1     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU0C     REFN   S1     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU0D     REFN   S1     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU0E     REFN   S1     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU1A     S1     S2     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU1B     S1     S2     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU1C     S1     S2     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU1D     S1     S2     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU1E     S1     S2     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU2A     S2     S3     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU2B     S2     S3     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU2C     S2     S3     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU2D     S2     S3     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU2E     S2     S3     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU3A     S3     S4     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU3B     S3     S4     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU3C     S3     S4     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU3D     S3     S4     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU3E     S3     S4     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU4A     S4     S5     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU4B     S4     S5     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU4C     S4     S5     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU4D     S4     S5     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU4E     S4     S5     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU5A     S5     S6     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU5B     S5     S6     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU5C     S5     S6     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU5D     S5     S6     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU5E     S5     S6     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU6A     S6     S7     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU6B     S6     S7     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU6C     S6     S7     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU6D     S6     S7     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU6E     S6     S7     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU7A     S7     S8     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU7B     S7     S8     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU7C     S7     S8     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU7D     S7     S8     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU7E     S7     S8     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
* row 1, units 8 to 15
XU8A     S8     S9     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU8B     S8     S9     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU8C     S8     S9     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU8D     S8     S9     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU8E     S8     S9     VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU9A     S9     S10    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU9B     S9     S10    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU9C     S9     S10    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU9D     S9     S10    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU9E     S9     S10    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU10A    S10    S11    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU10B    S10    S11    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU10C    S10    S11    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU10D    S10    S11    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU10E    S10    S11    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU11A    S11    S12    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU11B    S11    S12    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU11C    S11    S12    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU11D    S11    S12    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU11E    S11    S12    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU12A    S12    S13    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU12B    S12    S13    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU12C    S12    S13    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU12D    S12    S13    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU12E    S12    S13    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU13A    S13    S14    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU13B    S13    S14    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU13C    S13    S14    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU13D    S13    S14    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU13E    S13    S14    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU14A    S14    S15    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU14B    S14    S15    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU14C    S14    S15    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU14D    S14    S15    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU14E    S14    S15    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU15A    S15    S16    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU15B    S15    S16    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU15C    S15    S16    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU15D    S15    S16    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU15E    S15    S16    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
* row 2, units 16 to 23
XU16A    S16    S17    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU16B    S16    S17    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU16C    S16    S17    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU16D    S16    S17    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU16E    S16    S17    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU17A    S17    S18    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU17B    S17    S18    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU17C    S17    S18    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU17D    S17    S18    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU17E    S17    S18    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU18A    S18    S19    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU18B    S18    S19    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU18C    S18    S19    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU18D    S18    S19    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU18E    S18    S19    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU19A    S19    S20    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU19B    S19    S20    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU19C    S19    S20    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU19D    S19    S20    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU19E    S19    S20    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU20A    S20    S21    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU20B    S20    S21    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU20C    S20    S21    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU20D    S20    S21    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU20E    S20    S21    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU21A    S21    S22    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU21B    S21    S22    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU21C    S21    S22    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU21D    S21    S22    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU21E    S21    S22    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU22A    S22    S23    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU22B    S22    S23    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU22C    S22    S23    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU22D    S22    S23    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU22E    S22    S23    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU23A    S23    S24    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU23B    S23    S24    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU23C    S23    S24    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU23D    S23    S24    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU23E    S23    S24    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
* row 3, units 24 to 31
XU24A    S24    S25    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU24B    S24    S25    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU24C    S24    S25    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU24D    S24    S25    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU24E    S24    S25    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU25A    S25    S26    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU25B    S25    S26    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU25C    S25    S26    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU25D    S25    S26    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU25E    S25    S26    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU26A    S26    S27    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU26B    S26    S27    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU26C    S26    S27    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU26D    S26    S27    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU26E    S26    S27    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU27A    S27    S28    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU27B    S27    S28    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU27C    S27    S28    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU27D    S27    S28    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU27E    S27    S28    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU28A    S28    S29    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU28B    S28    S29    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU28C    S28    S29    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU28D    S28    S29    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU28E    S28    S29    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU29A    S29    S30    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU29B    S29    S30    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU29C    S29    S30    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU29D    S29    S30    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU29E    S29    S30    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU30A    S30    S31    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU30B    S30    S31    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU30C    S30    S31    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU30D    S30    S31    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU30E    S30    S31    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU31A    S31    S32    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU31B    S31    S32    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU31C    S31    S32    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU31D    S31    S32    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU31E    S31    S32    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
* row 4, units 32 to 39
XU32A    S32    S33    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU32B    S32    S33    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU32C    S32    S33    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU32D    S32    S33    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU32E    S32    S33    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU33A    S33    S34    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU33B    S33    S34    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU33C    S33    S34    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU33D    S33    S34    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU33E    S33    S34    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU34A    S34    S35    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU34B    S34    S35    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU34C    S34    S35    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU34D    S34    S35    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU34E    S34    S35    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU35A    S35    S36    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU35B    S35    S36    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU35C    S35    S36    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU35D    S35    S36    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU35E    S35    S36    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU36A    S36    S37    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU36B    S36    S37    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU36C    S36    S37    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU36D    S36    S37    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU36E    S36    S37    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU37A    S37    S38    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU37B    S37    S38    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU37C    S37    S38    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU37D    S37    S38    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU37E    S37    S38    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU38A    S38    S39    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU38B    S38    S39    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU38C    S38    S39    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU38D    S38    S39    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU38E    S38    S39    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU39A    S39    S40    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU39B    S39    S40    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU39C    S39    S40    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU39D    S39    S40    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU39E    S39    S40    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
* row 5, units 40 to 47
XU40A    S40    S41    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU40B    S40    S41    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU40C    S40    S41    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU40D    S40    S41    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU40E    S40    S41    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU41A    S41    S42    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU41B    S41    S42    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU41C    S41    S42    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU41D    S41    S42    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU41E    S41    S42    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU42A    S42    S43    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU42B    S42    S43    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU42C    S42    S43    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU42D    S42    S43    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU42E    S42    S43    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU43A    S43    S44    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU43B    S43    S44    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU43C    S43    S44    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU43D    S43    S44    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU43E    S43    S44    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU44A    S44    S45    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU44B    S44    S45    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU44C    S44    S45    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU44D    S44    S45    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU44E    S44    S45    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU45A    S45    S46    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU45B    S45    S46    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU45C    S45    S46    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU45D    S45    S46    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU45E    S45    S46    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU46A    S46    S47    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU46B    S46    S47    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU46C    S46    S47    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU46D    S46    S47    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU46E    S46    S47    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU47A    S47    S48    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU47B    S47    S48    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU47C    S47    S48    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU47D    S47    S48    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU47E    S47    S48    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
* row 6, units 48 to 55
XU48A    S48    S49    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU48B    S48    S49    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU48C    S48    S49    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU48D    S48    S49    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU48E    S48    S49    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU49A    S49    S50    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU49B    S49    S50    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU49C    S49    S50    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU49D    S49    S50    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU49E    S49    S50    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU50A    S50    S51    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU50B    S50    S51    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU50C    S50    S51    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU50D    S50    S51    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU50E    S50    S51    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU51A    S51    S52    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU51B    S51    S52    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU51C    S51    S52    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU51D    S51    S52    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU51E    S51    S52    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU52A    S52    S53    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU52B    S52    S53    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU52C    S52    S53    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU52D    S52    S53    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU52E    S52    S53    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU53A    S53    S54    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU53B    S53    S54    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU53C    S53    S54    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU53D    S53    S54    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU53E    S53    S54    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU54A    S54    S55    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU54B    S54    S55    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU54C    S54    S55    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU54D    S54    S55    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU54E    S54    S55    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU55A    S55    S56    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU55B    S55    S56    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU55C    S55    S56    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU55D    S55    S56    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU55E    S55    S56    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
* row 7, units 56 to 63
XU56A    S56    S57    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU56B    S56    S57    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU56C    S56    S57    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU56D    S56    S57    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU56E    S56    S57    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU57A    S57    S58    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU57B    S57    S58    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU57C    S57    S58    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU57D    S57    S58    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU57E    S57    S58    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU58A    S58    S59    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU58B    S58    S59    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU58C    S58    S59    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU58D    S58    S59    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU58E    S58    S59    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU59A    S59    S60    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU59B    S59    S60    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU59C    S59    S60    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU59D    S59    S60    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU59E    S59    S60    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU60A    S60    S61    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU60B    S60    S61    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU60C    S60    S61    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU60D    S60    S61    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU60E    S60    S61    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU61A    S61    S62    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU61B    S61    S62    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU61C    S61    S62    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU61D    S61    S62    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU61E    S61    S62    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU62A    S62    S63    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU62B    S62    S63    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU62C    S62    S63    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU62D    S62    S63    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU62E    S62    S63    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU63A    S63    REFP   VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU63B    S63    REFP   VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU63C    S63    REFP   VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU63D    S63    REFP   VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %
XU63E    S63    REFP   VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ 1 of 5: 59.9 ohm unit, 0.28 %

* ==== Edge dummies =========================================================
* One segment at each end of every row, tied to VSS at both ends so it
* carries no current.
XD0L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD0R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD1L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD1R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD2L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD2R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD3L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD3R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD4L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD4R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD5L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD5R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD6L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD6R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD7L     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment
XD7R     VSS    VSS    VSS  sky130_fd_pr__res_high_po w=5.73 l=4.00      $ as a unit segment

* ==== Wire loads (estimates until extraction) ==============================
* Reference feeds of about 100 um, the links between rows, and each TAP line
* from its compensation resistor to the column bank.
CWREFP   REFP   VSS  10f
CWREFN   REFN   VSS  10f
CWS8     S8     VSS  3f
CWS16    S16    VSS  3f
CWS24    S24    VSS  3f
CWS32    S32    VSS  3f
CWS40    S40    VSS  3f
CWS48    S48    VSS  3f
CWS56    S56    VSS  3f
CWT0     TAP0   VSS  3f
CWT1     TAP1   VSS  3f
CWT2     TAP2   VSS  3f
CWT3     TAP3   VSS  3f
CWT4     TAP4   VSS  3f
CWT5     TAP5   VSS  3f
CWT6     TAP6   VSS  3f
CWT7     TAP7   VSS  3f
CWT8     TAP8   VSS  3f
CWT9     TAP9   VSS  3f
CWT10    TAP10  VSS  3f
CWT11    TAP11  VSS  3f
CWT12    TAP12  VSS  3f
CWT13    TAP13  VSS  3f
CWT14    TAP14  VSS  3f
CWT15    TAP15  VSS  3f
CWT16    TAP16  VSS  3f
CWT17    TAP17  VSS  3f
CWT18    TAP18  VSS  3f
CWT19    TAP19  VSS  3f
CWT20    TAP20  VSS  3f
CWT21    TAP21  VSS  3f
CWT22    TAP22  VSS  3f
CWT23    TAP23  VSS  3f
CWT24    TAP24  VSS  3f
CWT25    TAP25  VSS  3f
CWT26    TAP26  VSS  3f
CWT27    TAP27  VSS  3f
CWT28    TAP28  VSS  3f
CWT29    TAP29  VSS  3f
CWT30    TAP30  VSS  3f
CWT31    TAP31  VSS  3f
CWT32    TAP32  VSS  3f
CWT33    TAP33  VSS  3f
CWT34    TAP34  VSS  3f
CWT35    TAP35  VSS  3f
CWT36    TAP36  VSS  3f
CWT37    TAP37  VSS  3f
CWT38    TAP38  VSS  3f
CWT39    TAP39  VSS  3f
CWT40    TAP40  VSS  3f
CWT41    TAP41  VSS  3f
CWT42    TAP42  VSS  3f
CWT43    TAP43  VSS  3f
CWT44    TAP44  VSS  3f
CWT45    TAP45  VSS  3f
CWT46    TAP46  VSS  3f
CWT47    TAP47  VSS  3f
CWT48    TAP48  VSS  3f
CWT49    TAP49  VSS  3f
CWT50    TAP50  VSS  3f
CWT51    TAP51  VSS  3f
CWT52    TAP52  VSS  3f
CWT53    TAP53  VSS  3f
CWT54    TAP54  VSS  3f
CWT55    TAP55  VSS  3f
CWT56    TAP56  VSS  3f
CWT57    TAP57  VSS  3f
CWT58    TAP58  VSS  3f
CWT59    TAP59  VSS  3f
CWT60    TAP60  VSS  3f
CWT61    TAP61  VSS  3f
CWT62    TAP62  VSS  3f
CWT63    TAP63  VSS  3f
CWT64    TAP64  VSS  3f

* ==== Compensation resistors ===============================================
* Each tap reaches its TAP port through its own res_high_po resistor, sized
* so that every tap sees the same delay into its loaded bus on a coarse step.
* ---- begin: generated by lieda/compensation.py ----
XRC0     REFN   TAP0   VSS  sky130_fd_pr__res_high_po w=2.85 l=18.64     $ 2266 ohm: equal delay
XRC1     S1     TAP1   VSS  sky130_fd_pr__res_high_po w=2.85 l=17.61     $ 2149 ohm: equal delay
XRC2     S2     TAP2   VSS  sky130_fd_pr__res_high_po w=2.85 l=16.62     $ 2036 ohm: equal delay
XRC3     S3     TAP3   VSS  sky130_fd_pr__res_high_po w=2.85 l=15.66     $ 1927 ohm: equal delay
XRC4     S4     TAP4   VSS  sky130_fd_pr__res_high_po w=2.85 l=14.73     $ 1821 ohm: equal delay
XRC5     S5     TAP5   VSS  sky130_fd_pr__res_high_po w=2.85 l=13.84     $ 1720 ohm: equal delay
XRC6     S6     TAP6   VSS  sky130_fd_pr__res_high_po w=2.85 l=12.98     $ 1622 ohm: equal delay
XRC7     S7     TAP7   VSS  sky130_fd_pr__res_high_po w=2.85 l=12.15     $ 1527 ohm: equal delay
XRC8     S8     TAP8   VSS  sky130_fd_pr__res_high_po w=2.85 l=11.35     $ 1436 ohm: equal delay
XRC9     S9     TAP9   VSS  sky130_fd_pr__res_high_po w=2.85 l=10.59     $ 1349 ohm: equal delay
XRC10    S10    TAP10  VSS  sky130_fd_pr__res_high_po w=2.85 l=9.86      $ 1266 ohm: equal delay
XRC11    S11    TAP11  VSS  sky130_fd_pr__res_high_po w=2.85 l=9.16      $ 1187 ohm: equal delay
XRC12    S12    TAP12  VSS  sky130_fd_pr__res_high_po w=2.85 l=8.49      $ 1110 ohm: equal delay
XRC13    S13    TAP13  VSS  sky130_fd_pr__res_high_po w=2.85 l=7.86      $ 1038 ohm: equal delay
XRC14    S14    TAP14  VSS  sky130_fd_pr__res_high_po w=2.85 l=7.26      $ 970 ohm: equal delay
XRC15    S15    TAP15  VSS  sky130_fd_pr__res_high_po w=2.85 l=6.69      $ 905 ohm: equal delay
XRC16    S16    TAP16  VSS  sky130_fd_pr__res_high_po w=2.85 l=6.15      $ 844 ohm: equal delay
XRC17    S17    TAP17  VSS  sky130_fd_pr__res_high_po w=2.85 l=5.65      $ 787 ohm: equal delay
XRC18    S18    TAP18  VSS  sky130_fd_pr__res_high_po w=2.85 l=5.18      $ 733 ohm: equal delay
XRC19    S19    TAP19  VSS  sky130_fd_pr__res_high_po w=2.85 l=4.74      $ 683 ohm: equal delay
XRC20    S20    TAP20  VSS  sky130_fd_pr__res_high_po w=2.85 l=4.33      $ 636 ohm: equal delay
XRC21    S21    TAP21  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.96      $ 594 ohm: equal delay
XRC22    S22    TAP22  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.62      $ 556 ohm: equal delay
XRC23    S23    TAP23  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.31      $ 520 ohm: equal delay
XRC24    S24    TAP24  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.04      $ 489 ohm: equal delay
XRC25    S25    TAP25  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.79      $ 461 ohm: equal delay
XRC26    S26    TAP26  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.58      $ 437 ohm: equal delay
XRC27    S27    TAP27  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.40      $ 417 ohm: equal delay
XRC28    S28    TAP28  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.26      $ 401 ohm: equal delay
XRC29    S29    TAP29  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.14      $ 387 ohm: equal delay
XRC30    S30    TAP30  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.06      $ 378 ohm: equal delay
XRC31    S31    TAP31  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.02      $ 373 ohm: equal delay
XRC32    S32    TAP32  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.00      $ 371 ohm: equal delay
XRC33    S33    TAP33  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.02      $ 373 ohm: equal delay
XRC34    S34    TAP34  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.07      $ 379 ohm: equal delay
XRC35    S35    TAP35  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.15      $ 388 ohm: equal delay
XRC36    S36    TAP36  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.26      $ 401 ohm: equal delay
XRC37    S37    TAP37  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.41      $ 418 ohm: equal delay
XRC38    S38    TAP38  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.59      $ 438 ohm: equal delay
XRC39    S39    TAP39  VSS  sky130_fd_pr__res_high_po w=2.85 l=2.80      $ 462 ohm: equal delay
XRC40    S40    TAP40  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.04      $ 489 ohm: equal delay
XRC41    S41    TAP41  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.32      $ 521 ohm: equal delay
XRC42    S42    TAP42  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.62      $ 556 ohm: equal delay
XRC43    S43    TAP43  VSS  sky130_fd_pr__res_high_po w=2.85 l=3.96      $ 594 ohm: equal delay
XRC44    S44    TAP44  VSS  sky130_fd_pr__res_high_po w=2.85 l=4.34      $ 638 ohm: equal delay
XRC45    S45    TAP45  VSS  sky130_fd_pr__res_high_po w=2.85 l=4.74      $ 683 ohm: equal delay
XRC46    S46    TAP46  VSS  sky130_fd_pr__res_high_po w=2.85 l=5.18      $ 733 ohm: equal delay
XRC47    S47    TAP47  VSS  sky130_fd_pr__res_high_po w=2.85 l=5.65      $ 787 ohm: equal delay
XRC48    S48    TAP48  VSS  sky130_fd_pr__res_high_po w=2.85 l=6.15      $ 844 ohm: equal delay
XRC49    S49    TAP49  VSS  sky130_fd_pr__res_high_po w=2.85 l=6.68      $ 904 ohm: equal delay
XRC50    S50    TAP50  VSS  sky130_fd_pr__res_high_po w=2.85 l=7.25      $ 969 ohm: equal delay
XRC51    S51    TAP51  VSS  sky130_fd_pr__res_high_po w=2.85 l=7.85      $ 1037 ohm: equal delay
XRC52    S52    TAP52  VSS  sky130_fd_pr__res_high_po w=2.85 l=8.48      $ 1109 ohm: equal delay
XRC53    S53    TAP53  VSS  sky130_fd_pr__res_high_po w=2.85 l=9.14      $ 1184 ohm: equal delay
XRC54    S54    TAP54  VSS  sky130_fd_pr__res_high_po w=2.85 l=9.84      $ 1264 ohm: equal delay
XRC55    S55    TAP55  VSS  sky130_fd_pr__res_high_po w=2.85 l=10.56     $ 1346 ohm: equal delay
XRC56    S56    TAP56  VSS  sky130_fd_pr__res_high_po w=2.85 l=11.32     $ 1433 ohm: equal delay
XRC57    S57    TAP57  VSS  sky130_fd_pr__res_high_po w=2.85 l=12.11     $ 1523 ohm: equal delay
XRC58    S58    TAP58  VSS  sky130_fd_pr__res_high_po w=2.85 l=12.93     $ 1616 ohm: equal delay
XRC59    S59    TAP59  VSS  sky130_fd_pr__res_high_po w=2.85 l=13.78     $ 1713 ohm: equal delay
XRC60    S60    TAP60  VSS  sky130_fd_pr__res_high_po w=2.85 l=14.67     $ 1814 ohm: equal delay
XRC61    S61    TAP61  VSS  sky130_fd_pr__res_high_po w=2.85 l=15.59     $ 1919 ohm: equal delay
XRC62    S62    TAP62  VSS  sky130_fd_pr__res_high_po w=2.85 l=16.54     $ 2027 ohm: equal delay
XRC63    S63    TAP63  VSS  sky130_fd_pr__res_high_po w=2.85 l=17.53     $ 2140 ohm: equal delay
XRC64    REFP   TAP64  VSS  sky130_fd_pr__res_high_po w=2.85 l=22.24     $ 2676 ohm: equal delay
* ---- end: generated by lieda/compensation.py ----

.ends lieda_string
