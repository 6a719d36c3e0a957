* SUTEL bias start-up
.include ../spice/sutel_frontend.spice

* supply ramp from 0 V in 10 us
VSUPPLY SUPPLY 0 pwl(0 0 10u {vdd})
RSUPPLY SUPPLY VDD 10
VSS VSS 0 0

* references and inputs at mid-scale
VREF VREF 0 0.9
VINP INP 0 0.05
VINN INN 0 0

* difference amplifier with its bias
XFE VDD VSS INP INN VREF OUT sutel_frontend

* probe: one bias PMOS unit copies the reference current into a 0.9 V bench node
XPROBE PROBE xfe.vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPROBE PROBE 0 0.9

.option klu

.control
set num_threads=1
save VSUPPLY#branch VPROBE#branch VDD OUT

* start from 0 V everywhere so that no operating point can help
tran 20n 40u uic
write startup.raw

meas tran probe_current find VPROBE#branch at = 39u
meas tran supply_current find VSUPPLY#branch at = 39u
if length(probe_current) = 1 and length(supply_current) = 1
  let bias = probe_current * 1e6
  let supply = (-supply_current - probe_current) * 1e6
  echo "bias_ua = $&bias"
  echo "supply_ua = $&supply"
else
  echo "error: probe or supply current not measured"
end
.endc
.end
