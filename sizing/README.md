# Sizing tables

The channel is sized from gm/ID and delay tables of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. They are built by ngspice sweeps at the five signoff corners and kept as small CSV files in sizing/tables, so you can read them without running a simulator.

| Corner | Process | VDD (V) | Temperature (°C) |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_hot | ss | 1.7 | 105 |
| ff_cold | ff | 1.9 | -40 |
| sf_cold | sf | 1.7 | -40 |
| fs_hot | fs | 1.9 | 105 |

## Building the tables

Run both scripts from the project root:

```
python3 sizing/gmid.py
python3 sizing/delay.py
```

Each script writes one deck per corner into a temporary folder, runs the corners two at a time with one ngspice thread each, and rewrites its CSV files. Each script takes about 15 s. Every CSV begins with a comment line that names its script, so you should regenerate a table rather than edit it.

| File | Script | Contents |
|---|---|---|
| tables/gmid_nfet_01v8_CORNER.csv | gmid.py | NMOS gm/ID sweep |
| tables/gmid_pfet_01v8_CORNER.csv | gmid.py | PMOS gm/ID sweep |
| tables/delay_CORNER.csv | delay.py | FO4 inverter delay and latch regeneration time constant |
| corners.py | | corner list, device card and ngspice runner shared by both scripts |
| lookup.py | | interpolation functions and a command-line printout |

## gm/ID tables

Each device is 5 um wide, with the bulk tied to the source and |VDS| held at VDD/2. |VGS| is swept from 0 to VDD in 25 mV steps, for L of 0.15, 0.5, 1 and 2 um. The PMOS is biased at negative voltages with its source at ground, so the table gives magnitudes for both types. The figures are read from the BSIM4 instance inside the kit's subcircuit (for example `@m.xn0.msky130_fd_pr__nfet_01v8[gm]`).

| Column | Unit | Meaning |
|---|---|---|
| l_um | um | drawn channel length |
| vgs | V | gate-source voltage magnitude |
| gm_id | 1/V | gm / ID |
| id_w | A/um | ID per um of drawn width |
| gm_gds | | intrinsic gain gm / gds |
| ft_hz | Hz | gm / (2π Cgg), with Cgg including the gate overlap capacitances |
| vth | V | threshold voltage reported by the model at this bias |

ID/W, gm/gds and fT depend only weakly on width, so you can size a device as follows. Choose L from the gain you need (gm_gds) and gm/ID from the trade between headroom, fT and current. Then W = ID / id_w at that gm/ID and L. The overdrive that results is vgs − vth.

Note that the pfet_01v8 model has a shoulder in weak and moderate inversion. Its gm/ID falls from about 30 1/V, levels off between about 14 and 18 1/V within about 150 mV below threshold, and only then falls into strong inversion. In this range, ID/W changes by a factor of ten or more for a small change in gm/ID, and it differs widely between corners (at gm/ID = 15 and L = 0.5 um, ID/W is 0.53 uA/um at tt and 0.09 uA/um at ss_hot). At gm/ID = 12 the spread between corners is back to about three to one, as for the NMOS at 15. Size PMOS devices at gm/ID of 12 or less where the current must hold over corners, or check the bias at every corner.

## Delay tables

| Circuit | wn_um, wp_um | Load | Metrics |
|---|---|---|---|
| fo4_inverter | 0.42, 0.84 and 0.84, 1.68 | an inverter four times as wide | rise_s, fall_s, mean_s |
| latch_pair | 1, 2 | 5 fF per side | tau_s, balance_v, kick_to_half_vdd_s |
| split_sense | 0.42, 1 | a rail driver (0.5, 1) | delay_after_split_s, balance_v, losing_side_peak_v |

Every device has L = 0.15 um. The FO4 delay is taken from a chain of four inverters whose widths grow by four per stage. The first stage is driven by a 50 ps source edge, so the measured second stage sees a realistic FO4 edge at its input and a load whose output also switches. rise_s is the delay from the input crossing VDD/2 to the output rising through VDD/2, fall_s the same for the falling output, and mean_s their average.

The latch pair is the regenerative core of a StrongARM comparator: two inverters between VDD and ground, cross-coupled, with a 5 fF capacitor on each output. The operating point starts the pair at its balance point (balance_v), and a 1 uA current pulse about 2 ps long is then pushed from one node into the other. kick_to_half_vdd_s is the time from the kick until the outputs differ by VDD/2.

The split_sense rows describe the comparator's T sensing. A second latch pair, with the same 5 fF loads, carries on each side an inverter whose input is its own output and whose PMOS source is the other output, loaded by a rail driver as in the comparator. The PMOS conducts only once the other output exceeds this one by a threshold, so the sense stays low while both outputs sit at the balance point or fall together. delay_after_split_s is the time from the outputs' difference reaching VDD/2 to the winning side's sense crossing VDD/2. balance_v is the higher of the two senses at the balance point, and losing_side_peak_v is the highest level that the losing side's sense reaches. A plain inverter with its trip lowered to 0.4 V would need 8 ns at tt and 28 ns at ff_cold to rise, because its pull-up is limited to the NMOS subthreshold current.

### Measuring the regeneration time constant

Near the balance point each inverter acts as a transconductor gm = gmn + gmp with output conductance go = gdsn + gdsp. With C the total capacitance of a node for a differential change (the 5 fF load, the gate and junction capacitance of the devices, and twice the gate-drain coupling between the two nodes), the two node equations are

```
C dva/dt = −gm vb − go va
C dvb/dt = −gm va − go vb
```

The difference vd = va − vb obeys

```
C dvd/dt = (gm − go) vd,  so  vd(t) = vd(0) exp(t / τ),  τ = C / (gm − go)
```

while the common mode settles with C / (gm + go). Once the common mode has settled, ln|vd| is a straight line in time with slope 1/τ. The line bends when |vd| becomes a fair fraction of the overdrive, because gm then falls. delay.py fits ln|vd| against time by least squares over the window where |vd| grows from 2 mV to 40 mV and gives the inverse of the slope as tau_s. The kick leaves about 0.5 mV, so the window starts well after the kick. At tt, fits over 0.5 to 2 mV, 2 to 10 mV and 10 to 40 mV agree within 0.1 %. The deck runs with reltol of 1e-5 and a 0.2 ps maximum step, because vd is a small difference of two node voltages near VDD/2.

The time to resolve a split vd(0) to a swing V follows as τ ln(V / vd(0)). A real StrongARM adds its own node capacitance and a tail device, so scale τ with C / (gm − go) of the actual design rather than using the table value directly.

## Reading the tables from Python

lookup.py interpolates a column at a given gm/ID or overdrive (vgs − vth). Between tabulated lengths it interpolates linearly in L, and it interpolates id_w and ft_hz on a logarithmic scale. Along gm/ID it uses the lowest VGS that reaches the requested value, which matters only on the PMOS shoulder.

```python
import sys
sys.path.insert(0, "sizing")
from lookup import at, delay

width = 2e-6 / at("nfet_01v8", "tt", 0.5, "id_w", gm_id=15)
tau = delay("ss_hot", "latch_pair", "tau_s")
```

From the command line, without arguments, lookup.py prints a summary for every corner: gm/ID at 0.2 V overdrive and L = 0.5 um, ID/W at gm/ID = 15 for L = 0.5 and 1 um, the FO4 mean delay of the 1x inverter and the latch τ. With `--l` and either `--gm-id` or `--vov` it prints every column at that point. `--corner` and `--device` restrict the printout and can be repeated.

```
python3 sizing/lookup.py
python3 sizing/lookup.py --corner tt --device pfet_01v8 --l 1 --gm-id 12
```
