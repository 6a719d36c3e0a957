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
first. A whole `bash .ci/run` has not been run on this tree, so the effect on the
76-minute total is not measured.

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

**Transistor check at 450 kHz.** `make sine-check`, on the tree of commit d4f6a1b, ran 64
conversions of a 453.1 kHz full-scale sine (29 cycles) through the whole channel, with the ROM and latches extracted,
after two conversions to settle, at tt and ss_hot (nominal, no mismatch), and the model of
the same corner at the same sample instants without its noise term:

| Corner | SNDR, transistors | SNDR, model | Largest code difference | Codes that differ |
|---|---|---|---|---|
| tt | 25.49 dB | 26.10 dB | 1 | 5 of 64 |
| ss_hot | 25.84 dB | 26.11 dB | 1 | 3 of 64 |

A 64-sample SNDR is coarse, and each code that differs moves it by a few tenths of a dB.
Every difference is of one code.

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
sample 1) and 0 LSB without mismatch, so bisecting each comparator at its own common mode
was not needed. The new draws left the sndr row met: 24.15 to 25.53 dB at tt and 24.02 to
25.50 dB at fs_hot over the three samples (`signoff sim` of the sndr bench, model).

**Sampling instants ahead of the edge.** A step on IN flips the decision when it lands
36 ns before the CLK edge at tt, because of the isolation. The comparator's own instant is
that time plus the isolation's delay, 0.08 to 0.17 ns after the CLK crossing, and the skew
across the array is under 0.1 ns.

## Crossings

`make crossings` (commit ea6cc78, generated table in crossings/RESULTS.md) ran the shortest
bench of each block once at the crossings of the specification's ranges, with the ROM and
latches from their extraction and every other block from its schematic. Every row was met.

| Figure (row, limit) | slow_cold | fast_hot_low | ss_hot_passive_low | ff_cold_passive_high |
|---|---|---|---|---|
| Corner | ss, 1.7 V, -40 C, high | ff, 1.7 V, 105 C, low | ss, 1.7 V, 105 C, low | ff, 1.9 V, -40 C, high |
| bias_ua (bias_startup, at least 0.5) | 0.702 | 1.277 | 1.385 | 0.661 |
| pm_deg, worse clock phase (phase_margin, at least 55) | 65.7 | 64.1 | 63.4 | 66.4 |
| offset sigma, 30 samples, mV (at most 5, stretch 3) | 2.16 | 2.76 | 2.52 | 2.12 |
| total_uw (power_tt is stated at tt only) | 59.9 | 111.2 | 101.0 | 65.1 |
| bubble: lines, worst error, hold mismatches | 1, 1 LSB, 0 | 1, 1 LSB, 0 | 1, 1 LSB, 0 | 1, 1 LSB, 0 |
| meta: split at EVAL start, mV (meta_held, at most 100) | 0.0001 | 0.064 | 0.054 | 0.021 |
| meta: lines, error, held lines, held error, t_falls | 1, 0, 1, 0, 0 | 1, 0, 1, 0, 0 | 1, 0, 1, 0, 0 | 1, 0, 1, 0, 0 |
| meta: late cases resolved, lines, error | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |

The common-mode deck converted the centre of every code at 0 mV and 50 mV of input common
mode with no code error at tt and slow_cold. VOUT lay within 0.042 LSB of each code centre.

Power at fast and hot at low supply rose from 99 uW in the first crossings run to 111 uW
after the isolation buffers, stronger rail drivers and the drawn ROM's wire capacitance
went in. The 100 uW stretch goal and the 200 uW limit are stated at tt, where the channel
draws well under both (see the results in the README), so this is recorded and not
listed as pending.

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
