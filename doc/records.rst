Records outside CI
==================

These runs are too long for CI and are made by make targets. Every figure below is from
the schematic (hand-written netlists with estimated wire loads, control as synthesised)
and was made on commit ddb06fc's circuits.

Step bound halved
-----------------

``make step-halving`` writes the read and pattern decks with every sense-window step bound
halved (10 ps in the read deck, 40 ps in the pattern deck) and runs both decks, as
committed and halved, at ss 1.55 V 0 C and fs 1.55 V 70 C. ``scripts/compare_runs.py``
then compares every printed figure, with a limit of 10 ps for times and 2 percent for the
rest, and requires equal error counts.

=======================  =========  ======================================================
Point                    Bench      Result
=======================  =========  ======================================================
ss, 1.55 V, 0 C          read       88 of 89 figures within the limits. The latch
                                    differential at trip moved from 33.5 to 34.2 mV
                                    (2.1 percent, 0.7 mV); at sae it stayed within limits.
ss, 1.55 V, 0 C          pattern    0 errors with both bounds
fs, 1.55 V, 70 C         read       89 of 89 figures within the limits
fs, 1.55 V, 70 C         pattern    0 errors with both bounds
=======================  =========  ======================================================

The one figure past its limit is a diagnostic one, the latch differential at the moment
the trip inverter switches, when the latch has barely started to follow its bitline. It is
written down here as a miss of the 2 percent rule. The pattern runs took 1247 and 1258 s
of analysis with the committed bound and 1653 and 1673 s with the halved one, with up to
eight simulations at once.

Crossings of the ranges
-----------------------

``make crossings`` runs the read bench (the macro), the bit cell's snm bench, the sense
amplifier's offset bench and the slice bench, with 10 fixed-seed samples where a row has
samples, at the five crossings of the specification's ranges.

==================  ========  =========  ==========  ===========  =========  ==========  ==============
Point               Access    Bitline    Latch at    Wordline     Read SNM   Offset      Slice latch
                    (ns)      at sae     sae (mV)    after sae    worst      sigma       input (mV)
                              (mV)                   (ps)         (mV)       (mV)
==================  ========  =========  ==========  ===========  =========  ==========  ==============
ss, 1.55 V, 0 C     3.30      370-373    167         125          414        failed      174
ff, 1.55 V, 70 C    2.18      311-312    166         90           387        6.2         124
ff, 1.95 V, 0 C     1.41      409-410    204         61           470        6.2         63
sf, 1.95 V, 70 C    1.68      382-384    192         75           423        6.2         111
fs, 1.95 V, 0 C     1.61      345-347    191         76           537        6.4         101
==================  ========  =========  ==========  ===========  =========  ==========  ==============

Every row of the macro's read bench holds at every crossing: access at most 6 ns, bitline differential 311 to 410 mV, latch input at
least 166 mV, wordline down within 125 ps of sae, and every ordering margin positive. The
bit cell's read margin stays above 387 mV.

Two results are listed as open:

- The offset search of sample 5 at ss, 1.55 V, 0 C failed. Its trial at -11.5 mV, within
  0.5 mV of that sample's threshold, left q at 0.99 V when it was sampled, which the bench
  refuses as undecided (the case of ``failures/offset-metastable-trial.rst``, now at the
  slowest regeneration of the ranges). The other nine samples gave their offsets.
- The slice bench's latch input falls to 63 to 124 mV at the four fast or high-supply
  crossings, against 150 mV at fs 1.55 V 70 C, where its own row is set. Its rwl lead is a
  fixed 125 ps from a source, chosen to match the macro at fs 1.55 V 70 C, while the
  macro's lead is a copy of the trip path that shrinks with the gate delays. Every one of
  its 10 samples still read correctly at every crossing, with 50 mV or more above the
  smallest latch input that the sample still read.

Slice mismatch
--------------

``make slice-mismatch`` reads the slice with 100 fixed-seed mismatch samples at fs,
1.55 V, 70 C. For each sample the slice bench prints the latch input at sae and the
smallest latch input that the sample still reads, found by moving rwl earlier in six
steps. ``scripts/slice_samples.py`` lists them. The latch input ranged over 126.6 to
190.4 mV and the smallest input read over -2.6 to 15.4 mV, so every sample read with at
least 113.7 mV to spare (sample 69), and no read was wrong.
