* SUTEL bubble-tolerant ROM
* Line L fires for t(L) . /t(L+1) . /t(L+2) . (t(L-1) + t(L-2)), with t below 1 held at one and
* t above 15 held at zero. Gates on those constants, and interlocks below line 0, are tied to
* VDD so every line cell is the same.

* one select line
.subckt sutel_rom_line VDD VSS PRE EVAL X WL TL TBU1 TBU2 TD1 TD2 XD1 XD2 XD3

* precharge and full keeper
* W 0.84 precharge restores 37 fF (X8, extracted) within the 490 ns low phase; L 1 keepers are weak enough
* for the stack to win and strong enough to hold a node against leakage
* The keeper also holds X low after EVAL ends, because the word line must stay up until CLK falls.
XMP X PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMKP X WL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN X WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* word-line inverter
* W 1 raises a word line loaded by up to four bit devices in about 100 ps
* equal widths put the trip at 0.83 V at tt (DC sweep), above the charge-sharing droop
* that X shows when a device of its stack turns on
XMWN WL X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP WL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gating stack, eight high on one diffusion strip
* Every device is W 1 L 0.15. T and TB are clean rails, so the stack needs no ratio. Inner
* nodes have no contacts (0.21 um of diffusion between gates), which keeps charge sharing small.
XMT X TL N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.105 pd=2.58 ps=0.21
XMU1 N1 TBU1 N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMU2 N2 TBU2 N3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21

* parallel pair, the strip split in two legs
XMD1 N3 TD1 N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMD2 N3 TD2 N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21

* interlocks from the three lines below
* A comparator that turns to one late can only add a line 1 to 3 above one that has fired,
* and that line's fallen select node holds the new line off.
XMI1 N4 XD1 N5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMI2 N5 XD2 N6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21
XMI3 N6 XD3 N7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.105 pd=0.21 ps=0.21

* evaluation foot
XME N7 EVAL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.105 as=0.29 pd=0.21 ps=2.58
.ends sutel_rom_line

* replica comparator
* Full overdrive (REF gate at VSS) makes its decision certain from the first edge. A 25 %
* width imbalance with both gates at VDD was tried and fell the wrong way after power-up.
* The two inverters after it cover the longer regeneration of a 1/8 LSB decision.
.subckt sutel_rom_replica VDD VSS CLK DONE
XM1 DP VDD TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 DN VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 OUTA OUTB DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUTB OUTA DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 OUTA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 OUTB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision detect
* OBD loads OUTB as DONE's inverter loads OUTA. The strong PMOS puts the trip at 0.97 V at tt
* (DC sweep). With REF at VSS only OUTA falls, so DONE follows the decision itself.
XM11 DONE OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM12 DONE OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 OBD OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM14 OBD OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sutel_rom_replica

* slow inverter for the phase delays
* L 1 devices give about 0.5 ns a stage at tt, against 66 ps for an L 0.15 fan-out of four
* (delay tables), and track the comparators over corners
.subckt sutel_rom_slowinv VDD VSS A Y
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sutel_rom_slowinv

* plain inverter
* near-minimum size, PMOS twice NMOS
.subckt sutel_rom_inv VDD VSS A Y
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sutel_rom_inv

* EVAL driver
* EVAL carries sixteen foot gates and about 130 fF of drawn wire. A NOR with series PMOS
* took 0.52 ns to raise it at ff_cold in the extraction, so a tied comparator had resolved
* before EVAL. The NAND and this driver take 0.28 ns from EVS there.
.subckt sutel_rom_driver VDD VSS A Y
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sutel_rom_driver

* two-input NOR
* series PMOS at W 2 to match the NMOS pull-down
.subckt sutel_rom_nor VDD VSS A B Y
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 M A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 Y B M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sutel_rom_nor

* two-input NAND
* series NMOS at W 1 to match the PMOS pull-up
.subckt sutel_rom_nand VDD VSS A B Y
XMN1 Y A M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sutel_rom_nand

* bit-line precharge and keeper
* W 1 precharge for 40 fF of bit line; the L 1 keeper loses to one W 1 bit device
.subckt sutel_rom_bitline VDD VSS PRE BL
XMP BL PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP BL BLN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN BLN BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP BLN BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sutel_rom_bitline

.subckt sutel_rom VDD VSS CLK T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 BL0 BL1 BL2 BL3 LE

* clock buffer
XCK1 VDD VSS CLK CLKB sutel_rom_inv
XCK2 VDD VSS CLKB CLKI sutel_rom_inv

* evaluation start from the replica
* Two plain inverters and the EVAL driver put EVAL 0.44 ns after the replica at ff_cold,
* when a 1/8 LSB decision is complete and a tied comparator is near balance. Four slow inverters
* (2.4 ns) let a tied comparator resolve before EVAL and were dropped.
XREP VDD VSS CLKI DONE sutel_rom_replica
XS1 VDD VSS DONE S1 sutel_rom_inv
XS2 VDD VSS S1 EVS sutel_rom_inv

* evaluation window
* Fourteen stages keep LE low for at least 6 ns after CLK rises at ff_cold, so D holds
* the previous code past the next edge + 5 ns. Ten stages gave 4.8 ns there.
XE1 VDD VSS EVS E1 sutel_rom_slowinv
XE2 VDD VSS E1 E2 sutel_rom_slowinv
XE3 VDD VSS E2 E3 sutel_rom_slowinv
XE4 VDD VSS E3 E4 sutel_rom_slowinv
XE5 VDD VSS E4 E5 sutel_rom_slowinv
XE6 VDD VSS E5 E6 sutel_rom_slowinv
XE7 VDD VSS E6 E7 sutel_rom_slowinv
XE8 VDD VSS E7 E8 sutel_rom_slowinv
XE9 VDD VSS E8 E9 sutel_rom_slowinv
XE10 VDD VSS E9 E10 sutel_rom_slowinv
XE11 VDD VSS E10 E11 sutel_rom_slowinv
XE12 VDD VSS E11 E12 sutel_rom_slowinv
XE13 VDD VSS E12 E13 sutel_rom_slowinv
XE14 VDD VSS E13 EVD sutel_rom_slowinv
XEB VDD VSS EVD EVDB sutel_rom_inv
XEV VDD VSS EVS EVDB EVALB sutel_rom_nand
XED VDD VSS EVALB EVAL sutel_rom_driver

* latch enable from EVAL end to CLK fall
XLE1 VDD VSS CLKI EVD LEB sutel_rom_nand
XLE2 VDD VSS LEB LE sutel_rom_inv

* precharge after CLK falls and EVD follows
XPR1 VDD VSS CLKI EVD PREB sutel_rom_nor
XPR2 VDD VSS PREB PRE sutel_rom_inv

* select lines
XL0 VDD VSS PRE EVAL X0 WL0 VDD TB1 TB2 VDD VDD VDD VDD VDD sutel_rom_line
XL1 VDD VSS PRE EVAL X1 WL1 T1 TB2 TB3 VDD VDD X0 VDD VDD sutel_rom_line
XL2 VDD VSS PRE EVAL X2 WL2 T2 TB3 TB4 T1 VDD X1 X0 VDD sutel_rom_line
XL3 VDD VSS PRE EVAL X3 WL3 T3 TB4 TB5 T2 T1 X2 X1 X0 sutel_rom_line
XL4 VDD VSS PRE EVAL X4 WL4 T4 TB5 TB6 T3 T2 X3 X2 X1 sutel_rom_line
XL5 VDD VSS PRE EVAL X5 WL5 T5 TB6 TB7 T4 T3 X4 X3 X2 sutel_rom_line
XL6 VDD VSS PRE EVAL X6 WL6 T6 TB7 TB8 T5 T4 X5 X4 X3 sutel_rom_line
XL7 VDD VSS PRE EVAL X7 WL7 T7 TB8 TB9 T6 T5 X6 X5 X4 sutel_rom_line
XL8 VDD VSS PRE EVAL X8 WL8 T8 TB9 TB10 T7 T6 X7 X6 X5 sutel_rom_line
XL9 VDD VSS PRE EVAL X9 WL9 T9 TB10 TB11 T8 T7 X8 X7 X6 sutel_rom_line
XL10 VDD VSS PRE EVAL X10 WL10 T10 TB11 TB12 T9 T8 X9 X8 X7 sutel_rom_line
XL11 VDD VSS PRE EVAL X11 WL11 T11 TB12 TB13 T10 T9 X10 X9 X8 sutel_rom_line
XL12 VDD VSS PRE EVAL X12 WL12 T12 TB13 TB14 T11 T10 X11 X10 X9 sutel_rom_line
XL13 VDD VSS PRE EVAL X13 WL13 T13 TB14 TB15 T12 T11 X12 X11 X10 sutel_rom_line
XL14 VDD VSS PRE EVAL X14 WL14 T14 TB15 VDD T13 T12 X13 X12 X11 sutel_rom_line
XL15 VDD VSS PRE EVAL X15 WL15 T15 VDD VDD T14 T13 X14 X13 X12 sutel_rom_line

* bit lines
XBL0 VDD VSS PRE BL0 sutel_rom_bitline
XBL1 VDD VSS PRE BL1 sutel_rom_bitline
XBL2 VDD VSS PRE BL2 sutel_rom_bitline
XBL3 VDD VSS PRE BL3 sutel_rom_bitline

* bit devices, one for every set bit of the line number
* W 1 discharges a 40 fF bit line in about 1 ns
XB1_0 BL0 WL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2_1 BL1 WL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3_0 BL0 WL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3_1 BL1 WL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4_2 BL2 WL4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5_0 BL0 WL5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB5_2 BL2 WL5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6_1 BL1 WL6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB6_2 BL2 WL6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB7_0 BL0 WL7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB7_1 BL1 WL7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB7_2 BL2 WL7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB8_3 BL3 WL8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB9_0 BL0 WL9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB9_3 BL3 WL9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB10_1 BL1 WL10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB10_3 BL3 WL10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB11_0 BL0 WL11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB11_1 BL1 WL11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB11_3 BL3 WL11 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB12_2 BL2 WL12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB12_3 BL3 WL12 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB13_0 BL0 WL13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB13_2 BL2 WL13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB13_3 BL3 WL13 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB14_1 BL1 WL14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB14_2 BL2 WL14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB14_3 BL3 WL14 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB15_0 BL0 WL15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB15_1 BL1 WL15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB15_2 BL2 WL15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB15_3 BL3 WL15 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sutel_rom
