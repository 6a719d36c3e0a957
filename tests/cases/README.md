# Test cases

`rc.sp` is the RC deck behind the raw file tests (1 kOhm, 1 nF, so the time constant is
1 us and the corner is 159.15 kHz). tests/test_rawfile.py runs it once with ngspice in a
temporary folder at the start of the test session, so no waveform is kept here. The deck
writes six files:

| File | Format | Plots |
|---|---|---|
| rc_tran_binary.raw | binary | transient, `time`, `v(in)`, `v(out)` |
| rc_tran_ascii.raw | ASCII | transient, `time`, `v(in)`, `v(out)` |
| rc_ac_binary.raw | binary | AC, `frequency`, `v(out)` |
| rc_ac_ascii.raw | ASCII | AC, `frequency`, `v(out)` |
| rc_two_plots_binary.raw | binary | transient, then AC |
| rc_two_plots_ascii.raw | ASCII | transient, then AC |

The step starts at time zero from an uncharged capacitor (`uic`), so `v(out)` is
1 - exp(-1) at 1 us, and the AC magnitude of `v(out)` is 1/sqrt(2) at the corner. The
truncated and garbled copies are made from these files in the same way, and a test fails
if ngspice cannot write them.

`sndr_yield/` is a small copy of what `signoff sim signoff/sutel.toml sndr --corner tt
--samples 5 --out DIR` leaves, written for tests/test_sndr_yield.py: spec/values.csv with
one sndr row a sample, each sample's command.log, the summary log beside the folder, and
`tt.commit`, the commit that `make sndr-yield` records for each corner. Four of the five samples meet 23 dB (sample 4 sits exactly on it), the median is
24.21 dB, and the worst is sample 2 at 22.87 dB with its output at zero input 16.92 mV over
the median. The tests copy the folder and damage the copy for the failing cases.

`sndr_loss/ss_hot_sample_1.json` is the block record that benches/sndr.py wrote in
`signoff sim signoff/sutel.toml sndr --corner ss_hot --samples 2` (sample 1, model with the
front end's amplitude taken at 450 kHz and each threshold bisected at its own tap).
tests/test_sndr_loss.py rebuilds the model from it. A record from before a change of the
model no longer reproduces its own figure, and the loss breakdown refuses it, so this file
must be written again by the same command whenever the model changes.
