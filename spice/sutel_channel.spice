* SUTEL channel
.include sutel_frontend.spice
.include sutel_ladder.spice
.include sutel_quantizer.spice

.subckt sutel_channel VDD VSS INP INN VREF VREFH CLK D0 D1 D2 D3

* gain-4 difference amplifier
XFE VDD VSS INP INN VREF VOUT sutel_frontend

* thresholds
XLAD VREFH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS sutel_ladder

* comparators, encoder and latches
XQ VDD VSS CLK VOUT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ D0 D1 D2 D3 sutel_quantizer
.ends sutel_channel
