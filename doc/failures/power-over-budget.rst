Average power above the specification's 150 uW
================================================

What was seen
-------------

The power bench (alternating writes and reads of changing data at 50 MHz, tt, 1.8 V,
schematic) has never met the specification's 150 uW. The attempts so far:

=====================================================  ===========  ================================
Attempt                                                Power (uW)   Run
=====================================================  ===========  ================================
dummy row given bitline stubs of its own               864 to 218   power bench while the first
                                                                    landing (2baea4d) was designed,
                                                                    commit and command not recorded
                                                                    (failure note "Dummy row drew a
                                                                    read current for the whole
                                                                    write")
column decoded behind two flops instead of eight       210          clean-clone CI of 9f27d78
replica in reads only, one trip inverter, no copy      206          power bench split by block, on
buffers in the replica                                              the circuits that led to
                                                                    8ce57ef, commit and command not
                                                                    recorded
timing copies at half size, 0.5 um precharge           181          power bench split by block,
pull-ups                                                            recorded with e400d2c; the
                                                                    clean-clone CI of c7ca4df gave
                                                                    181.3 uW
the read path retuned for the drawn periphery, with  236.7        ``signoff sim signoff/aurt.toml
aurt_bit and aurt_replica taken from their                          power --corner tt`` on the
extraction (not an attempt at power)                                drawing of the failure note
                                                                    "Column change coupled the
                                                                    select rows into the data
                                                                    lines"
=====================================================  ===========  ================================

Cause
-----

The split by block on the extracted bit and replica is in the README, beside the
schematic split of the last attempt. Three shares are set by the architecture rather than by device sizes:

- The write wordline lasts the high half of the clock, so the twelve half-selected
  columns of the row discharge one bitline each to 0 V in every write, as the four
  written columns do. With about 20 fF a bitline that is 16 x 20 fF x (1.8 V)^2 at
  25 MHz, about 26 uW, most of the precharge block's 31 uW. A shorter write wordline
  does not help, because a cell discharges its bitline in about 0.5 ns at tt.
- The decoder drives one wordline (16 cells, about 60 fF) and the wordline enable
  (16 NAND3 inputs, about 85 fF) at every access, about 24 uW of its 58 uW, and its
  timing copies must carry loads that match the sae line and the wordline enable.
- The control drives pre_n (about 80 fF) at every access and the column selects at
  every change of column, about 25 uW of its 50 uW.

Fix
---

Not found yet, so the row stays pending. The next steps are a write wordline ended by
a replica of the write path together with a smaller cell current, which would cut the
half-selected discharge, and a decoder whose enable reaches one predecode group instead
of all 16 drivers. Both change the architecture and need a review first.
