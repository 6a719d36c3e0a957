* SUTEL ROM and output latches, written and read
.include ../spice/sutel_rom.spice
.include ../spice/sutel_latch.spice
.include ../spice/sutel_wires.spice

* rail driver at half the width of the comparator's W 1/2 drivers, so T and TB edges are slower here than in the channel
.subckt bench_inverter VDD VSS A Y
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

* supply and clock
VDD vdd 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
RCLK clk_source clk 50
XWCLK clk 0 sutel_wire_clock
.csparam supply_level = {vdd}

* comparator decisions
* Each S rises 0.3 ns after CLK and falls 0.5 ns after CLK falls, as a comparator's split
* sense does, and two inverters make TB and T from it.
VS1 s1 0 pwl(0 0 1u 0)
XTB1 vdd 0 s1 tb1 bench_inverter
XT1 vdd 0 tb1 t1 bench_inverter
VS2 s2 0 pwl(0 0 1u 0)
XTB2 vdd 0 s2 tb2 bench_inverter
XT2 vdd 0 tb2 t2 bench_inverter
VS3 s3 0 pwl(0 0 1u 0)
XTB3 vdd 0 s3 tb3 bench_inverter
XT3 vdd 0 tb3 t3 bench_inverter
VS4 s4 0 pwl(0 0 1u 0)
XTB4 vdd 0 s4 tb4 bench_inverter
XT4 vdd 0 tb4 t4 bench_inverter
VS5 s5 0 pwl(0 0 1u 0)
XTB5 vdd 0 s5 tb5 bench_inverter
XT5 vdd 0 tb5 t5 bench_inverter
VS6 s6 0 pwl(0 0 1u 0)
XTB6 vdd 0 s6 tb6 bench_inverter
XT6 vdd 0 tb6 t6 bench_inverter
VS7 s7 0 pwl(0 0 1u 0)
XTB7 vdd 0 s7 tb7 bench_inverter
XT7 vdd 0 tb7 t7 bench_inverter
VS8 s8 0 pwl(0 0 1u 0)
XTB8 vdd 0 s8 tb8 bench_inverter
XT8 vdd 0 tb8 t8 bench_inverter
VS9 s9 0 pwl(0 0 1u 0)
XTB9 vdd 0 s9 tb9 bench_inverter
XT9 vdd 0 tb9 t9 bench_inverter
VS10 s10 0 pwl(0 0 1u 0)
XTB10 vdd 0 s10 tb10 bench_inverter
XT10 vdd 0 tb10 t10 bench_inverter
VS11 s11 0 pwl(0 0 1u 0)
XTB11 vdd 0 s11 tb11 bench_inverter
XT11 vdd 0 tb11 t11 bench_inverter
VS12 s12 0 pwl(0 0 1u 0)
XTB12 vdd 0 s12 tb12 bench_inverter
XT12 vdd 0 tb12 t12 bench_inverter
VS13 s13 0 pwl(0 0 1u 0)
XTB13 vdd 0 s13 tb13 bench_inverter
XT13 vdd 0 tb13 t13 bench_inverter
VS14 s14 0 pwl(0 0 1u 0)
XTB14 vdd 0 s14 tb14 bench_inverter
XT14 vdd 0 tb14 t14 bench_inverter
VS15 s15 0 pwl(0 0 1u 0)
XTB15 vdd 0 s15 tb15 bench_inverter
XT15 vdd 0 tb15 t15 bench_inverter

XR vdd 0 clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 bl0 bl1 bl2 bl3 le sutel_rom
XD0 vdd 0 bl0 le d0 sutel_latch
XD1 vdd 0 bl1 le d1 sutel_latch
XD2 vdd 0 bl2 le d2 sutel_latch
XD3 vdd 0 bl3 le d3 sutel_latch
XWD0 d0 0 sutel_wire_output
XWD1 d1 0 sutel_wire_output
XWD2 d2 0 sutel_wire_output
XWD3 d3 0 sutel_wire_output

.option reltol=1e-3 trtol=1 klu
.save v(vdd) v(d0) v(d1) v(d2) v(d3) v(xr.eval)
+ v(xr.x0) v(xr.x1) v(xr.x2) v(xr.x3) v(xr.x4) v(xr.x5) v(xr.x6) v(xr.x7) v(xr.x8) v(xr.x9) v(xr.x10) v(xr.x11) v(xr.x12) v(xr.x13) v(xr.x14) v(xr.x15)
.tran 1n 23.03u 0 20n

.control
set filetype=binary

* the sixteen codes, then seven bubble patterns, as masks with comparator 1 in bit 0
compose pattern values 0 1 3 7 15 31 63 127 255 511 1023 2047 4095 8191 16383 32767 11 191 639 3583 14335 20479 4
compose expected values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 4 8 7 12 14 12 0
let conversions = length(pattern)

* build each comparator's S from the patterns
let comparator = 1
let weight = 1
while comparator le 15
  set points = ( 0 0 )
  let index = 0
  while index lt conversions
    let bit = floor(pattern[index] / weight) % 2
    let level = bit * supply_level
    let rise = 20.3n + index * 1u
    let risen = rise + 100p
    let fall = rise + 500.2n
    let fallen = fall + 100p
    set points = ( $points $&rise 0 $&risen $&level $&fall $&level $&fallen 0 )
    let index = index + 1
  end
  set source = $&comparator
  alter @vs{$source}[pwl] = [ $points ]
  let comparator = comparator + 1
  let weight = weight * 2
end

run
meas tran supply find v(vdd) at=10n
let half = supply / 2

* lines at EVAL end and codes after LE, before CLK falls, after the next edge
let errors = 0
let index = 0
while index lt conversions
  let edge = 20n + index * 1u
  meas tran eval_end when v(xr.eval)=$&half fall=1 td=$&edge

  * a failed measure keeps the last conversion's value, which counts as an error
  if eval_end lt edge
    let errors = errors + 1
    echo "conversion $&index: EVAL did not end"
  end
  let probe = eval_end - 50p
  let lines = 0
  let line = 0
  while line le 15
    meas tran select find v(xr.x$&line) at=$&probe
    if select lt half
      let lines = lines + 1
    end
    let line = line + 1
  end
  let want = expected[index]
  let strobes = vector(3)
  let strobes[0] = edge + 30n
  let strobes[1] = edge + 499n
  let strobes[2] = edge + 1005n
  let strobe = 0
  while strobe lt 3
    let at = strobes[strobe]
    meas tran bit0 find v(d0) at=$&at
    meas tran bit1 find v(d1) at=$&at
    meas tran bit2 find v(d2) at=$&at
    meas tran bit3 find v(d3) at=$&at
    let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
    if code ne want
      let errors = errors + 1
    end
    let strobe = strobe + 1
  end
  echo "conversion $&index: line $&want expected, code $&code, $&lines lines"
  echo "rom_lines = $&lines"
  let index = index + 1
end
echo "rom_code_errors = $&errors"
.endc
.end
