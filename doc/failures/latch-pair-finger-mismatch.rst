Offset above its limit with a fingered latch pair
=================================================

What was seen
-------------

The clean-clone CI run of 62b513d gave offset_sigma 10.31 mV against the
specification's 10 mV (offset bench, 100 samples at tt), where the run of c7ca4df
had given 7.98 mV.

Cause
-----

The drawn latch pair is four 0.75 um fingers a side (A A B B B B A A), and the
netlist holds each finger as its own device, as the extraction does. The kit's
mismatch model draws each device's threshold from a sigma that scales with
1/sqrt(w l) and then grows by a narrow-width factor, (0.035 x 7/w + 0.965) for
the 1.8 V NMOS, so four 0.75 um fingers mismatch more than one 3 um device of
the same area. The same bench on scratch copies of 62b513d, 100 samples at tt
(``signoff sim signoff/aurt.toml offset --corner tt``):

=================================================  ===========
Pair                                               Sigma
=================================================  ===========
four 0.75 um fingers a side (62b513d)              10.31 mV
the same with 0.84 um latch-node buffers           10.55 mV
the same with a 3 um isolation PMOS                10.82 mV
one 3 um device a side (not drawable as A A B B)   7.63 mV
four 1 um fingers a side                           7.96 mV
=================================================  ===========

Fix
---

The pair is drawn and netlisted as four 1 um fingers a side, 4 x 0.3 um. The bit
keeps its height, and the latch input at sf, 1.55 V, 0 C falls from 167.5 to
162.7 mV (read bench on the extraction).
