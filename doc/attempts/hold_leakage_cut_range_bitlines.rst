Hold leakage cut at 125 C: bitlines in sleep
============================================

The two bitline drains of a cell are the largest n+ diffusion held at VDD in sleep, because the
precharge pfets hold every bitline at VDD. A junction at a few tens of millivolts of reverse bias
leaks far less than one at VDD, so the bitlines' state in sleep was changed. hold_leakage ties
each half's bitlines to its own supply, so a study deck held two whole 16-row arrays whose 16
columns of bitlines run through all their rows, as in the macro: one with VGND on VSS, the
reference, and one with rows 8 to 15 behind the 16 footer shares, off. Both took the same bitline
state, and the cut compares what each draws from VDD. The deck was run by ``signoff sim`` at each
point on a copy of the project and was not kept; its states were:

- bitlines at VDD, as in the macro, which gave the cuts of hold_leakage within 0.01 point;
- bitlines floating, with the off precharge and equaliser cell of each column on them;
- bitlines floating with only the drain junctions of the precharge and equaliser pfets, the case
  of a precharge whose off current is negligible;
- bitlines tied to VSS, with the off precharge on them.

The figures are cuts of the array at the operating point, schematic, every cell holding its bit
and gmin carrying at most 2.4e-5 % of the current.

.. list-table::
   :header-rows: 1

   * - Point
     - Bitlines at VDD
     - Floating
     - Floating, junctions only
     - Tied to VSS
   * - tt, 1.62 V, 125 C
     - 12.98%
     - 12.93%
     - 7.98%
     - 0.80%
   * - tt, 1.98 V, 125 C
     - 16.94%
     - 16.88%
     - 11.43%
     - 1.09%
   * - ss, 1.62 V, 125 C
     - 3.88%
     - 3.87%
     - 4.65%
     - 1.64%
   * - ss, 1.98 V, 125 C
     - 6.62%
     - 6.62%
     - 7.59%
     - 2.69%
   * - ff, 1.62 V, 125 C
     - 33.80%
     - 33.70%
     - 24.78%
     - 1.01%
   * - fs, 1.62 V, 125 C
     - 1.97%
     - 1.97%
     - 1.51%
     - 0.02%

Floating bitlines sag by only 1 to 30 mV, because the off precharge and equaliser pfets leak more
than the 16 cells draw, so the same junction current arrives through the precharge and the cut
does not move. Where the bitlines fall to 10 to 70 mV (junctions only) the bitline drains stop
leaking, but the access device of each high storage node then has nearly all of VDD across it and
leaks into the bitline, a path that the footer does not cut, and VGND falls by 1 to 15 mV. The cut
gains about a point at ss and loses 5 to 9 points at tt and ff, where ff at 1.62 V drops below 30%.
Tied to VSS, the precharge pfets leak with VDD across them and swamp the array, and counted on
the cells alone the cut is still only 6.71% at tt and 5.00% at ss, 1.62 V. The bitlines stay
at VDD in sleep.
