# SUTEL design notes

Each entry is a failure met while the first cut was built, with its cause and the fix
that went in. Figures are from `signoff sim` runs of the schematic at tt unless stated.

## Simulation cost

Ten channel conversions (`ramp.sp` stopped at 10.25 us) took 30 s of CPU at tt with
`trtol=1` and a 20 ns step limit, about 320 time points a conversion, almost all of them
at the clock edges (a 100 ns step limit saved only 6 %). The benches were sized from that
figure. In the whole sign-off run on 8 cores, with eight ngspice runs at once, each run
took:

| Bench | Wall time of one run |
|---|---|
| ramp (141 conversions) | 535 to 711 s |
| bubble (56 conversions) | 194 to 274 s |
| meta (17 one-conversion runs) | 82 to 137 s |
| power (10 conversions, tt only) | 51 s |
| stb | 5 to 13 s |
| startup | under 2 s |
| offset | about 3.5 s a sample |

The ramp misses the 5 CPU-minute target for one bench at one corner, at about 9 minutes
at tt on a busy machine (7 minutes alone). Its cost is the fifteen comparators and the ROM
at every clock edge, and a looser `trtol` is not an option (see Benches below). The whole
`signoff run` took 724 s for the rows and 300 s for the planted fault, about 17 minutes.
The whole `bash .ci/run` on a clean clone, with an empty HOME, took 20 min 27 s, of which
the sign-off was 1192 s. After the front end gained its wire loads it took 19 min 37 s
(853 s for the rows and 286 s for the planted fault).

With the ROM and latches drawn and extracted, the whole `bash .ci/run` on a clean clone
took 45 min 28 s, past the 30-minute aim. The sign-off of signoff/sutel.toml took 1565 s
for the rows and 1009 s for the two planted faults, and signoff/sutel_rom.toml about
2 minutes. The time goes to the ramp: its five runs took 1159 to 1500 s each, against 535
to 711 s with the schematic ROM, because the extraction adds about 2,000 coupling
capacitors to every transient. The faults come after the rows and rerun the bubble bench
(497 to 624 s a corner) and the late bench (82 to 118 s) at every corner. Nothing was
changed to win the time back. The likely next steps are fewer coupling capacitors in the
ROM's netlist (merging those under 0.1 fF into capacitance to ground) and a cheaper
bubble bench for the gating fault to aim at.

With the model's benches and the gain-five fault, the whole `bash .ci/run` on a clean
clone of commit d4f6a1b took 76 min 29 s: 3168 s for the rows of signoff/sutel.toml,
1288 s for its three planted faults and about 1.5 minutes for signoff/sutel_rom.toml. The
sndr bench took about 50 s a sample, within its minute. The agreement bench took 1058 to
1349 s a corner, past its 10-minute aim, because its transistor ramp costs as much as the
ramp bench (1468 to 1709 s in the same run, eight runs at once). The agreement bench is
listed after the short benches, so it starts once the ramps are well under way. Listing
it first would shorten the wall time. The gain-five fault reruns the sndr row (15 runs,
471 s).

The following changes were made to bring CI toward 30 minutes. Each was measured with
one bench at one corner, the two runs side by side under `signoff sim` on the shared
machine, and CPU time is that of the whole `signoff sim` (about 10 s of it is the ROM's
extraction).

| Change | Run | Before | After |
|---|---|---|---|
| `.option klu` in the transient decks | ten conversions of the channel ramp at tt, 3,568 time points either way, D within 1 uV | 57.2 s CPU (Sparse) | 44.9 s CPU |
| comparator's dummy side trimmed (29 devices in place of 38) | the same ten conversions, KLU | 45.0 s CPU, 3,568 points | 44.9 s CPU, 3,490 points |
| one transistor ramp a corner, the agreement bench removed | CI run of this tree before the change | a ramp run (1067 to 1289 s) and an agreement run (1121 to 1372 s) a corner | one ramp bench a corner, 605 s at tt (566 s of transistor ramp, 37 s of block runs) |
| reference gating fault aimed at rom_lines | `signoff run signoff/sutel_rom.toml -j 3` | the bubble bench at five corners (322 to 534 s a run in CI) | whole configuration in about 5 minutes, its two faults 209 s |
| ramp one step longer, past +105 % | | 141 conversions | 142 conversions |
| model_agreement_mismatch | `signoff sim ... ramp --corner tt --samples 2 -j 2` | | two more ramp runs at tt, 1742 s of CPU for all three runs |

The trim of the dummy side saved no measurable time. KLU gave the same figures in the
bubble bench at tt (204 s of CPU), the meta bench at tt and the offset bench at tt (four
samples), and the same time for the offset bench. The meta and late benches keep Sparse
(see Benches below). The ramp bench is the longest bench, at about 600 s of CPU a run,
and is listed first so that its seven runs (five corners and two mismatch samples) start
first.

The whole `bash .ci/run` on a clean clone of commit a93918d, with an empty HOME, took
2539 s (42 min 19 s) on 8 cores and ended in SIGNOFF PASS for both configurations, against
76 min 29 s before. The rows of signoff/sutel.toml took 2096 s, its two faults 255 s, and
signoff/sutel_rom.toml about 150 s with its two faults. With eight runs at once the five
nominal ramp runs took 14 to 19 minutes each (15:29:56 to 15:48:47), against about 10
minutes for one ramp alone. signoff orders the runs by the rows that need them, so the two
mismatch ramps of model_agreement_mismatch, a project row after the locked rows, started
only at 15:50, after every offset and sndr sample, and ended the rows about 15 minutes later
on two busy cores. This is the first recorded attempt at the 30-minute aim. What still
costs it, in order: the seven ramp runs (about 600 s of CPU each), the queue position of
the two mismatch ramps, and the two configurations running one after the other.

The second attempt aimed at both the wall time and the CPU, which must stay near 9,000 s so
that a 2-core machine finishes CI in about 80 minutes. The two mismatch ramps moved to a
configuration of their own, signoff/sutel_agreement.toml, which `make signoff` runs with
two cores beside signoff/sutel.toml on the other six, followed in the same lane by
signoff/sutel_rom.toml. On fewer than six cores the three run one after the other. The
meta and late benches run under KLU, the gain-five fault reads the short frontend_gain row
in place of fifteen sndr runs, and the ramp and bubble decks take a 50 ns step limit (which
saved no measurable CPU). .ci/run now prints the CPU of every run, the shell's children's
user and system time over `make signoff`.

The whole `bash .ci/run` on a clean clone of commit 9539d32, with an empty HOME, took
1745 s (29 min 5 s) on 8 cores and ended in SIGNOFF PASS for all three configurations. The
sign-off took 1672 s of it and 11,936 s of CPU. The rows of signoff/sutel.toml took 1563 s
and its two faults 108 s (237 s and 255 s before), signoff/sutel_agreement.toml 934 s and
signoff/sutel_rom.toml about 6 minutes after it. The wall time met the 30-minute aim and
the CPU missed 9,000 s. With six to eight runs at once each ramp run took about 1,330 s of
CPU at tt (side by side with another, paired), against about 600 s alone. The tt
ramp's own ngspice log in that run gives 783 s of analysis time, so the 1,330 s is too high
(see the third attempt below). The spread of each bench's runs in the rows of
that run, from the first to the last file each run wrote (so a little short of each run's
time):

| Bench | Runs | Sum | Longest run |
|---|---|---|---|
| ramp | 5 | 4,699 s | 1,038 s |
| bubble | 5 | 1,597 s | 339 s |
| sndr | 15 | 1,051 s | 87 s |
| meta | 5 | 760 s | 184 s |
| offset | 150 | 626 s | 6 s |
| late | 5 | 291 s | 69 s |
| power | 1 | 74 s | 74 s |
| stb | 5 | 66 s | 19 s |
| frontend_gain | 5 | 52 s | 13 s |
| frontend_offset | 150 | 38 s | under 1 s |

With the two mismatch ramps, the seven ramp runs hold over half of the CPU and the bubble
bench another eighth. Both are long transients of the whole quantizer, whose matrix load at
the clock edges takes about three quarters of the time, so no solver option that keeps the
sampling edges accurate (see tool notes) cuts them much. A 2-core machine needs about
100 minutes at this CPU, inside CI's two hours but not the 80-minute aim. This is the second
recorded attempt, and ci_cpu stays in signoff/pending.

The third attempt looked for CPU inside the ramp's transient itself, on twenty conversions
of the channel at tt cut from the CI deck of 9539d32 (one ngspice run each, outside
signoff). The ramp spends its time points at the two clock edges: per conversion about 155
points in the 20 ns after CLK rises (decision, ROM and latches), 126 in the 20 ns after it
falls (fifteen comparators and the ROM reset together), about 10 at the stimulus step and
about 30 elsewhere, with 3.9 Newton iterations a point. `.option bypass=1` gave the same
8,889 points and 79.8 and 82.6 s of CPU against 82.8 s without it, so ngspice's device
bypass saves nothing here. Eight copies at once took 85 to 103 s each, and the same deck
took 126.7 s once while the layout checks of other work ran beside it, so a CPU figure read
on this machine moves by up to half with whatever else runs. The ramp logs of the 9539d32
CI give 783 to 962 s of analysis time for 58,124 to 68,789 points, against about 580 s for
one ramp alone. Looser tolerances at the edges are not an option: `trtol=2` or
`chgtol=1e-13` would cut 22 to 54 % of the points but triple or quadruple the error at the
sampling edge (1.07 and 1.34 mV against 0.33 mV, see tool notes), a third to a half of the
2.5 mV kick limit.

What the third attempt changed is the ROM's and latches' extraction in the channel's
benches. Of the ROM's 2,010 extracted capacitors, 1,532 couple two signal nets with under
1 fF each. `make reduced` now writes a copy of each extraction (layout/reduce_extraction.py)
in which every such coupling becomes a capacitor of the same value from each of its two nets
to VSS, so every net keeps its total capacitance, and signoff/sutel.toml and
signoff/sutel_agreement.toml simulate that copy (signoff's `extracted` key, which still
matches it against the schematic). The drawn-cells configuration keeps Magic's own netlist.
On the same twenty conversions, run side by side, the copy took 78.1 s of CPU against
97.4 s (20 % less), with a 0.1 fF limit 93.8 s. Every code was the same, and every
comparator's IN and REF at each sampling edge moved by at most 0.5 uV (0.9 uV between
the two). The meta bench at tt gave the same figures (split at EVAL start 0.0106 mV
against 0.0159 mV, held and late lines 1, errors 0).

The whole `bash .ci/run` on a clean clone of commit 25cf5b2, with an empty HOME, took
1837 s (30 min 37 s) on 8 cores and ended in SIGNOFF PASS for all three configurations,
with the ladder drawn and the drawn-cells configuration holding the comparator and the
ladder. The rows of signoff/sutel.toml took 1652 s and its two faults 92 s,
signoff/sutel_agreement.toml 979 s, and signoff/sutel_drawn.toml 312 s of rows and 293 s
of faults after it. The sign-off's runs took 12,951 s of CPU. The reduced ROM took about a
fifth off each channel transient, but the drawn ladder's netlist, the 170 ladder and offset
runs of the drawn-cells rows, its DRC and LVS of four cells and the comparator's layout
fault (a layout build and five offset runs) added more than that, and the wall time missed
the 30-minute aim by 37 s. This is the third recorded attempt. ci_cpu and ci_wall stand in
signoff/pending with these figures, and what costs them is, in order, the seven ramp runs,
the bubble bench and the drawn cells' runs. At this CPU a 2-core machine needs about 110
minutes (half the CPU, plus about 3 minutes of tests and layout), an estimate that was not
run, inside CI's two hours with about ten minutes to spare.

The whole `bash .ci/run` on a clean clone of commit 7e848ec (the rail implants widened, no
netlist changed), with an empty HOME, took 48 min 3 s on 8 cores and ended in SIGNOFF PASS
for all three configurations. The sign-off took 2769 s: the rows of signoff/sutel.toml
2669 s, which set it, and its two faults 94 s, with signoff/sutel_agreement.toml (1775 s)
and signoff/sutel_drawn.toml (432 s of rows, 305 s of faults) in the side lane. Its runs
took 20,869 s of CPU, 61 % more than in the run of 25cf5b2, though the tree's netlists and
benches are the same; the likely cause is a slower machine on the day, which was not
tested. At this CPU a 2-core machine would need about 177 minutes, an estimate that was not
run, past CI's two hours. ci_cpu and ci_wall keep the best figures above.

## Layout of the comparator and the ladder

The comparator is drawn by layout/sutel_comparator_layout.py and the ladder by
layout/sutel_ladder_layout.py, in the ROM's gdstk style. Figures in this section are from
`signoff sim` and `signoff run --only drc,lvs,pex` of working configurations that held the
new cell alone, unless stated.

**Comparator dummies counted as devices.** The input pair's end dummies have their gate on
VSS and both ends on DP or DN, so LVS keeps them. They were added to the schematic as XMD1
to XMD4, after every other device so that the other devices keep their mismatch draws in
the single-comparator benches.

**DRC of the first comparator.** Poly pads sat 0.01 um from their gates, the nwell did not
enclose the n-tap at the cell's edge, two mcons lay 0.145 um apart, and L-shaped li joins
left narrow tabs. The bars under the pads were made as tall as the pads, the nwell runs
0.2 um past both edges, one mcon became an li bridge, and the overlaps were extended. An
LVS short between DP and DN followed, from the DP reset drain's li column running into the
strip's DN contact. It now steps inward above the drain tracks.

**Systematic offset from one crossing a pair.** With OUTA and OUTB, and DP and DN, crossing
the centre line once each, the offset without mismatch was -0.28 mV at tt. Magic couples
shapes on one layer across several um (a met2 bridge 1.7 um from a met2 clock line picked
up 23 aF), and one crossing left about 50 aF more on OUTA and on DN. Bridges on met3 and
met4 made it worse (+250 aF). Each pair now crosses twice, the second crossing the mirror
image of the first with the upper and lower nets exchanged, between grounded met2 plates.
The imbalance is about 3 aF and the offset without mismatch 0.088 to 0.166 mV over the five
corners (0.0098 mV for the schematic).

**Offset spread of the first comparator.** Sixteen W 1.25 fingers with the paired tracks
side by side gave an offset sigma of 4.84 mV at tt and 5.29 mV at ss_hot over 30 samples,
against 2.25 mV for the schematic. Gate-offset sources added to the schematic, loaded with
the extracted capacitors, found two causes. The kit's mismatch model gives narrow fingers
more spread (26 % more threshold sigma for eight W 1.25 fingers than one W 10 device, 11 %
for four W 2.5), and the OUTA to OUTB and DP to DN couplings (2.3 and 1.8 fF) raised the
latch's share of the input-referred offset from 0.16 to 0.22 of its threshold error. The
fingers are now W 2.5 (two strips, A B B A and B A A B), the latch's NMOS one finger each,
and a grounded track runs between the tracks of each pair (1.50 and 1.43 fF). The sigma is
3.13 to 3.69 mV over the five corners, inside the 5 mV limit and over the 3 mV stretch.
Note that the same schematic gave 2.34 mV with another seed and 2.96 mV with its device
order reversed, so a 30-sample sigma moves by about a fifth with the draws. In the
clean-clone CI of commit 25cf5b2 the drawn-cells configuration gave 2.55 mV at tt on Magic's
netlist, and the channel's offset_sigma row 2.57 to 2.95 mV with the schematic comparator
(the drawn ladder ahead of it in the bench changed its draws). Two W 5 fingers
a device, one across each half, would lose less to the kit's narrow-finger spread and
carry fewer devices; that is the next layout step.

**Tied comparator resolved before EVAL.** With the drawn comparator the meta bench's split
at EVAL start was 1485 to 1492 mV in every tied run at tt and the late cases missed. Tying
IN to REF holds only an exactly symmetric netlist: in the schematic, 0.001 aF added to
comparator 8's OUTA gave a 7.7 mV split, 0.1 aF 766 mV and 1 aF 1634 mV, and no drawing
can match the two outputs, which must cross, to 0.01 aF. The meta bench now joins OUTA and
OUTB through 1 Ohm in every tied run, as it already did for the held runs (which became
the same runs and were dropped), and in the two late cases a bench switch holds comparator
8's join until the nudge starts. Every meta row was met at tt and ff_cold (`signoff sim
signoff/sutel.toml meta`, drawn comparator, split at EVAL start under 0.0001 mV).

**The drawn comparator in the channel's benches.** Magic extracts every finger, so the
drawn comparator carries 47 devices against the schematic's 37, and twenty channel
conversions took 167.8 s of CPU against 109.9 s with the schematic comparators (both with
the ROM's reduced copy). Merging each device's fingers in the channel's copy (same model,
terminals and length, widths and areas added; 31 devices) brought that to 104.4 s against
90.7 s run beside it, with every code the same and every comparator's input difference at
the sampling edges within 23 uV. With that copy in signoff/sutel.toml, the clean-clone CI
of commit f7f10e6 met every ramp, bubble, meta, offset and sndr row at the five corners:
kick 0.034 to 0.053 LSB, agreement 0 to 0.125 LSB, offset sigma 2.55 to 3.00 mV (2.71 mV
at tt, 30 samples a corner), and sndr 24.17 to 25.61 dB over the fifteen samples. The late
bench met its rows at four corners, but at tt it ran for over 12 minutes of CPU in its
eighth case without ending (69 s for the whole bench with the schematic), and at ff_cold
twelve of its operating points fell back to a transient one. Without `noopiter` every
operating point converged, but the transient still crawled (two cases in 12 minutes).
The CI was stopped, the channel's configurations keep the comparator's schematic, and the
finger merge was taken out again. The merged copy was the cause: with Magic's own netlist
of the drawn comparator in a working copy of signoff/sutel.toml, `signoff sim` of the late
bench met every late row at tt in about 61 s and at ff_cold in about 80 s, with no failed
operating point. The merge of the dummies (drain and source on one net) or of the areas is
the likely fault, and was not looked into further. What is left is the cost of Magic's
netlist in the long transients, about half as much again a ramp. The drawn comparator is
judged in signoff/sutel_drawn.toml alone, and signoff/pending holds the item. None of the
estimated wire loads lay inside the comparator or the ladder (the T and TB rails to the
ROM, the taps to the comparators, the clock tree and the input bus are still undrawn), so
none was removed.

**Block runs on the drawn netlists.** The first clean-clone CI with the drawn cells (commit
9075760, stopped after 14 minutes) failed the model's block runs in every ramp. The
threshold runs decouple each tap with the ladder's own tap capacitor subcircuit, which came
with the ladder's schematic and is not in a drawn ladder's netlist. They now include the
ladder file for it, as the front-end and comparator runs already did. The comparator's
noise run then failed at tt, because it probed the input device by its schematic name
(xm1) and Magic names devices by number. The run now finds the device with its gate on IN
in the netlist that it simulates, one finger where the pair is drawn in fingers. The sndr
bench at tt then gave 25.94 dB, with the drawn comparator deciding 1 mV in 1.44 ns after
CLK against 1.14 ns for the schematic in the CI of 9539d32, slower by the wiring on OUTA,
OUTB, DP and DN.

**Layout fault's build failed.** The first clean-clone CI with the drawn cells (commit
f7f10e6) refused the bit-line contact fault as "the fault's build failed": `make layout`
then also ran `signoff extract`, whose LVS match stops on exactly the fault that only LVS
may catch. The extraction and the reduced copies moved to their own target, `make reduced`,
which CI and the interlock fault (whose patch keeps layout and netlist matched) call, and
`make layout` only draws.

**Ladder metal spacing.** The ladder's first DRC failed met4.5b in Magic (483 markers) and
m4.5ab in KLayout (13). The tap wires passed 0.3 um from the MIM plates' fourth metal,
which is over 3 um wide and needs 0.4 um. The wires now keep 0.45 um.

**Implant short of the rail taps' ends.** Every supply rail's tap stopped 0.05 um from
its ends, and the rail's nsdm or psdm stopped at the ends of its metal, so the tap lay
0.05 um inside its implant where nsd.5a and psd.5a ask 0.125 um. A KLayout deck that holds
those rules found it in the comparator and the latch and in two more items, and the check
of tests/test_implant_enclosure.py, run on the layout of commit f2b3002, counts 8 places in
the comparator, 4 in the latch and 40 in the ROM. The kit's deck here has no implant
enclosure rule and Magic's rules did not flag it.
Each rail's implant now runs 0.125 um past its tap on every side, and the comparator's side
VSS rail likewise. The extracted netlists of all four cells are unchanged, byte for byte,
and the pytest case tests/test_implant_enclosure.py checks both rules on the drawn cells.

**Ladder rows at every corner.** The ladder bench never uses {vdd}, and `signoff sim`
refused it at several corners until each row gave its reason for naming them. The kit's
res_high_po spread is 2.06 %/sqrt(w l) on the body and 6.3 %/sqrt(w) on the head, 17.3
Ohm (0.69 %) for one unit, so tap 8 should show 0.35 mV of sigma. Over 30 samples at tt it
showed 0.29 mV, and the worst tap's 3 sigma error over the five corners was 1.06 mV
extracted (ff_cold) against the 2.5 mV limit.

## SUTEL5 groundwork

**SUTEL5: the StrongARM's offset at the preamps' output common mode.** SUTEL5's StrongARMs
take their inputs from preamp outputs at 1.37 to 1.69 V, where the 4-bit channel drives
them at 0.9 to 1.3 V. A working copy of the offset bench with IN, the ladder's ends and so
REF moved together to a common mode VCM (not committed, run with `signoff sim --at` on the
tree of commit 01af1ac, schematic comparator, drawn ladder, 30 fixed-seed samples, the same
draws at every VCM) gave this offset sigma. The 1.1 V row at ss_hot and sf_cold is the
offset_sigma row of the clean-clone CI of commit 25cf5b2, the same bench and draws:

| VCM | tt | ss_hot | sf_cold |
|---|---|---|---|
| 1.1 V | 2.67 mV | 2.86 mV | 2.59 mV |
| 1.4 V | 3.32 mV | | |
| 1.55 V | 4.15 mV | 5.87 mV | 4.42 mV |
| 1.7 V | 6.18 mV | | |

At 1.55 V the StrongARM's own offset is 1.6 times its figure at 1.1 V at tt and over 2 times
at ss_hot, where VDD is 1.7 V and the pair has the least headroom. Divided by a preamp gain
of 4 it gives about 1.0 to 1.5 mV at the ladder node, against the 0.63 mV that SUTEL5's
offset budget of 1.1 mV assumed, so SUTEL5's preamps need more gain, a lower output common
mode, or a larger pair before the array is sized.

## Comparator and clock phases

**Replica fell the wrong way after power-up.** The replica first had both gates at VDD and
a 25 % wider IN device. Its tail node floats up to 1.44 V while CLK is low, and the
larger drain capacitance of the wide side nearly cancels its larger current, so on the
first edge OUTB fell and EVAL never started. The REF device's gate now sits at VSS, so the
decision cannot go the other way.

**Phase delays four times too long.** Inverters with L = 2 um gave 1.9 ns a stage, so EVAL
started 8.5 ns after CLK and lasted 20 ns. The window chain now uses L = 1 um (5.4 ns for
ten stages).

**Tied comparator resolved before EVAL.** With EVAL 2.7 ns after CLK, a comparator with
IN and REF on one node had fully resolved when the ROM read it (split 1800 mV against the
100 mV of meta_held). Three attempts are recorded:

1. TD loaded by one NMOS gate (w 7, l 0.3) sized for T's capacitance: split 1800 mV.
2. TD loaded by a copy of T's load (three ROM gates and 15 fF of MIM for the rail's wire
   estimate). An edit removed the TD-side inverter in the same change, so this attempt
   was unbalanced and gave 1800 mV as well.
3. TD and TBD each loaded by a copy of T's and TB's loads, with the inverter restored:
   the outputs track each other to 1 mV until 21.2 ns, but the split still grows with a
   73 ps time constant and passes 100 mV 1.0 ns after CLK crosses mid-rail.

The timing fix came next: EVAL now starts two plain inverters after the replica, 0.65 ns
after CLK crosses mid-rail, when a 1/8 LSB decision is complete and a tied comparator was
within 10 mV of balance at tt (meta_held 0.5 to 7.3 mV). The first run at every corner
still missed at fs_hot (415 mV): there T lagged its copy TD by 60 mV while both buffers
swung, and that difference reached OUTA and OUTB through the buffers' Miller capacitance.

4. Each output now drives three equal inverters (OUTA to TI to TB to T, and OUTB to TDI to
   TBD to TD), with copies of TB's and T's ROM loads on TBD and TD. The rail loads sit two
   stages from the latch, and the split at EVAL start fell to 4.2 mV at fs_hot, 0.2 mV at
   tt and 0.1 mV at ff_cold (single runs of comparator 8 tied).

**Latches open before the next edge + 5 ns at ff_cold.** The first run at every corner
gave 15 hold mismatches in the ramp and 42 in the bubble bench at ff_cold, all at the
reading 5 ns after the next CLK rise: ten slow inverters ended EVAL, and so raised LE,
4.8 ns after the edge. Fourteen stages put LE at about 6.3 ns at ff_cold and 8.6 ns at tt.

**A late 1 selected a second line.** The first ROM had the interlock from X(L+1) only.
The second gave every stack interlocks from both neighbours, which the review of the first
cut then broke (next entry).

**A late 0 selected a second line.** With comparators 1 to 7 at one, 9 to 15 at zero and
comparator 8 within 10 uV of its threshold, D read 14 at tt and sf_cold. T8 came from OUTA
through an inverter with a mid-rail trip, and the StrongARM's outputs fall together at the
start of a decision, so T8 passed mid-rail 70 ps into EVAL and line 8 fired. Comparator 8
then decided 0, TB8 rose and line 6 fired too, since its interlocks looked only at lines
5 and 7. The earlier entry here said that a reading of 1 cannot turn back into 0; that
was wrong, because the pull toward 0 used to show it started only after T had passed
1.2 V. Two changes went in:

1. T is sensed from the split. S is an inverter of OUTA whose PMOS source is OUTB
   (nfet 0.42/0.15, pfet 1/0.15), so S stays high while both outputs fall together and
   T rises only after OUTB has risen back above OUTA by a PMOS threshold. A balanced
   comparator reads as a clean 0. The mirrored stage on OUTB drives copies of the ROM's
   loads on TB and T. A plain low-trip inverter was ruled out first: with a 0.4 V trip
   its pull-up is an NMOS at VGS = 0.4 V and T needs 8 ns at tt, 28 ns at ff_cold. The
   sense stage's delay after the split (sizing/delay.py, split_sense rows) is 35 ps at
   fs_hot to 79 ps at sf_cold, and the losing side rises only 10 mV.
2. Every line is interlocked by X(L-1), X(L-2) and X(L-3). A comparator that decides 1
   late can only add a line 1 to 3 above one that has fired (68 changes between allowed
   patterns, four classes), and that line's fallen select node holds it off.

After the change, `signoff sim` of the meta bench at tt on the schematic gave T under
1 mV at EVAL start, one line and zero code error for every tied comparator, and the
bubble bench one line and at most 1 LSB for all 56 patterns.

**Tied comparator resolved before EVAL once the ROM was drawn.** The first extraction of the
drawn ROM put the meta bench's split at EVAL start at 1.5 to 1.9 V at tt, ff_cold,
fast_hot_low, ss_hot_passive_low and ff_cold_passive_high (limit 100 mV). Two causes were
found with comparator 8 tied at ff_cold:

1. EVAL started 1.19 ns after CLK crossed mid-rail, against 0.65 ns on the schematic. The
   drawn EVAL net carries about 110 fF of wire, and the NOR that drove it through two
   series W 2 PMOS took 0.52 ns to raise it.
2. Each comparator's T and TB rails ran at minimum spacing beside the rails of the next
   comparators, with about 15 fF of coupling to each. The other comparators' rails swing
   before EVAL, and those kicks reached OUTA and OUTB through the TB driver, which was
   driven straight from S. The split reached 38 mV 0.7 ns after CLK with the coupling,
   and 1.8 mV with it replaced by capacitance to ground.

EVAL now comes from a NAND of EVS and the inverted EVD and an inverter with a W 4 PMOS
(0.9 ns after CLK at ff_cold, in a single ngspice run of the quantizer with comparator 8
tied and the ROM extracted), and each comparator's pair of rails runs between VSS
shields. With the NOR, EVAL start moved by about 0.2 ns with the code at tt, so the late
bench's early push, timed from its first run, could land before EVAL. In CI's late runs
EVAL start now moves by under 3 ps between runs at each corner. The crossing tracks inside each line row still couple about 5 fF between rails
of comparators three apart, so two inverters now sit between S and the TB driver, with
the same on the dummy side, and the rail drivers are W 1 and 2 for about 60 fF of rail.
The split at EVAL start at ff_cold fell to 0.025 mV (`signoff sim` of the meta bench,
extracted ROM and latches).

**Late cases too weak at the corners.** A 2 uA nudge 0.1 ns into EVAL lost to the
comparator's own drift at ss_hot, ff_cold and fs_hot in the first run at every corner.
The nudge is 10 uA.

**Dummy side trimmed.** The dummy side copied the isolation buffer, both rail drivers and
the ROM's loads on TB and T (15 transistors and two MIM capacitors), although S and SD stay
low until the split passes a PMOS threshold. A tied comparator regenerates any imbalance
between OUTA and OUTB, so the copy must hold SD to within a few uV of S through the
buffer's Miller capacitance. Three trims were tried with `signoff sim` of the meta bench
(extracted ROM and latches, comparator 8 tied where a single run is named):

| Dummy side | Split at EVAL start (meta_held, at most 100 mV) |
|---|---|
| full copy, before the trim | 0.016 mV at tt, 3.44 mV at fs_hot (CI run of d4f6a1b), 1.20 mV at fs_hot (single run) |
| MOS capacitors on SD copying the buffer's first gate | 33 mV at tt (single run), meta_late_resolved missed |
| first buffer inverter, MOS capacitors on SDN | 0.028 mV at tt, 0.124 mV at ss_hot, 63 mV at fs_hot with meta_late_resolved missed |
| both buffer inverters, MOS capacitors on SDI copying the rail drivers' gates | 0.016 mV at tt, 0.068 mV at ss_hot, 0.026 mV at ff_cold, under 0.0001 mV at sf_cold, 3.56 mV at fs_hot |

The last is kept: 6 dummy devices in place of 17, and 29 in the comparator in place of 38.
Every meta row was met at the five corners, and the late bench at fs_hot and ss_hot.

## Benches

**Wrong decisions from the solver.** With a 20 ns step limit and the default `trtol`, a
comparator with 60 mV of overdrive resolved the wrong way, because the solver stepped
across its regeneration. Every bench that clocks comparators sets `trtol=1`.

**KLU and benches with many operating points.** Under `.option klu` the meta and late
benches, which alter the taps and rerun a short transient many times, lost their
operating points. Two tied runs of the meta bench at ff_cold failed dynamic gmin and
source stepping, and one fell back to a transient operating point (51 s, against 36 s
with Sparse for the same two runs, and 45 s under KLU with `gminfactor=3`). With the
trimmed comparator the whole meta bench at ff_cold ended in "Transient op failed" in two
runs. The late bench needed true gmin stepping for each run at fs_hot and ss_hot and had
finished 3 of its 13 runs after 8.5 minutes, where Sparse finished all 13 in 52 s. Both
benches keep the Sparse solver. The ramp, bubble, power, ROM and latch benches solve their
one operating point under KLU, directly or by dynamic gmin stepping, and a short run of
the quantizer and of the channel found it so at all five corners.

The 1 mOhm tie beside the 1 TOhm tap resistor looked like the cause, and was not. With the
bench's behavioural sources removed, a 1 mOhm tie solved by dynamic gmin at ff_cold under
KLU, and with them in place and no tie at all KLU still failed gmin and source stepping.
The sources were the meta bench's hold across OUTA and OUTB, whose current read a node that
a voltage source set directly, and in the late bench the join and BPUSH reading such nodes.
Putting 1 Ohm in front of the control nodes mended ss_hot but not ff_cold. The meta bench's
hold is now a resistor altered between 1 TOhm and 1 Ohm, and the late bench's join a switch
(1 Ohm on, 1 TOhm off) with its controls reaching BPUSH through 1 Ohm. Both benches run
under KLU and go straight to gmin stepping in steps of 3, since plain Newton iteration
seldom finds their operating point with CLK low. The late bench ties through 1 Ohm. The
meta bench keeps its 1 mOhm tie, because at 1 Ohm the free comparator amplifies the kick
current's drop across the tie: the split at EVAL start grew to 21 to 27 mV at ff_cold and
meta_late_resolved missed, with Sparse as with KLU. `signoff sim` of both benches at all
five corners (schematic, ROM and latches extracted) gave every discrete figure as before,
meta_held within 0.005 mV of its old value (3.569 mV at fs_hot), and T rising within 3 ps
for the early push and 24 ps for the delayed push. The interlock fault still fails
late_lines at tt (2 lines, 7 LSB). CPU per run, under a load of six to seven runs:

| Bench | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| meta, Sparse | 226 s | 279 s | 351 s | 306 s | 266 s |
| meta, KLU | 145 s | 173 s | 257 s | 220 s | 161 to 235 s |
| late, Sparse | 76 s | 84 s | 125 s | 102 s | 88 s |
| late, KLU | 49 s | 48 s | 57 s | 89 s | 55 s |

`make late-sweep` at tt took 541 s against about 780 s and wrote the same page.

**Planted fault off its context.** The comment on the lead capacitors was rewritten, and
tests/faults/gain_five.patch, whose context holds that comment, then applied with `patch`
only at fuzz 1 and not with `git apply`. The patch was made again against the new text.

**CPU figure missing from the ramp's log.** `rusage totcputime` printed nothing in
ngspice-45, so the ramp's log carried no CPU time. The deck now asks for `rusage time
traniter tranpoints`, which prints the time with the iteration and point counts.

**Step limit of the ramp and bubble decks.** A 50 ns step limit in place of 20 ns took 8.7 %
fewer time points in the ramp at tt (44,681 against 48,922), with every transition, code
and hold reading equal and the kick at 0.0440 LSB against 0.0445 LSB. The bubble bench at
tt and ss_hot gave the same 56 patterns. The CPU did not move measurably (ramp 1328 against
1334 s, bubble 395 against 390 s, side by side), because the matrix load at the clock
edges takes most of the time. The 50 ns limit is kept, since the tool notes measured it
closer to a reltol=1e-4 reference at the sampling edge.

**The gain-five fault on a short bench.** The planted gain of five was caught by the sndr
row, which reran fifteen sndr runs of about 50 s. A project row, frontend_gain, now reads
the front end's gain from the block run that sets the model's gain, within 3.96 to 4.04
(1 % moves full scale by 0.16 LSB). Nominal gains were 3.99966, 4.00073, 3.99953, 3.99942
and 4.00505 at tt, ss_hot, ff_cold, sf_cold and fs_hot, and the fault reads 4.999 to
5.011. The fault's five runs took 51 s of CPU in all.

**Comments that disagreed with the circuit.** Three comments gave inverter trips that a DC
sweep at tt contradicts: the replica's decision detect trips at 0.97 V (written 0.4 V),
the word-line inverter at 0.83 V (0.7 V) and the latch's bit-line sense at 0.68 V
(0.55 V). The ROM's stack comment said that a balanced comparator reads as one, where every
meta run read it as zero. Each comment now gives the measured value.

**Control-language traps.** A node named `le` cannot be probed, because `le` is an
operator. A vector substituted into a node name must be written `{$name}`, and a file name
such as `stb_clk$clk_high.raw` is read as a variable with a modifier, so the stb bench names
its two records in an if. A negative
number inside an `alter` vector is read as a subtraction unless it is in parentheses.

**Comparator kick.** The tap recovers from the sampling kick faster than the isolated IN
node, so comparators far from their threshold see up to 0.5 LSB of differential kick.
That kick cannot move their decision. The ramp bench now reports the kick only for
comparators within 1 LSB of their threshold, over the 0.8 ns integration window
(0.074 LSB at tt). The first run at every corner still gave 0.137 LSB at ff_cold and
0.119 LSB at fs_hot against the 0.1 LSB budget, because the tap recovers through the
ladder faster than IN through its 50 kOhm. REF now has the same 50 kOhm and 1 pF isolation
as IN: a ten-conversion ramp at ff_cold went from 0.129 to 0.080 LSB, and the offset sigma
at tt from 2.68 to 2.29 mV.

**Bench common mode above its range.** The channel sources tied INN to 25 mV through 1 Ohm
and drove the shunt current into INP, so INN rose with the current and the mean of INP and
INN was 55 mV at mid-scale and 85 mV at full scale, outside the 0 to 50 mV range, while the
comments said 25 mV. The shunt is now two 5 Ohm halves whose centre sits on 25 mV, and
ISHUNT runs from INN to INP, so the common mode is 25 mV at every code. The channel benches,
the front end's offset bench and its block run all use this shunt. In `signoff sim` of the
front end's offset bench at tt (30 samples, schematic) INP read 50.03 mV and INN 0.03 mV at
mid-scale, and the offset sigma was 3.50 mV. The common-mode deck still converts at 0 and
50 mV.

**Raw files through spicelib.** The hand-written raw file reader was replaced by spicelib,
which reads every value of the binary and ASCII files of the raw file tests. spicelib alone
read several damaged files without a word: a stray line in the header, a misnumbered
vector entry, bytes after a binary block, a header that promises one point more than the
first of two plots holds, and an ASCII file cut inside its last number. sutel/rawfile.py
therefore still checks the header line by line and measures the data block against the
announced points before spicelib reads the values, and every test that refuses a
truncated, garbled or missing file was kept.

## Front end

**No wire loads in the front end.** The difference amplifier placed no estimated wire
capacitance on its inner nets. It now puts 5 fF on each OTA input and on the bias line,
from spice/sutel_wires.spice, and the stb bench repeats them. Phase margin moved from
65.6 to 65.3 deg at tt and from 62.1 to 61.9 deg at ff_cold.

**Bias diode on the wrong node.** VBP sat at 0 V and the reference ran at 20 uA. The
diode-connected PMOS now sits on the N2 branch.

**No model for a 30 um PMOS.** pfet_01v8 at w 0.42, l 30 has no bin (the kit stops near
20 um). The start-up pull-up is three w 0.5, l 20 devices in series, at 0.2 uA.

**Start-up pull-up too strong.** One w 0.5, l 20 device drew 0.65 uA. The three-device
stack replaced it.

**Comments after a device line.** Text after an instance was read as more node or model
names, so the cell was refused. Comments are on lines of their own.

**Shared mismatch draws in multiplied devices.** The OTA's tail (m=4), its second stage's
source (m=28) and the bias mirror (m=8, with the start-up sink at m=2) each drew one
device's mismatch for all their copies, because the kit scales its draw by the instance's
mult parameter and not by m. That overstated the spread of the currents that they set.
Each now carries mult equal to m, so its single draw has the sigma of the whole area. A
deck of twenty m=4 instances with mult=1 and twenty with mult=4 (tt_mm, one seed) gave
0.81 % and 0.33 % current sigma, close to the factor of two expected. The front end's
offset sigma at tt moved from 3.48 to 3.50 mV (`signoff sim` of frontend_offset, 30
samples, schematic, run with the centred shunt as well), since the pair and the mirror set
it and neither is multiplied.

**Low crossover and margin.** The first sizing crossed at 1.6 MHz with 56.7 deg, because the
fifteen 50 kOhm and 1 pF branches are half capacitive near 3 MHz and gm6 was 226 uS. A
short, wide second stage (372 uS), a smaller Cc and a larger Rz gave 65.6 deg at 2.9 MHz.

**Second stage short at sf_cold.** With 26 units the source gave 17.5 uA where the bias
falls to 0.67 uA. It is 28 units (18.8 uA).

**OTA offset.** A w 1, l 2 mirror gave about 2.5 mV of input offset sigma. It is w 2,
l 4 (about 1.7 mV, estimated from the kit's coefficients), at a cost of 2 deg of margin.

**Front-end offset took one mismatch sample under the SNDR limit.** The first model runs
gave 21.8 dB at tt and 22.2 dB at sf_cold for mismatch sample 1, against 25.1 to 25.7 dB
for samples 2 and 3 (`signoff sim ... sndr --samples 3`). In that sample OUT sat 21 mV
(0.84 LSB) under nominal at zero input, so the full-scale sine clipped at code 0. A DC
run of the sample gave 1.6 mV of OTA offset (8 mV at OUT) and a 2 % mismatch between the
two R2/R1 ratios (13 mV at OUT). The kit's res_high_po body mismatch is 2.06 % / sqrt(W L),
0.5 % for the W 0.35 unit. The unit is now W 1.41, L 215.6 (0.12 %). Its 33 fF of poly
capacitance took the phase margin at ff_cold from 61.9 to 56.3 deg, and 72 fF lead
capacitors across R2 bring it to 68.4 deg (71.5 at tt, 74.3 at ss_hot, 71.9 at sf_cold,
70.4 at fs_hot). Sample 1 then gave 23.8 dB at tt and 23.9 dB at sf_cold, with OUT 10.5 mV
under nominal. A mirror load of four times the area took it only to 24.2 dB, for 7 deg of
margin, and was not kept.

**Slow operating point at ff_cold.** With the comparators latched the stb bench spent
30 s in gmin stepping. `rshunt=1e12` brought it to 10 s, and the bench now checks the
operating point before it trusts the AC result, because ngspice gives one after a failed
operating point.

**stb control script.** Plot names cannot be built from a variable, a loop counter kept in
a vector is lost when the plot changes, `<` in `let` is a redirection, and the current
injection ratio is i/(1 - i). Each was fixed in the bench.

**Front-end offset took fs_hot samples close to the SNDR limit.** The sndr bench over 30
fixed-seed samples at fs_hot, on the sizing above (model), gave 22.998 to 25.591 dB, with
sample 26 under 23 dB and five samples under 24 dB. The front end's output at zero input
had a sigma of 7.3 mV over those samples, and every sample under 24 dB sat at least 9.7 mV
from nominal, so the full-scale sine clipped at one end. The frontend_offset bench
(benches/frontend_offset.sp, the difference amplifier alone with the channel's load and
sources, OUT - VREF - 4 (INP - INN) at mid-scale) now holds the output offset to 4.5 mV
sigma over 30 samples at every corner, so that 13 mV is about 3 sigma. Before the change it
gave, on the schematic with 30 samples:

| Corner | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Offset sigma, W 20 L 2 pair, W 2 L 4 mirror | 7.62 mV | 7.67 mV | 7.45 mV | 7.74 mV | 7.35 mV |

Four times the gate area on the pair alone (W 40 L 4) or on the mirror alone (W 4 L 8)
each gave 6.09 mV at tt on the same seeds. The pair and the mirror therefore gave about
5.3 mV each at OUT and the gain network's ratio about 1.5 mV. The attempts are listed with
the offset sigma at tt (30 samples) and the phase margin of the stb bench (worse clock
phase). Cc and the lead capacitors are MIM squares of the side given (6 um is 77 fF, 10 um
0.21 pF, 12 um 0.30 pF, 13 um 0.35 pF, 14 um 0.40 pF, 16 um 0.52 pF, from the kit's area
and perimeter coefficients).

| Pair | Mirror | Cc | Lead capacitors | Offset sigma, tt | Phase margin |
|---|---|---|---|---|---|
| W 40 L 4 | W 4 L 8 | 10 um | 6 um | 3.80 mV | not run |
| W 60 L 4 | W 4 L 12 | 10 um | 6 um | 2.95 mV | 27.7 deg tt, 19.8 deg ff_cold |
| W 60 L 4 | W 2 L 4 | 10 um | 6 um | 5.70 mV | 38.1 deg tt |
| W 20 L 2 | W 4 L 12 | 10 um | 6 um | | 59.0 deg tt |
| W 60 L 4 | W 2 L 4 | 10 um | 10, 12, 14 um | | 55.3, 63.7, 69.8 deg tt |
| W 60 L 4 | W 2 L 8 | 10 um | 14 um | 3.48 mV | 64.3 deg tt, 56.8 deg ff_cold |
| W 60 L 4 | W 2 L 12, W 3 L 12, W 4 L 12, W 2 L 16 | 10 um | 14 um | 2.97, 2.96, 2.95, 2.80 mV | 58.8, 57.6, 56.7, 54.2 deg tt |
| W 60 L 4 | W 2 L 8 | 12 um | 16 um | 3.48 mV | 73.6 deg tt, 66.7 deg ff_cold |
| W 40 L 4 | W 1 L 16 | 10 or 12 um | 8 or 10 um | 3.31 mV | 38.6 to 52.9 deg ff_cold |
| W 40 L 4 | W 1 L 16, tail doubled | 14 or 16 um | 8 or 10 um | | no operating point at tt |
| W 80 L 4 | W 2 L 8 | 12 um | 16, 18 um | 3.29 mV | 59.1, 61.3 deg ff_cold |
| W 60 L 4 | W 2 L 8 | 14 um | 13 um | 3.48 mV | 71.2 deg tt, 64.4 deg ff_cold (kept) |

The pair's 0.96 pF of gate capacitance (ngspice operating point at tt) at PLUS and MINUS
lags the feedback through R1, which took the margin from 71.5 to 38.1 deg at tt. Lead
capacitors that keep R1 C_in = R2 C_f hold the feedback ratio flat past the crossover, and
the PLUS side keeps its copy. The pair's higher gm and the lead capacitors raised the
crossover (4.2 to 4.9 MHz at ff_cold), so Cc grew to bring it back. The mirror's pole sets
how far its area can grow: every L 12 um mirror cost 5 to 8 deg against L 8 um. With the
tail current doubled to move that pole up, the W 1 L 16 mirror needed so much more gate
voltage than N6 that the operating point was lost. The pair runs at gm/ID 16.7 and the
mirror at 7.5 (ngspice operating point at tt).

**Lead capacitors halved the front end's bandwidth.** The sizing first kept (12 um Cc,
16 um lead capacitors) met every row but put a signal pole at 1/(2 pi R2 C_f), 1.5 MHz at
tt, where the front end had 3.6 MHz. Its sndr run at fs_hot over 10 samples gave 24.483 to
25.707 dB (model). An AC run of the difference amplifier with the channel's load (a scratch
deck from benches/frontend_offset.sp with an AC source on the shunt current, not kept)
gave the trade between bandwidth and margin with the W 60 L 4 pair and W 2 L 8 mirror:

| Cc | Lead capacitors | Bandwidth at tt | Phase margin at ff_cold |
|---|---|---|---|
| 12 um | 16 um | 1.49 MHz | 66.7 deg |
| 15 um | 13 um | 1.67 MHz | 66.5 deg |
| 14 um | 13 um | 1.83 MHz | 64.4 deg |
| 13 um | 13 um | 2.00 MHz | 62.1 deg |
| 14 um | 12 um | 2.00 MHz | 61.1 deg |
| 13 um | 12 um | 2.20 MHz | 58.7 deg |
| 12 um | 12 um | 2.43 MHz | 56.2 deg |

A W 40 L 4 pair moves the trade by about 0.4 MHz (2.61 MHz at tt with 59.1 deg at
ff_cold), for 3.87 mV of offset sigma at tt. The sndr bench with no mismatch at ss_hot,
the slowest corner, gave 26.005 dB before the change, 25.551 dB with 14 um and 13 um and
25.866 dB with 13 um and 12 um (model). The kept sizing is 14 um Cc and 13 um lead
capacitors, for 9 deg of margin over the specification's 55 deg at ff_cold, at a cost of
about 0.45 dB of SNDR at ss_hot.

After the change (pair W 60 L 4, mirror W 2 L 8, Cc 0.40 pF, 0.35 pF lead capacitors), on
the schematic:

| Corner | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Offset sigma, 30 samples | 3.48 mV | 3.47 mV | 3.45 mV | 3.65 mV | 3.29 mV |
| Phase margin, both clock phases | 71.2 deg | 76.9 deg | 64.4 deg | 73.2 deg | 66.7 deg |
| Loop crossover | 1.93 MHz | 1.56 MHz | 2.51 MHz | 1.56 MHz | 2.44 MHz |
| Closed-loop bandwidth (scratch AC run) | 1.83 MHz | 1.32 MHz | 2.66 MHz | 1.43 MHz | 2.46 MHz |
| Same before the change | 3.57 MHz | 2.72 MHz | 4.91 MHz | 2.82 MHz | 4.68 MHz |
| Gain at 450 kHz against DC | -0.11 dB | -0.29 dB | -0.01 dB | -0.19 dB | -0.04 dB |
| Output offset at mid-scale, no mismatch | -1.10 mV | -1.84 mV | -0.72 mV | -0.64 mV | -2.71 mV |

The longer mirror moved the systematic offset at fs_hot from -1.69 to -2.71 mV (Y now sits
0.17 V above X there), which is small against the sigma. The second stage and its 28 bias
units were not changed, so the slew current into the load and R2 is as before, and the
first stage slews Cc at 9.5 V/us at tt. bias_startup was unchanged (0.674 uA at sf_cold).

With the kept sizing the sndr bench at fs_hot (model, block runs on the schematic with the
ROM and latches extracted) gave 24.375 to 25.655 dB over 10 fixed-seed samples (median
25.40 dB, none under 24 dB), with the front end's output at zero input at 3.38 mV sigma.
Samples 1 to 3 gave 24.375, 25.655 and 25.585 dB. The lowest, sample 1, sat 6.1 mV under
the median output at zero input. `make sndr-yield` on the tree of commit 945893d, which also
holds the comparator's rail loads, the model's late-decision deadline and the threshold
deck's mismatch order, ran 30 fixed-seed samples at tt and fs_hot (model, generated table
in sweeps/sndr_yield.md). Every sample met 23 dB: at tt 24.698 to 25.813 dB with a median of
25.410 dB, and at fs_hot 24.644 (sample 6) to 25.648 dB with a median of 25.215 dB. At sf_cold, the corner with the lowest SNDR in the CI run, the same 30 samples gave 24.248 to 25.677 dB (median 24.998 dB, `signoff sim` of the sndr bench on commit fe89e42, model). The
same bench before the change gave 22.998 dB at worst at fs_hot, with a median of 24.93 dB. With the gain-five patch applied, the sndr bench at tt with no mismatch gave
15.657 dB and a gain of 5.0002, so that planted fault is still caught.

## Model

The model (sutel/model.py) takes every parameter from block runs made by its own bench
at the same corner and sample: the front end and ladder (sutel/frontend_runs.py), the
fifteen thresholds bisected together in the quantizer (sutel/threshold_runs.py), and one
comparator's decision times, sampling instants and noise (sutel/comparator_runs.py).

**Threshold bisection on the default step.** With ngspice's default step control the
quantizer deck put offsets up to 3.6 mV away from a 10 ps step limit. It runs with
`trtol=0.5`, which gave the same fifteen offsets as the 10 ps limit for a mismatch sample
at a quarter of the time points.

**Regeneration is not one exponential.** A fit of t = t0 + tau ln(1 V / v) over 1 mV,
0.1 mV and 10 uV missed by 110 ps at sf_cold, where decisions took 0.92, 1.65 and 2.70 ns
(150 ps per e-fold at 1 mV, 460 ps below 30 uV). The model now reads the decision time
from the measured curve at 3, 1, 0.1 and 0.01 mV, straight between points on ln v, and
tau is only the slope between the two smallest.

**Comparator runs loaded T and TB far more lightly than the channel.** The fixture of the
model's comparator runs (sutel/comparator_runs.py) and of the offset bench put three ROM
gates and the 5 fF wire estimate on T, and on TB two W 0.42 L 0.3 gates of a stack that the
ROM no longer has. The drawn ROM's extraction puts 54.6 fF on T8 and 48.2 fF on TB8 inside
the array, 14.7 fF of it between the two rails, and the comparator's rail drivers (W 1 and 2)
were sized for that. In the fixture T rose 46 ps after TB, against about 320 ps in the
quantizer, so the model placed every decision 0.37 ns too early at tt and 0.48 ns too early
at ss_hot. A 1 mV decision at ss_hot came 0.41 ns ahead of EVAL in the model and comes
0.07 ns after EVAL start with the channel's loads, and the model counted almost no late
decisions.

Both fixtures now place one subcircuit, sutel_rail_load (spice/sutel_rail_load.spice). It
holds comparator 8's extracted rail capacitance with the T8 to TB8 coupling as a capacitor
between the rails, the five W 1 L 0.15 gates that T8 and TB8 drive in the ROM (XMT of line 8,
XMD1 of line 9 and XMD2 of line 10 on T8, XMU2 of line 6 and XMU1 of line 7 on TB8), and the
5 fF wire estimate to the ROM's edge. The same load stands for every tap, including the
sampling-instant runs at taps 1 and 15, whose rails carry 41 to 48 fF. Those runs read T
4.4 ns after the edge, so the rail load does not move them. The pytest cases check the gates
against the ROM's netlist and that neither fixture places loads of its own. Keep the coupling
between the rails: lumped to VSS it let T rise 60 ps early.

The new fixture was checked against the quantizer in single ngspice runs at tt with
comparator 8 3 mV above its tap, the ROM and latches extracted (times from CLK crossing
mid-rail, S the split-sense output):

| Circuit | S rises | TB falls after S | T rises after TB | T rises after CLK |
|---|---|---|---|---|
| quantizer, comparator 8 | 509 ps | 228 ps | 324 ps | 1060 ps |
| old fixture | 509 ps | 128 ps | 46 ps | 683 ps |
| sutel_rail_load | 509 ps | 224 ps | 322 ps | 1055 ps |
| sutel_rail_load with the coupling to VSS | 509 ps | 228 ps | 259 ps | 996 ps |

The sndr bench was run at tt and ss_hot before (tree of commit 5917f38) and after the
change, nominal with no mismatch (`signoff sim signoff/sutel.toml sndr --corner X
--samples 0`), and the offset bench with 30 fixed-seed samples:

| Figure (model unless stated) | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| decide_1mv_ns, T after CLK for 1 mV | 0.771 | 1.143 | 1.007 | 1.484 |
| eval_start_ns (quantizer, unchanged) | 1.090 | 1.090 | 1.419 | 1.419 |
| tau_ps | 85.06 | 85.06 | 96.81 | 96.86 |
| late_decisions, of 61,440 comparator decisions | 7 | 259 | 2 | 277 |
| undecided_decisions | 0 | 0 | 0 | 0 |
| sndr_db, SUTEL encoder | 25.883 | 25.805 | 26.005 | 25.878 |
| nand_sndr_db | 25.883 | 25.883 | 26.006 | 26.006 |
| offset sigma, 30 samples (schematic) | 2.249 mV | 2.249 mV | 2.521 mV | 2.521 mV |
| transition_error_lsb (agreement bench, model against a transistor ramp) | 0 | 0.125 | 0.125 | 0.125 |

The "before" agreement figures are from the CI run of commit d4f6a1b, and the "after" ones
from `signoff sim signoff/sutel.toml agreement --corner X -j 1` (16.5 minutes a corner on
one core). Every decision under about 2 mV of overdrive now finishes inside EVAL in the
model at both corners, and a 1/8 LSB decision (3.1 mV) still finishes before it. The model
holds a late comparator's line off, because the line below has already fired, so SUTEL
keeps the lower code while the NAND encoder reads the final pattern and its SNDR does not
move. The model's ramp now puts every transition at k + 0.1375 LSB, one ramp step later
than the k + 0.0125 LSB that it gave before at tt and ss_hot (the model's ramp alone,
built from the block runs of each tree). The transistor ramp gives k + 0.0125 LSB for
every transition at tt, so the tt agreement went from 0 to one step on all fifteen. At
ss_hot it gives k + 0.1375 LSB for t3 to t11 and k + 0.0125 LSB for the others, so the
worst error stays at one step, now on t1, t2 and t12 to t15 instead of t3 to t11. Both are
within the specification's 0.3 LSB. The sndr row's worst case, fs_hot sample 1, fell from
23.58 dB in the CI run to 23.37 dB (`signoff sim signoff/sutel.toml sndr --corner fs_hot`,
three samples, NAND encoder 23.59 dB), still above the specification's 23 dB. The offsets
are the same in every sample to the bench's 19.5 uV bisection step, because T is read 14
ns after the edge.

**Late decisions were held off from EVAL start.** The model called a decision late when
T crossed mid-rail after EVAL start, and then held its line off. The ROM does not work that
way. TB falls about 0.32 ns ahead of T and cuts the stack of the line below, which needs
about 0.68 ns after EVAL start to pull its select node through mid-rail at tt. Single
ngspice runs of the quantizer at tt (ROM and latches extracted, IN set above tap 8 so that
comparators 1 to 7 read one and comparator 8 decides late) gave:

| IN above tap 8 | TB8 falls | EVAL rises | T8 rises | Select node that falls |
|---|---|---|---|---|
| 0.2 mV | 977 ps | 1103 ps | 1298 ps | X8, at 2006 ps |
| 0.1 mV | 1036 ps | 1103 ps | 1356 ps | X8, at 2058 ps |
| 0.05 mV | 1094 ps | 1103 ps | 1414 ps | X8, at 2111 ps |
| 0 (comparator 8 reads zero) | | 1101 ps | | X7, at 1777 ps |

Times are from CLK crossing mid-rail. Line 8 fired alone even with T8 rising 0.31 ns after
EVAL start, where the model kept code 7. Once the rail loads were right, the model counted
these decisions as late and put every transition one ramp step late.

A one that arrives after EVAL start now selects its own line when its TB falls before the
deadline, which is EVAL start plus the time that a selected line's select node takes to
fall through the word-line inverter's trip. Only a one whose TB falls later is late, and
the line below holds it off as before. A comparator still balanced at EVAL end is
undecided, and the NAND encoder still reads the final pattern. Both parts of the deadline
come from block runs at the same corner and sample:

- The comparator timing deck measures TB falling beside T rising at each overdrive, with
  the rail load, and the model reads the TB curve as it reads the T curve.
- The quantizer deck times line 0's select node (X0) in its second conversion, whose low
  ends select line 0, from EVAL start to the trip. The trip is found in the first
  conversion on a copy of the word-line inverter driven by a 20 ns ramp, because a DC sweep
  would solve the whole quantizer at every point. The copy gave 0.842 V at tt and 0.835 V
  at ss_hot, against 0.837 V and 0.827 V from a DC sweep of the inverter alone.

The deck fails if a comparator reads one at its low end, since line 0 is then not the
selected line. Line 0 is somewhat slower than a line in the middle of the array. Its gates
on the constants are tied to VDD, so the inner nodes of its stack charge through X before
EVAL, while a middle line's stack waits for its own comparators. In single runs of the deck's
first two conversions at tt, X0 passed 0.9 V 0.78 ns after EVAL start, against 0.68 ns for
X7 in the table above, so the
deadline is about 0.1 ns late for a middle line. That does not matter here, because the TB
curve reaches the deadline only at an overdrive of about 3 nV at tt and well under 1 nV at
ss_hot (extrapolated from the 10 uV point at 0.196 and 0.223 ns a decade). Line 15, which the first
conversion selects, would be a worse choice. Its T rises just before EVAL, before the inner
nodes of its stack have charged, and it fell through the trip 0.22 ns after EVAL start.

The sndr bench was run nominal with no mismatch (`signoff sim signoff/sutel.toml sndr
--corner X --samples 0 -j 1`, 50 s each) and the agreement bench at both corners
(`signoff sim signoff/sutel.toml agreement --corner X -j 1`, 15.1 minutes at tt and 17.1 at
ss_hot on one core). The "before"
figures are the "after" ones of the entry above (tree of commit 236d798).

| Figure (model unless stated) | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| tb_lead_1mv_ps, T behind TB at 1 mV in the comparator fixture | | 322.1 | | 401.4 |
| wordline_trip_v, copy of the word-line inverter | | 0.8418 | | 0.8345 |
| select_fall_ns, EVAL start to X0 through the trip | | 0.8199 | | 1.2591 |
| deadline_ns, latest TB fall after CLK (before: EVAL start, on T) | 1.0895 | 1.9094 | 1.4186 | 2.6778 |
| late_decisions, of 61,440 comparator decisions | 259 | 0 | 277 | 0 |
| undecided_decisions | 0 | 0 | 0 | 0 |
| sndr_db, SUTEL encoder | 25.805 | 25.883 | 25.878 | 26.006 |
| nand_sndr_db | 25.883 | 25.883 | 26.006 | 26.006 |
| transition_error_lsb (agreement bench, model against a transistor ramp) | 0.125 | 0 | 0.125 | 0.125 |

The model's ramp now puts every transition at k + 0.0125 LSB at both corners, and the SUTEL
encoder's SNDR equals the NAND encoder's. At tt the transistor ramp gives the same levels.
At ss_hot it still gives k + 0.1375 LSB for t3 to t11, so the worst error stays at one
step, now on t3 to t11 instead of t1, t2 and t12 to t15. That step is not a late decision,
since the model counts none, and its cause was not looked into in these runs.

The sndr row's worst case, fs_hot sample 1, rose from 23.37 dB to 23.586 dB, equal to the
NAND encoder (`signoff sim signoff/sutel.toml sndr --corner fs_hot -j 2`, three mismatch
samples from 23.586 to 25.553 dB, no late decisions in any). The copy of the word-line
inverter gave 0.950 to 0.980 V in those samples, a spread from its own mismatch, and the
deadline stayed between 2.003 and 2.023 ns after CLK.

**No flat noise floor at sf_cold.** The comparator's input-referred density was still
falling at the top of the band, so no floor could be read. The estimate is now the
density integrated from 1 kHz up to the noise bandwidth 1/(2 t_int), flicker included.
It is an estimate from .noise at a static operating point (CLK held where the tail
conducts and the latch has not yet regenerated), because ngspice has no periodic noise
analysis. In the CI run of commit d4f6a1b it gave 0.67 mV rms at tt and 1.11 mV at sf_cold
without mismatch, and up to 1.67 mV in a mismatch sample at sf_cold.

**Model phase at 450 kHz.** The model first took the front end's lag from the 50 % point
of a small step (43 ns at tt). Against 64 transistor conversions at 453 kHz (the sine
check at tt, schematic with the ROM and latches extracted), 11 codes
differed by 1. The lag is now the phase delay of the closed-loop response at 450 kHz
(37 ns at tt), and 2 codes differ. The isolation RC on IN (52 ns at tt) is a filter in the
model, not a delay, since a step lands about 36 ns before the edge and a sine about
52 ns.

**Model amplitude at 450 kHz.** The model then put a single pole at the measured -3 dB
frequency and a pure delay for the rest of the phase, which gave -0.26, -0.49 and -0.41 dB
at 450 kHz at tt, ss_hot and sf_cold, where the AC run gave -0.11, -0.29 and -0.19 dB. The
closed loop is second order, with a Q of 0.61 to 0.70, so one pole cannot give both the
amplitude and the phase. The block run now reads the amplitude at 450 kHz against 10 kHz
from the same AC response as the phase delay, and the model's front end is a two-pole loop,
H = 1/(1 - (f/f0)^2 + j f/(Q f0)), with f0 and Q solved from both. It needs no separate
delay, and away from 450 kHz it follows the AC run (at tt -0.73 dB and -49.1 deg at 1 MHz
against a measured -0.66 dB and -48.6 deg). Each 5 ns step is the exact response to a
straight line between grid points, with the slope clipped at the measured slew rates.

| Corner | Amplitude at 450 kHz | Phase delay | f0 | Q |
|---|---|---|---|---|
| tt | -0.103 dB | 132.45 ns | 1.865 MHz | 0.652 |
| ss_hot | -0.284 dB | 173.13 ns | 1.516 MHz | 0.611 |
| sf_cold | -0.184 dB | 165.21 ns | 1.517 MHz | 0.645 |
| ff_cold | -0.011 dB | 96.43 ns | 2.383 MHz | 0.700 |
| fs_hot | -0.037 dB | 102.30 ns | 2.327 MHz | 0.675 |

The figures are from `signoff sim signoff/sutel.toml sndr --samples 0` at each corner (block
runs of the schematic, ROM and latches extracted). The nominal SNDR moved from 26.031 to
25.931 dB at tt and from 25.548 to 25.922 dB at ss_hot (model).

**Transistor check at 450 kHz.** `make sine-check` runs 64 conversions of a 453.1 kHz
full-scale sine (29 cycles) through the whole channel, with the ROM and latches extracted,
after two conversions to settle, at tt and ss_hot (nominal, no mismatch), and the model of
the same corner at the same sample instants without its noise term. On the tree of commit
d4f6a1b, and again on the tree of commit 945893d after the front end's bandwidth fell from
3.6 to 1.8 MHz at tt and 2.7 to 1.3 MHz at ss_hot:

| Corner | Tree | SNDR, transistors | SNDR, model | Largest code difference | Codes that differ |
|---|---|---|---|---|---|
| tt | d4f6a1b | 25.49 dB | 26.10 dB | 1 | 5 of 64 |
| ss_hot | d4f6a1b | 25.84 dB | 26.11 dB | 1 | 3 of 64 |
| tt | 945893d | 26.09 dB | 26.14 dB | 1 | 3 of 64 |
| ss_hot | 945893d | 25.87 dB | 25.78 dB | 1 | 6 of 64 |

A 64-sample SNDR is coarse, and each code that differs moves it by a few tenths of a dB.
Every difference is of one code, so the model follows the slower front end's gain and phase
at 450 kHz.

The check now also runs two fixed-seed mismatch samples at tt and at ss_hot, the corner
with the least SNDR margin, each against the model built from that sample's own block
runs. On the tree of commit 6f32ef0 (`make sine-check`, schematic with the ROM and latches
extracted, model with the two-pole front end and the thresholds bisected at their own
taps):

| Run | SNDR, transistors | SNDR, model | Codes that differ by 1 | Old model on the same record |
|---|---|---|---|---|
| tt | 26.11 dB | 26.09 dB | 1 of 64 | 26.14 dB, 4 codes |
| tt sample 1 | 24.83 dB | 25.00 dB | 2 of 64 | 24.54 dB, 3 codes |
| tt sample 2 | 25.41 dB | 25.28 dB | 1 of 64 | 25.15 dB, 5 codes |
| ss_hot | 25.72 dB | 26.05 dB | 6 of 64 | 25.78 dB, 7 codes |
| ss_hot sample 1 | 24.30 dB | 24.29 dB | 4 of 64 | 24.43 dB, 9 codes |
| ss_hot sample 2 | 24.91 dB | 25.07 dB | 4 of 64 | 24.47 dB, 6 codes |

No code differs by more than 1, and the model lies within -0.13 to +0.17 dB of the
transistors at tt and -0.00 to +0.33 dB at ss_hot. On a 64-conversion record one code
moved by 1 changes the SNDR by 0.58 to 0.82 dB (the median of each run) and by up to
1.57 dB, so the record cannot tell the model from the transistors more finely than about
one code, and every gap above is within it. At ss_hot every differing code is the model's
one higher, which points to thresholds about 0.06 to 0.09 LSB higher on transistors than
in the model, the same direction as the ramp's one-step lag on t3 to t11 at that corner.
Its cause was not looked into. The front end's DC levels are measured with CLK held low,
which is one candidate.

**SNDR's least margin at ss_hot.** The yield was first run at tt and fs_hot only, with
sf_cold added as the CI run's lowest corner. The sndr bench over 30 samples at ss_hot then
gave 23.513 to 25.638 dB, with sample 15 at 23.513 dB, 0.51 dB over the specification's
23 dB, so ss_hot and not sf_cold had the least margin. `make sndr-yield` now runs every
corner. On commit 6f32ef0, with the two-pole front end, the thresholds bisected at their own
taps, the centred shunt and mult on the multiplied devices, every one of the 150 samples
gave at least 24 dB (sweeps/sndr_yield.md, model):

| Corner | Range | Median | Lowest sample |
|---|---|---|---|
| tt | 24.723 to 25.782 dB | 25.343 dB | 26 |
| ss_hot | 24.142 to 25.736 dB | 25.166 dB | 15 |
| ff_cold | 24.596 to 25.692 dB | 25.181 dB | 26 |
| sf_cold | 24.657 to 25.769 dB | 25.320 dB | 15 |
| fs_hot | 24.324 to 25.545 dB | 25.071 dB | 6 |

ss_hot sample 15 is still the lowest of all. `make sndr-loss` rebuilt its model from the
block record that the sndr bench wrote, reproduced its 24.142 dB, and removed each error
in turn (sweeps/sndr_loss.md). Its comparator offsets cost the most: all fifteen together
are worth 1.78 dB, comparator 15 at +9.2 mV alone 0.71 dB and comparator 1 at -7.0 mV
0.35 dB. The front end's response at 450 kHz is worth 0.57 dB and the isolation RC on IN
0.40 dB, both mostly through the smaller sine, and the noise 0.05 dB. The front end's
offset (+1.5 mV from VREF in this sample) and gain error, the late decisions, the skew and
the slew are each worth under 0.03 dB. With every error removed the model gives 25.590 dB,
the ideal quantizer's figure on this sine, which spans exactly 16 LSB and so gives
25.596 dB rather than 25.84 dB.

The lowest samples of every corner now meet 24 dB, so no circuit was changed for the SNDR.
The lever that remains is the comparators' input pair. Its area sets the offsets that
hold most of the loss and the offset_sigma stretch figure (2.25 mV at tt against 3 mV), and
it also sets the kick, the decision time and the balance of a tied comparator, so it is to
be sized with the comparator's drawn, common-centroid layout and not alone.

**A looser trtol for the agreement ramp.** To bring the agreement bench toward its
10-minute aim, twelve conversions around transition 8 at tt were run with the extracted ROM
at several options. `trtol=7` took half the time but gave code 10 where `trtol=1` gave 7
and 8, and `trtol=3` gave the same codes for only 28 % less time. The agreement ramp keeps
the ramp bench's `trtol=1`, and the bench stays past its aim.

**Ramp count in the first agreement run.** The first agreement run at tt failed after its
transistor ramp, because it expected 140 whole conversions where the record holds 141,
as the ramp bench reads it. The check now expects one conversion a step.

**Mismatch draws differed between the threshold deck and the channel.** The first run of
model_agreement_mismatch (`signoff sim` of the ramp bench at tt, two samples, schematic
with the ROM and latches extracted) missed with 0.375 LSB in sample 1 and 0.5 LSB in
sample 2, against 0 without mismatch. The model's transitions 6, 7 and 10 of sample 1 lay
0.375 LSB from the transistors', in opposite directions, which common mode cannot do.
ngspice draws each device's mismatch in netlist order, and the threshold deck placed the
quantizer first where the channel places the front end and ladder ahead of it, so the
comparators of one sample got other draws in the two decks. The threshold deck now places
idle copies of the front end and ladder ahead of the quantizer, and the tap decoupling
after it. The same run then gave 0.125 LSB in both samples (13 of 15 transitions equal in
sample 1) and 0 LSB without mismatch. The new draws left the sndr row met: 24.15 to
25.53 dB at tt and 24.02 to 25.50 dB at fs_hot over the three samples (`signoff sim` of
the sndr bench, model).

**Every threshold bisected at mid-scale.** The pass of the entry above does not show that the
model carries a sample's thresholds. The ramp reads each transition on its 1/8 LSB grid, so
the row fails only when a transition is three steps (9.4 mV at the ladder) off, against
thresholds that spread by 2.3 mV sigma. The threshold deck also held its one IN at
mid-scale and moved the taps, so every comparator was bisected at the mid-scale common
mode, where the channel decides comparator k with IN near tap k. Offset bench copies at
taps 1, 8 and 15 gave -2.334, -2.568 and -2.803 mV for sample 2 at tt. The deck now builds,
at run time, a copy of the quantizer from the text of spice/sutel_quantizer.spice in which
each isolation branch on IN has its own feed, with every instance in its order, so the
draws stay the channel's. Feed k sits at tap k plus the trial. The run fails if the
quantizer's text holds any other use of IN or a branch is missing or out of order. For
sample 2 at tt the old deck with IN at tap 1's level gave comparator 1 at -2.656 mV and with
IN at tap 13's level comparator 13 at 8.281 mV (5.781 mV at tap 1's level), and the new
deck gives -2.656 and 8.594 mV, within one step of its 0.31 mV resolution. The ramp's
transition_error_lsb stayed at 0, 0.125 and 0.125 LSB for the nominal run and samples 1
and 2 at tt (`signoff sim signoff/sutel.toml ramp --corner tt --samples 2`), with every
transition where it was. The remaining one-step errors sit where the model's static level
lies 0.003 to 0.035 LSB under a grid boundary.

**Sampling instants ahead of the edge.** A step on IN flips the decision when it lands
36 ns before the CLK edge at tt, because of the isolation. The comparator's own instant is
that time plus the isolation's delay, 0.08 to 0.17 ns after the CLK crossing, and the skew
across the array is under 0.1 ns.

## Crossings

`make crossings` (commit 945893d, generated table in crossings/RESULTS.md) ran the shortest
bench of each block once at the crossings of the specification's ranges, with the ROM and
latches from their extraction and every other block from its schematic, after the front end
gained its wider input pair, longer mirror and 0.35 pF lead capacitors. The front end's
offset bench was added to the crossing runs. Every row was met.

| Figure (row, limit) | slow_cold | fast_hot_low | ss_hot_passive_low | ff_cold_passive_high |
|---|---|---|---|---|
| Corner | ss, 1.7 V, -40 C, high | ff, 1.7 V, 105 C, low | ss, 1.7 V, 105 C, low | ff, 1.9 V, -40 C, high |
| bias_ua (bias_startup, at least 0.5) | 0.702 | 1.277 | 1.385 | 0.661 |
| pm_deg, worse clock phase (phase_margin, at least 55) | 73.0 | 67.8 | 66.4 | 73.9 |
| front-end offset sigma, 30 samples, mV (frontend_offset_sigma, at most 4.5) | 3.59 | 3.34 | 3.25 | 3.68 |
| comparator offset sigma, 30 samples, mV (at most 5, stretch 3) | 2.16 | 2.76 | 2.52 | 2.12 |
| total_uw (power_tt is stated at tt only) | 56.5 | 105.9 | 98.2 | 61.0 |
| bubble: lines, worst error, hold mismatches | 1, 1 LSB, 0 | 1, 1 LSB, 0 | 1, 1 LSB, 0 | 1, 1 LSB, 0 |
| meta: split at EVAL start, mV (meta_held, at most 100) | 0.0001 | 0.073 | 0.059 | 0.022 |
| meta: lines, error, held lines, held error, t_falls | 1, 0, 1, 0, 0 | 1, 0, 1, 0, 0 | 1, 0, 1, 0, 0 | 1, 0, 1, 0, 0 |
| meta: late cases resolved, lines, error | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |

The phase margins at the passive crossings were 63.4 to 66.4 deg in the first crossings
run (commit ea6cc78), before the gain network's units were widened and given lead
capacitors. They are now 66.4 to 73.9 deg.

The common-mode deck converted the centre of every code at 0 mV and 50 mV of input common
mode with no code error at tt and slow_cold. VOUT lay within 0.066 LSB of each code centre.

Power at fast and hot at low supply is 105.9 uW, over the 100 uW stretch goal, which like
the 200 uW limit is stated at tt, where the channel draws well under both (see the results
in the README). This is recorded and not listed as pending.

**Meta failed at three crossings after the first extraction.** The first crossings run
with the drawn ROM missed meta_held (1.66 to 1.88 V) and meta_late_resolved at
fast_hot_low, ss_hot_passive_low and ff_cold_passive_high, and ff_cold missed as well.
This is the EVAL delay and rail coupling described under Comparator and clock phases,
and the run above is the one after the fix.

## Late-decision sweep

`make late-sweep` (generated table in sweeps/late_sweep.md) ran all 68 late changes at
both push times, 136 one-conversion runs a corner, at tt and ss_hot with the ROM and
latches extracted. All 272 runs selected one line, with a code within 1 LSB of the nearer
reading, T rising inside EVAL (after the old word line for a delayed push), and no T
falling through mid-rail inside EVAL. The bubble 1111110x0000000 with comparator 8 at 0,
+-10 uV and +-100 uV from its threshold gave one line and at most 1 LSB at both corners.
Each corner took about 13 minutes on one core.

## Reference impedance

The first estimate of the reference source impedance counted only the 6.5 uA into VREF,
and gave 0.26 LSB at 1 kOhm and under 0.03 LSB at 100 Ohm. The ladder also draws 10 uA from
VREFH. `make reference-impedance` ran the common-mode deck at tt on the tree of commit
945893d with 50 Ohm, 100 Ohm and 1 kOhm on both references (schematic, ROM and latches
extracted). Code 15's threshold moved by -0.026, -0.057 and -0.587 LSB, with the span at
399.17, 398.35 and 384.20 mV. At 1 kOhm the centre of code 14 read 15 at both common modes,
so the target exits non-zero there. The datasheet keeps 100 Ohm as the largest source
impedance, now with the measured 0.06 LSB.
