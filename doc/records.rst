Records outside CI
==================

These runs are too long for CI. Most are made by make targets, and a section says so where
a run was not. The figures are from the schematic (hand-written netlists with estimated wire
loads, control as synthesised) unless a section names the extracted bit and replica. The
step-halving, crossing and slice-mismatch tables were made with the make target named in
their section on the circuits of commit ddb06fc.

Step bound halved
-----------------

``make step-halving`` writes the read and pattern decks with every step bound halved and
runs both decks, as committed and halved, at ss 1.55 V 0 C and fs 1.55 V 70 C. The read
deck's breakpoints come every 10 ps instead of 20 ps. The pattern deck runs at trtol=5
instead of 20, which halves its steps outside the sense windows, and bounds its windows
with 3.2 GHz instead of 3.6 GHz, which holds their steps to about 35 ps instead of 80 ps.
``scripts/compare_runs.py`` then compares every printed figure, with a limit of 10 ps for
times and 2 percent for the rest, and requires equal error counts.

The table below was made on ddb06fc, when the pattern deck bounded its windows with a
breakpoint every 80 ps (40 ps halved) at the default trtol of 7.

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

The pattern deck with its present bound was run whole on 5a0843b's circuits (extracted bit
and replica) with ``signoff sim signoff/aurt.toml pattern --corner C --at vdd=V --at
temp=T --samples 0 -j 1 -D benches=FOLDER``, four runs at once, at the points where the
read bench finds the least latch input and at the lowest supply. The earlier deck's runs
are those of the clean-clone CI of f52f07e, run by hand without a time-out, six at once:

=================  ==================  ========  ==========  ========  ======
Point              Deck                Accepted  Iterations  Analysis  Errors
                                       points                (s)
=================  ==================  ========  ==========  ========  ======
sf, 1.55 V, 0 C    earlier             40413     199914      3601      0
sf, 1.55 V, 0 C    committed           20377     127639      2160      0
fs, 1.55 V, 70 C   earlier             39158     183574      3358      0
fs, 1.55 V, 70 C   committed           20266     112476      1987      0
ss, 1.45 V, 0 C    earlier             41345     208846      3675      0
ss, 1.45 V, 0 C    committed           20594     125307      2100      0
=================  ==================  ========  ==========  ========  ======

The halved deck was started at sf, 1.55 V, 0 C beside them and stopped unfinished after
38 minutes, to leave the machine to a clean-clone CI run. Started again beside the last
pattern run of that CI run, it had not finished after 83 minutes when this was written, so
the present bound has no step-halving record yet.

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

Settings of the pattern deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The failure note "Pattern runs past the bench's time-out" tells how the settings of the
pattern deck were chosen. Each was tried on a 66-cycle cut of the bench (the first 18 write
cycles, 32 cycles of reads each followed by a write of the inverse, and 16 reads) at tt,
1.8 V, 25 C, on the netlist that signoff wrote for the tt pattern run of the clean-clone CI
of f52f07e, with the bit and the replica extracted. The cut decks were written by a one-off
script from the functions of ``scripts/gen_benches.py`` and run with ngspice directly; they
are not committed. Two to six of them ran at once on 8 cores, so their seconds are a guide
only. Every run read all 32 words correctly.

===============================================  ========  ========  ==========  ========
Setting                                          Accepted  Rejected  Iterations  Analysis
                                                 points    points                (s)
===============================================  ========  ========  ==========  ========
breakpoint every 80 ps in the windows, trtol 7   9786      883       45075       944
breakpoint every 40 ps                           14462     847       58670       1208
breakpoint every 200 ps                          7184      1114      38931       810
no window                                        5386      1238      33833       698
no window, bypass off                            5386      1238      34121       729
no window, itl4 6 or 20                          5386      1238      33833       686
no window, abstol 1e-10 and vntol 1e-5           5375      1234      33645       590
no window, largest step 1 ns instead of 2 ns     5753      1246      35145       670
no window, largest step 0.5 ns                   6642      1242      37869       745
no window, Gear                                  8063      2479      49464       836
no window, trtol 1                               12773     4878      72312       1410
sine pair of 1.6 GHz, trtol 7                    6594      1440      38879       765
sine pair of 3.2 GHz, trtol 7                    7565      1620      41461       828
sine pair of 2.0 GHz, trtol 12                   5617      778       33473       655
sine pair of 3.6 GHz, trtol 20                   4975      325       28111       543
the same, windows from 0.5 ns (as committed)     5046      244       28694       544
===============================================  ========  ========  ==========  ========

The windows ran from 0.8 to 3.6 ns after the clock edge in all but the last run. The
matrix load took 73 percent of the analysis in the first one, and about as much in the
others. In the read cycles' windows, the steps had a median of 14 ps and reached at most
43 ps with the breakpoint every 80 ps, and a median of 78 ps and at most 93 ps in the
last run.

The read deck's bound was tried on the whole read deck at ss, 1.55 V, 0 C (``signoff sim
signoff/aurt.toml read --corner ss --at vdd=1.55 --at temp=0 --samples 0 -j 1 -D
benches=FOLDER`` on 5a0843b, two or three runs at once), against the committed deck's
9844 points and 35,486 iterations. With a breakpoint every 50 ps instead of 20 ps it took
5414 points and 22,831 iterations, but 18 of its 388 figures moved past the limits of
``scripts/compare_runs.py``, the latch differential at trip by up to 4 percent and at sae
by 1 percent. With a sine pair of 8 GHz in place of the breakpoints it took 8166 points
and 36,956 iterations, and 16 figures moved, the latch differential at trip by up to 5.6
percent. The read deck keeps its breakpoints.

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
