* SUTEL channel ramp
.include ../spice/sutel_channel.spice

.include channel_sources.inc
.include ramp_stimulus.inc

.option reltol=1e-3 trtol=1
.save v(clk) v(d0) v(d1) v(d2) v(d3)
+ v(xch.xq.in1) v(xch.xq.in2) v(xch.xq.in3) v(xch.xq.in4) v(xch.xq.in5) v(xch.xq.in6) v(xch.xq.in7)
+ v(xch.xq.in8) v(xch.xq.in9) v(xch.xq.in10) v(xch.xq.in11) v(xch.xq.in12) v(xch.xq.in13) v(xch.xq.in14)
+ v(xch.xq.in15) v(xch.xq.ref1) v(xch.xq.ref2) v(xch.xq.ref3) v(xch.xq.ref4) v(xch.xq.ref5) v(xch.xq.ref6) v(xch.xq.ref7)
+ v(xch.xq.ref8) v(xch.xq.ref9) v(xch.xq.ref10) v(xch.xq.ref11) v(xch.xq.ref12) v(xch.xq.ref13) v(xch.xq.ref14) v(xch.xq.ref15)
+ v(xch.vout)
.tran 1n 141.25u 0 20n

.control
set filetype=binary
run
rusage totcputime
write ramp.raw
.endc
.end
