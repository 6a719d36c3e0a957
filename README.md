# SUTEL

SUTEL is a 4-bit, 1 MS/s current-sense digitizer in SKY130, drawn at transistor level for
ngspice. One channel sits beside each compute tile of an inference accelerator and reads
the voltage across a low-side shunt in the tile's ground return (0 to 100 mV at a common
mode of 0 to 50 mV) for the tile's power-capping loop.

A gain-4 difference amplifier lifts the shunt voltage to a 400 mV span above the bench
reference VREF. A resistor ladder between VREF and VREFH gives fifteen thresholds 25 mV
apart, and fifteen StrongARM comparators sample on the rising clock edge. Their
thermometer code drives a precharged ROM whose line gating tolerates bubbles and a
metastable comparator, and four latches hold the code until the next conversion.

```
 INP --R1--+--4R1-- VREF                VREFH --+
           |+                                   R   TAP15 -> cmp15 -> T15,TB15 --+
          OTA ---- VOUT --> 50k/1p --> IN of each comparator (REF: TAPk --> 50k/1p) +--> ROM: 16 lines --> BL0..3 --> latches --> D0..D3
           |-                                   R   TAP1  -> cmp1  -> T1,TB1  ---+        ^ EVAL, LE
 INN --R1--+--4R1-- VOUT                VREF  --+                                         |
 CLK ---------------------------------------------> comparators, replica comparator --> clock phases in the ROM
```

VOUT = VREF + 4 (INP - INN). One LSB is 6.25 mV at the input and 25 mV at the ladder, and
code k covers inputs from k to k + 1 LSB.

## Results

Every figure below comes from one whole `bash .ci/run` on a clean clone of commit 25cf5b2
on 2026-12-24 (1837 s, 30 min 37 s, on 8 cores), at the five locked corners. The ROM, the
output latches and the ladder are simulated from their extracted layout (capacitance only,
the ROM's and latches' couplings under 1 fF moved to ground) in every bench of the channel,
and the comparators and front end from their schematics with estimated wire loads. The
drawn comparator's own rows use its extraction.
The sndr row comes from the channel model, built by its bench from block runs of the same
corner and mismatch sample, and the model agreement compares that model with the ramp
bench's own transistor ramp. Both ramps are read on the ramp's 1/8 LSB steps, so the
agreement resolves 1/8 LSB. The datasheet (doc/datasheet.md) gives the figures in full.

| Row | Limit | tt | Worst of five corners |
|---|---|---|---|
| ramp_codes: distinct codes of the -5 % to +105 % ramp (142 steps) | at least 16 | 16 | 16 |
| ramp_monotonic: steps where the code falls | 0 | 0 | 0 |
| transition levels t1 to t15 (1/8 LSB steps) | | k + 0.0125 LSB | k + 0.1375 LSB (ss_hot) |
| bubble_lines: lines selected, 16 codes and 40 bubble patterns | exactly 1 | 1 | 1 |
| bubble_error: code against the count of ones | at most 1 LSB | 1 LSB | 1 LSB |
| meta_error: one comparator tied, others beside its threshold | at most 1 LSB | 0 | 0 |
| meta_lines | exactly 1 | 1 | 1 |
| meta_held: tied comparator's split at EVAL start, OUTA and OUTB joined by the bench | at most 100 mV | under 0.0001 mV | under 0.0001 mV |
| phase_margin, CLK low and high | at least 55 deg | 71.2 deg | 64.4 deg (ff_cold) |
| bias_startup after a 10 us supply ramp | at least 0.5 uA | 0.94 uA | 0.67 uA (sf_cold) |
| offset_sigma, REF on the middle tap, 30 fixed-seed samples (stretch 3 mV, failing at the top tap at ss_hot), schematic comparator | at most 5 mV | 2.67 mV | 2.95 mV (fs_hot) |
| power_tt at mid-scale, ladder included (stretch 100 uW) | at most 200 uW | 76.4 uW | tt only |
| sndr at 450.9 kHz, three fixed-seed mismatch samples (model, comparator noise an estimate from .noise) | at least 23 dB | 25.07 dB | 24.66 dB (fs_hot, sample 1) |
| model_agreement on the fifteen transitions | at most 0.3 LSB | 0 | 0.125 LSB (ss_hot, sf_cold) |

The project adds rows of its own, all met at every corner in the same run:

| Row | Limit | tt | Worst of five corners |
|---|---|---|---|
| frontend_offset_sigma: OUT - VREF - 4 (INP - INN) at mid-scale, 30 samples (schematic) | at most 4.5 mV | 3.50 mV | 3.66 mV (sf_cold) |
| frontend_gain: the front end's gain as the model takes it from its block run | 3.96 to 4.04 | 3.9997 | 4.0050 (fs_hot) |
| model_agreement_mismatch: the agreement on two fixed-seed samples at tt | at most 0.3 LSB | 0.125 and 0.125 LSB | tt only |
| ramp_hold, bubble_hold: the three readings of D disagree | 0 conversions | 0 | 0 |
| ramp_kick: differential kick near threshold | at most 0.1 LSB | 0.037 LSB | 0.077 LSB (ff_cold) |
| meta_late_resolved, meta_late_lines, meta_late_error | 1 case, 1 line, at most 1 LSB | 1, 1, 0 | 1, 1, 0 |
| meta_held_lines, meta_held_error: each comparator held at its mid level | 1 line, at most 1 LSB | 1, 0 | 1, 0 |
| meta_t_falls, late_t_falls: T falling through mid-rail inside EVAL | 0 | 0 | 0 |
| late_lines, late_error, late_order: four classes of late change, two push times | 1 line, at most 1 LSB, 1 | 1, 1 LSB, 1 | 1, 1 LSB, 1 |
| review_lines, review_error: bubble 1111110x0000000, comparator 8 at 0, +-10 uV, +-100 uV | 1 line, at most 1 LSB | 1, 1 LSB | 1, 1 LSB |
| rom_code_errors, rom_lines: drawn ROM and latches alone, 16 codes and 7 bubble patterns | 0 readings, 1 line | 0, 1 | 0, 1 |
| latch_errors: drawn latch alone, written and held | 0 readings | 0 | 0 |
| comparator_offset_systematic: drawn comparator without mismatch (extracted) | -0.5 to +0.5 mV | 0.127 mV | 0.166 mV (ss_hot) |
| comparator_offset_sigma: drawn comparator, 30 samples (extracted) | at most 5 mV | 2.55 mV | tt only |
| ladder_tap1_error to ladder_tap15_error: each tap against k/16 of the span, 3 sigma of 30 samples (extracted) | -2.5 to +2.5 mV | 1.04 mV (tap 5) | 1.06 mV (tap 5, ff_cold) |

All three configurations end in SIGNOFF PASS in that run: signoff/sutel.toml (32 of 32
rows, 2 of 2 planted faults), signoff/sutel_agreement.toml (the mismatch agreement) and
signoff/sutel_drawn.toml (DRC, LVS and extraction of the four drawn cells, its 21 rows and
its 3 planted faults).

The run took 30 min 37 s, 37 s over the 30-minute aim, and its sign-off's runs took
12,951 s of CPU, over the aim of 9,000 s that would let a 2-core machine finish CI in about
80 minutes. signoff/pending holds both figures as the project rows ci_wall and ci_cpu,
which no signoff check reads.
On eight cores `make signoff` runs the two mismatch ramps and then the drawn cells in a lane
of two cores beside the channel's configuration, so that the longest runs start at once.
The seven ramp runs hold over half of the CPU. The design notes give the cost of each
bench and each change.

Over 30 fixed-seed mismatch samples at every corner (`make sndr-yield` on commit 6f32ef0,
before the ladder was drawn, model, sweeps/sndr_yield.md) every sample gave at least 24 dB. ss_hot has the least margin,
24.142 to 25.736 dB (median 25.166 dB), and its lowest sample loses most to its
comparators' offsets (`make sndr-loss`, sweeps/sndr_loss.md).

The drawn cells have zero DRC errors in the kit's KLayout deck and Magic's full rules and
match their schematics in LVS. The kit's KLayout deck here has no implant enclosure rule,
and Magic checks its own device layers, which carry the implant, so neither holds nsd.5a and
psd.5a (diffusion and tap 0.125 um inside nsdm or psdm). `make test` draws the cells and
checks those two rules itself, and finds no violation. The cells: sutel_rom 341 devices in
42.5 x 155.2 um, sutel_latch 14 devices in 10.3 x 7.9 um, sutel_comparator 33 devices (47
fingers) in 22.0 x 16.7 um and sutel_ladder 31 devices in 79.7 x 139.1 um. The channel's
area is about 0.052 mm2, half of it MIM capacitors (doc/datasheet.md, Area).

The planted interlock fault was caught at every corner, the comparator's OUTA detour by
its systematic-offset row, the gain-five fault by the
frontend_gain row, which reads the gain that the model takes, the gating fault by the
drawn ROM's own bench, and the bit-line contact fault by LVS. The crossings of the
specification's ranges (crossings/RESULTS.md, every row met, run before the bench shunt
was centred), the reference impedance and the full sweep of the 68 late changes are run
outside CI. Their results are in doc/design_notes.md.

A transistor run at 450 kHz (`make sine-check` on commit 6f32ef0, outside CI, 64 conversions
of a 453.1 kHz full-scale sine, schematic with the ROM and latches extracted) at tt and
ss_hot, nominal and with two mismatch samples each, came within -0.13 to +0.33 dB of the
model of the same sample at the same instants, with no code more than 1 apart. On 64
conversions one code moved by 1 changes the SNDR by 0.6 to 0.8 dB.

## The bubble-tolerant encoder

A two-input NAND transition detector feeding a binary ROM turns a bubble into two selected
lines, so that lines 10 and 13 together read as 8. In SUTEL each of the sixteen select
lines is a precharged node pulled down through a stack that implements

    t(L) . /t(L+1) . /t(L+2) . (t(L-1) + t(L-2))

with three series NMOS, a parallel pair, interlocks from the select nodes of the three
lines below and an EVAL foot. Exactly one line fires for every thermometer code and for
each of the 40 patterns with one or two zeros under the top one, within 1 LSB of the count
of ones. T and TB come from a sense stage on the split between the StrongARM's two outputs,
so T rises only once a comparator has committed to 1 and a balanced comparator reads as a
clean 0. A comparator that decides 1 during EVAL can then only add a line 1 to 3 above one
that has already fired, and that line's fallen select node holds it off. A replica
comparator with full overdrive starts EVAL, 0.9 ns after the clock crosses mid-rail at
ff_cold (one ngspice run of the quantizer with comparator 8 tied and the ROM extracted),
and LE rises when EVAL ends.

The model runs a two-input NAND transition detector with a binary ROM on the same
comparator decisions (sutel/model.py; the sine rows are from the CI run above):

| Codes | Encoder | Conversions with other than one line | Largest code error | SNDR |
|---|---|---|---|---|
| 16 thermometer codes and 40 bubble patterns | SUTEL | 0 of 56 | 1 LSB | |
| | NAND and binary ROM | 40 of 56 | 8 LSB | |
| one comparator held at its mid level, each of 15 | SUTEL | 0 of 15 | 0 | |
| | NAND and binary ROM | 15 of 15 | 7 LSB | |
| model's 450.9 kHz sine, fs_hot sample 1, the lowest (4096 conversions) | SUTEL | 0 | 0 | 24.485 dB |
| | NAND and binary ROM | 0 | 0 | 24.485 dB |
| model's 450.9 kHz sine, sf_cold sample 1 (4096 conversions) | SUTEL | 0 | 1 LSB | 24.676 dB |
| | NAND and binary ROM | 0 | 0 | 24.677 dB |

On the sine the NAND encoder is as good as SUTEL. The comparators' offsets are far smaller
than the 25 mV between taps, so the model's conversions make no bubble. Only at sf_cold,
where regeneration is slowest, did 6 to 7 decisions a sample come too late to cut the line
below (their TB fell after its select node), and SUTEL kept the earlier reading, 1 LSB from
the final count of ones that the NAND encoder reads. SUTEL's gating pays off for the
bubble patterns and a comparator held at its mid level.

## Layout

The ROM, its four output latches, the comparator and the ladder are drawn by scripts in
layout/ (gdstk, plain geometry on the PDK's layers). The ROM, latches and ladder are
simulated from their extraction in every bench. The comparator is simulated from its
extraction in the drawn cells' own benches, and the channel's benches still use its
schematic (see Not built yet).

- **ROM and latches** (layout/sutel_layout.py). The line row is drawn once and placed
  sixteen times, each stack on one diffusion strip with no inner contacts. A crossbar of
  second-metal rails on the left carries each comparator's T and TB between VSS shields,
  and each select node over the three lines that it holds off. The bit lines with their
  precharge and keepers run to the latches at the top, and the replica, clock phases and
  EVAL window sit at the bottom.
- **Comparator** (layout/sutel_comparator_layout.py). Both halves are drawn by the same
  code and mirrored about the centre line with their nets exchanged. The input pair is two
  strips of four W 2.5 fingers, A B B A on the left and B A A B on the right, with a dummy
  at each end of each strip, and the tail sits on the centre line below them. OUTA and
  OUTB, and DP and DN, each cross the centre line twice, the second crossing the mirror
  image of the first, between grounded plates. VDD and VSS run along the edges, IN, REF and
  CLK enter on the left and T and TB leave on the right, so the cell can be stacked in a
  column beside a ROM.
- **Ladder** (layout/sutel_ladder_layout.py). The sixteen units lie in one row in one
  orientation with a shorted dummy at each end, one second-metal line in each gap carrying
  the taps to the top edge, and the fifteen 1 pF MIM capacitors in a 3 x 5 array below, each
  under its part of the row.

`make reduced` writes the channel's copies of the ROM's and latches' extraction in
build/reduced, with their couplings under 1 fF moved to ground (each net keeps its total).
signoff/sutel.toml and signoff/sutel_agreement.toml simulate these copies, and
signoff/sutel_drawn.toml Magic's own netlists.

![Drawn ROM and latches, comparator and ladder](doc/layout.png)

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, -40 to 105 C | one supply |
| INP, INN | input | 0 to 100 mV differential, 0 to 50 mV common mode | shunt terminals |
| VREF | input | 0.9 V | amplifier reference and ladder bottom |
| VREFH | input | VREF + 0.400 V | ladder top |
| CLK | input | 1 MHz, 50 % duty, 1 ns edges | sample clock |
| D0 to D3 | output | CMOS | code of the sample taken at the last CLK rise, valid from CLK rise + 30 ns to the next CLK rise + 5 ns |

## Getting started

The machine needs ngspice, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT` and the
`signoff` command.
Two commands do the rest of the set-up and run the work:

| Command | What it does |
|---|---|
| `make ramp` | installs the Python packages, then runs the main job: the channel ramp at tt on transistors and the model's agreement with it |
| `make test` | installs the Python packages, then runs the pytest cases of the measurement code, the model and its block runs, and the drawn cells' implant enclosure (nsd.5a, psd.5a) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the ROM, the output latch, the comparator and the ladder into build/gds (never committed) |
| `make reduced` | draws the layout, extracts the ROM and latches and writes the channel's reduced copies into build/reduced (never committed) |
| `make layout-picture` | redraws doc/layout.png from the layout |
| `make area` | writes the channel's area table, doc/area.md, from the report of `signoff run signoff/sutel_drawn.toml` |
| `make sim BENCH=meta CORNER=ss_hot` | runs one bench at one corner |
| `make signoff` | runs the whole sign-off of every configuration in signoff/ |
| `make crossings` | runs the shortest bench of each block at the crossings of the specification's ranges and the input common-mode deck, outside CI, and writes crossings/RESULTS.md |
| `make late-sweep` | runs all 68 late changes at both push times at tt and ss_hot, outside CI, and writes sweeps/late_sweep.md |
| `make sine-check` | runs 64 channel conversions of a 453 kHz sine on transistors at tt and ss_hot, nominal and two mismatch samples each, outside CI, each against the model at the same sample instants |
| `make sndr-yield` | runs the sndr bench over 30 fixed-seed mismatch samples at every corner (the corners are `SNDR_YIELD_CORNERS`, the count `SAMPLES`), outside CI, and writes sweeps/sndr_yield.md |
| `make sndr-loss SNDR_RUN=DIR` | rebuilds the model of one sndr run from its block record, removes each error in turn and writes what each is worth to sweeps/sndr_loss.md |
| `make datasheet` | redraws the datasheet's curves in doc/ from the runs of `make signoff` and `make sine-check` |

`bash .ci/run` is what CI runs: the Debian and Python packages, the tests, the generated
files, `make reduced`, `signoff run` on every configuration in signoff/, and the pending
list.

## Sign-off

The project needs `signoff`, the sign-off command of this design flow. `signoff run
signoff/sutel.toml` simulates every bench at the five locked corners (tt; ss at 1.7 V and
105 C; ff at 1.9 V and -40 C; sf at 1.7 V and -40 C; fs at 1.9 V and 105 C), with 30
fixed-seed mismatch samples where matching matters, and holds each figure to its limit. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every item that failed is listed in signoff/pending with its reason.

The limits are the specification's. They are locked in signoff/sutel.limits.toml, which
`signoff lock` compares with the locked original and which no change may ease.
signoff/sutel.toml includes it and adds the benches, the drawn cells' layouts, the planted
faults and the project's own rows. signoff/sutel_drawn.toml holds the drawn cells on their
own: DRC in KLayout's deck and Magic's full rules, LVS with Netgen, extraction, and a short
bench for each.

| Bench | Circuit | Prints |
|---|---|---|
| ramp (command) | channel on transistors, 142 conversions from -5 % to past +105 % of full scale in 1/8 LSB steps, then the block runs of this corner and mismatch sample and the model's ramp over the same steps | codes_seen, reversals, hold_mismatches, t1 to t15, transitions_missing, kick_lsb, the block figures, model_t1 to model_t15, transistor_t1 to transistor_t15, worst_transition, transition_error_lsb |
| bubble | quantizer with its taps set for the 16 codes and the 40 bubble patterns | lines and code_error_lsb for each pattern, hold_mismatches |
| meta | quantizer, each comparator in turn with IN and REF on one node and OUTA and OUTB joined by the bench through EVAL, and two cases in which comparator 8's join is released and a nudge resolves it during EVAL | code_error_lsb, lines, split_mv, t_level_v, held_lines, held_error_lsb, late_*, t_falls |
| late | quantizer, one late change of each of the four classes pushed to 1 early in EVAL and after the line below has fired, and the bubble 1111110x0000000 with comparator 8 at 0, +-10 uV and +-100 uV from its threshold | late_lines, late_error_lsb, late_order, late_t_falls, review_lines, review_error_lsb |
| stb | difference amplifier loaded by the comparator array, CLK held low and high | pm_deg, gbw_mhz, dc_loop_gain_db |
| startup | bias and amplifier with VDD ramped from 0 V in 10 us | bias_ua |
| offset | one comparator with its isolation on IN and REF and the ladder, trip point by bisection | offset_mv |
| frontend_offset | difference amplifier with the input wire, fifteen isolation branches and the ladder, at mid-scale | offset_mv, OUT - VREF - 4 (INP - INN) |
| power | channel at mid-scale over 10 conversions | total_uw |
| sndr (command) | block runs of this corner and mismatch sample (front end and ladder, the fifteen thresholds bisected together in the quantizer with each comparator's IN at its own tap, one comparator's timing and noise), then the model's 4096 conversions of a 450.9 kHz full-scale sine | sndr_db, the block figures, and both encoders' lines and code errors |
| frontend_gain (command) | the front end's block run alone, loaded by the ladder and quantizer | gain, gain_error_pct, output_at_zero_mv, offset_at_zero_mv |
| rom (drawn cells) | ROM and four latches, T and TB through inverters, 16 codes and 7 bubble patterns | rom_code_errors, rom_lines |
| latch (drawn cells) | one latch written and held | latch_errors |
| offset (drawn cells) | the offset bench on Magic's netlist of the comparator, without mismatch at every corner and with 30 samples at tt | offset_mv |
| ladder (drawn cells) | ladder fed through 50 Ohm, every tap loaded by its wire, REF isolation and a gate like the comparator's REF device | tap1_error_mv to tap15_error_mv |

Five planted faults are patches that `signoff run` applies to a copy of the project,
rebuilding the layout with `make layout` where the layout changes:

| Fault | Change | Must fail |
|---|---|---|
| tests/faults/rom_gating_reference.patch | the T(L-1) device of every parallel pair removed, the reference ROM's gating, in the netlist and the layout | rom_lines, in signoff/sutel_drawn.toml |
| tests/faults/comparator_outa_detour.patch | OUTA's track carried on to the far end of the comparator's dummy side, about 0.7 fF more than OUTB | comparator_offset_systematic, in signoff/sutel_drawn.toml |
| tests/faults/rom_interlocks_shorted.patch | the three downward interlocks of every line shorted, in the netlist and the layout | late_lines |
| tests/faults/rom_bitline_contact.patch | one bit device's contact to its bit line left out of the layout | lvs |
| tests/faults/gain_five.patch | R2 drawn as five units on both sides, a gain of 5 | frontend_gain, the gain that the model takes from its block run |

## Blocks

| Block | File | Content |
|---|---|---|
| Bias | spice/sutel_bias.spice | beta-multiplier reference with a res_high_po resistor and start-up, 0.94 uA at tt |
| OTA | spice/sutel_ota.spice | two-stage Miller, PMOS input pair, MIM Cc with a res_high_po nulling resistor |
| Difference amplifier | spice/sutel_frontend.spice | bias, OTA and four resistors from one 50 kOhm W 1.41 unit (R2 is four units), 0.35 pF MIM lead capacitors across R2 |
| Ladder | spice/sutel_ladder.spice, layout/sutel_ladder_layout.py | sixteen 2.5 kOhm res_high_po units, 1 pF MIM on every tap, drawn |
| Comparator | spice/sutel_comparator.spice, layout/sutel_comparator_layout.py | StrongARM, a split sense stage on each output, T and TB from one side through an isolation buffer, a copy of the buffer's gate load on the other, drawn |
| ROM | spice/sutel_rom.spice, layout/sutel_layout.py | sixteen select lines, word lines, four bit lines with keepers, replica comparator and clock phases, drawn |
| Output latch | spice/sutel_latch.spice, layout/sutel_layout.py | level-sensitive latch with a low input threshold for the bit lines' reduced high level, drawn |
| Quantizer | spice/sutel_quantizer.spice | fifteen comparators with 50 kOhm, 1 pF isolation on IN and on REF, the ROM and four latches |
| Channel | spice/sutel_channel.spice | difference amplifier, ladder and quantizer |
| Wire loads | spice/sutel_wires.spice | estimated capacitance of the wires not drawn yet, placed by each parent |
| Rail loads | spice/sutel_rail_load.spice | comparator 8's T and TB loads in the channel (extracted rail, ROM gates, wire estimate), placed by the offset bench and the comparator runs |
| Model | sutel/model.py | the channel by its equations: front end, ladder, comparators with their thresholds, noise, sampling instants and decision times, SUTEL's encoder and a NAND transition detector with a binary ROM |
| Block runs | sutel/spice.py, sutel/frontend_runs.py, sutel/threshold_runs.py, sutel/comparator_runs.py, sutel/blocks.py | the model's parameters from ngspice runs of the blocks through the sign-off header and netlist |

Devices are sized from the gm/ID and delay tables in sizing/tables, which sizing/gmid.py
and sizing/delay.py build from ngspice sweeps at the five corners (see sizing/README.md).
The measurement code in sutel/ reads ngspice raw files and computes codes, histograms,
transition levels and SNDR. The design notes (doc/design_notes.md) keep each failure met
on the way, and doc/design_review.rst the review of the plan.

## Not built yet

The front end, the bias and the thirty isolation RCs are not drawn, nor is the channel's top
level, so the wires between the blocks keep their estimated loads. The channel's benches
simulate the comparator's schematic. A reduced copy of the drawn comparator's extraction
stalled the late bench, and Magic's own netlist costs about half as much again in every
long transient (doc/design_notes.md, Layout of the comparator and the ladder). Each open item stands in signoff/pending with its reason, and CI
prints that list.
