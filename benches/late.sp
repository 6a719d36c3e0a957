* SUTEL quantizer with late comparator decisions
.include ../spice/sutel_quantizer.spice
.include ../spice/sutel_ladder.spice

* supply, clock and input
VDD vdd 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
RCLK clk_source clk 50
VIN in_source 0 1.1
RIN in_source in 500

* taps through a ladder-like source, each with its own tap capacitor
* RTIE joins a comparator's isolated IN and REF nodes while that comparator changes late.
VTAP1 tap1_source 0 1.1
RTAP1 tap1_source tap1 2.5k
XDC1 tap1 0 sutel_ladder_decap
RTIE1 xq.ref1 xq.in1 1e12
VTAP2 tap2_source 0 1.1
RTAP2 tap2_source tap2 2.5k
XDC2 tap2 0 sutel_ladder_decap
RTIE2 xq.ref2 xq.in2 1e12
VTAP3 tap3_source 0 1.1
RTAP3 tap3_source tap3 2.5k
XDC3 tap3 0 sutel_ladder_decap
RTIE3 xq.ref3 xq.in3 1e12
VTAP4 tap4_source 0 1.1
RTAP4 tap4_source tap4 2.5k
XDC4 tap4 0 sutel_ladder_decap
RTIE4 xq.ref4 xq.in4 1e12
VTAP5 tap5_source 0 1.1
RTAP5 tap5_source tap5 2.5k
XDC5 tap5 0 sutel_ladder_decap
RTIE5 xq.ref5 xq.in5 1e12
VTAP6 tap6_source 0 1.1
RTAP6 tap6_source tap6 2.5k
XDC6 tap6 0 sutel_ladder_decap
RTIE6 xq.ref6 xq.in6 1e12
VTAP7 tap7_source 0 1.1
RTAP7 tap7_source tap7 2.5k
XDC7 tap7 0 sutel_ladder_decap
RTIE7 xq.ref7 xq.in7 1e12
VTAP8 tap8_source 0 1.1
RTAP8 tap8_source tap8 2.5k
XDC8 tap8 0 sutel_ladder_decap
RTIE8 xq.ref8 xq.in8 1e12
VTAP9 tap9_source 0 1.1
RTAP9 tap9_source tap9 2.5k
XDC9 tap9 0 sutel_ladder_decap
RTIE9 xq.ref9 xq.in9 1e12
VTAP10 tap10_source 0 1.1
RTAP10 tap10_source tap10 2.5k
XDC10 tap10 0 sutel_ladder_decap
RTIE10 xq.ref10 xq.in10 1e12
VTAP11 tap11_source 0 1.1
RTAP11 tap11_source tap11 2.5k
XDC11 tap11 0 sutel_ladder_decap
RTIE11 xq.ref11 xq.in11 1e12
VTAP12 tap12_source 0 1.1
RTAP12 tap12_source tap12 2.5k
XDC12 tap12 0 sutel_ladder_decap
RTIE12 xq.ref12 xq.in12 1e12
VTAP13 tap13_source 0 1.1
RTAP13 tap13_source tap13 2.5k
XDC13 tap13 0 sutel_ladder_decap
RTIE13 xq.ref13 xq.in13 1e12
VTAP14 tap14_source 0 1.1
RTAP14 tap14_source tap14 2.5k
XDC14 tap14 0 sutel_ladder_decap
RTIE14 xq.ref14 xq.in14 1e12
VTAP15 tap15_source 0 1.1
RTAP15 tap15_source tap15 2.5k
XDC15 tap15 0 sutel_ladder_decap
RTIE15 xq.ref15 xq.in15 1e12

* bench stimuli on the changing comparator's outputs, not part of the quantizer
* SJOIN holds OUTA and OUTB joined through 1 Ohm until v(release) rises, and BPUSH then
* drains 10 uA from OUTA toward a decision of one, fading as OUTA nears VSS.
* KLU lost the operating point at ff_cold with the join as a B source between OUTA and OUTB,
* and with a B source reading a node that a voltage source sets directly. The join is
* therefore a switch, and the controls reach BPUSH through 1 Ohm.
.model bench_join sw vt=2e-4 vh=1e-4 ron=1 roff=1e12
VSELECT1 select1_source 0 0
RSELECT1 select1_source select1 1
BJOIN1 join1 0 v = v(select1) * (1 - v(release))
SJOIN1 xq.xc1.outa xq.xc1.outb join1 0 bench_join
BPUSH1 xq.xc1.outa 0 i = v(select1) * v(release) * 1e-5 * max(tanh(v(xq.xc1.outa) / 0.1), 0)
VSELECT2 select2_source 0 0
RSELECT2 select2_source select2 1
BJOIN2 join2 0 v = v(select2) * (1 - v(release))
SJOIN2 xq.xc2.outa xq.xc2.outb join2 0 bench_join
BPUSH2 xq.xc2.outa 0 i = v(select2) * v(release) * 1e-5 * max(tanh(v(xq.xc2.outa) / 0.1), 0)
VSELECT3 select3_source 0 0
RSELECT3 select3_source select3 1
BJOIN3 join3 0 v = v(select3) * (1 - v(release))
SJOIN3 xq.xc3.outa xq.xc3.outb join3 0 bench_join
BPUSH3 xq.xc3.outa 0 i = v(select3) * v(release) * 1e-5 * max(tanh(v(xq.xc3.outa) / 0.1), 0)
VSELECT4 select4_source 0 0
RSELECT4 select4_source select4 1
BJOIN4 join4 0 v = v(select4) * (1 - v(release))
SJOIN4 xq.xc4.outa xq.xc4.outb join4 0 bench_join
BPUSH4 xq.xc4.outa 0 i = v(select4) * v(release) * 1e-5 * max(tanh(v(xq.xc4.outa) / 0.1), 0)
VSELECT5 select5_source 0 0
RSELECT5 select5_source select5 1
BJOIN5 join5 0 v = v(select5) * (1 - v(release))
SJOIN5 xq.xc5.outa xq.xc5.outb join5 0 bench_join
BPUSH5 xq.xc5.outa 0 i = v(select5) * v(release) * 1e-5 * max(tanh(v(xq.xc5.outa) / 0.1), 0)
VSELECT6 select6_source 0 0
RSELECT6 select6_source select6 1
BJOIN6 join6 0 v = v(select6) * (1 - v(release))
SJOIN6 xq.xc6.outa xq.xc6.outb join6 0 bench_join
BPUSH6 xq.xc6.outa 0 i = v(select6) * v(release) * 1e-5 * max(tanh(v(xq.xc6.outa) / 0.1), 0)
VSELECT7 select7_source 0 0
RSELECT7 select7_source select7 1
BJOIN7 join7 0 v = v(select7) * (1 - v(release))
SJOIN7 xq.xc7.outa xq.xc7.outb join7 0 bench_join
BPUSH7 xq.xc7.outa 0 i = v(select7) * v(release) * 1e-5 * max(tanh(v(xq.xc7.outa) / 0.1), 0)
VSELECT8 select8_source 0 0
RSELECT8 select8_source select8 1
BJOIN8 join8 0 v = v(select8) * (1 - v(release))
SJOIN8 xq.xc8.outa xq.xc8.outb join8 0 bench_join
BPUSH8 xq.xc8.outa 0 i = v(select8) * v(release) * 1e-5 * max(tanh(v(xq.xc8.outa) / 0.1), 0)
VSELECT9 select9_source 0 0
RSELECT9 select9_source select9 1
BJOIN9 join9 0 v = v(select9) * (1 - v(release))
SJOIN9 xq.xc9.outa xq.xc9.outb join9 0 bench_join
BPUSH9 xq.xc9.outa 0 i = v(select9) * v(release) * 1e-5 * max(tanh(v(xq.xc9.outa) / 0.1), 0)
VSELECT10 select10_source 0 0
RSELECT10 select10_source select10 1
BJOIN10 join10 0 v = v(select10) * (1 - v(release))
SJOIN10 xq.xc10.outa xq.xc10.outb join10 0 bench_join
BPUSH10 xq.xc10.outa 0 i = v(select10) * v(release) * 1e-5 * max(tanh(v(xq.xc10.outa) / 0.1), 0)
VSELECT11 select11_source 0 0
RSELECT11 select11_source select11 1
BJOIN11 join11 0 v = v(select11) * (1 - v(release))
SJOIN11 xq.xc11.outa xq.xc11.outb join11 0 bench_join
BPUSH11 xq.xc11.outa 0 i = v(select11) * v(release) * 1e-5 * max(tanh(v(xq.xc11.outa) / 0.1), 0)
VSELECT12 select12_source 0 0
RSELECT12 select12_source select12 1
BJOIN12 join12 0 v = v(select12) * (1 - v(release))
SJOIN12 xq.xc12.outa xq.xc12.outb join12 0 bench_join
BPUSH12 xq.xc12.outa 0 i = v(select12) * v(release) * 1e-5 * max(tanh(v(xq.xc12.outa) / 0.1), 0)
VSELECT13 select13_source 0 0
RSELECT13 select13_source select13 1
BJOIN13 join13 0 v = v(select13) * (1 - v(release))
SJOIN13 xq.xc13.outa xq.xc13.outb join13 0 bench_join
BPUSH13 xq.xc13.outa 0 i = v(select13) * v(release) * 1e-5 * max(tanh(v(xq.xc13.outa) / 0.1), 0)
VSELECT14 select14_source 0 0
RSELECT14 select14_source select14 1
BJOIN14 join14 0 v = v(select14) * (1 - v(release))
SJOIN14 xq.xc14.outa xq.xc14.outb join14 0 bench_join
BPUSH14 xq.xc14.outa 0 i = v(select14) * v(release) * 1e-5 * max(tanh(v(xq.xc14.outa) / 0.1), 0)
VSELECT15 select15_source 0 0
RSELECT15 select15_source select15 1
BJOIN15 join15 0 v = v(select15) * (1 - v(release))
SJOIN15 xq.xc15.outa xq.xc15.outb join15 0 bench_join
BPUSH15 xq.xc15.outa 0 i = v(select15) * v(release) * 1e-5 * max(tanh(v(xq.xc15.outa) / 0.1), 0)

* release timing for the bench stimuli
* Early pushes follow VTIMER from the EVAL start of the first run. Delayed pushes wait for the
* word line of the line that fired first, which rises once its select node has crossed the
* inverter trip.
VEARLY early 0 0
VTIMER timer 0 pwl(0 0 1u 0)
VWORD0 word0 0 0
VWORD1 word1 0 0
VWORD2 word2 0 0
VWORD3 word3 0 0
VWORD4 word4 0 0
VWORD5 word5 0 0
VWORD6 word6 0 0
VWORD7 word7 0 0
VWORD8 word8 0 0
VWORD9 word9 0 0
VWORD10 word10 0 0
VWORD11 word11 0 0
VWORD12 word12 0 0
VWORD13 word13 0 0
VWORD14 word14 0 0
BWORD wordline 0 v = v(word0) * v(xq.xrom.wl0) + v(word1) * v(xq.xrom.wl1) + v(word2) * v(xq.xrom.wl2)
+ + v(word3) * v(xq.xrom.wl3) + v(word4) * v(xq.xrom.wl4) + v(word5) * v(xq.xrom.wl5)
+ + v(word6) * v(xq.xrom.wl6) + v(word7) * v(xq.xrom.wl7) + v(word8) * v(xq.xrom.wl8)
+ + v(word9) * v(xq.xrom.wl9) + v(word10) * v(xq.xrom.wl10) + v(word11) * v(xq.xrom.wl11)
+ + v(word12) * v(xq.xrom.wl12) + v(word13) * v(xq.xrom.wl13) + v(word14) * v(xq.xrom.wl14)
BRELEASE release_source 0 v = v(early) * v(timer)
+ + (1 - v(early)) * 0.5 * (1 + tanh((v(wordline) - 0.5 * v(vdd)) / 0.05))
RRELEASE release_source release 1

XQ vdd 0 clk in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ d0 d1 d2 d3 sutel_quantizer

* Plain Newton iteration seldom finds the operating point with CLK low (only at fs_hot),
* so each run goes straight to gmin stepping, in steps of 3.
.option reltol=1e-3 trtol=1 klu noopiter gminfactor=3
.save v(vdd) v(d0) v(d1) v(d2) v(d3) v(xq.xrom.eval) v(release)
+ v(xq.xrom.x0) v(xq.xrom.x1) v(xq.xrom.x2) v(xq.xrom.x3) v(xq.xrom.x4) v(xq.xrom.x5) v(xq.xrom.x6) v(xq.xrom.x7)
+ v(xq.xrom.x8) v(xq.xrom.x9) v(xq.xrom.x10) v(xq.xrom.x11) v(xq.xrom.x12) v(xq.xrom.x13) v(xq.xrom.x14) v(xq.xrom.x15)
+ v(xq.xrom.wl0) v(xq.xrom.wl1) v(xq.xrom.wl2) v(xq.xrom.wl3) v(xq.xrom.wl4) v(xq.xrom.wl5) v(xq.xrom.wl6) v(xq.xrom.wl7)
+ v(xq.xrom.wl8) v(xq.xrom.wl9) v(xq.xrom.wl10) v(xq.xrom.wl11) v(xq.xrom.wl12) v(xq.xrom.wl13) v(xq.xrom.wl14) v(xq.xrom.wl15)
+ v(xq.t1) v(xq.t2) v(xq.t3) v(xq.t4) v(xq.t5) v(xq.t6) v(xq.t7) v(xq.t8) v(xq.t9) v(xq.t10) v(xq.t11) v(xq.t12) v(xq.t13) v(xq.t14) v(xq.t15)

* The run stops as CLK falls, so D is read 30 ns after CLK rises and just before it falls.
* Holding D past the next edge is left to the bubble and ramp benches, and halves the run.
.tran 1n 520n 0 20n

.control
set filetype=binary
.include late_cases.inc

* Every run makes a new current plot, so values kept from one run to the next are held in
* the constant plot or in variables, and each run's plot is destroyed once it is read.

* cases to run, the four marked for CI or every change under make late-sweep
let case_count = length(case_ci)
if $?late_sweep
  let case_run = case_ci * 0 + 1
else
  let case_run = case_ci
end

* tap 8 offsets of the bubble 1111110x0000000
let review_offset = vector(5) * 0
let review_offset[1] = 1e-5
let review_offset[2] = -1e-5
let review_offset[3] = 1e-4
let review_offset[4] = -1e-4
let review_count = length(review_offset)

let t_falls = 0
let order = 1
set push_at = 0

* review runs first, then an early and a delayed push of every chosen case
let run_index = 0
let run_count = review_count + 2 * case_count
while run_index lt run_count
  setplot const
  let active = 1
  let review = run_index lt review_count
  set review = $&review
  if review eq 1
    let offset = review_offset[run_index]
    set offset = $&offset
    set ones_low = 6
    set ones_high = 7
    let tap = 1
    while tap le 15
      if tap le 6
        alter vtap$&tap dc = 1.075
      else
        alter vtap$&tap dc = 1.125
      end
      let tap = tap + 1
    end
    let level = 1.1 + offset
    alter vtap8 dc = $&level
  else
    let case = floor((run_index - review_count) / 2)
    let delayed = run_index - review_count - 2 * case
    let active = case_run[case]
    set case = $&case
    set delayed = $&delayed
  end

  if review eq 0
    if active eq 1
      let changing = case_comparator[case]
      let old_line = case_old_line[case]
      let ones = case_ones_before[case]
      set ones_low = $&ones
      let ones = case_ones_after[case]
      set ones_high = $&ones
      set changing = $&changing
      set old_line = $&old_line

      * taps from the pattern before the change
      let mask = case_mask[case]
      let tap = 1
      while tap le 15
        let bit = mask % 2
        let mask = floor(mask / 2)
        if bit eq 1
          alter vtap$&tap dc = 1.075
        else
          alter vtap$&tap dc = 1.125
        end
        let tap = tap + 1
      end

      * tie, hold and push the changing comparator
      alter rtap$changing = 1e12
      alter rtie$changing = 1
      alter vselect$changing dc = 1
      if delayed eq 1
        set push = delayed
        alter vearly dc = 0
        alter vword$old_line dc = 1
      else
        set push = early
        alter vearly dc = 1
        let edge = $push_at + 10p
        set push_done = $&edge
        alter @vtimer[pwl] = [ 0 0 $push_at 0 $push_done 1 600n 1 601n 0 ]
      end
    end
  end

  if active eq 1
    run

    * EVAL window
    meas tran supply find v(vdd) at=10n
    let half = supply / 2
    meas tran eval_start when v(xq.xrom.eval)=$&half rise=1
    meas tran eval_end when v(xq.xrom.eval)=$&half fall=1
    if run_index eq 0
      set push_at = $&eval_start
    end

    * select nodes low just before EVAL ends
    let probe = eval_end - 50p
    let lines = 0
    let line = 0
    while line le 15
      meas tran select find v(xq.xrom.x$&line) at=$&probe
      if select lt half
        let lines = lines + 1
      end
      let line = line + 1
    end

    * codes after LE and before CLK falls, against the nearer reading
    let worst = 0
    foreach strobe 50n 519n
      meas tran bit0 find v(d0) at=$strobe
      meas tran bit1 find v(d1) at=$strobe
      meas tran bit2 find v(d2) at=$strobe
      meas tran bit3 find v(d3) at=$strobe
      let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
      let error = abs(code - $ones_low)
      if abs(code - $ones_high) lt error
        let error = abs(code - $ones_high)
      end
      if error gt worst
        let worst = error
      end
    end

    * falls of any T through mid-rail inside EVAL
    let samples = length(time)
    let t_prev = time[0,samples-2]
    let t_next = time[1,samples-1]
    let inside = (t_next ge eval_start) and (t_next le eval_end)
    let falls = 0
    let comparator = 1
    while comparator le 15
      let rail = v(xq.t$&comparator)
      let drop = (rail[0,samples-2] gt half) and (rail[1,samples-1] le half) and inside
      let falls = falls + floor(mean(drop) * length(drop) + 0.5)
      let comparator = comparator + 1
    end
    set run_falls = $&falls
    set run_order = 1

    if $review eq 1
      echo "review: tap 8 at IN + $offset V, code $&code, $&lines lines"
      echo "review_lines = $&lines"
      echo "review_error_lsb = $&worst"
    else
      * first rises of T and of the old word line between CLK rise and EVAL end
      * A rail that never rises gets a time past the end of the run.
      let window = (t_next ge 20n) and (t_next le eval_end)
      let rail = v(xq.t$changing)
      let up = (rail[0,samples-2] lt half) and (rail[1,samples-1] ge half) and window
      let slope = up * (rail[1,samples-1] - rail[0,samples-2]) + (1 - up)
      let t_rise = vecmin(t_prev + up * (half - rail[0,samples-2]) * (t_next - t_prev) / slope + (1 - up))
      let rail = v(xq.xrom.wl$old_line)
      let up = (rail[0,samples-2] lt half) and (rail[1,samples-1] ge half) and window
      let slope = up * (rail[1,samples-1] - rail[0,samples-2]) + (1 - up)
      let t_word = vecmin(t_prev + up * (half - rail[0,samples-2]) * (t_next - t_prev) / slope + (1 - up))

      * a delayed push must raise T inside EVAL after the old line has fired
      let in_order = t_rise lt eval_end
      if $delayed eq 1
        let in_order = (t_word lt t_rise) and (t_rise lt eval_end)
      end
      set run_order = $&in_order
      let rise_ps = (t_rise - eval_start) * 1e12
      let word_ps = (t_word - eval_start) * 1e12
      echo "late case $case $push: T$changing at $&rise_ps ps, WL$old_line at $&word_ps ps after EVAL start, code $&code, $&lines lines, order $&in_order"
      echo "late_lines = $&lines"
      echo "late_error_lsb = $&worst"

      alter rtap$changing = 2.5k
      alter rtie$changing = 1e12
      alter vselect$changing dc = 0
      alter vword$old_line dc = 0
      alter vearly dc = 0
    end

    * drop this run's plot and keep its totals
    destroy all
    setplot const
    let t_falls = t_falls + $run_falls
    if $run_order eq 0
      let order = 0
    end
  end
  let run_index = run_index + 1
end

echo "late_order = $&order"
echo "late_t_falls = $&t_falls"
.endc
.end
