* SUTEL comparator rail loads
.include sutel_wires.spice

* loads of comparator 8's T and TB in the channel
* The rail capacitance inside the ROM is the sum of every capacitor on T8 and TB8 in the ROM's
* extraction (build/gds/sutel_rom.gds from make layout, then signoff extract
* signoff/sutel_rom.toml sutel_rom, capacitance only): 54.6 fF on T8 and 48.2 fF on TB8, of
* which 14.7 fF lies between the two. The rest couples to VSS, VDD, the shields, other
* comparators' rails and select nodes, and is lumped to VSS here.
.subckt sutel_rail_load T TB VSS

* extracted rail inside the ROM
CT T VSS 39.9f
CTB TB VSS 33.5f
CTTB T TB 14.7f

* wire estimate to the ROM's edge
XWT T VSS sutel_wire_rail
XWTB TB VSS sutel_wire_rail

* ROM gates on T8, lines 8 (XMT), 9 (XMD1) and 10 (XMD2)
* Source and drain sit on VSS, so the channel inverts as the rail rises and the gate load is
* the largest that these devices can put on it.
XL8MT VSS T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL9MD1 VSS T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL10MD2 VSS T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ROM gates on TB8, lines 6 (XMU2) and 7 (XMU1)
XL6MU2 VSS TB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7MU1 VSS TB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sutel_rail_load
