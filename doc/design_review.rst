Design review
=============

The plan was read for faults, one kind of failure at a time: ordinary operation, limits and mode
changes, and the budgets. A second reading of the plan added R13 to R15, a reading of the first landed macro R16 to R24, and a reading of the macro that completed the specification R25, R31 and R32, runs of the hold at 125 C with typical and slow transistors R34, and a reading of the access figures R35. Every finding below changed the plan, the circuit or the documents, and each is covered by a bench or a row
of ``signoff/karso.toml``, or by an item of ``signoff/pending`` while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocking
     - Average power at typical with a free-running 400 MHz phase clock. An hd flip-flop spends
       about 46 fJ a clock period, so the counter, control registers and clock gate alone take
       about 150 uW and the macro about 300 uW against 250 uW.
     - CLK at 200 MHz with both edges used, 4 periods a slot, a 2-bit Gray phase state, SAE and
       SLEEP registers on the falling edge, input registers behind kit clock gates, D loaded on
       writes only.
     - power bench (power_uw, controller_uw), average_power row
   * - R2
     - blocking
     - A clocked SAE makes clock-to-Q and the split at SAE blind to the footer. A footer ten
       times too narrow still gives an access ratio of 1.00.
     - gated_ratio is the cell-limited access (edge 0 to a 100 mV split, plus SAE to Q). The
       project row bitline_ratio holds wordline-to-split at 1.10. A planted narrow footer share
       must fail bitline_ratio.
     - read_path, access_ratio and bitline_ratio rows. The planted narrow footer share of the
       column's configuration fails column_vgnd_lift, and moves bitline_ratio only to 1.05 (see
       the design notes, Narrowed footer and bitline_ratio).
   * - R3
     - blocking
     - Hold at ff_hot or at 125 C on a skewed corner for 10 us or more. A footer sized only for
       access leaks far less than the off pull-ups, VGND climbs toward VDD and the cells lose
       their data while cut_pct looks excellent.
     - The footer is sized for a VGND window at every corner (60% gated-half cut below, hold SNM
       of 100 mV above). The sizing script models pull-up, pull-down, access and junction terms
       and sweeps the length.
     - sizing script and its tests, hold_leakage (vgnd_mv), hold_snm bench (hold_snm_mv at the
       VGND of the hold operating point), hold_snm row, hold_pattern_settled row
   * - R4
     - blocking
     - hold_leakage with the default gmin of 1e-12 S. gmin across every junction carries more
       current than the cells at cold, the cut reads about 3% and VGND sits at a gmin divider.
     - Leakage benches run with gmin of 1e-16 S or less and print the gmin share. The cold
       equilibrium comes from an operating point with every cell state set by .nodeset and
       checked, and idle current from a transient that starts there.
     - hold_leakage, gmin_share row
   * - R5
     - serious
     - The skewed corners were only run cold, where VGND barely moves in 1 us, yet VGND climbs
       highest with fast pull-ups against a slow footer at 125 C.
     - The skewed corners are sf_hot and fs_hot at 1.62 V and 125 C. The skewed write at -40 C
       is a project row. Note that in this PDK the leaky pull-ups are at fs, so fs_hot is the
       upper edge of the window.
     - corner set, write_cold_skewed row
   * - R6
     - serious
     - Read of word 5, then write of word 12. WLEN, WDEN and PRE_B switch at edge 0 on the free
       clock before the clock-gated address, data and SEL, so the old row's wordline rises with
       the write drivers on and word 5 is overwritten. A pattern that writes every word before
       reading any cannot see this.
     - WLEN and WDEN reach the decoder and the write drivers through matched delays that are
       slower than the address, SEL and data paths. rw_pattern interleaves reads and writes
       across rows, complements D during reads and prints the peak of every unselected
       wordline.
     - rw_pattern (words_ok, unselected_wordline row), wlen_margin and wden_margin rows
   * - R7
     - serious
     - SLEEP moving within the setup and hold window of edge 0 during a gated read. Sampled by
       two registers, AWAKE and the access enable can resolve apart and the row is read with
       the footer off.
     - SLEEP is registered once, at falling edge 3 of a slot. AWAKE and the next slot's access
       enable both come from that register.
     - logic_bench cases with SLEEP just before, at and after its edge and held unknown, and the
       planted slip that samples SLEEP at every falling edge (logic_bench and logic_reset rows)
   * - R8
     - serious
     - Wake at ff_hot after a long idle with a gated read in the first slot. The wordline rises
       before the footer has discharged VGND from its hold level.
     - AWAKE rises half a period before edge 0 of the wake slot, so every row answers in the
       first slot after wake.
     - hold_pattern_settled row (VGND settled, gated rows read first)
   * - R9
     - serious
     - CI time of sixteen whole-macro runs of about 3,000 transistors with a 400 MHz clock.
     - The slower clock of R1. One rw_pattern run at typical is timed and the bench plan is set
       from it.
     - CPU times in the design notes. Three CI runs took 26.9, 30.3 and 34.8 minutes on 8 cores. hold_pattern
       takes 6.2 to 6.9 minutes a run and rw_pattern up to 5.7, which is an item of the
       pending list.
   * - R10
     - minor
     - The read budget at ss_cold left out the SAE register and underestimated the decoder, so
       access is about 4.4 ns and the 4.0 ns stretch is not met by this timing.
     - Budget rebuilt from Liberty. The stretch needs SAE launched by a clock gate.
     - read_access and read_access_stretch rows
   * - R11
     - minor
     - Gated rows next to the periphery were argued from bitline delay, which is 1 to 2 ps.
     - The claim is dropped. The gated rows stay next to the periphery for a short VGND strap.
     - none needed
   * - R12
     - note
     - The nfet_01v8 model raises threshold at short length, so a longer footer may leak more
       per W/L.
     - The sizing script sweeps the footer length.
     - sizing script output
   * - R13
     - serious
     - Retention and wake checked only 1 us after SLEEP, or only at hot corners. At ss_cold VGND
       takes seconds to settle, so a 1 us hold leaves it near 0 V, and the spread of the
       pull-up to pull-down leakage ratio can still move the settled VGND toward VDD.
     - hold_pattern_settled starts the array in the checkerboard, turns the footer off until
       VGND has settled (10 s of hold), wakes and reads the gated rows first, at every corner and
       at sf, 1.62 V, -40 C. The hold SNM (30 samples) is taken at the VGND of the hold
       operating point of the whole gated half at every corner and at sf, 1.62 V, -40 C. In
       this kit the leaky pull-ups are at fs, so fs at -40 C is the harder crossing, and it
       stays open.
     - hold_pattern_settled, hold_pattern_settled_cold_skewed, hold_snm and
       hold_snm_cold_skewed rows; fs at -40 C is an item of the pending list
   * - R14
     - serious
     - Nothing holds the routed controller to the matched-delay margin. The flow reports setup
       and hold slack only, so a late clock-gate branch on the address can open the old row
       with the write drivers on.
     - Rows hold the WLEN and WDEN margins positive at every corner on the synthesised
       controller. The flow's SDC holds the latest A_R, SEL and D_R to the earliest WLEN and
       WDEN plus the least matched delay at ff_hot, as a data check counted in setup slack. The
       delay stages were lengthened to 0.7 um so that the routed controller meets it at the slow
       corner. The routed delays exceed the synthesised ones by less than the margins.
     - wlen_margin, wden_margin and matched_delay rows, logic_setup_slack (logic_flow bench)
   * - R15
     - serious
     - CLK stopped low during sleep. The first rising edge after restart is edge 0, but the
       SLEEP register still holds the sleep state, so the first access after wake is dropped.
     - The pin rule is that CLK stops high after rising edge 3 of a sleeping slot. On restart
       the first edge is falling edge 3, which samples SLEEP low before edge 0.
     - hold_pattern and hold_pattern_settled both stop the clock this way and read in the first
       slot after wake. logic_bench stops the clock high and low around the model, and sees the
       first access after a low stop dropped.
   * - R16
     - blocking
     - Hold at fs_hot. The off pull-up, cut only through DIBL, and the n+ junctions of the nodes
       at VDD, which no footer reaches, hold the gated half's cut near 15% and the array's near
       8%.
     - The leakage_terms bench measures each mechanism on its own devices at every corner and
       prints the share a footer could cut. Three design attempts at the fs_hot cut are recorded
       in the design notes, and the one with the lowest array leakage is kept.
     - leakage_terms bench, leakage_terms_closure row, hold_leakage_cut row (fs_hot in the
       pending list)
   * - R17
     - serious
     - Junction areas of isolated devices in the bitcell. With the drawn areas VGND at fs_hot
       rose to 1.29 V and all 128 gated cells lost their data.
     - The bitcell takes its junction areas from the drawn cell. The window was derived again
       on them, and the 0.5 um pull-up keeps VGND below 0.6 V at every corner without a clamp.
     - hold_leakage, hold_snm, hold_snm_cold_skewed, hold_pattern_settled and
       hold_pattern_settled_cold_skewed rows
   * - R18
     - serious
     - The kit cells of the controller, the pin buffers and the Q loads had no junction areas,
       so the address, SEL and data side of the WLEN and WDEN margins was too fast by an amount
       not measured.
     - A build script gives renamed copies of the kit cells in use their junction areas, and
       the controller and the benches use those copies. The margins moved by less than 25 ps.
     - wlen_margin and wden_margin rows at every corner
   * - R19
     - serious
     - PRE_B, SAE, SEL, SEL_B, WDEN, WLEN, AWAKE, A_R and D_R were ideal nodes across a macro
       about 40 um wide, and VGND had no strap resistance between the footer shares.
     - Each global net carries a 3-segment pi of metal 1 at the macro width, and the footer
       shares are joined by strap segments. read_path and write_path probe SAE, SEL, PRE_B and
       the data at the far columns.
     - read_path, write_path, rw_pattern
   * - R20
     - serious
     - bitline_ratio started at the wordline's 10% point, before the access device conducts,
       and shared the decoder and wordline delay between both rows.
     - Bitline development starts at the wordline's 50% point at the far cell. The narrowed
       footer share is aimed at the column bench, where it fails the VGND lift row. The 100 mV
       split comes 17 to 45 ps after the wordline, before VGND has risen, so no footer width
       moves bitline_ratio past 1.10.
     - bitline_ratio row, column_bitline_ratio and column_vgnd_lift rows, the narrow_footer
       fault of the column's configuration
   * - R21
     - serious
     - hold_pattern_settled read after wake with time steps up to 2.3 ns, with trapezoidal
       ringing on the wordlines.
     - 25 ps time-step marks from the wake to the start of precharge in every read slot after
       wake, and the tolerances of the other pattern benches.
     - hold_pattern_settled rows
   * - R22
     - serious
     - CI on a machine of 2 cores, where the landed CI needed about 185 CPU-minutes.
     - read_path and write_path simulate the critical path, read_snm sweeps by transient ramps,
       rw_pattern and hold_pattern run at reltol 5e-3 after a study, and make test prints its
       CPU and wall time. The studies are in the design notes.
     - the last line of make test in the CI log, and the ci_time item of the pending list while
       it is over 150 CPU-minutes
   * - R23
     - note
     - The n-well of the array leaks to the substrate in both halves and lowers the cut.
     - Estimated from the drawn n-well with the kit's diode model, it is 1.4 to 8.7% of a cell at
       the hot corners, so hold_leakage carries it in both halves.
     - leakage_terms (nwell_share_pct), hold_leakage
   * - R24
     - note
     - No run covered the sense amplifier's mismatch. Its output latch loaded OUTL and OUTR by
       its state, which gave it 22 mV of memory and an offset sigma of 19.7 mV.
     - Inverters ahead of a NOR output latch, an input pair of 4/0.3 and a latch of 2/0.3, half
       the first widths, which cost 16 uW of average power with the drawn column. The offset sigma
       is 8.55 mV at tt.
     - sense_offset bench, sense_offset_after_0 and sense_offset_after_1 rows
   * - R25
     - blocking
     - The macro in sleep, footer off, VGND settled. The periphery's pfet_01v8 at 0.15 um leaks
       about a thousand times an nfet when off, so the core drew 19.7 nA at tt and 23.6 uA at
       ff_hot against 0.072 nA and 28.5 nA for the array, and the footer saved 0.3% and 0.07% of
       the macro's sleep current.
     - Every PMOS of the periphery that is off in sleep is pfet_01v8_hvt at 0.18 to 0.25 um,
       resized for its edge, and the NMOS that dominate then are at 0.18 um. The standby bench
       splits the macro's sleep current by block at every corner, and the periphery now draws
       less than the array at each of them.
     - standby bench, periphery_over_array row, the timing rows on the new devices, the planted
       wordline_pullup fault
   * - R31
     - note
     - At fs_hot at most 43% of a gated cell's hold current flows through VGND. The rest is n+
       junction current at VDD, so the 30% array cut needs more than any footer can reach there.
     - The locked hold_leakage_cut row carries the three recorded design attempts as out of
       reach, and stays printed as unmet with its best figure.
     - hold_leakage_cut row (fs_hot in the pending list), leakage_terms bench
   * - R32
     - serious
     - Retention at fs, 1.62 V, -40 C. A branch run of the settled hold's deck with ``noopiter``
       started there from a false operating point and read 8 of 17 words, and no row ran that
       crossing.
     - The cells are set by ``.ic`` and the run starts from them without an operating point, so
       no false start can arise; a run that solves one has its cells checked in the initial
       transient solution and a transient operating point refused. The settled hold reads 17 of
       17 words there.
     - hold_pattern_settled_fs_cold row beside hold_pattern_settled_cold_skewed
   * - R34
     - blocking (main row)
     - Hold at tt and ss, 125 C. Junction current that no footer reaches leaves the array cut at
       3.9 to 16.9%.
     - None found. Three recorded attempts (footer, junction areas, bitlines in sleep) missed, so
       the row stays unmet with its best figure.
     - hold_leakage_cut_range row (pending list)
   * - R35
     - note
     - Access is timed only on reads that make Q rise, and the documents gave it as every read's.
     - Datasheet, README and pending list name Q rising and say a falling read is slower.
     - read_access row, which times Q rising only
