* SUTEL channel ramp
.include ../spice/sutel_channel.spice

* supplies and references with source impedance
VDD vdd 0 {vdd}
VREFS vref_source 0 0.9
RREF vref_source vref 50
VREFHS vrefh_source 0 1.3
RREFH vrefh_source vrefh 50

* clock, 1 ns edges through 50 Ohm, first rise at 0.2 us
VCLK clk_source 0 pulse(0 {vdd} 0.2u 1n 1n 499n 1u)
RCLK clk_source clk 50

* shunt at 25 mV common mode, driven by the ramp current
VCM cm 0 25m
RCM cm inn 1
RSH inp inn 10
.include ramp_stimulus.inc

XCH vdd 0 inp inn vref vrefh clk d0 d1 d2 d3 sutel_channel

.option reltol=1e-3 trtol=1
.save v(clk) v(d0) v(d1) v(d2) v(d3)
+ v(xch.xq.in1) v(xch.xq.in2) v(xch.xq.in3) v(xch.xq.in4) v(xch.xq.in5) v(xch.xq.in6) v(xch.xq.in7)
+ v(xch.xq.in8) v(xch.xq.in9) v(xch.xq.in10) v(xch.xq.in11) v(xch.xq.in12) v(xch.xq.in13) v(xch.xq.in14)
+ v(xch.xq.in15) v(xch.tap1) v(xch.tap2) v(xch.tap3) v(xch.tap4) v(xch.tap5) v(xch.tap6) v(xch.tap7)
+ v(xch.tap8) v(xch.tap9) v(xch.tap10) v(xch.tap11) v(xch.tap12) v(xch.tap13) v(xch.tap14) v(xch.tap15)
+ v(xch.vout)
.tran 1n 141.25u 0 20n

.control
set filetype=binary
run
rusage totcputime
write ramp.raw
.endc
.end
