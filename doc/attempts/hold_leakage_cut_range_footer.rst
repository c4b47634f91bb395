Hold leakage cut at 125 C: footer off current
=============================================

At tt, 1.62 V, 125 C the current that reaches VGND leaves mostly through the n+ diffusions on VGND
into the substrate (11.2 pA a gated cell) and less through the footer. A footer that leaks less lets
VGND rise until those diffusions carry it all, and cuts the cells' channel current further. To
bound what any footer can give, each of the 16 footer shares was made 0.42/4 um in place of
4.57/0.25 um, which conducts well under a hundredth of the present footer's off current. Such a
footer can't carry the read current of a gated row, so this is a bound, not a design.

Each figure is ``signoff sim signoff/karso.toml hold_leakage --corner C --at temp=125 --at
vdd=1.62,1.98`` on a copy of the project with that footer share, schematic, against the kept
design on the same bench.

.. list-table::
   :header-rows: 1

   * - Process, supply, 125 C
     - Kept design, cut
     - Kept design, VGND
     - Footer 0.42/4, cut
     - Footer 0.42/4, VGND
   * - tt, 1.62 V
     - 12.98%
     - 87.9 mV
     - 14.36%
     - 110.3 mV
   * - tt, 1.98 V
     - 16.94%
     - 121.0 mV
     - 18.51%
     - 152.4 mV
   * - ss, 1.62 V
     - 3.87%
     - 55.5 mV
     - 4.31%
     - 63.8 mV
   * - ss, 1.98 V
     - 6.63%
     - 80.5 mV
     - 7.28%
     - 92.0 mV
   * - ff, 1.62 V
     - 33.80%
     - 230.4 mV
     - 35.48%
     - 302.2 mV
   * - ff, 1.98 V
     - 36.99%
     - 295.1 mV
     - 38.45%
     - 380.5 mV

At fs, 1.62 V, 125 C the cut went from 2.0% to 2.03%. The gated cell still drew 39.1 pA at tt,
1.62 V (40.6 pA with the kept footer) against 54.8 pA with VGND on VSS, because the junctions of the
nodes at VDD (26.6 pA at VGND = 0 in ``signoff sim signoff/karso.toml leakage_terms --corner tt
--at temp=125 --at vdd=1.62``) and those on VGND stay. The footer was left as it is.
