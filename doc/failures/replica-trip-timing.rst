Replica trip came too late to time the read
===========================================

What was seen
-------------

The read path was reworked so that sae and the end of the read wordline follow the
replica instead of fixed delays. The first three versions of the trip were run with the
read bench cut after its first timed read (schematic, ss 1.55 V 0 C, sf 1.55 and 1.95 V
0 C, fs 1.55 V 70 C, ff 1.95 V 70 C, tt 1.8 V 25 C). In each, sae came 0.5 to 1.2 ns
after the wordline and the bitline differential at sae was 700 to 1500 mV.

1. Trip inverter on the replica's copy of the latch node, behind a PMOS isolation copy,
   k = 3. The copy stopped near 0.9 V at ss 0 C, where the isolation PMOS with its gate at
   vss stops conducting, which is about the inverter's threshold. The trip came 0.9 ns
   after the wordline at ss and never at tt 0 C.
2. Trip on the replica data line through an inverter with a weak PMOS, whose threshold
   near an NMOS threshold voltage spreads least over process (0.9 to 1.35 V below vdd),
   k = 4. The weak PMOS took 400 to 600 ps to raise its output, and its copy in the rwl
   lead, driven by a steep gate edge, took less than half of that, so the lead no longer
   cancelled the trip-to-sae delay.
3. The same stage on the replica bitline. The replica bitline had fallen through the
   threshold before the accessed bitline started, and the trip still came 370 ps later.

Cause
-----

Each version put a slow stage between the replica and sae. A stage whose input falls
slowly through its threshold, or whose output rises through a weak device, has a delay
that the lead copy cannot match, and that delay then sets the differential instead of
the replica.

Fix
---

The trip is one inverter on the replica bitline (2.5 um PMOS, 4 um NMOS), which sees a
steep edge because no pass device lies ahead of it. The decoder copies it, with its
load, into the rwl lead together with the sae gates, and six sae loads on the copy make
up for the acc copy's last inverter that rwl waits for and the lead does not. Seven
replica cells drive the replica bitline. In the same cut read bench the lead then
matched trip to sae within 17 ps at every point, and the latch held 177 to 239 mV at sae.

Runs
----

The runs are the read bench cut after its first timed read, on the versions of the
trip that led to 8ce57ef, at the points named above. The cut deck, the commit of
each version and the command lines are not recorded.
