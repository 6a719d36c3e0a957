* SUTEL difference amplifier
.include sutel_bias.spice
.include sutel_ota.spice
.include sutel_wires.spice

* one 50 kOhm segment, the only resistor of the gain network
.subckt sutel_frontend_unit A B VSS
* 50 kOhm at W 1.41 for 0.12 % sigma a unit. At W 0.35 (0.5 %) the gain network's ratio
* mismatch gave up to 13 mV of offset at OUT, and the SNDR of one mismatch sample fell
* under 23 dB.
XR A B VSS sky130_fd_pr__res_high_po w=1.41 l=215.6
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

* lead capacitors across R2
* 0.35 pF puts R2 C_f at 70 ns against about 48 ns for R1 and the input pair's 0.96 pF, so
* the feedback factor rises from 1/5 toward 0.27 above a few MHz. That lead buys phase
* margin, and the same capacitor sets a signal pole with R2, so a larger one buys margin
* at the cost of bandwidth (1.8 MHz at tt, 1.3 MHz at ss_hot). The PLUS side has its copy
* to keep the common-mode rejection at high frequency.
XCFP PLUS VREF sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCFN MINUS OUT sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* wire loads
XWP PLUS VSS sutel_wire_amplifier
XWM MINUS VSS sutel_wire_amplifier
XWB VBP VSS sutel_wire_amplifier
.ends sutel_frontend
