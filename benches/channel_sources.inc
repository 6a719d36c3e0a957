* SUTEL channel bench sources

* supplies and references with source impedance
VDD vdd 0 {vdd}
VREFS vref_source 0 0.9
RREF vref_source vref 50
VREFHS vrefh_source 0 1.3
RREFH vrefh_source vrefh 50

* clock, 1 ns edges through 50 Ohm, first rise at 0.2 us
VCLK clk_source 0 pulse(0 {vdd} 0.2u 1n 1n 499n 1u)
RCLK clk_source clk 50

* shunt at 25 mV common mode; ISHUNT drives it from the deck
VCM cm 0 25m
RCM cm inn 1
RSH inp inn 10

XCH vdd 0 inp inn vref vrefh clk d0 d1 d2 d3 sutel_channel
