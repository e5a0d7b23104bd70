# bogbean-latch

Bogbean-latch is a 16-word by 16-bit gain-cell eDRAM hard macro on SKY130, the always-on
retention RAM of a low-power microcontroller. Each bit is a 3T gain cell with a long write
device and an lvt storage device. Each column senses its read bitline against a reference
bitline with a cross-coupled inverter latch, a minimal equalizer and a tail that ramps on
before the equalizer opens. The reference is a 4-bit binary current DAC in every column,
mirrored from one replica cell that is erased and written '1' in every read, and trimmed
once in production at 1.8 V and 27 C. The macro runs from one supply of 1.62 to 1.98 V at
0 to 70 C, with no boosted levels.

Every block is a hand-written or script-typed SPICE subcircuit on nfet_01v8, pfet_01v8 and
nfet_01v8_lvt, simulated at transistor level in ngspice. The whole macro writes and reads
its patterns at every corner on the schematic. The column, the macro's core, is drawn by a
Magic script from the kit's device generators, and its extraction passes DRC, LVS and read
access at ss_cold. The macro benches still simulate the column's schematic with wire
estimates. The model and the trim-search logic are not built yet.

## Block diagram

```
 CLK WE RF A[3:0] --> timing (registers, self-timed sequence, SAE ramp, gated WCLK)
                       | PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL WCLK | RWLEN WWLEN AREG[3:0]
                       v                                             v
   ref_column --VBREF--> column x16 <---------- RWL[15:0] WWL[15:0] -- row_driver
   (replica cell, RWW)   16 gc3t on RBL/WBL, RBLR with dummy,
                         precharge x2, sense_amp, trim_dac, write_driver (D register)
 D[15:0] -------------> column k --> Q[k]
 TRIM[3:0] -----------> every column's trim_dac
```

| Block | File | Contents |
|---|---|---|
| gc3t | spice/gc3t.spice | MW 0.42/0.5, MS lvt 0.42/1.2, MR 0.42/0.15 |
| precharge | spice/precharge.spice | source follower and pfet, resting the bitline one threshold under VDD while PRE_N is low |
| sense_amp | spice/sense_amp.spice | transmission-gate column path, lvt latch on pfet 12/0.5 loads, tail of four DAC units behind a SAE switch, regeneration tail on QLE, equalizer, pre-discharge to an lvt diode, footed output inverters, output latch and Q buffer |
| trim_dac | spice/trim_dac.spice | a leg of 2 units on the data bitline, legs of 1, 2, 4 and 8 units on the reference bitline, each on VBREF under a REN switch and, on the reference side, a trim switch |
| write_driver | spice/write_driver.spice | D register, mux of D and Q, WBL driver resting at 0 V |
| column | spice/column.spice | the drawn core: 16 cells, both bitlines, precharge, sense_amp, trim_dac, write_driver |
| column, wire estimates | spice/column_estimated.spice | the column with the first cut's wire estimates, which the macro benches simulate |
| column layout | layout/column.tcl | Magic script of the drawn column, 12 by 83.6 um; `doc/plots/column_layout.png` |
| ref_column | spice/ref_column.spice | replica cell with its own erase-then-write bitline, 1:4 mirror of minimum pfets reset between reads, diode of 36 units on VBREF under a drain switch, MIM hold capacitor |
| row_driver | spice/row_driver.spice | 2+2 predecode, NAND decode, static wordline drivers |
| timing | spice/timing.spice | registers for A, WE, RF, the self-timed read, refresh and write sequences, and WCLK, the column register clock gated to write cycles |
| bogbean_latch | spice/bogbean_latch.spice | top level |

`scripts/netlists.py` writes row_driver, trim_dac, column, column_estimated, bogbean_latch
and the bench top `benches/column_top.spice`, and each of those files says so. The other blocks are written
by hand.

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
after the edge, and WE must be held 0.2 ns after it. VBREF is empty after power-up: six
reads of any row must precede the first valid read or refresh.

## Results

Every figure of `signoff/bogbean.toml` comes from the schematic, with the column's wire
estimates, simulated by the bench named beside it in a whole `signoff run` through
`.ci/run` on a clean clone. The row column_access of `signoff/column.toml` comes from the
extracted column in the same CI run. The model is not built. A row that the specification
holds on the extracted column or on the model is marked so.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| pattern_typical | 0 bit errors | 0 | tt | macro_pattern | met |
| pattern_corners | 0 bit errors | 0 at every corner | every corner | macro_pattern | met |
| column_access | 10 ns at most | 9.35 ns, extracted column | ss_cold | column_access (signoff/column.toml) | met |
| read_access | 10 ns at most | 8.43 ns | ss_cold | read_access (the row asks for the extracted column) | met on the schematic |
| retention | 50 us at least | 367 us at 1.62 V, 519 us at 1.98 V | ff_hot | retention | met |
| retention_stretch | 200 us at least | 367 us at 1.62 V, 519 us at 1.98 V | ff_hot | retention | met (stretch) |
| sense_margin | sigma 1.0 sixth at most | 0.44 at tt, 0.73 at ss_cold, 0.59 at fs_cold, 0.49 at sf_hot, 0.35 at ff_hot | 30 samples a corner | sense_margin | met |
| read_energy | 6 pJ at most | 9.87 pJ (timing 2.62, columns 6.62, reference 0.42, row 0.21) | tt | read_energy (the row asks for the extracted column) | not met |
| retention_power | 7 uW at most | none | tt | model, not built | not built |
| retention_power_stretch | 3 uW at most | none | tt | model, not built | not built (stretch) |
| model_access | 15 % at most | none | tt | model, not built | not built |
| model_trim, model_records | converges; 5 records | none | | model, not built | not built |
| logic_bench, logic_reset | 0 failures; 0 unknown outputs | none | | trim-search logic, not built | not built |
| flow_routed, flow_setup, flow_hold | 0 violations; slack 0 ns or more | none | | trim-search logic, not built | not built |
| trip_centred | mean and 3 sigma of trip_sixths inside 0 to 6 | -0.31 to 3.24 at fs_cold; 1.32 to 3.96 at tt, 0.75 to 5.13 at ss_cold, 1.76 to 4.69 at sf_hot, 2.00 to 4.08 at ff_hot | 30 samples a corner | sense_margin | not met at fs_cold |
| sample_reads | 0 misreads | 0 | 30 samples a corner | sense_margin | met |
| refresh_energy | 5.5 pJ at most | 12.61 pJ | tt | read_energy | not met |
| latch_conducting (DR-3, DR-26) | 0.2 uA at least | 0.30 uA at fs_cold, 0.25 uA at ss_cold | fs_cold, ss_cold | sense_checks | met |
| pmos_decision (DR-18) | 10 uA at most | 4.5 uA at fs_cold, 5.1 uA at ss_cold | fs_cold, ss_cold | sense_checks | met |
| eq_holds (DR-13) | 100 mV at most | 4.6 mV at fs_cold, 2.0 mV at best | every corner | sense_checks | met |
| vbref_gaps (DR-17) | 1 % at most | 0.66 % at ss_cold, 0.07 % at best | every corner | sense_checks | met |
| vbref_gaps_fs_hot (crossing) | 1 % at most | 0.054 % | fs, 1.62 V, 70 C | sense_checks | met |
| priming (DR-26) | 1 % at most after six reads | 0.19 % | fs_cold | sense_checks | met |
| replica_erase | 1 % at most | 0.63 % at ss_cold, 0.02 % at best | every corner | sense_checks | met |
| refresh_restore (DR-20, DR-23) | 0.70 V at least | 0.784 V at fs_cold, 0.810 V at ss_cold | fs_cold, ss_cold | refresh_restore | met |
| restore_fraction (DR-34) | 0.9 at least | 1.08 at ff_hot, 1.16 at best | every corner | refresh_restore | met |
| cycle_idle (DR-29) | 20 ns at most | 17.8 ns at ss_cold | every corner | timing_edges | met |
| write_clock_gated | 0 registers | 0 | every corner | timing_edges | met |

The trim search finds the window 2 to 12 at the tt, ss, fs and ff processes and 2 to 13
at sf, with code 7 at each, at 1.8 V and 27 C. The planted fault `equalizer_gates_swapped` turns the
equalizer off while EQ is high and is caught by latch_conducting. The planted layout fault
`cross_coupling_via_missing` leaves out one via of the latch's cross-coupling and is caught
by LVS of the column. Crossings of the specification's ranges, run outside CI, are recorded in
`doc/design_notes.rst`.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole macro's checkerboard and inverse patterns at the typical corner (`signoff sim signoff/bogbean.toml macro_pattern --corner tt`) and prints its figures; it took 25 CPU-minutes at tt in the whole run, beside seven other simulations |
| `make test` | what CI runs: the pytest suite, then `signoff run` of `signoff/column.toml` and `signoff/bogbean.toml`, each whole |
| `make layout` | draws the column with Magic into `build/gds/column.gds` |
| `make layout_png` | draws `doc/plots/column_layout.png` from that GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make netlists` | types the regular netlists again from `scripts/netlists.py` |

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and
pytest; the layout picture needs KLayout's Python module.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN`
has every failing item on `signoff/pending`, which CI prints with the CPU time it used.

## Not met or not built

The read energy is 9.87 pJ a word against 6 and a refresh costs 12.61 pJ against 5.5. The
latch pfets, which carry the cell, reference and tail currents through the sensing window
and whose 6 um2 gates swing in every read, take most of the columns' share, and about
1.6 pJ of the timing block's share is the charge of the control wires and column gates it
drives. The pfets' area is what the offset current needs, so the energy rows and the sense
margin pull against each other in this sense amplifier. trip_centred is missed at fs_cold,
where the trip sits at 1.46 sixths after the trim at 1.8 V and 27 C.

The drawn column passes its own configuration, but the macro benches still simulate its
schematic with the first cut's wire estimates: on the extracted column, VBREF carries 13.4
fF of wire a column and the bitlines and latch nodes about 40 % more capacitance, so
priming and latch_conducting at fs_cold, refresh_restore at fs_cold and the run time of
macro_pattern miss, as `doc/design_notes.rst` (Layout) records. The model, the
trim-search logic with its reset test and flow, the datasheet and two of the four planted
faults are not built yet. The whole CI run of both configurations took 48 minutes on 8 cores and
324 CPU-minutes against the 210 budgeted. `signoff/pending` lists each of these with its figure,
and CI prints it.

The design decisions, the failures met on the way, the crossings and the bench run times
are in `doc/design_notes.rst`. The findings of the design review and the runs that cover
them are in `doc/design_review.rst`.
