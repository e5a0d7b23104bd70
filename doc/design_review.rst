Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete
cases through it and recomputed its budgets. A second reading of the plan against the
specification added the cases R-1 to R-4, and a review of the first cut added DR-23 to
DR-35. DR-36 to DR-41 were found in the extraction of the drawn column and in retuning for it,
DR-42 to DR-52 in a review of the drawn column's read and refresh energy, and DR-53 and DR-54
in mismatch sweeps of the whole macro. The table keeps each failing case, its severity, what the design does about it and
the test or run that covers it. Row names
are those of ``signoff/bogbean.toml`` and its included limits, and a name marked
*pending* is on ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - A DAC leg gated by REN at full VDD must be about 1/100 long, so the REN load of
       16 columns reaches 30 pF and a read costs about 80 pJ.
     - serious
     - Each leg is a short current device on the held VBREF under a minimal REN switch
       and a TRIM switch. REN sees 17 minimum gates a column.
     - read_energy (``e_columns_pj`` and ``e_ref_pj`` shares)
   * - DR-2
     - An ss die trimmed at 1.8 V and 27 C loses more of its '1' current at 1.62 V and
       0 C than a static reference does.
     - serious
     - The reference mirrors a replica cell written '1' in every read. Every bench that
       needs the code searches at the corner's process, 1.62 V and 27 C, mismatch off,
       and then runs at the corner's own supply and temperature.
     - pattern_corners, retention, sense_margin
   * - DR-3
     - At ss and fs at 0 C the latch thresholds nearly fill 1.62 V, so with EQ high the
       latch devices may not conduct and g_m is near zero.
     - serious
     - The latch nfets are nfet_01v8_lvt on pfets of 4/0.25, and the tail is four DAC
       units on VBREF behind a minimum switch on SAE. The bitlines rest one threshold
       under VDD, PD trims them and the latch nodes to an lvt diode level below the trip
       point, and the pfet pair pulls them up to it.
     - latch_conducting (project row, fs_cold and ss_cold), sense_margin
   * - DR-4
     - Unregistered A, WE and D move during a refresh and write another row.
     - serious
     - A, WE, RF and D are registered at the rising CLK edge.
     - macro_pattern changes every input 0.5 ns after the edge
   * - DR-5
     - No bench reads a row twice, so a write-back of the inverse passes.
     - serious
     - Separate read and refresh cycles, and macro_pattern reads every row again after
       its refresh pass, for both patterns.
     - pattern_typical, pattern_corners
   * - DR-6
     - A retention bench whose reads write back never sees a misread.
     - serious
     - Reads leave the cell untouched. Retention uses read cycles and confirms its figure
       at 0.9 and 1.1 times it in separate runs.
     - retention
   * - DR-7
     - A full trim procedure in every run costs hours of CPU.
     - serious
     - Benches sweep the 16 codes on one column in one run, with aged levels from one
       25 us hold, and set TMAX. The full procedure runs on the model, with the parameters
       of each corner.
     - model_trim (every corner); recorded bench times in the design notes
   * - DR-8
     - ngspice's GMIN adds more leakage than the write transistor has, so retention is
       set by GMIN.
     - serious
     - Every project deck sets ``gmin=1e-15``.
     - retention at ff_hot, both supplies
   * - DR-9
     - The written '1' at the slow corners is about 0.70 V, so an MS sized for 0.3 V of
       overdrive gives half the current.
     - serious
     - MW is 0.42/0.5 (0.72 V written at fs 0 C against 0.66 V for l 1.0) and MS is
       0.5/0.6 lvt.
     - sense_margin at fs_cold and ss_cold, read_energy
   * - DR-10
     - At ff and 70 C with 1.62 V the '1' is written lower, so 1.98 V alone can pass.
     - serious
     - None needed in the circuit. The row is measured at both supplies.
     - retention (locked at 1.62 and 1.98 V)
   * - DR-11
     - The skewed corners of the first plan paired each skew with its mildest
       temperature.
     - serious
     - The corners are sf_hot and fs_cold at 1.62 V, as locked.
     - every row at every corner
   * - DR-12
     - The trim window can touch code 0 or 15, and a counter that steps past 15 wraps.
     - minor
     - The bench sweep takes 0 and 15 as ends. The trim-search logic stops its code counter
       at 15.
     - pytest ``test_trim_window``; logic_bench, cases touches_code_0 and touches_code_15
   * - DR-13
     - A minimum equalizer can be weaker than the biased latch, which then regenerates
       before EQ falls.
     - minor
     - The equalizer is an lvt nfet beside a pfet, 0.84/0.15 each, the smallest that holds
       the biased latch with a 5 uA cell at fs_cold, since a lone nfet was cut off by body
       effect at the 1.0 V common mode of fs_cold. Its hold against an injected 1 uA is
       measured, and a planted fault turns the pfet off.
     - eq_holds (project row, every corner); fault ``equalizer_pfet_gate``
   * - DR-14
     - The energy budget left out the tail crowbar and the cell and DAC currents.
     - minor
     - read_energy integrates every supply over the whole cycle.
     - read_energy
   * - DR-15
     - A read that repeats the last value gives no Q edge.
     - minor
     - Each measured read follows a read of the opposite data.
     - read_access, read_energy
   * - DR-16
     - The run-time table left out the column configuration and the planted faults.
     - minor
     - Both are budgeted. Measured times are in the design notes.
     - recorded bench times in the design notes
   * - DR-17
     - With REN low nothing drives VBREF, so it droops between spaced reads.
     - serious
     - VBREF is the gate node of the mirror's diode, held by a MIM capacitor and the DAC
       leg gates. Between reads the diode's drain switch and the mirror's output switch
       open and the mirror is reset, so VBREF neither leaks nor depends on the gap.
     - vbref_gaps (project row, every corner)
   * - DR-18
     - With the bitlines attached, each latch pfet carries half the tail, cell and
       reference currents, so g_mp and the offset double.
     - serious
     - The pfet pair is 4/0.5 (2 um2 each) and its current at the decision is measured
       with the cell attached.
     - pmos_decision (project row, fs_cold and ss_cold), sense_margin
   * - DR-19
     - A bitline pulled to the trip level swings 0.9 V in 32 bitlines.
     - serious
     - The bitlines rest one threshold under VDD rather than at VDD, so PD only trims
       them, and ISO cuts them off 0.4 ns after EQ falls. The read energy is still over
       its row.
     - read_energy with its breakdown
   * - DR-20
     - A refresh that writes nothing back leaves 25.6 us old data, which still reads.
     - serious
     - refresh_restore refreshes a '1' preset halfway between the written level and the
       lowest level that reads '1', and compares the level it restores with a write.
     - refresh_restore (project row, fs_cold and ss_cold), restore_fraction (project row)
   * - DR-21
     - Counting the shared reference column's mismatch as column offset overstates the
       sigma, though the shared trim removes it.
     - serious
     - sense_margin holds ref_column at its nominal devices.
     - sense_margin
   * - DR-22
     - A replica written by PRE_N or REN misses the WWL turn-off step.
     - minor
     - timing drives RWW, and the replica write device is the cell's MW.
     - retention, sense_margin
   * - R-1
     - A replica that is never erased climbs with every read, so the reference rises
       towards a full '1' after some hundred reads.
     - serious
     - ref_column drives its own replica bitline from RWW through a slow inverter pair,
       so the replica node is discharged for the first 0.3 ns of every RWW and then
       written. sense_checks compares the DAC leg current in the 20th of back-to-back
       reads with the first after a 25 us gap.
     - replica_erase (project row, every corner)
   * - R-2
     - A trim search that tests rows 0 to 7 only as '1' and rows 8 to 15 only as '0'
       reports a code at which a weak cell fails.
     - serious
     - The trim-search logic makes a second sweep with the halves swapped, and a code must
       pass both.
     - logic_bench, case weak_one_in_upper_rows; fault ``search_halves_not_swapped``
   * - R-3
     - The mismatch row bounds only the spread of the trip current, so an off-centre
       reference passes.
     - serious
     - sense_margin brackets every sample's trip, also outside the window, and the mean
       with 3 sigma of trip_sixths must lie inside 0 to 6.
     - trip_centred (project row, every corner)
   * - R-4
     - One read after power-up cannot charge VBREF at the slowest corner.
     - serious
     - Four replica cells drive a mirror of ten outputs and the hold capacitor is small, so
       six reads charge VBREF, its leg gates and its drawn wire. Every bench starts from power-up with VBREF at 0 V and makes exactly six
       priming reads, and sense_checks bounds VBREF at the first read after them.
     - priming (project row, fs_cold)
   * - DR-23
     - The 0.2 V droop that macro_pattern injected before each refresh pass stood for about
       a millisecond of leakage at 0 C. It took the written '1' of fs_cold and ss_cold under
       the storage device's threshold, and the pass wrote '0' back.
     - serious
     - macro_pattern holds each pattern 25 us with WBL at 0 V and injects nothing. The
       refresh of a weakened '1' has its own bench.
     - pattern_corners; refresh_restore and restore_fraction (project rows)
   * - DR-24
     - The trim window filled codes 0 to 15 at every corner, so the search returned code 7
       whatever the trip, and the trip mean sat near the '0'.
     - serious
     - The reference legs carry no base current, a leg of two units on the data bitline
       makes codes 0 and 1 fail on a '0', and a unit is 1/11 of the replica current, so the
       '1' fails from code 12 to 14 up. Every bench that searches prints trim_low and
       trim_high.
     - trim_low and trim_high of every searching bench; trip_centred (project row)
   * - DR-25
     - A read cost 12.3 pJ and a refresh 14.8 pJ at tt, so sixteen refreshes every 25 us
       exceed the retention-power row.
     - serious
     - The bitlines rest one threshold under VDD, the latch nodes have no precharge of
       their own, the storage device is sized for the aged '1' at fs_cold, the D registers
       are clocked only in writes, and RWL and REN end at the decision.
     - read_energy with its breakdown; refresh_energy (project row)
   * - DR-26
     - At fs_cold and ss_cold the latch carried 0.0001 uA when EQ fell in a '0' read, and
       VBREF was 28% low after the eight priming reads.
     - serious
     - The tail is four DAC units on VBREF behind a minimum SAE switch, the latch pfets are
       4/0.25, and the reference mirror is reset between reads, with a drain switch on its
       diode, so six reads prime it.
     - latch_conducting, vbref_gaps, priming, replica_erase (project rows)
   * - DR-27
     - sense_margin drove its column with the timing block's tt edges at every corner.
     - serious
     - The light deck replays the waveforms that the timing block makes in column_top at
       the corner, recorded in the same bench.
     - sense_margin, trip_centred, sample_reads
   * - DR-28
     - A bench's own 1500 s time-out stopped macro_pattern on a loaded machine, and the
       whole run exceeded the CPU budget.
     - serious
     - No bench has a time-out of its own. .ci/run prints the CPU time of the whole run.
     - .ci/run; run times in the design notes
   * - DR-29
     - The block testbenches name the kit's path and run outside CI.
     - moderate
     - The block testbenches are plain decks run by signoff at every corner: timing_edges
       under the column's gate loads, which prints the idle time, and the row driver and
       write driver testbenches.
     - cycle_idle, row_decode and write_driver (project rows, every corner)
   * - DR-30
     - sense_margin resolved the trip only to half a sixth.
     - moderate
     - Every sample brackets its trip to a quarter of a sixth or finer, beyond the window
       where the trip lies there.
     - sense_margin, trip_centred
   * - DR-31
     - WE is sampled in a window after the CLK edge that its register does not cover.
     - minor
     - Setup and hold of WE, RF, A and D are measured at every corner and stated in the
       datasheet. The trim-search logic launches its outputs on the falling edge.
     - input_hold, input_stage_copy and data_hold (project rows, every corner); logic_flow
   * - DR-32
     - The run-time table summed over its own totals, and a sample with the real timing
       block costs about 52 s.
     - serious
     - sense_margin records the corner's control waveforms once in each sample and replays
       them on the light deck, and starts VBREF settled.
     - .ci/run CPU time; run times in the design notes
   * - DR-33
     - Bitlines and latch nodes precharged to VDD cost about 6.3 pJ a read on the plan's
       own lines.
     - serious
     - As DR-25.
     - read_energy, refresh_energy
   * - DR-34
     - A level limit alone on refresh_restore misses a refresh that writes nothing back at
       ff_hot.
     - moderate
     - refresh_restore also prints the restored fraction of the step from the preset level
       to the written level, taken in the same run.
     - restore_fraction (project row, every corner)
   * - DR-35
     - A passing code 0 or 15 means an edge was not found, so the midpoint is off the
       window's centre.
     - minor
     - The trim-search logic raises an edge flag.
     - logic_bench, cases touches_code_0 and touches_code_15
   * - DR-36
     - The storage node of the first drawn cell ran beside the WBL trunk and under its WWL
       strip, so WBL falling after a write and WWL falling took 65 mV more of a '1' than
       the schematic loses.
     - serious
     - The node runs under grounded metal1, with grounded li and poly between rows, at a
       row pitch of 1.73 um. Its coupling to WBL is 0.004 fF and to WWL 0.013 fF.
     - ``signoff extract signoff/column.toml column``; sense_margin on the extracted column
       (design notes, Layout)
   * - DR-37
     - The DAC's VBREF lane ran beside the Q trunk and its strip beside REN, 1.2 and 1.3 fF
       a column, so read data and the REN edge of 16 columns moved the shared reference.
     - serious
     - The lane runs up the column's centre and the VBREF strip lies between static trim
       strips.
     - ``signoff extract signoff/column.toml column`` (design notes, Layout)
   * - DR-38
     - The drawn sense amplifier couples its controls to one latch node more than the other
       (ISO 0.12 fF to X, EQ 0.18 fF to XB) and its output latch to BL alone.
     - moderate
     - Partly mended with mirrored tracks and VSS shields; the rest needs the ISO and EQ
       inverters placed symmetrically.
     - layout_symmetry (*pending*)
   * - DR-39
     - The drawn column's wiring (bitlines 15 to 16 fF, VBREF 13.4 fF a column, latch nodes
       10.4 fF, controls 2.5 to 5.2 fF a column) exceeds the estimates the circuit was tuned
       with. On the extracted column priming, latch_conducting and refresh_restore missed at
       fs_cold, and vbref_gaps and replica_erase at ss_cold.
     - serious
     - The macro benches simulate the extracted column. The reference mirror charges VBREF with
       more current, the SAE slope pfet is 2/0.5 and the PD driver 1.5 times wider (design
       notes, Layout).
     - latch_conducting, priming, vbref_gaps, replica_erase, refresh_restore on the
       extracted column; column_access (signoff/column.toml)
   * - DR-40
     - On the extracted column the trim window at 1.8 V and 27 C ran from code 2 to 15 at
       the ss and fs processes, so the upper failing edge of DR-24 lay outside the range
       and the trim search would raise its edge flag on a good die.
     - serious
     - The reference diode has 80 units, so a DAC unit carries 1/8 of a replica cell's current.
     - trim_low and trim_high of sense_margin, macro_pattern and refresh_restore at every
       corner
   * - DR-41
     - The planted circuit fault patched the sense amplifier's schematic, which the macro
       benches no longer simulate once the column is extracted, so it would pass unseen.
     - moderate
     - The circuit fault is now a slip in the timing block, which stays schematic.
     - fault ``sae_slope_length_typo`` (faults of ``signoff/bogbean.toml``)
   * - DR-42
     - The bias window is sized for the slow corners and runs as long at tt, where the
       latch carries about 30 uA a column for 2.4 ns before EQ falls, 2.49 pJ of the
       13.04 pJ read.
     - serious
     - Not built yet: EQ is to fall at the later of a replica of the read current and a
       replica of the tail.
     - read_energy; replica_timing (*pending*)
   * - DR-43
     - Bitlines and latch nodes rest at VDD - Vt, PD takes them to 0.65 V in every read
       and the followers bring them back, 0.49 pJ a read with nothing gained.
     - serious
     - Not built yet: the nodes are to rest a little below the trip level, set by one
       source.
     - read_energy; resting_level (*pending*)
   * - DR-44
     - After EQ falls the latch draws 2.89 pJ a read, because the rising node carries
       about 76 fF from the trip level to VDD and the tail conducts through the QLE
       pulse.
     - serious
     - Not built yet: about 35 fF a node, and the tail off once the decision is held.
     - read_energy, sense_margin; latch_node (*pending*)
   * - DR-45
     - The timing block with its lines draws 3.66 pJ a read and the columns' local
       inverters 0.94 pJ.
     - serious
     - Not built yet: fewer lines, narrow spaced strips, the lightest gates.
     - read_energy; control_energy (*pending*)
   * - DR-46
     - In a refresh the output latches and Q switch as in a read, which costs 1.9 pJ and
       replaces the word last read.
     - moderate
     - Not built yet: Q is to change only in a read. The datasheet states that a refresh
       updates Q, as the circuit does now.
     - macro_pattern; q_held (*pending*)
   * - DR-47
     - Column trips spread too wide for one shared trim at the cold corners.
     - serious
     - DAC units of 0.42/1, a diode of them, trim at 1.62 V and 27 C. Single columns pass;
       three macro dies of four misread a '0' at fs_cold.
     - macro_mismatch (*pending*), trip_centred, sample_reads
   * - DR-48
     - Charge sharing at the end of a cycle leaves the latch nodes 0.11 to 0.17 V above
       the trip level, so the pfets are off at the start of the window.
     - serious
     - Not built yet: the resting level is to lie below the trip level at every corner.
     - latch_conducting; resting_level (*pending*)
   * - DR-49
     - Timed by the replica alone, EQ would fall before the tail is on at tt and ff_hot.
     - serious
     - Not built yet: EQ is to fall at the later of the replica mark and a tail-ready
       mark.
     - replica_timing (*pending*)
   * - DR-50
     - With a short window VBREF's sample closes before RWW falls, so the reference
       misses the replica's write turn-off step at 27 C.
     - serious
     - Not built yet: the sample is to close a set delay after RWW falls.
     - replica_erase, trip_centred; replica_timing (*pending*)
   * - DR-51
     - The energy lines of the timing block, the bias window and the regeneration lie
       under their floors, so the plan's circuit reads for 6.6 to 7.0 pJ.
     - serious
     - The plan's lines are restated and the read row is at risk.
     - read_energy (*pending*)
   * - DR-52
     - Charge sharing after back-to-back reads and a held source after a gap both set
       the resting level, so trip and access time would depend on the gap.
     - moderate
     - Not built yet: one source is to set the level.
     - resting_level (*pending*)
   * - DR-53
     - Whole-macro dies with mismatch read stored '0's as '1' at fs_cold, which
       single-column samples against a nominal reference missed.
     - serious
     - As DR-47, with WCLK ahead of D at ss_cold and four replica cells that start the
       reference mirror in time at 0 C.
     - macro_mismatch (``make mismatch``)
   * - DR-54
     - The sweep trimmed each die on two rows, so it could set a code one higher than the
       shipped search.
     - serious
     - It now reads every row in both sweeps near each edge.
     - macro_mismatch (``make mismatch``)
