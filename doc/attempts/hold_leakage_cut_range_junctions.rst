Hold leakage cut at 125 C: junction areas
=========================================

The current that no footer reaches at 125 C is junction current, set by the areas and perimeters
of the cell's diffusions. In the drawn cell the shared bitline contact is centred 0.345 um from
the access gate, because the cell's height of 1.115 um is set by the 0.5 um pull-up and its contacts.
The other diffusions are already near their least. The bitcell's junction areas were set to those of
a cell drawn at the least spacings of the logic rules (contact 0.06 um from the gate, as the layout
script draws it elsewhere):

.. list-table::
   :header-rows: 1

   * - Diffusion, one device
     - Drawn cell
     - Least under the logic rules
   * - bitline drain, half of a shared contact
     - 0.1449 um2, 1.11 um
     - 0.0609 um2, 0.71 um
   * - storage node, pull-down or access share
     - 0.0845 um2, 0.875 um
     - 0.080 um2, 0.83 um
   * - pull-down source, pull-up drain and source
     - as drawn
     - as drawn

Each figure is ``signoff sim signoff/karso.toml hold_leakage --corner C --at temp=-40,125 --at
vdd=1.62,1.98`` on a copy of the project with those areas in ``cells/bitcell.spice``, schematic.
The last column adds the bound footer of the footer attempt (0.42/4 um a share).

.. list-table::
   :header-rows: 1

   * - Process, supply, 125 C
     - Kept design
     - Least areas
     - Least areas and footer 0.42/4
   * - tt, 1.62 V
     - 12.98%
     - 15.42%
     - 17.09%
   * - tt, 1.98 V
     - 16.94%
     - 19.64%
     - 21.49%
   * - ss, 1.62 V
     - 3.87%
     - 4.99%
     - 5.56%
   * - ss, 1.98 V
     - 6.63%
     - 8.33%
     - 9.17%
   * - ff, 1.62 V
     - 33.80%
     - 35.96%
     -
   * - ff, 1.98 V
     - 36.99%
     - 38.84%
     -

At -40 C the least areas gave the same cuts as the kept design within 0.01 point (46.4 to 49.9%).
At sf_hot the cut was 39.8% and at fs_hot 2.6%. The ungated cell at tt, 1.62 V, 125 C fell from
54.8 to 47.1 pA and the gated one from 40.6 to 32.6 pA.

To find how far the junctions would have to shrink, every area and perimeter of the cell was then
scaled alike. At half of the drawn values the cut was 24.8% (tt, 1.62 V) and 11.2% (ss, 1.62 V), and
at a quarter 30.8% and 16.3%, so ss at 125 C misses even then. No cell under the logic rules comes
near a quarter of the drawn junctions, so the cell was not drawn again.
