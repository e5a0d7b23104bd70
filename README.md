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
its patterns at every corner on the schematic. The model, the trim-search logic and the
drawn column are not built yet.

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
| ref_column | spice/ref_column.spice | replica cell with its own erase-then-write bitline, 1:4 mirror of minimum pfets reset between reads, diode of 36 units on VBREF under a drain switch, MIM hold capacitor |
| row_driver | spice/row_driver.spice | 2+2 predecode, NAND decode, static wordline drivers |
| timing | spice/timing.spice | registers for A, WE, RF, the self-timed read, refresh and write sequences, and WCLK, the column register clock gated to write cycles |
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
after the edge, and WE must be held 0.2 ns after it. VBREF is empty after power-up: six
reads of any row must precede the first valid read or refresh.

## Results

Every figure comes from the schematic, simulated by the bench named beside it in the whole
`signoff run signoff/bogbean.toml` of CI. No layout is drawn yet and the model is not
built. A row that the specification holds on the extracted column or on the model is
marked so.

RESULTS_TABLE

The trim search finds the window RESULTS_WINDOW at 1.8 V and 27 C. The planted fault
`equalizer_gates_swapped` turns the equalizer off while EQ is high and is caught by
latch_conducting. Crossings of the specification's ranges, run outside CI, are recorded in
`doc/design_notes.rst`.

## Use

| Command | What it does |
|---|---|
| `make` | runs the whole macro's checkerboard and inverse patterns at the typical corner (`signoff sim signoff/bogbean.toml macro_pattern --corner tt`) and prints its figures; it takes RESULTS_MAKE minutes of CPU |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/bogbean.toml` whole |
| `make netlists` | types the regular netlists again from `scripts/netlists.py` |

The project needs `signoff`, the sign-off command of this workplace, together with
ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and scipy, and pytest.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN`
has every failing item on `signoff/pending`, which CI prints with the CPU time it used.

## Not met or not built

RESULTS_OPEN

The design decisions, the failures met on the way, the crossings and the bench run times
are in `doc/design_notes.rst`. The findings of the design review and the runs that cover
them are in `doc/design_review.rst`.
