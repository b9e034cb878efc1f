Clock delay cell that did not track the flops
=============================================

What was seen
-------------

The first control delayed the clock for acc with one sky130_fd_sc_hd__dlygate4sd3_1.
In ``bench/ctrl_timing.sp`` on the synthesised netlist it gave 190 ps between the last
address output settling and acc at tt, but at ss, 1.55 V and 0 C acc rose 6 ps
before the address had settled, and pre_n reached 90 % 158 ps after acc had started
to rise.

Cause
-----

The inner stages of dlygate4sd3 are 0.5 um long devices, and with the kit's SPICE
models their delay hardly changes from tt (406 ps) to ss (391 ps). The flops and
buffers of the address path nearly double over the same step. The kit's Liberty
tables show the cell slowing down like the flops, so a timing report would not have
shown the problem.

Fix
---

The delay is now one sky130_fd_sc_hd__clkdlybuf4s50_1, whose delay in the same
models goes from 402 ps at tt to 769 ps at ss, in step with a flop and its buffer.
The margin of acc behind the address is now about 200 ps at tt, 380 ps at ss and
155 ps at ff. The cost is a clock-to-acc delay of 1.13 ns at ss.

Runs
----

Every figure comes from ``bench/ctrl_timing.sp`` on the synthesised control, run
while the first landing (2baea4d) was designed. The commit that each run read and
its command line are not recorded.
