Hold leakage cut at fs_hot: pull-up length
==========================================

The bitcell's pull-up length was swept on the drawn junction areas, with and without a
diode-connected nfet_01v8 clamp on VGND (0.42/8 um in each of the 16 footer shares). The
pull-downs were 0.84 um wide and the footer 86.4/0.25 um. The off pull-up carries most of a gated
cell's current at fs_hot, and a raised VGND cuts it only through DIBL, so a shorter pull-up with a
clamp was tried for more cuttable current, and a longer one for less current in all.

Each figure is ``signoff sim signoff/karso.toml hold_leakage --corner C --samples 0`` on the
schematic: the cut of the array against the footer-bypassed array, and the whole array's hold
current with the footer off (256 cells, n-well included).

.. list-table::
   :header-rows: 1

   * - Pull-up
     - Cut tt
     - Cut ss_cold
     - Cut ff_hot
     - Cut sf_hot
     - Cut fs_hot
     - Array at fs_hot
   * - 0.35 um, clamp (start)
     - 38.2%
     - 45.9%
     - 33.0%
     - 33.2%
     - 6.2%
     - 22.0 nA
   * - 0.25 um, clamp
     - 38.9%
     - 46.5%
     - 20.4%
     - 32.7%
     - 7.9%
     - 184.9 nA
   * - 0.5 um, clamp
     - 35.0%
     - 42.9%
     - 34.0%
     - 33.3%
     - 2.5%
     - 10.6 nA
   * - 0.5 um, no clamp
     - 47.1%
     - 47.9%
     - 39.0%
     - 36.4%
     - 2.6%
     - 10.6 nA
   * - 0.7 um, no clamp
     - 48.0%
     - 48.7%
     - 39.0%
     - 36.4%
     - 2.4%
     - 10.0 nA

Without the clamp the 0.25 um pull-up lost every gated cell at ff_hot and fs_hot. With it the
fs_hot cut was the highest seen, 7.9%, at eight times the fs_hot leakage of the 0.35 um pull-up and
with ff_hot down to 20.4%. From 0.5 um the off pull-up leaks less than the junctions at fs_hot, so
VGND stays near 40 mV there without a clamp. The 0.7 um pull-up leaked 41% more at tt and 62% more
at ss_cold than 0.5 um, which was kept, without the clamp. The fs_hot cut stayed below 8% in every
case.
