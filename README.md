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
nfet_01v8_lvt, simulated at transistor level in ngspice. This is a first cut: the whole
macro writes and reads its patterns at the typical corner, every transistor row of the
specification has its bench, and the model, the trim-search logic and the drawn column are
not built yet.

## Block diagram

```
 CLK WE RF A[3:0] --> timing (registers, self-timed sequence, SAE ramp)
                       | PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL    | RWLEN WWLEN AREG[3:0]
                       v                                           v
   ref_column --VBREF--> column x16 <-------- RWL[15:0] WWL[15:0] -- row_driver
   (replica cell, RWW)   16 gc3t on RBL/WBL, RBLR with dummy,
                         precharge x2, sense_amp, trim_dac, write_driver (D register)
 D[15:0] -------------> column k --> Q[k]
 TRIM[3:0] -----------> every column's trim_dac
```

| Block | File | Contents |
|---|---|---|
| gc3t | spice/gc3t.spice | MW 0.42/0.5, MS lvt 0.5/0.6, MR 0.42/0.15 |
| precharge | spice/precharge.spice | pfet to VDD while PRE_N is low |
| sense_amp | spice/sense_amp.spice | transmission-gate column path, lvt latch on pfet loads, ramped lvt tail with reset, minimal equalizer, pre-discharge to an lvt diode, output latch and Q buffer |
| trim_dac | spice/trim_dac.spice | 2 base units and legs of 1, 2, 4 and 8 units on VBREF, each under a trim switch and a REN switch |
| write_driver | spice/write_driver.spice | D register, mux of D and Q, WBL driver resting at 0 V |
| column | spice/column.spice | the drawn core: 16 cells, both bitlines, precharge, sense_amp, trim_dac, write_driver |
| ref_column | spice/ref_column.spice | replica cell with its own erase-then-write bitline, 1:4 pfet mirror, diode of 96 units, sample switch and MIM hold capacitor |
| row_driver | spice/row_driver.spice | 2+2 predecode, NAND decode, static wordline drivers |
| timing | spice/timing.spice | registers for A, WE, RF and the self-timed read, refresh and write sequences |
| bogbean_latch | spice/bogbean_latch.spice | top level |

`scripts/netlists.py` writes row_driver, trim_dac, column, bogbean_latch and the bench top
`benches/column_top.spice`, and each of those files says so. The other blocks are written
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
after the edge. VBREF is empty after power-up: eight reads of any row must precede the
first valid read or refresh.

## Results

Every figure comes from the schematic (no layout is drawn yet, and the model is not built),
simulated by the bench named beside it under `signoff run signoff/bogbean.toml`. A row
that the specification holds on the extracted column or on the model is marked so.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| pattern_typical | 0 bit errors | 0 | tt | macro_pattern, schematic | met |
| pattern_corners | 0 bit errors | 0 at tt, sf_hot, ff_hot; 384 at fs_cold; 480 at ss_cold | every corner | macro_pattern, schematic | not met |
| read_access | 10 ns at most | 8.43 ns | ss_cold | read_access, schematic (the row asks for the extracted column) | met on the schematic |
| retention | 50 us at least | 400 us at 1.62 V, 617 us at 1.98 V | ff_hot | retention, schematic | met |
| retention_stretch | 200 us at least | 400 us at 1.62 V, 617 us at 1.98 V | ff_hot | retention, schematic | met (stretch) |
| sense_margin | sigma 1.0 sixth at most | 0.141 at tt, 0.139 at ss_cold, 0.148 at fs_cold, 0.156 at sf_hot, 0.138 at ff_hot | 30 samples a corner | sense_margin, schematic (light column deck with the timing block's recorded waveforms) | met |
| sample_reads | 0 wrong reads | 0 at every corner | 30 samples a corner | sense_margin, schematic | met |
| trip_centred | mean and 3 sigma within 0 to 6 sixths | 0.58 to 1.47 at fs_cold, 0.73 to 1.56 at ss_cold, 0.93 to 1.77 at tt, 1.07 to 2.00 at sf_hot, 1.20 to 2.03 at ff_hot | 30 samples a corner | sense_margin, schematic | met |
| read_energy | 6 pJ at most | 12.3 pJ (timing 3.7, columns 7.3, reference 0.95, row 0.21) | tt | read_energy, schematic (the row asks for the extracted column) | not met |
| retention_power | 7 uW at most | none | tt | model, not built | not built |
| retention_power_stretch | 3 uW at most | none | tt | model, not built | not built (stretch) |
| model_access | 15 % at most | none | tt | model, not built | not built |
| model_trim, model_records | converges; 5 records | none | | model, not built | not built |
| logic_bench, logic_reset | 0 failures; 0 unknown outputs | none | | trim-search logic, not built | not built |
| flow_routed, flow_setup, flow_hold | 0 violations; slack 0 ns or more | none | | trim-search logic, not built | not built |
| latch_conducting (review DR-3) | 0.2 uA at least | 0.0001 uA at ss_cold, 0.0005 uA at fs_cold | fs_cold, ss_cold | sense_checks, schematic | not met |
| pmos_decision (DR-18) | 10 uA at most | 5.11 uA at ss_cold, 2.73 uA at fs_cold | fs_cold, ss_cold | sense_checks, schematic | met |
| eq_holds (DR-13) | 100 mV at most | 54.8 mV at ss_cold, 1.9 mV at best | every corner | sense_checks, schematic | met |
| vbref_gaps (DR-17) | 1 % at most | 28.2 % at fs_cold, 1.0 % at best | every corner | sense_checks, schematic | not met |
| refresh_restore (DR-20) | 0.70 V at least | -0.37 V at ss_cold, -0.34 V at fs_cold (0.96 V at tt) | fs_cold, ss_cold | macro_pattern, schematic | not met |

The trim search found the window 0 to 15 and the code 7 at every corner's process. The
refresh of a read row costs 14.8 pJ at tt (read_energy, schematic). The planted fault
`equalizer_pfet_gate` is caught by eq_holds, which reads 165 mV at ss_cold with it.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole macro's checkerboard and inverse patterns at the typical corner (`signoff sim signoff/bogbean.toml macro_pattern --corner tt`) and prints its figures |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/bogbean.toml` whole |
| `make netlists` | types the regular netlists again from `scripts/netlists.py` |

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and pytest.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN`
has every failing item on `signoff/pending`, which CI prints.

## Not met or not built

The whole macro reads its patterns without error at tt, sf_hot and ff_hot, but not at
fs_cold and ss_cold, where the bench's 0.2 V droop before the refresh pass takes the
0.72 V written '1' under the storage device's threshold. The read energy is twice its
limit. At the slow cold corners the latch is not biased at its trip point when EQ falls,
and VBREF has not settled within 1 % after the eight priming reads. sense_margin costs
38 to 43 CPU-seconds a sample at the corners other than tt against 30. The model, the
trim-search logic with its reset test and flow, the drawn and extracted column with its
own configuration, the datasheet and three of the four planted faults are not built yet.
`signoff/pending` lists each of these with its figure, and CI prints it.

Bench run times exceed their budgets: macro_pattern takes about 21 minutes a corner
against 10, and a whole `signoff run` took 30 minutes and 213 CPU-minutes on 8 cores.

The design decisions, the failures met on the way and the bench run times are in
`doc/design_notes.rst`. The findings of the design review and the runs that cover them are
in `doc/design_review.rst`.
