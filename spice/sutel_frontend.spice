* SUTEL difference amplifier
.include sutel_bias.spice
.include sutel_ota.spice
.include sutel_wires.spice

* one 50 kOhm segment, the only resistor of the gain network
.subckt sutel_frontend_unit A B VSS
* 50 kOhm, narrow to keep the parasitic capacitance at the OTA inputs small
XR A B VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
.ends sutel_frontend_unit

.subckt sutel_frontend VDD VSS INP INN VREF OUT

XBIAS VDD VSS VBN VBP sutel_bias
XOTA VDD VSS PLUS MINUS OUT VBN VBP sutel_ota

* R1, one unit each
XR1P INP PLUS VSS sutel_frontend_unit
XR1N INN MINUS VSS sutel_frontend_unit

* R2, four units in series each
XR2P1 PLUS P1 VSS sutel_frontend_unit
XR2P2 P1 P2 VSS sutel_frontend_unit
XR2P3 P2 P3 VSS sutel_frontend_unit
XR2P4 P3 VREF VSS sutel_frontend_unit
XR2N1 MINUS N1 VSS sutel_frontend_unit
XR2N2 N1 N2 VSS sutel_frontend_unit
XR2N3 N2 N3 VSS sutel_frontend_unit
XR2N4 N3 OUT VSS sutel_frontend_unit

* wire loads
XWP PLUS VSS sutel_wire_amplifier
XWM MINUS VSS sutel_wire_amplifier
XWB VBP VSS sutel_wire_amplifier
.ends sutel_frontend
