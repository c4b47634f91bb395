Real-number model and controller bench
======================================

The real-number model ``model/karso_model.sv`` holds the macro as two modules. ``karso_model``
has the pins of the macro and contains the controller RTL (``karso_ctrl``, instance ``ctrl``) and
the core (``karso_core_model``, instance ``core``), wired by PRE_B, WLEN, SAE, WDEN, SEL, AWAKE,
A_R and D_R. The core holds the decoder, wordlines, bitlines, footer and VGND, the array, the
sense amplifiers and Q in real numbers. All figures below are from the model in Icarus 13, with
the controller as RTL.

Parameters
----------

The model reads its parameters at time 0 from the file named by ``+karso_params=FILE``, one name
and value a line, with ``#`` starting a comment. It has no defaults: a missing plusarg, a file that
cannot be opened, an unknown, repeated or missing name, a line that is not a name and a number, and
a supply, capacitance, cell current or wake time that is not positive all end the run with
``$fatal``. The units are in the names.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - vdd_v
     - supply
   * - t_decoder_ns
     - rising CLK edge 0 (50%) to the far row's decoder output, the row's nor (50%)
   * - t_wordline_ns
     - decoder output (50%) to the wordline at the far cell (50%), driver and wire
   * - t_sae_ns
     - falling CLK edge 0 (50%) to SAE at the far amplifier (50%)
   * - c_bitline_f
     - capacitance that a reading cell discharges on one side (bitline, mux leg, data line)
   * - i_cell_a, i_cell_gated_a
     - read current of one cell, ungated (VGND at 0) and gated (VGND at the access lift)
   * - v_lift_v
     - VGND lift in access, 16 gated cells reading
   * - t_sense_ns
     - SAE (50%) to the amplifier's latch output (50%)
   * - t_output_ns
     - latch output (50%) to Q at 90% of its swing, with its kit-gate load
   * - split_min_v
     - least bitline split at SAE for a correct read (0.1 V)
   * - t_write_ns
     - wordline rise to gated cell written
   * - hold_vgnd_v_k
     - VGND points of the hold tables, rising from exactly 0 to at least vdd_v
   * - cell_vdd_a_k, cell_vgnd_a_k
     - hold current one gated cell draws from VDD, and sends into VGND, with VGND at point k
   * - footer_a_k
     - current of the whole footer (16 shares) off, VGND at point k
   * - c_vgnd_f
     - capacitance of the VGND net
   * - v_retain_v
     - hold VGND above which a gated cell can lose its data
   * - t_wake_ns
     - footer on to VGND back below v_lift_v + 10 mV, from the hold VGND

``model/typical.params`` holds the parameters of the typical corner for the controller bench. It
is written by ``make params``, which runs the model bench at tt and exports its parameter file, and
is committed with that command in its first line.

Read and write
--------------

The access of a read is the sum of five parts, from rising edge 0 to Q:

::

   t_access = t_decoder + t_wordline + t_bitline + t_sense + t_output
   t_bitline = max(c_bitline * split_min / i_cell, t_sae_far - t_wordline_far)
   t_sae_far = (SAE edge of the controller) + t_sae_ns
   split_at_sae = min(vdd, i_cell * (t_sae_far - t_wordline_far) / c_bitline)

The far wordline rises t_decoder_ns + t_wordline_ns after WLEN, which the controller raises at edge
0, and falls with WLEN. i_cell is i_cell_a for rows 0 to 7 and i_cell_gated_a for rows 8 to 15. The
address and column are those of A_R and SEL when the wordline rises. Q keeps its old value until
edge 0 + t_access and then takes the word. With SAE clocked from falling edge 0, the bitline part is
set by SAE, so the typical access is 2.5 ns + t_sae_ns + t_sense_ns + t_output_ns = 3.47 ns and the
split at SAE is the full 1.8 V.

A write stores D_R in the selected word t_write_ns after the wordline rises, if WDEN is still high
and the wordline still up. Should SAE fire during a write, the amplifier latches the data lines that
the write driver holds, so Q takes D_R.

Virtual ground
--------------

In hold (AWAKE low) VGND charges its capacitance with the net current of the gated half:

::

   c_vgnd * dV/dt = 128 * cell_vgnd(V) - footer(V)

The tables are given on the grid of VGND points ``hold_vgnd_v_0`` to ``hold_vgnd_v_N-1`` that the
model bench chooses and writes with them (Model bench, Hold tables). They are interpolated in the logarithm
of the current where both neighbouring points are positive, because the currents are subthreshold
currents, and linearly where a table changes sign. At time 0 the hold VGND is found by bisection
of the net current over 0 to vdd (60 halvings), and the leakage of each half follows from it:

::

   leak_gated_half = 128 * cell_vdd(V_hold)
   leak_ungated_half = 128 * cell_vdd(0)

VGND is advanced on demand (at every footer change and at the rise and fall of a gated wordline)
and on a timer. Each
step relaxes VGND toward the hold balance with the secant time constant
c_vgnd * (V_hold - V) / net(V), in sub-steps of at most a quarter of it, so a long step never
overshoots the balance. The timer starts at 1 us after the footer turns off and grows by half a
step up to 1 ms, so a second of hold costs about a thousand events, and it stops once VGND is
within 1 uV of the balance.

With the footer on, VGND falls exponentially to 0:

::

   V(t) = V(0) * exp(-t / tau),  tau = t_wake / ln(V_hold / (v_lift + 10 mV))

so that VGND falls from the hold level to 10 mV above the access lift in t_wake_ns. This timer
starts at 50 ps and stops below 1 uV. A gated wordline with the footer on holds VGND at least at
v_lift_v. A gated wordline that is known to be up while the footer is not known to be on charges
VGND with the read current of 16 cells for as long as the wordline is up
(16 * i_cell_gated * t / c_vgnd, at most vdd).

Hazards
-------

Each hazard prints a line that starts with ``karso_model:`` and is counted in ``core.messages``.

.. list-table::
   :header-rows: 1

   * - Case
     - Data made unknown
   * - split at SAE below split_min_v
     - the word read
   * - gated access with VGND above v_lift_v + 10 mV
     - the word read or written
   * - gated access with the footer not known to be on
     - the word accessed, then every gated word once VGND passes v_retain_v
   * - wordline known to be up with precharge not known to be off
     - both words of the row
   * - VGND passing v_retain_v upward
     - every gated word (16 to 31)

An unknown WLEN, WDEN, SAE, A_R or SEL makes only the accessed data unknown: the word written, Q
for a read, or every word that an unknown address can reach. This is because the controller takes
AWAKE and the access enable from one register, so an unknown SLEEP gives an unknown AWAKE and
an unknown WLEN that can only resolve together. The bench checks that agreement on the controller
itself.

Controller bench
----------------

``benches/logic_bench.sv`` drives the pins of ``karso_model`` with a 200 MHz clock of 50% duty,
whose edges the bench places itself so that it can stop the clock high or low. Every input of a
slot is set after rising edge 3 of the slot before, and CE, WE, A and D are changed at random
1 ns after edge 0 to show that the registers hold. A reference array holds the expected words, and
every read of a known word is compared. ``benches/logic_bench.py`` compiles the model, the
controller and the bench with ``iverilog -g2012`` and runs two records with ``vvp``. It prints the
sum of failures and unknown_outputs over both, and exits non-zero if the compilation or a run fails
or a log lacks a figure or its last line.

These checks run on every slot of the main record:

- WLEN and PRE_B equal CE AND AWAKE at edge 0, and WDEN equals CE AND WE AND AWAKE, in
  four-valued logic, so an unknown AWAKE must give an unknown WLEN
- SAE equals WLEN AND NOT WDEN at falling edge 0
- WLEN, WDEN or SAE is never high while AWAKE is not high
- AWAKE changes only at falling edge 3 (or in reset)
- Q changes only in a slot that reads, at edge 0 + ``core.t_access_ns`` within 2 ps
- every controller output is known after a slot whose SLEEP was known
- the model prints no hazard message

.. list-table::
   :header-rows: 1

   * - Case
     - Stimulus
     - Expected
   * - reset
     - RST_N low for 3 slots with the clock running and CE, WE, SLEEP, A and D unknown. The inputs
       are then made known and RST_N is released with CLK low. The same is repeated for 2 slots
       later in the run.
     - Every bit of PRE_B, WLEN, SAE, WDEN, SEL, AWAKE, A_R and D_R is known at every clock edge in
       reset and for as many slots after release. Each unknown bit counts in unknown_outputs. The
       array keeps its words.
   * - access orders
     - read then read, read then write, write then read, write then write, on the same word, the
       same row and other column, another row and the same column, another row and column, across
       both halves and between them, 4 times with random words (192 pairs), D random during reads
     - every read returns the reference
   * - random
     - 3,000 slots from seed 20240611, with CE high in 92% of them (read or write at random),
       sleeping runs of a few slots starting in 4%, and SLEEP changed at random between its
       sampling edges
     - a sleeping slot makes no access, every read returns the reference
   * - SLEEP at its edge
     - SLEEP rising or falling 0.1 ns before, at, and 0.1 ns after falling edge 3, with a gated or
       ungated read or write requested (24 cases)
     - The new value is taken when SLEEP moves before the edge, and the old one when it moves
       after it, with the new one a slot later. At the edge either value may be taken, but it must
       be known, and the access follows it.
   * - SLEEP unknown
     - SLEEP unknown from 1 ns before to 1 ns after falling edge 3, from awake and from asleep, with
       a gated or ungated read or write requested (8 cases)
     - AWAKE and WLEN both unknown, the written word unknown, Q the old word, the new word or
       unknown, and every other word intact on a full read-back
   * - wake by the pin rule
     - the clock stopped high after rising edge 3 of a sleeping slot for 1 us, SLEEP lowered,
       the clock restarted, for each of the 16 rows
     - each row read correctly in the first slot after wake
   * - clock stopped low
     - the clock stopped low after falling edge 3 of a sleeping slot, SLEEP lowered, the clock
       restarted with a read of word 20 requested
     - the first read is dropped (counted as expected, a failure if it is not), and answered in the
       next slot
   * - long record
     - 32 words written, SLEEP high and the clock stopped high until VGND is within 1 mV of its
       balance (at least 2 ms, at most 10 s), woken, gated word 17 read in the first slot, then
       all words
     - every word read back
   * - retention loss (second record)
     - the long record with ``tests/cases/logic_retain_low.params``, whose v_retain_v (0.25 V) is
       below the hold VGND
     - every gated word reads as unknown (counted in lost_words), the ungated words read back,
       and the model prints its one retention message

Q has no reset in the macro: it is unknown from power-up until the first read and then holds the
last word read. It is therefore left out of unknown_outputs. The reset test writes every word after
reset and reads it back, and an unknown Q on a read of a known word counts as a failure.

Results
-------

The logic_bench run of the CI run of a clean clone of commit ae02bbb, with ``model/typical.params``
from the model bench at tt, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures (logic_bench row, at most 0)
     - 0
   * - unknown_outputs (logic_reset row, at most 0)
     - 0
   * - accesses made, reads compared, reads timed
     - 3849, 2357, 2210
   * - access, last read
     - 3.507 ns
   * - split at SAE, last read
     - 1800 mV
   * - hold VGND, balance and at wake
     - 366.9 mV, 365.9 mV after 93 ms
   * - hold leakage, gated and ungated half
     - 3.837 pA, 68.02 pA
   * - first access after a clock stopped low
     - dropped, as expected
   * - gated words lost with v_retain_v at 0.25 V
     - 16 of 16

The planted slip ``tests/faults/sleep_every_edge.patch`` lets the sleep register take SLEEP at
every falling edge. Applied to a copy of the project with the earlier provisional parameters, the bench counted 4151 failures (AWAKE
moving at falling edge 0 and accesses with AWAKE low), and 0 without it. The fault check of the
sign-off command caught it in the CI run of a clean clone of commit 56d89ca; in the CI run named
above signoff did not run the faults of the macro's configuration (pending list). A second
slip, SAE not gated off on writes (the sense register set by the access alone), was tried by hand
and gave 2969 failures (SAE at falling edge 0 of a write and Q moving outside a read). The reset
count was tried against a D_R register left out of the reset, which gave 376 unknown bits.

Icarus notes
------------

Icarus 13 needs no flag for the controller's always_latch. It returns 1 for ``$isunknown`` of a
concatenation even when every bit is known, so the model tests ``^{row, column} === 1'bx``
instead. ``karso_ctrl.sv`` has no timescale, so the runner compiles the model first and the
controller inherits its ``1ns / 1ps``. A task or function in Icarus cannot take an unpacked array,
so the three tables are reached through a selector.
