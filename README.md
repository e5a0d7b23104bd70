# bogbean-latch

Bogbean-latch is a 16-word by 16-bit gain-cell eDRAM hard macro on SKY130, the always-on
retention RAM of a low-power microcontroller. Each bit is a 3T gain cell with a long write
device and an lvt storage device. Each column senses its read bitline against a reference
bitline with a cross-coupled inverter latch, a minimal equalizer and a tail that ramps on
before the equalizer opens. The reference is a 4-bit binary current DAC in every column,
mirrored from four replica cells that are erased and written '1' in every read, and trimmed
once in production at 1.62 V and 27 C. The macro runs from one supply of 1.62 to 1.98 V at
0 to 70 C, with no boosted levels.

Every block is a hand-written or script-typed SPICE subcircuit on nfet_01v8, pfet_01v8 and
nfet_01v8_lvt, simulated at transistor level in ngspice. The whole macro writes and reads
its patterns at every corner. The column, the macro's core, is drawn by a Magic script from
the kit's device generators, and its extraction passes DRC, LVS and read access at ss_cold.
Every macro bench simulates the sixteen columns as extracted, with the timing block, the row
driver and the reference column as schematics. A real-number SystemVerilog model of the macro
takes its parameters from block simulations at each corner, runs the trim search, and gives
the retention-mode power and the retention-versus-refresh records. The trim-search logic
passes its reset test, its self-checking bench around the model and the stock OpenROAD flow.
The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 CLK WE RF A[3:0] --> timing (registers, self-timed sequence, SAE ramp, gated WCLK)
                       | PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL WCLK | RWLEN WWLEN AREG[3:0]
                       v                                             v
   ref_column --VBREF--> column x16 <---------- RWL[15:0] WWL[15:0] -- row_driver
   (replica cells, RWW)  16 gc3t on RBL/WBL, RBLR with dummy,
                         precharge x2, sense_amp, trim_dac, write_driver (D register)
 D[15:0] -------------> column k --> Q[k]
 TRIM[3:0] -----------> every column's trim_dac
```

| Block | File | Contents |
|---|---|---|
| gc3t | spice/gc3t.spice | MW 0.42/0.5, MS lvt 0.42/1.2, MR 0.42/0.15 |
| precharge | spice/precharge.spice | source follower and pfet, resting the bitline one threshold under VDD while PRE_N is low |
| sense_amp | spice/sense_amp.spice | transmission-gate column path, lvt latch on pfet 12/0.5 loads, tail of four DAC units (0.42/1 each) behind a SAE switch, regeneration tail on QLE, equalizer, pre-discharge to an lvt diode, footed output inverters, output latch and Q buffer |
| trim_dac | spice/trim_dac.spice | a leg of 2 units on the data bitline, legs of 1, 2, 4 and 8 units on the reference bitline, a unit 0.42/1, each on VBREF under a REN switch and, on the reference side, a trim switch |
| write_driver | spice/write_driver.spice | D register, mux of D and Q, WBL driver resting at 0 V |
| column | spice/column.spice | the drawn core: 16 cells, both bitlines, precharge, sense_amp, trim_dac, write_driver |
| column layout | layout/column.tcl | Magic script of the drawn column, 12 by 83.6 um; `doc/plots/column_layout.png` |
| ref_column | spice/ref_column.spice | four replica cells with their own erase-then-write bitline, mirror of minimum pfets with four inputs and ten outputs reset between reads, diode of 80 units on VBREF under a drain switch, MIM hold capacitor |
| row_driver | spice/row_driver.spice | 2+2 predecode, NAND decode, static wordline drivers |
| timing | spice/timing.spice | registers for A, WE, RF, the self-timed read, refresh and write sequences, and WCLK, the column register clock gated to write cycles |
| bogbean_latch | spice/bogbean_latch.spice | top level |
| trim_search | rtl/trim_search.sv | synthesisable production trim search (see below) |
| model | rtl/bogbean_latch_model.sv | real-number model of the macro with the top level's logic pins: storage decay, read current with the read-time rise of the storage node, reference, latch offset current, access time from integration and regeneration, cycle energy and leakage |

`scripts/netlists.py` writes row_driver, trim_dac, column, bogbean_latch and the bench top
`benches/column_top.spice`, and each of those files says so. The top level's control wires
are the feeds from the timing block, and column_top adds the drawn wire of the fifteen
columns it stands in for, read from the column's extraction. The other blocks are written
by hand.

## Trim-search logic

`rtl/trim_search.sv` runs the production trim at 1.62 V and 27 C. After six priming reads it
writes all-1 into rows 0 to 7 and all-0 into rows 8 to 15, waits 25 us (1250 cycles of
20 ns), and reads every row at each code from 0 to 15. It then does the same with the two
halves swapped. A code passes when every bit reads back in both sweeps. The lowest and
highest passing codes are recorded as they are found, and the code counter stops at 15.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | the macro's CLK; asynchronous reset, active low |
| start | input | starts a search |
| q[15:0] | input | the macro's Q |
| we, rf, a[3:0], d[15:0], trim[3:0] | output | the macro's inputs, one command every cycle |
| busy, done | output | search running; result valid |
| code[3:0] | output | midpoint of the passing codes, rounded up |
| fail | output | no code passed |
| edge_found | output | code 0 or code 15 passed, so the window's edge lies outside the range |

The macro's inputs are launched on the falling clock edge, half a cycle from the edge that
registers them, so they meet the macro's 0.2 ns hold on WE with margin. Q is compared at
the rising edge after each read. Reads of row 0 fill the priming and the waits, because
every clock edge starts a macro cycle and a read leaves the stored data as it ages. The
reset test (`benches/logic/trim_search_reset_tb.sv`, bench logic_reset) starts with every
input unknown and counts the outputs that are X or Z on both clock edges through reset and
one whole search.

logic_flow (`benches/logic_flow.py`) takes the logic through the stock OpenROAD flow for
sky130hd in `$FLOW_HOME`, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
cell libraries of the kit as its two corners and the constraints of `rtl/trim_search.sdc`,
a 20 ns clock with 5 % early and late derates. It prints the detailed router's violations
and the worst setup and hold slack over both corners.

## Model

The model bench (`benches/model.py`, bench model) simulates the blocks at the corner through
the corner's header and the supplied netlist, and then runs the model in Icarus with what they
gave. A run of column_top, the column with the real timing block, row driver and reference
column and its supplies split by block, gives the timing edges, the written and replica levels,
the storage node's rise during a read, the DAC unit's share of the replica current, the latch
transconductances when EQ falls, the energy of each cycle type and the idle leakage. Static
decks of the extracted column give the read current and the leakage against the stored level
and the storage and latch node capacitances. 32 repeated latch devices with mismatch on give
the offset spread, and the schematic output stage its QLE-to-Q delay. The model reads a '1'
after a '0' and a '0' after a '1' for its access time, which is compared with column_top's
own, runs rtl/trim_search.sv, refreshes all sixteen rows every 25 us, and prints the first
misread with refresh intervals from 25 us to 6.4 ms (`records.csv` in the bench's run folder).
It never takes the transistors' access time or decisions. The bench takes about 45
CPU-seconds a corner.

logic_bench (`benches/logic/logic_bench_tb.sv`) runs the search around the real-number model
`rtl/bogbean_latch_model.sv` in six cases: the model's default window in the middle, windows
that touch code 0 and code 15 (edge flag expected), no passing code (fail flag expected), a
leaky '1' in row 12 that only the swapped sweep reads as a '1', and one column with a latch
offset. For each case the bench works out the passing codes from the model's own equations
at the shortest and the longest age a read can have, refuses a case where the two differ,
and compares the code and both flags.

## Pins and cycles

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | a cycle starts at each rising edge, 20 ns or longer |
| WE, RF | input | WE high: write. WE low, RF low: read. WE low, RF high: refresh |
| A[3:0] | input | row address |
| D[15:0] | input | write data |
| TRIM[3:0] | input | reference trim code, static |
| Q[15:0] | output | read data, held until the next read or refresh |

A, WE, RF and D are registered at the rising CLK edge. The benches change them 0.5 ns
after the edge. The setup and hold times of every input are in the datasheet (WE 0.40 and
0.20 ns, D -0.05 and 0.20 ns at the worst corner). VBREF is empty after power-up: six reads of
any row must precede the first valid read or refresh.

## Results

Every figure of `signoff/bogbean.toml` comes from a whole `signoff run` of both
configurations through `.ci/run` on a clean clone of commit cd042d6, simulated by the bench
named beside it, except sense_margin, trip_centred and sample_reads, which come from `signoff
sim` of sense_margin at every corner at commit 9457ad3, and macro_mismatch, which comes from the
sweep's two runs at commit 9457ad3, started by hand (the second draw at fs_cold only) and
stopped during the fs_cold dies' trip decks. Commit
c378106 lengthened the DAC units to 0.42/1 and doubled the reference mirror and diode, and
commit 9457ad3 gave the reference four replica cells; the other rows have not been rerun apart
from CI since. macro_pattern, read_access, read_energy and data_setup_hold simulate sixteen
extracted columns, and the other benches one extracted column with the gate load and drawn
wire of fifteen more. sense_margin's one column is read against a nominal reference column,
driven by control waveforms recorded from that column with the real timing block, so its
sigma, trip and misread figures are of single columns, not of the macro's sixteen columns on
one VBREF; the mismatch sweep's row gives the macro's. The timing block, row driver and
reference column are schematics. column_access comes from `signoff/column.toml` in the same
run. The logic rows come from Icarus and the OpenROAD flow in the same run, and the model's
rows from the model with the parameters that its bench took at the same corner.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| pattern_typical | 0 bit errors | 0 | tt | macro_pattern | met |
| pattern_corners | 0 bit errors | 0 at every corner | every corner | macro_pattern | met |
| macro_mismatch | 0 bit errors | 0 on both dies at ss_cold; at fs_cold 0 on die 1, 2 on die 2 (stored '0's read as '1'), 2 on die 70001 of the second draw (aged '1's read as '0') and 0 on die 70002; the ss_cold dies' trips: means 2.29 and 2.34 sixths, sigma 0.50 and 0.64 sixth about each die's mean | ss_cold (two dies) and fs_cold (four dies), each trimmed on itself by the shipped search | macro_mismatch (the sweep's runs: records of commit 9457ad3) | not met |
| column_access | 10 ns at most | 8.78 ns | ss_cold | column_access (signoff/column.toml) | met |
| read_access | 10 ns at most | 8.78 ns (8.55 for a '1') | ss_cold | read_access | met |
| retention | 50 us at least | 436 us at 1.62 V, 673 us at 1.98 V, one column with the gate load of fifteen | ff_hot | retention | met |
| retention_stretch | 200 us at least | 436 us at 1.62 V, 673 us at 1.98 V, as above | ff_hot | retention | met (stretch) |
| sense_margin | sigma 1.0 sixth at most | one column: 0.42 at tt, 0.62 at ss_cold, 0.73 at fs_cold, 0.39 at sf_hot, 0.34 at ff_hot | 30 samples a corner | sense_margin | met |
| read_energy | 6 pJ at most | 13.20 pJ (timing 3.67, columns 8.59, reference 0.62, row 0.31) | tt | read_energy | not met |
| retention_power | 7 uW at most | 11.50 uW (refreshes 11.33, leakage 0.17) | tt | model | not met |
| retention_power_stretch | 3 uW at most | 11.50 uW | tt | model | not met (stretch) |
| model_access | 15 % at most | 5.2 % (model 5.06 ns, column_top 5.34 ns) | tt | model | met |
| model_trim | converges | codes 6, 7, 6, 6, 7 (tt, ss_cold, ff_hot, sf_hot, fs_cold) | every corner | model | met |
| model_records | 5 records at least | 9, refresh intervals 25 us to 6.4 ms | tt | model | met |
| logic_bench | 0 failures | 0 of 6 cases | Icarus, no corners | logic_bench | met |
| logic_reset | 0 unknown outputs | 0 of 1216 samples | Icarus, no corners | logic_reset | met |
| flow_routed | 0 route violations | 0 | OpenROAD flow, sky130hd | logic_flow | met |
| flow_setup, flow_hold | slack 0 ns or more, 5 % derate | setup 3.95 ns at the slow corner, hold 0.28 ns at the fast corner | ss 100 C 1.60 V and ff -40 C 1.95 V cells | logic_flow | met |
| trip_centred | mean and 3 sigma of trip_sixths inside 0 to 6 | one column: 1.81 to 4.35 at tt, 0.79 to 4.48 at ss_cold, 1.11 to 5.51 at fs_cold, 2.46 to 4.82 at sf_hot, 2.65 to 4.67 at ff_hot | 30 samples a corner | sense_margin | met |
| sample_reads | 0 misreads | one column: 0 of 60 reads at each corner | 30 samples a corner | sense_margin | met |
| refresh_energy | 5.5 pJ at most | 17.50 pJ | tt | read_energy | not met |
| latch_conducting (DR-3, DR-26) | 0.2 uA at least | 0.625 uA at fs_cold, 0.409 uA at ss_cold | fs_cold, ss_cold | sense_checks | met |
| pmos_decision (DR-18) | 10 uA at most | 5.3 uA at fs_cold, 5.8 uA at ss_cold | fs_cold, ss_cold | sense_checks | met |
| eq_holds (DR-13) | 100 mV at most | 5.3 mV at fs_cold, 2.4 mV at best | every corner | sense_checks | met |
| vbref_gaps (DR-17) | 1 % at most | 0.32 % at fs_cold, 0.03 % at best | every corner | sense_checks | met |
| vbref_gaps_fs_hot (crossing) | 1 % at most | 0.16 % | fs, 1.62 V, 70 C | sense_checks | met |
| priming (DR-26) | 1 % at most after six reads | 0.16 % | fs_cold | sense_checks | met |
| replica_erase | 1 % at most | 0.31 % at fs_cold, 0.004 % at best | every corner | sense_checks | met |
| refresh_restore (DR-20, DR-23) | 0.70 V at least | 0.781 V at fs_cold, 0.808 V at ss_cold | fs_cold, ss_cold | refresh_restore | met |
| restore_fraction (DR-34) | 0.9 at least | 1.08 at sf_hot, 1.43 at best | every corner | refresh_restore | met |
| cycle_idle (DR-29) | 20 ns at most | 18.2 ns at ss_cold | every corner | timing_edges | met |
| write_clock_gated | 0 registers | 0 | every corner | timing_edges | met |
| row_decode | 0 failed checks | 0 | every corner | row_driver | met |
| write_driver | 0 failed checks | 0 | every corner | write_driver | met |
| input_hold (DR-31) | 0.5 ns at most | 0.20 ns (WE at ss_cold and fs_cold) | every corner | input_setup_hold | met |
| input_stage_copy | 0 offsets | 0 | every corner | input_setup_hold | met |
| data_hold (DR-31) | 0.5 ns at most | 0.20 ns at ss_cold, on sixteen extracted columns | every corner | data_setup_hold | met |
| input_grid, data_grid | 0 edges off the grid | 0 | every corner | input_setup_hold, data_setup_hold | met |

The retention figure is of one column with the gate load of fifteen, trimmed on that deck to
code 5. The whole macro's sixteen columns load VBREF in every read, which that deck does not
do, and the macro has not been run for retention, so its retention time is not known and may
be shorter: the refresh interval should not be lengthened past 25 us on the strength of this
figure.

At 1.62 V and 27 C the trim search on the column with the real timing block finds the window
1 to 9 at the tt, sf and ff processes, 1 to 10 at ss and 2 to 10 at fs, with codes 5, 6 and 6 (macro_pattern). sense_margin's light
deck finds 2 to 9 at tt, sf and ff, 2 to 10 at ss and 3 to 10 at fs, with codes 6, 6 and 7. The planted fault `sae_slope_length_typo` types a channel length of 5 um for the SAE
slope pfet's 0.5, so the latch tail is off when EQ falls, and is caught by latch_conducting.
The planted layout fault `cross_coupling_via_missing` leaves out one via of the latch's
cross-coupling and is caught by LVS of the column. The planted logic fault
`search_halves_not_swapped` writes the same halves in both sweeps and is caught by
logic_bench, whose weak '1' in row 12 then goes unseen. The planted model fault
`replica_write_length_typo` types the replica cells' write devices 5 um long, the line copied
into all four cells, so the replicas are written to 0.55 V at tt and the trim search on the model
raises its edge flag (window 9 to 15 at tt) or its fail flag (ss_cold, replicas at 0.36 V), which
model_trim catches (`signoff sim` of bench model in a patched copy of commit 9457ad3). Crossings of the specification's ranges,
run outside CI, are recorded in `doc/design_notes.rst`.

## Use

| Command | What it does |
|---|---|
| `make` | draws the column and runs the whole macro's checkerboard and inverse patterns at the typical corner on it (`signoff sim signoff/bogbean.toml macro_pattern --corner tt`), and prints its figures; it took 27.5 CPU-minutes at tt in the CI run of cd042d6, beside seven other simulations |
| `make test` | what CI runs: the pytest suite, then `signoff run` of `signoff/column.toml` and `signoff/bogbean.toml`, each whole |
| `make mismatch` | runs the mismatch sweep of the whole macro, `sweeps/macro_mismatch.toml` (two dies at ss_cold and two at fs_cold, 124 to 146 CPU-minutes each in its last record, without the fs_cold trip decks, two at a time by default, `MISMATCH_JOBS=`), and a second draw of two dies a corner (`signoff sim` with `--seed 7`), which CI does not run; it writes their records, failures included, to `doc/records/macro_mismatch.txt` and `doc/records/macro_mismatch_seed7.txt`, which CI prints, and exits with the first failing status of signoff |
| `make layout` | draws the column with Magic into `build/gds/column.gds` |
| `make layout_png` | draws `doc/plots/column_layout.png` from that GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make plots` | draws the datasheet's curves into `doc/plots/` from the folder of a whole `signoff run` (`build/signoff/bogbean`, or `RUN=folder`, with `LABEL=` naming the run in each caption) |
| `make netlists` | types the regular netlists again from `scripts/netlists.py` |

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice, Magic, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and matplotlib for the plots; the layout picture needs KLayout's Python
module.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN`
has every failing item on `signoff/pending`, which CI prints with the CPU time it used.

## Not met or not built

A read costs 13.20 pJ a word against 6, and a refresh 17.50 pJ against 5.5. The latch
pfets, which carry the cell, reference and tail currents through the sensing window and
whose 6 um2 gates swing in every read, take most of the columns' share, and the timing
block's share is mostly the charge of the drawn control wires and the column gates it
drives. The pfets' area is what the offset current needs, so the energy rows and the sense
margin pull against each other in this sense amplifier.

Retention-mode power follows the refresh energy: sixteen refreshes of 17.7 pJ every 25 us
and 0.17 uW of leakage give 11.5 uW at tt on the model against 7 uW. The replica-timed
sensing, the resting level below the trip, the smaller latch node, the lighter control lines
and Q held through refreshes that the energy rows need are not built yet. The CI run of 27c73fa took 306.3 CPU-minutes and 45.8 minutes on 8 cores, against the 240
and 40 budgeted, with every figure the same as in the run of cd042d6.
`signoff/pending` lists each of these with its figure, and CI prints it.

The mismatch sweep of the whole macro (`make mismatch`, outside CI) fails at fs_cold on two
dies of four, by two bits each. Each die is trimmed on itself by the production search at 1.62 V
and 27 C, every row read in both sweeps at the codes around each edge of a quick two-row window,
and runs the checkerboard and inverse at ss_cold and fs_cold (records in
`doc/records/macro_mismatch.txt` and `doc/records/macro_mismatch_seed7.txt`, runs of commit
9457ad3, stopped during the fs_cold dies' trip decks; the second draw ran at fs_cold only). Both
dies at ss_cold read every bit. At fs_cold die 2 (code 7) reads two stored '0's of column 4 as
'1', and die 70001 (code 6), whose search passed codes 5 and 6 alone, reads two aged '1's of
column 5 as '0'. Before the reference had four replica cells, three fs_cold dies of four misread
stored '0's, one of them 42 times, because the dies' trips fell by up to 0.9 sixth from the trim's
27 C to 0 C (design notes, Mismatch sweep). `signoff/pending` lists it.

With mismatch on one group of devices at a time, the latch pfets, the latch nfets and the
DAC legs each set about a third of a column's trip variance at fs_cold, and the cells the
rest. The DAC units are now 0.42/1, which halves the legs' share; sense_margin's sigma fell
from 0.88 to 0.66 sixth at fs_cold and from 0.84 to 0.56 at ss_cold at commit c378106, and is
0.73 and 0.62 with the four replica cells of commit 9457ad3, whose trips move less
from 27 C to 0 C. Every sample reads both data at every corner (design notes, Mismatch sweep).

The design decisions, the failures met on the way, the crossings and the bench run times
are in `doc/design_notes.rst`. The findings of the design review and the runs that cover
them are in `doc/design_review.rst`.
