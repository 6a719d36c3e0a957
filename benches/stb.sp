* SUTEL difference amplifier loop gain
.include ../spice/sutel_frontend.spice
.include ../spice/sutel_quantizer.spice
.include ../spice/sutel_ladder.spice

* supplies and references
VDD VDD 0 {vdd}
VSS VSS 0 0
VREFS VREFS 0 0.9
RREF VREFS VREF 100
VREFHS VREFHS 0 1.3
RREFH VREFHS VREFH 100
VCLK CLK 0 {vdd}

* shunt at mid-scale, 50 mV across 1 kOhm at 25 mV common mode
ISHUNT INN INP 50u
RSHUNTP INP MID 500
RSHUNTN MID INN 500
VCM CMS 0 0.025
RCM CMS MID 10

* difference amplifier, wired exactly as sutel_frontend but with the probe at the OTA output
XBIAS VDD VSS VBN VBP sutel_bias
XOTA VDD VSS PLUS MINUS OTAOUT VBN VBP sutel_ota
XR1P INP PLUS VSS sutel_frontend_unit
XR1N INN MINUS VSS sutel_frontend_unit
XR2P1 PLUS P1 VSS sutel_frontend_unit
XR2P2 P1 P2 VSS sutel_frontend_unit
XR2P3 P2 P3 VSS sutel_frontend_unit
XR2P4 P3 VREF VSS sutel_frontend_unit
XR2N1 MINUS N1 VSS sutel_frontend_unit
XR2N2 N1 N2 VSS sutel_frontend_unit
XR2N3 N2 N3 VSS sutel_frontend_unit
XR2N4 N3 OUT VSS sutel_frontend_unit
XCFP PLUS VREF sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCFN MINUS OUT sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XWP PLUS VSS sutel_wire_amplifier
XWM MINUS VSS sutel_wire_amplifier
XWB VBP VSS sutel_wire_amplifier

* loop probe: voltage injection in series, current injection at OUT
VPROBE OUT OTAOUT dc 0 ac 1
IPROBE 0 OUT dc 0 ac 0

* load
XLADDER VREFH VREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 VSS sutel_ladder
XQ VDD VSS CLK OUT TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ D0 D1 D2 D3 sutel_quantizer

.control
set num_threads=1
save OUT OTAOUT VREF INP INN VPROBE#branch

* A 1 TOhm shunt on every node lets the operating point converge with the latches set
* (CLK high); without it the ff_cold run spends about 20 s in gmin stepping.
option rshunt=1e12

foreach clk_high 1 0

* set the clock level, high as netlisted first
  if $clk_high = 0
    alter VCLK dc = 0
  end

* check the operating point, because a failed one would still give an AC result
  op
  let out_error = v(OUT) - v(VREF) - 4 * (v(INP) - v(INN))
  let op_good = abs(out_error) lt 0.03
  set op_state = $&op_good

* voltage injection
  alter VPROBE acmag = 1
  alter IPROBE acmag = 0
  ac dec 40 100 1e9
  let vb1 = v(OUT)
  let va1 = v(OTAOUT)
  set voltage_plot = $curplot

* current injection
  alter VPROBE acmag = 0
  alter IPROBE acmag = 1
  ac dec 40 100 1e9
  let driver_current = VPROBE#branch

* Middlebrook double injection, T positive at DC for negative feedback
* ngspice cannot name a plot through a variable, so the voltage runs are read as ac1 and ac3
  if $clk_high = 1
    strcmp plot_check $voltage_plot ac1
    let tv = -ac1.va1 / ac1.vb1
  else
    strcmp plot_check $voltage_plot ac3
    let tv = -ac3.va1 / ac3.vb1
  end
  let ti = driver_current / (1 - driver_current)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let npts = length(loop_db)
  if $clk_high = 1
    write stb_high.raw loop_db loop_deg
  else
    write stb_low.raw loop_db loop_deg
  end
  if $plot_check <> 0
    echo "error: voltage injection landed in plot $voltage_plot"
  else
    if $op_state = 0
      echo "error: operating point off, OUT misses VREF + 4 (INP - INN) by more than 30 mV"
    else
      if loop_db[0] > 0 and loop_db[npts - 1] < 0
        meas ac crossover_hz when loop_db = 0 fall = 1
        meas ac phase_at_crossover_deg find loop_deg at = crossover_hz
        let pm = 180 + phase_at_crossover_deg
        let gbw = crossover_hz / 1e6
        let dc_gain = loop_db[0]
        echo "clk_high = $clk_high"
        echo "pm_deg = $&pm"
        echo "gbw_mhz = $&gbw"
        echo "dc_loop_gain_db = $&dc_gain"
      else
        echo "error: loop gain does not cross 0 dB in the sweep"
      end
    end
  end
end
.endc
.end
