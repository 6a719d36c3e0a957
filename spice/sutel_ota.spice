* SUTEL two-stage Miller OTA
.subckt sutel_ota VDD VSS INP INN OUT VBN VBP
* VBN is not used, every source here mirrors VBP

* tail source
* four units of the bias PMOS, 3.8 uA at tt
XP5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* Bulk is tied to TAIL. With the bulk at VDD the kit PMOS threshold, near 1 V already,
* grows enough to starve the tail of headroom at 1.7 V.
* gm/ID 16 at L 2 um, 40 um2 of gate for about 1 mV sigma(Vt) each, sizing tables
XP1 X INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2 Y INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load
* gm/ID 10 at L 4 um, 8 um2 of gate, so the load adds about 0.8 mV of input offset
XN3 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* gm/ID 17 at L 0.5 um for gm near 350 uS with little gate capacitance on X. The loop
* crosses over where the load's fifteen 50 kOhm and 1 pF branches look half capacitive,
* and the phase margin depends on gm here far more than on current.
XN6 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
* 28 bias units give 26 uA at tt and 18.8 uA at sf_cold, the weakest corner, for the
* 8.5 uA slew current of the load plus the 5.3 uA drawn by R2 at full scale
XP7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* 0.21 pF sets a loop crossover of 2.2 MHz or more at every corner
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* res_high_po, like the bias resistor, so RZ.gm6 holds over corners with the constant-gm bias.
* 31 kOhm, ten times 1/gm6, puts the zero in the left half plane near 25 MHz.
XRZ X Z VSS sky130_fd_pr__res_high_po w=0.35 l=30
.ends sutel_ota
