* SUTEL two-stage Miller OTA
.subckt sutel_ota VDD VSS INP INN OUT VBN VBP
* VBN is not used, every source here mirrors VBP

* tail source
* four units of the bias PMOS, 3.8 uA at tt
* The kit's mismatch draw is made once for an instance and scaled by its mult, not by m,
* so every multiplied device here carries mult equal to m: one draw of a four-unit device.
XP5 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* Bulk is tied to TAIL. With the bulk at VDD the kit PMOS threshold, near 1 V already,
* grows enough to starve the tail of headroom at 1.7 V.
* 240 um2 of gate each, six times the first W 20 L 2 pair, for about 0.4 mV sigma(Vt) each.
* W/L 15 keeps them near weak inversion (gm/ID 16.7 at tt), so the mirror's offset is
* divided by a large gm. Their 0.96 pF of gate at INP and INN is matched by the lead
* capacitors of the gain network.
XP1 X INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XP2 Y INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror load
* L 8 um gives gm/ID 7.5 at tt (10 at L 4 um) and twice the gate area of the first W 2 L 4
* load, which halves the load's share of the offset. Longer loads (L 12 um, or W 1 L 16 um)
* cut the offset a little more, but their pole near the crossover cost 5 to 8 degrees of
* margin.
XN3 Y Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 X Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* gm/ID 17 at L 0.5 um for gm near 350 uS with little gate capacitance on X. The loop
* crosses over where the load's fifteen 50 kOhm and 1 pF branches look half capacitive,
* and the phase margin depends on gm here far more than on current.
XN6 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
* 28 bias units give 26 uA at tt and 18.8 uA at sf_cold, the weakest corner, for the
* 8.5 uA slew current of the load plus the 5.3 uA drawn by R2 at full scale
XP7 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* 0.40 pF sets a loop crossover of 1.6 to 2.5 MHz over the corners. The wider pair's gm
* and the lead capacitors pushed it past 4 MHz at ff_cold with the first 0.21 pF.
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* res_high_po, like the bias resistor, so RZ.gm6 holds over corners with the constant-gm bias.
* 31 kOhm, ten times 1/gm6, puts the zero in the left half plane near 14 MHz.
XRZ X Z VSS sky130_fd_pr__res_high_po w=0.35 l=30
.ends sutel_ota
