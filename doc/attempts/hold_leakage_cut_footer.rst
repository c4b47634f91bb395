Hold leakage cut at fs_hot: footer length and width
===================================================

With the 0.42/0.5 pull-ups and 0.55/0.15 pull-downs, the footer's length was swept again in finer
steps (0.15, 0.2, 0.25, 0.3 and 0.35 um and longer) for the hot corners, with its width sized by
``sizing/footer.py`` for a 50 mV access lift with the narrower cell's read current. A less leaky
footer lets VGND rise further at the same corner.

0.25 um stayed the least leaky length for that lift, and the width fell to 73.2 um (4.57 um a
share). On the schematic with the drawn footer's junction areas, ``signoff sim
signoff/karso.toml hold_leakage --corner C --samples 0`` gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Cut of the array
     - 47.1%
     - 47.9%
     - 37.0%
     - 38.3%
     - 2.0%
   * - Array, footer off
     - 72.3 pA
     - 20.1 pA
     - 28.5 nA
     - 33.6 nA
     - 9.24 nA

With the footer share's estimated junction areas in place of the drawn ones, the same design gave
36.0% at ff_hot, 37.5% at sf_hot and 1.6% at fs_hot, and the same cuts within 0.1 point elsewhere.

VGND at fs_hot stays near 55 mV. ``signoff sim signoff/karso.toml leakage_terms --corner fs_hot``
puts 57% of a gated cell's current at fs_hot in n+ junctions at VDD (the high storage node and both
bitline drains), which no footer reaches. The other 43% flows through VGND, and 21 points of it are
the low node's p+ drain, which a raised VGND barely cuts. Even a footer that cut all of it would
cut the array by about 21%, against the 30% that the row needs. This design is the one kept.
