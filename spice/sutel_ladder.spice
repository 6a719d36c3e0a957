* SUTEL reference ladder
* One 2.5 kOhm unit: w 1.41 l 9.64 gives 2.50 kOhm at tt (head plus body, ngspice op of the kit model)
.subckt sutel_ladder_unit A B VSS
XR A B VSS sky130_fd_pr__res_high_po w=1.41 l=9.64
.ends sutel_ladder_unit

* one tap's decoupling
* 1 pF: a comparator kick of 10 to 15 fC moves the tap by about as much as it moves the
* comparator's own IN capacitor, so the kick stays common mode
.subckt sutel_ladder_decap A VSS
XC A VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends sutel_ladder_decap

.subckt sutel_ladder VREFH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS

* sixteen equal units, 40 kOhm and 10 uA at 0.4 V
XU1 VREF TAP1 VSS sutel_ladder_unit
XU2 TAP1 TAP2 VSS sutel_ladder_unit
XU3 TAP2 TAP3 VSS sutel_ladder_unit
XU4 TAP3 TAP4 VSS sutel_ladder_unit
XU5 TAP4 TAP5 VSS sutel_ladder_unit
XU6 TAP5 TAP6 VSS sutel_ladder_unit
XU7 TAP6 TAP7 VSS sutel_ladder_unit
XU8 TAP7 TAP8 VSS sutel_ladder_unit
XU9 TAP8 TAP9 VSS sutel_ladder_unit
XU10 TAP9 TAP10 VSS sutel_ladder_unit
XU11 TAP10 TAP11 VSS sutel_ladder_unit
XU12 TAP11 TAP12 VSS sutel_ladder_unit
XU13 TAP12 TAP13 VSS sutel_ladder_unit
XU14 TAP13 TAP14 VSS sutel_ladder_unit
XU15 TAP14 TAP15 VSS sutel_ladder_unit
XU16 TAP15 VREFH VSS sutel_ladder_unit

* tap capacitors
XC1 TAP1 VSS sutel_ladder_decap
XC2 TAP2 VSS sutel_ladder_decap
XC3 TAP3 VSS sutel_ladder_decap
XC4 TAP4 VSS sutel_ladder_decap
XC5 TAP5 VSS sutel_ladder_decap
XC6 TAP6 VSS sutel_ladder_decap
XC7 TAP7 VSS sutel_ladder_decap
XC8 TAP8 VSS sutel_ladder_decap
XC9 TAP9 VSS sutel_ladder_decap
XC10 TAP10 VSS sutel_ladder_decap
XC11 TAP11 VSS sutel_ladder_decap
XC12 TAP12 VSS sutel_ladder_decap
XC13 TAP13 VSS sutel_ladder_decap
XC14 TAP14 VSS sutel_ladder_decap
XC15 TAP15 VSS sutel_ladder_decap
.ends sutel_ladder
