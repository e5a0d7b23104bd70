Design notes
============

Figures here come from simulation in ngspice on the SKY130 models, with junction areas on
every device. Up to the Layout section they come from the schematic with the wire estimates
of the first cut. From there on the macro benches simulate the extracted column, and each
figure says which it comes from. Each names its run. "Cell
probe" is one gc3t driven by ideal sources. "Column probe" is a column and the reference
column driven by sources shaped like the timing block's edges at tt, 1.8 V and 27 C, at the
corner named. "column_top" is the column with the real timing block, row driver and
reference column and the gate load of fifteen more columns, and a "column_top probe" is a
run of that deck outside signoff with the corner's model header. The probes are scratch
decks that are not kept. The figures of the drawn column come from its extraction and are
marked so in the Layout section. Nothing here comes from the model, which does not exist yet.

Gain cell
---------

MW is nfet_01v8 0.42/0.5. At l 1.0 the written '1' at fs, 1.62 V and 0 C was 0.66 V, under
the 0.70 V the sensing budget assumes. At l 0.5 it is 0.72 V (cell probe, WWL pulse
2.5 ns). The off leakage of MW at ff and 70 C with 0.8 V across it was 2.0 pA at l 0.5 and
1.6 pA at l 1.0, with ``gmin=1e-15`` (cell probe), so the shorter device costs little
retention.

MS is nfet_01v8_lvt 0.42/1.2, sized for the aged '1' at fs_cold and no more, because the
cell current flows through the latch pfets for the whole sensing window and dominates the
column's read energy. The first cut's 0.5/0.6 gave 26 uA from a '1' at tt and 7.3 uA from
an aged '1' at fs_cold (column probe). At 0.42/0.9 these fell to 17.4 and 4.9 uA, and at
0.42/1.2 the aged '1' gives 4.2 uA at fs_cold and 4.5 uA at ss_cold (column probe, code 6),
against the 3 uA budget. The 0.5 um2 of gate holds about 4 fF. The RWL rising edge lifts the
storage node by 80 to 130 mV during a read, which helps the '1' and leaves the '0'
untouched. WWL falling pulls a stored '0' to about -0.25 V, from where junction leakage
brings it back towards 0 V.

Sense amplifier
---------------

The latch is a pair of nfet_01v8_lvt 2/0.5 inverters on pfet 12/0.5 loads. Its tail is a
current source of four DAC units on VBREF, 0.6 of the replica current, behind a minimum
lvt switch on SAE, so the bias of the latch and its offset current follow the cell current
from corner to corner and the SAE ramp drives only 16 minimum gates. The bitlines reach the
latch nodes through a transmission-gate column path. Between reads the bitlines rest one
threshold under VDD, held by a source follower and the precharge pfet, and the latch nodes
follow them through the open column path. PD trims both bitlines and latch nodes to an lvt
diode level a little under the trip point, and the pfet pair then pulls them up to it. The
equalizer is an lvt nfet and a pfet of 0.84/0.15 each. The sense output inverters are
footed by ISOB, so they draw no crowbar current while the latch sits at its trip point.
When QLE opens, a second tail device pulls TAIL to VSS and finishes the regeneration.

Each of these choices replaced one that failed:

* The column path was a lone nfet with its gate at VDD. It is off while the bitline sits
  above about VDD - 0.8 V, so a bitline holding a '0' stayed at 1.86 V while its latch
  node was at 1.28 V, and only the other side followed the latch. The transmission gate
  conducts over the whole range (column probe, tt).
* PD first pulled the latch nodes, which the column path then cut off from the bitlines.
  On the bitline side it takes node and bitline down together.
* The pfet pair was 2/1. It could not carry the 19 uA of a fresh '1' at tt within its
  headroom, so the common mode sank to 0.33 V (column probe, tt).
* The bitlines and latch nodes were precharged to VDD, and PD took 32 bitlines down by
  about 1.2 V in every read. At fs_cold and ss_cold a '0' read then left the common mode
  near 1.08 V when EQ fell, where the pfet pair carried nothing and the nfet pair
  0.0005 uA (sense_checks, first cut). Resting one threshold under VDD, the nodes
  approach the trip point from below.
* The tail was nfet_01v8_lvt 0.84/0.5 on a SAE ramp. At 1.62 V and 0 C the ramp is
  slow, and the nfets still carried only 0.09 uA when EQ fell at fs_cold and 0.03 uA at
  ss_cold, although the pfets conducted (sense_checks, attempts with pfets of 4/0.5 and
  12/0.5 and nfets of 2/0.5 and 4/0.5). The '1' read is the hard case, because the data
  side pfet carries the cell current and its gate drive takes most of the supply. Wider
  pfets lift the common mode, but their gates swing in every read. A tail fully on
  lifts the nfets to 0.19 to 0.25 uA at ss_cold with the old pair (column probe with a
  1.5 ns SAE ramp), and the shorter pfets of 4/0.25 with the four-unit tail give 0.32 uA
  at fs_cold and 0.37 uA at ss_cold (sense_checks). With the pfets of 12/0.5 that the
  offset needs, 0.30 and 0.25 uA (whole run).
* With those pfets a minimum equalizer let the latch split by 0.1 V before EQ fell at
  fs_cold (column probe). At 0.84/0.15 the split is 20 mV and eq_holds reads 13 mV.
* Biased at its trip point, the latch decides against the offset current
  g_mn·v_osn + g_mp·v_osp, and while the column path is open each pfet carries the cell or
  reference current, so g_mp is set by a current of the window's own size. The sigma of
  trip_sixths is then close to 6 sigma(v_osp) / (n Ut) whatever the currents, and only the
  pfet area lowers it. With pfets of 4/0.25 it was 1.50 at ss_cold, with 8/0.5 1.02 and
  with 12/0.5 0.69 (sense_margin, 8 samples each). The first cut gave 0.14 because at the
  cold corners its latch was not biased when EQ fell and decided by integration. The
  6 um2 pfet gates swing in every read, which costs read energy.
* The pfets are not the only source. With mismatch on one group of devices at a time, the
  latch pfets alone gave a sigma of 0.54 sixth at fs_cold, the latch nfets 0.50, the DAC
  legs 0.56 and the cells 0.24, against 0.88 with every device, and the tail, equalizer,
  column path and outputs under 0.01 (see Mismatch sweep). A unit's threshold draw moves
  its current by gm/I times that draw, and a unit of 0.42/1 has twice the area of one of
  0.42/0.5 and, at the same current, a lower gm/I; in the scratch runs the longer units
  brought the legs' share to 0.49 of what it was.
* A lone nfet equalizer was cut off by body effect at the 1.0 V common mode of a '0' read
  at fs_cold, leaving 0.33 V between the latch nodes when EQ fell. With the pfet beside it
  the nodes are within 13 mV.
* With the four-unit tail alone the falling latch node moved at the tail current, about
  1 uA at ss_cold, and a '0' read took 3.5 ns to regenerate after EQ fell. read_access
  read 10.12 ns at ss_cold (read_access, schematic). A regeneration tail on QLE, with
  QLE 3.2 ns after EQ at ss_cold (timing_edges), brought it to 8.43 ns. It also moved the sigma of
  trip_sixths at ss_cold from 0.69 to 0.99 on the same eight samples, because the latch
  has not fully split when QLE opens and the nfet pair's mismatch then counts. With QLE at
  2.2 ns it was 0.93.
* The sense output inverters were plain inverters on the latch nodes. For the 2 to 3 ns
  the latch is held at its trip point both of their devices conduct, which cost 126 fJ
  of the 487 fJ that one column drew from VDD in a '1' read at tt (column_top probe,
  current of every device on VDD). Footed by ISOB, they cost 22 fJ.

Reference
---------

The replica cells are written through their own write devices by RWW, from a replica
bitline that ref_column drives from RWW through a slow inverter pair. The replica nodes are
therefore discharged for the first 0.3 ns of every RWW and then written, and never climb
from one read to the next. Four replica cells, each a copy of the array's cell, feed a pfet
mirror of four inputs and ten outputs into a diode of 80 DAC units on VBREF, so a unit
carries 1/8 of a replica cell's current. The mirror had a gain of 4 and a diode of 36 units,
a ninth of the replica current a unit, until the drawn column's VBREF wire slowed the
charging after power-up and its trim window grew (see Layout), and a gain of 6 into 40 units
of 0.42/0.5 until the units were lengthened (see Mismatch sweep), which doubled the leg gates
on VBREF. Twelve outputs from a single replica cell then kept the charging current in step
with that load, until that cell was found to start the mirror too late at 0 C (see Mismatch
sweep, A late mirror). The mirror devices are minimum pfets, because their mismatch sets the
gain of every column alike and the trim removes it, and a small RPD lets the four replica
cells pull it to within 10 % of its level in 0.43 ns at fs_cold, against 1.67 ns for one
cell (nominal column_top, 1.62 V, code 7). Between reads RPD and the mirror output are pulled
to VDD and the diode's drain switch opens, so every read starts the mirror from the same
state whatever the gap before it, and VBREF holds on the 50 fF MIM capacitor and 1 pF of leg
gates.

The diode is 80 devices of 0.42/1, each the DAC's own unit. The kit scales a device's
threshold shift, at a process corner as under mismatch, by the device's width and length, so
a diode of wider devices does not track the legs. With eight diode devices of 2.1/0.5 a leg
carried 0.74 of a diode unit at fs and 27 C, 0.66 at fs_cold and 1.05 at tt (column_top
probe, the model bench's deck with the mirror and leg currents saved, 1.8 V trim). The
output switch between the mirror and VBREF is nfet_01v8_lvt. As nfet_01v8 it left the mirror
output at 1.19 V at fs_cold, where the 0.15 um output pfets came close to the edge of
saturation and the mirror gain fell from 5.80 at 27 C to 5.03, so a unit carried 10.4 % less
of the replica current at 0 C than at the trim's 27 C. With the lvt switch the difference is
3.3 % (model bench's column_top run at fs and 1.62 V, at 0 C and at 27 C). The switch's gate
sits 0.7 V under VBREF while it is off, and vbref_gaps stays at 0.32 % at fs_cold and 0.16 %
at fs, 1.62 V and 70 C (sense_checks, ``signoff sim``).

The DAC has trim legs of 1, 2, 4 and 8 units on the reference bitline and a leg of two
units on the data bitline, each one current device of that many units under a minimum REN
switch, the reference legs also under a minimum trim switch. The data-side leg makes codes
0 and 1 fail on a '0', so both edges of the trim window lie inside the code range. A leg of
n units is one device n units wide, whose random mismatch equals that of n repeated units.
The trim switch sits on top, on RBLR. With the REN switch on top the leg nodes, emptied
between reads, took enough charge from RBLR to drop it by 0.7 V in 0.25 ns when REN rose
(column probe).

The reference went through four versions, each measured by sense_checks with every bench
making six priming reads.

* The first cut sampled the mirror's diode node onto VBREF through a minimum switch while
  REN was high and RWW low. Between reads the diode node collapsed to 0 V, so every read
  shared its charge with VBREF, and after 25 us VBREF was 28% low at fs_cold.
* Holding the mirror with source switches on its pfets, a 1.68 um sample switch and a
  diode drain switch primed VBREF in six reads, but the floating sources leaked into
  VBREF: 2.1% after 25 us at fs_cold, and at ff_hot the leaky switches left RPD at VDD
  after 25 us, 18.9% (vbref_gaps) and 23% (replica_erase).
* Minimum mirror devices with a drain-side output switch brought the 25 us error to
  0.65% at ff_hot and 0.9% at fs_cold (column_top probe), and 1.55% at fs_hot, the
  crossing of slow nfets and 70 C (sense_checks run outside signoff).
* Resetting RPD and the mirror output between reads makes the start of every read the
  same: 0.04% at fs_hot, 0.14% at fs_cold and 0.07% at ff_hot (column_top probe), and
  the reference current when EQ falls no longer depends on the gap. Six reads prime VBREF
  to 0.19% at fs_cold (sense_checks, whole run), with the storage device of 0.42/1.2.

The trim window moved with each change. With no base legs, one unit on the data bitline and
a 48-unit diode, the column probe gave codes 2 to 13 at every corner's process, 1.8 V and
27 C, but the trim search on column_top passed code 1, because the real timing favours a
'0' by about half a unit. With two units on the data bitline and a 36-unit diode the search
gives 2 to 12 at tt, ss, fs and ff and 2 to 13 at sf (whole run).

Timing, row driver and write path
---------------------------------

The timing block registers A, WE and RF with the shared static flip-flop and starts each
cycle from the rising CLK edge with two start latches that read the WE pin in a window of
about 0.2 ns after the edge. The registered WE reached PRE_N only at 0.37 to 0.41 ns, so
the cycle type is taken from the pin, and WE must be held for 0.2 ns after the edge at
ss and 0 C. The registered WE and RF still gate WBEN, WWLEN and WBSEL.

The column D registers are clocked by WCLK, a gated copy of CLK, and the macro pin CLK
reaches only the timing block. A latch on the WE pin, transparent while CLK is low, is
ANDed with CLK, so WCLK pulses only in write cycles and does not glitch when WE changes
after the edge. The inputs may change 0.5 ns after the edge, so WCLK must reach the sixteen
drawn registers early: its NAND, its driver and the latch's clock inverter are sized so that
WCLK rises 0.20 ns after CLK at ss_cold (data_setup_hold). With a driver of 2.52/1.26 and a
minimum NAND it rose 0.39 ns after CLK at ss_cold, the drawn register held D for 0.45 to
0.50 ns, and with mismatch at ss, 1.62 V and 27 C three columns of one die and one of another
took the next write's '0' into a row written all-'1' (macro_mismatch's trim search,
``signoff sim``).

Each edge comes from an inverter chain with one slow stage, and one pfet of l 0.5 sets the
SAE slope. At w 0.5 it gave 0.31 V/ns at tt, 0.17 at ss and 1.62 V and 0.49 at ff and 1.98 V
on the schematic with the first cut's wire estimates; it is 2/0.5 since the drawn column
(see Layout).
ISO, REN and RWLEN are taken from the EQ net itself, so that RWL and REN end at the
decision and stay behind EQ at every corner. A read ends when QLE closes. The write chain
runs only in a write and in a refresh, where it starts when QLE opens. The long delays
(RWW fall, QLE rise, the QLE pulse, the WWLEN pulse and the WBEN hold after it) are each a
long-channel pfet into a small gate load, with the channel and the load sized together for
the least charge at that delay. In the first cut gate capacitors of 4 um2 set these
delays, and the write chain ran in every read.

The edge times below are in ns after the rising CLK edge, from the block bench
timing_edges (``benches/blocks/timing_edges.sp``), which loaded every output with the gates
of sixteen columns, the reference column and the row driver and with the first cut's wire
estimates. It now carries the drawn wire of sixteen columns instead (see Layout). WE changes 0.2 ns after each edge in that bench, and every cycle runs as
programmed, with WCLK under 4 mV outside writes and the sixteen column registers taking D
only in writes.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - ss_cold
     - ff_hot
   * - PRE_N rise
     - 0.19
     - 0.26
     - 0.15
   * - PD rise, fall
     - 0.57, 1.10
     - 0.81, 1.52
     - 0.45, 0.90
   * - SAE start (0.1 V)
     - 1.29
     - 1.84
     - 1.01
   * - RWW fall
     - 3.03
     - 4.74
     - 2.24
   * - EQ fall
     - 3.34
     - 5.17
     - 2.50
   * - ISO fall after EQ fall
     - 0.39
     - 0.56
     - 0.31
   * - REN, RWLEN fall after EQ fall
     - 0.46, 0.47
     - 0.66, 0.68
     - 0.36, 0.37
   * - QLE rise, fall
     - 6.05, 7.36
     - 9.54, 11.80
     - 4.44, 5.34
   * - WBEN rise, fall in a refresh
     - 6.49, 10.63
     - 10.21, 17.00
     - 4.76, 7.74
   * - WWLEN rise, fall in a refresh
     - 7.08, 9.70
     - 11.09, 15.43
     - 5.22, 7.07
   * - last output idle, read, refresh, write
     - 8.49, 12.09, 4.72
     - 13.47, 19.10, 7.70
     - 6.21, 8.89, 3.41

The delays of ISO and REN behind EQ change by a factor of 1.8 between ss_cold and ff_hot,
as any inverter delay does here, so they reach 0.56 and 0.66 ns at ss_cold and shorten to
0.31 and 0.36 ns at ff_hot, on either side of the 0.3 to 0.5 ns and 0.4 to 0.6 ns they
aim at. QLE first opened 2.7 ns after EQ fell at tt and 4.4 ns at ss_cold, after the latch
of the first sense amplifier had regenerated on its own tail (column_top probe at ss_cold).
With the four-unit tail that took 3.5 ns at ss_cold, and QLE now opens 3.2 ns after EQ at
ss_cold and switches on the regeneration tail of every column (see
Sense amplifier). The edge table above was taken before that change; the present QLE and
write-back edges are in Corners.

read_energy gives 2.79 pJ for the timing block's own supply at tt, against 3.48 pJ
before, and 10.05 pJ a word against 12.34 pJ (read_energy, schematic). The columns fall
from 7.69 to 6.37 pJ and the reference column from 0.96 to 0.68 pJ, because RWL and REN
now end about 0.46 ns after EQ instead of 2.5 ns and the column registers are clocked only
in writes. A refresh costs 12.90 pJ against 14.82 pJ. In timing_edges at tt a read draws
2.86 pJ from the block's supply with its loads and 1.22 pJ without them, so about 1.6 pJ,
or 0.5 pF, is the charge of the control wires and column gates that the block drives. The
budget of 1.1 pJ for the block can not be met while those loads stay as they are.

The row driver decodes A3 A2 with NOR gates and folds RWLEN and WWLEN into the A1 A0
predecode, so one predecode line switches in an access. Enable to wordline is 0.26 ns at
tt and 0.39 ns at ss and 1.62 V and 0 C into 60 fF, and unselected lines stay under 1.1 mV
at every corner (block testbench ``benches/blocks/row_driver_tb.sp``). The write driver
is one complex gate and an inverter behind the D register, so WBL rests at 0 V whenever
WBEN is low, with 1.4 to 2.3 mV of coupling when its inputs switch
(``benches/blocks/write_driver_tb.sp``).

Both testbenches are plain decks that signoff runs at every corner (benches row_driver and
write_driver, rows row_decode and write_driver). The write driver is listed as a cell of its
own for its testbench, because the drawn column is extracted flat. A measure that finds no
edge counts as a failed check rather than voiding the run, so a dead enable is printed as a
failure (six failed checks with WBEN held low, in a scratch copy). In the last runs (``signoff
sim``, each corner alone) enable to wordline was 0.36 ns on RWL and 0.37 ns on WWL at ss_cold,
idle lines stayed at 1.1 mV or less, WBL edges took 0.23 ns at most and WBL at rest 2.3 mV or
less, with no failed check at any corner.

Setup and hold of the registered inputs come from two more decks. input_setup_hold moves the
WE, RF or A edge against CLK in 50 ps steps, one offset after another, on a copy of the timing
block's input stage: its six registers, both start latches, the write clock gate and the gates
they drive, copied from ``spice/timing.spice`` with the self-timed chain cut off and a pulse
through the block's own done gate ending each 3 ns cycle. The copy must be kept in step with
the block, so the same deck runs the whole timing block at three of the offsets and counts
where the two disagree (copy_mismatches, 0 at every corner). WE is judged on the whole cycle
(read or write start, WCLK and the registered WE), because the start latches sample the pin.
data_setup_hold moves D against CLK on the registers of sixteen drawn columns as extracted,
each with its own stretch of the WCLK wire, clocked by the WCLK that the whole timing block
makes. Setup is the latest edge that still captured and hold the earliest that kept the old
value, so each errs by up to 50 ps on the safe side (``signoff sim`` of the three decks at
commit d707a65, every corner, timing block as schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - WE setup, hold (ns)
     - RF and A setup, hold (ns)
     - D setup, hold (ns)
   * - tt
     - 0.25, 0.15
     - 0.10, -0.05
     - -0.05, 0.15
   * - ss_cold
     - 0.40, 0.20
     - 0.10, -0.05
     - -0.10, 0.20
   * - ff_hot
     - 0.20, 0.15
     - 0.05, 0.00
     - -0.05, 0.10
   * - sf_hot
     - 0.30, 0.15
     - 0.10, -0.05
     - -0.10, 0.15
   * - fs_cold
     - 0.30, 0.20
     - 0.10, -0.05
     - -0.05, 0.15

The project rows input_hold and data_hold hold the largest hold against the 0.5 ns after the
edge from which inputs may change, and input_stage_copy holds the copy to the block. An edge
outside a deck's grid of offsets would leave the grid's end standing in for the figure, so
input_grid and data_grid fail on any such edge. D's hold
of 0.20 ns at ss_cold leaves 0.3 ns against that input change. WCLK follows CLK by 0.12 ns at
ff_hot and 0.20 ns at ss_cold (data_setup_hold). A
WE edge between 0.3 ns before and 0.15 ns after CLK at ss_cold gives either no cycle or a
read with a WCLK pulse, which clocks the column registers outside a write.

Four failures were met while building these decks. With its sequence cut off, the write start
latch of the input-stage copy has a second stable state, so every test starts with a cycle that
ends on the done pulse. A window end of 0.1 ns could hold no time point at the largest step of
0.2 ns and passed by default, so it is 0.3 ns wide. ngspice's ``compose`` read a list of negative
offsets as one subtraction, so the offsets are built arithmetically. The D deck spent 10 of its
15 s finding its operating point by gmin stepping, which ``.option noopiter gminsteps=10`` ends
with the same results.

Benches
-------

Every bench that needs the trimmed code runs the trim search first: one column_top run at
the corner's process, 1.62 V and 27 C, mismatch off, writes a '1' and a '0', holds them
25 us with WBL at 0 V and then reads both at every code from 0 to 15. The window is the
run of codes at which both read back, and the code is its midpoint rounded up. One run
over all sixteen codes costs less than bisecting each edge in separate runs, each of which
would repeat the power-up, the priming reads and the hold.

refresh_restore checks that a refresh writes a weakened '1' back. After the trim search it
makes three nominal column_top runs at the corner's own supply and temperature, each
starting with the six priming reads. The coarse run writes a '1' into row 0 and reads
nine rows preset with ``.ic`` from 0.1 to 0.9 V in steps of 0.1 V. The fine run reads nine
rows preset 10 mV apart inside the bracket that the coarse run found. Each level is taken
from the storage node at the clock edge of its read, and ``lowest_read_v`` is the midpoint
between the highest level read as '0' and the lowest read as '1' over both runs. The
restore run writes a '1' into row 0, whose level once WWL has fallen is ``written_v``, and
then refreshes row 1. Because ``.ic`` acts at power-up, row 1 is preset halfway between
the level written in the coarse run and ``lowest_read_v``. Its level at the refresh edge
is ``preset_v`` and its level at the end of the refresh cycle is ``refresh_restore_v``.
``restore_fraction`` is the part of the step from ``preset_v`` up to ``written_v`` that
the refresh restores, so a refresh that writes nothing back gives about 0.

retention reads an empty row twice before each read of the '1', as the refresh of the
other rows would, so that VBREF is sampled again after a long hold.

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
about 0.2 of a sixth apart inside that bracket, two rows at least, until it is a quarter of
a sixth or narrower, with at most five finer runs. Each row is placed with the shift that its own cell showed in
an earlier read, because a cell keeps its mismatch from run to run, and a row not yet read
takes the middle shift of the others. Placed by the nominal curve alone, cells at one level
differed by up to 30 % in current at fs_cold, and a sample needed two or three finer runs. A
bracket open below is extended down to a cell 0.3 V under the '0', and one open above up to a
cell at VDD. A '0' read at a higher current than a '1' stops the sample with an error,
unless the two lie within a sixteenth of a sixth, where the balanced latch decides either way
and the band is taken as the bracket.
``misreads`` counts the wrong reads of the sample's own '1' and '0', whose currents also set
the window of ``trip_sixths``.

Every sample of the 30 at each corner gave a figure, with a bracket of at most 0.245 of a
sixth, after one to three finer runs (``signoff sim`` of sense_margin at each corner, 30
samples). In the CI run of the drawn-column work two of the 150 samples gave none. At
ss_cold sample 12 a '0' at 3.710 uA and a '1' at 3.706 uA crossed over, and at ff_hot sample
14 the bracket stood at 0.2502 of a sixth when the one row of the third finer run, aimed at
its middle, read 0.7 uA above it. With the crossover band, ss_cold samples 1 to 12 all give
a figure (``signoff sim``). ff_hot sample 14, run again from its signoff folder with the
band and the second row, gives a bracket of 0.226 of a sixth after four finer runs.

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

These figures, and the trim window of 0 to 15 with code 7 at every corner's process, come
from the first cut's column and reference, on which the bench was built. The present
circuit's figures are in Corners.

sense_checks reads at code 7, which lies inside the trim window of every corner's process
(on the extracted column 1 to 7 at sf and ff, 1 to 9 at tt and 1 to 12 at ss and fs), and
makes no trim search. Its figures concern the latch bias
and the reference rather than the decision, and the search cost more than the checks.
It runs with ``trtol=1``, because the replica write is the most sensitive to the time
step. Its eq_hold_mv compares the latch differential just before EQ falls in a read with
1 uA drawn from one latch node and in the same read without it. A latch that splits
before EQ falls reaches the rails in both, so the figure stays small. The planted fault
``equalizer_gates_swapped``, which left the equalizer off while EQ is high, read 5.3 mV
there at ss_cold and was caught by latch_conducting, which read 0 uA with it (sense_checks
at ss_cold on the patched schematic copy). It patched the sense amplifier's schematic, which
the macro benches no longer simulate once they take the extracted column, so it was
replaced by ``sae_slope_length_typo`` (see Layout).

The reference column is held at its nominal devices through a wrapper that sets
``mismatch_factor=0``, which a two-instance probe showed to hold its devices nominal while
the others are sampled.

Simulation
----------

Decks start from power-up with ``uic`` and a 2 ns supply ramp, except the sense_margin runs
that start from a preset state, which have the supply on from the first step. ngspice spent 26 s finding
the operating point of column_top when it was asked to, and the operating point left
VBREF at whatever GMIN made of a floating node. Decks set ``klu`` and leave ``trtol`` at its default
of 7. The first cut set ``trtol=10``, which made the replica write depend on the history of
the run by about 20 mV in the level it left (column probe, fs_cold, the same reads after 20 ns
and after 25 us), against 1 mV at the default and none at ``trtol=1``; the default costs
8 % more time than 10 on the trim search deck. ``gmin=1e-15`` is set in every deck, so that junction leakage and not GMIN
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

The CI run of cd042d6 took 397.6 CPU-minutes and 56.0 minutes on 8 cores, as .ci/run printed.
sense_margin took 148 of them (59 s a sample): every sample ran the nominal trim search and
the corner's nominal decks again, 65.5 and 41.1 CPU-minutes over the 150 samples, with outputs
byte for byte the same from sample to sample. A deck with mismatch off now runs once for all
samples of a bench, in a folder beside them named by a hash of its text without the sample's
comment and seed, and each sample copies its outputs (``benches/decks.py``, run).
``signoff sim`` of sense_margin at tt at commit 8d9b683 then took 10.8 CPU-minutes against 29.5 in that CI run,
with the same figures for every sample. The CI run of 27c73fa then took 306.3 CPU-minutes and
45.8 minutes, with every figure as in the run of cd042d6, and sense_margin 43.2 CPU-minutes.

With the model bench, its fault and the block testbenches added, the whole run of both
configurations through .ci/run on a clean clone of 823f742 took 325.5 CPU-minutes and 46.1
minutes on 8 cores, as .ci/run printed. ngspice spent, summed from the run logs: macro_pattern
28.2 minutes a corner (1.8 of it in the trim search), sense_margin 40 s a sample, retention
5.7 minutes a supply, refresh_restore 3.7 and sense_checks 2.7 minutes a corner, read_energy
4.9 and read_access 4.8 minutes, and the model bench 44 s a corner. The run before it, of
17c5f94, had two more macro_pattern simulations of other work beside it and took 342.5
CPU-minutes and 64.9 minutes. There macro_pattern at ff_hot passed signoff's 40 minutes and
gave no figure, so its time-out is now 60 minutes.

Three ways to cut macro_pattern were measured on 8 cores with other runs beside them
(``signoff sim`` in a scratch copy, and a shortened program of six priming reads, four writes,
four refreshes and four reads run directly by ngspice). Device bypass with 1 us steps in the
holds cut the whole bench from 30.5 to 25.2 CPU-minutes at fs_cold with the baseline beside it
(24.7 against 27.3 at tt on a busier machine), with 0 bit errors, the same trim windows and Q
levels within 0.67 mV. The same runs put one priming read's output a read later at fs_cold,
where no check counts it. trtol of 14 with bypass gave 1.57 times on the short program but moved
the stored '1' by 3.5 mV and a read's supply charge by 1.3 %, and reltol of 3e-3 gave 1.48 times
but moved the stored '1' by 11 mV and flipped the power-up read. No setting reached twofold with
the read charge within 1 %: 72 % of the time is the model evaluation of about 3630 transistors
at about five Newton iterations a step, and only bypass lowers the cost of each. The bypass
change is not in the bench yet, because it was measured after the last whole run had started.

With the column extracted, the whole CI run of both configurations on a clean clone took
44.8 minutes on 8 cores and 307.5 CPU-minutes, as .ci/run printed, against the plan's 210. ngspice
spent, summed from the CPU time that every run log ends with: macro_pattern 26.8 minutes a
corner (about 1.8 of it in the trim search), sense_margin 44 s a sample, retention 4.1
minutes a supply, refresh_restore 2.9 and sense_checks 2.5 minutes a corner, read_access 3.9
and read_energy 4.8 minutes, the fault ``sae_slope_length_typo`` 5.1 minutes and the column's
configuration 3.9 minutes. The step guard's corners were 0.5 ns apart until then. In the
read_energy deck of the extracted macro (13 cycles, tt, run alone by ngspice) ngspice took
278 s with corners 0.5 ns apart, 196 s with 2 ns and 153 s with no guard, and the cycle
energies moved by under 1 % with 2 ns and by up to 4 % with none. ``method=gear`` took 339 s
and ``reltol=2e-3`` 238 s. The guard is now 2 ns. Nearly all of the time is the model
evaluation of about 3000 transistors: in the first 40 ns of that deck 31 of 40 s went to
loading the matrix and 4 s to factoring it.

The runs below come from before the column was extracted.

The whole CI run of both configurations took 53 minutes on 8 cores, with eight simulations
at once and one thread each, and one more simulation of this work beside it. ngspice spent
331 CPU-minutes, summed from the CPU time that every run log ends with, against the plan's
210: macro_pattern 127 (25.5 a corner), sense_margin 134 (54 s a sample), refresh_restore 20,
sense_checks 17, retention 12, read_access and read_energy 4.6 and 4.9. The column's own
configuration (DRC, LVS, extraction and column_access at ss_cold) took 6 minutes, nearly all
of it column_access. The next CI run, with the sense_margin changes and nothing beside it,
took 47.6 minutes and 323.9 CPU-minutes, as .ci/run printed. The earlier whole run took 42
minutes and about 300 CPU-minutes, and the table below is from it. On a 2-core machine either is over CI's 120 minutes, so the run
time stays open.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time, whole run
     - Budget
   * - macro_pattern
     - 25 minutes a corner, about 3 of them in the trim search
     - 12 minutes
   * - sense_margin
     - 45 s a sample
     - 30 s
   * - refresh_restore
     - 3.3 minutes a corner
     - 2 minutes
   * - sense_checks
     - 2.1 minutes a run, six runs
     - 2 minutes
   * - retention
     - 4.1 minutes a supply
     - 4 minutes
   * - read_access, read_energy
     - 4.3 minutes each
     - 5 minutes
   * - fault ``equalizer_gates_swapped``
     - 4.9 minutes
     - 15 minutes
   * - timing_edges
     - about 2 minutes a corner (``signoff sim``, 3 minutes of wall time beside other runs)
     - 1 minute

A column_top cycle costs about 2.5 s and a macro cycle about 6 s when the machine is
otherwise idle, and about twice that with eight runs at once. The trim search on column_top
repeats 40 cycles in every bench and corner that needs the code. Searching on the light deck
would take about a quarter of that, but there it found a window one code higher than on
column_top (3 to 13 against 2 to 12 at ss_cold), so the benches that read the macro keep
the column_top search.

Layout
------

The column is drawn by ``layout/column.tcl`` (``make layout``), a Magic script that places
every device from the kit's generators and wires it with rectangles and vias. The column is
12 um wide and 83.6 um tall (1003 um2, the area figure of ``signoff run
signoff/column.toml`` in CI). Its blocks are stacked from the bottom: write
driver (12.37 um), trim_dac (13.7 um), sense_amp (26.4 um) and the array of 16 cells with
the two precharges (31.13 um, a row pitch of 1.73 um). VSS, VDD, WBL, RBL, RBLR, VBREF and
Q run as metal2 trunks through the blocks that use them, and every control and word line is
a metal3 strip across the column, so sixteen columns side by side join their strips. The
latch pfets are one row of ten fingers of 3/0.5, four a side and a dummy at each end, and
the latch nfets, the column path and the pre-discharge pair are mirror images about the
centre line with dummies at the row ends. Each reference-bitline dummy is the mirror of its
row's read device. Every DAC unit is a 0.42/1 finger with a vertical gate; the eight units
of the largest leg span the column's width, and the tail's four units are two fingers of
0.84/1 between the tail reset and the SAE switch.

``signoff run signoff/column.toml`` passes DRC in both decks, LVS and column_access, and
the planted fault ``cross_coupling_via_missing`` fails LVS:

.. list-table::
   :header-rows: 1

   * - Figure (extracted column, CI run of ``signoff/column.toml``; capacitances read from its
       netlist, ``build/extracted/column.spice``)
     - Value
   * - column_access at ss_cold, the slower of a '1' after a '0' and the reverse, rows 15 and 14
     - 9.35 ns (8.51 for the '1'), trim code 8
   * - wire capacitance of RBL, RBLR, WBL
     - 15.1, 16.1, 22.4 fF
   * - wire capacitance of X, XB (latch nodes)
     - 10.43, 10.47 fF, 2.85 fF of it between them
   * - wire capacitance of a storage node
     - 0.94 fF, 0.88 fF of it to VSS
   * - wire capacitance a column adds to each control (fF)
     - PRE_N 2.74, PD 3.41, EQ 3.32, SAE 2.5, ISO 5.12, REN 4.57, QLE 5.19, WBEN 4.01,
       WBSEL 4.31, VBREF 13.39, CLK 3.78, RWL 2.84, WWL 2.94

Three faults of the first drawing were found in its extraction and mended:

* The storage node ran on li beside the WBL trunk and under its WWL strip, 0.079 fF to WBL
  and 0.102 fF to WWL. WBL falling after a write and WWL falling at its end took 65 mV more
  of a written '1' than the schematic lost (column_top probe at ss_cold, 0.733 against
  0.798 V). The node now runs under grounded metal1 with grounded li and poly between rows,
  at a pitch of 1.73 um instead of 1.55, and couples 0.004 fF to WBL and 0.013 fF to WWL.
  The aged '1' at fs_cold then gave 4.33 uA instead of 2.96 (sense_margin, extracted
  column, ``signoff sim`` with two samples).
* The VBREF lane of the DAC ran 0.17 um from the Q trunk and its strip beside the REN strip,
  1.2 fF to Q and 1.3 fF to REN in each column, so the read data and the REN edge of 16
  columns kicked the shared reference (VBREF fell 60 mV between EQ and QLE in a macro probe
  at ss_cold). The lane now runs up the column's centre and its strip lies between two
  static trim strips.
* The sense amplifier's control wiring coupled to one latch node only: ISO 0.228 fF more to
  X than to XB, EQ and EQB about 0.2 fF more to XB, and the WBL trunk 0.45 fF to BL alone.
  Mirrored tracks and VSS shields brought WBL to 0.06 fF, EQB to 0.06 fF and ISOB under
  0.02 fF. ISO (0.12 fF) and EQ (0.18 fF) still differ, because the ISO inverter sits on the
  left and the EQ inverter on the right, and the output latch below the latch couples to BL
  alone (LN 0.28 fF, Q 0.11 fF, LF 0.10 fF). These stay on ``signoff/pending``. The figures
  come from the extraction of the sense amplifier drawn alone.

With the drawn column, the first extraction also misread a '0' in the macro at ss_cold
(read_access, code 8), with 52 mV across the latch when QLE opened. After the three
repairs column_access reads both values.

The macro benches now simulate the extracted column, and the column netlist has lost its
wire estimates. column_top loads each control with the drawn wire of the fifteen columns it
stands in for, timing_edges loads the timing block with that of sixteen, and sense_margin's
reduced deck adds the VBREF wire of fifteen columns to their gate load. The first runs on
the extracted column, before any retuning, each by ``signoff sim``:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Extracted column, first cut's tuning
     - Schematic with estimates, whole run
   * - sense_checks, fs_cold
     - latch_min 0.11 uA, priming 3.44 %, vbref_gap 0.91 %, replica_erase 0.53 %
     - 0.30 uA, 0.19 %, 0.45 %, 0.45 %
   * - sense_checks, ss_cold
     - latch_min 0.15 uA, vbref_gap 1.28 %, replica_erase 1.13 %
     - 0.25 uA, 0.66 %, 0.63 %
   * - refresh_restore, fs_cold
     - a '0' preset near 0.1 V read as '1', no figure
     - 0.784 V
   * - sense_margin, fs_cold, two samples
     - trim window 2 to 15
     - 2 to 12
   * - read_energy, tt
     - 12.28 pJ a word, 16.53 pJ a refresh
     - 9.87 pJ, 12.60 pJ

Four changes retune the circuit for the drawn wiring. Each figure below comes from
``signoff sim`` of sense_checks on the extracted column, unless another bench is named.

* VBREF carries 16 times 13.4 fF of drawn wire beside 0.6 pF of gates. Six reads left it
  3.4 % low at fs_cold and the DAC leg current 41 % low, so the latch bias of the first
  reads (latch_min 0.11 uA) and the first reads of refresh_restore came from a reference
  still charging. The mirror gain went from 4 to 6, with the diode from 36 to 54 units.
  Priming is then 0.13 % at fs_cold. A gain of 8 with 72 units gave 0.014 %, and eight
  priming reads with the gain of 4 gave 0.34 %.
* The SAE slope pfet of 0.5/0.5 also drives 40 fF of drawn SAE wire, so the tail reached
  its current only 0.7 ns before EQ fell at fs_cold, and the latch nfets carried 0.18 uA at
  that moment with the reference charged. Widths of 0.75, 1, 1.5 and 2 gave latch_min 0.185,
  0.189, 0.216 and 0.241 uA at fs_cold, and 0.24 (w 1), 0.27 and 0.29 uA at ss_cold. The
  width is 2.
* The PD driver, sized for 100 fF, drives about 150 fF. A bitline that had rested 25 us
  ended the PD pulse 100 mV above one read back-to-back at ss_cold, and the data-side DAC
  leg, whose drain follows the bitline, carried 1 % more current when EQ fell (vbref_gap
  1.02 %, replica_erase 0.99 %). The driver is 1.5 times wider, which gave 0.47 % and
  0.55 %. Widening the EQ, ISO and REN drivers as well gave 0.68 % and 0.53 %.
* The shielded storage node leaves the aged '1' larger against the replica, so the trim
  window at 1.8 V and 27 C ran from code 2 to 15 at the ss and fs processes, where code 15
  passed and the upper failing edge lay outside the range (sense_margin's search with the
  first three changes, three samples at ss_cold, four at fs_cold; 2 to 10 at tt). A diode of 40 units, so that a unit carries 3/20 of the replica current, gives
  2 to 8 at tt, 2 to 11 at ss and fs and 2 to 7 at sf and ff. The tail's four units carry
  35 % more current with it, and in ten paired mismatch samples at ss_cold the trip's sigma
  rose from 0.51 to 0.55 sixth (sense_margin, ``--samples 10``).

With all four, sense_checks gave latch_min 0.375 and 0.371 uA, vbref_gap 0.32 and 0.60 %,
replica_erase 0.11 and 0.45 % and priming 0.055 % at fs_cold and ss_cold, refresh_restore
0.775 V at fs_cold and read_access 9.17 ns at ss_cold. The planted fault
``sae_slope_length_typo``, a channel length of 5 um typed for the SAE pfet's 0.5, reads
latch_min 0 uA at fs_cold and is caught by latch_conducting (sense_checks on the patched
copy). It replaces ``equalizer_gates_swapped``, whose patch of the sense amplifier's
schematic no longer reaches the simulated column.

The whole run of both configurations through ``.ci/run`` then gave, on the extracted
column:

.. list-table::
   :header-rows: 1

   * - Figure (whole run, extracted column)
     - tt
     - ss_cold
     - fs_cold
     - sf_hot
     - ff_hot
   * - macro_pattern bit errors, trim window and code
     - 0, 1 to 9, 5
     - 0, 1 to 12, 6
     - 0, 1 to 12, 6
     - 0, 1 to 7, 4
     - 0, 1 to 7, 4
   * - trip_sixths mean, sigma (30 samples)
     - 2.89, 0.54
     - 2.34, 0.69
     - 1.41, 0.70
     - 2.39, 0.53
     - 2.33, 0.42
   * - latch_min (uA), vbref_gap (%), replica_erase (%)
     - 2.10, 0.07, 0.08
     - 0.371, 0.60, 0.45
     - 0.375, 0.32, 0.11
     - 1.47, 0.20, 0.23
     - 4.37, 0.12, 0.09
   * - refresh_restore (V), restore_fraction
     - 0.977, 1.16
     - 0.807, 1.16
     - 0.775, 1.17
     - 0.915, 1.06
     - 1.162, 1.07
   * - cycle_idle (ns)
     - 11.58
     - 18.22
     - 15.62
     - 14.81
     - 8.59

read_access is 9.17 ns at ss_cold (8.57 ns for a '1'), column_access the same in
``signoff/column.toml``, retention at ff_hot 566 us at 1.62 V and 800 us at 1.98 V,
priming 0.055 % at fs_cold and vbref_gaps_fs_hot 0.081 %. read_energy is 13.04 pJ a word
(timing block 3.65, columns 8.49, reference 0.58, row 0.32 pJ) and a refresh 17.24 pJ at
tt, against 9.87 and 12.60 pJ on the schematic with the first cut's estimates. The drawn
control wires add about 1 pJ to the timing block's share and the longer bitlines and latch
nodes about 1.9 pJ to the columns'. The trim window's lowest passing code is 1 on the column
with the real timing block and 2 in sense_margin's reduced deck, which drives the column
with the timing block's edges taken at the corner.

trip_centred stays missed at fs_cold, where the trip sits low in its window after the trim
at 1.8 V and 27 C. A '1' held at 0 C loses less than one held at 27 C, so at fs_cold the
aged '1' is larger against the replica current than at the trim. The row was missed in
each of three versions:

.. list-table::
   :header-rows: 1

   * - Version
     - fs_cold mean, sigma
     - Mean less 3 sigma
     - Run
   * - first trim span, pfets of 4/0.25 (schematic)
     - 1.5 sixths
     - -0.42
     - whole run
   * - pfets of 12/0.5, regeneration tail (schematic)
     - 1.46, 0.59
     - -0.31
     - whole run
   * - drawn column, mirror 1:6, diode of 40 units (extracted)
     - 1.41, 0.70
     - -0.68
     - whole run

The larger sigma of the last version follows the tail's 35 % more current. The drawn sense
amplifier's remaining coupling asymmetry (DR-38) lowers the fs_cold trip too. In a scratch
copy whose benches added the missing coupling to the extracted netlist (ISO to XB 0.12 fF,
EQ to X 0.18 fF), ten paired samples at fs_cold moved from a mean of 1.43 and a sigma of
0.60 sixth to 1.56 and 0.54, and the search found the window 3 to 12 instead of 2 to 11.
With 1 fF more on RBL as well, so that both bitlines carry the same, they gave 1.59 and
0.56, a mean less 3 sigma of -0.09 (sense_margin, ``--samples 10``). The extra bitline
capacitance alone moved the mean by 0.01. Drawing the ISO and EQ inverters symmetrically is
therefore the next attempt at this row.

Trim-search logic and model
---------------------------

rtl/trim_search.sv issues one macro command in every cycle, because every rising CLK edge
starts a cycle. Priming and the 25 us waits are reads of row 0, which leave the stored data
to age. Its outputs to the macro come from registers on the falling edge, half a cycle from
the rising edge that registers them in the macro. A rising-edge launch would have left only
the flip-flop's clock-to-output delay against the macro's 0.2 ns hold on WE. Q is compared
at the rising edge after each read, since the macro holds it until the next read. Yosys
(read_slang, synth) maps it to 73 flip-flops and about 320 gates.

rtl/bogbean_latch_model.sv holds each storage level as a real number. A level decays by
dV/dt = -I_LEAK0 exp(V / V_LEAK) / C_SN, solved in closed form from the last write to each
read. During a read the storage node rises with the read device's source as RWL opens, by
V_BOOST_ZERO at 0 V and V_BOOST_ONE at the written '1', taken linearly between. The read
current at that level is I_SPEC ln(1 + exp((V - V_TH) / (2 n U_T)))^2, the reference is
UNIT_RATIO of the replica's current for each DAC unit, and a bit reads '1' when the cell
current and the data-side units exceed the code's units and the column's offset current
G_MN v_osn + G_MP v_osp. From EQ's fall the current difference I grows the latch split as
(I / G_M)(exp(t / tau) - 1), with tau = (C_X + C_BL) / G_M while the column path is closed
and C_X / G_M once ISO falls. Q follows the later of the decision (a split of VDD / 2) and
QLE's rise, after the output stage's delay. Every cycle adds its supply energy, a share for
the timing block, row driver and reference column and one for each column by its bit, and
leakage adds P_LEAK over time.

The model bench (``benches/model.py``, bench model) takes every parameter from simulations at
the corner, through the corner's header and the supplied netlist:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Simulation
   * - T_RWL, T_EQ, T_ISO, T_QLE, V_ONE, V_REPLICA, V_BOOST_ZERO and V_BOOST_ONE, UNIT_RATIO,
       G_MN, G_MP, the cycle energies and P_LEAK
     - column_top with the real timing block, row driver and reference column and its supplies
       split by block: six priming reads, a write of each data, reads of each data after the
       other at code 7, a refresh of each, and 1.2 us idle. Values at 50 ps before EQ falls in
       the read of the '1'. Energies of the macro are the other blocks' share once and the
       column's sixteen times
   * - I_SPEC, V_TH, N_SLOPE
     - the extracted column, static, with the first cell's storage node swept by a source, RWL
       high and RBL held at its level when EQ falls; a fit in the logarithm of the current
   * - I_LEAK0, V_LEAK
     - the same with RWL low and the precharge on, the leakage out of the node
   * - C_SN, C_X, C_BL
     - the same, AC at 100 MHz with the node held at its written or trip level, the latch node
       with the column path open and closed
   * - sigma of v_osn and v_osp
     - 32 instances each of the latch nfet and pfet, diode-connected at the latch current with
       mismatch switched on, times the square root of two for a pair
   * - T_OUT_ONE, T_OUT_ZERO
     - the output latch and Q buffer (the schematic sense amplifier, because the drawn column is
       flat) from QLE's rise to Q under the pin load, with the latch nodes already split

The model then runs in Icarus (``benches/model/model_tb.sv``) with column offsets drawn
from those sigmas with a fixed seed. It reads a '0' after a '1' and a '1' after a '0' at
code 7 for its access time, runs the trim search of rtl/trim_search.sv, refreshes all sixteen
rows every 25 us for four intervals, all '1' and checkerboard, and prints the first misread
time with refresh intervals doubling from 25 us to 6.4 ms. The bench takes about 45 CPU-seconds
a corner, 30 of them in the column_top run.

The first version read the cell's current at its stored level. At tt the window of the
model's own equations then ran from code 3 to 6, against 1 to 9 on column_top, and at
ff_hot the model misread a fresh '1' at code 7, which column_top read. The storage node
sits 0.125 V above its stored level when EQ falls at tt (0.171 V at ff_hot), because it
follows the read device's source up through the gate capacitance as RWL opens, so a '1'
drew 12.4 uA, not 7.7. With the rise taken from the same column_top run the window is 4 to 8
at tt and the model's access time is within 5.4 % of column_top's (model bench, ``signoff
sim`` at tt, extracted column).

Figures of the model bench by corner (``signoff sim signoff/bogbean.toml model``, each
corner alone, extracted column and the model):

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, column_top / model (ns)
     - Trim code, window
     - Model retention (us)
     - Retention power (uW)
   * - tt
     - 5.38 / 5.09
     - 6, 4 to 8
     - 5906
     - 11.49
   * - ss_cold
     - 8.96 / 7.99
     - 8, 4 to 12
     - 50161
     - 7.53
   * - ff_hot
     - 3.89 / 3.69
     - 5, 3 to 7
     - 456
     - 31.10
   * - sf_hot
     - 7.39 / 7.05
     - 5, 3 to 7
     - 162
     - 10.15
   * - fs_cold
     - 7.52 / 6.98
     - 9, 5 to 13
     - 100056
     - 7.55

The trim search on the model runs at the corner's own supply and temperature, not at 1.8 V
and 27 C, and every column carries its own offset, so its codes differ from those of the
transistor benches' nominal search. The retention power at tt, 11.49 uW against the
specification's 7 uW, is sixteen refreshes of 17.7 pJ every 25 us and 0.17 uW of leakage, so
it follows refresh_energy. The model's retention at ff_hot and 1.98 V, 456 us, lies under
the 800 us of the retention bench, since the model decides from the current when EQ falls
without the latch's own systematic offset.

Retention-mode power is sixteen refreshes every 25 us and the idle leakage, so it moves with
refresh_energy alone, at 0.64 uW a pJ. The five earlier versions whose refresh energy
read_energy measured on the schematic (14.8, 12.90, 13.53, 11.46 and 12.60 pJ) would give
9.6, 8.4, 8.8, 7.5 and 8.2 uW with the 0.17 uW of leakage measured now. These are arithmetic
on those figures, not model runs, and none reaches 7 uW. The drawn column's 17.24 pJ gives
11.2 uW by the same sum, against the model's 11.49 uW from column_top's 17.68 pJ.

The model fault ``replica_write_length_typo`` types the replica cells' write devices 5 um
long instead of 0.5 um, the line copied into all four cells. The replicas are then written to
0.55 V at tt, the model's window runs from code 9 to 15, where the search raises its edge
flag, and at ss_cold, with the replicas at 0.36 V, no code passes and it raises its fail
flag, so model_trim fails at both (``signoff sim`` at tt and at ss_cold in a patched copy of
commit 9457ad3).

The stock OpenROAD flow routes it on sky130hd with no violation (``signoff sim`` of
logic_flow, 2.5 minutes on one core). With the slow and fast cell libraries as its corners
and 5 % derates, the worst setup slack is 3.89 ns at the slow corner and the worst hold
slack 0.29 ns at the fast corner. The constraints
take Q 12 ns after the edge, behind the close of QLE at 10.6 ns at ss_cold, and ask the
outputs to be valid 2 ns before the macro's edge and held 0.2 ns after it.

logic_bench passes its six cases (``signoff sim`` of logic_bench). With the planted fault
``search_halves_not_swapped`` the weak '1' in row 12 is never written, the search returns
code 6 instead of 5, and logic_bench counts one failure. An earlier version of the weak
cell leaked 60 times more than the others and failed every code, which tested the fail flag
rather than the swapped sweep, so it leaks 4 times more.

Energy
------

read_energy at tt on the schematic, with each block's share from its own supply:

.. list-table::
   :header-rows: 1

   * - Version
     - Word read (pJ)
     - Timing, columns, reference, row (pJ)
     - Refresh (pJ)
   * - first cut
     - 12.3
     - 3.7, 7.3, 0.95, 0.21
     - 14.8
   * - timing block with WCLK, decision-timed REN, RWL and ISO, no gate-load capacitors
     - 10.05
     - 2.79, 6.37, 0.68, 0.21
     - 12.90
   * - with the bitlines resting under VDD, MS 0.42/0.9, the reset reference and the
       four-unit tail
     - 10.84
     - 2.57, 7.56, 0.49, 0.21
     - 13.53
   * - with footed sense output inverters and MS 0.42/1.2
     - 8.56
     - 2.57, 5.36, 0.42, 0.21
     - 11.46

The second step raised the columns' share because the four-unit tail conducts through the
bias phase and the data-side leg adds two units of current. A probe of one column's
devices on VDD (column_top, tt, code 7) then showed 487 fJ in a '1' read and 357 fJ in a
'0' read, of which the latch pfets took 265 and 174 fJ and the unfooted sense output
inverters 126 fJ. After the third step the column draws 350 and 223 fJ, 232 and 152 fJ of
it in the latch pfets, which carry the cell, reference and tail currents from RWL's rise to
the decision and then charge the rising latch node. The pfets of 12/0.5 that the offset
needs add to the last part. read_energy and refresh_energy stay open.

Crossings
---------

sense_checks, the shortest bench of the column and the reference, was run once outside
signoff at the crossings of the specification's ranges, through the bench's own entry point
with the corner's model header. The MIM capacitor and the wiring follow the res and cap
corners of the kit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - latch_min_ua
     - eq_hold_mv
     - vbref_gap_pct
     - priming_pct
     - replica_erase_pct
   * - fs, 1.62 V, 70 C
     - 0.395
     - 12.9
     - 0.060
     - 0.0045
     - 0.041
   * - ff, 1.98 V, 0 C
     - 3.60
     - 2.2
     - 0.093
     - 0.0018
     - 0.042
   * - ss, 1.62 V, 70 C
     - 0.520
     - 14.8
     - 0.021
     - 0.0053
     - 0.056
   * - ss, 1.62 V, 0 C, low resistance and capacitance
     - 0.337
     - 6.6
     - 0.309
     - 0.019
     - 0.323
   * - ff, 1.98 V, 70 C, high resistance and capacitance
     - 3.44
     - 3.2
     - 0.031
     - 0.010
     - 0.082

These runs had the latch pfets of 4/0.25 and the reset reference. With the earlier
reference, whose mirror was held by switches, the crossing of slow nfets with 70 C gave
1.55 % on vbref_gaps and 1.58 % on replica_erase, because the held nodes leaked. The reset
reference mends it, and the case is kept as the project row vbref_gaps_fs_hot. The trim
search gave the same window at each crossing as at its process corner.

The row driver and write driver testbenches (``benches/blocks/row_driver_tb.sp`` and
``write_driver_tb.sp``, each with its own loads) were run by ngspice at three crossings with
the corner, temperature and supply changed in a scratch copy. Every line and every edge
passed their own checks:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Row driver, worst RWL on and off (ps)
     - Worst idle word line (mV)
     - Write driver, CLK to WBL rise and fall (ps)
     - Write driver failed checks
   * - fs, 1.62 V, 70 C
     - 303, 314
     - 0.9
     - 482, 460
     - 0
   * - ff, 1.98 V, 0 C
     - 195, 204
     - 0.9
     - 277, 274
     - 0
   * - ss, 1.62 V, 70 C
     - 356, 368
     - 0.8
     - 578, 543
     - 0
   * - tt, 1.8 V, 27 C, for reference
     - 254, 266
     - 0.8
     - 384, 373
     - 0

Neither block has a resistor or capacitor of the kit, so the MIM and wiring corners do not
reach them.

timing_edges, with the drawn wire of sixteen columns on every output, was run by ``signoff
sim`` with ``--at temp`` at the same three crossings. cycle_idle was 15.15 ns at fs, 1.62 V
and 70 C, 7.93 ns at ff, 1.98 V and 0 C and 18.37 ns at ss, 1.62 V and 70 C, against 18.22 ns
at ss_cold, and WCLK clocked no register outside writes at any of them. The timing block has
no resistor or capacitor of the kit either.

Corners
-------

Figures of a whole ``signoff run`` through ``.ci/run`` on a clean clone, on the schematic,
except sense_margin at sf_hot, which comes from ``signoff sim`` after the fix below, at
each corner with the code
that the trim search found at the corner's process, 1.8 V and 27 C (trim window 2 to 12,
and 2 to 13 at sf_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - fs_cold
     - sf_hot
     - ff_hot
   * - bit_errors (macro_pattern)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch_min_ua (sense_checks, code 7)
     - 1.68
     - 0.251
     - 0.302
     - 1.15
     - 3.94
   * - eq_hold_mv
     - 2.5
     - 3.4
     - 4.6
     - 2.6
     - 2.0
   * - vbref_gap_pct
     - 0.12
     - 0.66
     - 0.45
     - 0.05
     - 0.02
   * - replica_erase_pct
     - 0.007
     - 0.69
     - 0.45
     - 0.002
     - 0.06
   * - refresh_restore_v (V)
     - 0.986
     - 0.810
     - 0.784
     - 0.926
     - 1.174
   * - restore_fraction
     - 1.10
     - 1.13
     - 1.15
     - 1.09
     - 1.06
   * - trip_sixths, mean and sigma (sense_margin, 30 samples)
     - 2.52, 0.46
     - 3.00, 0.77
     - 1.50, 0.64
     - 3.23, 0.50
     - 3.05, 0.35
   * - cycle idle (ns, timing_edges)
     - 11.3
     - 17.8
     - 14.5
     - 15.3
     - 8.4

read_access is 8.43 ns at ss_cold, retention 367 us at 1.62 V (whole run) and 519 us at
1.98 V (``signoff sim`` of retention after a fix to the printed precision, below),
priming 0.19 % at fs_cold, vbref_gaps_fs_hot 0.035 %, and pmos_decision 4.5 uA at fs_cold
and 5.1 uA at ss_cold. A refresh restores more than a write because it starts from the
preset level rather than 0 V, so restore_fraction exceeds 1. read_energy is 9.87 pJ and a
refresh 12.60 pJ at tt.

The edges that changed with the regeneration tail, in ns after the rising CLK edge
(timing_edges, whole run):

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - ss_cold
     - ff_hot
   * - EQ fall
     - 3.35
     - 5.19
     - 2.51
   * - QLE rise, fall
     - 5.31, 6.63
     - 8.35, 10.61
     - 3.96, 4.85
   * - WBEN rise, fall in a refresh
     - 5.72, 9.87
     - 8.97, 15.77
     - 4.24, 7.23
   * - WWLEN rise, fall in a refresh
     - 6.32, 8.93
     - 9.86, 14.20
     - 4.70, 6.56

In that run retention at 1.98 V and sense_margin at sf_hot gave no figure: ngspice printed
time with eleven digits, and two steps of a long hold printed the same time, which the
reader refuses. Time is now printed with sixteen digits.

In that run trip_centred was missed at fs_cold. The search then centred the code in the
window at 1.8 V and 27 C, and at 1.62 V and 0 C the fs trip sat at 1.5 sixths, so the mean
less three sigma reached -0.42 (see Mismatch sweep for the trim at 1.62 V and the longer DAC
units).


Mismatch sweep
--------------

``sweeps/macro_mismatch.toml`` holds the whole macro's checkerboard and inverse patterns to
0 bit errors on single dies with mismatch, two samples at ss_cold and two at fs_cold (row
macro_mismatch). A sample costs two to two and a half hours of CPU time, so CI does not run the
configuration. ``make mismatch`` runs it and writes ``doc/records/macro_mismatch.txt``,
failures included. Every figure of the sweep comes from the sixteen extracted columns on
transistors with mismatch, with the timing block, row driver and reference column as
schematics.

A sample is one die. Every deck of the bench includes the sample's header and the supplied
netlist with its instances in the order that ``decks.macro_top`` gives, so every deck draws
the same mismatch. In two decks of one die that differed only in their ladder levels, the
aged '1' of every column read within 0.2 % of the same current and the far smaller aged '0'
within 1 %. The bench, ``benches/macro_mismatch.py``, takes three steps on the die.

1. The production trim, at the corner's process, 1.62 V and 27 C. A quick window first: the
   whole macro writes 0xFFFF into row 0 and 0x0000 into row 1 back to back, makes six
   priming reads, holds 25 us with WBL at 0 V and reads both rows at every code from 0 to 15
   in one run; a code passes when all sixteen bits of both rows read back. Then the search of
   the trim-search logic (see Trim procedure in the datasheet): six priming reads of row 0,
   all-'1' written into rows 0 to 7 and all-'0' into rows 8 to 15, 25 us with WBL at 0 V,
   every row read at a code, and the same with the halves swapped. Its 512 reads a die do
   not fit the sweep's time, and only its lowest and highest passing codes set its result,
   so its first deck reads every row in both sweeps at the quick window's edge codes and the
   codes on either side of each, and further decks, three in all at most, read outward from
   a passing end or across the gap between a failing end and the nearest passing code, until
   the code beyond each end has failed or lies outside 0 to 15. A code left out is held for
   its sixteen cycles, so every read comes as long after its write as in the logic's search;
   the logic fills the 25 us with reads of row 0, and the deck holds. The passing codes are
   taken as contiguous beyond each end, so no code further out is read. The code applied is the midpoint of
   the lowest and highest passing codes, rounded up, as the logic gives it, and a sample in
   which no code passes gives no figure. The quick window is printed beside it.
2. The pattern: macro_pattern's program at the corner's supply and temperature with the
   die's code. Every wrong bit of the two refresh passes and the two read passes counts,
   and an output left between 30 % and 70 % of VDD counts as wrong.
3. The trip of each column at the corner and code, in sixths of that column's own window
   from its aged '0' current to its aged '1' current.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - two_row_low, two_row_high, two_row_code
     - quick window of one aged all-'1' and one aged all-'0' row, and its midpoint, rounded up
   * - search_codes_read
     - codes at which the search read every row in both sweeps (each code's errors are in the
       sample's ``command.log``)
   * - trim_low, trim_high, trim_code
     - lowest and highest codes that pass the search, and the code applied, their midpoint
       rounded up
   * - bit_errors
     - wrong bits over the four passes of the pattern
   * - zero_as_one, one_as_zero, undecided
     - the same, by kind
   * - failing_columns
     - columns with at least one wrong bit (the list is in the sample's ``command.log``)
   * - trip_mean_sixths, trip_sigma_sixths
     - mean of the sixteen trips, and their standard deviation about that mean with n - 1
   * - trip_lowest_sixths, trip_highest_sixths
     - lowest and highest trip of the die
   * - trip_bracket_sixths
     - widest trip bracket of the die

Each column's aged currents, trip, bracket and number of reads go to ``trips.csv`` in the
sample's folder.

The trip decks start from power-up with every storage node of rows 2 to 15 preset by
``.ic``, each cell at a level of its own. Six priming reads, a write of 0xFFFF into row 0, a
write of 0x0000 into row 1 and a 25 us hold with WBL at 0 V follow. Then row 1, row 0 and
row 1 are read, which gives the '1' after a '0' and the '0' after a '1', and the ladder
rows are read upward from row 2. The current of each read is that of the cell's read device
50 ps before EQ falls, and the decision is that column's Q. The first read after the hold is
left out. The coarse deck places the same ladder in every column: row 2 at 0.3 V under the
nominal aged '0', rows 3 to 14 at 0.25 to 4.5 sixths of the nominal window and row 15 at
VDD. The nominal window, the static current against storage level and the shift of the
storage level at the read come from sense_margin's nominal light deck at the corner and
code. A trip that no cell of the ladder brackets, such as a column that reads '1' with its
cell near no current, stops the sample with the reason.

The coarse rungs landed 0.1 to 0.3 sixth under their aims, and cells at one level differed
by up to 0.3 sixth, so the finer decks place each cell by what its own read showed. A
cell's offset is its preset level less the nominal static level for the current that it
gave. Its middle value over the sixteen cells of a coarse row grew with the current, from
-47 mV at 0.4 sixth to -74 mV at 4 sixths (ss_cold sample 2, code 7), and the cells of one
row spread by about 9 mV about it. The coarse rows read between 0.25 and 6 sixths give this
profile, and each cell keeps its own excess over the profile from its latest read in that
range, or the middle excess of its column without one. Thirteen rungs go evenly through each
column's bracket, and row 2 stays at the lowest coarse level, so that every read near a trip
follows a ladder read. Finer decks are run until every bracket is a quarter of a sixth or
narrower, three at most. Cells placed by their own offsets alone, without the profile,
bunched at the top of the bracket, and that sample needed two finer decks, where the
profile closed 15 of its 16 brackets in one.

In the whole macro the decision is not strictly monotone in the current taken this way.
At fs_cold sample 1, code 7, fourteen rungs placed within the coarse bracket crossed over
in 13 of the 15 columns that had a bracket, by up to 0.27 sixth, and the same cells read
again with a read of the all-'0' row before each of them crossed over alike. The rung read
first after the aged rows read '1' up to 0.26 sixth under the highest '0' of the other rows
in five columns, which is why row 2 now holds the lowest level. Reads that cross over
within half a sixth are taken as the balanced latch, the bracket is then the band from the
lowest '1' to the highest '0', and the trip is the middle of the bracket. ss_cold sample 2
at code 7, measured once with two finer decks placed without the profile and once with one
placed by it, gave trips that differed by up to 0.27 sixth in a column, a mean of 2.67 against 2.60 and a
sigma of 0.82 against 0.88, so a column's trip holds to about a quarter of a sixth and the
die's figures to less.

Before the changes below, the sweep's dies misread stored '0's as '1' and no '1' as '0'. They
were trimmed at 1.8 V and 27 C, which gave code 6 on every die, with the window 3 to 10 on all
but ss_cold sample 3 (3 to 9).
fs_cold samples 1 and 2 ran through ``signoff sim`` of the sweep at commit 26e3c5c, and the
others through the bench's own entry point with signoff's header and netlist of that sample.
ss_cold sample 2 had six reads between the two writes of its trim search and trip decks,
because with the column clock of then some of its registers took the next write's data
(below), and it placed its finer ladders without the profile. ss_cold sample 3 had the same six
reads between its writes.

.. list-table::
   :header-rows: 1

   * - Sample
     - bit_errors
     - Columns with a wrong bit
     - Trip
     - CPU time
   * - fs_cold 1
     - 138
     - 0, 1, 3, 4, 5, 6, 8, 12, 13
     - column 0 reads '1' down to 17 nA, so no figure
     - 40.9 minutes
   * - fs_cold 2
     - 36
     - 3, 5, 9
     - column 3 reads '1' down to 5.6 nA, so no figure
     - 42.8 minutes
   * - fs_cold 3
     - 84
     - 0, 2, 3, 4, 6, 7, 9, 13
     - columns 9 and 13 read '1' down to 5.4 and 21 nA, so no figure
     - 44.5 minutes
   * - ss_cold 2
     - 9
     - 3
     - mean 2.10, sigma 0.75, lowest 0.46 (column 3), highest 3.36, brackets 0.14 wide at most
     - 61.2 minutes, two finer decks
   * - ss_cold 3
     - 1
     - 9
     - mean 1.58, sigma 0.94, lowest 0.53 (column 9), highest 3.53, brackets 0.15 wide at most
     - 52.3 minutes, one finer deck

The coarse decks of the three fs_cold dies place the misreads. Every column whose coarse trip (the
middle of its coarse bracket) lay under 0.76 sixth misread a '0' in the pattern, every
column above 1.02 sixths read every bit, and of the ten in between five misread. A '0' of
the pattern is read after a '1' in its own column, while the ladder reads near a trip follow
a lower rung, so a trip of about one sixth on the ladder is where the pattern's '0' after a
'1' starts to fail.

At ss_cold samples 2 and 3 the column with the die's lowest trip is the one that misread
(0.46 and 0.53 sixth). The next lowest read every bit, column 8 at 1.02 sixths in sample 2
and columns 13, 4 and 3 at 0.59 to 0.75 sixth in sample 3.

The trim sets the code where a die's columns read both data at 27 C, and the DAC unit then
moved against the cell's aged '1' on the way to the cold corners. From 1.8 V and 27 C to
1.62 V and 0 C the unit's share of the aged '1' fell by 27 % at fs. Three causes were found
in column_top probes of the model bench's deck with the mirror and leg currents saved:

* The diode's devices were wider than the legs' units, so the legs' share moved with process
  and temperature (see Reference).
* The mirror output switch left the output pfets near the edge of saturation at 0 C, and the
  mirror gain fell by 13 % (see Reference).
* The cell's '1' current rises against the replica's as the supply falls. The replica is read
  while RWW still drives its storage node, so it lacks the rise that the array cell's node
  makes as its read device opens (0.08 to 0.17 V), and the share of that rise grows as the
  overdrive shrinks. Trimmed at 1.8 V, the nominal trip at fs_cold lay at 1.28 sixths
  against 2.49 at fs, 1.8 V and 27 C (sense_margin, nominal, light deck).

Two attempts did not help. DAC units of 0.84/0.5, twice the gate area, with a diode of 80
such units and two replica cells to keep VBREF's charging, left the sigma of trip_sixths at
fs_cold at 0.76 over 40 samples against 0.73 over 44 for the drawn column, and at 0.73 over
12 against 0.74 over 15 with the present reference (sense_margin, ``signoff sim`` with the
extracted column's netlist widened in a scratch copy). The trips of each sample moved
together by about 0.3 sixth, so the units' own spread is not what sets that sigma. A diode of
the DAC's own unit with the trim still at 1.8 V left the nominal fs_cold trip at 1.27 sixths.

The trim now runs at 1.62 V, the low end of the supply, and its midpoint is rounded up. The
nominal trip then lies at 2.53 sixths at fs_cold, 2.98 at ss_cold, 2.92 at ff_hot, 2.57 at
sf_hot and 2.53 at tt with the midpoint rounded down (sense_margin, nominal, light deck, the
present reference). Rounding up adds a code wherever the window holds an even number of codes.

Trimmed at 1.62 V, ss_cold samples 1 and 2 found no passing code: the all-'1' row held -0.10
to -0.15 V in column 5 of one die and in columns 4, 6 and 9 of the other. Those columns'
registers had taken the next write's '0', because WCLK rose 0.39 ns after CLK at ss_cold and
the drawn register then held D for 0.45 to 0.50 ns, against D's change 0.5 ns after the
edge. WCLK now rises 0.20 ns after CLK at ss_cold (see Timing, row driver and write path).
The light deck's trim search settled VBREF with three reads, which left it 18 % low at
1.62 V, so that search gave windows up to code 15 at fs and ss. It now settles with six reads
at code 15, because a code change just before the first read kicked VBREF by 6 mV at the end
of the last settling read.

With the diode of units, the lvt mirror switch, the trim at 1.62 V rounded up and the faster
WCLK, the dies of the sweep read every bit (``make mismatch`` at commit d707a65; its record
has since been replaced by the run below, and git holds it).
The reference column now has 32 more devices, which come before the columns in the order of
the mismatch draws, so a sample number names another die than it did before.

A second draw of two dies fails on one of them (``signoff sim`` of the sweep with
``--seed 7``, samples 70001 and 70002, at commit 26ed792, recorded in
``doc/records/macro_mismatch_seed7.txt``, which ``make mismatch`` now writes as well, and
since replaced by the run below). Die
70001 trims to the window 3 to 5 at fs and 3 to 6 at ss, codes 4 and 5. At both cold corners
its column 2 reads the aged '1' of row 7 as '0' in the refresh pass of the inverse pattern,
which writes the '0' back, so the read pass after it gives the second wrong bit. Column 2 is
the die's highest trip, 4.44 sixths at fs_cold and 5.75 at ss_cold, against the die's means
of 2.29 and 3.37 with sigmas of 0.95 and 1.00. A trip is measured against the column's own
row 0, so how far row 7's aged '1' lies under row 0's was not measured. Die 70002 reads every
bit at codes 6 and 6, with its lowest trips at 0.53 and 0.60 sixths. Over the eight samples
run, the columns' sigma about each die's mean is 0.74 to 1.08 sixth, so the six sixths of
the window hold about plus and minus three sigma with no room for the die's own shift or
the trim's step of about one sixth.

The one-column deck of sense_margin now misses at fs_cold on the other side. The nominal
column's window at fs, 1.62 V and 27 C is 3 to 10, whose midpoint rounds up to code 7, and
at code 7 its 30 samples place the trip at a mean of 3.55 sixths with a sigma of 0.876, so
trip_centred reaches 6.18. Sample 24 trips at 6.05 sixths, above its own aged '1', and reads
that '1' as '0' (``signoff sim`` of sense_margin at fs_cold of commit 09f3fc5, the same
figures as its CI run). A code moves the trip by about one sixth at fs_cold. That deck's
own trim search finds one code more at fs than the search on column_top with the real
timing block (2 to 10, code 6, macro_pattern in the CI run of cd042d6). At code 7 the
deck agrees with the whole macro: macro_mismatch's trip decks, run alone on a nominal die
at fs_cold and code 7 with the nominal corner header of that CI run (commit 27c73fa), placed
all sixteen trips at 3.59 sixths. The sweep's fs_cold sample 1, trimmed on itself to code
7, places its columns' mean at 2.29, 1.3 sixths under the nominal die. The mean of sixteen
columns with a sigma of 0.9 spreads by about 0.22 sixth, so most of that shift is common to
the die; which device sets it has not been found. The one-column deck takes the nominal
code at every sample, where a die's own trim would see its outlying columns, so its misread
is of a column that a die's trim has not placed. sample_reads and trip_centred stayed open
items at fs_cold until the longer DAC units below.

The column's offset, group by group. To find which devices set the column trips' spread,
sense_margin's deck was run at fs_cold on its 30 samples with the threshold draw of every
device outside one group divided by 10^6. The kit divides a device's draw by the square root
of its instance parameter mult, which sets nothing else, so mult=1e12 was added to those
instances in a scratch copy of each sample's netlist from ``signoff sim`` of commit e5797af
(extracted column, nominal reference column):

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Sigma of trip_sixths
   * - every device
     - 0.876
   * - latch pfets
     - 0.540
   * - latch nfets
     - 0.496
   * - DAC legs, the data-side leg with them
     - 0.563
   * - the sixteen cells
     - 0.238
   * - tail, equalizer, column path, pre-discharge, outputs
     - 0.002 or less

For each sample, the sum of the four groups' shifts from the nominal trip matched its trip with
every device to 0.12 sixth (standard deviation over the 30 samples), so the shares add. Sizes
were then changed in the same scratch netlists, so each sample kept its draws. A group's share
after a change is the coefficient of a least-squares fit of each sample's trip on the four
groups' shifts:

.. list-table::
   :header-rows: 1

   * - Change
     - Sigma, mean
     - Result
   * - latch nfets 4/1, four times the area
     - 0.888, 2.91
     - the nfets' share fell to 0.57 of itself and the pfets' rose by 12 %
   * - latch pfets 24/0.5, twice the area
     - 0.845, 2.41
     - the pfets' share fell to 0.70 of itself and the nfets' rose by 25 %
   * - both of these
     - 0.865, 2.61
     - no gain, code 8
   * - latch pfets 12/1 or 24/1
     - no figure
     - 18 of 30 samples (12/1) and the nominal column (24/1) found no passing code; why was not
       looked into
   * - QLE 0.5 or 1 ns later
     - 0.883, 0.884
     - no change, so at fs_cold the latch has split when QLE opens
   * - DAC units 0.42/1 in the column and the diode, the other columns' VBREF load unchanged
     - 0.770, 3.22
     - the legs' share fell to 0.49 of itself
   * - the same with the other fifteen columns' leg gates doubled too
     - 1.005 over 24 samples, 4.52
     - code 9, 6 misreads, 6 samples with no figure; twice the leg gates on VBREF with the
       mirror of six outputs, so the next change doubled the mirror
   * - DAC units 0.42/2, the other columns' load unchanged
     - 0.685 over 27 samples, 2.88
     - 3 samples with decisions not monotone in the current
   * - DAC units 0.42/1 and a mirror of twelve outputs into a diode of 80 units, with the
       whole load
     - 0.666, 2.60
     - ss_cold 0.674, tt 0.439, ff_hot 0.403 with the same change, no misread

Larger latch pfets raised the nfets' share and larger nfets the pfets', and longer pfets
found no code, so a smaller latch offset needs the latch and its timing sized again together,
at a cost in read energy on top of the 6 um2 pfets. The DAC's share could be
cut alone. Every unit, in the legs, the data-side leg, the tail and the reference diode, is
now 0.42/1, and the reference mirror has twelve outputs into a diode of 80 units, so a unit
still carries 3/20 of the replica current and the mirror's charging current has doubled with
the leg gates on VBREF. The trim DAC was redrawn with the largest leg across the column's
width, and the tail between the reset and the SAE switch. ``signoff sim`` of sense_margin at
commit c378106, on the drawn and extracted column, 30 samples a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (window)
     - Sigma (before)
     - Trips
     - Mean and 3 sigma
   * - tt
     - 6 (2 to 10)
     - 0.442 (0.546)
     - 2.37 to 4.16
     - 2.00 to 4.65
   * - ss_cold
     - 7 (2 to 11)
     - 0.564 (0.836)
     - 1.44 to 3.80
     - 1.04 to 4.42
   * - fs_cold
     - 7 (3 to 11)
     - 0.656 (0.876)
     - 0.96 to 3.75
     - 0.46 to 4.39
   * - sf_hot
     - 6 (2 to 10)
     - 0.401 (0.551)
     - 2.50 to 3.96
     - 2.08 to 4.48
   * - ff_hot
     - 6 (2 to 9)
     - 0.372 (0.460)
     - 3.71 to 5.23
     - 3.44 to 5.67

No sample misreads at any corner, so trip_centred and sample_reads hold at every corner. The
figures before are those of the same bench at commit e5797af. The drawn column gives less
spread than the scratch netlist at ss_cold (0.564 against 0.674).

The mean trip moved as well, from 3.57 to 3.32 sixths at tt, 3.25 to 2.73 at ss_cold, 3.55
to 2.43 at fs_cold, 3.59 to 3.28 at sf_hot and 3.96 to 4.56 at ff_hot. The trim still
centres the code at 1.62 V and 27 C, so with the longer units the trip moves further from the
window's centre between 27 C and the corners' 0 C and 70 C.

Where the drift comes from. A probe deck, not kept in the project, read an aged '1' and an
aged '0' at codes 5, 7 and 9 on nominal column_top (the extracted column, the reference column
and timing block as schematics) and took each current 50 ps before EQ fell, at each process at
the trim condition (1.62 V, 27 C) and at its corner (commit ec8969f). Without a latch offset the
trip lies where the cell current and the data-side leg balance the selected legs, and that
balance in sixths moved as the trips of sense_margin do. At code 7:

.. list-table::
   :header-rows: 1

   * - Process
     - Legs over the aged '1' current, trim condition to corner
     - Legs over the replica current
     - Balance in sixths
   * - fs, to 0 C
     - 0.713 to 0.641
     - 0.950 to 0.883
     - 3.00 to 2.67
   * - ss, to 0 C
     - 0.739 to 0.677
     - 0.949 to 0.869
     - 3.12 to 2.84
   * - sf, to 70 C
     - 0.824 to 0.913
     - 1.005 to 1.052
     - 3.53 to 3.91
   * - ff, to 1.98 V and 70 C
     - 0.879 to 1.288
     - 1.113 to 1.438
     - 3.77 to 5.48

The balance is taken from the read of the '1'; the read of the '0' gives 0.5 to 0.8 sixth more
at codes 5 and 7, because the legs then see a higher latch node.

* From 27 C to 0 C at fs the legs fell by 10 % against the aged '1'. A '1' written into row 3
  just before its read gave the replica 0.72 and 0.73 of its current at the two temperatures,
  so the replica follows a '1' of the array, and the aged '1' of row 0 read 0.961 and 0.997 of
  that one. A second probe wrote '1' into all sixteen rows after the priming reads: every
  storage level held within 1 mV over the 25 us, and row 0, written first, stood 9 mV (27 C)
  and 5 mV (0 C) under the others. So about 4 points of the 10 come from row 0's write, not
  from leakage, and about 7 lie between the replica and the legs. Of those, the diode fell
  from 0.936 to 0.883 of twelve replica currents: VBREF does not settle within a read. REND is
  on for about 4 ns, the mirror still gave 13 % (27 C) and 22 % (0 C) more than twelve replica
  currents when EQ fell, and VBREF drops by about 20 mV as REND falls, the level that the next
  read starts from. At ss the legs fell by 8 % against the replica, half of it in the diode. A
  scratch copy of the reference column with the replica read, the mirror and the diode held on
  through the deck kept the same fall of about 0.3 sixth at fs and ss, but its replica then
  fell by 7 % against the aged '1', so that run does not separate the causes.
* At ff and 1.98 V the drain switch XMDS carries 253 uA and leaves the diodes' drains at
  0.155 V, so the diodes run in triode, VBREF rises to 0.85 V and the saturated legs give 1.44
  replica currents at code 7. Twelve outputs into 80 units of 0.42/1 doubled the switch's
  current and raised the units' saturation voltage, which fits the longer units moving the
  ff_hot trip up; the reference as it was before that change was not probed. The same probe
  with XMDS four times as wide (10.08/1) in a scratch copy left the diodes' drains at 0.571 V
  at ff_hot, and the balance at code 7 went from 3.62 at ff and 27 C to 3.59 at ff_hot, against
  3.77 to 5.48 as drawn, while fs moved as before (2.95 to 2.68). Its off leakage over 25 us,
  which the switch's length is for, was not looked at.

The diode's lag in the first finding came from a mirror that started late (A late mirror,
below). The drain switch at ff_hot has not been changed.

The sweep at commit c378106 (``signoff run`` of the sweep and ``signoff sim`` of its second
draw with ``--seed 7``, three samples at a time each, records in ``doc/records/``): the
reference column has 46 more devices, which come before the columns in the order of the
draws, so every sample number names another die than before. Every die reads every bit at
ss_cold. At fs_cold die 1 (code 8) reads 5 stored '0's of columns 6 and 12 as '1', whose
trips are 0.28 and 0.45 sixth against the die's mean of 2.09, and die 70002 (code 6) reads 2
'0's of column 14 as '1'; dies 2 and 70001 read every bit. The sixteen columns' sigma about
each die's mean is 0.57 to 0.86 sixth over the eight samples, against 0.74 to 1.08 before,
and the dies' means lie at 2.09 to 2.73 sixths. A sample took 60 to 69 CPU-minutes. The macro's columns
still spread wider than the single columns of sense_margin, and the fs_cold dies' means sit
0.3 to 0.9 sixth under the window's centre, so the '0' side fails there as the '1' side did
before. macro_mismatch stays on ``signoff/pending``.

With the longer units the ff_hot trip rose above the 0.9 V top of refresh_restore's coarse
ladder, and in the CI run of commit eafc566 that bench found every level read '0' at ff_hot
and gave no figure. The ladder now reaches 1.2 V: ``signoff sim`` of refresh_restore at
ff_hot then reads '1' from 0.915 V, and a refresh restores 1.161 V against 1.148 V written
(restore_fraction 1.12, code 5, window 1 to 9). The CI run of commit 7595872, which has this
ladder, passed.

A sample costs about 41 to 45 CPU-minutes when it stops at the coarse deck: 10 to 11 in the
two-row search, 25 to 30 in the pattern and 6 to 7 in the coarse deck. Each finer deck adds
about 7. The shipped search adds about 54 CPU-minutes for its first deck of six codes and
about 45 for a second of three to five.

Trimmed on two rows. Until commit ec8969f the sweep's trim read only one aged all-'1' row and
one aged all-'0' row at each code. The production search reads all sixteen rows at each code
in both sweeps, so a weak aged cell in any other row, or a read that follows eight reads of
the other data, never failed a code in the sweep, and the sweep could judge a die at a code
that the tester does not apply. The trim step is now that search, read at the codes around
each edge of the two-row window (step 1 above), and the two-row window is printed beside it.
Runs at commit ec8969f: ``signoff run`` of the sweep, four samples at a time, and ``signoff
sim`` of its second draw with ``--seed 7 --corner fs_cold``, two at a time, both started by
hand; records in ``doc/records/``.

.. list-table::
   :header-rows: 1

   * - Die
     - Two-row window, code
     - Shipped search, code
     - Bit errors at the corner
     - Trips: mean, sigma, lowest
   * - fs 1
     - 4 to 12, 8
     - 6 to 8, 7
     - 42, all '0' as '1', columns 6 and 12 (5 at code 8)
     - 1.66, 0.89, 0.09
   * - fs 2
     - 4 to 12, 8
     - 6 to 8, 7
     - 2, '0' as '1', column 0 (none at code 8)
     - 1.96, 0.63, 0.38
   * - fs 70001
     - 3 to 8, 6
     - 4 to 7, 6
     - 0
     - 2.73, 0.83, 1.68
   * - fs 70002
     - 3 to 9, 6
     - 4 to 7, 6 (code 5 fails)
     - 2, '0' as '1', column 14
     - 2.21, 0.86, 0.74
   * - ss 1
     - 4 to 11, 8
     - 6 to 9, 8
     - 0
     - 2.71, 0.74, 1.12
   * - ss 2
     - 4 to 10, 7
     - 5 to 8, 7
     - 0
     - 2.37, 0.66, 0.75

Every window narrowed from 6 to 9 codes to 3 or 4, from both ends: near the low edge stored
'0's read as '1', near the high edge aged '1's read as '0'. The two fs dies of the first
draw now take one code less, and at fs_cold both misread stored '0's: die 1 in the same two
columns as at code 8, with 42 wrong bits against 5, and die 2, which read every bit at code 8,
in column 0. Where the code did not move, the die's figures are those of its run at commit
c378106 to the digit. On die 70002 code 5 failed with three stored '0's read as '1' between
the passing codes 4 and 6, so the passing codes are not always contiguous; the logic still
takes the lowest and highest. At code 5 three dies read one to five aged '1's as '0' in the
second sweep, four of them in row 15 of fs die 2, which was not looked into further. The
second draw's ss_cold dies were not run with the shipped search. A sample took 137 to 148
CPU-minutes in the first run, with two search decks each, and 110 and 134 in the second.
Three fs_cold dies of four misread stored '0's, so macro_mismatch stays on ``signoff/pending``.

A late mirror. The probe decks below, not kept in the project, ran macro_mismatch's coarse
trip deck alone at code 7 on dies 1 and 2 of the sweep's draw, at fs, 1.62 V and 27 C and at
fs_cold, through ``signoff sim`` of a scratch copy of commit e851a44 whose changes reached
only the probe's netlist. The coarse rungs lie 0.25 sixth apart up to 2 sixths and 0.5 to
1 sixth above, so a trip holds to about a quarter of a sixth at the foot and half a sixth
near the top. A group of devices was taken out of the mismatch draw with mult=1e12, as in the
column groups above.

.. list-table::
   :header-rows: 1

   * - Probe netlist
     - Die 1 mean trip, 27 C to 0 C
     - Die 2 mean trip, 27 C to 0 C
   * - as drawn
     - 2.50 to 1.62
     - 2.42 to 2.12
   * - reference column without mismatch
     - 3.11 to 2.61
     - 3.03 to 2.47
   * - timing block and row driver without mismatch
     - 2.48 to 2.10
     - 2.52 to 2.01
   * - RPD and the mirror output not reset between reads
     - 3.48 to 3.14
     - 3.44 to 3.29
   * - half-size dummy switches on VBREF, driven by the complement of REND
     - 2.47 to 1.86
     - 2.46 to 2.18

Die 1 lost 0.88 sixth from 27 C to 0 C and die 2 0.30, against about 0.3 on a nominal die.
The reference column's mismatch lowered die 1's trips by 0.61 sixth at 27 C and by 0.99 at
0 C, and the timing block's by 0.02 and 0.48, so both moved the cold trips further than the
trim at 27 C can see. Without mismatch on the replica cell, its write inverters and the REND
delay stages alone, die 1's cold mean rose from 1.62 to 2.54. Each column
driven from VBREF through an ideal buffer of its own, with the reference column loaded by
0.8 pF in their place, left the sixteen columns' sigma at 0.88 and 0.68 against 0.90 and
0.74, so coupling between the columns through VBREF does not widen the spread.

One replica cell gave 3.0 uA at fs_cold and 3.4 uA at 27 C, and took 1.67 ns and 1.20 ns to
pull RPD from its reset level at VDD to within 10 % of its level, out of the 3.2 ns from
REND's rise to EQ's fall (nominal column_top probe at code 7). The mirror thus delivered its
current late, later at 0 C, and VBREF had not settled when EQ fell. A die whose replica cell
gives less current, or whose REND or EQ delays leave less time, then lags further, which fits
the cold shift that the replica's and the timing block's mismatch gave die 1. Without the
reset of RPD the mirror started at once after short gaps, but after a 25 us gap RPD had risen
close to VDD again and the diode carried 19 % less current when EQ fell, far over
vbref_gaps' 1 %. The dummy switches cut VBREF's drop at REND's fall from 11 mV to 5 mV and
did not move its level when EQ fell.

The reference column now has four replica cells, each the array's cell, into four mirror
inputs, and ten outputs, so that a DAC unit keeps near its share of one replica cell's
current at the trim condition. RPD settles to within 10 % in 0.43 ns at fs_cold and 0.45 ns
at 27 C, and when EQ falls the diode carries 12.0 replica-cell currents at 27 C and 12.1 at
0 C, against 11.3 and 10.6 before (nominal column_top probe, fs, 1.62 V, code 7). On that
probe the first read after a 25 us gap gave a diode current within 1 % of the read before it.
sense_checks at fs_cold gives vbref_gaps 0.28 %, priming 0.05 % and replica_erase 0.17 %, and
at ss_cold 0.20 %, 0.04 % and 0.12 % (``signoff sim`` at commit 9457ad3). The same coarse
probe at that commit, on its own draw (the four cells come before the columns in the order of
the draws), gives die 1 a mean of 3.25 at 27 C and 3.00 at 0 C, and die 2 2.47 and 2.13.

sense_margin at commit 9457ad3 (``signoff sim`` at each corner, 30 samples on one extracted
column against a nominal reference column):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (window)
     - Sigma
     - Mean and 3 sigma (at commit c378106)
   * - tt
     - 6 (2 to 10)
     - 0.424
     - 1.81 to 4.35 (2.00 to 4.65)
   * - ss_cold
     - 6 (2 to 10)
     - 0.615
     - 0.79 to 4.48 (1.04 to 4.42)
   * - fs_cold
     - 7 (3 to 10)
     - 0.733
     - 1.11 to 5.51 (0.46 to 4.39)
   * - sf_hot
     - 7 (2 to 11)
     - 0.393
     - 2.46 to 4.82 (2.08 to 4.48)
   * - ff_hot
     - 6 (2 to 10)
     - 0.337
     - 2.65 to 4.67 (3.44 to 5.67)

No sample misreads. The mean trip moved from 2.43 to 3.31 sixths at fs_cold and from 4.56 to
3.66 at ff_hot, so the centre that the trim sets at 27 C now holds at both ends of the
temperature range. The sigma rose at the cold corners, from 0.656 to 0.733 at fs_cold and
from 0.564 to 0.615 at ss_cold.

The sweep at commit 9457ad3 (``signoff run`` of the sweep, four samples at a time, and
``signoff sim`` of its second draw with ``--seed 7 --corner fs_cold``, two at a time, both
started by hand and stopped during the fs_cold dies' trip decks to free the machine; records in
``doc/records/``). The four replica cells come before the columns in the order of the draws,
so every sample number names another die than before.

.. list-table::
   :header-rows: 1

   * - Die
     - Two-row window, code
     - Shipped search, code
     - Bit errors at the corner
     - Trips: mean, sigma, lowest
   * - fs 1
     - 3 to 9, 6
     - 4 to 7, 6 (code 5 fails)
     - 0
     - not run
   * - fs 2
     - 4 to 10, 7
     - 5 to 8, 7
     - 2, '0' as '1', column 4
     - not run
   * - fs 70001
     - 3 to 8, 6
     - 5 to 6, 6
     - 2, '1' as '0', column 5
     - not run
   * - fs 70002
     - 3 to 8, 6
     - 6, 6
     - 0
     - not run
   * - ss 1
     - 3 to 9, 6
     - 4 to 8, 6
     - 0
     - 2.34, 0.64, 1.54
   * - ss 2
     - 3 to 10, 7
     - 4 to 10, 7
     - 0
     - 2.29, 0.50, 1.58

Two fs_cold dies of four misread two bits each, one on each side of the window, against three
of four before, one of them with 42 wrong bits. The die that misreads aged '1's is the one
whose search passed two codes only. At code 4 the search read aged '1's as '0' on dies 70001
and 70002, below codes that read every bit, as at code 5 in the sweep before, so the
passing codes are bounded from below by misread '1's as well as '0's on some dies. That was
not looked into. A sample took 124 to 146 CPU-minutes without the fs_cold trip decks.
macro_mismatch stays on ``signoff/pending``.
