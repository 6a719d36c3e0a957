* SUTEL bias reference
.subckt sutel_bias VDD VSS VBN VBP

* beta multiplier
* 0.94 uA in each branch at tt, 0.67 uA at sf_cold and 1.35 uA at fs_hot
* N1 and N2 work near weak inversion, so the current is close to n.UT.ln(8) over RS
* gm/ID 18, L 4 um for low output conductance, sizing tables
XN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight units of N1 give the ln(8) term
* mult scales the kit's single mismatch draw to the eight units' area, as m does not
XN2 VBP VBN NS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 11, the unit PMOS source that the OTA repeats
XP1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode, same unit as P1
XP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 85 kOhm sets 0.94 uA at tt
XRS NS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=85

* start-up
* P3A to P3C pull START up with about 0.2 uA, and N4 sinks about 2 uA once the loop runs,
* so N3 pulls VBP down only while VBN sits near VSS.
* three in series, L 60 um in all, because the kit stops at L 20 um
XP3A START3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3B START2 VSS START3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3C START VSS START2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small kick device, off in normal operation
XN3 VBP START VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two units of N1, ten times the pull-up current
XN4 START VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sutel_bias
