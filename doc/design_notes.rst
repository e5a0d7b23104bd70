Design notes
============

Figures here come from schematic simulation in ngspice on the SKY130 models, with junction
areas on every device and the wire estimates of the netlists. Each names its run. "Cell
probe" is one gc3t driven by ideal sources, a scratch deck that is not kept. "Column probe"
is a column and the reference column with the timing block's edges given as sources, first
a scratch deck and then the light deck of ``benches/light.py``, run at the corner named. The
light deck now replays waveforms recorded in column_top, and "light deck probe" names a
scratch run of it. "column_top" is the column
with the real timing block, row driver and reference column and the gate load of fifteen
more columns. Nothing here comes from an extracted layout or from the model, neither of
which exists yet.

Gain cell
---------

MW is nfet_01v8 0.42/0.5. At l 1.0 the written '1' at fs, 1.62 V and 0 C was 0.66 V, under
the 0.70 V the sensing budget assumes. At l 0.5 it is 0.72 V (cell probe, WWL pulse
2.5 ns). The off leakage of MW at ff and 70 C with 0.8 V across it was 2.0 pA at l 0.5 and
1.6 pA at l 1.0, with ``gmin=1e-15`` (cell probe), so the shorter device costs little
retention.

MS is nfet_01v8_lvt 0.5/0.6, 0.3 um2 of gate for about 2.5 fF of storage node. Its fresh
'1' read current with 1.0 V on RBL was 19 uA at tt and 5.5 uA at fs_cold (cell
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
  much current into TAIL as the device took out. At 0.84/0.5 the nfets carry 0.4 to
  1.9 uA each at tt when EQ falls (column probe, code 7).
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

Benches
-------

Every bench that needs the trimmed code runs the trim search first: one column_top run at
the corner's process, 1.8 V and 27 C, mismatch off, writes a '1' and a '0', holds them
25 us with WBL at 0 V and then reads both at every code from 0 to 15. The window is the
run of codes at which both read back, and the code is its midpoint rounded down. One run
over all sixteen codes costs less than bisecting each edge in separate runs, each of which
would repeat the power-up, the priming reads and the hold.

macro_pattern takes from every stored '1' the charge of 0.2 V on 2.6 fF, by a 2 ns current
pulse on each storage node, just before each refresh pass, and prints the drop it made
(``droop_v``) beside the lowest level after the pass. retention reads an empty row twice
before each read of the '1', as the refresh of the other rows would, so that VBREF is
sampled again after a long hold.

sense_margin runs on the light column deck, because a column_top cycle costs about 2.5 s
and every sample repeats its nominal runs. The light deck is driven by the waveforms that the
timing block makes. In each sample a nominal column_top run at the corner's process, 1.8 V
and 27 C, and a second at the corner's own supply and temperature, record PRE_N, PD, EQ, SAE,
ISO, REN, RWW, QLE, WBEN, WBSEL, the column clock and the addressed RWL and WWL over a write,
a read after it and a read after a read. At tt the two are one run. Each waveform is kept as
breakpoints over one clock period, within 30 mV on the edges and within 3 mV on the SAE ramp,
and is replayed through the same 150 ohm source resistance in every cycle of its kind. Every
breakpoint is a forced time step of the light run, and a 2 mV bound on every net cost about
700 steps a read against 500. A read after a read ends its cycle about 0.3 ns sooner than a
read after a write (column_top, tt), so both are kept. The current of each read is taken
50 ps before EQ falls in the recorded waveform.

A nominal light run with the 1.8 V, 27 C waveforms writes a '1' and a '0', holds them 25 us
with WBL at 0 V, settles VBREF with three reads of an empty row and then reads the '1' at
code 15 and the '0' at code 0. When both read back, the trim window is 0 to 15. Otherwise
further runs from the same state read up to three codes inside each open edge, which relies
on the '1' reading back at every code below one that passes and the '0' at every code above.
A second nominal run at the corner's own supply and temperature writes and holds in the same
way, settles VBREF with six reads and reads the '1' at the trimmed code. During its hold the
storage node of a separate nominal cell is ramped, with RBL at 0.8 V, for the static cell
current against storage level.

VBREF converges slowly on the light deck at the cold corners. At fs_cold it stood at 0.18,
0.58, 0.62, 0.63, 0.64 and 0.65 V after the first six reads from power-up and still rose by
0.4 mV a read after twelve (light deck probe), so the bench takes the limit of the last three
settling reads by Aitken's extrapolation. The sampled runs start with the supply on from the
first step and with VBREF, every inner net of ref_column and the supply node itself preset
to that settled state. With ``uic`` ngspice takes each device's starting bias from the
presets, and nodes left out count as 0 V. Under the 2 ns supply ramp the mirror gate rose to
2.0 V and the first read pulled VBREF from 0.66 to 0.56 V, or to 0.47 V with VBREF preset
alone. With the supply on and preset, the first read left VBREF within 0.4 mV of the preset
(light deck probe, fs_cold). The first read after the start still decided '0' at 6.23 uA,
0.3 uA above the trip at tt, so every sampled run begins with one read of the empty row.

The decision also depends on the data of the previous read. In the nominal column at tt,
levels of 5.40 to 6.24 uA all read '1' when each followed a read of the '1', while after a
read of the '0' the trip lay between 5.67 and 5.95 uA (light deck probe). The sampled runs
therefore read the '1' after a '0' and the '0' after a '1', the harder order for each, and
read their levels upward, so that the reads at the ends of the bracket normally follow a '0'.

The first sampled run reads the sample's own '1' and '0', preset to the nominal aged levels,
and four rows at 0.75, 1.5, 2.25 and 3 sixths of the nominal window. The read current when EQ
falls differs from the static curve by close to a shift in storage level, which the nominal
read of the '1' gives, and the levels are placed on the shifted curve. The trip lies between
the highest current read as '0' and the lowest read as '1'. Finer runs aim rows at currents
about 0.2 of a sixth apart inside that bracket, until it is a quarter of a sixth or narrower,
with at most three finer runs. Each row is placed with the shift that its own cell showed in
an earlier read, because a cell keeps its mismatch from run to run, and a row not yet read
takes the middle shift of the others. Placed by the nominal curve alone, cells at one level
differed by up to 30 % in current at fs_cold, and a sample needed two or three finer runs. A
bracket open below is extended down to a cell 0.3 V under the '0', and one open above up to a
cell at VDD. A '0' read at a higher current than a '1' stops the sample with an error.
``misreads`` counts the wrong reads of the sample's own '1' and '0', whose currents also set
the window of ``trip_sixths``.

Every sample of the 30 at each corner gave a figure, with a bracket of at most 0.245 of a
sixth, after one to three finer runs (``signoff sim`` of sense_margin at each corner, 30
samples).

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of trip_sixths
     - Mean
     - Lowest and highest
     - Misreads
   * - tt
     - 0.141
     - 1.35
     - 1.09, 1.56
     - 0
   * - ss_cold
     - 0.139
     - 1.14
     - 0.81, 1.37
     - 0
   * - fs_cold
     - 0.148
     - 1.03
     - 0.65, 1.28
     - 0
   * - sf_hot
     - 0.156
     - 1.53
     - 1.32, 1.84
     - 0
   * - ff_hot
     - 0.138
     - 1.62
     - 1.41, 1.91
     - 0

Before the empty-row read and the upward order the sigma at tt was 0.182 and the mean 1.41.

The trim search found the window 0 to 15 and the code 7 at every corner's process.

The reference column is held at its nominal devices through a wrapper that sets
``mismatch_factor=0``, which a two-instance probe showed to hold its devices nominal while
the others are sampled.

Simulation
----------

Decks start from power-up with ``uic`` and a 2 ns supply ramp, except the sense_margin runs
that start from a preset state, which have the supply on from the first step. ngspice spent 26 s finding
the operating point of column_top when it was asked to, and the operating point left
VBREF at whatever GMIN made of a floating node. Decks set ``klu`` and ``trtol=10``, which
cut the transient time of the trim search deck by about a third against ``trtol=7``, with
the same reads. ``gmin=1e-15`` is set in every deck, so that junction leakage and not GMIN
sets retention. TMAX is 20 ns except in the retention runs, where it is a four-hundredth
of the longest hold.

ngspice's ``.meas`` took about a second for each measurement after the run, so the first
macro_pattern deck, with about 1400 of them, spent most of its 28 minutes measuring. The
benches now write the sampled vectors with ``wrdata`` and sample them in Python.

A hold stepped at a TMAX of 12.5 us lost some of the clock cycles that followed it: the
step at the end of the hold carried over the edge and the self-timed sequence, and the
retention scan read no cycle at 100 us. Every deck now has a source with a corner every
0.5 ns through each clock cycle, which ngspice must land on.

Run times
---------

Times of the whole ``signoff run`` on 8 cores, with eight simulations running at once,
one thread each. The last run took 30 minutes and 213 CPU-minutes, the one before it 32 and 225.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
     - Budget
   * - macro_pattern
     - 21 to 23 minutes a corner
     - 10 minutes
   * - read_access
     - 4.1 minutes
     - 2 minutes
   * - read_energy
     - 4.8 minutes
     - 2 minutes
   * - retention
     - 4.8 minutes a supply
     - 3 minutes
   * - sense_checks
     - about 2 minutes a corner
     - none
   * - sense_margin
     - 25 CPU-s a sample at tt and 38 to 43 at the other corners, of which the column_top
       runs take 9 at tt and 17 to 18 elsewhere
     - 30 CPU-s
   * - fault ``equalizer_pfet_gate``
     - 140 s for its five corners
     - 15 minutes

The sense_margin times are the ngspice CPU time of the 30-sample ``signoff sim`` runs at
each corner, taken from the run logs while about eight simulations shared the machine. At tt
one column_top run serves both the trim search and the sampled runs.

Every bench misses its budget. A column_top cycle costs about 2.5 s and a macro cycle
about 6 s when the machine is otherwise idle, and about twice that with eight runs at
once.

Corners
-------

macro_pattern reads without error at tt, sf_hot and ff_hot, and fails at fs_cold (384 bit
errors) and ss_cold (480). The bench takes 0.2 V from every stored '1' before each refresh
pass (0.21 to 0.23 V measured). At 1.62 V and 0 C the '1' is written at about 0.72 V, so
the droop leaves about 0.52 V, under the threshold of the lvt storage device, and the
refresh reads it as '0' and writes that back. The lowest restored '1' is then -0.37 V.
Without boost the written level can only rise with a lower write threshold, which costs
retention at ff_hot, so this is left open with its figures.

read_energy is 12.3 pJ a word at tt against 6: the timing block 3.7 pJ, the 16 columns
7.3 pJ, the reference column 0.95 pJ and the row driver 0.21 pJ. The columns' share is
mostly the bitlines and latch nodes, which swing close to the rail because RWL and REN
stay on for 1.5 ns after ISO opens, and the timing block drives about 0.5 pF of column
gates. No attempt has been made on it yet.

vbref_gaps reads 1.0 to 28 %. At fs_cold VBREF is still rising after the eight priming
reads, and everywhere the value left on VBREF when the sample switch opens depends on the
data of the read. A sample switch of length 0.5 um, tried against the leakage, made it
worse (7.9 % at tt, 42 % at fs_cold), because the switch no longer settles VBREF within the
3 ns sample, and was taken back.

sense_checks shows that at fs_cold and ss_cold neither latch pair conducts when EQ falls
in a '0' read (0.0001 uA). The pfet pair carries at most 5.1 uA a side at the decision,
against the 10 uA it is sized for, and 1 uA drawn from one node moves the latch by at
most 55 mV while EQ is high.
