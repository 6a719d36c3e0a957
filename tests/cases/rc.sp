RC step and AC response for raw file tests
V1 in 0 dc 1 ac 1
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
tran 50n 3u uic
ac dec 5 10k 10meg

* write each plot alone, then both plots into one file, in both formats
set filetype=binary
setplot tran1
write rc_tran_binary.raw v(in) v(out)
setplot ac1
write rc_ac_binary.raw v(out)
write rc_two_plots_binary.raw tran1.allv ac1.allv

set filetype=ascii
setplot tran1
write rc_tran_ascii.raw v(in) v(out)
setplot ac1
write rc_ac_ascii.raw v(out)
write rc_two_plots_ascii.raw tran1.allv ac1.allv
quit
.endc
.end
