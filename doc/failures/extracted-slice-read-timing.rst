Read timing broken by the drawn slice's wires
=============================================

What was seen
-------------

The first macro read with the extracted slice in place of the schematic one
(``signoff sim signoff/aurt.toml read --corner ss --at vdd=1.55``, slice of
ad61fbf) gave a bitline differential at sae of 588 to 1049 mV against the
500 mV row, and bit 0, the drawn one, settled q 1.9 ns after sae against 0.45 ns
for the schematic bits. Access was 5.3 ns against 6 ns.

Cause
-----

The schematic slice carried wire estimates of 4 to 8 fF, and the extraction of
that first drawn slice (ad61fbf, drawn in rows) gave 3 to 7 times as much (data
lines 27 and 22 fF, latch nodes 22 and 20 fF, replica bitline 33 fF, 14 to 17 fF
on every inner net of the sense amplifier). The band layout that replaced it has
about half of those wires (see Next step). Bits 1 to 3, drawn as copies of bit 0, carry the same per bit, about
15 fF on rd, 24 fF on sae and 25 fF on pre_n. Three effects followed, each
traced in the waveforms of the runs below.

- rd, a buf_2 of the control, reached the decoder 400 to 600 ps late under the
  four bits' wire. The replica wordline waits for rd, so it left after the
  wordlines instead of 200 ps ahead of them.
- The lead copy has steep edges, where the trip inverter follows the slow fall
  of the replica bitline. The part of the trip delay that the copy does not
  cancel is made by PMOS, which is slow at sf, where the cells are strong. The
  bitline differential at sae then spread 2.6 to 3 times over the corners.
- The latch node follows the bitline through the mux PMOS, the data line and the
  isolation PMOS. With the drawn wires the latch saw a third of the bitline
  differential at sf, 1.55 V.

Attempts
--------

Each row is the read bench over every corner and supply, with the estimates or
extraction named. The first row is the run named above, on the slice of ad61fbf. The
other rows were run on resized circuits that led to cac6072 and were not committed
one by one, so their commits and command lines are not recorded.

==============================================================  ===============  ==============
Change                                                          Bitline at sae   Latch at sae
==============================================================  ===============  ==============
extracted slice as drawn, schematic bits with old estimates     588 to 1049 mV   209 mV (ss only)
rd on a buf_8, sae driver doubled, 13 driven replica cells      260 to 772 mV    137 mV
and a 5 um mux and isolation PMOS, a larger lead copy           193 to 513 mV    120 mV
bits 1 to 3 given the extracted wires of bit 0                  325 to 519 mV    88 to 168 mV
(sf, 1.55 V only, four trip inverter and lead variants)
==============================================================  ===============  ==============

None met both rows with the slice as drawn, because its latch-node and data-line
wires alone hold the latch input near a third of the bitline differential at sf.

Next step
---------

The slice was redrawn in bands with short latch-node, data-line and inner
sense-amplifier wires (the document "Column slice layout", section "Wire loads"):
latch nodes 7.6 and 7.2 fF, data lines 11.4 and 10.4 fF, sae 10.8 fF, replica
bitline 16.2 fF, from the extraction of the band layout recorded with 1de0ef3. On
that layout the read path was resized on commit 71d0104: rd on a buf_8, 40 fF on the
replica lead so that it cancels the whole delay from the replica's crossing to
sae, five driven replica cells, and 5 um mux and isolation PMOS, with the
extraction's wire figures as capacitors on every bit.

With those figures on the schematic slice, the read bench of 71d0104 gave 250 to
415 mV on the bitlines and at least 158 mV on the latch nodes over every corner
and supply, and access 3.96 ns at ss, 1.55 V, 0 C (its command line is not
recorded). With the extraction itself in the macro (``make extracted-macro`` on
71d0104, a target that 2d4cc7b removed), every read row held except latch_input, which bit 0 missed at 1.55 V
(125 mV at sf, 139 and 149 at ss, 142 at tt, 148 at fs), its bitline
differential being 30 percent below that of the schematic bits with the same
wire figures, already at the trip, for a cause not yet found. The power bench
gave 255 uW in the clean-clone CI run of 71d0104.

The resized circuits were reverted in 2d4cc7b, because in the clean-clone run
of 71d0104 each pattern run took 2150 to 2350 s of analysis against 1247 and
1258 s in the step-halving record of ddb06fc, which would put CI over its 200 CPU
minutes. Those seconds came from runs under different loads on the machine and
prove no slowdown. The review of the drawn slice ran a 25-cycle part of the
pattern bench on both versions side by side and found that the resize added only
1.5 to 3 percent of accepted time points (3126 to 3172 at tt, 3096 to 3190 at
ss); the document "Design review" lists it as R35, and "Records outside CI",
section "Pattern run cost", says how two versions are now compared. The macro
benches still read the schematic slice of the earlier circuits with the earlier
wire estimates.
