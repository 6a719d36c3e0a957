* SUTEL comparator offset by trip-point bisection
.include ../spice/sutel_quantizer.spice
.include ../spice/sutel_ladder.spice
.include ../spice/sutel_rail_load.spice

* supply and clock
* Every trial starts from its own operating point and sees one rising edge. That matches the
* 1 MHz clock, whose earlier kicks have recovered long before the next edge.
VDD vdd 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 5n 1n 1n 15n 100n)
RCLK clk_source clk 50
XWCLK clk 0 sutel_wire_clock

* amplifier output and isolation
VIN in_source 0 1.1
RIN in_source in 500
XWIN in 0 sutel_wire_input
XISO in ink 0 sutel_quantizer_isolation

* ladder with REF on its middle tap
* The whole ladder is used because the neighbouring tap capacitors, not the DC Thevenin
* resistance, set how fast REF recovers from the kick.
VREFL refl 0 0.9
VREFH refh 0 1.3
XLADDER refh refl tap1 tap2 tap3 tap4 tap5 tap6 tap7 ref tap9 tap10 tap11 tap12 tap13 tap14 tap15 0
+ sutel_ladder
XWREF ref 0 sutel_wire_tap
XISOREF ref refk 0 sutel_quantizer_isolation

XDUT vdd 0 clk ink refk t tb sutel_comparator

* T and TB loaded as in the channel
XLOAD t tb 0 sutel_rail_load

.save v(t) v(ref)

* Every tran limits its step to 10 ps. With the default step and trtol the latch resolves on
* truncation error, and decisions come out wrong for inputs of up to 20 mV.
.tran 0.1n 20n 0 10p
.option klu

.control
set num_threads=1

* declare the loop vectors
* A vector first made after a tran belongs to that run's plot and is lost at the next tran.
let half = @vdd[dc] / 2
let read_at = 19.5n
let low = -20m
let high = 20m
let trial = 0
let decision = 0
let low_decision = 0
let high_decision = 0
let tap = 0
let offset = 0
let width = 0
let widened = 0
let bracketed = 0
let step = 0
let failed = 0

* measure the tap before the edge
tran 0.1n 20n 0 10p
let level = -1
meas tran level find v(ref) at=4n
let tap = level
if tap lt 0
  let failed = 1
end

* widen the bracket until its ends decide both ways
while widened lt 3
  let trial = tap + low
  alter vin dc = $&trial
  tran 0.1n 20n 0 10p
  let level = -1
  meas tran level find v(t) at=$&read_at
  if level lt -0.5
    let failed = 1
  end
  let low_decision = level gt half

  let trial = tap + high
  alter vin dc = $&trial
  tran 0.1n 20n 0 10p
  let level = -1
  meas tran level find v(t) at=$&read_at
  if level lt -0.5
    let failed = 1
  end
  let high_decision = level gt half

  if (low_decision eq 0) and (high_decision eq 1)
    let bracketed = 1
    break
  end
  echo "bracket +-$&high V does not hold, widening"
  let low = low * 4
  let high = high * 4
  let widened = widened + 1
end

* halve the bracket eleven times
while step lt 11
  let trial = tap + (low + high) / 2
  alter vin dc = $&trial
  tran 0.1n 20n 0 10p
  let level = -1
  meas tran level find v(t) at=$&read_at
  if level lt -0.5
    let failed = 1
  end
  let decision = level gt half
  if decision
    let high = trial - tap
  else
    let low = trial - tap
  end
  let offset = (trial - tap) * 1000
  echo "step $&step: IN - REF $&offset mV gives T = $&decision"
  let step = step + 1
end

* report the trip point against the tap node
let offset = (low + high) / 2 * 1000
let width = (high - low) * 1e6
echo "trip point IN - REF $&offset mV, within $&width uV"
if failed
  echo "a measure missed its event"
end
if bracketed and not failed
  echo "offset_mv = $&offset"
end
.endc
.end
