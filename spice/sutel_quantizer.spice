* SUTEL quantizer
.include sutel_comparator.spice
.include sutel_rom.spice
.include sutel_latch.spice
.include sutel_wires.spice

* isolation of one comparator input
* 50 kOhm into 1 pF: the kick recovers in 50 ns, far slower than a 1 ns decision. IN and REF
* each get one, so both gates dip alike whatever drives them.
.subckt sutel_quantizer_isolation IN INK VSS
XR IN INK VSS sky130_fd_pr__res_high_po w=0.35 l=50
XC INK VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends sutel_quantizer_isolation

.subckt sutel_quantizer VDD VSS CLK IN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ D0 D1 D2 D3

* input isolation
XI1 IN IN1 VSS sutel_quantizer_isolation
XI2 IN IN2 VSS sutel_quantizer_isolation
XI3 IN IN3 VSS sutel_quantizer_isolation
XI4 IN IN4 VSS sutel_quantizer_isolation
XI5 IN IN5 VSS sutel_quantizer_isolation
XI6 IN IN6 VSS sutel_quantizer_isolation
XI7 IN IN7 VSS sutel_quantizer_isolation
XI8 IN IN8 VSS sutel_quantizer_isolation
XI9 IN IN9 VSS sutel_quantizer_isolation
XI10 IN IN10 VSS sutel_quantizer_isolation
XI11 IN IN11 VSS sutel_quantizer_isolation
XI12 IN IN12 VSS sutel_quantizer_isolation
XI13 IN IN13 VSS sutel_quantizer_isolation
XI14 IN IN14 VSS sutel_quantizer_isolation
XI15 IN IN15 VSS sutel_quantizer_isolation
XR1 TAP1 REF1 VSS sutel_quantizer_isolation
XR2 TAP2 REF2 VSS sutel_quantizer_isolation
XR3 TAP3 REF3 VSS sutel_quantizer_isolation
XR4 TAP4 REF4 VSS sutel_quantizer_isolation
XR5 TAP5 REF5 VSS sutel_quantizer_isolation
XR6 TAP6 REF6 VSS sutel_quantizer_isolation
XR7 TAP7 REF7 VSS sutel_quantizer_isolation
XR8 TAP8 REF8 VSS sutel_quantizer_isolation
XR9 TAP9 REF9 VSS sutel_quantizer_isolation
XR10 TAP10 REF10 VSS sutel_quantizer_isolation
XR11 TAP11 REF11 VSS sutel_quantizer_isolation
XR12 TAP12 REF12 VSS sutel_quantizer_isolation
XR13 TAP13 REF13 VSS sutel_quantizer_isolation
XR14 TAP14 REF14 VSS sutel_quantizer_isolation
XR15 TAP15 REF15 VSS sutel_quantizer_isolation

* comparators
XC1 VDD VSS CLK IN1 REF1 T1 TB1 sutel_comparator
XC2 VDD VSS CLK IN2 REF2 T2 TB2 sutel_comparator
XC3 VDD VSS CLK IN3 REF3 T3 TB3 sutel_comparator
XC4 VDD VSS CLK IN4 REF4 T4 TB4 sutel_comparator
XC5 VDD VSS CLK IN5 REF5 T5 TB5 sutel_comparator
XC6 VDD VSS CLK IN6 REF6 T6 TB6 sutel_comparator
XC7 VDD VSS CLK IN7 REF7 T7 TB7 sutel_comparator
XC8 VDD VSS CLK IN8 REF8 T8 TB8 sutel_comparator
XC9 VDD VSS CLK IN9 REF9 T9 TB9 sutel_comparator
XC10 VDD VSS CLK IN10 REF10 T10 TB10 sutel_comparator
XC11 VDD VSS CLK IN11 REF11 T11 TB11 sutel_comparator
XC12 VDD VSS CLK IN12 REF12 T12 TB12 sutel_comparator
XC13 VDD VSS CLK IN13 REF13 T13 TB13 sutel_comparator
XC14 VDD VSS CLK IN14 REF14 T14 TB14 sutel_comparator
XC15 VDD VSS CLK IN15 REF15 T15 TB15 sutel_comparator

* encoder
XROM VDD VSS CLK T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 BL0 BL1 BL2 BL3 LE sutel_rom

* output latches
XD0 VDD VSS BL0 LE D0 sutel_latch
XD1 VDD VSS BL1 LE D1 sutel_latch
XD2 VDD VSS BL2 LE D2 sutel_latch
XD3 VDD VSS BL3 LE D3 sutel_latch

* wire loads
XWCLK CLK VSS sutel_wire_clock
XWIN IN VSS sutel_wire_input
XWT1 T1 VSS sutel_wire_rail
XWTB1 TB1 VSS sutel_wire_rail
XWR1 TAP1 VSS sutel_wire_tap
XWT2 T2 VSS sutel_wire_rail
XWTB2 TB2 VSS sutel_wire_rail
XWR2 TAP2 VSS sutel_wire_tap
XWT3 T3 VSS sutel_wire_rail
XWTB3 TB3 VSS sutel_wire_rail
XWR3 TAP3 VSS sutel_wire_tap
XWT4 T4 VSS sutel_wire_rail
XWTB4 TB4 VSS sutel_wire_rail
XWR4 TAP4 VSS sutel_wire_tap
XWT5 T5 VSS sutel_wire_rail
XWTB5 TB5 VSS sutel_wire_rail
XWR5 TAP5 VSS sutel_wire_tap
XWT6 T6 VSS sutel_wire_rail
XWTB6 TB6 VSS sutel_wire_rail
XWR6 TAP6 VSS sutel_wire_tap
XWT7 T7 VSS sutel_wire_rail
XWTB7 TB7 VSS sutel_wire_rail
XWR7 TAP7 VSS sutel_wire_tap
XWT8 T8 VSS sutel_wire_rail
XWTB8 TB8 VSS sutel_wire_rail
XWR8 TAP8 VSS sutel_wire_tap
XWT9 T9 VSS sutel_wire_rail
XWTB9 TB9 VSS sutel_wire_rail
XWR9 TAP9 VSS sutel_wire_tap
XWT10 T10 VSS sutel_wire_rail
XWTB10 TB10 VSS sutel_wire_rail
XWR10 TAP10 VSS sutel_wire_tap
XWT11 T11 VSS sutel_wire_rail
XWTB11 TB11 VSS sutel_wire_rail
XWR11 TAP11 VSS sutel_wire_tap
XWT12 T12 VSS sutel_wire_rail
XWTB12 TB12 VSS sutel_wire_rail
XWR12 TAP12 VSS sutel_wire_tap
XWT13 T13 VSS sutel_wire_rail
XWTB13 TB13 VSS sutel_wire_rail
XWR13 TAP13 VSS sutel_wire_tap
XWT14 T14 VSS sutel_wire_rail
XWTB14 TB14 VSS sutel_wire_rail
XWR14 TAP14 VSS sutel_wire_tap
XWT15 T15 VSS sutel_wire_rail
XWTB15 TB15 VSS sutel_wire_rail
XWR15 TAP15 VSS sutel_wire_tap
XWD0 D0 VSS sutel_wire_output
XWD1 D1 VSS sutel_wire_output
XWD2 D2 VSS sutel_wire_output
XWD3 D3 VSS sutel_wire_output
.ends sutel_quantizer
