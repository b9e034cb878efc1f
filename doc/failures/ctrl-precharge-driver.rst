Slow rise of pre_n from a single a22o_4
=======================================

What was seen
-------------

With pre_n driven by one sky130_fd_sc_hd__a22o_4 into its 100 fF load, pre_n
reached 90 % of vdd 36 ps after acc had started to rise at tt. The bitline
precharge would still have been partly on when the wordline rose.

Cause
-----

The a22o_4 drives its large output stage from a small internal AND-OR-invert
stage, so its rising output is slow. Into 100 fF it took 552 ps from clk to 90 %
at tt, against 440 ps for an a22o_1 followed by a buf_8.

Fix
---

pre_n now comes from an a22oi_2 driving a clkinv_8, which took 312 ps at tt,
541 ps at ss and 252 ps at ff in the same test. pre_n now leads the start of acc
by 190 ps at tt, 440 ps at ss and 120 ps at ff.

Runs
----

The figures come from runs of the control's pre_n driver into 100 fF made while the
first landing (2baea4d) was designed. The commit, bench and command of those runs
are not recorded.
