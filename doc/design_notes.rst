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

Metastable cells at the operating point
---------------------------------------

The first whole-macro run drew 378 uA from VDD at its operating point. Every bitcell had settled
at its metastable point, because nothing sets a symmetric latch before the transient. Each
whole-macro stimulus now sets a power-up state on every cell with .ic.

Whole-macro simulation time
---------------------------

The first rw_pattern deck ran with a 0.1 ns print step, which ngspice also takes as its largest
time step, and the sparse solver of ngspice. A 70 ns run took 232 s, most of it for loading and
factoring a matrix of about 2,700 BSIM4 devices on each of 4,741 iterations. The KLU solver, device
bypass, a 1 ns largest step and a relative tolerance of 2e-3 brought the same 70 ns to 28 s. The
controller alone sets the iteration count (2,576 iterations in 70 ns, 8.4 s), because every clock
edge moves its registers, while every array device is loaded on each iteration. The hold benches
keep the default absolute and charge tolerances, because their currents are picoamperes.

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
