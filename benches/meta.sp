* SUTEL quantizer with one comparator held metastable
.include ../spice/sutel_quantizer.spice
.include ../spice/sutel_ladder.spice

* supply, clock and input
VDD vdd 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 20n 1n 1n 499n 1u)
RCLK clk_source clk 50
VIN in_source 0 1.1
RIN in_source in 500

* taps through a ladder-like source, each with its own tap capacitor
* RTIE joins a comparator's isolated IN and REF nodes while that comparator is tied. The tie
* must stay at 1 mOhm, because the free comparator amplifies the kick current's drop across
* it: a 1 Ohm tie put 23 mV of split at EVAL start at ff_cold and lost the late case.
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

* resolution nudge on comparator 8, off until the late cases
* A positive current drains OUTA and pushes the comparator toward one.
INUDGE xq.xc8.outa 0 pwl(0 0 1u 0)

* bench stimulus on the comparators' outputs, not part of the quantizer
* RHOLD is altered to 1 Ohm to join OUTA and OUTB, which holds the tied comparator at its
* mid level through EVAL. Tied inputs alone hold only an exactly symmetric netlist: the
* drawn comparator's 0.1 mV of systematic offset resolves it fully before EVAL. A B source
* switched by a voltage-source node made KLU lose the operating point, so the join is a
* plain resistor.
RHOLD1 xq.xc1.outa xq.xc1.outb 1e12
RHOLD2 xq.xc2.outa xq.xc2.outb 1e12
RHOLD3 xq.xc3.outa xq.xc3.outb 1e12
RHOLD4 xq.xc4.outa xq.xc4.outb 1e12
RHOLD5 xq.xc5.outa xq.xc5.outb 1e12
RHOLD6 xq.xc6.outa xq.xc6.outb 1e12
RHOLD7 xq.xc7.outa xq.xc7.outb 1e12
RHOLD8 xq.xc8.outa xq.xc8.outb 1e12
RHOLD9 xq.xc9.outa xq.xc9.outb 1e12
RHOLD10 xq.xc10.outa xq.xc10.outb 1e12
RHOLD11 xq.xc11.outa xq.xc11.outb 1e12
RHOLD12 xq.xc12.outa xq.xc12.outb 1e12
RHOLD13 xq.xc13.outa xq.xc13.outb 1e12
RHOLD14 xq.xc14.outa xq.xc14.outb 1e12
RHOLD15 xq.xc15.outa xq.xc15.outb 1e12

* comparator 8's join for the late cases, released when the nudge starts
.model bench_hold sw vt=0.9 vh=0.1 ron=1 roff=1e12
VLATE late 0 pwl(0 0 1u 0)
SLATE xq.xc8.outa xq.xc8.outb late 0 bench_hold

XQ vdd 0 clk in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ d0 d1 d2 d3 sutel_quantizer

* Plain Newton iteration seldom finds the operating point with CLK low (only at fs_hot),
* so each run goes straight to gmin stepping, in steps of 3.
.option reltol=1e-3 trtol=1 klu noopiter gminfactor=3
.save v(vdd) v(d0) v(d1) v(d2) v(d3) v(xq.xrom.eval)
+ v(xq.xrom.x0) v(xq.xrom.x1) v(xq.xrom.x2) v(xq.xrom.x3)
+ v(xq.xrom.x4) v(xq.xrom.x5) v(xq.xrom.x6) v(xq.xrom.x7)
+ v(xq.xrom.x8) v(xq.xrom.x9) v(xq.xrom.x10) v(xq.xrom.x11)
+ v(xq.xrom.x12) v(xq.xrom.x13) v(xq.xrom.x14) v(xq.xrom.x15)
+ v(xq.xc1.outa) v(xq.xc1.outb) v(xq.t1)
+ v(xq.xc2.outa) v(xq.xc2.outb) v(xq.t2)
+ v(xq.xc3.outa) v(xq.xc3.outb) v(xq.t3)
+ v(xq.xc4.outa) v(xq.xc4.outb) v(xq.t4)
+ v(xq.xc5.outa) v(xq.xc5.outb) v(xq.t5)
+ v(xq.xc6.outa) v(xq.xc6.outb) v(xq.t6)
+ v(xq.xc7.outa) v(xq.xc7.outb) v(xq.t7)
+ v(xq.xc8.outa) v(xq.xc8.outb) v(xq.t8)
+ v(xq.xc9.outa) v(xq.xc9.outb) v(xq.t9)
+ v(xq.xc10.outa) v(xq.xc10.outb) v(xq.t10)
+ v(xq.xc11.outa) v(xq.xc11.outb) v(xq.t11)
+ v(xq.xc12.outa) v(xq.xc12.outb) v(xq.t12)
+ v(xq.xc13.outa) v(xq.xc13.outb) v(xq.t13)
+ v(xq.xc14.outa) v(xq.xc14.outb) v(xq.t14)
+ v(xq.xc15.outa) v(xq.xc15.outb) v(xq.t15)
.tran 1n 1030n 0 20n

.control
set filetype=binary

* tie and hold each comparator in turn, the others one LSB either side
* Runs 16 and 17 resolve comparator 8 late. Totals are kept in variables, because every run
* makes a new current plot.
set t_falls = 0
foreach tied 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  if $tied gt 15
    let k = 8
  else
    let k = $tied
    alter rhold$&k = 1
  end
  let j = 1
  while j le 15
    if j lt k
      alter vtap$&j dc = 1.075
    else
      alter vtap$&j dc = 1.125
    end
    let j = j + 1
  end
  alter rtap$&k = 1e12
  alter rtie$&k = 1e-3

  * resolve comparator 8 toward one from a reading of zero
  if $tied eq 16
    alter @vlate[pwl] = [ 0 1.8 $nudge_at 1.8 $nudge_rise 0 1u 0 ]
    alter @inudge[pwl] = [ 0 0 $nudge_at 0 $nudge_rise 10u $nudge_end 10u $nudge_off 0 ]
  end

  * resolve comparator 8 toward zero
  * It cannot be read as one first, because T passes the ROM's threshold only after the
  * StrongARM has committed, and a committed latch holds against hundreds of uA.
  if $tied eq 17
    alter @vlate[pwl] = [ 0 1.8 $nudge_at 1.8 $nudge_rise 0 1u 0 ]
    alter @inudge[pwl] = [ 0 0 $nudge_at 0 $nudge_rise (-10u) $nudge_end (-10u) $nudge_off 0 ]
  end

  run

  * EVAL window and the tied comparator at its start
  meas tran supply find v(vdd) at=10n
  let half = supply / 2
  meas tran eval_start when v(xq.xrom.eval)=$&half rise=1
  meas tran eval_end when v(xq.xrom.eval)=$&half fall=1
  set tied_index = $&k
  meas tran out_a find v(xq.xc{$tied_index}.outa) at=$&eval_start
  meas tran out_b find v(xq.xc{$tied_index}.outb) at=$&eval_start
  meas tran t_start find v(xq.t$&k) at=$&eval_start
  meas tran t_end find v(xq.t$&k) at=$&eval_end
  let split = abs(out_a - out_b) * 1000
  if $tied eq 8
    let nudge = eval_start + 0.1n
    set nudge_at = $&nudge
    let nudge = eval_start + 0.15n
    set nudge_rise = $&nudge
    let nudge = eval_start + 1.15n
    set nudge_end = $&nudge
    let nudge = eval_start + 1.2n
    set nudge_off = $&nudge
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

  * falls of any T through mid-rail inside EVAL, and commits of comparator k inside EVAL
  let samples = length(time)
  let later = time[1,samples-1]
  let inside = (later ge eval_start) and (later le eval_end)
  let falls = 0
  let j = 1
  while j le 15
    let rail = v(xq.t$&j)
    let drop = (rail[0,samples-2] gt half) and (rail[1,samples-1] le half) and inside
    let falls = falls + floor(mean(drop) * length(drop) + 0.5)
    let j = j + 1
  end
  let total = $t_falls + falls
  set t_falls = $&total
  let rail = v(xq.t$&k)
  let t_rises = (rail[0,samples-2] lt half) and (rail[1,samples-1] ge half) and inside
  let t_rises = floor(mean(t_rises) * length(t_rises) + 0.5)
  let rail = v(xq.xc{$tied_index}.outa) - v(xq.xc{$tied_index}.outb)
  let zero_commits = (rail[0,samples-2] lt half) and (rail[1,samples-1] ge half) and inside
  let zero_commits = floor(mean(zero_commits) * length(zero_commits) + 0.5)

  * codes after LE, before CLK falls, after the next edge
  let worst = 0
  foreach strobe 50n 519n 1025n
    meas tran bit0 find v(d0) at=$strobe
    meas tran bit1 find v(d1) at=$strobe
    meas tran bit2 find v(d2) at=$strobe
    meas tran bit3 find v(d3) at=$strobe
    let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
    let error = abs(code - k + 0.5) - 0.5
    if error gt worst
      let worst = error
    end
  end

  if $tied le 15
    echo "comparator $&k: T $&t_start V at EVAL start, code error $&worst LSB, $&lines lines"
    echo "code_error_lsb = $&worst"
    echo "lines = $&lines"
    echo "split_mv = $&split"
    echo "t_level_v = $&t_start"
    echo "held_lines = $&lines"
    echo "held_error_lsb = $&worst"
    alter rhold$&k = 1e12
  end
  if $tied gt 15
    if $tied lt 18
      * The nudge must have resolved the comparator inside EVAL, toward one with T rising
      * through mid-rail, toward zero with OUTA above OUTB by half the supply.
      if $tied eq 16
        let resolved = t_rises gt 0
      else
        let resolved = zero_commits gt 0
      end
      echo "late case $tied: T $&t_start V at EVAL start, $&t_end V at EVAL end, $&lines lines"
      echo "late_resolved = $&resolved"
      echo "late_t_start_v = $&t_start"
      echo "late_lines = $&lines"
      echo "late_error_lsb = $&worst"
      alter @inudge[pwl] = [ 0 0 1u 0 ]
      alter @vlate[pwl] = [ 0 0 1u 0 ]
    end
  end

  alter rtap$&k = 2.5k
  alter rtie$&k = 1e12
  destroy all
end
echo "t_falls = $t_falls"
.endc
.end
