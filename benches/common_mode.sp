* SUTEL channel input common mode
.include ../spice/sutel_channel.spice

* supplies and references with source impedance
* rref is 50 Ohm as in every channel bench. make reference-impedance raises it to 100 Ohm
* and 1 kOhm.
.param rref=50
VDD vdd 0 {vdd}
VREFS vref_source 0 0.9
RREF vref_source vref {rref}
VREFHS vrefh_source 0 1.3
RREFH vrefh_source vrefh {rref}

* clock, 1 ns edges through 50 Ohm, first rise at 0.2 us
VCLK clk_source 0 pulse(0 {vdd} 0.2u 1n 1n 499n 1u)
RCLK clk_source clk 50

* shunt ends at the centre of each code, each through half of the 10 Ohm shunt
* The common mode is the mean of INP and INN. Codes 0 to 15 run up at 0 mV, then 15 to 0
* at 50 mV, so the common mode steps while the difference stays at code 15 and no
* full-scale step has to settle.
VINP inp_source 0 pwl(0 1.56250m
+ 0.80u 1.56250m 0.81u 4.68750m
+ 1.80u 4.68750m 1.81u 7.81250m
+ 2.80u 7.81250m 2.81u 10.93750m
+ 3.80u 10.93750m 3.81u 14.06250m
+ 4.80u 14.06250m 4.81u 17.18750m
+ 5.80u 17.18750m 5.81u 20.31250m
+ 6.80u 20.31250m 6.81u 23.43750m
+ 7.80u 23.43750m 7.81u 26.56250m
+ 8.80u 26.56250m 8.81u 29.68750m
+ 9.80u 29.68750m 9.81u 32.81250m
+ 10.80u 32.81250m 10.81u 35.93750m
+ 11.80u 35.93750m 11.81u 39.06250m
+ 12.80u 39.06250m 12.81u 42.18750m
+ 13.80u 42.18750m 13.81u 45.31250m
+ 14.80u 45.31250m 14.81u 48.43750m
+ 15.80u 48.43750m 15.81u 98.43750m
+ 16.80u 98.43750m 16.81u 95.31250m
+ 17.80u 95.31250m 17.81u 92.18750m
+ 18.80u 92.18750m 18.81u 89.06250m
+ 19.80u 89.06250m 19.81u 85.93750m
+ 20.80u 85.93750m 20.81u 82.81250m
+ 21.80u 82.81250m 21.81u 79.68750m
+ 22.80u 79.68750m 22.81u 76.56250m
+ 23.80u 76.56250m 23.81u 73.43750m
+ 24.80u 73.43750m 24.81u 70.31250m
+ 25.80u 70.31250m 25.81u 67.18750m
+ 26.80u 67.18750m 26.81u 64.06250m
+ 27.80u 64.06250m 27.81u 60.93750m
+ 28.80u 60.93750m 28.81u 57.81250m
+ 29.80u 57.81250m 29.81u 54.68750m
+ 30.80u 54.68750m 30.81u 51.56250m)
VINN inn_source 0 pwl(0 -1.56250m
+ 0.80u -1.56250m 0.81u -4.68750m
+ 1.80u -4.68750m 1.81u -7.81250m
+ 2.80u -7.81250m 2.81u -10.93750m
+ 3.80u -10.93750m 3.81u -14.06250m
+ 4.80u -14.06250m 4.81u -17.18750m
+ 5.80u -17.18750m 5.81u -20.31250m
+ 6.80u -20.31250m 6.81u -23.43750m
+ 7.80u -23.43750m 7.81u -26.56250m
+ 8.80u -26.56250m 8.81u -29.68750m
+ 9.80u -29.68750m 9.81u -32.81250m
+ 10.80u -32.81250m 10.81u -35.93750m
+ 11.80u -35.93750m 11.81u -39.06250m
+ 12.80u -39.06250m 12.81u -42.18750m
+ 13.80u -42.18750m 13.81u -45.31250m
+ 14.80u -45.31250m 14.81u -48.43750m
+ 15.80u -48.43750m 15.81u 1.56250m
+ 16.80u 1.56250m 16.81u 4.68750m
+ 17.80u 4.68750m 17.81u 7.81250m
+ 18.80u 7.81250m 18.81u 10.93750m
+ 19.80u 10.93750m 19.81u 14.06250m
+ 20.80u 14.06250m 20.81u 17.18750m
+ 21.80u 17.18750m 21.81u 20.31250m
+ 22.80u 20.31250m 22.81u 23.43750m
+ 23.80u 23.43750m 23.81u 26.56250m
+ 24.80u 26.56250m 24.81u 29.68750m
+ 25.80u 29.68750m 25.81u 32.81250m
+ 26.80u 32.81250m 26.81u 35.93750m
+ 27.80u 35.93750m 27.81u 39.06250m
+ 28.80u 39.06250m 28.81u 42.18750m
+ 29.80u 42.18750m 29.81u 45.31250m
+ 30.80u 45.31250m 30.81u 48.43750m)
RINP inp_source inp 5
RINN inn_source inn 5

XCH vdd 0 inp inn vref vrefh clk d0 d1 d2 d3 sutel_channel

.option reltol=1e-3 trtol=1 klu
.save v(clk) v(d0) v(d1) v(d2) v(d3) v(vref) v(vrefh) v(xch.vout)
+ v(xch.tap1) v(xch.tap8) v(xch.tap15)
.tran 1n 32.25u 0 20n

.control
set filetype=binary
run
rusage totcputime
write common_mode.raw
.endc
.end
