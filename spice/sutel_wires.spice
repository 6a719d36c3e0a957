* SUTEL estimated wire loads
* Estimates from planned routing lengths at about 0.1 fF/um of first- and second-level metal
* to substrate and neighbours. A block loses these once it is drawn and extracted.

* T or TB rail, comparator to the ROM's edge, about 50 um
* The part inside the ROM array is in the ROM's extraction.
.subckt sutel_wire_rail A VSS
C1 A VSS 5f
.ends sutel_wire_rail

* clock tree to fifteen comparators and the ROM, about 400 um
.subckt sutel_wire_clock A VSS
C1 A VSS 40f
.ends sutel_wire_clock

* amplifier output bus to fifteen isolation resistors, about 300 um
.subckt sutel_wire_input A VSS
C1 A VSS 30f
.ends sutel_wire_input

* ladder tap to its comparator, about 50 um
.subckt sutel_wire_tap A VSS
C1 A VSS 5f
.ends sutel_wire_tap

* resistor network to an amplifier input, or the bias line to the OTA, about 50 um
.subckt sutel_wire_amplifier A VSS
C1 A VSS 5f
.ends sutel_wire_amplifier

* latch output to the channel pin, about 50 um
.subckt sutel_wire_output A VSS
C1 A VSS 5f
.ends sutel_wire_output
