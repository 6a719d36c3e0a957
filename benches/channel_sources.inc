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

* shunt in two halves, centred on 25 mV
* ISHUNT, from the deck, runs from INN to INP, so the mean of INP and INN stays at 25 mV
* at every code.
VCM cm 0 25m
RCM cm mid 1
RSHP inp mid 5
RSHN mid inn 5

XCH vdd 0 inp inn vref vrefh clk d0 d1 d2 d3 sutel_channel
