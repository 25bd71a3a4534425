# sopclasram

sopclasram is a 256-bit synchronous single-port SRAM macro (32 words of 8 bits) on
SKY130, built as the packet and coefficient buffer of a low-power radio SoC. Its 16x16
array uses the 10T cell with column line assist (CLA): during a write the column lines of
the selected columns follow the bitlines and lift the cell's inner node, and during a read
they are held at ground. Reads are self-timed by a replica bitline and a current-starved
delay line with a 4-bit trim, and the macro finds its own trim code after reset.

```
 CLK RST_N CE WE A[4:0] D[7:0]                      CAL_DONE CAL_FAIL CAL_CODE[3:0]
   |                                                          ^
 +-v----------------------------------------------------------+------+
 | sopc_ctrl: reset synchroniser, calibration search, access gate,   |
 | row address latches and the decoder behind them, clock gates      |<-- SEARCH_Q[7:0]
 +--+-----------+-----------------+----------------+----------+------+
    | ROW[15:0] | ACC_NEXT RD WR  | HSEL DIN CALRD | CAL_CODE (trim)
    |           | RSTB            |                |
    v           v                 |                v
 16 x        sopc_timing <-- RDONE -- sopc_replica <-- RWL
 wl_driver   PRE_N WLEN  <-- SAEIN -- sopc_delay_line: trimmed stage
    |        WDEN CLEN   <-- RMATCH -    and match stage (code 0)
    |        SAE
    v WL[15:0]
 +--------------------------+
 | sopc_array, 16 x 16 10T  |  BL BLB CL CLB [15:0]
 +--------------------------+
    |
 8 bit slices: sopc_precharge, sopc_cl_driver (two columns each), sopc_write_driver,
 sopc_colmux, sopc_sense_amp (StrongARM latch, CALRD skew, RSTB-cleared output latch)
    |
    v Q[7:0], and through a gate that CAL_DONE closes, SEARCH_Q[7:0] to sopc_ctrl
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | 50 MHz clock, an access starts on the rising edge |
| RST_N | in | asynchronous reset, active low, released through a two-flop synchroniser |
| CE | in | access enable, ignored until CAL_DONE is high |
| WE | in | 1 writes, 0 reads |
| A[4:0] | in | A[0] picks the word of a row, A[4:1] the row |
| D[7:0] | in | write data |
| Q[7:0] | out | read data, held until the next read, 0 during reset; each pin sits under its slice |
| CAL_DONE | out | high once the search has ended |
| CAL_FAIL | out | high when the read at code 15 already failed |
| CAL_CODE[3:0] | out | trim code in use |
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 C to 70 C |

Bit i of the word in row r and half h sits in column 2i+h, so one sense amplifier and one
write driver serve a pair of columns.

## Operation

The macro buffers its own clock: a clkbuf_4 inside `sopclasram` drives the clock pins of
`sopc_ctrl` and `sopc_timing`, so the CLK pin carries about 6.1 fF. An access is timed by
`sopc_timing` inside the high phase of CLK. `sopc_ctrl` latches the row address while
CLK is low, so ROW settles before the edge, and registers RD, WR, HSEL and DIN at the
edge. It also gives ACC_NEXT, the access that the coming edge takes, and a kit latch clock
gate in the timer makes START from CLK and ACC_NEXT, so an access after an idle cycle
starts at the edge as one after an access does. Precharge runs for four stages of
`sopc_timer_stage` after START, a stacked inverter of 0.15 um devices that slows with the
corner (PRE_N returns 1.27 ns after CLK at tt and 2.06 ns at ss in the trim bench), while
the CL drivers hold every column line low. CLEN
follows the registered access (RD or WR), so the column lines are driven from the first
access of a burst and float from the edge of the first idle cycle, and CLEN does not
toggle between accesses. A read then raises RWL, the replica bitline trips RDONE, and RDONE passes one
buffer to two stages in `sopc_delay_line`, each a copy of the cell's read stack
discharging a node that gates load. The trimmed stage carries four gates of 1, 2, 4 and 8
units, each held on by a set bit of the code, and gives SAEIN; the match stage carries one
gate of one and a half units held on and gives RMATCH. RMATCH raises WLEN and SAEIN ends
it through one gate, so the two stages set nearly all of the pulse: at code 0 the trimmed
stage's 15 units held off against the match stage's gate held on, and each code adds one
unit held on (9.07 ps at tt in the model bench). SAE rises only after WLEN has been low for two
small inverters, when every word line is below 0.3 V, so the StrongARM latch decides on a
frozen bitline differential through the still conducting read mux, and resolves into an
output latch that RSTB clears. A write raises WLEN and WDEN for three timer stages (0.55 ns
at tt and 0.86 ns at ss in the trim bench, at least three flip times of the cell at ss and
sf), and the selected column lines follow the data.

After reset, `sopc_ctrl` writes 0x55 and 0xAA to the two words of row 0 and reads both
at codes 15, 14 and so on with CALRD high, which skews every sense amplifier by about
70 mV against one polarity. The first failing read ends the search. The code becomes the
failing code plus four, clamped at 15, or 3 when no code fails, and CAL_FAIL is raised
when code 15 fails. CAL_DONE rises at most 37 cycles after reset is released.

## Array layout

The array is drawn by `layout/sopc_array.py` with klayout.db under the kit's ordinary
logic rules, and `make layout` writes `build/gds/sopc_array.gds`. The bitcell is drawn
once and tiled 16 x 16, mirrored about its edges in both directions, so neighbours share
the bitline and column line diffusion at the top edge, the pull-down source and the well
tap under the VSS rail at the bottom edge, and the substrate tap at the outer corners.

![Four bitcells in the array's lower left corner](doc/sopc_array_corner.png)

In each half the diffusion strips run up and the gates run across. From the outer edge
to the middle they are the access pair (XA and XI in series), the column line device
(XC), the pull-down (N) and the pull-up (P), whose n-well is shared by both halves in the
middle of the cell. One poly line steps between the strips and gates XC, N and P. The
right half is the mirror image of the left, so every matched pair has the same
orientation and the same neighbours. The only difference is in the cross-coupling,
where each output reaches the other half's gate on its own met1 track. Q and QB carry
labels in the cell.

| layer | runs | nets |
|---|---|---|
| met1 | across | WL (one track a row), VDD (mid cell), VSS (on the cell edge, shared by two rows) |
| met2 | up | BL, CL, CLB, BLB of each column, and the VDD and VSS straps at both ends of the array |

Every port is labelled in the top cell: WL0 to WL15 on met1 at the left edge, the column
lines on met2 at the top edge, and VDD and VSS on the straps. Each cell holds its own
substrate and well taps.

Inside the array each cell's implants meet its neighbour's. On the array's outline, where
the pull-downs, the n-taps and the p-taps run to the cell's edge, the implants reach
0.125 um past it, the kit's least enclosure of diffusion or tap by nsdm and psdm (nsd.5a,
psd.5a), as the n-well reaches 0.18 um past it. The kit's KLayout deck that the sign-off's
drc runs holds neither rule, and Magic draws its implants from its own layers, so
`tools/implant_rules.py` checks the two on the flattened array (`make implants`, and in
pytest with a planted copy of the generator that leaves the edges out).

| figure | value |
|---|---|
| bitcell | 9.30 um x 2.10 um, 19.5 um2 |
| array of cells | 148.8 um x 33.6 um, 5000 um2 |
| array with supply straps (`sopc_array.area_um2`) | 5173 um2, 20.2 um2 a cell |
| extracted wiring, each bitline or column line | 6.5 fF to 6.9 fF |
| extracted wiring, each word line | 37.8 fF |
| extracted wiring, Q and QB of a cell | 1.80 fF and 1.81 fF |

The cell is about 40% larger than the 4 um by 3.5 um guessed for the wire estimate. The
word lines carry almost four times the estimated 10 fF, because each runs 149 um of met1
between the rails. Magic extracts capacitance only, and netgen matches the layout
against `cells/sopc_array.spice`. The top and leak benches simulate the extracted array,
which replaces the schematic and its wire estimate. The extracted netlist is flat, so a
cell's nodes are `xr0c0_q` and `xr0c0_qb`, and the state files under `benches/state/`
use those names. `tools/state_check.py` fails a run whose `.ic` names a node that the
simulated netlist does not have, because ngspice ignores such a line without a word.

## Files

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reason for each size beside the device; `sopc_timer_stage` is the delay stage of the timer |
| `cells/gen_array.py` | types `sopc_array.spice` and the cell states under `benches/state/` |
| `layout/sopc_array.py` | draws the bitcell and tiles it into the array's GDS in `build/gds/` (`make layout`) |
| `layout/sopc_array_png.py` | draws the pictures of the array under `doc/` |
| `tools/implant_rules.py` | checks the implant enclosure rules nsd.5a and psd.5a on a GDS (`make implants`) |
| `rtl/` | `sopc_ctrl` and its clock gate in SystemVerilog |
| `model/` | real-number model of the array, the self-timing and the sense amplifiers around `sopc_ctrl`, and its runner `run_model.py` |
| `synth/sopc_ctrl.tcl` | Yosys script that maps the logic to sky130_fd_sc_hd |
| `flow/` | `sopc_ctrl` through the stock OpenROAD flow for sky130hd, with its configuration and SDC (`make flow`), and the deck that simulates the timer's precharge window for the SDC |
| `tools/netlist_spice.py` | writes the mapped logic as a SPICE netlist into `build/` |
| `circuits/gen_top.py` | types the top netlist `circuits/sopclasram.spice` and its variant with a supply for each power group, with a wire estimate on every periphery line (`--wires` prints the table) |
| `benches/` | ngspice decks, one a bench, and the configurations of the records outside CI |
| `tools/` | measurements that read ngspice raw files, the pattern of the top bench, and the scripts of the records |
| `tests/` | pytest tests of the measurements, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list: `sopclasram.toml` holds the specification's rows and the whole circuit, `sopclasram_timing.toml` the trim and tracking rows, `sopc_array.toml` the drawn array, and `parts/sopclasram_cells.toml` the cells and benches that the first two share |
| `doc/` | design review, design failures, and the records below |

Generated netlists are committed beside their generators and typed again into `build/gen`
by `make`; the sign-off compares the two.

### Benches

| bench | kind | what it shows |
|---|---|---|
| `top` | whole circuit | reset, calibration and, from CAL_DONE, a write and read pattern of 32 accesses and 4 idle cycles on the extracted array, at every corner and at tt, 1.3 V |
| `trim` | design bench | one column with CALRD high swept over all 16 codes, the search's choice (row `knee`), word line cut to SAE (row `wl_cut`), write pulse, kickback, the timer's own power, and the start of precharge after an idle cycle (row `pre_idle`); with `benches/trim_records.toml` the mismatch record (`make mismatch`) |
| `column` | design bench | one column slice writing and reading both values, early and late calibration reads |
| `sa_offset` | cell | offset and CALRD skew of the sense amplifier, 50 samples |
| `wtp`, `rsnm` | cell | write trip point with and without CLA, read static noise margin, 50 samples, schematic bitcell |
| `leak` | array | standby current of the extracted array in checkerboard and all-zero states |
| `model` | command | the trim bench's column slice read at a few codes and the sense amplifier's flip with CALRD high, from which `tools/model_bench.py` extracts the real-number model's parameters and runs the model |
| `tracking` | command | the trim bench at 1.62 V, 0 C and at 1.98 V, 70 C on each corner's models, and the differential at SAE that the code found at one point gives at the other (`tools/tracking.py`, rows `tracking_cold_to_hot` and `tracking_hot_to_cold` at tt, ss and ff) |
| `top_groups` | record | `top` at tt with a supply for each of six power groups (`make power-groups`) |
| `flow` | command bench | `sopc_ctrl` routed by the stock OpenROAD flow, its routing violations and its slack at the slow and fast corners |
| `logic` | model | `sopc_ctrl` around the real-number model in Icarus and Verilator at seven parameter sets, and the reset test |

The top bench drives CE, WE, A and D from a clocked sequencer, an XSPICE state machine
whose table `tools/top_pattern.py` types into `benches/top_pattern.state`. It holds CE and
WE high with A and D at 0 until it sees CAL_DONE, to show that they are ignored. It then
writes the inverse of the calibration words to rows 0, 5, 10 and 15, reads one word
straight after a write, one after an idle cycle and one after three idle cycles, runs 16
cycles that alternate a write with a read, and reads five words back. Every access goes to
a new row, every read returns the complement of the read before it so that every Q bit
flips, and most reads of the alternating part follow a write of the opposite data to
another row of the same half. Power is averaged over the 16 alternating cycles, which take
both halves and rows 0 and 15. The post prints the slowest read and whether it followed an
idle cycle (`t_access_idle_ns`, `t_access_busy_ns`, `slowest_read`), and the run stops
30 ns after the edge of the last read.

Every periphery line that spans the array or the column slices carries a lumped wire
estimate from the extracted rates of the drawn array (0.2 fF/um on met2, from 6.5 fF to
6.9 fF over a 33.6 um bitline): 31.8 fF on each of PRE_N, CLEN, SAE, WDEN, RSEL0_N,
RSEL1_N, WSEL0, WSEL1, CALRD and CAL_DONE, 33.8 fF on RSTB, 3.9 fF to 29.9 fF on the DIN
and SEARCH_Q bits by the distance of their slice, 2 fF from each sense amplifier to its Q
pin under the slice, 2.2 fF to 8.5 fF on the ROW lines, 8.7 fF on WLEN, 8 fF on
each trim bit and 30 fF from the clock buffer to the logic and the timer
(`python3 circuits/gen_top.py --wires`). The kit's SPICE of sky130_fd_sc_hd has W and L
alone, so every kit cell that the macro or a bench places is listed in
`signoff/parts/sopclasram_cells.toml` with `parasitics = "c"`, and the sign-off simulates it as its
layout extracted by Magic, with junction areas and the cell's own wiring. The sign-off
gives a kit cell inside a listed schematic the kit's SPICE instead, so `sopc_timing`,
which places kit gates, is included by the top netlist, the trim bench and the model
bench and not listed. The logic, the clock buffer and the timer's gates switch that
capacitance in every bench, and `tests/test_kit_cells.py` fails when a placed kit cell is
missing from the list or a listed schematic places one. The timer's delays are own
devices with junction areas.

### Model and logic bench

`sopclasram_model` has the macro's pins and wraps the RTL `sopc_ctrl` around three
real-number blocks, `sopc_timing_model` (replica, delay line, word line pulse and SAE from
the trim code), `sopc_array_model` (the 16 x 16 cells) and `sopc_sense_model` (the decision
on the differential at SAE, the CALRD skew against a 1, and the output latch that RSTB
clears). One include file of `define lines sets its ten parameters, and
`python3 model/run_model.py PARAMS.svh` runs reset, the search, a write and a read in
Icarus and prints `t_access_ns`, `cal_code`, `first_fail_code` and `dv_sae_mv`. The set
`tests/cases/model_tt.svh` was fitted to the whole-circuit figures at tt of the CI run of
commit 9cf0aad, before SAE was armed from WLDOWN, and gives code 10, first failing code 6,
3.94 ns and 344.0 mV (`make model-tt`); it is a logic case, not the model bench's fit.

The `logic` bench (`tools/logic_bench.py`, `make logic-bench`) runs `benches/logic_tb.sv`
in Icarus and in Verilator at each parameter set below. It follows every access of the
search while CE, WE, A and D carry noise, checks the code, CAL_FAIL and the cycle count
against the bound of 37, writes distinct data to all 32 addresses and its inverse and
reads them back, and asserts reset during a read, early and late in a write, and in the
writes and the reads of the search, each followed by a full check of the recovered
macro. `benches/reset_tb.sv` counts the output bits of the model and of `sopc_ctrl` that
are ever unknown from the fall of RST_N on, with CE, WE, A and D unknown until CAL_DONE.

| parameter set | first failing code | CAL_CODE | CAL_FAIL |
|---|---|---|---|
| `model_tt.svh` | 6 | 10 | 0 |
| `model_slow.svh` | 5 | 9 | 0 |
| `model_fast.svh` | 10 | 14 | 0 |
| `model_clamp.svh` | 12 | 15 | 0 |
| `model_fail_15.svh` | 15 | 15 | 1 |
| `model_no_fail.svh` | none | 3 | 0 |
| `model_fail_0.svh` | 0 | 4 | 0 |

### Records outside CI

| target | result |
|---|---|
| `make crossings` | each short bench at tt, ss and ff crossed with 1.62 V and 1.98 V, 0 C and 70 C, and the passives against the transistors, in `doc/crossings.md` |
| `make tracking` | the tracking bench at tt, ss and ff, and its record as markdown, in `doc/tracking.md` |
| `make mismatch` | 20 fixed-seed mismatch samples of the trim bench at tt, ss and ff, typed by `tools/mismatch.py` into tables for `doc/tracking.md` |
| `make power-groups` | power of the array, column, timer, replica and delay lines, word line drivers and logic at tt |
| `make logic-power` | power of the logic and its clock buffer item by item on the power window, from a gate-level Icarus run of the Yosys netlist inside the model and OpenSTA's `report_power` at tt, with each output loaded by its wire estimate and receivers; a Liberty estimate, 89.9 uW on commit 4624c57 where the logic group of `make power-groups` drew 91.5 uW |
| `make model-corners` | the model bench at tt, ss, ff, sf and fs, one after another, and a table of its figures |
| `make model-records` | the model bench at 1.98 V, 70 C and 1.62 V, 0 C at tt, ss and ff, and the differential that the code found at one point gives at the other, in `doc/datasheet.md` |

## Building and testing

The project needs ngspice 45, Yosys with `read_slang`, Magic, Netgen, KLayout with its
Python module (`$PYTHON_EXE`), the sky130A kit under `$PDK_ROOT`, Python 3 with numpy,
OpenROAD, OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, and the `signoff` command, which is the project's sign-off. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on `signoff/pending`.

| command | what it does |
|---|---|
| `make` | synthesises the logic, types the netlists and runs the top bench at tt (`CORNER=ss` for another corner) |
| `make flow` | runs `sopc_ctrl` through the stock OpenROAD flow into `build/flow` and prints the routed figures |
| `make implants` | checks nsd.5a and psd.5a on the drawn array |
| `make test` | the above, pytest, then `signoff run` on every configuration in `signoff/`: `sopclasram.toml` on four cores and beside it `sopclasram_timing.toml` on three and then `sopc_array.toml` on one; it prints `signoff/pending` |
| `.ci/run` | sets up a virtual environment under `build/` for pytest and matplotlib and calls `make test` |
| `signoff sim signoff/sopclasram.toml BENCH --corner tt` | one bench at one corner while designing |

## Results

The whole-circuit figures below come from the top bench at tt, ss, ff, sf, fs and tt at
1.3 V in the clean-clone CI run of commit b370da6 (`signoff run signoff/sopclasram.toml`),
with the array and every kit cell as their extracted layouts and the periphery as schematic transistors (the logic as its
sky130_fd_sc_hd netlist), on the 36-cycle pattern and `bypass=1`. The row of access
times on the kit's SPICE is the CI run of commit db48d9b, before the extracted count.

| row (top, extracted array and kit cells) | limit | tt | ss | ff | sf | fs | tt, 1.3 V |
|---|---|---|---|---|---|---|---|
| pattern errors (`top.errors`) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| calibration code, first failing code | reported | 9, 5 | 9, 5 | 11, 7 | 9, 5 | 11, 7 | 10, 6 |
| access time (ns) | 7 max | 4.03 | 6.40 | 3.05 | 5.32 | 5.09 | 9.19 (no limit) |
| access time on the kit's SPICE (ns) | | 3.60 | 5.61 | 2.76 | 4.70 | 4.50 | 8.03 |
| slowest read (idle cycles before it) | reported | 3 (3) | 2 (1) | 2 (1) | 6 (0) | 3 (3) | 3 (3) |
| access after an access (ns) | reported | 4.02 | 6.38 | 3.05 | 5.32 | 5.06 | 9.18 |
| dv at SAE (mV) | 100 min | 724.7 | 778.1 | 827.1 | 1049.4 | 545.3 | 670.6 |
| power (uW) | 300 max, tt | 325.1 | 259.0 | 414.8 | 251.7 | 274.0 | 163.5 |

The power row fails at tt, 25.1 uW over its limit, and stands on `signoff/pending` with the
own row `power_kit_layouts`, which holds the same figure. Every other row of the whole
circuit holds at every corner. The slowest read is numbered among the pattern's reads:
read 3 follows three idle cycles and read 2 one. Since START comes from the clock gate, a
read after idle cycles is within 23 ps of one after an access at every corner (10 ps at
1.3 V). The access times stand 0.3 ns to 0.8 ns above the kit's SPICE row at the five
corners, and the read at ss has
0.60 ns to spare against the 7 ns row. The whole circuit settles on the trim bench's code
at every corner.

Power is judged at tt on the full count: a wire estimate on every periphery line, the
macro's own clock buffer on VDD, every kit cell as its extracted layout, and a window of
16 cycles that alternate a write with a read, each to a new row. `make power-groups`
splits it with a supply for each group (`top_groups` at tt, `bypass=1`, 0 errors in each
run). On commit b370da6 it settled one code above the top bench (10, 6 against 9, 5) and
drew 325.7 uW against the top bench's 325.1 uW in CI:

| group | contents | 3326c7f, kit's SPICE (uW) | 02ea211, extracted (uW) | 4624c57, extracted (uW) | b370da6, extracted (uW) |
|---|---|---|---|---|---|
| array | cells, precharge, CL drivers, write select gates | 89.5 | 93.5 | 93.3 | 95.3 |
| column | write drivers, read mux, sense amplifiers, read select gates, search gates | 43.7 | 43.1 | 43.3 | 41.4 |
| timer | `sopc_timing` | 63.6 | 73.0 | 73.1 | 72.1 |
| replica and delay line | `sopc_replica` and `sopc_delay_line` | 10.1 | 9.9 | 10.5 | 8.7 |
| word line drivers | 16 `sopc_wl_driver` | 16.2 | 16.5 | 16.5 | 16.7 |
| logic | `sopc_ctrl` and the macro's clock buffer | 68.1 | 112.9 | 91.5 | 91.5 |
| total | | 291.2 | 348.9 | 328.1 | 325.7 |

Commit 3326c7f is the one-chain delay line on the kit's SPICE of the kit cells. The
column 02ea211 is that design with every kit cell extracted and the timer included by the
benches (run on a copy, `doc/failures.md`), 4624c57 has the row address latched while CLK
is low, and b370da6 is the design now, with the cut one gate from SAEIN and a match stage
that carries one and a half units of gate held on and none held off. The extracted count
added 44.8 uW to the logic and 9.4 uW to the timer, whose kit gates carry their junctions
and wiring, and the latched row address took 21.4 uW back from the logic. The replica and
delay line draw 8.7 uW, 4.4 uW less than with the match stage's gates held off and the
trimmed stage's fixed gate (13.1 uW on commit f7a568e). The attempts on this count, those
that were not taken among them, are in `doc/failures.md` (Power on the extracted kit
cells, Gates held off in the match stage). The rest goes to the bitline restore (about
50 uW, most of it the written and half-selected columns of the writes), the sense
amplifiers (about 39 uW), the column line drivers (about 30 uW), the timer's lines and
gates, and the word lines. The macro also
lacks the 10% (270 uW) that the routed clock tree needs (`power_margin` and
`clock_tree_race` on `signoff/pending`).

The bitcell rows come from `signoff sim signoff/sopclasram.toml BENCH --corner C` on the
schematic bitcell with 50 fixed-seed samples, and leakage from `signoff run
signoff/sopc_array.toml` on the extracted array. These blocks did not change, and the CI
run of commit db48d9b gave the same figures (wtp 327.8 mV at fs, rsnm 256.2 mV at sf,
leakage 133.3 nA at fs at worst) as the run of commit 5ab869a that the table holds.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| wtp, mean - 3 sigma (mV, schematic) | 150 min | 562.7 | 446.3 | 681.5 | 589.4 | 327.8 |
| rsnm, mean - 3 sigma (mV, schematic) | 100 min | 338.3 | 323.5 | 307.3 | 256.2 | 346.3 |
| wtp gain of CLA (mV, stretch, schematic) | 20 min | 55.6 | 43.0 | 74.4 | 49.9 | 37.8 |
| array leakage (nA, extracted) | 500 max | 2.6 | 1.5 | 79.3 | 1.5 | 133.3 |
| Q - QB of the cell xr0c1 in leak (V, extracted) | reported | 1.80 | 1.62 | 1.98 | 1.62 | 1.62 |

The sense amplifier offset, untrimmed, has a mean of 2.65 mV and a sigma of 11.56 mV over
50 samples at tt with the 3/0.3 um inputs (`sa_offset` in the CI run of commit db48d9b), against 7.40 mV
with the earlier 4/0.5 um inputs. The CALRD skew is 75.3 mV at tt on the nominal amplifier,
so three sigma of offset stays under half of it.

The trim design bench sweeps one column over all 16 codes with CALRD high (schematic,
every code in `doc/tracking.md`). The code that its search picks is the whole circuit's at
every corner (Results, whole-circuit table).

| trim (schematic, CI run of commit b370da6) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| first failing code, code chosen (row `knee`, 3 to 11) | 5, 9 | 5, 9 | 7, 11 | 5, 9 | 7, 11 |
| dv at the chosen code (mV) | 875 | 1035 | 989 | 1251 | 686 |
| word line below 0.3 V to SAE (ps, row `wl_cut`) | 551 | 936 | 412 | 805 | 657 |
| write pulse (ns) | 0.55 | 0.86 | 0.38 | 0.76 | 0.66 |
| CLK to the end of precharge (ns) | 1.27 | 2.06 | 0.95 | 1.72 | 1.59 |
| CLK to SAE at code 15 (ns) | 3.32 | 5.29 | 2.50 | 4.39 | 4.13 |
| precharge start after an idle cycle, less after a read (ps, row `pre_idle`) | 0.7 | 0.1 | -4.7 | 0.4 | 0.0 |

The write pulse is at least three flip times of the cell (0.228 ns at ss and 0.179 ns at
sf in the column bench on commit 82662cf). The planted fault `start_from_registered_access` puts START back
on CLK and a registered access, and moves the precharge start after an idle cycle past
the 50 ps of the row `pre_idle_tt`. The planted fault `rmatch_second_chain` takes RMATCH from RDONE through a
buffer of its own in place of the match stage, so code 0 already passes and the trim bench
at tt finds no failing code (row `knee_tt`). The knee sits between codes 5 and 7 at the
five corners, since both edges of the pulse are read-stack delays on gate loads, like the
column's own, and the cut is one gate from SAEIN; its spread under mismatch is R21
(`trim_range_mismatch` on `signoff/pending`). In the CI run of commit b370da6 the planted
faults gave -230.7 ps on `wl_cut_tt` (`sae_set_from_saein`), 334.5 ps on `pre_idle_tt`
(`start_from_registered_access`) and no failing code on `knee_tt` (`rmatch_second_chain`).

The real-number model takes its parameters from the `model` bench, which reads the trim
bench's column slice at codes 15, 0, 3, 6, 9 and 12, then at the codes inside the knee, and
the sense amplifier's flip with CALRD high, all on the schematic, in about 3 minutes a
corner. The model then runs reset, the calibration search and a read in Icarus. Its access
time is CLK to Q through half supply, and the whole circuit's is CLK to the last Q bit
within 10% of its final level, on the extracted array. The table is `make model-corners`
on commit b370da6; the model's delay line is the one chain's, RDONE to SAEIN, with a code
0 delay of 0.250 ns and a step of 9.07 ps at tt. The model's 3.69 ns at tt stands 8.3%
short of the whole circuit's 4.03 ns (the goal `model_error_pct`, 8.30% in the CI run of
commit b370da6, inside its 15%), and it runs 8.3% to 8.7% short at the other corners.

| model (`make model-corners`, commit b370da6) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| access time, model (ns) | 3.69 | 5.88 | 2.79 | 4.88 | 4.64 |
| access time, whole circuit (ns, top in the CI run of commit b370da6) | 4.03 | 6.40 | 3.05 | 5.32 | 5.09 |
| code chosen, first failing code, model | 9, 5 | 9, 5 | 11, 7 | 9, 5 | 10, 6 |
| dv at SAE at the chosen code, model (mV) | 384 | 270 | 456 | 129 | 221 |
| CLK to RWL (ns) | 1.69 | 2.74 | 1.26 | 2.23 | 2.16 |
| replica, RWL to RDONE (ns) | 0.109 | 0.176 | 0.078 | 0.134 | 0.149 |
| delay line at code 0, RDONE to SAEIN (ns) | 0.250 | 0.370 | 0.191 | 0.309 | 0.314 |
| delay line step (ps, row `dl_step` at tt) | 9.07 | 11.8 | 7.26 | 9.49 | 11.4 |
| SAEIN to word line below 0.3 V (ns) | 0.584 | 0.894 | 0.454 | 0.780 | 0.688 |
| SAEIN to SAE (ns) | 1.14 | 1.83 | 0.869 | 1.58 | 1.35 |
| SAE to Q (ns) | 0.423 | 0.655 | 0.311 | 0.531 | 0.562 |
| threshold with CALRD high (mV) | 73.8 | 65.2 | 84.2 | 63.7 | 66.6 |

The step lies inside the 8 ps to 20 ps that the architecture (section Budgets) plans at
ss. The row `dl_step` holds it between 6 ps and 20 ps at tt, three quarters of the 8 ps
that the trimmed stage is sized for, where the planted fault `dl_trim_bits_swapped`, which
puts bit 0 on the eight-unit gate, gives 4.54 ps (model bench at tt on a patched copy, CI run of commit b370da6).
The model's differential is a straight line that meets the threshold at the slice's knee
and grows as the slice does between its two longest pulses, so it stays below the whole
circuit's, since the slice jumps by a few hundred mV within a code at the knee. The
model's slice puts the knee one code below the trim bench's at fs and on it at the other
corners.

`make crossings` ran trim, column, sa_offset, wtp, rsnm and leak once at each of the 14
crossings of process, supply, temperature and passives on commit 4624c57, before the
delay line's last two changes, and all 84 runs met their rows (`doc/crossings.md`), with three
runs at a time beside the runs of `make power-groups`; it has not been run since. The knee
of the trim bench lay between codes 5 and 9 at every crossing.
The timer's delays are ordered ff, tt, ss at both ends of the range: at 1.62 V, 0 C the end
of precharge comes 1.27, 1.58 and 2.06 ns after CLK, the write pulse lasts 0.50, 0.66 and
0.86 ns, and SAE at code 15 rises 3.44, 4.24 and 5.45 ns after CLK, and at 1.98 V, 70 C the
same figures are 0.95, 1.11 and 1.39 ns, 0.39, 0.49 and 0.61 ns, and 2.56, 2.96 and
3.64 ns.

Under mismatch, 20 fixed-seed samples of the trim bench at ss on commit b370da6
(`signoff sim benches/trim_records.toml trim --corner ss --samples 20`, `doc/tracking.md`)
all found a failing code, none was clamped at code 15, and each gave at least 737 mV at
the code that its search chose, with the knee between codes 3 and 6. `make mismatch` at tt
and ff was last run on commit 4624c57, before the delay line's last two changes (knee 6 to
9 and 8 to 11), and stands with R21 as `trim_range_mismatch` on `signoff/pending`.

A code found at one extreme of supply and temperature holds at the other: the tracking
bench (trim at 1.98 V, 70 C and at 1.62 V, 0 C at tt, ss and ff, in the CI run of commit
b370da6, `doc/tracking.md`) gave at least 652.0 mV in all six cases (rows
`tracking_cold_to_hot` and `tracking_hot_to_cold`, tt, found cold), and `make
model-records` on the same commit finds every case met on the model too, the weakest with
262 mV (ff, found cold).

The logic rows come from `signoff sim signoff/sopclasram.toml logic --corner tt`, on the
model.

| row (logic, model) | limit | figure |
|---|---|---|
| Icarus failures (`logic.icarus_failures`) | 0 | 0 |
| Verilator failures (`logic.verilator_failures`) | 0 | 0 |
| unknown output bits after reset (`logic.reset_unknowns`) | 0 | 0 |

The planted fault `search_code_margin` sets the code three steps above the failing code
instead of four. On a copy with the patch applied, the bench counted 1324 failures in each
simulator. A run of the bench takes about 70 s, most of it the seven Verilator builds.

## Logic through the stock flow

`flow/run_flow.py` runs `sopc_ctrl` from its RTL to the routed design through the stock
OpenROAD flow for sky130hd, with the flow's files under `build/flow` and two threads. The
flow reads the RTL with its slang frontend, which defines `SYNTHESIS`, so each clock gate
becomes a sky130_fd_sc_hd__dlclkp of the drive that its instance names. It repairs timing at a slow corner
(ss_100C_1v60) and a fast one (ff_n40C_1v95) with a hold margin of 0.1 ns. The 5% derate
is `set_timing_derate` in `flow/sopc_ctrl/constraint.sdc`, early and late, on cells and
nets. After routing, the script times the routed database with the flow's extracted
parasitics, one corner at a time, and prints the worst setup and hold slack of each corner,
the detailed router's violation count, the core area and the cell count. The flow's own
`make lvs` is not used, since it fails as installed, so the routed block is judged by the
flow's reports.

The SDC times the logic against the rest of the macro. CE, WE, A and D have 4 ns of setup
and 0.5 ns of hold at the logic's clock port, since the row latches close only as their
gate rises behind the clock tree. That hold is at the logic's clock port and not at the
macro's pins, which lie ahead of the macro's clock buffer; the whole-circuit runs hold the
inputs until CLK falls (datasheet, Timing). RST_N keeps only a bound of half a period, and Q arrives
within the 7 ns access time. ROW, HSEL, DIN, RD and WR must settle before `sopc_timing`,
clocked by the macro's clock buffer as the logic is, ends precharge and starts the access
phase (design review, R8 and S2). ROW leaves latches that are open while CLK is low, so
its paths are captured one edge later, and the latches' gate, an or2b of CLK and the
inverted access enable, may see the enable settle up to 2 ns before the edge. CAL_CODE and CALRD must settle before RDONE, since they
steer only the delay line and the skew of the sense amplifiers. ACC_NEXT must settle
before the edge and hold 0.2 ns past it for the timer's clock gate, and RSTB within the
cycle, since no access starts at the edge that raises it. The timer's delays are own
transistors, so `flow/run_flow.py` simulates `flow/precharge_window.sp` (the timer with its
precharge and replica loads) at the supply and temperature of each Liberty corner, and
stops when the SDC's copy is stale: 2.418 ns to PH and 2.978 ns to RDONE at ss, 1.60 V,
100 C, and 1.079 ns and 1.316 ns at ff, 1.95 V, -40 C. The window's kit cells are their
layouts extracted by `signoff extract`, as in the benches.

The clock tree is kept shallow, since every level adds to the outputs that the precharge
window must cover. The flow places no port buffers, and its clock tree synthesis builds a
tree for CLK alone, of clkbuf_4 and clkbuf_8, without delay buffers to balance the gated
and the ungated registers (`CTS_ARGS` in `flow/sopc_ctrl/config.mk`). Each gated clock is
a dlclkp that drives its registers directly: a dlclkp_4 for the search registers and the
reset synchroniser, which stop once the search has ended, a dlclkp_2 for the data register
and a dlclkp_1 for the half select.

| figure (`make flow` on commit 4624c57) | limit | value |
|---|---|---|
| detailed routing violations (`flow.violations`) | 0 | 0 |
| setup slack, slow (ns) | 0 min | 0.000 |
| hold slack, slow (ns) | 0 min | 0.194 |
| setup slack, fast (ns) | 0 min | 0.000 |
| hold slack, fast (ns) | 0 min | 0.120 |
| core area (um2) | reported | 4144 |
| cells, without well taps and fillers | reported | 185 |

The setup slack reads 0 at both corners because CE, WE and A arrive at the row latches
while they are open, and OpenSTA gives such a path the time it borrows and a slack of 0 at
the latch. The paths after the latches have their own slack: ROW settles 3.38 ns ahead of
the window at the slow corner. The least slack at an output is CAL_CODE against RDONE
(+0.308 ns) at the slow corner and DIN against the precharge window (+0.373 ns) at the
fast one, behind the clock tree, the clock gates and the registers' clock to output. With the flow's stock tree (two levels of clkbuf_16 on every gated clock, and
three delay buffers in front of the ungated registers) the outputs settled 2.4 ns to 2.9 ns
after CLK, which took a window of five stages and left the read at ss at 7.18 ns
(`doc/failures.md`). The whole run takes about 2 minutes on this machine.

## Run times

A `.ci/run` on a clean clone of commit b370da6 with an empty HOME took 5017 s (84 minutes)
here. `sopclasram` ended in SIGNOFF OPEN, with only the two power rows failing, both on
`signoff/pending`, and `sopclasram_timing` and `sopc_array` in SIGNOFF PASS. `make signoff`
runs `sopclasram` on four cores and, beside it, `sopclasram_timing` on three and then
`sopc_array` on one. A second clean-clone run, of commit 33a0c35, which changes documents,
`signoff/pending` and a comment after commit b370da6, took 4572 s (76 minutes) with the
same verdicts and the same whole-circuit figures. The clean-clone run of commit 9203115,
which adds the array's implant edges and their check, took 5792 s (97 minutes), with
200 tests passed, the same verdicts and the same power at tt (325.1 uW); its first wave of
whole-circuit runs took about 50 minutes. Commit 6c67a69 after it changes no geometry and
was not run through CI. The minutes below are those of the run of commit b370da6, counted
from the start of `.ci/run`.

| step | minutes | result |
|---|---|---|
| pytest, synthesis, layout, generated netlists | 0 to 1 | 189 tests passed |
| `sopclasram`, whole-circuit runs at tt, ss, ff and sf | 1 to 44 | ff 37, tt 42, ss and sf 43 minutes |
| `sopclasram`, whole-circuit runs at fs and at tt, 1.3 V | 38 to 81 | 39 and 37 minutes |
| `sopclasram`, wtp, rsnm, leak, model, logic, flow and sa_offset on the two cores left | 44 to 61 | |
| `sopclasram`, planted faults `search_code_margin` (logic) and `dl_trim_bits_swapped` (model at tt) | 81 to 84 | both caught: 1324 failures in each simulator, `dl_step` 4.54 ps |
| `sopclasram_timing`, trim at five corners and tracking at tt, ss and ff | 0 to 16 | 8 of 8 rows met |
| `sopclasram_timing`, planted faults `sae_set_from_saein`, `start_from_registered_access`, `rmatch_second_chain` (trim at tt) | 16 to 21 | all caught: `wl_cut_tt` -230.7 ps, `pre_idle_tt` 334.5 ps, `knee_tt` -1 |
| `sopc_array`: DRC, LVS, extraction, leak at five corners, planted layout fault | 21 to 40 | SIGNOFF PASS |

The two waves of whole-circuit runs set the time, since only four fit in memory: each holds
4.2 GB, because ngspice gives every kit transistor its own copy of its subcircuit's model
cards, and costs about 0.1 s a time point with 30,600 equations, a read about 350 points
and a write about 200 (`doc/failures.md`). Their run times vary with the machine: 37 to 43
minutes here, 56 and 59 minutes for the two of the first wave that ended in a run of
commit 4948669 on this machine (`doc/failures.md`, CI past its 120 minutes). So CI stays
above the 75 minutes that it must stay under (`ci_run_time` on `signoff/pending`), and the
top bench's `minutes` (90) covers each run.

The leak bench solves the operating point of the two extracted arrays with KLU, about 2 to
4 minutes a corner. On one core, one corner with all 50 samples takes 46 s for wtp, 49 s
for rsnm and 469 s for sa_offset, the trim bench 4 to 5 minutes a corner, the tracking
bench, two trim runs, about 8 minutes a corner, and the model bench about 3 minutes.

## Known issues

Misses of the kit's rules or of the project's own limits that the sign-off does not show
are listed here, by the name of the check that finds them. None is listed now: on the
array as drawn, `make implants` finds 0 of `sopc_array/nsd.5a` and 0 of
`sopc_array/psd.5a`. Rows of the specification that are not met are on `signoff/pending`.

## Documents

- `doc/datasheet.md`: pins, timing, calibration range, margins, leakage, power and area,
  each figure tagged model, schematic, extracted or flow, with its plots and the scripts
  under `doc/plots/` that draw them.
- `doc/design_review.rst`: the faults found in the plan, with their fixes and the runs
  that cover them.
- `doc/failures.md`: design failures met so far, with cause and fix, and the option
  comparisons of the top bench.
- `doc/tracking.md`: the trim records (corner sweeps, code reuse, mismatch).
- `doc/crossings.md`: the short benches at every crossing of the specification's ranges.
- `signoff/pending`: every row and part not met or not built yet.
