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
 | decoder ahead of the one-hot row register, clock gates            |<-- Q[7:0]
 +--+-----------+-----------------+----------------+----------+------+
    | ROW[15:0] | ACC RD WR RSTB  | HSEL DIN CALRD | CAL_CODE (trim)
    v           v                 |                v
 16 x        sopc_timing <-- RDONE -- sopc_replica <-- RWL
 wl_driver   PRE_N WLEN  <-- SAEIN -- sopc_delay_line (trim)
    |        WDEN CLEN   <-- RMATCH - sopc_delay_line (code 0)
    |        SAE
    v WL[15:0]
 +--------------------------+
 | sopc_array, 16 x 16 10T  |  BL BLB CL CLB [15:0]
 +--------------------------+
    |
 8 bit slices: sopc_precharge, sopc_cl_driver (two columns each), sopc_write_driver,
 sopc_colmux, sopc_sense_amp (StrongARM latch, CALRD skew, RSTB-cleared output latch)
    |
    v Q[7:0]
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
| Q[7:0] | out | read data, held until the next read, 0 during reset |
| CAL_DONE | out | high once the search has ended |
| CAL_FAIL | out | high when the read at code 15 already failed |
| CAL_CODE[3:0] | out | trim code in use |
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 C to 70 C |

Bit i of the word in row r and half h sits in column 2i+h, so one sense amplifier and one
write driver serve a pair of columns.

## Operation

An access is timed by `sopc_timing` inside the high phase of CLK. Precharge runs for two
delay gates after the edge (about 0.8 ns at tt), while the CL drivers hold every column
line low. A read then raises RWL, the replica bitline trips RDONE, and RDONE starts two
delay lines whose stages copy the cell's read stack: the trimmed one gives SAEIN and a
copy held at code 0 gives RMATCH. RMATCH raises WLEN and SAEIN ends it, so the trim code
alone sets how long the column develops. SAE rises only after WLEN has been low for one
delay gate, when every word line is below 0.3 V, so the StrongARM latch decides on a
frozen bitline differential through the still conducting read mux, and resolves into an
output latch that RSTB clears. A write raises WLEN and WDEN for one delay gate (0.29 ns
at ff to 0.66 ns at sf), and the selected column lines follow the data.

After reset, `sopc_ctrl` writes 0x55 and 0xAA to the two words of row 0 and reads both
at codes 15, 14 and so on with CALRD high, which skews every sense amplifier by about
70 mV against one polarity. The first failing read ends the search. The code becomes the
failing code plus four, clamped at 15, or 3 when no code fails, and CAL_FAIL is raised
when code 15 fails. CAL_DONE rises at most 37 cycles after reset is released.

## Files

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the reason for each size beside the device |
| `cells/gen_array.py` | types `sopc_array.spice`, `sopc_wireload.spice` and the cell states under `benches/state/` |
| `rtl/` | `sopc_ctrl` and its clock gate in SystemVerilog |
| `synth/sopc_ctrl.tcl` | Yosys script that maps the logic to sky130_fd_sc_hd |
| `tools/netlist_spice.py` | writes the mapped logic as a SPICE netlist into `build/` |
| `circuits/gen_top.py` | types the top netlist `circuits/sopclasram.spice` |
| `benches/` | ngspice decks, one a bench |
| `tools/` | measurements that read ngspice raw files, and the pattern of the top bench |
| `tests/` | pytest tests of the measurements, inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and the record of design failures |

Generated netlists are committed beside their generators and typed again into `build/gen`
by `make`; the sign-off compares the two.

## Building and testing

The project needs ngspice 45, Yosys with `read_slang`, the sky130A kit under `$PDK_ROOT`,
Python 3 with numpy, and the `signoff` command, which is the project's sign-off. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on `signoff/pending`.

| command | what it does |
|---|---|
| `make` | synthesises the logic, types the netlists and runs the top bench at tt (`CORNER=ss` for another corner) |
| `make test` | the above, pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `.ci/run` | sets up a virtual environment under `build/` for pytest and matplotlib and calls `make test` |
| `signoff sim signoff/sopclasram.toml BENCH --corner tt` | one bench at one corner while designing |

## Results

Every figure below is from the schematic (periphery and array as transistors, estimated
wire loads, the logic as its sky130_fd_sc_hd netlist). No layout is drawn yet, so nothing
is extracted. The top bench rows come from the whole-circuit runs of a `.ci/run` on a
clean clone of this design, which ended SIGNOFF OPEN after 83 minutes. The cell rows (wtp, rsnm, leakage, gain, 50
fixed-seed samples for the margins) come from `signoff sim signoff/sopclasram.toml BENCH
--corner C` on the same bitcell, one corner at a time.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pattern errors (`top.errors`) | 0 | 0 | 1 (no failing code) | 0 | 0 | 0 |
| calibration code, first failing code | reported | 9, 5 | 3, none | 13, 9 | 9, 5 | 4, 0 |
| access time (ns) | 7 max | 3.00 | 4.02 | 2.28 | 4.04 | 3.74 |
| dv at SAE (mV) | 100 min | -16.2 | -22.5 | -19.3 | -10.1 | -15.6 |
| power (uW) | 300 max, tt | 314.2 | 246.5 | 404.6 | 240.7 | 262.7 |
| wtp, mean - 3 sigma (mV) | 150 min | 562.7 | 446.3 | 681.5 | 589.4 | 327.8 |
| rsnm, mean - 3 sigma (mV) | 100 min | 338.3 | 323.5 | 307.3 | 256.2 | 346.3 |
| array leakage (nA) | 500 max | 2.6 | 1.5 | 79.4 | 1.5 | 133.3 |
| wtp gain of CLA (mV, stretch) | 20 min | 55.6 | 43.0 | 74.4 | 49.9 | 37.8 |

Power is judged at tt alone; the other corners are printed for reference. The stretch
row at tt and 1.3 V is missed: 5 errors, all Q bits above 10% during reset. The sense amplifier offset, untrimmed, has a mean
of 1.75 mV and a sigma of 7.37 mV over 50 samples at tt (`signoff sim ... sa_offset`),
and the CALRD skew is 72.8 mV on average (68.9 mV to 77.2 mV).

The misses are on `signoff/pending` with their causes. The differential at the rising
SAE is near zero because the StrongARM latch settles about 60 ps after SAE while the
column falls at about 5 mV/ps, so the search calibrates the differential at the
decision instead. At ss the search reads clean even at code 0, so it settles on code 3,
which `top.errors` counts. Power at tt is 5% over its limit.

## Run times

Each whole-circuit run at tt takes about 42 minutes of one core with four or five runs
side by side (2506 s measured at tt), against the 25 minutes budgeted, and holds about
4.3 GB. The cell benches take 11 s to 21 s a sample (wtp, rsnm), about 5 minutes for 50
samples of sa_offset on eight cores, about 3 minutes a corner for leak and trim, and 1.5
minutes for column. With six whole-circuit runs on four cores the whole CI took 83 minutes,
almost three times its aim.

## Documents

- `doc/design_review.rst`: the faults found in the plan, with their fixes and the runs
  that cover them.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `signoff/pending`: every row and part not met or not built yet.
