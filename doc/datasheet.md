# KARSO datasheet

KARSO is a 32-word by 8-bit static RAM macro in SKY130 for the packet buffer of a sub-GHz radio
SoC. It runs from 1.62 to 1.98 V and from -40 to 125 C, with one access every four periods of a
200 MHz clock (50 MHz). Its array of 16 rows of 16 6T cells is split in two halves. Rows 0 to 7
(words 0 to 15) sit on VSS and hold headers and MAC state. Rows 8 to 15 (words 16 to 31) hold the
frame payload and sit on a virtual ground, VGND, behind a long-channel nfet_01v8 footer of 73.1 um
(16 shares of 4.57/0.25 um, one under each column, sized for 73.2 um). While SLEEP is high the footer is off, VGND
rises until the gated cells' leakage balances the footer's, and the array's hold leakage falls.
Every row answers in the first slot after wake.

Each figure below names the run that made it and whether it comes from the model, the schematic
or the extracted column. "CI run" is `signoff run signoff/karso.toml` in the CI run of a clean
clone named at the end. In its whole-macro and path benches the drawn columns are simulated from
their extraction (capacitance only) and every other block from its netlist. Leakage, SNM and
offset benches hold schematic cells alone.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 200 MHz, duty cycle 45 to 55%, both edges used, one access slot of 4 periods |
| RST_N | in | asynchronous reset of the controller, active low |
| CE | in | access request, registered at rising edge 0 of a slot |
| WE | in | write when high, read when low, registered with CE |
| A[4:0] | in | word address, A[4] high selects the gated half, A[0] the column of each pair |
| D[7:0] | in | write data, registered with CE on writes only |
| Q[7:0] | out | read data, held until the next read |
| SLEEP | in | footer off while high, registered once at falling edge 3 of a slot |
| VDD, VSS | supply | 1.62 to 1.98 V, VSS is also the substrate |

The inputs are sampled by kit flip-flops of sky130_fd_sc_hd. The testbenches and the controller's
timing constraints move every input 0 to 0.5 ns after a falling edge of CLK, half a period before
the rising edge that samples it, through a kit buffer. Q is loaded by a kit gate in every bench.

## Operation

A slot starts at rising edge 0 of CLK. When CE is high at edge 0, the controller registers WE, A
and D (D on writes only), releases precharge and raises the wordline enable. The enable reaches
the row decoder, and the write enable the write drivers, through matched delays that are slower
than the address, column select and data, so the old row is never opened. A read fires the sense
amplifiers from falling edge 0 (2.5 ns), and Q takes the word about 3.5 ns after edge 0. The
wordline, sense enable and write enable fall at rising edge 1, and precharge runs from there to
the next slot. Q holds its value until the next read.

SLEEP is registered once, at falling edge 3 of a slot. The slot after a high sample performs no
access and the footer turns off. CLK may stop during sleep, but only high, after rising edge 3 of a
sleeping slot, and SLEEP must be low before it restarts. The first edge after the restart is then
falling edge 3, which samples SLEEP low and turns the footer on half a period before edge 0, so
VGND is discharged before any wordline rises. A clock stopped low loses the first access after wake.

```
              edge 0        edge 1        edge 2        edge 3        edge 0
CLK         __/~~~~~~\______/~~~~~~\______/~~~~~~\______/~~~~~~\______/~~~~~~\________
PRE_B       __/~~~~~~~~~~~~~\_________________________________________/~~~~~~~~~~~~~~~
WL          ______/~~~~~~~~~~\____________________________________________/~~~~~~~~~~~
SAE, read   __________/~~~~~~\________________________________________________________
WDEN, write ______/~~~~~~~~~~\________________________________________________________
Q, read     ============X=============================================================
```

CE, WE, A and D move half a period before edge 0 and are held through it. PRE_B high releases
precharge. The wordline and WDEN rise after the matched delays, SAE rises after falling edge 0 on
a read, and all three fall at rising edge 1.

```
                                  fall 3                       rise 3         fall 3  edge 0
CLK     __/~~~\___/~~~\___/~~~\___/~~~\___/~~~\___/~~~\___/~~~\___/~~~~/  /~~~~~~\___/~~~\___
SLEEP   ___________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~/  /~\_______________________
AWAKE   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\________________________________/  /______/~~~~~~~~~~~~~~~~~~
```

Entry into sleep, a sleeping slot with the clock stopped high after its rising edge 3, and the
wake. AWAKE drives the footer's gates.

## Read and write timing

Read access runs from the 50% point of rising edge 0 to Q at 90% of its swing, on a read that
makes Q rise, through the far column of the critical-path bench (read_path). The split is taken at
the 50% point of SAE. The cell-limited ratio compares edge 0 to a 100 mV split plus SAE to Q, and
the bitline ratio the wordline's 50% point at the far cell to a 100 mV split, gated row over
ungated row. The write runs from the wordline's 50% point to the crossing of the gated cell's
nodes (write_path). The margins are those of the matched delays: WLEN after the last predecode
line has moved, WDEN after data and column select have settled, and precharge after the far
wordline has fallen to a tenth of VDD. All come from the CI run, the far column extracted.

| Figure (CI run, extracted column) | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| read access, edge 0 to Q at 90%, ns (at most 6) | 3.536 | 4.223 | 3.285 | 3.782 | 3.805 |
| bitline split at SAE, mV (at least 100) | 1788 | 1270 | 1934 | 1522 | 1280 |
| gated over ungated access, cell-limited (at most 1.10) | 1.0004 | 1.0009 | 1.0008 | 1.0010 | 1.0011 |
| gated over ungated bitline development (at most 1.10) | 1.012 | 1.010 | 1.017 | 1.016 | 1.017 |
| write of a gated cell, ns (at most 2 at ss_cold) | 0.071 | 0.110 | 0.059 | 0.079 | 0.129 |
| WLEN margin, ns | 0.797 | 1.008 | 0.706 | 1.103 | 1.141 |
| WDEN margin, ns | 0.818 | 1.123 | 0.709 | 1.145 | 1.080 |
| precharge margin, ns | 0.624 | 0.848 | 0.548 | 0.921 | 0.825 |
| least matched delay (WLEN), ns | 1.082 | 1.551 | 0.912 | 1.468 | 1.429 |

A read that makes Q fall is slower, and this table does not give it.

At sf, 1.62 V and -40 C the write takes 0.074 ns. The highest wordline of an unselected row during
the accesses of rw_pattern is 8.2 mV (sf_hot).

The access splits into five parts in the real-number model, whose parameters come from block runs
at each corner (`signoff sim signoff/karso.toml model --corner C` on the design of the CI run). Decoder
runs from edge 0 to the far row's nor, wordline from there through the driver and the wire to the
far cell, bitline from the far wordline to SAE at the far amplifier, sense from SAE to the output
latch and output from the latch to Q at 90%. Because SAE is launched from falling edge 0, the
bitline part is set by the clock and not by the cell current, which develops 100 mV in 17 to 45 ps
(column bench of the CI run). The model's access agrees within 2.2% at every corner with the transistors' read that makes Q rise, and is shorter than a read that makes Q fall.

| Part (model), ns | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| decoder | 1.715 | 2.599 | 1.411 | 2.219 | 2.183 |
| wordline | 0.153 | 0.246 | 0.118 | 0.193 | 0.203 |
| bitline, far wordline to SAE | 1.148 | 0.533 | 1.354 | 0.712 | 0.734 |
| sense | 0.390 | 0.591 | 0.301 | 0.494 | 0.552 |
| output | 0.102 | 0.163 | 0.077 | 0.133 | 0.120 |
| access (model) | 3.507 | 4.132 | 3.262 | 3.751 | 3.793 |
| access, critical path (transistors) | 3.536 | 4.223 | 3.285 | 3.782 | 3.805 |
| access_error_pct (at most 15 at tt) | 0.81 | 2.16 | 0.69 | 0.81 | 0.33 |

In the CI run the model bench ran at tt alone and gave the same split and 0.81% (model_agreement).

## Power

Average power at 50 MHz, reads and writes alternating over both halves with every data bit
moving, tt, 1.8 V, 27 C, from the supply of the whole macro in the power bench of the CI run:

| Figure (CI run, power bench) | Value |
|---|---|
| average power (at most 250 uW) | 246.2 uW |
| of which the controller | 83.7 uW |

The plan cuts the controller's fast state first once power passes 225 uW. This has not been done,
and the item stands in the pending list.

## Hold leakage and retention

In hold the footer is off and VGND rises until the gated cells' leakage balances the footer's. The
figures below come from hold_leakage in the CI run: the whole array with its 16 footer shares, the
n-well junction included, schematic cells, gmin 1e-18 S. The ungated half is the footer-bypassed
reference, and the cut compares the array with the footer off to the array with VGND on VSS.

| Figure (CI run, hold_leakage, schematic) | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| ungated half, 128 cells, pA | 68.4 | 19.3 | 22,620 | 27,170 | 4,714 |
| gated half, footer off, pA | 3.92 | 0.82 | 5,884 | 6,381 | 4,527 |
| cut of the array, % (at least 30) | 47.1 | 47.9 | 37.0 | 38.3 | 2.0 |
| cut of the gated half, % | 94.3 | 95.7 | 74.0 | 76.5 | 4.0 |
| hold VGND, mV | 366.9 | 588.1 | 295.1 | 296.3 | 54.6 |
| gated half (model), pA | 3.84 | 0.012 | 5,926 | 6,412 | 4,528 |
| ungated half (model), pA | 68.0 | 18.8 | 22,614 | 27,170 | 4,713 |
| hold VGND (model), mV | 366.9 | 647.7 | 294.1 | 295.7 | 55.1 |

At the supply and temperature ends of the unskewed processes, hold_leakage in the CI run gives
the figures below (schematic, the same bench as the table above).

| Cut of the array, % (at least 30), hold VGND in mV | 1.62 V, -40 C | 1.98 V, -40 C | 1.62 V, 125 C | 1.98 V, 125 C |
|---|---|---|---|---|
| tt | 47.25, 560.9 | 49.85, 910.1 | 12.98, 87.9 | 16.94, 121.0 |
| ss | 47.87, 588.1 | 49.89, 925.6 | 3.87, 55.5 | 6.63, 80.5 |
| ff | 46.41, 537.3 | 49.81, 873.6 | 33.80, 230.4 | 36.99, 295.1 |

The cut is not met at 125 C with typical, slow or fs transistors. There the n+ diffusions at VDD
(the high storage node and both bitline drains) and the low node's p+ drain leak 26.6 pA a cell
into the substrate, which no footer reaches, and at tt and ss the diffusions on VGND carry more of
what reaches VGND than the footer does (leakage_terms, schematic, by `signoff sim signoff/karso.toml
leakage_terms --corner tt,ss_cold --at temp=125 --at vdd=1.62,1.98` on the design of the CI run).
At fs_hot only 43% of a gated cell's hold current flows through VGND, and at ss, 1.62 V, 125 C 47%
(the same bench), against the 60% of the gated half that a 30% cut of the array needs.
The model's leakage per half, from the balance of its block runs, follows the same figures within a
few percent at tt and at the hot corners (the model bench runs named above; at ss_cold the model's single cell and footer put VGND at 648 mV against 588 mV for the whole array, where the gated half's current is tens of femtoamperes).

Retention is shown in three ways. The hold SNM of a gated cell is taken at the hold VGND of the
whole gated half with mismatch (30 samples). The settled hold starts the array in the
checkerboard, holds it 10 s with the footer off so that VGND reaches its balance, wakes by the pin
rule and reads the 16 gated words and word 0 in the first slots after wake. hold_pattern writes
both checkerboards, holds them 1 us with the clock stopped, and reads all 32 words. On wake the
footer discharges VGND from its hold level to within 10 mV of the access lift in 52 to 126 ps
(model block runs), well inside the half period between the wake edge and edge 0.

| Figure (CI run, schematic) | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| hold SNM at the hold VGND, mean minus 3 sigma of 30, mV (at least 100) | 520 | 278 | 547 | 392 | 602 |
| settled hold, words read of 17 | 17 | 17 | 17 | 17 | 17 |
| VGND at wake after the settled hold, mV | 399.8 | 614.9 | 308.8 | 309.1 | 55.9 |
| hold_pattern, words of 32, both checkerboards | 32 | 32 | 32 | 32 | 32 |
| v_retain_v (model block run), V | 1.703 | 1.62 (VDD) | 1.98 (VDD) | 1.555 | 1.322 |

At sf, 1.62 V and -40 C the hold SNM is 360 mV and the settled hold reads 17 words with VGND at
569 mV at wake. At fs, 1.62 V and -40 C the settled hold reads 17 words with VGND at 621 mV.

## Sleep current

In sleep the footer is off, no access is made, and the clock is stopped high. The standby bench of
the CI run holds the macro so, each block on its own supply, from the sleep entry through the pins
until VGND has settled, and reads every block's current over the last 5 of 10 s. Cells are
schematic, the controller is kit transistor cells, and the pin buffers are not the macro's.

| Block (CI run, standby, schematic), pA | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| array, footer off | 72.3 | 19.9 | 28,500 | 33,550 | 9,241 |
| row decoder | 19.3 | 4.19 | 3,006 | 2,695 | 2,528 |
| control drivers | 6.94 | 1.36 | 1,520 | 1,609 | 1,141 |
| amplifiers, output latches and Q drivers | 21.3 | 3.18 | 5,851 | 4,866 | 3,295 |
| write drivers | 0.21 | 0.00 | 226 | 347 | 107 |
| precharge and mux legs | 0.20 | -0.01 | 1,059 | 1,122 | 908 |
| periphery | 47.9 | 8.72 | 11,660 | 10,640 | 7,979 |
| controller | 203 | 54.3 | 64,290 | 9,010 | 35,540 |
| macro | 323 | 82.9 | 104,500 | 53,200 | 52,760 |
| periphery over array (at most 1) | 0.66 | 0.44 | 0.41 | 0.32 | 0.86 |
| footer's saving | 64.5 | 18.5 | 16,730 | 20,790 | 187 |
| footer's saving, share of the macro without the footer, % | 16.6 | 18.2 | 13.8 | 28.1 | 0.35 |
| VGND, mV | 366.9 | 588.4 | 295.1 | 296.3 | 54.6 |

The footer's saving is the ungated half's current less the gated half's, which is what the gated
half would draw more with the footer bypassed. The precharge and mux legs at ss_cold draw slightly less
than nothing. The data lines join them to the amplifiers and write drivers, so femtoamperes can pass
from one block's supply into another's.
The controller's kit cells are the largest block in sleep at every corner.

## Noise margins and offset

The read SNM is that of a gated cell reading with VGND at its access lift, 15 cells of its row
reading through the footer beside it. Offsets are those of the sense amplifier with its mux leg
and bitlines, the split at SAE at which Q turns.

| Figure (CI run, schematic) | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| read SNM, mean minus 3 sigma of 30, mV (at least 60) | 197 | 229 | 101 | 83 | 225 |
| sense-amplifier offset after a 0, mean minus and plus 3 sigma, mV | -33.3 to 31.5 | -29.0 to 26.9 | -33.4 to 32.0 | -32.2 to 30.6 | -35.4 to 33.7 |

The offset after a 1 lies within 0.1 mV of the offset after a 0 at every corner, and the least
split at SAE (1270 mV at ss_cold) is far above it.

## Area

| Part | Size | Source |
|---|---|---|
| drawn column: 16 cells, footer share, precharge, mux leg, sense amplifier | 6.02 x 64.13 um, 386.06 um2 | layout, `signoff run signoff/column.toml` |
| controller, routed on sky130hd | 45 x 45 um die, 35 cells | `make flow` |
| macro, estimated | about 9,500 um2 | 16 column pitches of the drawn column (6,177 um2), a 20 um strip of decoder, wordline drivers, write drivers and control drivers along the 64.13 um height (1,283 um2), and the controller (2,025 um2) |

The column is wider than the bitcell (4.45 um) because of its supply trunks and the sense
amplifier's latch row, so the estimate is an upper bound until the column is pitch-matched to the
array. The second column of each pair, the decoder and the drivers are not drawn.

## Rows not met

| Item | Best figure | Limit | Status |
|---|---|---|---|
| array hold leakage cut at fs_hot | 1.98% | at least 30% | out of reach for a 6T cell behind an nfet footer in this PDK: 57% of a gated cell's hold current at fs_hot is junction current at VDD; three recorded design attempts (pull-up length, pull-down width, footer length and width) |
| array hold leakage cut at 125 C, tt and ss | 12.98% (tt) and 3.87% (ss) at 1.62 V; 17.09% and 5.56% in the best attempt, not kept | at least 30% | not met: junction current at VDD and on VGND, which no footer reaches; three recorded design attempts (footer off current, junction areas, bitlines in sleep) |
| read access stretch | 4.223 ns at ss_cold on a read that makes Q rise; a read that makes Q fall is slower | at most 4.0 ns | stretch row; needs SAE launched by a clock gate |
| controller's fast state above 225 uW | 246.2 uW | action level of the plan | not cut yet |

The full list, with the project's own open items, is `signoff/pending`.

## Plots

![read](read.png)

A gated read of word 30 after a 0 at the far column, at tt, from read_path in the CI run (extracted
column). The bitline pair (DL7, DLB7) splits from the wordline's rise, SAE fires from falling edge
0, and Q follows.

![butterfly](butterfly.png)

Butterfly curves of a gated cell, sample 1 of the read SNM and hold SNM benches in the CI run
(schematic), at tt and at the worst corner of each. In hold the low side of the cell sits at the
hold VGND.

![leakage](leakage.png)

Hold leakage of each half against corner, hold_leakage in the CI run (schematic).

![sleep](sleep.png)

The macro's sleep current by block against corner, standby in the CI run (schematic). A block below
0.01 pA, or drawing slightly less than nothing, has no bar.

![column](column.png)

The drawn column (`make picture`).

![controller](karso_ctrl.png)

The routed controller (`make flow_picture`).

## Sources of the figures

"CI run" is `.ci/run` on a clean clone of commit 752194d with an empty HOME: `make test` ran
pytest (239 passed) and `signoff run` on both configurations. signoff/column.toml ended SIGNOFF PASS
(DRC, LVS, extraction, its rows and both planted faults). signoff/karso.toml ended SIGNOFF OPEN, with
every row met but the hold leakage cut (at fs_hot, and at 125 C with typical and slow transistors)
and the 4.0 ns stretch of the read access, all listed in `signoff/pending`, and its three planted
faults caught. The controller's bench (no failures, no unknown output after reset) and its routed timing
(0.021 ns of setup and 0.141 ns of hold slack at the slow and fast corners with a 5% derate, no
route violation) are part of that run. The model's split at every corner comes from
`signoff sim signoff/karso.toml model --corner C` on the same design, which the CI run repeats at tt.
The plots were drawn by `make plots` from the folders of the CI run of ae02bbb, on the same design.
