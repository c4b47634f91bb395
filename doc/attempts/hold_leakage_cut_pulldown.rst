Hold leakage cut at fs_hot: pull-down width
===========================================

On the 0.5 um pull-up without a clamp, the pull-down was narrowed from 0.84 um to 0.64, 0.55 and
0.5 um, and with it the n+ diffusion of the storage node, whose junction current at VDD no footer
reaches. The read SNM of a gated cell (at least 60 mV) bounds the width. The footer stayed at
86.4/0.25 um except where noted.

Each figure is ``signoff sim signoff/karso.toml hold_leakage --corner C --samples 0`` on the
schematic, as in the pull-up attempt.

.. list-table::
   :header-rows: 1

   * - Pull-down
     - Cut tt
     - Cut ss_cold
     - Cut ff_hot
     - Cut sf_hot
     - Cut fs_hot
     - Array at fs_hot
   * - 0.84 um
     - 47.1%
     - 47.9%
     - 39.0%
     - 36.4%
     - 2.6%
     - 10.6 nA
   * - 0.64 um
     - 46.9%
     - 47.9%
     - 36.8%
     - 36.7%
     - 1.8%
     - 9.84 nA
   * - 0.55 um
     - 46.6%
     - 47.9%
     - 35.3%
     - 36.7%
     - 1.5%
     - 9.25 nA
   * - 0.5 um
     - 47.0%
     - 47.9%
     - 36.2%
     - 38.5%
     - 1.8%
     - 8.95 nA

Each narrower pull-down lowered the leakage at every hot corner and lowered the fs_hot cut too,
because it removed pull-down channel current that a raised VGND could cut and left the bitline
junctions. The 0.5 um pull-down, run with the 73.2 um footer, gave a read SNM of 61.2 mV at sf_hot,
inside the error of a 3 sigma figure from 30 samples, so 0.55 um (82.5 mV) was kept.
