# sopclasram datasheet

sopclasram is a 256-bit synchronous single-port SRAM (32 words of 8 bits) for SKY130,
built on a 16 x 16 array of 10T cells with column line assist. Reads are self-timed by a
replica bitline and a trimmed delay line, and the macro calibrates its own trim code after
every reset. Supply 1.62 V to 1.98 V, 0 C to 70 C, clock 50 MHz.

Every figure below is tagged with the view that made it and the run that printed it:

| tag | meaning |
|---|---|
| extracted | whole circuit in ngspice with the array and every kit cell as their Magic-extracted layouts, the periphery as schematic transistors and the logic as its sky130_fd_sc_hd netlist |
| schematic | a block bench on schematic transistors |
| model | the real-number SystemVerilog model |
| flow | static timing and reports of `sopc_ctrl` routed by the stock OpenROAD flow |

"CI run" is the clean-clone `.ci/run` of the design that is named in the README's Run
times section. Corners are those of the specification: tt 1.8 V 27 C, ss 1.62 V 0 C with
high passives, ff 1.98 V 70 C with low passives, sf 1.62 V 0 C, fs 1.62 V 70 C.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, an access starts on the rising edge; about 6.1 fF, the input of the macro's clkbuf_4 (2.1 fF by the kit's tt Liberty) and 4 fF of estimated wire |
| RST_N | in | asynchronous reset, active low, released through a two-flop synchroniser |
| CE | in | access enable, ignored until CAL_DONE is high |
| WE | in | 1 writes, 0 reads |
| A[4:0] | in | A[0] selects the word of a row, A[4:1] the row |
| D[7:0] | in | write data |
| Q[7:0] | out | read data, held until the next read, 0 during reset; each pin sits under its bit slice |
| CAL_DONE | out | high once the calibration search has ended |
| CAL_FAIL | out | high when the read at code 15 already failed |
| CAL_CODE[3:0] | out | trim code in use |
| VDD, VSS | supply | macro supply |

## Operation

After RST_N is released the macro writes 0x55 and 0xAA to the two words of row 0 and reads
both at codes 15, 14 and so on, with every sense amplifier skewed against one polarity.
The first failing read ends the search, and the code becomes the failing code plus four,
clamped at 15, or 3 when no code fails. CAL_DONE rises at most 37 cycles after reset is
released, and CE is ignored until then. A read or a write then takes one cycle, and Q
holds the last read word.

## Timing

| parameter | min | max | tag, run |
|---|---|---|---|
| CLK period | 20 ns | | specification |
| CE, WE, A, D setup to CLK rising | 4 ns | | flow, met at both corners (the least slack at an output is 0.308 ns) |
| CE, WE, A, D hold after CLK rising | until CLK falls (10 ns) | | extracted, the whole-circuit runs (top), which change the inputs at CLK falling |
| RST_N release to CAL_DONE | | 37 cycles | model, logic bench |

CLK rising to the last Q bit within 10% of its final level, read after calibration:

| corner | tt | ss | ff | sf | fs | tt, 1.3 V |
|---|---|---|---|---|---|---|
| access (ns), extracted, top in the CI run of commit b370da6 | 4.03 | 6.40 | 3.05 | 5.32 | 5.09 | 9.19 |
| access (ns), model, `make model-corners` on commit b370da6 | 3.69 | 5.88 | 2.79 | 4.88 | 4.64 | not run |
| limit (ns) | 7 | 7 | 7 | 7 | 7 | none |

The pattern's reads include reads after one and after three idle cycles, and every access
starts at the clock edge through a clock gate on the next access, so a read after idle
cycles is within 23 ps of one after an access (10 ps at 1.3 V).

The setup figure is an input constraint of `flow/sopc_ctrl/constraint.sdc`, met by the
routed logic with a 5% derate at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners of the cell library, and is not measured on transistors. A hold
of 0 ns at the pins fails on transistors, because the logic is clocked behind the macro's
clock buffer. The SDC's hold of 0.5 ns is at the logic's clock port, not at the pins.

## Calibration range

The trim design bench sweeps one read column over all 16 codes (schematic, `trim` with
CALRD high). The whole circuit runs the search itself (extracted), and its least
differential at SAE over all reads and bits is the row `dv_sae` (limit 100 mV).

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| first failing code, code (extracted, top in the CI run of commit b370da6) | 5, 9 | 5, 9 | 7, 11 | 5, 9 | 7, 11 |
| least dv at SAE (mV, extracted, top in the CI run of commit b370da6) | 724.7 | 778.1 | 827.1 | 1049.4 | 545.3 |
| first failing code, code (schematic, trim in the CI run of commit b370da6) | 5, 9 | 5, 9 | 7, 11 | 5, 9 | 7, 11 |
| dv at the chosen code (mV, schematic, trim in the CI run of commit b370da6) | 875 | 1035 | 989 | 1251 | 686 |
| first failing code, code (model, `make model-corners` on commit b370da6) | 5, 9 | 5, 9 | 7, 11 | 5, 9 | 6, 10 |
| dv at the chosen code (mV, model) | 384 | 270 | 456 | 129 | 221 |
| delay line step (ps, schematic slice in the model bench) | 9.07 | 11.8 | 7.26 | 9.49 | 11.4 |

![Differential at SAE against the trim code](plots/dv_code.png)

`plots/dv_code.py` draws this from the trim table in `tracking.md`. Code 0 gives under 30 mV
at every corner, and the differential then rises steeply over one or two codes, because
the word line drivers pass no pulse shorter than about 80 ps.

The model fits a straight line to the differential above the knee, so its figure at the
chosen code sits below the slice's. It picks the code of the trim bench at tt, ss, ff and
sf, and one code lower at fs.

The code is found once, after reset, and the part may then move across the whole range of
supply and temperature. The tracking bench runs the trim bench at 1.98 V, 70 C and at
1.62 V, 0 C at tt, ss and ff, and reads each code found at one point at the other
(schematic, the tracking bench in the clean-clone CI run of commit b370da6, rows
`tracking_cold_to_hot` and `tracking_hot_to_cold`, `doc/tracking.md`):

| corner | found at | code | dv at the other extreme (mV) | 100 mV |
|---|---|---|---|---|
| tt | 1.98 V, 70 C | 10 | 1032.7 | met |
| tt | 1.62 V, 0 C | 8 | 652.0 | met |
| ss | 1.98 V, 70 C | 10 | 1117.3 | met |
| ss | 1.62 V, 0 C | 9 | 827.3 | met |
| ff | 1.98 V, 70 C | 11 | 1183.5 | met |
| ff | 1.62 V, 0 C | 9 | 723.1 | met |

`make model-records` does the same on the model (parameters from the schematic slice at
each point, commit b370da6):

| corner | found at | code | first failing code | dv there (mV) | dv at the other extreme (mV) | 100 mV |
|---|---|---|---|---|---|---|
| tt | 1.98 V, 70 C | 10 | 6 | 465 | 365 | met |
| tt | 1.62 V, 0 C | 9 | 5 | 305 | 364 | met |
| ss | 1.98 V, 70 C | 10 | 6 | 418 | 323 | met |
| ss | 1.62 V, 0 C | 9 | 5 | 270 | 329 | met |
| ff | 1.98 V, 70 C | 11 | 7 | 456 | 369 | met |
| ff | 1.62 V, 0 C | 9 | 5 | 264 | 262 | met |

Under mismatch at ss (20 fixed-seed samples, schematic, `signoff sim
benches/trim_records.toml trim --corner ss --samples 20` on commit b370da6) every sample
found a failing code without a clamp and gave at least 737 mV at its code, with the knee
between codes 3 and 6. At tt and ff the record (`make mismatch`) is of commit 4624c57,
before the delay line's last two changes: knee 6 to 9 and 8 to 11, at least 697 mV.

![One read at tt](plots/read_waveform.png)

`plots/read_waveform.py` draws edge 35 of the top run at tt in the CI run of commit
5ab869a (extracted). RWL rises, the word line pulse ends at the trimmed edge, SAE follows
once the word line is below 0.3 V, and Q0 crosses half supply 3.9 ns after CLK (the access
time, 4.00 ns, is the last bit within 10% of its final level).

## Margins

Mean minus three sigma of 50 fixed-seed samples (schematic bitcell, CI run):

| margin | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| write trip point with CLA (mV) | 150 min | 562.7 | 446.3 | 681.5 | 589.4 | 327.8 |
| read static noise margin (mV) | 100 min | 338.3 | 323.5 | 307.3 | 256.2 | 346.3 |
| write trip point gain of CLA (mV) | 20 min | 55.6 | 43.0 | 74.4 | 49.9 | 37.8 |

![Read butterfly](plots/butterfly.png)

`plots/butterfly.py` draws sample 1 of the rsnm bench at tt in the CI run of commit 5ab869a
(schematic).

The sense amplifier offset, untrimmed, has a mean of 2.65 mV and a sigma of 11.56 mV over 50
samples at tt (schematic, `sa_offset`, CI run of commit db48d9b), and the CALRD skew is
75.3 mV at tt on the nominal amplifier.

## Leakage and power

| figure | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| array leakage, word lines low, lines floating (nA, extracted) | 500 max | 2.6 | 1.5 | 79.3 | 1.5 | 133.3 |
| average power, 50 MHz, alternating reads and writes, a new row on every access (uW, extracted, top in the CI run of commit b370da6) | 300 max at tt | 325.1 | 259.0 | 414.8 | 251.7 | 274.0 |

Power is judged at tt on the full count: a wire estimate on every periphery line, the
macro's own clock buffer on VDD, every kit cell as its extracted layout, and a window that
alternates a write with a read, each to a new row (README, Results). The macro misses the
power row at tt by 25.1 uW on that count, and the row stands on `signoff/pending` with the
attempts that brought it down from 348.9 uW. The timer's
delays are own devices with junction areas. The CLK pin carries about 6.1 fF. The routed
logic with its clock tree is not in these figures (`clock_tree_race` on `signoff/pending`).

## Area

| block | area | tag, run |
|---|---|---|
| bitcell | 9.30 um x 2.10 um, 19.5 um2 | layout |
| array with supply straps | 5173 um2 | extracted, `sopc_array.area_um2` in the CI run |
| `sopc_ctrl` routed, core | 4144 um2, 185 cells without well taps and fillers | flow, `make flow` on commit 4624c57 |

The periphery (precharge, column line drivers, write drivers, read mux, sense amplifiers,
self-timing and word line drivers) is not drawn yet.

![Lower left corner of the array](sopc_array_corner.png)

`layout/sopc_array_png.py` draws this from the array's GDS.
