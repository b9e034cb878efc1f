Design review
=============

The plan was read against the requirements by reviewers who had no part in it: before
design work started (R1 to R10), after the first landing (R11 to R19), on the revised
sense path (R20 to R24), and after the drawn slice landed and again on the plan's revision
for it (R25 to R42). Each finding was shown with a concrete failing case, and the plan was
changed after each review. S1 to S4 came from the answers to four questions about the
first macro's cycle: how the select is held (S1), what the pattern must contain (S2), how
the drawn slice enters the macro (S3) and what the routed control adds (S4). The last
column names the bench, row or test that now shows the case, or says what will cover it
while the fix is pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The accessed bitline also carries the mux, the data line and a latch node, about
       30 fF in all, while a bare replica bitline carries 15 fF. The replica then trips
       at half the intended differential, 75 to 95 mV at ss and sf 1.55 V.
     - high
     - The replica bitline carries an on transmission gate, a copy of the data line, an
       idle write driver and a dummy sense amplifier input.
     - read bench (rows vdiff, vdiff_largest, latch_input, goal vdiff_ratio); the
       planted fault ``replica_without_path_load`` fails slice_latch_input
   * - R2
     - A replica wordline that drives only its own cells rises far faster than a real
       wordline, so the replica trips while the accessed bitline has fallen 30 to 60 mV.
     - high
     - rwl comes from a copy of the wordline driver loaded by a dummy row, so that it
       carries the load of 16 cells.
     - read bench prints ``rwl_after_clk_ns`` and ``wordline_after_clk_ns``
   * - R3
     - With the wordline reset taken from trip, an early rwl also ends the wordline
       early, and at ff 1.95 V the wordline never finishes rising.
     - high
     - The trip itself ends the wordline enable, a NOR of the lead-gated acc and the
       trip. The rwl lead is a copy of the trip inverter and the sae gates with their
       loads, so the time from the trip to sae drops out and the wordline stays on until
       sae and falls one gate after it.
     - rows wordline_end (at most 150 ps) and order_wordline_fall_after_sae, both on
       ``margin_wordline_fall_after_sae_ps`` of the read bench
   * - R4
     - A sense amplifier with sae as its only control fights the write driver through
       the write, or lets q take the written data, and data lines left low by a write
       give a false differential on the next read.
     - high
     - The sense amplifier takes pre_n and rd. Data lines and latch nodes are precharged
       while pre_n is low, the isolation is open only in reads before sae, and the
       output latch changes only while sae is high.
     - pattern bench (each word is read just after a write of the opposite data); power
   * - R5
     - acc rising one gate after clk leads the row address by 0.35 to 0.8 ns, so the
       previous row's wordline pulses.
     - high
     - acc waits for a delayed clock that trails the address flops, and passes through a
       copy of the slowest predecode path inside the decoder.
     - read bench, ``margin_enable_after_predecode_ps``; pattern bench
   * - R6
     - Replica cells with no write path power up at random. With half of them right the
       differential doubles, and with none right sae never fires.
     - high
     - The far node of every replica cell is tied to vdda, so each holds 0 toward the
       replica bitline from power-up.
     - the pattern and power benches start from a supply ramp with no initial conditions
   * - R7
     - Flops that load only while CSN is low stay unknown through deselected cycles, so
       the reset test fails and the outputs float.
     - medium
     - Every address, data and write-enable flop loads on every edge, and the access
       strobes are gated by the held select.
     - row logic_reset
   * - R8
     - With k = 4 the ideal differential spans 181 to 256 mV, and a 15% skew of the rwl
       lead against the sae gates spreads it to 136 to 314 mV, a ratio of 2.3.
     - high
     - k = 2, and the lead is built from copies of the sae gates with their load.
     - goal vdiff_ratio; read bench prints ``lead_minus_trip_to_sae_ps``
   * - R9
     - A cell with 30 to 60 uA of read current needs access devices whose gates put 45
       to 65 fF on a wordline budgeted at 15 to 25 fF.
     - medium
     - The wordline is budgeted at its real load, and the read current at 60 to 100 uA.
     - read bench prints ``wordline_rise_ps``
   * - R10
     - One pattern run costs 20 to 60 CPU minutes and the SNM row starts ngspice 1,000
       times, so CI does not fit in 30 minutes.
     - high
     - The pattern bench saves only the nodes it checks and uses a coarse print step.
       Its inputs change on the falling clock edge, so the solver restarts twice a cycle
       instead of three times, and the column is decoded behind two flops instead of
       eight. Its run time is recorded.
     - "Records outside CI", section "Pattern run cost"; the README's simulation time
   * - R13
     - The read figures depend on the time step. At ss, 1.55 V, 0 C the read bench gave
       an access of 3.71 ns with steps up to 1 ns, and 3.44 ns with steps held to 12.5
       ps.
     - high
     - The read bench tightens the truncation tolerance to ``trtol=1``. A breakpoint
       every 20 ps bounds the time step in every sense window of the read deck (0.5 to
       4.0 ns after the clock edge). The pattern deck runs at ``trtol=20`` and holds its
       sense windows (0.5 to 3.6 ns) to steps of about 80 ps with a sine pair of 3.6 GHz.
       ``make step-halving`` reruns both decks with the bounds halved (breakpoints every
       10 ps; trtol 5 and 3.2 GHz) at ss 1.55 V 0 C and fs 1.55 V 70 C.
     - the failure notes "Read timing that moved with the solver's truncation tolerance"
       and "Pattern runs past the bench's time-out"; ``make step-halving``, recorded in
       "Records outside CI", section "Step bound halved" (one diagnostic figure of 89
       moved by 2.1 percent, on the earlier pattern bound)
   * - R17
     - A whole CI run took about 270 CPU minutes, 151 of them in six pattern runs, so a
       2-core machine would need more than the 120 minutes that CI allows.
     - high
     - The pattern bench got cheaper (R10). The read bench stores its background words
       by initial conditions and runs 7 cycles instead of 39, which also shortens the
       planted fault's runs. ``make signoff`` runs as many simulations at once as the
       cores and the free memory allow.
     - README, CPU and wall time of a clean-clone run; ``ci_time`` in
       ``signoff/pending`` while the 30-minute aim is missed
   * - S1
     - A select flop that is cleared while clk is low has its clear released by the very
       edge that must load it, so acc may stay low or rise late. ANDing a plain select
       flop with clk instead lets the old select through at a deselected edge after a
       write, so a wordline and wr pulse while the address changes.
     - high
     - The select is held in a latch that is transparent while clk is low, and acc, rd
       and wr are gated by that latch, clk and clk delayed past the flops' clock-to-Q.
     - pattern bench (deselected cycles with a conflicting write on the pins); logic
       bench; ``bench/ctrl_timing.sp``
   * - S2
     - If the upper predecode were miswired so that rows 4 to 15 fell on rows 0 to 3, a
       checkerboard written and read back whole still reads without error, because every
       aliased row holds the same word. Crossed data bits pass the same way.
     - high
     - The pattern bench writes the checkerboard, then reads each word and writes its
       inverse at once, then reads all words, and ends with the words 0011, 0101, 1010
       and 1100.
     - pattern bench, rows pattern_typical, pattern and pattern_low
   * - S3
     - The specification sets the access time on the extracted slice within the full
       macro, but the only configuration of the plan is of kind models and reads the
       schematic macro.
     - high
     - The slice is drawn, and ``signoff/aurt_slice.toml`` (kind analog) passes DRC and
       LVS and reads the extracted slice in the slice bench. The macro was run with the
       extracted slice in place of the schematic one on the resized circuits of 71d0104
       and on the landed circuits of 2d4cc7b (R27), and its read missed latch_input both
       times, so the macro benches still read the schematic slice and the access row is
       listed until it comes from the extraction.
     - ``signoff/aurt_slice.toml``; ``signoff/pending`` (``slice_analog_config``,
       ``access_time_extracted``); the failure note "Read timing broken by the drawn
       slice's wires"
   * - S4
     - The macro benches use the control as synthesised, but routing adds buffers and
       skew. A late row address behind acc would pulse the wrong wordline.
     - medium
     - Not built yet. The routed control netlist with its wire loads is to replace the
       synthesised one in the macro benches, and is listed as pending.
     - ``signoff/pending``
   * - R11
     - Sense enable came 650 to 700 ps after the replica crossed its threshold, once the
       accessed bitline had fallen 65 to 79 percent of the supply, so the rail and not
       the replica set the differential.
     - high
     - The trip is one inverter on the replica bitline, whose copy with its load sits in
       the rwl lead with the sae gates, so trip to sae is cancelled. Seven replica cells
       set the differential at sae to 250 to 485 mV.
     - read bench rows bitline_cap, latch_input, vdiff, vdiff_largest and the goal
       vdiff_ratio; it prints the bitline, data-line and latch differentials at trip and
       at sae, and ``lead_minus_trip_to_sae_ps``; the failure note "Replica trip came
       too late to time the read"
   * - R12
     - The power row's reason blamed the bitlines, which were 17 percent of the power.
     - high
     - The macro has one supply pin a block and the power bench prints each block's
       power. The replica runs in reads only, its copy buffers became gate loads, and
       the timing copies run at half size.
     - power bench, ``*_uw`` figures; README power table
   * - R14
     - The latch saw a third of the bitline signal. The mux, two series PMOS isolation
       devices and a 30 fF latch node lagged the bitline, and the tail switched 104 to
       134 ps after sae.
     - high
     - One 3 um isolation PMOS a side, gated by sae through a transmission gate in reads
       and held off otherwise, a 3 um mux PMOS and a 0.84 um mux NMOS, and a latch pair
       of 3 x 0.3 um. The latch holds 152 to 203 mV at sae.
     - rows latch_input and order_tail_after_sae
   * - R15
     - Every timed read followed a read, so the latch_input and vdiff rows never saw the
       read after a write that they were added for.
     - medium
     - Each timed read follows a write of the opposite word to the other column of the
       same row.
     - read bench; pytest ``test_timed_reads_follow_an_opposite_write_in_their_row``
   * - R16
     - The decks' measurement lines were untested, and a failed measure printed the
       previous read's figure under a reused name.
     - medium
     - Every measured quantity has its own name and is preset to -1, and each crossing
       is searched within its own clock period. A pytest runs the generated lines on PWL
       waveforms of known timing, with unequal values in both orders and a missing sae.
     - ``tests/test_read_measures.py``
   * - R18
     - Clock to wordline took 2.2 of the 3.4 ns access at ss.
     - low
     - Both ordering delays are kept. The wordline now rises 2.45 ns after the clock at
       ss 1.55 V 0 C, because the wordline enable is a NOR that the trip can end, and
       the access is 3.31 ns.
     - read bench, ``margin_enable_after_predecode_ps`` and ``wordline_after_clk_ns``
   * - R19
     - The discharge-time measurement, the datasheet, the crossing runs and the CI aim
       were neither built nor listed.
     - medium
     - The crossing runs were made and are recorded, and their two open results are
       listed (``crossing_offset``, ``crossing_slice_lead``). The discharge-time
       measurement and the datasheet are not built and are listed (``discharge_time``,
       ``datasheet``). The 30-minute CI aim is missed and is listed (``ci_time``).
     - ``signoff/pending``; "Records outside CI", section "Crossings of the ranges"
   * - R20
     - A latch floor of 150 mV and a bitline cap of 400 mV cannot both hold when the
       trip leaves the lagging path.
     - high
     - The bitline cap is 500 mV, and the lag was cut instead (R14). A trip on a copy of
       the latch node was tried first and failed, because the copy stops near 0.9 V
       behind its isolation PMOS at ss 0 C.
     - rows bitline_cap and latch_input; the failure note "Replica trip came too late to
       time the read"
   * - R21
     - No whole k meets the cap and the 2.0 ratio with a mid-supply trip and a skewed
       lead.
     - high
     - The trip inverter's NMOS is twice its PMOS, which spreads its threshold 1.64
       times over the corners and supplies against 1.84 for a balanced one. The lead
       copies the trip inverter at its own sizes. The ratio is 1.92.
     - goal vdiff_ratio
   * - R22
     - Dropping the clock delay cell would let acc lead the flopped address.
     - high
     - The delay cell is kept.
     - row order_enable_after_predecode
   * - R23
     - Quarter-size timing copies fall below the smallest model bins.
     - medium
     - The copies run at half size, every device at or above 0.42 um.
     - read bench ordering rows and ``lead_minus_trip_to_sae_ps``
   * - R24
     - The latch floor sat near an unexplained read-after-write failure at sf 1.55 V 0
       C.
     - medium
     - The cause is in the failure note "Reads right after a write of 1 failed at sf".
       The single isolation device a side carries the write isolation, because its gate
       is held at vdd while rd is low.
     - read bench (R15), row latch_input

Review of the drawn slice
-------------------------

The drawn slice was rebuilt and judged (DRC 0, LVS match, slice row 177.0 mV), measured from
its GDS and extraction, and put into the macro's read bench through a layout key at ss
1.55 V 0 and 70 C, sf 1.55 V 0 C and fs 1.55 V 70 C, on the circuits of 2d4cc7b. A 25-cycle
part of the pattern bench was run on those circuits and on the reverted resize of 71d0104,
and the sign-off set-up, CI, tests and documents were audited. R39 to R42 came from a
reading of the plan's revision for the drawn slice. The commands of these review runs are
not recorded, and their figures are from the extraction where the row says so. Rows whose
fix is still being built say "pending" and name what will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The slice is 27.86 um wide where four array columns take 10.4 um at the 2.6 um
       column pitch, and its bitline pins lie inside the cell between x = -5.04 and 0.56
       um. Every terminal has its own metal1 column at a 1.12 um gate pitch, so four
       slices would span 111 um under a 41.6 um array.
     - high
     - One bit's periphery (aurt_bit) is drawn four columns wide, with local connections
       in li at the contacted minimum pitch and its eight bitline pins on the top edge
       at the column pitch.
     - ``tests/test_bit_layout.py`` (width 10.4 um, pins at the bit cell's bitlines);
       DRC and LVS of aurt_bit in ``signoff/aurt_slice.toml``; ``doc/aurt_bit.png``
   * - R26
     - The sixteen replica cells are drawn as four bands of four, so rbl is 36.5 um of
       metal3 and 19.4 um of metal2 where a real bitline is 57.6 um of metal1, with 1.40
       fF to rwl and 0.151 um2 of junction a cell against 0.061. Its total capacitance
       matches only by chance and will not track over corners.
     - high
     - aurt_replica is a column of sixteen drawn bit cells at the array's row pitch,
       placed beside the array.
     - the read bench on the extraction at every corner and supply (8af7302): bitline
       differential 249 to 455 mV, a ratio of 1.83
   * - R27
     - With the drawn slice's extraction in the macro, bit 0 read 0 with 137 mV on the
       latch at fs 1.55 V 70 C and 148 mV at ss 70 C, and its bitline differential
       spanned 228 to 520 mV over ss, sf and fs at 1.55 V, a ratio of 2.28 against 2.0.
       Bits 1 to 3 of the same run kept 4 fF estimates behind the drawn replica and
       reached 945 mV. Access held at 3.99 ns at ss 0 C.
     - high
     - Every bit reads the drawn periphery through its leaf layout key. Access, the
       ordering rows and vdiff_ratio are met on the extraction. latch_input is not, on
       the reads after a change of column (R43).
     - the read bench with the layout keys of aurt_bit and aurt_replica in
       ``signoff/aurt.toml`` at every corner and supply (clean-clone CI of fa00f0f);
       access at most 3.89 ns (ss, 1.55 V, 0 C), ratio 1.95; latch_input, 148.2 mV,
       in ``signoff/pending``
   * - R28
     - pre_n puts 1.85 fF into dl and 0.24 fF into dlb, and sae 0.60 fF into dlb alone.
       A read of 0 on bit 0 came out 38 to 63 mV lower on the bitline and 33 to 37 mV
       lower on the latch than a read of 1 at every point, and grounding those four
       couplings raised the fs latch input from 137 to 148 mV.
     - high
     - dl and dlb are shielded on both sides, pre_n and sae run away from them and meet
       both alike, and vss runs between sa and sab (2.2 fF apart today).
     - extracted couplings in "Bit periphery layout" (pre_n 0.28 and 0.27 fF, sae 0 fF
       to each data line); the read bench's read of 0 is still 8 to 12 mV below its read
       of 1 on the latch, and its cause is listed with ``read_background``
   * - R29
     - In A B B A on one diffusion, sa owns both end drains (4.16 um2 and 19.2 um of
       perimeter against 3.73 um2 and 15.6 um on sab), and the A fingers sit 0.56 um
       from a diffusion end against 1.68 um for B.
     - medium
     - The pair is drawn as tail, A A B B B B A A, tail (or A B B A over B A A B), with
       dummies on the end diffusions, in the layout and in the netlist.
     - the extracted latch nodes in "Bit periphery layout" (sa and sab 0.41 fF apart on
       294c561); the model's systematic offset is pending with the model
   * - R30
     - A 3 um mux PMOS is drawn with 1.89 and 1.455 um2 of junction against 0.87 and
       0.435 in the netlist, and the data line's PMOS junctions total 8.2 um2 drawn
       against 2.9. LVS compares only w and l, so it passes.
     - medium
     - Diffusions are drawn at the contacted minimum, and the netlists' areas are
       written from the drawing.
     - ``scripts/junctions.py`` writes every device's areas from the extraction and
       fails on a device it can't match (``tests/test_junctions.py``)
   * - R31
     - About 275 of the layout script's 794 lines are a left-edge channel router with
       vertical constraints and cycle detection, a nine-offset search and up to four
       trial passes of spine placement.
     - medium
     - Every band lists its tracks and every spine its position in a table, with one
       overlap check.
     - ``layout/aurt_slice.py`` places leaves from a table, with no router or search
       (b3e1800)
   * - R32
     - With the planted layout fault the slice row gives 145.0 mV against its 150 mV, so
       a later resize could hide the fault.
     - medium
     - The fault is aimed so that it misses its row clearly.
     - the faults check of ``signoff/aurt_slice.toml`` on 4ef7038: 136.9 mV with the
       fault against 168.7 mV without it
   * - R33
     - The cslice capacitors of the macro netlist and the slice bench hang on dl, dlb,
       rbl, rblb, rdl and rdlb, which keep their names in a leaf's flat extraction, so
       they add 4 to 8 fF on top of the drawn wire (rbl gains 8 fF on about 30 fF, about
       27 percent slower). The slice row's 177.0 mV already includes them.
     - medium
     - A block's wire estimates leave every deck once its layout key is set.
     - the macro netlist and the decks carry no estimate on a drawn leaf;
       ``tests/test_probed_nodes.py`` reads the decks against the extractions
   * - R34
     - The sense amplifier's tail turns on 143 ps after sae on the schematic at ss and
       230 ps after it on the extracted bit, where its comment says about 50 ps. This is
       most of the drawn bit's extra 0.5 ns of access.
     - medium
     - The tail-enable stages are sized for the drawn load, and the measured delay is
       stated.
     - row order_tail_after_sae on the extraction: the tail follows sae by 84 to 171
       ps (8af7302), stated beside the tail-delay inverters in ``aurt_sense``
   * - R35
     - On a 25-cycle part of the pattern bench the reverted resize added 1.5 to 3
       percent of accepted time points (3126 to 3172 at tt, 3096 to 3190 at ss), while
       the recorded 1250 against 2150 to 2350 s of analysis came from runs under
       different loads on the machine.
     - medium
     - Records give accepted time points and iterations beside seconds, and a slowdown
       is judged by two versions run at once. ``make cost`` runs one bench at one point
       with ngspice's ``rusage all``, and ``scripts/solver_counts.py`` sets two runs
       side by side.
     - "Records outside CI", section "Pattern run cost"; ``tests/test_solver_counts.py``
   * - R36
     - ``.ci/run`` and ``make test`` called pip outside a virtual environment, which an
       externally managed Python refuses, and ``|| true`` hid a failed apt step.
     - high
     - Every Python step of the Makefile waits for a virtual environment in ``.venv``
       with numpy, scipy, pytest and klayout, which the Makefile makes, so ``make test``
       and ``make signoff`` set the project up and nothing is installed outside it.
       ``.ci/run`` stops at a failed apt-get or pip step and puts the environment's
       ``bin`` first on ``PATH`` for the command benches.
     - ``.ci/run`` in a clean clone with an empty HOME, whole, on fa00f0f (README,
       section "Results")
   * - R37
     - The offset search's disagreement limit or bracket width loosened two or three
       times, the undecided band raised from 0.1 to 0.3 of the supply, the settled-input
       allowance loosened ten times, the bit cell's several-metastable-points error
       replaced by zeros, and the best predecode edge taken for the worst all passed the
       tests.
     - medium
     - Known-answer cases sit just inside and just outside each tolerance, with the
       limits typed into the tests. The read deck's predecode lines run on PWL waveforms
       with each predecode line the latest in turn, in both orders, and with the enable
       before and after it.
     - pytest: ``tests/test_offset.py``, ``tests/test_snm.py``,
       ``tests/test_read_measures.py``; each slip, applied by hand, fails them
   * - R38
     - The specification sets the access row on the extracted slice within the full
       macro, but the README marked 3.30 ns on the schematic as met, the pending list
       did not name it, and two documents said that the macro with the extraction had
       never been run.
     - medium
     - Access is taken from the read bench with the extracted bit and replica, and the
       README says so.
     - access_time, 3.89 ns at ss, 1.55 V, 0 C in the clean-clone CI of fa00f0f
   * - R39
     - The planted circuit fault patches the replica's netlist (it removes the idle
       write driver and the sense-input copy). Once the replica has a layout key, the
       benches simulate its extraction, which the patch does not touch, so no row moves
       and the faults check fails.
     - high
     - The circuit fault is planted in a block that stays schematic in the macro (the
       decoder's lead copy, for example), and any replica fault patches the layout
       tables and rebuilds the layout.
     - the faults check of ``signoff/aurt.toml``: the planted fault
       ``cell_access_longer_than_replica`` lengthens the array cell's access devices,
       which stay schematic, and gives 114.4 mV against the slice row's 150 mV (8af7302)
   * - R40
     - signoff renames a probe only when its path starts at the extracted instance, so
       v(xmacro.xbit1.xsense.sa) and .ic v(xslice.xbit.xsense.qi) keep their dots while
       the nodes become xsense_sa and xsense_qi. The meas then fails and voids the run,
       and the .ic is dropped silently (the node started at 0 V instead of 0.5 V).
     - high
     - The bench writer emits each leaf's flat names when its layout key is set.
     - ``tests/test_probed_nodes.py`` extracts the drawn leaves and finds every probed
       and .ic node of every deck in the netlists that its configuration reads
   * - R41
     - The macro's configuration (kind models) runs no DRC or LVS, and the slice's
       checks only its listed top. An open inside aurt_bit bridged by a wire of the
       slice's top passes, and the joints between bits and between the periphery and the
       array (nwell spacing to the cells' wells) are never drawn.
     - medium
     - Every drawn leaf is its own cell of the analog configuration, and the judged top
       draws the joints that the macro relies on (a leaf beside its neighbour, the
       periphery under a row of bit cells).
     - ``signoff/aurt_slice.toml`` lists aurt_bitcell, aurt_replica, aurt_bit and
       aurt_slice; on 4ef7038 each has zero DRC errors and matches its schematic
   * - R42
     - A drawn cell carries its wordline to both edges so that rows form by abutment. A
       replica column of it beside column 0 joins rwl to the wordlines of the driven
       rows and vss to the rest, and the decoder's rwl estimate already holds the
       replica cells' share, so a strap through seven rows would add it again (about
       13.5 fF against 7 fF).
     - medium
     - The replica uses a cell variant whose wordline stops short of both edges, the
       array's per-cell figures come from the bit cell extracted alone, and the rwl
       estimate keeps only what the drawing does not hold.
     - the replica column's extracted rwl (7.82 fF) comes with its layout key, and the
       decoder keeps 7.4 fF for the dummy row; the read bench's rwl lead minus trip to
       sae is -2.5 to 6.3 ps at every corner (8af7302)
   * - R43
     - Select rows beside the data lines, csb risers beside blb and bitline-to-data-line
       coupling acted after precharge release.
     - high
     - Data lines between vss rows; mux mirrored about an axis carrying the selects;
       one licon a finger row.
     - read bench, column changes
