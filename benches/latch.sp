* SUTEL output latch, written and held
.include ../spice/sutel_latch.spice
.include ../spice/sutel_wires.spice

* bench driver, the size of the ROM's own inverters
.subckt bench_inverter VDD VSS A Y
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

* supply, enable and bit line, each through an inverter
VDD vdd 0 {vdd}
.csparam supply_level = {vdd}
VLE le_in 0 pwl(0 0 1u 0)
XLE vdd 0 le_in le bench_inverter
VBL bl_in 0 pwl(0 0 1u 0)
XBL vdd 0 bl_in bl bench_inverter

XD vdd 0 bl le d sutel_latch
XWD d 0 sutel_wire_output

.option reltol=1e-3 trtol=1 klu
.save v(vdd) v(le) v(bl) v(d)
.tran 0.1n 220n 0 1n

.control
set filetype=binary

* phases of 20 ns: LE changes 1 ns in, the bit 11 ns in, D is read 19 ns in
* A bit of one is a discharged bit line, which the latch reads as D high.
compose enable values 1 0 1 0 0 0 1 0 1 1 0
compose bit values 0 1 1 0 1 0 0 1 1 0 1
compose expected values 0 0 1 1 1 1 0 0 1 0 0
let phases = length(enable)

* build the driver inputs, LE's the inverse of LE and the bit line's the bit itself
set enable_points = ( 0 0 )
set bit_points = ( 0 0 )
let enable_was = 0
let bit_was = 0
let phase = 0
while phase lt phases
  let start = phase * 20n + 1n
  let started = start + 100p
  let level = (1 - enable[phase]) * supply_level
  set enable_points = ( $enable_points $&start $&enable_was $&started $&level )
  let enable_was = level
  let change = start + 10n
  let changed = change + 100p
  let level = bit[phase] * supply_level
  set bit_points = ( $bit_points $&change $&bit_was $&changed $&level )
  let bit_was = level
  let phase = phase + 1
end
alter @vle[pwl] = [ $enable_points ]
alter @vbl[pwl] = [ $bit_points ]

run
meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* read D at the end of every phase
let errors = 0
let phase = 0
while phase lt phases
  let at = phase * 20n + 19n
  meas tran out find v(d) at=$&at
  let value = out gt half
  let want = expected[phase]
  if value ne want
    let errors = errors + 1
  end
  let enabled = enable[phase]
  let written = bit[phase]
  echo "phase $&phase: LE $&enabled, bit $&written, D $&value, $&want expected"
  let phase = phase + 1
end
echo "latch_errors = $&errors"
.endc
.end
