* SUTEL StrongARM comparator
.subckt sutel_comparator VDD VSS CLK IN REF T TB

* input pair
* W 10 L 0.5: 5 um2 of gate each, 1.5 mV sigma(Vt) per device at 3.36 mV.um
XM1 DP IN  TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 DN REF TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clocked tail
* W 4: a 3 mV decision is complete 0.34 ns after CLK crosses mid-rail at tt and 1.1 V common mode
XM0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
* L 0.3 keeps latch mismatch small once divided by the input pair's gain. The bare pair's
* tau is 31.5 ps at tt and 77 ps at sf_cold (delay tables); loaded here it is about 85 ps at tt
* (comparator 8 tied in the quantizer).
XM3 OUTA OUTB DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUTB OUTA DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset while CLK is low
* W 1 precharges 20 fF in well under the 500 ns low phase
XM7 OUTA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 OUTB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split sense
* An inverter of OUTA whose PMOS source is OUTB: S rises only once OUTB exceeds OUTA by a
* PMOS threshold, so the outputs' common-mode fall and a comparator left at balance both
* read as a clean 0, and S never falls once it has risen. The dummy stage exchanges OUTA and
* OUTB, so each output carries one PMOS source and one gate pair.
* Minimum NMOS holds S low at balance; W 1 PMOS gives 35 to 79 ps from the split to S over
* the five corners (delay tables, split_sense) into the buffer's gate.
XM11 S OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12 S OUTA OUTB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 SD OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM14 SD OUTB OUTA VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolation buffer
* The drawn ROM couples other comparators' rails into TB through its crossing tracks. Driven
* straight from S, those kicks reached OUTA and OUTB and resolved a tied comparator before
* EVAL at ff_cold. Two inverters between S and the rail driver stop them. They are the
* near-minimum inverter (PMOS twice NMOS), so S sees the gate load it had with the W 0.5/1
* rail driver that they replaced.
XM28 SN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM29 SN S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 SI SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM31 SI SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail drivers, TB from SI and T from TB
* W 1 and 2 for about 60 fF of rail each
XM15 TB SI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 TB SI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 T TB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 T TB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy side
* SD drives a copy of the isolation buffer, and MOS capacitors on SDI stand in for the rail
* drivers' gates. A tied comparator regenerates any imbalance, so SD must follow S to a few
* uV through the buffer's Miller capacitance. With one inverter copied the split at EVAL
* start reached 63 mV at fs_hot, and with none 33 mV at tt. The rail drivers and the ROM's
* rail loads are not copied, because S and SD stay low until the split passes a PMOS
* threshold.
XM32 SDN SD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM33 SDN SD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 SDI SDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM35 SDI SDN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 VSS SDI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 VDD SDI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy fingers at both ends of each half of the input pair's strip
* Drawn so that the outer fingers see the same poly on either side. They are held off with
* the gate on VSS and both ends on the drain beside them. They come last, so a lone
* comparator's other devices keep their mismatch draws, though in the quantizer each later
* comparator's draws still move.
XMD1 DP VSS DP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD2 DP VSS DP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD3 DN VSS DN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMD4 DN VSS DN VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends sutel_comparator
