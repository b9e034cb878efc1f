# AURT

AURT is a 64-word by 4-bit synchronous single-port 6T SRAM macro on SKY130 (sky130_fd_pr
1.8 V devices, ordinary logic rules) for a low-power microcontroller. A rising clock edge
with CSN low starts an access. The high half of the clock is the access and the low half
the precharge, and the sense latch holds Q until the next read. The macro runs at 50 MHz
from 1.55 to 1.95 V and 0 to 70 C.

Sense enable and the end of the read wordline come from a capacitance-ratioed replica
bitline instead of an inverter chain. A replica column carries the load of the whole
accessed path (16 cell loads, the bitline wire and precharge, an on mux gate, a copy of
the data line, an idle write driver and a copy of the sense amplifier's input), and in a
read seven of its cells, fixed at 0, discharge it. When it crosses the threshold of the
trip inverter, custom gates fire sense enable (sae) and end the wordline enable, so the
wordline falls one gate after sae. The replica wordline leaves the decoder ahead of the
array wordlines by a copy of the trip inverter and the sae gates with their loads, so
that their delay drops out of the differential ("Design Validation of Single Port SRAM
Compiler", section 4.2.2). In the clean-clone CI run of fa00f0f, with every bit's
periphery and the replica taken from their extraction, the accessed bitline held 232.2
to 453.2 mV at sae over every corner and both ends of the supply range, reads after each
change of column to and from column 2 and a read with the same word in every column
included. That is a ratio of 1.95 against the specification's 2.0. The sense latch held
at least 148.2 mV against the project's 150 mV, which is listed in `signoff/pending`,
and every read was correct.

## Block diagram

```
 clk csn wen a[5:0] d[3:0]
   |
 [aurt_ctrl]  SystemVerilog on sky130_fd_sc_hd: flops, select latch, phases
   | ra[3:0] cs/csb[3:0] din[3:0] acc rd wr pre_n
   v
 [aurt_decoder] --wl[15:0]--> [aurt_array 16x16] <--bl/blb[15:0]--> 4 x [aurt_bit]
   |  rwl (dummy row load)                                              | per bit: 4 x aurt_precharge,
   v                                                                    | aurt_colmux, aurt_sense, aurt_write
 [aurt_replica] --trip--> [aurt_selftime] --sae--> bits                 v
                  \--trip--> decoder (wordline enable)                q[3:0]
 aurt_slice = aurt_bit of bit 0 + aurt_replica
```

Address bits a[5:2] select the row and a[1:0] the column. Bit i of a word is stored in
column 4i + a[1:0]. A cell stores its value on the node at the bl side.

## Results

The table is from `.ci/run` in a clean clone of commit 35f15be, with an empty HOME:
exit 0, `SIGNOFF OPEN` for `signoff/aurt.toml` (only rows of `signoff/pending` fail) and
`SIGNOFF PASS` for `signoff/aurt_slice.toml`, in 89.8 minutes on 8 cores and 462 CPU
minutes, on a machine that runs the decks about 1.65 times slower than the one of the
earlier records. `aurt.toml` simulates aurt_bit and aurt_replica from the extraction of their
drawing (their layout keys) and every other block from its hand-written netlist with
junction areas and estimated wire loads, the control as synthesised onto kit cells. The
read, pattern, power and slice figures therefore come from the extracted bit and replica,
although the tool's table calls every row of a configuration of kind models "on the
schematic". The offset and noise-margin figures come from the schematic sense amplifier
and bit cell. `aurt_slice.toml` judges the drawn leaves and the slice top (DRC 0, LVS
match for each) and reads the extracted slice.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| pattern_typical and pattern, every corner | 0 bits | 0 bits | tt, ss, ff, sf, fs | met |
| access_time, clock to Q | at most 6 ns | 3.89 ns | ss, 1.55 V, 0 C (3.71 ns at 70 C) | met |
| vdiff, smallest bitline differential at sae | at least 100 mV | 232.2 mV | fs, 1.55 V | met |
| vdiff_largest | at most 1950 mV | 453.2 mV | sf, 1.95 V | met |
| vdiff_ratio | at most 2.0 | 1.95 | all corners and supplies, reads after each change of column included | met |
| bitline_cap, the project's own | at most 500 mV | 453.2 mV | sf, 1.95 V | met |
| latch_input, the project's own | at least 150 mV | 148.2 mV | sf, 1.55 V | missed, pending |
| wordline_end, the project's own | at most 150 ps | 89.7 ps | ss, 1.55 V | met |
| order_* (eight ordering rows), the project's own | at least 0 ps | 47.7 ps and more | ff, 1.95 V | met |
| slice_latch_input, slice_margin (10 samples), slice_read | 150 mV, 0 mV, 0 | 163.2 mV, 147.5 mV, 0 | fs, 1.55 V | met |
| slice_latch_input of `aurt_slice.toml`, extracted slice | at least 150 mV | 161.1 mV | fs, 1.55 V | met |
| offset_sigma, 100 samples | at most 10 mV | 7.96 mV | tt | met |
| read_snm, worst of 200 samples a corner | at least 80 mV | 349 mV | sf, 1.55 V | met |
| write_margin, reported only | none | 403 to 619 mV | 1.55 V | reported |
| power, alternating write and read at 50 MHz | at most 150 uW | 236.4 uW | tt, 1.8 V | missed, pending |
| leakage (stretch) | at most 100 nA | 11.0 nA | ff, 70 C | met |
| pattern_low (stretch) | 0 bits | 0 bits | ss, 1.45 V, 0 C | met |
| logic_bench and logic_reset | 0 | 0 and 0 | Icarus | met |
| read_failure, model_agreement, flow rows | | not built | | pending |

The bitline figures include the reads after a change of column, which the failure notes
"Column change coupled the select rows into the data lines" and "Mux couplings favoured
one side of the accessed pair" describe with their causes. The planted faults were
caught in the same run: the array cell's longer access devices gave 106.9 mV on the
slice bench against 150 mV, and the tile's select rows beside the data lines gave
144.3 mV on the extracted slice.

Power by block at tt, 1.8 V, from the power bench, beside the plan's revised budget. The
bench writes a word and reads it back at eight addresses in turn, the words cycling
through 0101, 1010, 0011 and 1100. The first column is the same bench on the schematic
circuits before the read path was reworked, whose commit and command are not recorded,
and the second the clean-clone CI of c7ca4df, also on the schematic. The third has the
read path retuned for the drawn periphery (failure note "Read path retuned for the drawn
periphery") and the bit and replica from their extraction.

| Block | Before the rework (uW) | CI of c7ca4df, schematic (uW) | CI of fa00f0f, extracted bit and replica (uW) | Budget (uW) |
|---|---|---|---|---|
| aurt_ctrl | 51.2 | 50.4 | 65.5 | 45 |
| aurt_decoder | 64.1 | 58.2 | 60.0 | 40 |
| aurt_precharge, 16 columns | 37.6 | 31.1 | 40.6 | 25 |
| aurt_sense, 4 | 27.0 | 23.3 | 39.5 | 15 |
| aurt_selftime | 7.2 | 8.2 | 15.1 | 5 |
| aurt_replica | 19.3 | 6.5 | 8.5 | 6 |
| aurt_write, 4 | 2.9 | 2.9 | 6.8 | 3 |
| array supply | 0.6 | 0.6 | 0.5 | 1 |
| Total | 209.9 | 181.3 | 236.4 | 140 |

Why the power row is still missed is in the failure note "Average power above the
specification's 150 uW". The runs made outside CI (step bound halved, the crossings of
the ranges, 100 slice mismatch samples, the cost of the pattern run) are in the document
"Records outside CI".

## Setting up and running

The machine must have ngspice, Yosys, Icarus Verilog (iverilog and vvp), Magic, Netgen,
KLayout, `signoff`, make and python3 with its venv module, and the PDK under `PDK_ROOT`
(`/opt/pdk` by default). On a fresh machine two commands do all the set-up and the
work. The first passes the tests, and the second builds everything from source and runs
the sign-off on every configuration under `signoff/`:

```
make test
make signoff
```

Both first make a virtual environment in `.venv` with numpy, scipy, pytest and klayout
(`make setup` makes it alone), and every Python step of the Makefile runs with its
Python. No package is installed outside it.

The command benches of `signoff/aurt.toml` call `python3` from `PATH`, so the Makefile
runs `signoff` with the virtual environment's `bin` first on `PATH`, and so does
`.ci/run`. `.ci/run` installs any missing tool with apt-get (the packages make, ngspice,
yosys, iverilog, magic, netgen-lvs, klayout and python3-venv; `signoff` comes with the
machine), then runs these two commands and prints `signoff/pending`. A failed apt-get
or pip step fails the run.

`signoff` is the project's sign-off tool (`signoff help` describes it). Its last line is
the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`. That file holds one row for each figure of the
specification not yet met, with its best figure and reason, and one row for each part not
built yet (keys without a colon). A row once met fails the run when it is missed again.

While you work on one bench, run it alone at one corner:

```
make rtl
signoff sim signoff/aurt.toml read --corner tt --samples 0
```

A command bench (snm, offset or logic) needs the virtual environment's Python:

```
PATH="$PWD/.venv/bin:$PATH" signoff sim signoff/aurt.toml offset --corner tt
```

## Benches

| Bench | Kind | What it does | Rows |
|---|---|---|---|
| pattern | macro deck | writes the checkerboard to all 64 words with deselected cycles carrying a conflicting write on the pins, reads each word and writes its inverse at once, reads all words, then writes and reads 0011, 0101, 1010 and 1100; prints `errors` | pattern_typical, pattern, pattern_low |
| read | macro deck | starts with row 15 of columns 2 and 3 holding 1111 and 0000 against the opposite in every other row but rows 13 and 14 (initial conditions), writes row 3 and reads row 4 to time the enable behind the predecode, twice writes the opposite word to one column of row 15 and reads the other, then reads row 14 from column 2 to each other column and back, each word with 0 in two bits and 1 in the other two, so that every change of column is read with both values, and last reads column 0 of row 13, which holds 0101 in every column; prints for each timed read the access time, the bitline, data-line and latch differentials at trip and at sae, the tail's delay after sae and the cycle ordering margins | access_time, vdiff, vdiff_largest, latch_input, bitline_cap, wordline_end, order_* |
| power | macro deck | alternating writes and reads of changing data, supply current averaged over 14 cycles after warm-up, with a 0 V source on each block's supply pin; prints the total and each block's power | power |
| leakage | array deck | array with its precharge and row decoder in standby, checkerboard held, current into vdda and the bitline precharge supply after 200 ns | leakage |
| slice | slice deck | the column slice (the replica, bits 0 and 1 and the array row next to them) with rows 1 to 15 of its eight columns, the self-timing and two more sae loads, wordline and rwl from kit drivers; writes 1 to column 2 of row 15 and reads 0 from column 3 of both bits; then moves rwl earlier step by step to find the smallest latch differential at sae that the sample still reads | slice_latch_input, slice_margin, slice_read |
| snm | command | butterfly curves and write sweep of the bit cell, one mismatch sample a run | read_snm, write_margin |
| offset | command | sense amplifier input differential searched from both sides in one ngspice run a sample | offset_sigma |
| logic | command | Icarus testbench around a reference model, and a reset test, on the RTL and the gate netlist | logic_bench, logic_reset |

The macro decks are written by `scripts/gen_benches.py` (`make benches`), and a test
checks that the committed decks equal its output. Inputs change on the falling clock
edge, 10 ns ahead of the rising edge that takes them. The read deck runs with
`trtol=1`, because at ngspice's default the access came out 269 ps late in the first
landing's read bench at ss, 1.55 V, 0 C (failure note "Read timing that moved with the
solver's truncation tolerance"), and the same default had made reads after a write fail
(failure note "Reads right after a write of 1 failed at sf"). A source with a breakpoint
every 20 ps bounds the time step in every sense window of the read deck; the solver cuts
its step to a tenth after each breakpoint, so the steps there average about 5 ps. The
pattern deck checks the data bits alone and runs at `trtol=20`. In each of its sense
windows a sine and a cosine of 3.6 GHz, each across 1 pF and switched on by a PWL
envelope, hold the step to about 80 ps through the truncation error, with breakpoints
only at the envelope's corners (failure note "Pattern runs past the bench's time-out").
`make step-halving` reruns both decks with the bounds halved. Every measured
quantity in the read deck has its own name, is preset to -1 and is searched within its
own clock period, and `tests/test_read_measures.py` runs the generated lines on PWL
waveforms of known timing. The macro decks read aurt_bit and aurt_replica from their
extractions (their layout keys in `signoff/aurt.toml`), whose netlists are flat, so the
writer names a node inside a drawn leaf as the extraction does (xmacro.xbit0.xsense_sa),
and `tests/test_probed_nodes.py` extracts the drawn leaves and finds every probed and
`.ic` node of every deck in the netlists that its configuration reads. The slice bench is
written twice: `bench/slice.sp` for `signoff/aurt.toml`, where the leaves are drawn, and
`bench/slice_drawn.sp` for `signoff/aurt_slice.toml`, where the slice top is. Block benches that no row reads
(`bench/sense.sp`, `bench/write.sp`, `bench/precharge.sp`, `bench/ctrl_timing.sp`) are
run with `signoff sim` from a scratch configuration while a block is designed.

## Simulation time

One pattern run simulates 5.5 us of the whole macro (about 3,150 transistors with the
bit and replica extracted) and is the longest bench. Evaluating the transistors takes
about three quarters of its analysis, so its time follows its iterations. It runs with
KLU and device bypass (`option klu bypass=1`), its inputs change on the falling clock
edge, so that the solver restarts its step twice a cycle instead of three times, and the
column is decoded behind two flops instead of eight. Before its sense windows were
bounded, looser tolerances (reltol 2e-3, trtol 12, chgtol 1e-13) were faster but gave
wrong read data. With the windows held to about 80 ps, the deck runs at trtol=20, which
took 36 percent fewer iterations than the breakpoint windows at the default trtol on a
66-cycle cut of the bench, with every bit read correctly (failure note "Pattern runs past
the bench's time-out", and "Records outside CI", section "Settings of the pattern deck",
for every setting that was tried). Each macro simulation holds about 2.5 GB, so
`make signoff` runs as many at once as the cores and the free memory allow
(`SIGNOFF_JOBS` overrides it). It runs every configuration at once: the slice's runs one
simulation at a time beside the macro's, which takes one fewer, and its log is printed
when the macro's run ends.

The seconds of a run move with the load on the machine. The same decks took about 10
percent longer in the clean-clone CI run of 9f27d78 than in that of 4ab9ade, which is as
much as a change to a bench may cost. A slowdown is therefore judged by accepted time
points and iterations, from two versions run at once with `make cost`. Every record of
the pattern run is listed in "Records outside CI", section "Pattern run cost". The first
with solver counts, `make cost` on a39320c at tt, 1.8 V, 25 C, took 40628 accepted time
points and 190951 iterations (1845 s on one thread of a loaded machine). With the
sense windows bounded, the pattern runs of the step-halving record (ddb06fc) took 1247 s
at fs and 1258 s at ss of analysis with up to eight simulations at once, near the 20
minutes that the plan allows one pattern run, so that aim stays pending. With the bit and
replica from their extraction, the pattern runs of the clean-clone CI run of fa00f0f took
2106 to 2388 s of analysis with eight simulations at once. The same deck took 3670 to
3986 s a run on the slower machine, past the bench's 60-minute time-out. With the sine
pair and trtol=20, the pattern runs of the clean-clone CI run of 35f15be on that machine
took 1906 to 2094 s with seven simulations at once, and 0 bits were wrong at every point.

The read bench's seven reads after a change of column each hold the time step in a sense
window of their own, and each window costs about 900 accepted time points, because the
solver cuts its step after every breakpoint of the bounding source. In the clean-clone CI
run of fa00f0f one read run took 9542 to 9880 accepted time points and 434 to 480 s of
analysis at the twelve points of the configuration, against about 3,350 points and 150 to
170 s before those reads were added. That CI run took 82.5 minutes on 8 cores and 394 CPU
minutes in all, and that of c1a862a, whose decks and figures are the same, 64.7 minutes
and 313 CPU minutes. On the slower machine the read runs of the clean-clone CI run of
35f15be took 635 to 679 s, and the whole run 89.8 minutes and 462 CPU minutes. All are
past the specification's 30-minute aim and the plan's 200 CPU minutes, which are listed
in `signoff/pending`.

## Layout

One bit's periphery, aurt_bit, is drawn four array columns (10.4 um) wide by
`layout/aurt_bit.py`, with its bitline pins on the top edge at the bit cell's
bitlines. `make layout` writes its GDS. Its bands, matching, ports and extracted
wire loads are in the document "Bit periphery layout". aurt_bit's schematic carries
no data-line wire capacitors, because extraction supplies them. The replica,
aurt_replica, is its column of replica cells over a periphery drawn from aurt_bit's
tables with the replica's nets (`layout/aurt_replica.py`). The slice top,
aurt_slice, places the replica beside bits 0 and 1 under one row of eight cells
(`layout/aurt_slice.py`) and is judged in `signoff/aurt_slice.toml` with every
drawn leaf. Both are described in the document "Bit periphery layout".

## Changes to the plan

The figures in this table come from block runs made while each change was designed, and
their commands are not recorded.

| Item | Change | Reason |
|---|---|---|
| aurt_macro, aurt_bit, aurt_slice | one supply pin for each periphery block (vdd_control, vdd_decoder, vdd_precharge, vdd_sense, vdd_write, vdd_replica, vdd_selftime), tied together on the chip | the power bench puts an ammeter on each block's supply |
| aurt_bit | takes rd after wr | the sense amplifier needs rd to hold its isolation off in writes |
| aurt_selftime | ports trip rd sae vdd vss, no wl_off | the trip itself ends the wordline enable, one gate shorter than a reset from sae |
| aurt_decoder | ports ra0..3 acc rd trip rwl wl0..15 vdd vss; the wordline enable is a NOR of the lead-gated acc and the trip; rwl runs in reads only; the lead copies the trip inverter and the sae gates at half size | the wordline must fall within 150 ps of sae, a write needs no replica, and half-size copies keep their delay at half the power |
| aurt_replica | seven driven cells; one trip inverter on the replica bitline, its NMOS twice its PMOS; the copy buffers on the latch-node copy replaced by gate loads | a trip behind the data-line or latch-node copy came too late to time the read (failure note "Replica trip came too late to time the read") |
| aurt_sense | one 4 um isolation PMOS a side, gated by sae through a transmission gate in reads and held off otherwise; latch pair 4 x 0.3 um a side as four 1 um fingers, A A B B B B A A with dummies; minimum latch-node buffers; the tail follows sae through two inverters of 0.84/1.68 and 1.5/3.0 um | the latch followed the bitline too slowly through two isolation devices and a heavy node (failure note "Sense latch lost its input when sae opened the isolation and the tail together", for the tail) |
| aurt_colmux | 4.5 um PMOS (six fingers) and 0.84 um NMOS | with the drawn data line and latch node, a 3 um PMOS left the latch a third of the bitline differential at sf, 1.55 V (failure note "Read path retuned for the drawn periphery") |
| aurt_precharge | 0.5 um pull-ups | a lighter pre_n, with the bitline still restored well inside the precharge half |
| aurt_bitcell, aurt_array | the cell is drawn 2.6 by 3.13 um instead of the assumed 2.6 by 3.6 um, and the array takes 9.54 and 9.23 fF on each bitline and 13.17 fF on each wordline from its extraction instead of 8 and 7 fF | the logic rules allow 3.13 um with in-cell taps (document "Bit cell and replica column layout") |
| aurt_ctrl, aurt_selftime | rd from a buf_8 and sae from a 12 um driver | both lines cross the four drawn bits; on a buf_2, rd reached the decoder 200 ps late at ss and rwl lost its lead |
| aurt_ctrl | the select is held in a latch that is transparent while clk is low, and acc = latch & clk & clk delayed by a clkdlybuf4s50 | a select flop cleared while clk is low violates recovery at every access, and a flopped select ANDed with clk pulses acc at a deselected edge |

The bit cell and the replica column are drawn as the document "Bit cell and replica column layout" describes.
Design failures met along the way are kept as failure notes in `doc/failures/`, each
with its cause and fix. The reviews of the plan are in the document "Design review".
