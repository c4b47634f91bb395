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
tt, ss_cold, ff_hot and sf_hot in the sizing model. The longer pull-up also eases the write. On the
drawn junction areas the pull-up was lengthened again to 0.5 um, as the section on the fs_hot leakage
cut below records.

fs_hot leakage cut
------------------

At fs_hot (the corner of the leaky pull-ups in this PDK) the cut of the array hold leakage stays far
below 30%. A footer can only cut current that flows through VGND. The rest flows from the nodes at
VDD (the high storage node and both bitline drains) straight into the substrate, or from the n-well
into the p+ drain of the low node, whose reverse bias a raised VGND lowers only slightly. The leakage_terms
bench splits one gated cell's hold current (wordline low, bitlines at VDD) into these mechanisms,
each on its own devices and ammeters, and their sum closes on the whole cell within 0.01%. The
figures below come from the schematic with the kept cell (0.42/0.5 pull-ups, 0.55/0.15
pull-downs, drawn junction areas), ``signoff sim signoff/karso.toml leakage_terms --corner C``,
VGND at 0, pA a cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Off pull-up channel
     - Off pull-down channel
     - Off access channels
     - GIDL
     - n+ junctions at VDD
     - p+ junctions
     - Through VGND
     - Without the pull-up channel
   * - tt
     - 0.531
     - 0.0002
     - 0.086
     - 0.035
     - 0.408
     - 0.002
     - 0.001
     - 99.7%
     - 99.6%
   * - ss_cold
     - 0.147
     - 0
     - 0.0001
     - 0
     - 0.146
     - 0
     - 0
     - 100.0%
     - 100.0%
   * - ff_hot
     - 173.7
     - 0.94
     - 71.5
     - 73.8
     - 0.92
     - 19.3
     - 7.3
     - 88.9%
     - 88.3%
   * - sf_hot
     - 209.3
     - 0.11
     - 97.0
     - 85.4
     - 0.15
     - 19.3
     - 7.3
     - 90.8%
     - 90.7%
   * - fs_hot
     - 33.9
     - 3.74
     - 2.62
     - 0.82
     - 0.11
     - 19.3
     - 7.3
     - 43.0%
     - 32.0%

At the hold VGND of each corner the same bench gives the figures below. The n+ junctions of the
nodes at VGND (the low storage node and both pull-down sources) then carry part of the cell current
straight to the substrate, beside the footer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold VGND
     - Cell
     - n+ junctions at VGND
     - Cut of the cell
   * - tt
     - 367 mV
     - 0.030
     - 0.001
     - 94.4%
   * - ss_cold
     - 588 mV
     - 0.0002
     - 0
     - 99.9%
   * - ff_hot
     - 295 mV
     - 43.0
     - 13.0
     - 75.2%
   * - sf_hot
     - 296 mV
     - 46.9
     - 13.0
     - 77.6%
   * - fs_hot
     - 55 mV
     - 32.4
     - 9.2
     - 4.3%

The last two columns of the first table are the largest share of the cell current that any footer
could cut. At
fs_hot, 57% of the cell current is n+ junction current at VDD and 21% is the p+ drain of the low
node, which a raised VGND cuts only as it nears VDD. A 60% cut of the gated half, which a 30% cut of
the array needs, is therefore out of reach at fs_hot for a 6T cell behind an nfet footer in this
PDK. With the 0.35 um pull-ups of the drawn cell before the attempts below, the same bench gave
88.8 pA a cell at fs_hot, of which 52.6 pA was the off pull-up channel (cut only through DIBL) and
27.5 pA the junctions at VDD, so 77.3% flowed through VGND but only 18.0% without the pull-up.

The n-well of the array leaks to the substrate in both halves alike. The drawn cell has an n-well
strip 2.05 um wide along the column, 2.29 um2 and 2.49 um of edge a cell, and the kit's n-well diode
(sky130_fd_pr__model__parasitic__diode_pd2nw) gives 2.94 pA a cell at the hot corners, against
0.00001 pA at tt. That is 1.7% of a cell at ff_hot, 1.4% at sf_hot and 8.7% at fs_hot, so
hold_leakage carries it in both halves.

Read current and footer width
-----------------------------

The first estimate of 60 uA a cell put the footer near 80 um at L = 0.5 um. The kit gives 190 uA
a cell at ff_hot, and the footer sized for a 50 mV lift is 86.4 um at L = 0.25 um (5.40 um a
share). Shorter footers leak much more per square (L = 0.15 um leaks 18 times more a micron than
0.25 um at ff_hot), so the sizing script picks the length by leakage margin. With the 0.55 um
pull-downs of the kept cell the read current is lower, and the footer for the same lift is 73.2 um
(4.57 um a share).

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
contacts narrower than 0.17 um. The n-well now reaches 0.2 um past the cell's edges and the
implants 0.27 um, which encloses the diffusion by the 0.125 um of nsd.5a and psd.5a where a tap
row lies beyond. signoff's DRC does not report those two rules, so ``layout/implants.py``
checks them on the drawn column in ``make test``.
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

Design attempts at the fs_hot cut
---------------------------------

Three changes were tried on the drawn junction areas, each aimed at the fs_hot cut, and each has
its own record with its figures: "Hold leakage cut at fs_hot: pull-up length", "Hold leakage cut at
fs_hot: pull-down width" and "Hold leakage cut at fs_hot: footer length and width". The starting
point was the drawn cell with 0.35 um pull-ups and 0.84 um pull-downs, whose VGND rose to 1.29 V at
fs_hot until a diode-connected clamp was added. No attempt lifted the fs_hot cut above 7.9%, and
that one leaked eight times more. Where two designs met the other rows, the one with the lower
array leakage was kept, because a cut must never come from a leakier ungated half. The kept design
has 0.42/0.5 pull-ups, 0.55/0.15 pull-downs, a 73.2/0.25 um footer and no clamp, and its fs_hot
cut is 2.0%.

Hold leakage cut at 125 C
-------------------------

Runs of hold_leakage at the supply and temperature ends of tt, ss and ff (schematic, the CI run of
752194d) missed the 30% cut at 125 C with typical and slow transistors: 12.98% and 3.87% at 1.62 V.
The cause is the one of the fs_hot cut. At 125 C the diffusions at VDD leak 26.6 pA a cell into
the substrate, and the diffusions on VGND carry more of what reaches VGND than the footer does
(leakage_terms at tt and ss, 125 C, schematic). Three attempts, each with its own record, found no
fix: "Hold leakage cut at 125 C: footer off current", "Hold leakage cut at 125 C: junction areas"
and "Hold leakage cut at 125 C: bitlines in sleep". The best, the least junction areas of the logic
rules with a footer too weak to carry a read, gave 17.09% and 5.56%, so none was kept and the row
stays unmet.

Hold window of the kept design
------------------------------

The kept cell (0.42/0.5 pull-ups, 0.55/0.15 pull-downs, 0.42/0.15 access devices, drawn junction
areas) with the 73.2/0.25 um footer and no clamp was run on the schematic with the benches below,
``signoff sim signoff/karso.toml BENCH --corner C``, 30 mismatch samples where the row takes them.
Hold VGND is that of hold_leakage at the nominal devices. The hold SNM is the mean minus 3 sigma,
with the range of VGND over its samples. The settled hold reads 17 words after 10 s with the
footer off, and VGND is taken at wake.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold VGND
     - Hold SNM
     - VGND of the SNM samples
     - Settled hold, VGND at wake
     - Read SNM
   * - tt
     - 367 mV
     - 520 mV
     - 379 to 401 mV
     - 17 words, 367 mV
     - 197 mV
   * - ss_cold
     - 588 mV
     - 278 mV
     - 589 to 595 mV
     - 17 words, 596 mV
     - 226 mV
   * - ff_hot
     - 295 mV
     - 547 mV
     - 331 to 398 mV
     - 17 words, 294 mV
     - 101 mV
   * - sf_hot
     - 296 mV
     - 392 mV
     - 333 to 401 mV
     - 17 words, 296 mV
     - 82.5 mV
   * - fs_hot
     - 55 mV
     - 602 mV
     - 60 to 67 mV
     - 17 words, 55 mV
     - 224 mV
   * - sf, -40 C
     - not run
     - 360 mV
     - 542 to 562 mV
     - 17 words, 539 mV
     - not run

The settled hold at fs and -40 C, which the same run took as well, read its 17 words with VGND at
582 mV. The gated write at ss_cold takes 0.091 ns (write_path), and read_path at ff_hot, where the
footer is sized, gives a bitline_ratio of 1.008 and a gated_ratio of 1.000 with the narrower footer.
write_path at sf and -40 C and read_path at the other corners were not run on this cell.

Retention on the drawn junction areas
-------------------------------------

With the junction areas of the drawn cell (bitline and ground contacts shared with the mirrored
row, storage node merged) and 0.35 um pull-ups, hold_leakage at fs_hot found VGND at 1.29 V and all
128 gated cells at mid-rail. The halved pull-down sources and merged storage nodes leave less n+
diffusion on VGND to sink the cell current into the substrate, and at fs_hot the off pull-ups feed
VGND faster than the footer and those junctions carry it away. A diode-connected clamp in each
footer share first held VGND at 290 mV there. The fix that was kept is the 0.5 um pull-up with the
0.55 um pull-down, which cut the current into VGND at fs_hot from 68.6 to 14.6 pA a cell, so VGND
settles near 55 mV with no clamp, and at most 588 mV (ss_cold) at any corner.

Junctions of zero area in ngspice
---------------------------------

The first run of leakage_terms summed its mechanisms to 106% of the whole cell at tt and 120% at
ss_cold. A BSIM4 junction with exactly zero area and perimeter carries 1e-14 A in ngspice, which is
more than a cold cell leaks, and each channel copy had two of them. The copies now have junctions
of 1e-6 um2, which carry only gmin, and the sum closes within 0.01% at every corner.

gmin in the mechanism bench
---------------------------

At ss_cold the held cell at the hold VGND draws about 0.1 fA, so a gmin of 1e-18 S across its
twelve junctions was 8.8% of it. leakage_terms runs with gmin of 1e-20 S, which converges with the
whole gated half in the matrix. An absolute tolerance of 1e-20 A was also tried, and its operating
point did not converge.

Clamp choice in the sizing script
---------------------------------

When the sizing script first chose among footer lengths with a clamp, it ranked them by the array
cut of the worst corner alone, and picked a 592 um footer at 2 um, which raised the fs_hot cut of
its model from 7.0% to 12.5% and dropped sf_hot to 25.6%. The script now ranks first by the number
of corners that meet the 30% array cut, then by the cuts from the worst corner up, then by gate
area, and it sizes a clamp at each swept length no narrower than 0.42 um a share.

Body-effect fit of a narrower pull-down
---------------------------------------

kit_devices.py, run on the 0.5 um pull-down of the second attempt, fitted a body effect of -0.009
for the pull-down and access devices at ss_cold, and footer.py refused the file. At -40 C the
channel current of the off pull-down with its source raised sits close to the drain junction
current, which the fit subtracts, so the slope of what is left is noise. The kept 0.55 um cell fits
without it. The access device already falls back to the pull-down's fit when its channel is below
the solver's floor; the pull-down has no such fallback yet.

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
wordlines reached 1.705 V on a supply of 1.62 V. The deck now takes the relative, node and
charge tolerances of the other pattern decks, and the stimulus carries time-step marks from the
wake to the end of the run. With 25 ps marks from edge 0 to the start of precharge in every read
slot, as read_path has over its measured edges, the run at tt took 15,326 time points and 10.7
CPU-minutes (about 16 at ss_cold and 9 at fs_hot), which six such runs in CI cannot afford. The
marks now fall every 0.5 ns, half the largest step of rw_pattern, and the run at tt took 5,703 time
points, 4,874 of them after the wake. It read its 17 words with the highest unselected wordline at
9.1 mV, against 9.3 mV with the 25 ps marks.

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

The same benches were run again, by the commands of ``make crossings`` with four at once, on the
final design: the 0.42/0.5 cell, the 73.2 um footer, the halved sense amplifier, precharge and mux
legs, and the drawn column extracted in read_path and write_path. Every row was met at every
crossing except the hold leakage cut at fs_hot, which is the corner's own run. The worst figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff, 1.62 V, 125 C
     - sf, -40 C
     - sf_hot
     - fs, -40 C
     - fs_hot
   * - hold leakage cut, %
     - 47.87
     - 33.8
     - 47.31
     - 38.26
     - 47.24
     - 1.98
   * - hold SNM, mV
     - 277.6
     - 468.3
     - 360.3
     - 391.9
     - 239.1
     - 601.7
   * - read SNM, mV
     - 229.0
     - 113.1
     - 140.4
     - 82.9
     - 259.1
     - 224.7
   * - sense offset, mean minus 3 sigma, mV
     - -26.9
     - -32.5
     - -25.8
     - -29.8
     - -28.1
     - -33.5
   * - read access, ns
     - 4.058
     - 3.484
     - 3.811
     - 3.651
     - 3.680
     - 3.714
   * - bitline_ratio
     - 1.010
     - 1.019
     - 1.009
     - 1.017
     - 1.011
     - 1.016
   * - gated write, ns
     - 0.110
     - 0.075
     - 0.073
     - 0.078
     - 0.101
     - 0.121

The hold operating point converged at fs, -40 C in hold_leakage and in all 30 samples of
hold_snm. The passive crossings were not run again on the final design.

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

Rows of the redesigned sense amplifier
--------------------------------------

After the sense amplifier's redesign the column script stopped at the row latch_out_n. The rows
of the output latch had been written for the NAND latch, with OUTL and OUTR on its gates, and each
row checks that its gate nets are those of its gate tracks. The NOR latch takes OL and OR on its
gates, and the inverters that drive them had no row. The inverters now have an n row and a p row
of their own below the tail, each mirrored about the column's axis. The NOR latch is drawn in one
p island and one n island with its LATB half on the left, next to the spines of LATB and OL.

The single-finger latch devices of the first drawing carried their current in opposite directions
in the two halves. Each matched device now has two fingers (4 um for the input pair, 2 um for the
latch), with the shorted dummies still at the ends of the rows. The n row of the latch, two
islands with their taps, is 5.75 um wide and sets the column's width at 6.02 um, against 5.55 um
before. The column grew from 59.25 to 68.55 um in height.

Junction areas of the redesigned amplifier
------------------------------------------

The redesigned netlist came with estimated junction areas, so the test that compares the netlists
with the drawing failed on sense_amp. The estimates took each input device as one diffusion of
1.2 um2 on either side and left the stack nodes of the NOR latch (LA and LB) without contacts. The
drawing shares the middle TAIL diffusion between two fingers (ad 1.16 um2, as 1.74 um2 for XIL)
and contacts LA and LB (0.258 um2 on either side of XLA3). The areas are now written from the
drawing by ``layout/column.py --update``, which leaves w and l as they are.

Time of the CI run
------------------

CI may run on a machine of 2 cores, where its limit is 120 minutes, so the whole of ``make test``
must stay within 150 CPU-minutes. ``make test`` prints its CPU time (user and system time of
every process it waited for, build included) and its wall time as its last line.

The whole-macro runs set most of that time. In the rw_pattern run at tt, a slot of 20 ns takes
about 129 time points, and 88 of them fall within 0.5 ns of the eight clock edges, about 11 an
edge. Each edge of a PWL source is two breakpoints, and after each one ngspice cuts the step to a
tenth of the last and then at most doubles it a step. Two stimuli without breakpoints were tried
on the first 245 ns of rw_pattern at tt: the same points as a behavioural source, and a clock of
tanh-shaped sine edges with the same 0.1 ns 10 to 90% time and the same 50% crossings. ngspice
then took 257 and 483 time points, stepped over the clock edges and read no word right, so the
breakpoints of the pin sources stay. A netlist read without the hspice mode of sign-off took 27%
less time a Newton iteration but 200 s to read the kit's models, so that mode stays too.

The tolerances were then studied on the same 245 ns at tt (one ngspice thread each, several runs
at once on 8 cores). These runs, and the full runs below, were made on the first landed cell
(0.35 um pull-ups) with the columns still schematic:

.. list-table::
   :header-rows: 1

   * - reltol
     - abstol
     - Time points
     - Iterations
     - Transient s
     - Words right
   * - 2e-3
     - 1e-11
     - 1,654
     - 9,836
     - 67.3
     - all
   * - 5e-3
     - 1e-11
     - 1,379
     - not printed
     - not printed (analysis 65.5 s against 80.6 s for 2e-3 beside it)
     - all
   * - 5e-3
     - 1e-9
     - 1,379
     - 8,163
     - 56.8
     - all
   * - 1e-2
     - 1e-11
     - 1,328
     - 9,358
     - 57.0
     - none

A relative tolerance of 1e-2 flips the written cells as the loose charge tolerance did before, so
5e-3 is a factor of 2 from failure, and rw_pattern and hold_pattern take it only with full runs
at the corners to show it. rw_pattern at reltol 5e-3 read 32 of 32 words at tt, ss_cold and
ff_hot. The highest unselected wordline at tt read 3.4 mV against 5.0 mV, because the peak falls
between coarser time points. hold_pattern at reltol 5e-3 read 32 of 32 words at ff_hot for the checkerboard and its inverse, in 6.2 CPU-minutes a run with about ten simulations at once on the 8 cores, so the bound of 5 CPU-minutes a run is still missed.

read_path and write_path simulate the critical path: the controller, the periphery, the far bit
pair whole, and the other seven pairs with only rows 0, 1 and 15, which these benches access,
with their precharge, mux leg, footer share, bitline wires and sense amplifiers. The wordlines of
the accessed rows, SAE, PRE_B, SEL and VGND keep their transistor loads, and the gated read still
draws the read current of all 16 columns through the footer. Against the whole macro at tt, both
with bitline development from the wordline's 50% point:

.. list-table::
   :header-rows: 1

   * - Figure
     - Whole macro
     - Critical path
   * - access_ns
     - 3.2071
     - 3.2071
   * - split_mv
     - 1806.1
     - 1806.0
   * - gated_ratio
     - 1.00018
     - 1.00022
   * - bitline_ratio
     - 1.0089
     - 1.0120
   * - wlen_margin_ns
     - 0.7615
     - 0.7615
   * - write_ns
     - 0.06829
     - 0.06838
   * - wden_margin_ns
     - 0.65507
     - 0.65437
   * - precharge_margin_ns
     - 0.51607
     - 0.51592

The bitline ratio moves by 0.003 toward its limit, since the sliced pairs' bitlines are lighter.
The read at tt took 70.9 CPU-s against 100 s for the whole macro, and the write 58 s against
about 95 s.

read_snm swept the butterfly with dc sweeps, which take about 14 Newton iterations a point in
the hspice mode. Like hold_snm it now ramps the forcing source over 1 us in a transient. At tt
its 30 samples gave a mean minus 3 sigma of 318.16 mV against 317.99 mV with the dc sweeps, in 29
CPU-s against 199 CPU-s.

Average power with the drawn column
-----------------------------------

The CI run of the macro with its eight drawn columns extracted gave 273.2 uW at tt, against the
limit of 250 uW (controller 83.3 uW). The loads branch had given 229.8 uW with the same controller
and the schematic columns. A transient of the power deck with its supply currents written showed
no static current (under 1 uA in the quiet part of every slot), so the rise is dynamic. A read
slot took 4.8 pJ from the core supply and a write slot 2.8 pJ. A read spent about 605 fC in the
sense window and 680 fC more than a write in the precharge window, which is the sense
amplifiers' evaluation and reset. The extraction puts about 10 fF of wiring on each of OUTL and
OUTR, 6 fF on SL, SR and TAIL, 7 fF on DL and DLB, 10 fF on each bitline and 5 fF on SAE in every
drawn column, and the drawn diffusion of TAIL, SL and SR is large.

Copies of the CI's power deck with device sizes scaled in the extracted netlist (an estimate,
with the junction perimeters left as drawn) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Core uW
     - Total uW
   * - none (the CI run)
     - 189.6
     - 272.7
   * - sense amplifier input pair 8/0.3 to 4/0.3
     - 181.1
     - 264.2
   * - and its cross-coupled latch 4/0.3 to 2/0.3
     - 173.8
     - 256.9
   * - and the precharge at 0.42 um and the mux legs at 0.63 um
     - 161.4
     - 244.4

Clock gating of the controller's access, write, sense and sleep registers was estimated at
about 4 uW net, since each gate costs about half of what it saves on so few registers, and was not
made. The amplifier, the precharge and the mux legs now have those sizes, and the drawing follows
them. With them, ``signoff sim signoff/karso.toml power --corner tt`` gave 235.1 uW
(controller 83.2 uW), the column configuration passed DRC, LVS, its rows and both faults with the
column at 6.02 x 62.87 um, and the sense amplifier's offset at tt had a sigma of 8.55 mV and a mean
minus 3 sigma of -30.2 mV against the bound of 50 mV. read_path at ss_cold gave 4.058 ns of access
and write_path at ss_cold 0.110 ns of write, both with the drawn column.

In the CI run of a clean clone of the commit that recorded this study, ``make test`` took 247.2
CPU-minutes and 43.7 minutes of wall time on 8 cores, with four runs of the crossings below
started beside it for its last 18 minutes. The CI run before the study took 223.1 CPU-minutes and
38.4 minutes alone. Of that run, hold_pattern took 72 CPU-minutes in 10 runs, the settled hold 56
in 6 (5.2 at tt, 18.0 at ss_cold and at sf, -40 C), rw_pattern 35 in 5, hold_snm 29, sense_offset
14, and the other benches 17 together. The settled hold at the cold corners takes about as many
time points as at tt, so its Newton iterations at a gmin of 1e-18 S set its cost there.

Operating point and marks of the settled hold
---------------------------------------------

The settled hold at ss_cold and at sf, -40 C took about 18 CPU-minutes a run in CI. Runs of its
deck outside signoff, with signoff's start-up file and one ngspice thread, split that time. Up to
the wake (the 10 s hold included) the ss_cold run took 780 s of analysis, of which the transient
was 37 s. The rest was the power-up operating point. At gmin 1e-18 S, Newton's first 100 direct
iterations fail at the cold corners, and the fallbacks then took about 740 s.

Settings of the operating point were tried on the same run up to the wake, first with the
controller of the earlier phase code and 0.6 um matched-delay stages:

.. list-table::
   :header-rows: 1

   * - Options added
     - Analysis s
     - VGND at the end of the hold
   * - none
     - 780
     - 615.23 mV
   * - itl1=2000
     - 180
     - 615.30 mV
   * - noopiter gminsteps=20
     - 132
     - 615.22 mV

A further attempt set gmin to 1e-12 S for the operating point and back to 1e-18 S after 5 ns, by a
stop and resume in the control section. After the resume the whole run took under 700 time
points, VGND read 0 V at wake and only 7 to 9 words were right, and the same happened with the
stop and resume alone, so it was dropped.

The deck went to noopiter with 20 gmin steps. With the present controller (the rotated phase code
and the 0.7 um matched delay) the CI run of a clean clone then failed at ss_cold: gmin stepping
and source stepping failed, the transient operating point ran, and the run had not finished after
signoff's 30 minutes. Operating points alone of that run's deck at ss_cold gave:

.. list-table::
   :header-rows: 1

   * - Options added
     - Result
   * - none
     - converged after true gmin stepping, on a false solution with 0.63 A from VDD
   * - noopiter and 20, 100 or 100 with 100 source steps, or gmin 1e-17 S
     - gmin and source stepping failed, transient operating point
   * - itl1=500 gminsteps=50
     - converged in 205 direct iterations, 12 s, wordlines at 0 V and VGND at 42 uV
   * - itl1=500, operating points at the other corners
     - direct at ff_hot, sf_hot and fs_hot (44 to 52 iterations), dynamic gmin stepping at tt
       and at sf, -40 C

The deck now gives the operating point 500 direct iterations and keeps ngspice's fallbacks. With it
``signoff sim`` read 17 words at ss_cold (VGND 615.1 mV at wake), tt (399.7 mV), sf_hot and sf, -40 C
(309.1 and 569.1 mV), the VGND at wake within 0.1 mV of the runs before.

After the wake the time-step marks now fall every 1 ns, the largest step of rw_pattern, in place
of every 0.5 ns. At tt this took 4,484 time points against 5,725, and the run read its 17 words
with the highest unselected wordline at 6.6 mV against 8.4 mV. The full run at ss_cold, with the
new marks but the old operating point, read 17 words with VGND at 615.2 mV at wake and the
highest unselected wordline at 6.0 mV, as the CI run before did.

The branch runs with noopiter took fs at -40 C along, which is no configuration of CI. There the
drawn columns read wrong bits in every even word, the ungated word 0 included, with VGND at
604 mV at wake, so 8 of 17 words were right. The deck at gmin 1e-18 S already started from a false
operating point at fs, -40 C before (the table of the section above), and fs at -40 C stays an
open item.

Integration method and truncation tolerance
-------------------------------------------

Two more settings were tried on the whole rw_pattern run at tt, outside signoff and without its
start-up file, against the deck's own options. Gear integration took 8,761 time points against
7,325 (358 rejected against 4) and read every word. A truncation tolerance of 14 against the
default 7 took 7,056 time points and read no word right, as the loose charge tolerance did once.
Neither was kept. With these, and the tolerance study above, the whole-macro runs stay near their
present cost. The CI run of a clean clone of commit 56d89ca took 220.6 CPU-minutes and 38.8 minutes
of wall time for ``make test`` on 8 cores, against 150 CPU-minutes, so the item stays open.

Hold tables of the model
------------------------

The model first read its hold currents at nine VGND points, k * vdd / 8, so the first point after
0 V lay at 202 to 248 mV. At fs_hot the balance of the gated half lies at 55 mV, inside that first
interval, where the footer's off current (zero at 0 V, rising as 1 - exp(-V / vT)) and the cells'
current (changing sign) were both interpolated linearly. The straight line under the footer's
steep rise gave too little footer current, and the model's hold VGND came out at 141 mV against
55 mV from a fine sweep of the same run. At ss_cold the sign change of the cells' current between
607 and 810 mV put the model's VGND 65 mV high. The bench now passes a grid of 29 points in the
parameter file, dense below 40 mV (Model bench, Hold tables), and the model's hold VGND lies within
1.5 mV of the fine sweep at every corner.

Set flip-flop in the phase state
--------------------------------

The phase state reset to its last phase, 10, so its upper bit took a set flip-flop. At the slow
corner ``sky130_fd_sc_hd__dfstp_1`` takes 1.29 ns from clock to Q against 0.78 ns for
``dfrtp_1``, and the half-period path from the phase state through the last-phase decode to the
SLEEP register failed by 0.46 ns in the flow's timing of the synthesised netlist. The Gray code was
rotated to 01 11 10 00, so the last phase is 00 and reset needs no set flip-flop (Controller flow,
Phase code).

Matched delay against the routed controller
-------------------------------------------

With 0.6 um stages the least matched delay at ff_hot was 0.724 ns, and the routed controller
missed the check of the latest A_R, SEL and D_R against the earliest WLEN and WDEN plus that delay
by 0.06 to 0.11 ns at the slow corner, with every floorplan and clock-tree setting tried. The four
stages were lengthened to 0.7 um (0.908 ns at ff_hot), the SDC takes 0.90 ns, and the project row
matched_delay holds the transistors to it at every corner (Controller flow, Matched delay chain).
The routed address, select and data outputs are later than the synthesised ones by at most
0.62 ns at the slow corner, less than the least WLEN and WDEN margins, so the transistor benches
keep the synthesised controller.

Start of the settled hold at fs, -40 C
--------------------------------------

The settled hold sets its cells by ``.ic`` in the stimulus, and ngspice holds them there while it
solves the operating point. A branch run with ``noopiter`` started from a false operating point at
fs, 1.62 V, -40 C and read 8 of 17 words (Operating point and marks of the settled hold); its log
was not kept, so which fallback it took is not known. With the present deck (500 direct
iterations, then ngspice's own fallbacks) ``signoff sim ... hold_pattern_settled --corner fs_hot
--at temp=-40`` on the design of the last CI run failed the direct iterations and dynamic gmin
stepping, finished by true gmin stepping, and read 17 of 17 words with VGND at 621.8 mV at wake
and the highest unselected wordline at 6.5 mV. The run took 12.5 CPU-minutes, most of it in the
operating point.

Operating points alone of the same deck at fs, -40 C (one run each, three at once):

.. list-table::
   :header-rows: 1

   * - Options
     - Result
   * - itl1=500, as the deck
     - true gmin stepping completed after dynamic stepping failed, 424 CPU-s
   * - itl1=500 gminsteps=10
     - spice3 gmin stepping failed, then source stepping, stopped after 9 CPU-minutes
   * - itl1=1500
     - not converged after 9 CPU-minutes, stopped
   * - gmin 1e-15 S for a first operating point, then 1e-18 S
     - the first converged at once, the second did not start from it and was stopped after 7
       CPU-minutes

The deck keeps its options. The check of the pattern bench now reads the initial transient
solution from the run's log and fails the run when any of the 512 cell nodes lies more than a
tenth of VDD from its set level, or when ngspice fell back to a transient operating point, so a
false start can no longer pass as a retention failure or as a good read. The crossing is the row
hold_pattern_settled_fs_cold beside the one at sf, -40 C.

Time-step marks of the settled hold
-----------------------------------

After wake the settled hold marked the time step every 1 ns from the wake to the end of the run,
with four breakpoints every 4 ns, and ngspice cuts its step after each breakpoint. Only the part
of a read slot from rising edge 0 to precharge after rising edge 1 moves the array. Edges 2 and 3
move only the controller. The marks now run from 0.3 ns before rising edge 0 to 2.7 ns after
rising edge 1 in every read slot, and from the wake edge in the first one. Both stimuli were run by
``signoff sim`` on the same design (the design of the last CI run), three runs at once:

.. list-table::
   :header-rows: 1

   * - Corner and marks
     - Words of 17
     - Unselected wordline, mV
     - VGND at wake, mV
     - Time points after wake
   * - tt, marks to the end
     - 17
     - 5.9
     - 399.7
     - 3,585
   * - tt, marks over the reads
     - 17
     - 6.2
     - 399.7
     - 2,868
   * - ss_cold, marks to the end
     - 17
     - 5.7
     - 615.1
     - 3,460
   * - ss_cold, marks over the reads
     - 17
     - 5.6
     - 615.1
     - 2,737

The figures do not move beyond the sampling of the wordline peak, and the run keeps 80% of its
time points after wake. The operating point and the hold (about 830 points) are untouched, so the
run as a whole gains less. The ``signoff sim`` calls at ss_cold took 829 and 520 CPU-s, each beside
seven or more other simulations on the 8 cores, and each also started a copy at -40 C that was
stopped early (after about 2 minutes in the first call and 20 s in the second), so the saving is
not measured better than that.

Sleep current of the periphery
------------------------------

The first design held its periphery on pfet_01v8 at 0.15 um, which leaks about a thousand times an
nfet of the same width when off. The standby bench, run by ``signoff sim`` on that design (commit
a4b073a) and on the present one, schematic cells, puts the macro's sleep current by block as
follows (pA):

.. list-table::
   :header-rows: 1

   * - Block
     - tt, first
     - tt, now
     - ss_cold, first
     - ss_cold, now
     - ff_hot, first
     - ff_hot, now
   * - array, footer off
     - 72.3
     - 72.3
     - 19.9
     - 19.9
     - 28,550
     - 28,500
   * - row decoder
     - 8,957
     - 19.3
     - 9.26
     - 4.19
     - 10,830,000
     - 3,006
   * - control drivers
     - 4,061
     - 6.94
     - 2.78
     - 1.36
     - 5,109,000
     - 1,520
   * - amplifiers, latches and Q drivers
     - 8,297
     - 21.3
     - 8.16
     - 3.18
     - 5,817,000
     - 5,851
   * - write drivers
     - 1.02
     - 0.21
     - 0.0002
     - -0.0002
     - 890
     - 226
   * - precharge and mux legs
     - 8.87
     - 0.20
     - -0.004
     - -0.007
     - 5,856
     - 1,059
   * - controller
     - 203
     - 203
     - 54.3
     - 54.3
     - 64,290
     - 64,290
   * - macro
     - 21,600
     - 323
     - 94.4
     - 82.9
     - 21,860,000
     - 104,500

At sf_hot the macro fell from 678 nA to 53.2 nA and at fs_hot from 5.36 uA to 52.8 nA. The first
design's figures agree with the split measured on it before the bench existed (row decoder 9.6 nA
and control drivers 4.1 nA at tt) within 7%, and with its core current within 10% at tt, ff_hot,
sf_hot and fs_hot and 3% at ss_cold. The amplifiers come out 26% higher at tt and 35% at ff_hot
than the earlier split, and the controller at sf_hot half of it. The earlier split was taken with
the whole macro held 10 s, and its blocks add up to more than its core at tt, so the bench's split
is the one kept.

Every PMOS that is off in sleep is now pfet_01v8_hvt, at 0.2 um in the drivers and row nors and
0.25 um in the predecode gates, widened for the same edge, and the NMOS that are off are at 0.18 um
where the kit's bins leak less there. The controller's kit cells already use hvt pfets, so the
controller is now the largest block in sleep at every corner.

The changes that failed on the way:

* With the wordline pull-up at hvt 8/0.2 um its gate doubled, and the first driver stage, at
  1.26 um, pulled SELB up so slowly that both devices of the wordline driver's output stage
  conducted together for longer. The first stage's pfet was widened to 1.68 um.
* pfet_01v8_hvt at 0.18 um in the 1 to 3 um widths falls in bins that leak more than at 0.2 um, so
  those devices moved to 0.2 and 0.25 um.
* The row nor's enable pfet at 0.25 um doubled the nor's rise, so it stays at 0.2 um.
* The heavier decoder enable shortened the matched delay's least rise at ff_hot, so the chain's
  channel went from 0.7 to 0.695 um, which holds it near 0.91 ns.
* The write driver's enable nfet holds a data line at VDD in sleep, so the stacks moved to 0.18 um
  and narrower, with the gated write at ss_cold still well inside 2 ns.
* The sense amplifier's folded devices with nf stopped ngspice on the kit's models, so they are
  drawn as fingers of one finger's width with m. A single wide device leaks about seven times as
  much as the same width in 1 um fingers at fs_hot, because the kit's models are binned by finger
  width, and the schematics of the amplifier, the latch and the footer share that are one wide
  device differ from the drawn column there (pending list).
* The nor2 of the precharge driver had the junction areas of its two series pfets on the wrong
  terminals (the shared diffusion on the outer nodes). They were swapped back.

Start of the standby bench
--------------------------

The standby bench first solved an operating point with the 512 cell nodes and the latches held by
nodesets, as the hold leakage bench does. In this circuit each nodeset costs every Newton
iteration a search of the whole matrix, so the operating point took 30 to 50 of the 60 to 75
CPU-s of a run at tt, ff_hot, sf_hot and fs_hot. At ss_cold, at gmin 1e-18 S, the direct
iterations, dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to
a transient operating point after 23 CPU-minutes on the present design and 27 on the first, with
every cell at mid-rail. Without the cells' nodesets the operating point at ss_cold had not converged
after 6 CPU-minutes. A gmin of 1e-12 S converged in 43 iterations, but at that gmin a junction
carries about a picoampere, more than a whole block draws at ss_cold.

The bench now starts the transient from initial conditions: the cells and the output latches at
their set levels and every other node at 0 V. The blocks power up in reset within about 0.2 ns, the
controller is clocked into sleep, and VGND rises with the footer off. The run lasts 10 s because
VGND takes about 4 s to settle at ss_cold. At the end of the run VGND is within 0.5 mV of the hold
leakage bench's operating point at every corner, the array's current agrees with it within 0.1% at
tt and the hot corners and 1.3% at ss_cold, and the blocks' currents agree with the operating point
start within 1% where both ran. A run takes about 30 CPU-s at every corner.

In the power-up the wordlines reach about 0.56 V for less than 0.1 ns, which the bench's check of
every cell at the end of the run covers; the wordline peak it prints is taken from 1 ns on. With
the trapezoidal rule the supply currents rang by 100 uA from one time point to the next long after
the clock edges, so the bench integrates with Gear. abstol 1e-15 A gave the same currents as 1e-16
at ss_cold and 1e-17 at tt. ngspice's least time step is 1e-11 of the largest, and a largest step
of 0.2 s stopped the run at the power-up, so the bench takes 50 ms.

Tolerance of hold_pattern on the hvt periphery
----------------------------------------------

The first CI run on the hvt periphery (clean clone of 2718ad5) read 27 of 32 words in hold_pattern
at tt, for the checkerboard and its inverse, and 32 at every other corner. Words 3, 17, 19, 25 and
27 came back as the word read before them. A copy of the tt run that also wrote the controller's
outputs, SAE, the data lines of bit 0 and its amplifier's nodes showed SAE firing on time in every
slot, but in the read of word 3 DL0 stayed high and DLB0 fell, so the amplifier latched the old
value. The same copy at reltol 1e-3 read word 3 correctly, and ``signoff sim ... hold_pattern
--corner tt`` at reltol 2e-3 read 32 of 32 words for both patterns. The deck had run at 5e-3 since
a study of its run time, when all corners read every word on the first periphery. It now runs at
2e-3, as the settled hold does.

Planted wordline pull-up
------------------------

The planted fault of the standby bench gives row 9 a copy of the row cell whose wordline pull-up is
pfet_01v8 of 4/0.15 um. ``signoff sim signoff/karso.toml standby --corner tt`` on a copy of the
project with the patch applied put the row decoder at 473 pA against 19.3 pA and
periphery_over_array at 6.94 against at most 1. ``signoff run signoff/karso.toml`` plants it at
every corner, and in the CI run of a clean clone of 752194d it was caught with
periphery_over_array from 0.45 to 21.5 (ff_hot).

Settled hold from its initial conditions
----------------------------------------

The settled hold sets its cells by ``.ic`` and held them there while ngspice solved the power-up
operating point, which at gmin 1e-18 S needed gmin stepping at ss_cold and at -40 C. In the CI run
of a clean clone of bf62512 its seven runs took 69.7 CPU-minutes, about 26 of them for the run at
fs, -40 C. The stimulus now starts the transient from the initial conditions (``uic``): the cells
at their set levels and every other node at 0 V, so the macro powers up in the first nanoseconds
and no operating point is solved, so no false operating point can start it. A cell of the 17
words read after the hold that the power-up disturbed would read wrong; the other 15 words, all on
true ground, are not read in this run. The check of the run accepts a log that says the
operating point was skipped by ``uic`` and still checks the initial solution of any other.

Copies of four runs of that CI run with ``uic`` added, four ngspice runs at once:

.. list-table::
   :header-rows: 1

   * - Run
     - Words of 17, operating point / uic
     - VGND at wake, mV
     - Unselected wordline, mV
     - CPU-s with uic
   * - tt
     - 17 / 17
     - 399.8 / 399.8
     - 6.8 / 6.8
     - 205
   * - ss_cold
     - 17 / 17
     - 614.7 / 614.9
     - 4.9 / 5.2
     - 185
   * - sf, -40 C
     - 17 / 17
     - 568.9 / 569.0
     - 5.4 / 5.4
     - 317
   * - fs, -40 C
     - 17 / 17
     - 620.5 / 621.8
     - 7.8 / 7.8
     - 190

In the CI run of a clean clone of ae02bbb the seven runs of the settled hold, all started this way,
read 17 of 17 words and took 24.9 CPU-minutes together, against 69.7 in the run of bf62512; the run
at fs, -40 C took 194 s from its deck to its last file, eight runs at once, with VGND at 621.8 mV at
wake.

CPU of the benches on the hvt periphery
---------------------------------------

``make test`` of the CI run of a clean clone of ae02bbb took 223.5 CPU-minutes and 30.5 minutes of
wall time on 8 cores, against 261.5 and 46.3 in the run of bf62512 and 250 before the periphery
moved to hvt pfets. It prints the CPU of each bench from the run folders:

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - CPU-minutes
     - Processes
   * - karso hold_pattern
     - 78.4
     - 10
   * - karso rw_pattern
     - 35.9
     - 5
   * - karso hold_snm
     - 30.1
     - 180
   * - karso hold_pattern_settled
     - 24.9
     - 7
   * - karso sense_offset
     - 16.5
     - 150
   * - karso read_path
     - 5.7
     - 5
   * - karso write_path
     - 5.6
     - 6
   * - karso faults (stopped early, pending list)
     - 4.7
     - 13
   * - karso standby
     - 3.2
     - 5
   * - karso power
     - 2.3
     - 1
   * - karso model
     - 2.3
     - 7
   * - karso read_snm
     - 1.8
     - 150
   * - column faults
     - 0.8
     - 8
   * - karso hold_leakage
     - 0.7
     - 5
   * - column column_bitline
     - 0.6
     - 5
   * - karso matched_delay, leakage_terms, column drc and cells
     - 0.6 together
     - 14

The standby bench takes 3.2 CPU-minutes at its five corners, about 38 CPU-s a run, above the two
CPU-minutes that it and its planted fault were to add to CI. Its 10 s transient from the initial
conditions sets that cost (see its start above): the operating point that would shorten it failed
at ss_cold. The planted wordline pull-up did not run in this CI run, so its cost is not measured
there. hold_pattern, at reltol 2e-3 since the tolerance note above, took 78.4 CPU-minutes against
69.8 at 5e-3 in the run of 2718ad5.
