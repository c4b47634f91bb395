Design notes
============

Each design failure met while building KARSO, with its cause and the fix. Figures name the run
that gave them and come from the schematic unless said otherwise.

Bitcell pull-up length
----------------------

The first bitcell had 0.42/0.15 pull-ups. A single gated cell swept against VGND (ngspice DC,
gmin 1e-16 S, Q high, bitlines at VDD) showed that the off pull-up then carries most of the hold
current, and VGND cuts it only through DIBL. At 1.0 V of VGND the cell current fell by only 67% at
tt, 56% at ff_hot and 48% at fs_hot, so the 60% gated-half cut needed for a 30% array cut was out
of reach at the hot corners. With 0.35 um pull-ups the nmos terms dominate, and they fall fast with
VGND through negative gate drive and body effect. The footer sizing run with a pull-up of 0.15,
0.25, 0.35 and 0.5 um gave the best overall result at 0.35 um, which now meets a 30% array cut at
tt, ss_cold, ff_hot and sf_hot in the sizing model. The longer pull-up also eases the write.

fs_hot leakage cut
------------------

At fs_hot (the corner of the leaky pull-ups in this PDK) no pull-up length reaches a 60% gated-half
cut at any VGND that keeps the hold SNM. With 0.35 um pull-ups the off pull-up (53 pA a cell, cut
only through DIBL) and about 33 pA a cell of junction leakage from the n+ nodes at VDD to the
substrate, which the footer cannot cut, hold the gated cut near 22% in the sizing model. This row
stays open with its figure. A further step needs less diffusion on the nodes that sit at VDD in
hold, or a pull-up with a higher threshold, which the specification does not allow.

Read current and footer width
-----------------------------

The first estimate of 60 uA a cell put the footer near 80 um at L = 0.5 um. The kit gives 190 uA
a cell at ff_hot, and the footer sized for a 50 mV lift is 86.4 um at L = 0.25 um (5.40 um a
share). Shorter footers leak much more per square (L = 0.15 um leaks 18 times more a micron than
0.25 um at ff_hot), so the sizing script picks the length by leakage margin.

Cells flipped after their write
-------------------------------

The first rw_pattern runs at tt read 31 words of 32: word 18 read back as the complement of what
was written, the cell having flipped about 0.6 ns after the end of its own write. This was first
put down to a race, the equaliser shorting the bitlines while the far wordline was still partly
on, and PRE_B was given a delayed fall (it still rises at once). The next run at tt read 0 words:
every read gave the complement of the word written. A 245 ns cut of the same deck, with the time
points printed, showed the cause. The deck ran with a charge tolerance of 1e-13 C, fifty times the
2 fC of a cell node, so the truncation-error control never cut the step: ngspice stepped 0.26,
0.51 and 0.62 ns across the fall of the wordline and the turn-on of precharge, no step was
rejected, and the written cell was driven to 2.0 V and flipped. With chgtol = 1e-14 C and
abstol = 1e-11 A the same cut takes 1,654 time points instead of 1,261, every written cell keeps
its bit and every read returns its word, as it does with the default tolerances (2,062 time
points). The pattern decks now use these tolerances, and their comment says why. The delayed fall
of PRE_B stays: write_path prints the margin between the far wordline falling to a tenth of VDD
and PRE_B falling, and the row precharge_margin holds it positive at every corner.

Metastable cells at the operating point
---------------------------------------

The first whole-macro run drew 378 uA from VDD at its operating point. Every bitcell had settled
at its metastable point, because nothing sets a symmetric latch before the transient. Each
whole-macro stimulus now sets a power-up state on every cell with .ic.

Hold SNM bench
--------------

The first hold_snm bench was one column of the gated half, eight cells on one footer share,
taken to settle at the VGND of the whole half. Its runs at tt, 30 mismatch samples at 27 C and 30
at -40 C, lost 6 of the 60: Newton did not converge within the default 100 iterations at an
absolute tolerance of 1e-17 A, ngspice went on by dynamic gmin stepping, which drops the
nodesets, and landed with VGND at 1.38 V and every cell near mid-rail. With itl1 = 2000 they
converged. At fs_hot the same column then gave a mean minus 3 sigma of -66 mV, with VGND spread
from 299 to 1176 mV (sigma 240 mV), because the mismatch of one share and eight cells is not
averaged over the 16 shares and 128 cells that really share VGND. The bench now holds the whole
gated half, with the measured cell among its 128, and the same fs_hot samples spread VGND from
484 to 743 mV (sigma 68.5 mV), for a mean minus 3 sigma of 250 mV.

Two more faults met on the way. A dc sweep takes about 14 Newton iterations a point in the
hspice compatibility mode that sign-off sets, against about 3 without it, so with the half in the
matrix one sample took over 3 minutes. The sweeps are now transient ramps of 100 us with the
half pinned at its VGND, 2.5 iterations a point and 5 s a sample, within 1.5 mV of the dc sweep.
And at -40 C every sample of ss_cold and sf at -40 C left most cells at mid-rail, with VGND at 0.8
to 1.3 V. The 1e12 ohm resistors of the forcing and pinning sources, open for the operating
point, drew 1 to 2 pA from the measured cell, more than the whole half leaks at -40 C. At 1e18 ohm
VGND comes to 683 to 705 mV at ss_cold, against 671 mV in hold_leakage, with every cell held.
hold_snm and hold_leakage set itl1 = 2000, and both scripts refuse a run whose printed cell
states are not the checkerboard.

Settled hold at ss_cold
-----------------------

hold_pattern_settled first ran with gmin of 1e-15 S and 1 s of hold. Every corner read its 17
words, and VGND at wake matched the hold operating point of hold_leakage within 2 mV at tt,
ff_hot, sf_hot and fs_hot, but at ss_cold it was 528 mV against 671 mV. The gated half leaks
under 1 pA there, and gmin times the voltage of the some 260 junctions on VGND comes to about a
sixth of that, so gmin held VGND low, on the side that flatters retention. A 100 s hold with the largest step at a fiftieth
of it read only 13 words, with an unselected wordline at 1.73 V. ngspice takes 1e-11 of the
largest step as its smallest, 20 ps there, which is the likely cause, and with a 20 ms step the
wake reads cleanly. The bench now runs with gmin
of 1e-18 S, 10 s of hold and a largest step of 20 ms. At ss_cold VGND then reaches 662 mV before
wake, and all 17 words read back.

Whole-macro simulation time
---------------------------

The first rw_pattern deck ran with a 0.1 ns print step, which ngspice also takes as its largest
time step, and the sparse solver of ngspice. A 70 ns run took 232 s, most of it for loading a
matrix of about 2,700 BSIM4 devices on each of 4,741 iterations. The KLU solver, device bypass and
a 1 ns largest step brought the same 70 ns to 28 s; the loose charge tolerance that was also set
then is the failure of the note above. Runs of the first 245 ns of rw_pattern at tt (12 slots,
ngspice 45, one thread, six such runs at once on 8 cores) gave these CPU times:

.. list-table::
   :header-rows: 1

   * - Options (all with KLU)
     - Time points
     - Iterations
     - Analysis s
     - Words right
   * - bypass, reltol 2e-3, chgtol 1e-13, abstol 1e-10
     - 1,261
     - 8,111
     - 95
     - none
   * - bypass, reltol 2e-3, chgtol 1e-14, abstol 1e-11
     - 1,654
     - 9,832
     - 110
     - all
   * - bypass, default tolerances
     - 2,062
     - 11,507
     - 139
     - all
   * - no bypass, reltol 2e-3, chgtol 1e-13
     - 1,265
     - 8,268
     - 144
     - not checked
   * - default options
     - 2,058
     - 11,493
     - 182
     - not checked

With the bitcells replaced by a resistor and a capacitor on each node, the first row's options
took 38 s instead of 95 s, so the 256 cells cost about 60% of the load. Each kit device carries
internal drain, source and body nodes (15,949 equations in all), and Newton takes about six
iterations a time point, as ngspice has no predictor.

In the CI run of a clean clone of the commit that saves VGND in hold_pattern, with eight runs at
once on 8 cores, each whole-macro run took the wall time below, one thread each and with ngspice's
own time almost all of it. The whole CI run, pytest and sign-off together, took 26.9 minutes of
wall time and 185 minutes of CPU. The CI run of the next commit, which changed only documents,
took 30.3 minutes, its sign-off 29.5 minutes against 26.1, because the order in which the runs
were started left a longer tail. A third, after the leakage and SNM scripts came to share their
reader, took 34.8 minutes, its sign-off 34.0.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
   * - rw_pattern
     - 5
     - 4.8 to 5.7 (tt 5.5)
   * - hold_pattern
     - 10
     - 6.2 to 6.9
   * - hold_pattern_settled
     - 6
     - 2.6 to 5.4 (5.4 at sf, -40 C)
   * - read_path
     - 5
     - 1.6 to 1.9
   * - write_path
     - 6
     - 1.2 to 2.1
   * - power
     - 1
     - 2.0

rw_pattern, hold_pattern and the settled hold at sf, -40 C stay above 5 minutes a run. Three changes were tried on the first
245 ns of rw_pattern (the table above): a relative tolerance of 5e-3 took 17% fewer time points
and read every word, a node tolerance of 1e-4 or 1e-3 V bypassed no more devices, and a largest
step of 2 ns gave the same step count. In the first full run, before the decks saved only their
measured nodes and with other runs beside it, the tt run of rw_pattern took 9.2 minutes.

Time steps across the bitline split
-----------------------------------

The first full run gave a bitline_ratio of 0.354 at sf_hot against 0.93 to 1.01 at the other
corners. With the default tolerances ngspice stepped 200 ps across the wordline rise, longer than
the 70 to 200 ps from the wordline at a tenth of VDD to a 100 mV split, so both measures were
interpolated across one step. read_path and write_path now carry time-step marks, pulse sources
with a corner every 25 ps over the measured edges of their slots, from the predecode to Q on a
read and from the data at the write driver to the end of precharge on a write. With marks over
the wordline and split alone the read at sf_hot gave a bitline_ratio of 1.009. The access time
at ss_cold read 4.153 ns with no marks, 3.781 ns with marks from 1.0 to 3.0 ns after edge 0, and
3.648 ns with the marks from 0.4 to 4.5 ns that the bench now has. A run of the last with marks
every 10 ps and reltol = 2e-4 gave 3.647 ns, a bitline_ratio of 1.004 against 1.010 and a
gated_ratio of 1.0005 against 1.0006, so the figures no longer depend on the step.

Memory of whole-macro runs
--------------------------

In the first full run the kernel stopped two hold_pattern runs at ff_hot for want of memory. A
whole-macro ngspice run of 245 ns peaked at 2.3 GB, and 1.0 GB with the bitcells replaced by a
resistor and a capacitor on each node, so the 1,536 kit device instances of the array hold about
1.3 GB. The decks saved every node as well, which on 15,949 equations adds about 130 MB a
thousand time points, and eight runs at once went over the 24 GB of the machine. Each
whole-macro deck now saves only the nodes it measures.

Differential measures
---------------------

A .meas on v(a,b) of nodes inside subcircuits fails in ngspice with "no such vector". The read and
write benches take their measures in the control section on vectors built with let.

Controller synthesis
--------------------

read_slang flattened the behavioural clock gate into a latch and an AND gate on the clock. The
gate module is read as a black box and mapped onto sky130_fd_sc_hd__dlclkp_1. abc also chose
lpflow_isobufsrc cells, which are now excluded, and insbuf buffered every internal alias until
opt_clean -purge ran before it. A Yosys script file cannot expand PDK_ROOT, so synthesis is a Tcl
script.

Footer sizing fits
------------------

The first body-effect fits of the sizing script came out negative, because with the source raised
the source junction leaks to the body and cancels the channel current at the source ammeter. The
channel current is now taken at the drain, less the drain junction current. At ss_cold the held
cell's current is almost all gate-induced drain leakage of the off pull-up into its well, so the
script fits that term as its own.

Kit cells without junction areas
--------------------------------

The controller, the pin buffers and the Q loads are sky130_fd_sc_hd cells, and the PDK's SPICE of
those cells gives no ad, as, pd or ps. signoff supplies every cell that a deck calls by a kit name
from that SPICE and drops the deck's own copy of it. A two-inverter deck showed this: a copy of
sky130_fd_sc_hd__inv_2 with junction areas, included by the deck, was replaced by the kit's, and
the same copy under another name was simulated as written. So the 636 transistors of the
controller and those of the bench cells ran with no junction capacitance or leakage.

``scripts/kit_cells.py`` now writes renamed copies of the cells in use into ``build/kit/``
(``karso_hd_`` for the controller, ``bench_hd_`` for the benches), and ``scripts/ctrl_spice.py``
names the controller's copies. Each source and drain is given a contacted end of 0.29 um (poly to
licon 0.055 um, licon 0.17 um, diffusion around licon 0.06 um) times its width, and half of that
where two or more transistors of one type share the net, as neighbours share a diffusion in the
drawn cells. Runs of ``signoff sim signoff/karso.toml read_path`` and ``write_path`` on the
schematic, before and after the change alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - wlen_margin_ns
     - 1.068
     - 1.052
     - 0.650
     - 0.656
   * - wden_margin_ns
     - 0.933
     - 0.910
     - 0.566
     - 0.557
   * - access_ns
     - 3.648
     - 3.737
     - 3.041
     - 3.068

The registers that launch WLEN and WDEN are kit cells as well, so both sides of each margin slowed
and the margins moved by less than 25 ps. Access at ss_cold grew by 89 ps, in the controller.

Sense amplifier memory and offset
---------------------------------

The first run of sense_offset at tt, with no mismatch, found the amplifier turning at a split of
+22.1 mV after a read of 0 and -22.4 mV after a read of 1. The NAND output latch hung directly
on OUTL and OUTR, and its state set their loads: on the side whose latch output was low the
n-channel gate was inverted, on the other side it was off. The latch therefore favoured the last
value read by 22 mV. The amplifier now drives a NOR output latch through two inverters, whose
loads on OUTL and OUTR are equal whatever the latch holds, and the two thresholds agree within the
0.1 mV step of the search.

With the latch buffered, 30 mismatch samples at tt still gave an offset sigma of 19.7 mV, and the
mean minus and plus 3 sigma spanned -68 to +50 mV, against a sigma of 10 mV in the architecture.
Runs of 10 samples at tt showed where it came from: 11.3 mV with the cross-coupled latch at 2/0.3
instead of 1/0.15, 8.2 mV with the input pair at 8/0.3 instead of 4/0.25 as well, and 5.7 mV
with the latch at 4/0.3, which the amplifier now has.

At ss_cold a search decided by Q at 1.5 ns read a false 5 mV difference between the two
thresholds, because near the threshold the latch takes longer than that to reach Q. The bench
decides by the sign of OUTR against OUTL at the end of the run instead.

``signoff sim signoff/karso.toml sense_offset --corner tt,ss_cold,ff_hot,sf_hot,fs_hot`` (30
samples at each corner, schematic) then gave these offsets, both thresholds alike:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma mV
     - Mean minus 3 sigma mV
     - Mean plus 3 sigma mV
   * - tt
     - 5.15
     - -18.3
     - 12.6
   * - ss_cold
     - 4.62
     - -16.4
     - 11.3
   * - ff_hot
     - 5.10
     - -18.1
     - 12.5
   * - sf_hot
     - 5.17
     - -18.3
     - 12.7
   * - fs_hot
     - 5.32
     - -18.9
     - 13.1

The rows sense_offset_after_0 and sense_offset_after_1 hold both ends within 50 mV, half of the
100 mV split that the specification asks for at SAE, so a read with the least split allowed
still has 50 mV beyond the worst offset. A sample takes 4 to 5 s of CPU, 12 minutes over the five
corners. The bench drives SAE from a kit buf_1 over the macro-wide wire, whose rise (10 to 90%)
of 297 ps at tt and 513 ps at ss_cold is slower than the 205 and 280 ps that the macro's driver
gives the far sense amplifiers. With the new amplifier and the loads below, ``signoff sim
signoff/karso.toml rw_pattern --corner tt`` read 32 of 32 words, with unselected wordlines at most
4.5 mV. rw_pattern and hold_pattern were not run at the other corners.

Global wires and the VGND strap
-------------------------------

PRE_B, SAE, SEL, SEL_B, WDEN, WLEN, AWAKE, A_R and D_R were ideal nodes across a macro about
38 um wide. Each now has the estimated metal 1 of that width (0.89 ohm/um and 0.18 fF/um, scaled
by wire_r and wire_c). The nets that run along the array are two 19.2 um pi models, with the bit
pairs 0 to 3 on the middle node and 4 to 7 on the far one, as the wordlines are. WLEN, A_R and
D_R are one 38.4 um pi model each. The 16 footer shares sit on their own VGND nodes, joined by
2.4 um of metal 1 between neighbours, and the VGND port of karso_array is the node of column 0, at
the decoder end.

The nodes that read_path and write_path probe (``xk.xcore.sae``, ``xk.xcore.sel``,
``xk.xcore.sel_b``, ``xk.dr7``) are now the driver ends of their wires, so the split at SAE and
the WDEN margin are taken ahead of the far sense amplifier and write driver by the wire delay.
``xk.xcore.xper.wden`` is the far end.

Time steps and operating point of the settled hold
--------------------------------------------------

hold_pattern_settled read its words after wake with time steps of up to 2.3 ns, because its
largest step suits the 10 s hold. A falling wordline read 0.39, -0.10, +0.11 and -0.07 V on
successive points, the ringing of the trapezoidal rule on steps longer than the edge, and
wordlines reached 1.705 V on a supply of 1.62 V. The stimulus now carries 25 ps time-step marks
from the wake to the start of precharge in every read slot after it, and the deck takes the
relative, node and charge tolerances of the other pattern decks.

With those tolerances, abstol included, the first runs at ss_cold and at fs, -40 C started from
a false operating point. Dynamic gmin stepping failed, true gmin stepping reported success, and
the transient started with the pin buffers, the controller and every wordline near 0.8 V and
0.64 A flowing from VDD, the cells held only by their initial conditions. Operating points alone
of the same decks, at a second or two each, showed the cause:

.. list-table::
   :header-rows: 1

   * - Deck
     - ss_cold
     - sf, -40 C
     - fs, -40 C
   * - gmin 1e-18 S, abstol 1e-11 A
     - false
     - not run
     - false
   * - gmin 1e-18 S, default abstol
     - converged
     - converged
     - false
   * - same, the controller's kit nfets without junction areas
     - not run
     - not run
     - converged
   * - gmin 1e-17 S, default abstol
     - false
     - not run
     - converged
   * - gmin 1e-16 S, default abstol
     - converged
     - not run
     - converged

Taking the areas out of the nfets of any one kit cell type alone did not help. The deck keeps the
default abstol and gmin at 1e-18 S, with which the operating point converged at ss_cold, fs_hot
and sf, -40 C. A run with gmin at 1e-16 S converged at both cold corners, but held VGND at ss_cold
to 618 mV at wake against 671 mV at the hold operating point of hold_leakage, on the side that
flatters retention, so it was not kept. fs at -40 C is no corner of the configuration, and its run is taken from a scratch deck with
gmin at 1e-17 S (see the crossings below).

With the final deck, ``signoff sim signoff/karso.toml hold_pattern_settled`` read 17 of 17 words at
ss_cold (VGND 663 mV at wake, unselected wordlines at most 3.7 mV) and at fs_hot (515 mV, 8.5 mV).
The marks cost time: a run took about 16 CPU-minutes at ss_cold and 9 at fs_hot, against 2.6 to
5.4 minutes before.

Crossings
---------

Each block's shortest benches were run once, outside CI, at the crossings of the specification's
ranges that the corners leave out, on this design: the kit cells with junction areas, the global
wires and VGND strap, and the widened sense amplifier, with the bitcell and footer of the corners'
runs. Every figure comes from the schematic. The commands are ``make crossings`` (the
configuration's corners, ``--at vdd=1.62`` for fast and hot at low supply and ``--at temp=-40``
for the skewed corners) and, for the passives, ``signoff sim`` on a scratch copy of the
configuration whose two corners are ss, 1.62 V, -40 C with res and cap low and wire_r = 0.75,
wire_c = 0.91, and ff, 1.98 V, 125 C with res and cap high and wire_r = 1.33, wire_c = 1.08. The
kit's res and cap corners move only its own resistors and capacitors, which the macro does not
use, so the passives are the estimated wires alone. The hold and SNM benches hold no wire, and
take no passive crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, -40 C
     - ff, 1.62 V, 125 C
     - sf, -40 C
     - sf, 125 C
     - fs, -40 C
     - fs, 125 C
     - ss, fast wires
     - ff, slow wires
   * - hold leakage cut %
     - at least 30
     - 49.4 (CI)
     - 30.5
     - 49.2
     - 30.6 (CI)
     - no operating point; 49.2 at gmin 1e-17 S
     - 7.67 (CI), unmet
     - none
     - none
   * - hold SNM, mean minus 3 sigma, mV
     - at least 100
     - 236 (CI)
     - 512
     - 382
     - met (CI)
     - no operating point; 237 and 246 in 2 samples at gmin 1e-17 S
     - 250 (CI)
     - none
     - none
   * - read SNM, mean minus 3 sigma, mV
     - at least 60
     - met (CI)
     - 230
     - 247
     - 201 (CI)
     - 339
     - met (CI)
     - none
     - none
   * - sense offset, mean minus and plus 3 sigma, mV
     - within 50
     - -16.4, 11.3
     - -19.1, 13.3
     - -16.6, 11.4
     - -18.3, 12.7
     - -16.7, 11.4
     - -18.9, 13.1
     - -16.4, 11.3
     - -18.0, 12.4
   * - read access, ns
     - at most 6
     - 3.795
     - 3.314
     - 3.594
     - 3.451
     - 3.469
     - 3.492
     - 3.791
     - 3.116
   * - gated over ungated bitline development
     - at most 1.10
     - 1.005
     - 1.007
     - 1.007
     - 1.008
     - 1.003
     - 1.007
     - 1.006
     - 1.010
   * - WLEN margin, ns
     - at least 0
     - 0.958
     - 0.873
     - 0.945
     - 1.004
     - 0.861
     - 1.001
     - 0.973
     - 0.621
   * - write of a gated cell, ns
     - at most 2
     - 0.102
     - 0.068
     - 0.067
     - 0.071
     - 0.094
     - 0.110
     - 0.100
     - 0.055
   * - WDEN margin, ns
     - at least 0
     - 0.918
     - 0.783
     - 0.903
     - 0.903
     - 0.762
     - 0.843
     - 0.916
     - 0.559
   * - words read after the settled hold
     - 17
     - 17
     - not run
     - 17 (CI)
     - 17 (CI)
     - 17 at gmin 1e-17 S
     - 17
     - not run
     - not run

Figures marked CI come from the CI run of the commit before these changes, which did not touch the
cells of the hold, SNM and leakage benches. The ff, 1.62 V, 125 C hold leakage cut of 30.5% is the
thinnest margin met, and ff at 1.62 V and -40 C, run by the write and hold SNM rows on the way,
gave a write of 0.060 ns and a hold SNM of 346 mV. Swapping the wire corners against the
transistors moved no figure by more than 15 ps (the WLEN margin at ss) or 0.1 mV of offset, as
the wires are a few percent of each load. The fs, -40 C crossing is the only one where a block did not give its figure, and the next
section explains it.

Retention at fs, -40 C
----------------------

At fs, 1.62 V, -40 C the operating point of the hold fails in hold_leakage, in every sample of
hold_snm that was tried (3 of 30, stopped there) and in the whole-macro settled hold, all at gmin
1e-18 S, and ngspice falls back to a transient operating point or, in the settled hold, lands on
the false solution of the note above. The currents are of femtoamperes a cell there, and Newton
does not converge from its first guess. Scratch copies of the same decks with gmin at 1e-17 S,
run outside the configuration, converge by plain Newton:

.. list-table::
   :header-rows: 1

   * - Deck at fs, -40 C
     - VGND mV
     - Result
   * - hold_leakage, gmin 1e-17 S
     - 707
     - every cell held, cut 49.2%, gmin share 1.6%
   * - hold_leakage, gmin 1e-16 S
     - 618
     - every cell held, gmin share 14%
   * - hold_snm, gmin 1e-17 S, samples 1 and 2
     - 701, 729
     - hold SNM 237 and 246 mV, every cell held
   * - hold_pattern_settled, gmin 1e-17 S
     - 659 at wake
     - 17 of 17 words, unselected wordlines at most 5.3 mV

The hold VGND at fs, -40 C is therefore about 0.7 V. VGND moved by 89 mV between gmin shares of
14% and 1.6%, so at the configuration's gmin it would sit some 10 mV higher. The 10 s of the
settled hold leave it 48 mV below the operating point at the same gmin. The VGND near 1 V and the SNM of 168 to 173 mV
that the hold SNM bench gave there before lie further off than gmin or the settling time can
explain, and these runs do not show where they came from. A row at this crossing needs the hold
benches to converge there at the configuration's gmin.

Average power after the loads
-----------------------------

``signoff sim signoff/karso.toml power --corner tt`` on the schematic with the kit cells' junction
areas, the global wires and the larger sense amplifier gave 229.8 uW, of which the controller
took 83.1 uW, against 188 and 70 uW in the CI run before. The row of 250 uW is met, but the
figure is above the 225 uW at which the controller's fast state is to be cut further. The split
of the 29 uW outside the controller between the sense amplifiers and the wires has not been run.
