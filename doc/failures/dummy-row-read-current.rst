Dummy row drew a read current for the whole write
=================================================

What was seen
-------------

The power bench (schematic, tt, 1.8 V) printed 864 uW. The supply current stayed
near 1.2 mA through the high half of every write cycle.

Cause
-----

The dummy row that loads the replica wordline had its bitline contacts tied to vdd.
While rwl was high, each of its 14 cells conducted a read current from vdd through
its access device into its 0 node. In a write the replica wordline stays high for
the whole high half, so the row drew about 1.3 mA for 10 ns.

Fix
---

Each dummy cell now has bitline stubs of its own that connect to nothing else, as
they would with the bitline cut in the layout. They charge once and then carry no
current. The power bench then printed 219 uW.

Runs
----

Both power figures come from the power bench at tt, 1.8 V, run while the first
landing (2baea4d) was designed, before and after the fix. The commits and commands
of those runs are not recorded.
