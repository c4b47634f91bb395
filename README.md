# KARSO

KARSO is a 32-word by 8-bit SRAM macro in SKY130 for the packet buffer of a sub-GHz radio SoC. It
keeps a received frame while the transceiver idles, from 1.62 to 1.98 V and -40 to 125 C. The
array uses partial-array power gating. Rows 8 to 15 (words 16 to 31, the frame payload) sit on a
virtual ground, VGND, behind a shared long-channel nfet_01v8 footer that is off in sleep. Rows 0 to
7 (words 0 to 15, headers and MAC state) stay on VSS and answer in the first slot after wake.

The macro is hand-written transistor-level SPICE. Its controller is synthesisable SystemVerilog,
synthesised by Yosys to sky130_fd_sc_hd cells and simulated as the kit's transistors in the same
ngspice run as the array.

```
 CLK RST_N CE WE SLEEP A[4:0] D[7:0]
   |                            |
 +-----------------------------------+
 | karso_ctrl (SystemVerilog, hd)    |--- PRE_B  WLEN  SAE  WDEN  SEL  AWAKE
 +-----------------------------------+        |
      | A_R[4:1]                 | D_R[7:0]   control_drivers (matched WLEN, WDEN delays)
 +-----------+ WL[15:0] +------------------------------+
 | row       |--------->| rows 0-7   6T on VSS          |
 | decoder   |  3-seg pi| rows 8-15  6T on VGND         |--VGND--[footer share] x16--VSS
 | NAND-NOR  |          +------------------------------+
 | + drivers |          | precharge and equalise   x16  |
 +-----------+          | 2:1 TG mux leg           x16  |
                        | write driver              x8  |
                        | sense amp + output latch  x8  |--> Q[7:0]
                        +------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 200 MHz, duty cycle 45 to 55%, both edges used, one access slot of 4 periods (50 MHz) |
| RST_N | in | asynchronous reset of the controller, active low |
| CE | in | access request, registered at the first rising edge (edge 0) of a slot |
| WE | in | write when high, read when low, registered with CE |
| A[4:0] | in | word address, A[4] high selects the gated half, A[0] the column of each pair |
| D[7:0] | in | write data, registered with CE on writes only |
| Q[7:0] | out | read data, held until the next read |
| SLEEP | in | footer off while high, registered once at falling edge 3 of a slot |
| VDD, VSS | supply | 1.62 to 1.98 V, VSS is also the substrate |

A slot that follows SLEEP high performs no access. To stop CLK during sleep, stop it high after
rising edge 3 of a sleeping slot, and lower SLEEP before restarting it. The first edge after the
restart is then falling edge 3, which wakes the footer half a period before edge 0, and every row
answers in that first slot.

## Results

The datasheet (`doc/datasheet.md`) gives every figure at every corner. The table below follows it
and comes from `signoff run signoff/karso.toml` in the CI run of a clean clone of commit 752194d.
The eight drawn columns of the array (and the far column of the path benches) are simulated from
their extraction, capacitance only. Every other block is its hand-written netlist with estimated
wire loads, and the controller is kit transistor cells. Leakage, SNM and offset benches hold
schematic cells alone. The model's figures come from the real-number model in Icarus, with its
parameters from block runs at the same corner.

| Figure | Limit | Typical | Worst corner | Bench |
|---|---|---|---|---|
| words written and read back | 32 | 32 | 32 at every corner | rw_pattern |
| words held 1 us with the clock stopped, woken and read, checkerboard and inverse | 32 | 32 | 32 at every corner | hold_pattern |
| words read after a 10 s hold with VGND settled | 17 | 17 | 17 at every corner and at sf and fs, -40 C | hold_pattern_settled |
| read access, clock edge to Q, on a read that makes Q rise | at most 6 ns | 3.54 ns | 4.22 ns (ss_cold), 4.0 ns stretch missed; a read that makes Q fall is slower | read_path |
| bitline split at SAE | at least 100 mV | 1788 mV | 1270 mV (ss_cold) | read_path |
| gated over ungated access, cell-limited | at most 1.10 | 1.000 | 1.001 (fs_hot) | read_path |
| gated over ungated bitline development, from the wordline's 50% point | at most 1.10 | 1.012 | 1.017 (fs_hot) | read_path |
| write of a gated cell, wordline rise to cell written | at most 2 ns at ss_cold | 0.071 ns | 0.110 ns (ss_cold), 0.074 ns at sf, -40 C | write_path |
| array hold leakage cut | at least 30% | 47.1% | 1.98% (fs_hot), not met | hold_leakage |
| array hold leakage cut at 1.62 and 1.98 V, -40 and 125 C, tt, ss and ff | at least 30% | 12.98% (1.62 V, 125 C), not met | 3.87% (ss, 1.62 V, 125 C), not met | hold_leakage |
| read SNM, mean minus 3 sigma of 30 samples | at least 60 mV | 197 mV | 83 mV (sf_hot) | read_snm |
| hold SNM at the hold VGND, mean minus 3 sigma of 30 samples | at least 100 mV | 520 mV | 278 mV (ss_cold) | hold_snm |
| sense-amplifier offset, mean minus and plus 3 sigma of 30 samples | within 50 mV | -33.3 to 31.5 mV | -35.4 to 33.7 mV (fs_hot) | sense_offset |
| average power, 50 MHz, alternating read and write | at most 250 uW | 246.2 uW (controller 83.7 uW) | | power |
| macro's sleep current, footer off, VGND settled | | 323 pA (array 72 pA) | 104.5 nA (ff_hot) | standby |
| periphery's sleep current over the array's | at most 1 | 0.66 | 0.86 (fs_hot) | standby |
| model's read access against the critical path | at most 15% | 0.81% | | model |
| controller's bench: failures, unknown outputs after reset | 0 | 0, 0 | | logic_bench |
| routed controller: setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.021 ns, 0.141 ns | | logic_flow |
| routed controller: violations after detailed routing | 0 | 0 | | logic_flow |

At tt the gated half leaks 0.031 pA a cell in hold against 0.534 pA with its footer bypassed, and
VGND settles at 367 mV. The hold leakage cut is not met at 125 C with typical, slow or fs
transistors (12.98%, 3.87% and 1.98% at 1.62 V), and is met there with ff transistors and at
sf_hot. At 125 C most of a cell's hold current is junction current that no footer reaches; the
datasheet gives the split and the pending list the three attempts.
In sleep the macro draws 323 pA at tt, of which the controller's kit cells take 203 pA, the array
72 pA and the periphery 48 pA, so the footer's saving of 64 pA is 17% of what the macro would draw
without it (standby bench).
Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their figures.

The controller and the real-number model are described in `doc/model.rst`, the model's command
bench in `doc/model_bench.rst` and the controller's OpenROAD flow in `doc/controller_flow.rst`.

## Drawn column

One column (16 bitcells, its footer share, precharge and equalise, a mux leg and the sense
amplifier with its output latch and Q driver) is drawn by `layout/column.py`, a klayout.db script
run by `make layout`. It reads every device's w and l from the cells' netlists, so the drawing
follows a size change there. Any further device of the footer share, such as a diode-connected
clamp, is drawn in a row of its own. The drawing uses the ordinary logic rules of the PDK.

The bitcell is point-symmetric, with bitlines, ground lines and VDD on met2 and the wordline on
met1. Rows are mirrored so that each shares its bitline contact with one neighbour and its ground
and VDD contacts with the other. Rows 15 to 8 (on VGND) sit next to the periphery and rows 7 to
0 (on VSS) above them, with a row of p and n taps below, between and above the two halves. VGND
never taps the substrate: every NMOS body is on VSS through p taps, and the n-wells are on VDD.
The periphery is a stack of transistor rows with vertical gates, wired on met1 tracks and met2
spines, with VSS and VDD on met3 trunks at both sides. The input pair and both halves of the
latch are mirrored about the column's axis with shorted dummies at the ends of their rows. Each of
these devices is drawn in two fingers, so the two halves carry their current in the same
directions. The inverters on OUTL and OUTR share a row each for n and p, mirrored as well, so
both nodes see the same load.

Every transistor's junction areas and perimeters in the cells' netlists come from the drawing
(`layout/column.py --update` writes them, `--areas` prints them, and a test compares both). A
shared contact is halved between the rows that share it, and a diffusion between two gates is
split between them.

![column](doc/column.png)

The picture is made by `make picture` from the drawn column. The figures below come from
`signoff run signoff/column.toml` on the extracted column (capacitance only), with the sense
amplifier, precharge and mux legs at their present sizes.

| Figure | Value |
|---|---|
| width x height | 6.02 x 64.13 um (column.area_um2 = 386.06 um2) |
| DRC, KLayout deck and Magic's full rules | no error |
| implant enclosure of diffusion and tap (nsd.5a, psd.5a) on the drawn column, which signoff's DRC does not report, by `layout/implants.py` in the CI run of a clean clone of 0875890 | no error |
| LVS, Magic and Netgen | match |
| planted faults (narrowed footer share, p-diffusion contact spacing) | both caught |

| Corner | ungated row 0, ps | gated row 15, ps | bitline_ratio (at most 1.10) | VGND lift, mV (at most 50) |
|---|---|---|---|---|
| tt | 24.1 | 24.5 | 1.017 | 28.0 |
| ss_cold | 41.2 | 41.6 | 1.008 | 18.0 |
| ff_hot | 16.6 | 16.8 | 1.017 | 40.7 |
| sf_hot | 27.5 | 28.0 | 1.019 | 32.0 |
| fs_hot | 43.8 | 44.7 | 1.022 | 24.1 |

The times run from the wordline's 50% point to a 100 mV split on the bitlines, in the column
testbench `benches/column_bitline.sp`. The macro's configuration simulates the eight drawn
columns of the array (and column 14 of the path benches) from this extraction, and the other
blocks from their netlists.

A deck that instantiates the column itself probes its nodes as in the schematic
(v(xcol.xb15.q), v(xcol.bl)), and the sign-off command renames them. The whole-macro decks reach
the columns through the macro's netlist, where no renaming takes place, so they must name the
nodes of the drawn columns as the extraction does. The drawn columns are the even columns of the
whole array and, in the path benches, column 14 alone (the other even columns there are schematic
slices):

| Node | Name in a whole-macro deck |
|---|---|
| Q and QB of row r, drawn column c | v(xk.xcore.xarray.xc{c}.xb{r}_q), v(xk.xcore.xarray.xc{c}.xb{r}_qb) |
| BL and BLB of drawn column c | v(xk.xcore.xarray.xc{c}.bl), v(xk.xcore.xarray.xc{c}.blb) |
| Q and QB of row r, schematic column c | v(xk.xcore.xarray.xc{c}.xb{r}.q), v(xk.xcore.xarray.xc{c}.xb{r}.qb) |

## Use

Two commands do all the set-up, from a clone with the tools below on the machine:

```
make run     # the main job: writes and reads the 32-word pattern at the typical corner
make test    # the tests: pytest, then signoff run on each configuration in signoff/
```

`make test` prints its CPU and wall time as its last line. Most of both goes into the 22
whole-macro runs: on 8 cores the last CI run took 220.6 CPU-minutes and 38.8 minutes.
`make params` writes the model's typical parameters from the model bench at tt, `make flow` runs
the controller's flow in `build/flow`, and `make plots`, `make picture` and `make flow_picture`
draw the committed pictures again. `make crossings` runs the shortest benches of each block once at the crossings of the supply,
temperature and process ranges that the corners leave out, and writes its logs to
`build/crossings/`. It is not part of CI.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. It runs every bench over the corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending`. |
| ngspice 45 | every bench |
| Yosys with read_slang | synthesis of the controller |
| Icarus Verilog 13 | the real-number model and the controller's testbench |
| OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` | the controller's place and route on sky130hd |
| KLayout (klayout.db in `$PYTHON_EXE`) | the column's layout script, picture and implant check, and DRC |
| Magic and Netgen | DRC, LVS and extraction of the column, run by signoff |
| SKY130 PDK at `$PDK_ROOT` | device models and sky130_fd_sc_hd cells |
| Python 3 with numpy, pytest and matplotlib | stimulus, measurement scripts, footer sizing, tests and plots |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE (junction areas written from the drawing) |
| `layout/` | the klayout.db scripts of the column, of its picture and of its implant check |
| `rtl/` | the controller and its synthesis script |
| `model/` | the real-number SystemVerilog model of the macro and its typical parameters (written by `make params`) |
| `flow/` | the controller's OpenROAD flow script, its configuration, SDC and timing scripts |
| `scripts/` | the writer of the controller's SPICE netlist, and of the kit cells that it and the benches use, renamed and given junction areas, the critical-path array, the CI time and the datasheet's plots |
| `sizing/` | the footer sizing script and its device extraction |
| `benches/` | ngspice decks, the stimulus generator and measurement scripts |
| `benches/stim/` | stimulus generated by `benches/pattern.py` (committed, typed out again by `make stimulus`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design notes, the model, its bench and the controller's flow, and the plots |
