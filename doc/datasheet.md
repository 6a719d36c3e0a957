# SUTEL datasheet

SUTEL is a 4-bit, 1 MS/s digitizer for a low-side current shunt, drawn in SKY130 at
transistor level. You place one beside each compute tile, connect the shunt in the tile's
ground return to INP and INN, and read a 4-bit code of the shunt voltage on D0 to D3 once
every microsecond. Full scale is 100 mV across the shunt, at a common mode of 0 to 50 mV,
so one LSB is 6.25 mV at the input.

A gain-4 difference amplifier lifts the shunt voltage to a 400 mV span above VREF. A
resistor ladder between VREF and VREFH sets fifteen thresholds 25 mV apart, and fifteen
StrongARM comparators sample on the rising edge of CLK. Their thermometer code drives a
precharged ROM whose line gating selects one line for every bubble that the comparators
can make near the input and for a comparator left balanced, and four latches hold the code
until the next conversion.

```
 INP --R1--+--4R1-- VREF                VREFH --+
           |+                                   R   TAP15 -> cmp15 -> T15,TB15 --+
          OTA ---- VOUT --> 50k/1p --> IN of each comparator (REF: TAPk --> 50k/1p) +--> ROM: 16 lines --> BL0..3 --> latches --> D0..D3
           |-                                   R   TAP1  -> cmp1  -> T1,TB1  ---+        ^ EVAL, LE
 INN --R1--+--4R1-- VOUT                VREF  --+                                         |
 CLK ---------------------------------------------> comparators, replica comparator --> clock phases in the ROM
```

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | one 1.8 V supply and ground |
| INP, INN | analog input | shunt terminals, INP at the tile side |
| VREF | analog input | 0.9 V reference: the amplifier's output reference and the ladder's bottom |
| VREFH | analog input | VREF + 0.400 V, the ladder's top |
| CLK | digital input | sample clock, the input is sampled on its rising edge |
| D0 to D3 | digital output | code of the last sample, D3 the most significant bit |

## Operating conditions

| Quantity | Min | Typ | Max | Note |
|---|---|---|---|---|
| VDD | 1.7 V | 1.8 V | 1.9 V | |
| Temperature | -40 C | 27 C | 105 C | |
| INP - INN | 0 | | 100 mV | codes clip to 0 and 15 outside |
| (INP + INN) / 2 | 0 | 25 mV | 50 mV | |
| VREF | | 0.900 V | | |
| VREFH - VREF | | 0.400 V | | sets full scale |
| VREF and VREFH source impedance | | 50 Ohm | 100 Ohm | see below |
| CLK frequency | | 1 MHz | | 50 % duty, about 1 ns edges |

About 6.5 uA flows into VREF from the amplifier's feedback network, and the ladder draws
10 uA from VREFH. A source impedance on either reference therefore shrinks the span, and
code 15's threshold moves by about 15/16 of that. `make reference-impedance` ran the
channel's common-mode deck (the centre of every code at 0 mV and at 50 mV input common
mode) at tt with equal source resistors on VREF and VREFH, on the tree of commit 945893d
(schematic, ROM and latches extracted). Each figure is the mean over the 32 conversions,
taken just before each sampling edge:

| Source impedance | VREF rise | VREFH fall | Span | Tap 8 shift | Tap 15 shift | Code errors |
|---|---|---|---|---|---|---|
| 50 Ohm | 0.33 mV | 0.50 mV | 399.17 mV | +0.008 LSB | -0.026 LSB | 0 of 32 |
| 100 Ohm | 0.66 mV | 0.99 mV | 398.35 mV | -0.008 LSB | -0.057 LSB | 0 of 32 |
| 1 kOhm | 6.24 mV | 9.56 mV | 384.20 mV | -0.288 LSB | -0.587 LSB | 2 of 32 |

A tap's shift is its threshold against its index in input LSB, with VOUT taken as
following VREF. Drive VREF and VREFH from sources of 100 Ohm or less, which keeps code 15's
threshold within 0.06 LSB. At 1 kOhm code 15's threshold moves by 0.59 LSB and the centre
of code 14 (90.6 mV) is read as 15 at both common modes. The channel testbenches use 50 Ohm for both
references, and for CLK.

## Characteristics

Every figure below comes from the CI run of commit 25cf5b2 at the five locked corners: tt;
ss at 1.7 V and 105 C; ff at 1.9 V and -40 C; sf at 1.7 V and -40 C; fs at 1.9 V and
105 C. Min and max are over those corners, and typical is tt. "Transistors" means the
comparators and front end from their schematics with estimated wire loads and the ROM,
latches and ladder from their extracted layout. "Extracted" marks the drawn comparator and
ladder judged on their own extraction. "Model" means the channel model built from block
runs of the same corner.

| Characteristic | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Resolution | | 4 | | bits | |
| Conversion rate | | 1 | | MS/s | |
| LSB at the input | | 6.25 | | mV | |
| Codes on a -5 % to +105 % ramp | 16 | 16 | 16 | codes | ramp, transistors |
| Code reversals on that ramp | 0 | 0 | 0 | steps | ramp, transistors |
| Transition level k against k LSB, read on 1/8 LSB steps | +0.0125 | +0.0125 | +0.1375 (ss_hot, fs_hot, some at sf_cold) | LSB | ramp, transistors |
| DNL, read on 1/8 LSB steps | -0.125 (sf_cold) | 0 | +0.125 (sf_cold) | LSB | ramp, transistors |
| Comparator offset sigma at the middle tap (REF 1.1 V), 30 samples | 2.57 (ff_cold) | 2.67 | 2.95 (fs_hot) | mV | offset, transistors |
| Drawn comparator's offset without mismatch | 0.088 (ff_cold) | 0.127 | 0.166 (ss_hot) | mV | offset, extracted |
| Drawn comparator's offset sigma, 30 samples | | 2.55 | | mV | offset, extracted, tt only |
| Ladder tap error against k/16 of the span, 3 sigma of 30 samples, worst tap | | 1.04 | 1.06 (ff_cold) | mV | ladder, extracted |
| Amplifier output offset sigma at mid-scale, 30 samples | 3.29 (fs_hot) | 3.50 | 3.66 (sf_cold) | mV | frontend_offset, schematic |
| Amplifier output offset mean at mid-scale, 30 samples | -3.12 (fs_hot) | -1.12 | -0.60 (sf_cold) | mV | frontend_offset, schematic |
| Comparator input noise, estimate from .noise | 0.53 (fs_hot) | 0.65 | 1.31 (sf_cold) | mV rms | ramp block runs, transistors |
| SNDR, 450.9 kHz full-scale sine, 3 samples | 24.66 (fs_hot) | 25.07 to 25.48 | 25.48 (tt) | dB | sndr, model |
| Model against transistors, 15 transitions, read on 1/8 LSB steps | 0 | 0 | 0.125 (ss_hot, sf_cold) | LSB | ramp, model and transistors |
| Amplifier gain | 3.999 (sf_cold) | 4.000 | 4.005 (fs_hot) | V/V | frontend_gain, transistors |
| Amplifier response at 450 kHz against DC | -0.28 (ss_hot) | -0.10 | -0.01 (ff_cold) | dB | ramp block runs, transistors |
| Amplifier closed-loop bandwidth | 1.32 (ss_hot) | 1.83 | 2.66 (ff_cold) | MHz | ramp block runs, transistors |
| Amplifier slew at OUT, rising | 0.97 (sf_cold) | 1.45 | 2.18 (fs_hot) | V/us | ramp block runs, transistors |
| Amplifier slew at OUT, falling | 1.67 (ss_hot) | 2.10 | 2.71 (ff_cold) | V/us | ramp block runs, transistors |
| Loop phase margin, CLK high and low | 64.4 (ff_cold) | 71.2 | 76.9 (ss_hot) | deg | stb, schematic |
| Bias current after a 10 us supply ramp | 0.67 (sf_cold) | 0.94 | 1.35 (fs_hot) | uA | startup, schematic |
| Differential kick near threshold | 0.037 (ss_hot) | 0.037 | 0.077 (ff_cold) | LSB | ramp, transistors |
| Comparator decision at 1 mV (T rising), after CLK | 0.88 (ff_cold) | 1.16 | 1.51 (ss_hot) | ns | ramp block runs, transistors |
| EVAL start after CLK | 0.86 (ff_cold) | 1.08 | 1.41 (ss_hot) | ns | ramp block runs, transistors |
| Sampling skew, comparator 15 against 1 | -94 (ss_hot) | -62 | -62 (tt) | ps | ramp block runs, transistors |
| Supply power at mid-scale, ladder included | | 76.4 | | uW | power, transistors, tt only |

The amplifier's slew is the steepest change over 100 ns after a full-scale step. A
450 kHz full-scale input needs 0.57 V/us at OUT.

## Output timing

D0 to D3 change once a conversion, when the latches open after the ROM has evaluated.
The table gives the earliest and latest change of any D bit after the CLK rise, over the
142 conversions of the ramp at each corner.

| Corner | D holds the old code until | D settles by |
|---|---|---|
| tt | 10.5 ns | 10.8 ns |
| ss_hot | 13.9 ns | 14.3 ns |
| ff_cold | 7.8 ns | 8.0 ns |
| sf_cold | 12.2 ns | 12.7 ns |
| fs_hot | 10.2 ns | 10.5 ns |

These come from the ramp bench's records in the CI run of commit a93918d (schematic,
with the ROM and latches extracted), read by doc/plots.py, and were not read again from
the run of commit 9539d32.

Read D at least 30 ns after the CLK rise and before the next rise plus 5 ns. The ramp and
bubble benches read D at those two instants and just before CLK falls, and the three
readings agree at every corner (rows ramp_hold and bubble_hold).

## Encoder behaviour

The comparators' outputs T and TB drive sixteen precharged select lines. Line L falls for

    t(L) . /t(L+1) . /t(L+2) . (t(L-1) + t(L-2))

through an evaluation foot and three interlocks from the select nodes of the three lines
below. A thermometer code selects its own line. A bubble within the three comparators
nearest the input (one or two zeros under the top one) still selects exactly one line,
and the code is within 1 LSB of the count of comparators that read one.

T rises only when the StrongARM's two outputs have split, so a comparator that is still
balanced reads as a clean zero and never as a mid level. If one comparator is held
balanced through the whole evaluation, the ROM reads the pattern with that comparator at
zero, which gives one line and a code within 1 LSB of its threshold.

A comparator can finish its decision inside the evaluation window, after its line below
has fired. Its T then rises late, and the line that the new pattern selects lies 1 to 3
lines above the one that has fired. The fallen select node of the lower line holds the
new line off, so the code is that of the earlier reading, within 1 LSB of either.

Outside the specification, a late decision above a second-order bubble can span four
comparators. For example, with 111111001000000 at the start of the evaluation line 6
fires, and if comparator 10 then turns to one, line 10 is four lines above line 6 and
fires as well. The bit lines then read 6 OR 10 = 14 against 8 comparators at one. The
model's 450 kHz runs made no bubble at all, at any corner or mismatch sample (table
below), so such a pattern needs offsets or noise well beyond those measured.

### Against a NAND transition detector

The model runs a conventional encoder on the same decisions: a two-input NAND transition
detector (line L for t(L) . /t(L+1)) feeding a binary ROM whose bit lines read the AND of
the selected words, so that lines 10 and 13 together read as 8. A comparator left at its
mid level is read as one by its own gate and as zero by the gate below. The pattern rows
come from the encoders' logic alone (sutel/model.py), and the sine rows from the model's
comparators in the sndr bench of the CI run of commit 9539d32, at sf_cold, mismatch sample 1 (the sample with late decisions),
with bubbles from offset, noise, skew and late decisions.

| Codes | Encoder | Conversions with other than one line | Largest code error | SNDR |
|---|---|---|---|---|
| 16 thermometer codes and 40 bubble patterns | SUTEL | 0 of 56 | 1 LSB | |
| | NAND and binary ROM | 40 of 56 | 8 LSB | |
| one comparator held at its mid level, each of 15 | SUTEL | 0 of 15 | 0 | |
| | NAND and binary ROM | 15 of 15 | 7 LSB | |
| model's 450.9 kHz sine, 4096 conversions, sf_cold sample 1 | SUTEL | 0 of 4096 | 1 LSB | 24.676 dB |
| | NAND and binary ROM | 0 of 4096 | 0 | 24.677 dB |
| the same, every corner and sample (15 runs) | SUTEL | 0 | 1 LSB | 24.485 to 25.610 dB |
| | NAND and binary ROM | 0 | 0 | 24.485 to 25.608 dB |

Every bubble pattern gives the NAND encoder two lines and an error of up to 8 LSB, and a
held comparator an error of up to 7 LSB, where SUTEL stays within 1 LSB. On the sine the
NAND encoder is as good as SUTEL: the comparators' offsets are far smaller than the 25 mV
between taps, so the model's conversions make no bubble. A decision whose TB falls after
the select node of the line below has fallen is late, and SUTEL then reads the earlier
pattern, 1 LSB from the final count of ones that the NAND encoder reads. Late decisions
are rare: none in 4096 conversions at four corners, and 6 to 7 at sf_cold, where
regeneration is slowest.

## Power

Supply power is 75.6 uW at tt at mid-scale, ladder included, against the specification's
200 uW (stretch 100 uW). It is the time average over ten whole clock periods of the power
that the VDD, VREF, VREFH and CLK sources deliver (power bench, the CI run of commit a93918d, schematic with
the ROM and latches extracted). The CI run of commit 9539d32, with the bench shunt centred on
25 mV, gave 75.7 uW, and the split below is from the earlier run.

| Part | Power at tt | How it is found |
|---|---|---|
| Bias and OTA | 57.9 uW | VDD current of the difference amplifier alone, 32.17 uA (startup bench, after the 10 us ramp) |
| Comparators, ROM, clock phases and latches | 10.6 uW | VDD power of the channel less that of the amplifier |
| Ladder and gain network, from VREF and VREFH | 6.95 uW | power bench |
| CLK input | 0.05 uW | power bench |
| Total | 75.6 uW | power bench |

The amplifier's supply current follows its bias, from 22.9 uA at sf_cold to 46.0 uA at
fs_hot (startup bench).

## Offset, SNDR and agreement with the model

The comparator offset at the ladder node, untrimmed, has a sigma of 2.67 mV at tt and
2.95 mV at fs_hot, the worst corner, over 30 fixed-seed mismatch samples (offset bench in
the CI run of commit 25cf5b2, schematic comparator with the ladder extracted). The offset
bench holds REF on the ladder's middle tap. The sigma grows with the comparator's common
mode, so the comparators toward the top of the ladder have more, and at the top tap at
ss_hot it is over the 3 mV stretch goal. The drawn comparator gives 2.55 mV at tt on its
own extraction in the same run, and an offset without mismatch of 0.088 to 0.166 mV,
which only its layout's asymmetry sets. The specification allows 5 mV. A 30-sample sigma
moves by about a fifth with the draws, as the ladder's netlist, drawn before the
comparator in the bench, showed when it changed the figure at tt from 2.25 to 2.67 mV.

The amplifier's output offset at mid-scale (OUT - VREF - 4 (INP - INN), 30 samples,
frontend_offset bench of the same run, schematic) has a mean as well as a spread, and the
mean adds to one end of the scale in every sample. The SNDR yield below carries both.

| Corner | Mean | Sigma |
|---|---|---|
| tt | -1.12 mV | 3.50 mV |
| ss_hot | -1.95 mV | 3.48 mV |
| ff_cold | -0.74 mV | 3.46 mV |
| sf_cold | -0.60 mV | 3.66 mV |
| fs_hot | -3.12 mV | 3.29 mV |

SNDR comes from the model, with each mismatch sample's thresholds bisected in the
quantizer on transistors, the front end's gain, offset, bandwidth, phase delay and slew
from its own block runs, and the comparators' sampling instants, decision times and noise
from a one-comparator run, all at the same corner and sample. The noise is an estimate
from .noise at a static operating point, because ngspice has no periodic noise analysis.
The model converts 4096 samples of a 450.9 kHz full-scale sine (1847 cycles). The
specification asks for 23 dB at the worst corner, against 25.8 dB ideal. The table gives
the sndr bench's figures in the CI run of commit 25cf5b2 (model).

| Corner | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| tt | 25.07 dB | 25.35 dB | 25.48 dB |
| ss_hot | 24.87 dB | 25.26 dB | 25.42 dB |
| ff_cold | 24.95 dB | 25.21 dB | 25.25 dB |
| sf_cold | 25.11 dB | 25.25 dB | 25.35 dB |
| fs_hot | 24.66 dB | 25.16 dB | 25.21 dB |

Over 30 fixed-seed mismatch samples at every corner (`make sndr-yield` on commit 6f32ef0,
before the ladder was drawn, model, sweeps/sndr_yield.md) every sample gave at least 24 dB:

| Corner | Range | Median | At least 25 dB | Lowest sample |
|---|---|---|---|---|
| tt | 24.723 to 25.782 dB | 25.343 dB | 26 of 30 | 26 |
| ss_hot | 24.142 to 25.736 dB | 25.166 dB | 22 of 30 | 15 |
| ff_cold | 24.596 to 25.692 dB | 25.181 dB | 23 of 30 | 26 |
| sf_cold | 24.657 to 25.769 dB | 25.320 dB | 26 of 30 | 15 |
| fs_hot | 24.324 to 25.545 dB | 25.071 dB | 18 of 30 | 6 |

ss_hot has the least margin. Its lowest sample, 15, loses most to its comparator offsets:
the model with all fifteen offsets removed gains 1.78 dB, with comparator 15 at +9.2 mV
alone worth 0.71 dB (`make sndr-loss`, sweeps/sndr_loss.md). The front end's response at
450 kHz and the isolation RC on IN cost 0.57 and 0.40 dB there, mostly by shrinking the
sine, and noise 0.05 dB. Note that a sine of exactly 16 LSB gives an ideal quantizer
25.60 dB, not 25.8 dB, because its peaks dwell in the far halves of codes 0 and 15.

The model and the transistors agree on all fifteen transition levels of the ramp. The ramp
bench builds the model at each corner and compares its ramp with the bench's own
transistor ramp of the whole channel (schematic, with the ROM, latches and ladder
extracted). Both are read on the ramp's 1/8 LSB steps, so the agreement resolves 1/8 LSB
(3.1 mV at the ladder) and cannot see a difference of thresholds much smaller than that. In
the CI run of commit 25cf5b2 the largest
difference is 0 at tt, ff_cold and fs_hot and 0.125 LSB (one step) at ss_hot and sf_cold,
and 0.125 LSB on each of two mismatch samples at tt, against the specification's 0.3 LSB.

A transistor check at 450 kHz (`make sine-check` on commit 6f32ef0, outside CI) ran 64
conversions of a 453.1 kHz full-scale sine through the whole channel (schematic, with the
ROM and latches extracted) at tt and ss_hot, nominal and with two mismatch samples each,
and compared them with the model of the same corner and sample at the same instants:

| Run | SNDR, transistors | SNDR, model | Codes that differ by 1 |
|---|---|---|---|
| tt | 26.11 dB | 26.09 dB | 1 of 64 |
| tt sample 1 | 24.83 dB | 25.00 dB | 2 of 64 |
| tt sample 2 | 25.41 dB | 25.28 dB | 1 of 64 |
| ss_hot | 25.72 dB | 26.05 dB | 6 of 64 |
| ss_hot sample 1 | 24.30 dB | 24.29 dB | 4 of 64 |
| ss_hot sample 2 | 24.91 dB | 25.07 dB | 4 of 64 |

No code differs by more than 1. On 64 conversions one code moved by 1 changes the SNDR by
0.6 to 0.8 dB, so the record resolves the model against the transistors to about one code,
and every difference above is within that.

## Area

The drawn cells' areas are signoff's figures for their layouts in the CI run of commit
25cf5b2 (signoff/sutel_drawn.toml). The undrawn blocks are estimated from their devices,
and the channel's total leaves out the top-level wiring between the blocks. The MIM
capacitors take half of it: the ladder's fifteen 1 pF taps and the thirty 1 pF isolation
capacitors on IN and REF. `make area` (doc/area.py) writes the table to doc/area.md.

| Block | Copies | Area each (um2) | Area (um2) | of it MIM (um2) | Source |
|---|---|---|---|---|---|
| comparator | 15 | 393 | 5,895 | 0 | drawn, 21.96 x 16.72 um |
| ROM | 1 | 6,721 | 6,721 | 0 | drawn, 42.48 x 155.16 um |
| output latch | 4 | 97 | 390 | 0 | drawn, 10.33 x 7.90 um |
| ladder | 1 | 11,090 | 11,090 | 8,785 | drawn, 79.73 x 139.10 um |
| front end (difference amplifier, OTA and bias) | 1 | 9,460 | 9,460 | 706 | estimated |
| input and reference isolation RCs | 30 | 627 | 18,802 | 17,569 | estimated |
| channel | | | 52,358 | 27,060 | |

The undrawn transistors take the drawn comparator's ratio of cell area to device area
(3.85), resistors their body with contact heads and spacing, and MIM plates 1 um to each
neighbour. The ladder's MIM column is that estimate too; its fifteen top plates cover
7,393 um2.

## Curves

doc/plots.py (`make datasheet`) draws these from the run folders of the CI run of commit
9539d32 and of `make sine-check` on commit 6f32ef0. The ramp is at tt, the loop gain and
start-up at every corner, the offsets are the 30 samples of each corner, and the model's
spectrum and the encoders' errors on the sine are those of the lowest SNDR, fs_hot
sample 1. The layout
picture comes from `make layout-picture`.

![Ramp transfer curve, DNL and INL](ramp.png)

![Loop gain and phase](loop.png)

![Start-up](startup.png)

![Comparator offset](offset.png)

![SNDR spectrum](sndr.png)

![Encoder code errors](encoders.png)

![Drawn ROM and latches](layout.png)
