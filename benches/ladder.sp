* SUTEL reference ladder tap errors
.include ../spice/sutel_ladder.spice
.include ../spice/sutel_quantizer.spice

* references through their source resistors
VREFS vref_source 0 0.9
RREF vref_source vref 50
VREFHS vrefh_source 0 1.3
RREFH vrefh_source vrefh 50

XLADDER vrefh vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0
+ sutel_ladder

* each tap's load in the channel: wire, REF isolation and the comparator's REF gate
* The gate stands for the input device on REF (W 10 L 0.5). Its source and drain sit on VSS,
* so the channel is inverted and the load is the largest that the device can present.
XW1 tap1 0 sutel_wire_tap
XI1 tap1 ref1 0 sutel_quantizer_isolation
XG1 0 ref1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW2 tap2 0 sutel_wire_tap
XI2 tap2 ref2 0 sutel_quantizer_isolation
XG2 0 ref2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW3 tap3 0 sutel_wire_tap
XI3 tap3 ref3 0 sutel_quantizer_isolation
XG3 0 ref3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW4 tap4 0 sutel_wire_tap
XI4 tap4 ref4 0 sutel_quantizer_isolation
XG4 0 ref4 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW5 tap5 0 sutel_wire_tap
XI5 tap5 ref5 0 sutel_quantizer_isolation
XG5 0 ref5 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW6 tap6 0 sutel_wire_tap
XI6 tap6 ref6 0 sutel_quantizer_isolation
XG6 0 ref6 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW7 tap7 0 sutel_wire_tap
XI7 tap7 ref7 0 sutel_quantizer_isolation
XG7 0 ref7 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW8 tap8 0 sutel_wire_tap
XI8 tap8 ref8 0 sutel_quantizer_isolation
XG8 0 ref8 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW9 tap9 0 sutel_wire_tap
XI9 tap9 ref9 0 sutel_quantizer_isolation
XG9 0 ref9 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW10 tap10 0 sutel_wire_tap
XI10 tap10 ref10 0 sutel_quantizer_isolation
XG10 0 ref10 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW11 tap11 0 sutel_wire_tap
XI11 tap11 ref11 0 sutel_quantizer_isolation
XG11 0 ref11 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW12 tap12 0 sutel_wire_tap
XI12 tap12 ref12 0 sutel_quantizer_isolation
XG12 0 ref12 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW13 tap13 0 sutel_wire_tap
XI13 tap13 ref13 0 sutel_quantizer_isolation
XG13 0 ref13 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW14 tap14 0 sutel_wire_tap
XI14 tap14 ref14 0 sutel_quantizer_isolation
XG14 0 ref14 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XW15 tap15 0 sutel_wire_tap
XI15 tap15 ref15 0 sutel_quantizer_isolation
XG15 0 ref15 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(vref) v(vrefh) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
+ v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)

.control
set num_threads=1

* run a short transient from the operating point
* A failed operating point would silently become a transient one, so the taps are read only
* if every one holds still over the last microsecond and every measure finds its value.
tran 10n 2u
let vref_late = -1
let vrefh_late = -1
meas tran vref_late find v(vref) at=2u
meas tran vrefh_late find v(vrefh) at=2u
let span = vrefh_late - vref_late
echo "VREF $&vref_late V, VREFH $&vrefh_late V, span $&span V"
let failed = 0
if vref_late lt 0.8 or vref_late gt 1.0 or span lt 0.35 or span gt 0.45
  echo "error: the references are not where the sources put them"
  let failed = 1
end

* read every tap twice and hold its error against k/16 of the span
let errors = vector(15)
let worst_drift = 0
let k = 1
while k le 15
  let tap_early = -1
  let tap_late = -1
  meas tran tap_early find v(tap$&k) at=1u
  meas tran tap_late find v(tap$&k) at=2u
  if tap_early lt 0 or tap_late lt 0
    echo "error: a measure of tap $&k missed its value"
    let failed = 1
  end
  let drift = abs(tap_late - tap_early) * 1e6
  if drift gt worst_drift
    let worst_drift = drift
  end
  let errors[k - 1] = (tap_late - vref_late - k / 16 * span) * 1000
  let k = k + 1
end
echo "taps moved at most $&worst_drift uV over the last microsecond"
if worst_drift gt 1
  echo "error: the taps have not settled, so the operating point was not found"
  let failed = 1
end

* print the errors only when every check passed
if failed eq 0
  let k = 1
  while k le 15
    let error = errors[k - 1]
    set name = tap$&k
    echo {$name}_error_mv = $&error
    let k = k + 1
  end
end
.endc
.end
