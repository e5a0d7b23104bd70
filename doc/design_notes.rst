Design notes
============

Figures here come from schematic simulation in ngspice on the SKY130 models, with junction
areas on every device and the wire estimates of the netlists. Each names its run. "Column
probe" is the light column deck of ``benches/light.py`` (column and reference column, the
timing block's edges given as sources), run at the corner named. "column_top" is the column
with the real timing block, row driver and reference column and the gate load of fifteen
more columns. Nothing here comes from an extracted layout or from the model, neither of
which exists yet.

Gain cell
---------

MW is nfet_01v8 0.42/0.5. At l 1.0 the written '1' at fs, 1.62 V and 0 C was 0.66 V, under
the 0.70 V the sensing budget assumes. At l 0.5 it is 0.72 V (cell write probe, WWL pulse
2.5 ns). The off leakage of MW at ff and 70 C with 0.8 V across it was 2.0 pA at l 0.5 and
1.6 pA at l 1.0, with ``gmin=1e-15``, so the shorter device costs little retention.

MS is nfet_01v8_lvt 0.5/0.6, 0.3 um2 of gate for about 2.5 fF of storage node. Its fresh
'1' read current with 1.0 V on RBL was 19 uA at tt and 5.5 uA at fs_cold (cell write
probe). The RWL rising edge lifts the storage node by 80 to 130 mV during a read, which
helps the '1' and leaves the '0' untouched. WWL falling pulls a stored '0' to about
-0.25 V, from where junction leakage brings it back towards 0 V.

Sense amplifier
---------------

The latch is a pair of nfet_01v8_lvt 1/1 inverters on pfet 4/0.5 loads, with a tail of
nfet_01v8_lvt 0.84/0.5 whose gate SAE ramps from 1 ns after the clock. The bitlines reach
the latch nodes through a transmission-gate column path. PD pulls both bitlines, and the
latch nodes through the column path, down to an lvt diode level a little under the trip
point, and the pfet pair then pulls them up to it. EQ is a minimum lvt nfet beside a
minimum pfet.

Each of these choices replaced a first one that failed in the column probe at tt:

* The column path was a lone nfet with its gate at VDD. It is off while the bitline sits
  above about VDD - 0.8 V, so a bitline holding a '0' stayed at 1.86 V while its latch
  node was at 1.28 V, and only the other side followed the latch. The transmission gate
  conducts over the whole range.
* PD first pulled the latch nodes, which the column path then cut off from the bitlines.
  On the bitline side it takes node and bitline down together.
* The pfet pair was 2/1. It could not carry the 19 uA of a fresh '1' at tt within its
  headroom, so the common mode sank to 0.33 V. At 4/0.5 it sits at 0.57 V for a '1' and
  0.76 V for a '0'.
* The tail started from the level that the precharged latch leaves on it, near
  VDD - Vtn, and the weak tail needed nanoseconds to take it down. The nfet pair carried
  0.07 uA when EQ fell. A minimum nfet on PD now empties TAIL during the pre-discharge.
* The tail was 0.42/2. Its gate-drain capacitance, driven by the SAE ramp, fed about as
  much current into TAIL as the device took out. At 0.84/0.5 the pair carries 1.1 to
  1.9 uA a side at tt when EQ falls (column probe, code 7).
* A lone nfet equalizer was cut off by body effect at the 1.0 V common mode of a '0' read
  at fs_cold, leaving 0.33 V between the latch nodes when EQ fell. With the pfet beside it
  the nodes are within 13 mV.

At fs_cold and ss_cold the latch is still barely on when EQ falls during a '0' read. The
common mode rests near 1.0 V, where the pfet pair has 0.62 V of gate drive at 0 C, and the
nfet pair carries 0.04 to 0.13 uA (column probe, code 7). Reads still decide correctly,
because the latch then regenerates from the difference integrated on its nodes, but it
is not the biased trip point that the technique asks for. This is the open
latch_conducting row.

Reference
---------

The replica cell is written through its own write device by RWW, from a replica bitline
that ref_column drives from RWW through a slow inverter pair. The replica node is therefore
discharged for the first 0.3 ns of every RWW and then written, and never climbs from one
read to the next. The replica read current feeds a pfet mirror of gain 4 into 24 diode
devices of four DAC units each, so a DAC unit carries 1/24 of the replica current. The
sample switch closes while REN is high and RWW is low, and opens before the replica read
device turns off, which a slow inverter chain delays.

The first mirror had a gain of 1 and a 0.2 pF MIM capacitor. From 0 V at power-up it took
about ten reads to charge VBREF at tt, more at the slow corners. With gain 4 and 50 fF the
search deck at tt read correctly from its third read after power-up (column_top trim
search). Every bench starts from power-up, with VBREF at 0 V, and makes eight reads of an
empty row before it writes.

The DAC has two base units and trim legs of 1, 2, 4 and 8 units, each leg one current
device of that many units under a minimum trim switch and a minimum REN switch. A leg of
n units is one device n units wide, whose random mismatch equals that of n repeated units,
and which costs the simulation a third of the devices. The trim switch sits on top, on
RBLR. With the REN switch on top the leg nodes, emptied between reads, took enough charge
from RBLR to drop it by 0.7 V in 0.25 ns when REN rose (column probe).

Timing, row driver and write path
---------------------------------

The timing block registers A, WE and RF with the shared static flip-flop and starts each
cycle from the rising CLK edge with two start latches that read the WE pin in a window of
about 0.2 ns after the edge. The registered WE reached PRE_N only at 0.37 to 0.41 ns, so
the cycle type is taken from the pin, and WE must be held for 0.2 ns after the edge at
ss and 0 C. The registered WE and RF still gate WBEN, WWLEN and WBSEL. Chains of
long-channel inverters set each edge, and one weak pfet (0.5/0.5) sets the SAE slope,
0.31 V/ns at tt, 0.17 at ss and 1.62 V and 0.49 at ff and 1.98 V. The last output is idle
12.97 ns after the edge of a refresh at tt and 18.39 ns at ss and 1.62 V and 0 C, inside
the 20 ns cycle (block testbench ``benches/blocks/timing_tb.sp``).

The row driver decodes A3 A2 with NOR gates and folds RWLEN and WWLEN into the A1 A0
predecode, so one predecode line switches in an access. Enable to wordline is 0.26 ns at
tt and 0.39 ns at ss and 1.62 V and 0 C into 60 fF, and unselected lines stay under 1.1 mV
at every corner (block testbench ``benches/blocks/row_driver_tb.sp``). The write driver
is one complex gate and an inverter behind the D register, so WBL rests at 0 V whenever
WBEN is low, with 1.4 to 2.3 mV of coupling when its inputs switch
(``benches/blocks/write_driver_tb.sp``).

Simulation
----------

Decks start from power-up with ``uic`` and a 2 ns supply ramp. ngspice spent 26 s finding
the operating point of column_top when it was asked to, and the operating point left
VBREF at whatever GMIN made of a floating node. Decks set ``klu`` and ``trtol=10``, which
cut the transient time of the trim search deck by about a third against ``trtol=7``, with
the same reads. ``gmin=1e-15`` is set in every deck, so that junction leakage and not GMIN
sets retention. TMAX is 20 ns except in the retention runs, where it is a four-hundredth
of the longest hold.

The trim search on column_top took 124 s, of which about 14 s is netlist and model
set-up and 2.5 s each clock cycle. The whole macro costs about 9.5 s a cycle and 90 s of
set-up, so macro_pattern, with 104 cycles and four 25 us waits, needs about 18 minutes at
one corner against a budget of 10. The first macro run did not finish within 20 minutes.
