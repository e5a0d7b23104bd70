Bogbean-latch datasheet
=======================

Bogbean-latch is a 16-word by 16-bit gain-cell eDRAM hard macro on SKY130 for the
always-on retention RAM of a low-power microcontroller. It runs from one supply of 1.62 to
1.98 V at 0 to 70 C, with no boosted or negative level. Each bit is a three-transistor gain
cell whose storage node leaks down with the write bitline at 0 V, so every row must be
refreshed within its retention time. The retention RAM refreshes every row every 25 us.

Each column senses its read bitline against a reference bitline with a cross-coupled
inverter latch, a minimal equalizer and a tail that ramps on before the equalizer opens. The
reference is a 4-bit current DAC in every column, mirrored from four replica cells that are
written '1' at the start of every read. The DAC code on TRIM[3:0] is shared by all columns
and is found once in production by the trim search below.

Block diagram
-------------

.. code-block:: text

    CLK WE RF A[3:0] --> timing (input registers, self-timed read, refresh and write)
                          | PRE_N PD EQ SAE ISO REN QLE WBEN WBSEL WCLK | RWLEN WWLEN A
                          v                                              v
    ref_column --VBREF--> column x16 <----------- RWL[15:0] WWL[15:0] -- row_driver
    (replica cells, RWW)  16 cells on RBL and WBL, reference bitline RBLR,
                          precharge, sense amplifier, trim DAC, write driver
    D[15:0] ------------> column k --> Q[k]
    TRIM[3:0] ----------> every column's trim DAC

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, substrate at VSS
   * - CLK
     - input
     - a cycle starts at each rising edge; period 20 ns or more
   * - WE, RF
     - input
     - cycle type, registered at the rising CLK edge (table below)
   * - A[3:0]
     - input
     - row address, registered at the rising CLK edge
   * - D[15:0]
     - input
     - write data, registered at the rising CLK edge of a write
   * - TRIM[3:0]
     - input
     - reference DAC code, static, set to the code of the trim search
   * - Q[15:0]
     - output
     - data of the last read or refresh, held until the next one

Cycles
------

Every rising CLK edge starts a cycle of the type that WE and RF select. The cycle runs on
its own timing, so CLK must stay low for the idle periods of retention mode, and every
rising edge that the controller issues is a cycle.

.. list-table::
   :header-rows: 1

   * - WE
     - RF
     - Cycle
     - Effect
   * - 0
     - 0
     - read
     - the addressed row is sensed and its word appears on Q; the cells are left as they are
   * - 0
     - 1
     - refresh
     - the addressed row is sensed, its word appears on Q and is written back into the row
   * - 1
     - x
     - write
     - D is written into the addressed row; Q keeps its word

A write leaves every write bitline at 0 V again after its pulse, so a stored '0' never rises
and a stored '1' always leaks towards 0 V. A read or a refresh of a row that was last written
more than its retention time ago may return '0' for a stored '1'.

Timing
------

Inputs are registered at the rising CLK edge, and must meet the setup and hold times below at
every corner of the specification. The macro's testbenches change the inputs 0.5 ns after the
edge.

.. list-table::
   :header-rows: 1

   * - Input
     - Setup before the rising CLK edge (ns)
     - Hold after the rising CLK edge (ns)
   * - WE
     - 0.40
     - 0.20
   * - RF
     - 0.10
     - 0.00
   * - A[3:0]
     - 0.10
     - 0.00
   * - D[15:0]
     - -0.05
     - 0.20

The figures are the worst over the five corners, measured in 50 ps steps with inputs driven
through 150 ohm with 150 ps edges, WE, RF and A on the timing block's input stage
(input_setup_hold) and D on the registers of sixteen drawn columns as extracted
(data_setup_hold), with the timing block as a schematic, in ``signoff sim`` runs of commit
d707a65. D is registered on a gated copy of CLK that reaches the columns 0.1 to 0.2 ns after
the edge, so it may arrive up to 0.05 ns after CLK and must be held for 0.20 ns. WE selects the cycle in two start latches
that sample the pin itself, so a WE edge inside its window gives either no cycle or a read
that also clocks the column registers.

Q settles within the cycle. The read access from the rising RWL at the cell to Q is at most
10 ns at the slow corner (read_access and column_access in the electrical table).

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to RWL (ns)
     - RWL to Q (ns)
     - CLK to Q (ns)
   * - tt, 1.8 V, 27 C
     - 0.84
     - 5.34
     - 6.18
   * - ss, 1.62 V, 0 C
     - 1.27
     - 8.71
     - 9.97
   * - ff, 1.98 V, 70 C
     - 0.65
     - 3.91
     - 4.56
   * - sf, 1.62 V, 70 C
     - 1.09
     - 7.33
     - 8.42
   * - fs, 1.62 V, 0 C
     - 0.98
     - 7.12
     - 8.10

These come from the model bench's column_top run (one extracted column with the timing block,
row driver and reference column as schematics and the gate load and drawn wire of fifteen
more columns) in the whole run of both configurations through ``.ci/run`` on a clean clone of
commit cd042d6. The slower of a '1'
read after a '0' and a '0' read after a '1' is given.

Power-up
--------

The reference voltage VBREF is held on a capacitor between reads and is empty after power-up.
Six reads of any row must precede the first valid read or refresh. After six reads VBREF is
within 1 % of its settled value at fs and 0 C, the slowest corner (row priming).

Retention mode
--------------

In retention mode the controller refreshes all sixteen rows every 25 us, as sixteen refresh
cycles of 20 ns, and holds CLK low between them. The average supply power is then the energy
of sixteen refreshes every 25 us and the idle leakage. The model bench gives it from the
energies and leakage of the extracted column at each corner (row retention_power).

.. list-table::
   :header-rows: 1

   * - Corner
     - Refresh, 16 bits (pJ)
     - Idle leakage (uW)
     - Retention-mode power, all '1' (uW)
   * - tt, 1.8 V, 27 C
     - 17.7
     - 0.17
     - 11.5
   * - ss, 1.62 V, 0 C
     - 11.8
     - 0.06
     - 7.6
   * - ff, 1.98 V, 70 C
     - 26.9
     - 13.6
     - 30.8
   * - sf, 1.62 V, 70 C
     - 15.0
     - 0.22
     - 9.8
   * - fs, 1.62 V, 0 C
     - 11.8
     - 0.14
     - 7.7

The refresh energy here is the larger of a '1' and a '0' refresh of a column, times sixteen,
with the timing block, row driver and reference column once, from the model bench's column_top
run in the whole run of cd042d6. The read_energy bench, which simulates all sixteen columns, gives 17.50 pJ at tt. The
specification's 7 uW at tt is not met yet.

Trim procedure
--------------

The trim is made once in production, at 1.62 V and 27 C, by the trim-search logic
(``rtl/trim_search.sv``), which drives the macro's pins from the tester's clock:

1. Six priming reads of row 0.
2. All-'1' is written into rows 0 to 7 and all-'0' into rows 8 to 15.
3. The data is left for 25 us (1250 cycles of 20 ns), filled with reads of row 0, which leave
   the stored data as it ages.
4. Every row is read at each code from 0 to 15 on TRIM.
5. Steps 2 to 4 are repeated with the two halves swapped, so every cell is read in both states.
6. A code passes when every bit reads back in both sweeps. The lowest and highest passing codes
   are recorded, and the counter never wraps past 15.

The result is the midpoint of the lowest and highest passing codes, rounded up. The fail flag
is raised when no code passes, and the edge flag when code 0 or code 15 passes, because on a
good die both failing edges lie inside the code range, so a passing end means that an edge was
not found. The tester applies the result on TRIM[3:0] for the life of the part.

.. list-table::
   :header-rows: 1

   * - Port of trim_search
     - Direction
     - Function
   * - clk, rst_n
     - input
     - the macro's CLK; asynchronous reset, active low
   * - start
     - input
     - starts a search
   * - q[15:0]
     - input
     - the macro's Q
   * - we, rf, a[3:0], d[15:0], trim[3:0]
     - output
     - the macro's inputs, launched on the falling clock edge
   * - busy, done
     - output
     - search running; result valid
   * - code[3:0]
     - output
     - the trim code
   * - fail, edge_found
     - output
     - no code passed; code 0 or 15 passed

Electrical characteristics
--------------------------

The figures below come from the whole run of both configurations through ``.ci/run`` on a
clean clone of commit cd042d6, with the column drawn and extracted, except where a row says
otherwise. Commit c378106 then lengthened the DAC units to 0.42/1 and doubled the reference
mirror and diode, and commit 9457ad3 gave the reference four replica cells. sense_margin,
trip_centred and sample_reads come from ``signoff sim`` of sense_margin at every corner at
commit 9457ad3, macro_mismatch from the mismatch sweep's two
runs at commit 9457ad3, started by hand (the second draw at fs_cold only) and stopped during
the fs_cold dies' trip decks, and the other rows
have not been rerun apart from CI since. "Extracted columns" means the sixteen drawn columns as Magic extracts them, with the
timing block, the row driver and the reference column as schematics. "Extracted column" means
one such column with the gate load and drawn wire of fifteen more. The model's rows run the
real-number model with the parameters that the model bench took from those simulations at the
same corner.
Every limit is the specification's, or a row of the project where the specification gives
none. read_energy, refresh_energy, retention_power and its stretch, and macro_mismatch
are not met, as marked. sense_margin's rows are of one extracted column read
against a nominal reference column with static gates standing in for the other fifteen
columns, not of the macro's sixteen columns on one VBREF; macro_mismatch gives the macro's.
The retention rows are of one column with the gate load of fifteen, trimmed on that deck;
the whole macro has not been run for retention, and its figure is not known and may be
shorter.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 14 16 16

   * - Row
     - Limit
     - Figure (worst)
     - Where
     - Simulated on
     - Bench
   * - pattern_typical
     - 0 bit errors
     - 0
     - tt
     - transistors, extracted columns
     - macro_pattern
   * - pattern_corners
     - 0 bit errors
     - 0 at every corner
     - every corner
     - transistors, extracted columns
     - macro_pattern
   * - macro_mismatch
     - 0 bit errors
     - 0 on both dies at ss_cold; at fs_cold 0, 2, 2 and 0 on four dies (not met), two stored
       '0's read as '1' on one die and two aged '1's read as '0' on another; the ss_cold dies'
       trips have a sigma of 0.50 and 0.64 sixth about each die's mean
     - ss, 1.62 V, 0 C, two dies, and fs, 1.62 V, 0 C, four dies, with mismatch, each trimmed
       on itself by the production search
     - transistors with mismatch, extracted columns
     - macro_mismatch (the sweep's runs, records of commit 9457ad3)
   * - column_access
     - 10 ns at most
     - 8.78 ns
     - ss, 1.62 V, 0 C
     - extracted column
     - column_access (column configuration)
   * - read_access
     - 10 ns at most
     - 8.78 ns
     - ss, 1.62 V, 0 C
     - extracted columns
     - read_access
   * - retention
     - 50 us at least
     - 436 us at 1.62 V, 673 us at 1.98 V
     - ff, 70 C
     - extracted column, trimmed on that deck
     - retention
   * - retention_stretch
     - 200 us at least (stretch)
     - 436 us at 1.62 V, 673 us at 1.98 V
     - ff, 70 C
     - extracted column, trimmed on that deck
     - retention
   * - sense_margin
     - sigma 1.0 sixth at most
     - 0.73 at fs_cold, 0.34 at ff_hot
     - every corner, 30 samples
     - one extracted column, nominal reference column
     - sense_margin (``signoff sim``, 9457ad3)
   * - trip_centred
     - mean and 3 sigma inside 0 to 6 sixths
     - 1.11 to 5.51 at fs_cold, 0.79 to 4.48 at ss_cold
     - every corner, 30 samples
     - one extracted column, nominal reference column
     - sense_margin (``signoff sim``, 9457ad3)
   * - sample_reads
     - 0 misreads
     - 0 of 60 reads at each corner
     - every corner, 30 samples
     - one extracted column, nominal reference column
     - sense_margin (``signoff sim``, 9457ad3)
   * - read_energy
     - 6 pJ at most
     - 13.20 pJ (not met)
     - tt
     - extracted columns
     - read_energy
   * - refresh_energy
     - 5.5 pJ at most
     - 17.50 pJ (not met)
     - tt
     - extracted columns
     - read_energy
   * - retention_power
     - 7 uW at most
     - 11.50 uW (not met)
     - tt
     - model with the extracted column's energies
     - model
   * - retention_power_stretch
     - 3 uW at most (stretch)
     - 11.50 uW (not met)
     - tt
     - model
     - model
   * - model_access
     - 15 % at most
     - 5.2 % (model 5.06 ns, column_top 5.34 ns)
     - tt
     - model against the extracted column
     - model
   * - model_trim
     - converges
     - converges, codes 6, 7, 6, 6 and 7 at tt, ss_cold, ff_hot, sf_hot and fs_cold
     - every corner
     - model
     - model
   * - model_records
     - 5 records at least
     - 9 records, 25 us to 6.4 ms
     - tt
     - model
     - model
   * - latch_conducting
     - 0.2 uA at least
     - 0.409 uA
     - ss_cold, fs_cold
     - extracted column
     - sense_checks
   * - pmos_decision
     - 10 uA at most
     - 5.8 uA
     - ss_cold, fs_cold
     - extracted column
     - sense_checks
   * - eq_holds
     - 100 mV at most
     - 5.3 mV
     - every corner
     - extracted column
     - sense_checks
   * - vbref_gaps
     - 1 % at most
     - 0.32 %
     - every corner
     - extracted column
     - sense_checks
   * - vbref_gaps_fs_hot
     - 1 % at most
     - 0.16 %
     - fs, 1.62 V, 70 C
     - extracted column
     - sense_checks
   * - priming
     - 1 % at most after six reads
     - 0.16 %
     - fs_cold
     - extracted column
     - sense_checks
   * - replica_erase
     - 1 % at most
     - 0.31 %
     - every corner
     - extracted column
     - sense_checks
   * - refresh_restore
     - 0.70 V at least
     - 0.781 V
     - ss_cold, fs_cold
     - extracted column
     - refresh_restore
   * - restore_fraction
     - 0.9 at least
     - 1.08
     - every corner
     - extracted column
     - refresh_restore
   * - cycle_idle
     - 20 ns at most
     - 18.2 ns
     - every corner
     - schematic timing block
     - timing_edges
   * - write_clock_gated
     - 0 registers
     - 0
     - every corner
     - schematic timing block
     - timing_edges
   * - row_decode
     - 0 failed checks
     - 0
     - every corner
     - schematic row driver
     - row_driver
   * - write_driver
     - 0 failed checks
     - 0
     - every corner
     - schematic write driver
     - write_driver
   * - input_hold
     - 0.5 ns at most
     - 0.20 ns
     - every corner
     - schematic timing block
     - input_setup_hold
   * - input_stage_copy
     - 0 offsets
     - 0
     - every corner
     - schematic timing block
     - input_setup_hold
   * - data_hold
     - 0.5 ns at most
     - 0.20 ns
     - every corner
     - schematic timing block, sixteen extracted columns
     - data_setup_hold
   * - input_grid, data_grid
     - 0 edges off the grid
     - 0
     - every corner
     - schematic timing block, sixteen extracted columns
     - input_setup_hold, data_setup_hold
   * - logic_bench
     - 0 failures
     - 0 of 6 cases
     - Icarus
     - model
     - logic_bench
   * - logic_reset
     - 0 unknown outputs
     - 0 of 1216 samples
     - Icarus
     - logic
     - logic_reset
   * - flow_routed
     - 0 route violations
     - 0
     - sky130hd
     - routed logic
     - logic_flow
   * - flow_setup, flow_hold
     - slack 0 ns or more, 5 % derate
     - setup 3.95 ns, hold 0.28 ns
     - ss 100 C 1.60 V and ff -40 C 1.95 V cells
     - routed logic
     - logic_flow

Curves
------

.. figure:: plots/cell_current.png

   Read current of a cell against its stored level, with RWL high and the read bitline at its
   level when EQ falls, at each corner (model bench, extracted column).

.. figure:: plots/trip_sixths.png

   Trip current of one column after the nominal column's trim, in sixths of the aged-'1' to
   '0' window, 30 mismatch samples at each corner, each read against a nominal reference
   column (sense_margin, extracted column, ``signoff sim`` at each corner at commit c378106).

.. figure:: plots/refresh_records.png

   First misread against the refresh interval, all rows '1' (the model with the parameters of
   each corner).

.. figure:: plots/read_energy.png

   Read and refresh energy by block at tt (read_energy, sixteen extracted columns).

.. figure:: plots/column_layout.png

   The drawn column, 12 by 83.6 um.
