Records outside CI
==================

These runs are too long for CI and are made by make targets. Every figure below is from
the schematic (hand-written netlists with estimated wire loads, control as synthesised).
The step-halving, crossing and slice-mismatch runs were made with the make target named in
their section on the circuits of commit ddb06fc.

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
written down here as a miss of the 2 percent rule. The pattern runs took 1247 s at fs and
1258 s at ss of analysis with the committed bound, and 1653 and 1673 s with the halved
one, with up to eight simulations at once. The pattern deck printed ``rusage time`` only,
so these runs have seconds and no time points or iterations.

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
  refuses as undecided (the case of the failure note "Undecided trials in the offset search", now at the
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

Pattern run cost
----------------

The pattern bench is the longest run of CI, and the plan allows it 20 minutes of one
thread. Its seconds move with the load on the machine, so a record is compared by the
solver's accepted time points and iterations where it has them. The pattern and read decks
print the solver's counts themselves (``rusage`` with the time points, iterations and
analysis time), ``make cost`` runs one bench at one point on one thread, and
``scripts/solver_counts.py`` prints the counts. Its first runs read
the decks and netlists of 39e397f and a39320c, which equal those of 2d4cc7b:

===================================  =================  ============  ==========  ==========
Run                                  Point              Accepted      Iterations  Analysis
                                                        time points               (s)
===================================  =================  ============  ==========  ==========
``make cost`` on a39320c             tt, 1.8 V, 25 C    40628         190951      1845
``make cost COST_BENCH=read`` on     tt, 1.8 V, 25 C    3428          13299       115
39e397f with the target of a39320c
===================================  =================  ============  ==========  ==========

Both ran on one thread while up to eight other simulations shared the machine's 8 cores,
so their seconds are high. The pattern run made its 132 reads with 0 errors. The review
of the drawn slice ran a 25-cycle part of the pattern bench on the circuits of 2d4cc7b
and on the reverted resize of 71d0104 side by side. It recorded accepted time points
alone, and its command is not recorded:

=================  ===============  ===============  ==========
Point              2d4cc7b          71d0104          Change
=================  ===============  ===============  ==========
tt                 3126             3172             +1.5 %
ss                 3096             3190             +3.0 %
=================  ===============  ===============  ==========

The drawn leaves were compared with the schematic slice in one run, as the next section
describes: the pattern deck of 2d4cc7b with ``rusage all`` and ``make cost`` on 85da948,
whose macro reads every bit and the replica from their extractions, started together at
tt, 1.8 V, 25 C on one thread each, with up to six other simulations on the machine:

=================================  ============  ==========  ==========
Version                            Accepted      Iterations  Analysis
                                   time points               (s)
=================================  ============  ==========  ==========
2d4cc7b, schematic slice           40628         190951      1624
85da948, drawn leaves              40208         185059      1824
=================================  ============  ==========  ==========

The extraction took 1 percent fewer time points and 3 percent fewer iterations, and 12
percent more seconds, which is the cost of each iteration with the extracted coupling
capacitors in the matrix. Both runs read 0 errors.

Every earlier record of the pattern run has seconds only, because its deck printed
``rusage time``. The clean-clone CI runs ran up to eight simulations at once, and the run
of the first landing ran seven, one of them alone:

=================  ==========  ==========  ==========  ==============
Point              First       9f27d78     4ab9ade     Step-halving
                   landing     (s)         (s)         ddb06fc (s)
                   (s)
=================  ==========  ==========  ==========  ==============
tt, 1.8 V, 25 C    1501        1260        1127
ss, 1.55 V, 0 C    1585        1295        1158        1258
ff, 1.95 V, 70 C   1578        1311        1178
sf, 1.55 V, 0 C    1555        1273        1131
fs, 1.55 V, 70 C   1441        1220        1095        1247
ss, 1.45 V, 0 C    1400        1263        959
=================  ==========  ==========  ==========  ==============

The first landing's column is the clean-clone CI run recorded with 19252eb, whose
commit is not recorded. The step-halving column has the committed bound, and the halved
bound took 1653 and 1673 s at the same two points. In the clean-clone CI run of 71d0104,
with the read path resized for the drawn wires, each pattern run took 2150 to 2350 s; the
figure of each point is not recorded. In the run of 4ab9ade, loading the netlist added
about 20 to 30 s a run, and from deck written to log closed the pattern runs took 979 to
1197 s. With two pattern runs and up to four read runs at once, the same deck took
1023 s at tt (a run of 4ab9ade whose command is not recorded). A read run took 60 to
73 s of analysis in the run of 9f27d78 and 74 to 91 s from deck to log in the run of
4ab9ade.

Comparing two versions
~~~~~~~~~~~~~~~~~~~~~~

A slowdown is shown by two versions run at once on one machine, and judged by their
accepted time points and iterations, not by seconds taken in different runs. To compare
your version with another:

1. Clone the other version into a folder under ``build/`` and run ``make setup`` there.
2. Start ``make cost`` in both folders at the same time. ``COST_BENCH`` picks the bench
   (pattern by default) and ``COST_POINT`` the corner, supply and temperature
   (``tt 1.8 25`` by default).
3. Set the two runs side by side::

     .venv/bin/python scripts/solver_counts.py \
         OTHER/build/records/cost/run/spec/pattern/*/run.log \
         build/records/cost/run/spec/pattern/*/run.log

   It prints the accepted and rejected time points, the iterations and the analysis
   seconds of both runs, and the ratio of the second to the first.

A change in accepted time points or iterations is the cost of the change itself. Seconds
are compared only between two runs made together. A version whose decks print only
``rusage time`` is run the same way from a copy of its decks with ``rusage all`` in its
place, passed to ``signoff sim`` with ``-D benches=FOLDER``.


Read with the other background
------------------------------

The read bench stores row 15 of columns 2 and 3 as 1111 and 0000 against the opposite
word in every other row of each column, and reads column 3 after a write to column 2,
then column 2 after a write to column 3. The same bench with the words of columns 2 and
3 swapped (every timed read still after a write of the opposite word, and against the
opposite background) was run at sf, 1.55 V, 0 C on the circuits of 8af7302 with
``signoff sim signoff/aurt.toml read --corner sf --at vdd=1.55 --at temp=0 -D benches=FOLDER``
from decks written with that change:

=========================  ===============  ===============  ===============
Read                       Bitline at trip  Bitline at sae   Latch at sae
=========================  ===============  ===============  ===============
column 3, 0, bench         121.8 mV         428.5 mV         167.5 mV
column 2, 1, bench         134.4 mV         454.3 mV         175.1 mV
column 3, 1, swapped       110.1 mV         415.3 mV         159.1 mV
column 2, 0, swapped       99.3 mV          401.6 mV         145.1 mV
=========================  ===============  ===============  ===============

The replica's timing is the same in both runs (trip 140.6 ps and sae 349.4 ps after the
wordline), and every bitline and data line stands within 0.1 mV of the supply at the
edge of the timed reads, so the difference grows during the read itself. The cause was
the select rows beside the data lines, which change after the precharge has let go of
them (failure note "Column change coupled the select rows into the data lines"). With
the data lines between vss rows, the same swapped decks at the same point (``signoff
sim signoff/aurt.toml read --corner sf --at vdd=1.55 --at temp=0 --samples 0 -D
benches=FOLDER``) give:

=========================  ===============  ===============
Read                       Bitline at sae   Latch at sae
=========================  ===============  ===============
column 3, 1, swapped       427.1 mV         162.4 mV
column 2, 0, swapped       404.8 mV         148.7 mV
=========================  ===============  ===============

The read bench's own reads after a change of column reached lower on that drawing
(125.6 mV on the latch at sf, 1.55 V, clean-clone CI of bb399ca). These swapped decks
were not run on the mirrored mux of fa00f0f.
