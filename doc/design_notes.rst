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

Poly contacts beside the pull-ups
---------------------------------

The first bitcell placed its cross-couple poly contacts 0.19 um from the pull-up diffusion, the
spacing that n-diffusion allows. Magic's full rules ask 0.235 um from p-diffusion (licon.9 with
psdm.5a), which KLayout's deck does not check. The contacts now keep 0.235 um, and the gap
between the two pull-ups grew to 0.85 um so that each pad stays 0.21 um from the far gate. The
same script also left a 0.025 um notch of poly between the pull-up gate and its pad (poly.2), so
the gate now runs into the pad.

Cell edges of the array
-----------------------

Diffusion runs 0.145 um past a bitcell's edge so that mirrored rows share their contacts, but
the cell's implants first stopped at its edge. At the two ends of each half the shared contacts
then sat on diffusion with no implant, and Magic reported an nFET abutting p-diffusion and
contacts narrower than 0.17 um. The cell's implants and n-well now reach 0.2 um past its edges.
In the tap rows the implants of the taps came within 0.38 um of the cells' implants of the same
kind (nsdm.1, psdm.1), and the taps were narrowed to keep that distance.

Vias on the periphery tracks
----------------------------

Each via first carried square-ish pads, 0.32 um along y on met1. On a met1 track of 0.26 um at a
pitch of 0.40 um that left 0.11 um to the next track (met1.2, 148 places). The via's met1 pad
now runs 0.085 um past the cut along the track and its met2 pad along the spine, which is what
the enclosure rules ask.

Narrowed footer and bitline_ratio
---------------------------------

The planted fault was meant to narrow a footer share and fail bitline_ratio. On the extracted
column the 100 mV split on the bitlines comes 17 ps (ff_hot) to 45 ps (fs_hot) after the
wordline's 50% point, before VGND has risen. The column testbench at tt gave a bitline_ratio of
1.021 with the drawn share (5.40 um, VGND 28 mV) and 1.047 with a share of 0.54 um, although VGND
then rose to 210 mV. The worst corner at 0.54 um was fs_hot with 1.061. On the first drawing of
the column, a share of 0.42 um at 1 um length gave 1.057 with VGND at 423 mV. A narrowed share
cannot be caught by bitline_ratio in this design. The fault now fails the row column_vgnd_lift,
the footer's own sizing target of 50 mV of lift during a read (28 mV at tt and 41 mV at ff_hot
with the drawn share, 210 mV at tt and 282 mV at ff_hot at 0.54 um).

Cell nodes of the extracted column
----------------------------------

With the column's layout key in the macro's configuration, the first write_path run stopped on
".ic syntax error" for every cell of the drawn columns. The extracted column is flat, and its
storage nodes are named xb15_q and xb15_qb where the schematic has xb15.q and xb15.qb. The
sign-off command renames such probes only for cells instantiated in the deck itself, and the
whole-macro decks reach the columns through the macro's netlist. The stimulus writer now names
the nodes of the drawn columns v(xk.xcore.xarray.xc14.xb15_q), and the columns that stay
schematic keep v(xk.xcore.xarray.xc15.xb15.q).
