Design review
=============

The plan was read against the requirements by reviewers who had no part in it. Each
finding below was shown with a concrete failing case, and the plan was changed before
design work started. The last column names the bench or row that now shows the case.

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
       planted fault ``replica_without_path_load`` fails latch_input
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
     - The wordline is reset from sae at the far end of its wire.
     - read bench, ``margin_wordline_fall_after_sae_ps``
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
     - the pattern and power benches start from a supply ramp with no initial
       conditions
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
     - A cell with 30 to 60 uA of read current needs access devices whose gates put 45 to
       65 fF on a wordline budgeted at 15 to 25 fF.
     - medium
     - The wordline is budgeted at its real load, and the read current at 60 to 100 uA.
     - read bench prints ``wordline_rise_ps``
   * - R10
     - One pattern run costs 20 to 60 CPU minutes and the SNM row starts ngspice 1,000
       times, so CI does not fit in 30 minutes.
     - high
     - The pattern bench saves only the nodes it checks and uses a coarse print step. Its
       inputs change on the falling clock edge, so the solver restarts twice a cycle
       instead of three times, and the column is decoded behind two flops instead of
       eight. Its CPU time at each corner is recorded in the README.
     - README, CPU time table
   * - R13
     - The read figures depend on the time step. At ss, 1.55 V, 0 C the read bench gave
       an access of 3.71 ns with steps up to 1 ns, and 3.44 ns with steps held to
       12.5 ps.
     - high
     - The read bench tightens the truncation tolerance to ``trtol=1``, and both the read
       and the pattern bench hold the time step with a breakpoint source in every sense
       window (20 ps in the read bench, 40 ps in the pattern bench, from 0.5 or 0.8 ns to
       4.0 or 3.6 ns after the clock edge). ``make step-halving`` reruns both with the
       bounds halved at ss 1.55 V 0 C and fs 1.55 V 70 C.
     - ``doc/failures/read-truncation-tolerance.rst``; ``make step-halving``, recorded in
       the README
   * - R17
     - A whole CI run took about 270 CPU minutes, 151 of them in six pattern runs, so a
       2-core machine would need more than the 120 minutes that CI allows.
     - high
     - The pattern bench got cheaper (R10). The read bench stores its background words
       by initial conditions and runs 7 cycles instead of 39, which also shortens the
       planted fault's runs. ``make signoff`` runs as many simulations at once as the
       cores and the free memory allow.
     - README, CPU and wall time of a clean-clone run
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
       checkerboard written and read back whole still reads without error, because
       every aliased row holds the same word. Crossed data bits pass the same way.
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
       LVS and reads the extracted slice in the slice bench. The macro with the extracted
       slice in place of the schematic one is not run yet and is listed as pending.
     - ``signoff/aurt_slice.toml``; ``signoff/pending``
   * - S4
     - The macro benches use the control as synthesised, but routing adds buffers and
       skew. A late row address behind acc would pulse the wrong wordline.
     - medium
     - Not built yet. The routed control netlist with its wire loads is to replace the
       synthesised one in the macro benches, and is listed as pending.
     - ``signoff/pending``
   * - R11
     - Sense enable came 650 to 700 ps after the replica crossed its threshold, once the
       accessed bitline had fallen 65 to 79 percent of the supply, so the rail and not the
       replica set the differential.
     - high
     - The trip is one inverter on the replica bitline, whose copy with its load sits in
       the rwl lead with the sae gates, so trip to sae is cancelled. Seven replica cells
       set the differential at sae to 250 to 485 mV.
     - read bench rows bitline_cap, latch_input, vdiff, vdiff_largest and the goal
       vdiff_ratio; it prints the bitline, data-line and latch differentials at trip and
       at sae, and ``lead_minus_trip_to_sae_ps``; ``doc/failures/replica-trip-timing.rst``
   * - R12
     - The power row's reason blamed the bitlines, which were 17 percent of the power.
     - high
     - The macro has one supply pin a block and the power bench prints each block's
       power. The replica runs in reads only, its copy buffers became gate loads, and the
       timing copies run at half size.
     - power bench, ``*_uw`` figures; README power table
   * - R14
     - The latch saw a third of the bitline signal. The mux, two series PMOS isolation
       devices and a 30 fF latch node lagged the bitline, and the tail switched 104 to
       134 ps after sae.
     - high
     - One 3 um isolation PMOS a side, gated by sae through a transmission gate in reads
       and held off otherwise, a 3 um mux PMOS and a 0.84 um mux NMOS, and a latch pair of
       3 x 0.3 um. The latch holds 152 to 203 mV at sae.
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
     - Every measured quantity has its own name and is preset to -1, and each crossing is
       searched within its own clock period. A pytest runs the generated lines on PWL
       waveforms of known timing, with unequal values in both orders and a missing sae.
     - ``tests/test_read_measures.py``
   * - R18
     - Clock to wordline took 2.2 of the 3.4 ns access at ss.
     - low
     - Both ordering delays are kept. The wordline now rises 2.45 ns after the clock at
       ss 1.55 V 0 C, because the wordline enable is a NOR that the trip can end, and the
       access is 3.31 ns.
     - read bench, ``margin_enable_after_predecode_ps`` and ``wordline_after_clk_ns``
   * - R19
     - The discharge-time measurement, the datasheet, the crossing runs and the CI aim
       were neither built nor listed.
     - medium
     - Each is listed in ``signoff/pending`` until it is built.
     - ``signoff/pending``
   * - R20
     - A latch floor of 150 mV and a bitline cap of 400 mV cannot both hold when the trip
       leaves the lagging path.
     - high
     - The bitline cap is 500 mV, and the lag was cut instead (R14). A trip on a copy of
       the latch node was tried first and failed, because the copy stops near 0.9 V
       behind its isolation PMOS at ss 0 C.
     - rows bitline_cap and latch_input; ``doc/failures/replica-trip-timing.rst``
   * - R21
     - No whole k meets the cap and the 2.0 ratio with a mid-supply trip and a skewed lead.
     - high
     - The trip inverter's NMOS is twice its PMOS, which spreads its threshold 1.64 times
       over the corners and supplies against 1.84 for a balanced one. The lead copies the
       trip inverter at its own sizes. The ratio is 1.92.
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
     - The latch floor sat near an unexplained read-after-write failure at sf 1.55 V 0 C.
     - medium
     - The cause is in ``doc/failures/read-after-write-margin.rst``. The single isolation
       device a side carries the write isolation, because its gate is held at vdd while rd
       is low.
     - read bench (R15), row latch_input
