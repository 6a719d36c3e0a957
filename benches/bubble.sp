* SUTEL quantizer bubble patterns
.include ../spice/sutel_quantizer.spice
.include ../spice/sutel_ladder.spice

* supply, clock and input
VDD vdd 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 0.2u 1n 1n 499n 1u)
RCLK clk_source clk 50
VIN in_source 0 1.1
RIN in_source in 500

* taps through a ladder-like source, each with its own tap capacitor
.include bubble_stimulus.inc
RTAP1 tap1_source tap1 2.5k
XDC1 tap1 0 sutel_ladder_decap
RTAP2 tap2_source tap2 2.5k
XDC2 tap2 0 sutel_ladder_decap
RTAP3 tap3_source tap3 2.5k
XDC3 tap3 0 sutel_ladder_decap
RTAP4 tap4_source tap4 2.5k
XDC4 tap4 0 sutel_ladder_decap
RTAP5 tap5_source tap5 2.5k
XDC5 tap5 0 sutel_ladder_decap
RTAP6 tap6_source tap6 2.5k
XDC6 tap6 0 sutel_ladder_decap
RTAP7 tap7_source tap7 2.5k
XDC7 tap7 0 sutel_ladder_decap
RTAP8 tap8_source tap8 2.5k
XDC8 tap8 0 sutel_ladder_decap
RTAP9 tap9_source tap9 2.5k
XDC9 tap9 0 sutel_ladder_decap
RTAP10 tap10_source tap10 2.5k
XDC10 tap10 0 sutel_ladder_decap
RTAP11 tap11_source tap11 2.5k
XDC11 tap11 0 sutel_ladder_decap
RTAP12 tap12_source tap12 2.5k
XDC12 tap12 0 sutel_ladder_decap
RTAP13 tap13_source tap13 2.5k
XDC13 tap13 0 sutel_ladder_decap
RTAP14 tap14_source tap14 2.5k
XDC14 tap14 0 sutel_ladder_decap
RTAP15 tap15_source tap15 2.5k
XDC15 tap15 0 sutel_ladder_decap

XQ vdd 0 clk in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ d0 d1 d2 d3 sutel_quantizer

.option reltol=1e-3 trtol=1 klu
.save v(clk) v(d0) v(d1) v(d2) v(d3) v(xq.xrom.eval)
+ v(xq.xrom.x0) v(xq.xrom.x1) v(xq.xrom.x2) v(xq.xrom.x3) v(xq.xrom.x4) v(xq.xrom.x5) v(xq.xrom.x6)
+ v(xq.xrom.x7) v(xq.xrom.x8) v(xq.xrom.x9) v(xq.xrom.x10) v(xq.xrom.x11) v(xq.xrom.x12) v(xq.xrom.x13)
+ v(xq.xrom.x14) v(xq.xrom.x15)
.tran 1n 56.25u 0 50n

.control
set filetype=binary
run
write bubble.raw
.endc
.end
