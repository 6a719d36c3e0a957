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

About 6.5 uA flows into VREF (the amplifier's feedback network and the ladder), and the
ladder draws 10 uA from VREFH. A 1 kOhm reference source would shift full scale by 1.6 %,
0.26 LSB at the top code, so drive VREF and VREFH from sources of 100 Ohm or less, which
keeps the error under 0.03 LSB. The testbenches use 50 Ohm for both, and for CLK.

## Characteristics

FILL_CHARACTERISTICS

## Output timing

D0 to D3 change once a conversion, when the latches open after the ROM has evaluated.
The table gives the earliest and latest change of any D bit after the CLK rise, over the
140 conversions of the ramp at each corner.

FILL_TIMING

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
specification's bubbles and the comparator's offset and noise keep such a pattern far
from the input in normal use.

### Against a NAND transition detector

FILL_ENCODERS

## Power

FILL_POWER

## Offset, SNDR and agreement with the model

FILL_MODEL

## Curves

![Ramp transfer curve, DNL and INL](ramp.png)

![Loop gain and phase](loop.png)

![Start-up](startup.png)

![Comparator offset](offset.png)

![SNDR spectrum](sndr.png)

![Encoder code errors](encoders.png)

![Drawn ROM and latches](layout.png)
