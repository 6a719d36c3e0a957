* SUTEL difference amplifier output offset
.include ../spice/sutel_frontend.spice
.include ../spice/sutel_quantizer.spice
.include ../spice/sutel_ladder.spice

* supplies and references through their source resistors
VDD vdd 0 {vdd}
VREFS vref_source 0 0.9
RREF vref_source vref 50
VREFHS vrefh_source 0 1.3
RREFH vrefh_source vrefh 50

* shunt at mid-scale, 50 mV across 10 Ohm centred on 25 mV
VCM cm 0 25m
RCM cm mid 1
RSHP inp mid 5
RSHN mid inn 5
ISHUNT inn inp 5m

XFE vdd 0 inp inn vref out sutel_frontend

* channel load: input wire and the fifteen isolation branches
XWIN out 0 sutel_wire_input
XI1 out in1 0 sutel_quantizer_isolation
XI2 out in2 0 sutel_quantizer_isolation
XI3 out in3 0 sutel_quantizer_isolation
XI4 out in4 0 sutel_quantizer_isolation
XI5 out in5 0 sutel_quantizer_isolation
XI6 out in6 0 sutel_quantizer_isolation
XI7 out in7 0 sutel_quantizer_isolation
XI8 out in8 0 sutel_quantizer_isolation
XI9 out in9 0 sutel_quantizer_isolation
XI10 out in10 0 sutel_quantizer_isolation
XI11 out in11 0 sutel_quantizer_isolation
XI12 out in12 0 sutel_quantizer_isolation
XI13 out in13 0 sutel_quantizer_isolation
XI14 out in14 0 sutel_quantizer_isolation
XI15 out in15 0 sutel_quantizer_isolation

* ladder, so that VREF carries its channel current
XLADDER vrefh vref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0
+ sutel_ladder

.save v(out) v(vref) v(inp) v(inn)

.control
set num_threads=1

* run a short transient from the operating point
* A failed operating point would silently become a transient one, so the figure is read
* only if OUT holds still over the run and both measures find their values.
tran 10n 2u
let out_early = -1
let out_late = -1
let vref_late = -1
let inp_late = -1
let inn_late = -1
meas tran out_early find v(out) at=1u
meas tran out_late find v(out) at=2u
meas tran vref_late find v(vref) at=2u
meas tran inp_late find v(inp) at=2u
meas tran inn_late find v(inn) at=2u

* compare OUT with VREF + 4 (INP - INN) at the amplifier's pins
let ideal = vref_late + 4 * (inp_late - inn_late)
let offset = (out_late - ideal) * 1000
let drift = abs(out_late - out_early) * 1e6
let input_mv = (inp_late - inn_late) * 1000
echo "INP - INN $&input_mv mV, VREF $&vref_late V, OUT $&out_late V"
echo "OUT moved $&drift uV over the last microsecond"
if out_early lt 0 or out_late lt 0 or vref_late lt 0
  echo "error: a measure missed its value"
else
  if drift gt 10
    echo "error: OUT has not settled, so the operating point was not found"
  else
    if abs(offset) gt 100
      echo "error: OUT misses VREF + 4 (INP - INN) by more than 100 mV"
    else
      echo "offset_mv = $&offset"
    end
  end
end
.endc
.end
