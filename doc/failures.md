# Design failures

Each entry is a failure met in simulation or in a check of the layout, with its cause and
the fix. Runs are named by
bench and corner (`signoff sim signoff/sopclasram.toml BENCH --corner C`).

## Delay line step three times too coarse

The first delay line, with long starving legs, moved SAE by 27 ps a code at tt (trim, tt)
while the read column falls at about 6 mV/ps, three times the slew of the plan. A code
step was worth about 150 mV, so the search could only land on a code with several hundred
millivolts or none. The fast legs now carry a smaller share of the stage current, which
gives 5.6 ps a code at tt, 12.6 ps at ss and 3.1 ps at ff in a stand-alone sweep of the
line, and 15 mV to 55 mV of differential a code in trim at tt and ss.

## Precharge vanished at ss

The precharge timer first ran from CLK alone, while PRE_N also waited for the registered
ACC. At ss the flop output arrived so late that PRE_N only dipped to 1.59 V on the first
read (trim, ss). The timer now starts from CLK and ACC together, so precharge lasts two
delay gates however late ACC comes.

## Enables rose before precharge ended

The read and write phases started from the precharge timer directly, and RWL reached
half supply about 20 ps before PRE_N did (trim, tt, `sae_early = 2`). PRE_N now gates the
access phase.

## Column lines released under a high word line

CLEN fell about 100 ps before WLEN on reads (trim, tt and ss, `clen_hold_min_ps` below
zero), so CL floated while the cell still drove it. WLEN now holds CLEN high, and SAEN
cuts WLEN one gate sooner.

## Coarse time steps in the transient benches

With the default truncation error control, ngspice crossed fast edges of the trim bench in
steps near 100 ps, which put SAE and the word line at the same sample. The transient
benches now set `trtol=1`.

## Stimulus edges lost after 1 us

The pattern writer printed PWL times with four significant digits, so every edge after
1000 ns had equal start and end times and ngspice warned of non-increasing points. Times
now carry six digits.

## Array leakage over the limit at ff

The first bitcell leaked 503 nA for the array at ff, 1.98 V, 70 C (leak, ff), against
500 nA. A one-column run with floating lines showed that the pull-up PMOS carried 1.65 nA
of the 1.97 nA a cell. Its length went from 0.15 um to 0.18 um, which gives 79 nA at ff
and 133 nA at fs, now the worst corner. The write trip point rose by 20 mV to 40 mV and
the read noise margin fell by 5 mV to 10 mV. The access and column line devices are
unchanged, so the read current is not affected.

## Write trip point lost in trapezoidal ringing

At sf, 2 of 50 samples of wtp gave no figure, because trapezoidal integration rang near
the trip point, flipped the cell early and made Q - QB dither around zero. One sample
tripped at 659 mV against 604.5 mV from a DC sweep. The bench now integrates with gear,
which agrees with the DC sweep within 2 mV.

## Leak and column benches printed nothing

In batch mode a `.meas` line leaves no vector that the control section can use, and the
analysis ran twice. The measures moved into the control section, and the worse of two
values is taken as (a + b + |a - b|) / 2, since `max` of two scalars is not what ngspice
computes.

## Whole-circuit run over its time budget and out of memory

The top bench did not finish within 40 minutes at tt with a 0.1 ns step limit, and a run
of 300 ns measured 1.85 s of CPU a simulated nanosecond, about 50 minutes for the whole
pattern. A profile of 100 ns showed three quarters of the time in device evaluation,
about four Newton iterations a time point, and 2.5 minutes of gmin stepping before the
first point. The bench now starts from its `.ic` state without an operating point and
lets idle stretches take steps of up to 0.5 ns, with `trtol=1` holding the edges.

Each run also holds about 4.3 GB, since every kit transistor carries its own copy of the
binned models (800 kB a device in a run of 500 transistors). Six whole-circuit runs at
once exhausted the 24 GB machine and the kernel killed one. `make test` therefore runs
the sign-off on four cores.

## No failing code in the search

In the first whole-circuit runs at every corner the search never failed, CAL_CODE was 3
and the differential at the rising SAE was -9 mV to -20 mV, yet every read of the pattern
was right (top at tt, ss, ff, sf and fs, with WLEN following RMATCH directly). The trim
bench with CALRD high and a stored 1 showed the cause: the StrongARM latch settles its
decision about 60 ps after SAE, and the column falls at about 5 mV/ps meanwhile, so even
code 0 read clean against the skew. Two inverters now delay RMATCH before WLEN. In the
same bench the first clean code is then 5 at tt, 2 at ss and 7 at ff, so the search
fails at code 4, 1 and 6 and settles on codes 8, 5 and 10.

The differential at the rising SAE is now only about 5 mV to 10 mV at these codes, so
the dv_sae row is missed. The decision is made on the differential some 60 ps later,
which is what the search calibrates. Isolating the latch inputs at SAE and slowing the
column would bring the two together and are the next attempt.

## Power over the limit at tt

The whole circuit drew 311.7 uW at tt in the alternating pattern, against 300 uW
(top at tt, before the word line was delayed). The same run at ss, sf and fs gave
238 uW to 261 uW.

## bypass=1 moved the search at tt

The option set of the top bench is changed only when whole runs at tt, ss and ff agree
with the `trtol=1` runs in errors, CAL_CODE and first failing code, and within 2% in
access time and power and 10 mV in dv_sae. bypass=1 passed at ff and ss but not at tt,
where the search failed first at code 4 instead of 5 (top at tt). The read at the first
failing code sits at the flip of the latch by construction, so a small numerical change
can move it by one code. The bench keeps `trtol=1` without bypass.

| run (schematic, old row register) | options | CPU s | errors | code, first fail | t_access ns | dv_sae mV | power uW |
|---|---|---|---|---|---|---|---|
| top, tt, CI reference | trtol=1 | 2506 | 0 | 9, 5 | 3.00 | -16.2 | 314.2 |
| top, tt | trtol=1 bypass=1 | 2135 | 0 | 8, 4 | 3.002 | -16.4 | 314.1 |
| top, tt | trtol=1, step limit 2 ns | 2827 | 0 | 8, 4 | 3.002 | -16.1 | 314.1 |
| top, ss, CI reference | trtol=1 | | 1 | 3, none | 4.02 | -22.5 | 246.5 |
| top, ss | trtol=1 bypass=1 | 2055 | 1 | 3, none | 4.016 | -23.1 | 246.5 |
| top, ff | trtol=1 bypass=1 | | 0 | 13, 9 | 2.279 | -19.5 | 404.5 |

CPU seconds are from runs that shared the machine with four to six others, so they
compare only roughly. A step limit of 2 ns in place of 0.5 ns saved 7% of the time points
and moved the search at tt in the same way as bypass=1. Both changes agree with each other
on every figure, so the `trtol=1` run at tt must be repeated on this netlist before either
is judged against it.

## First sa_offset decision biased by the latch's start

The two-pass offset bench first ramped the fine window from its lower end at the first
SAE pulse. In 3 of 50 samples (sa_offset at tt) the first decision after the start read 1
at -18 mV, 5 mV below a flip of -13 mV, so the post found the flip out of range. The first
pulse is now always taken at -64 mV, and the fine window is centred on SAP - SAN as read
at SAE rather than on the programmed ramp, which differs from it by a few millivolts.

## Word line pulse swallowed at the low codes

In the first circuit with the word line cut by the trimmed edge, SAEIN reached WLEN through
three inverters while RMATCH took about 250 ps through the a31o and the WLEN buffer. The
cut therefore arrived first up to code 9, the word line never rose and the differential
stayed near 0 mV, and code 10 jumped to 259 mV (trim, tt). Five inverters on the cut went
too far the other way, with 670 mV at code 0 and no failing code (trim, tt). A buffer
and an inverter on the cut now put the first usable pulse at code 6 at tt.

## SAE armed before the word line rose

SAE was first armed by WLEN low together with RMATCH through one delay gate. That gate
and the rise of WLEN took about the same time, so SAE fired at a fixed point of every read
and the word line fell up to 97 ps after SAE (trim, tt, `t_wl_sae_min_ps = -97`). SAE now
waits for WLUP, which latches that WLEN rose, and for WLEN to have been low for one delay
gate.

## SAE missing at the codes without a word line pulse

With WLUP as the only arming condition, the reads at codes 0 to 5 never raised WLEN, so
SAE never fired and the post stopped at the first read (trim, tt). RMATCH through a long
delay gate now stands in for WLUP, late enough that WLEN would have risen before it.

## Steep knee of the word line pulse

The word line drivers pass no WLEN pulse shorter than about 80 ps, and the column then
falls about 300 mV within the next 20 ps of pulse. Near that knee one code step is worth
150 mV to 400 mV, against 15 mV to 55 mV a step once the word line reaches the supply
(trim at tt, ss, ff, sf and fs). The search therefore fails at the last code below the
knee and settles four codes above it, where the column holds 640 mV to 720 mV, well above
the 100 mV the specification asks for but far above the skew. A finer landing needs a
word line driver whose pulse grows more gradually, which is not attempted yet.

## Code found cold fails hot

A code found at 1.62 V, 0 C (code 8) gave 16 mV at 1.98 V, 70 C (trim at tt with
`--at vdd=1.62 --at temp=0` and `--at vdd=1.98 --at temp=70`). The knee of the word line
pulse moved from code 5 cold to code 9 hot, although the delay stages now copy the read
stack, because the knee is set by the logic of the WLEN path and the word line drivers.
The reverse direction passed with 752 mV. This is the first recorded attempt at the
tracking row with the cut word line.

## Leak runs of the extracted array took ten minutes a corner

A leak run of the two extracted arrays took 631 s at tt, although its transient needed
only 108 time points. The deck computes an operating point under `.ic` to settle the
floating lines, and without `.options klu` ngspice solved the 28,455 equations with its
default sparse solver. With KLU the same run took 87 s and gave 2.598 nA against 2.597 nA
(leak at tt, extracted array).

## Knee drift traced to the logic offset of the cut

Trim at tt at both extremes, repeated on the same line, gave the recorded codes again (12
found hot with first failing code 8, 8 found cold with first failing code 4). From
1.98 V, 70 C to 1.62 V, 0 C a delay stage slows by 1.37 times (51.8 ps to 70.6 ps) and a
code step by the same (4.3 ps to 5.9 ps), but the part of the WLEN pulse that the code does
not set grows from 68 ps to 112 ps, 1.64 times. That part is the buf_1 and inv_1 on the cut,
which are plain logic, less the pulse that the word line drivers pass. The knee in codes is
that offset divided by the step, so it drifts by four codes.

## Longer delay step for code reuse, not taken

As the third attempt at the tracking row, the fast leg of each delay stage was widened
from 0.42 um to 2 um on a branch, which made a code step 8.1 ps hot and 11.3 ps cold at tt.
The knee then moved by one or two codes between the extremes, and every direction passed
at tt, ss and ff (trim with `--at vdd=1.98 --at temp=70` and `--at vdd=1.62 --at temp=0`,
schematic; the weakest was 615 mV at tt for the code found cold). The price was swing. The
knee still jumps by 240 mV to 520 mV in one code and the codes above it were twice as long,
so the chosen code held 600 mV to 950 mV instead of 460 mV to 720 mV (761 mV at tt, 946 mV
at sf, 599 mV at fs). The macro is already over its power limit at tt, and the whole circuit
was not run with the longer step, so the macro keeps the 0.42 um legs. The next attempt is
gates of the same kind on the RMATCH and cut paths, so that the offset follows the drivers'
minimum pulse, with the longer step only if the swing stays near its present value.

## Option set of the top bench on the cut word line

The comparison of R18 was repeated on the present netlist (word line cut by the trimmed
edge, gated row register, extracted array). All runs shared the machine with three other
whole-circuit runs and two or three trim runs, so their wall times compare with each other
but not with CI.

| run (extracted array) | options | wall s | errors | code, first fail | t_access ns | dv_sae mV | power uW |
|---|---|---|---|---|---|---|---|
| top, tt | trtol=1 | 4556 | 0 | 10, 6 | 3.937 | 332.6 | 312.7 |
| top, tt | trtol=1 bypass=1 | 3659 | 0 | 10, 6 | 3.937 | 347.5 | 312.6 |
| top, tt | trtol=3 bypass=1 | 1907 | 0 | 13, 9 | 4.217 | 536.8 | 317.5 |
| top, ss | trtol=1 | 4559 | 0 | 8, 4 | 5.474 | 307.2 | 245.0 |
| top, ss | trtol=1 bypass=1 | 3243 | 0 | 9, 5 | 5.487 | 376.3 | 244.8 |
| top, ff | trtol=1 | 4098 | 0 | 14, 10 | 2.979 | 443.6 | 402.9 |

trtol=3 with bypass took 2.4 times less wall time but moved the search at tt by three
codes, so it was dropped and its runs at ss and ff were stopped. bypass=1 alone took a
fifth less wall time and gave the same errors at both corners, access time within 0.3%
and power within 0.1%. It misses the comparison twice. At ss the search failed first at
code 5 instead of 4 and settled on 9 instead of 8, and at tt the smallest dv_sae was
14.8 mV above the `trtol=1` run, more than the 10 mV that the comparison allows. Read by read, the 192 differentials of the
pattern differ by up to 50 mV between the two runs with a mean of 1.9 mV, so the smallest
of them moves with whichever read the few picoseconds of numerical error favour, and the
bound of 10 mV is tighter than the `trtol=1` run resolves. The first failing code
is where the word line pulse first passes the drivers, and one code is 5 ps there, so the
search result is as sensitive. The trim bench with `trtol=1` also found 9 and 5 at ss.
The bench takes bypass=1 with both misses recorded and listed on `signoff/pending`,
because with `trtol=1` the six whole-circuit runs of CI on the extracted array need two
waves of about 55 minutes each, which leaves no room inside the 120 minutes that CI may
take. Every row of the top bench had the same verdict in both option sets.
At ff the `bypass=1` run of the clean-clone CI matched the `trtol=1` run (section below).

## CI past its time on the extracted array

In the clean-clone CI run of this design the four whole-circuit runs of the first wave
took 3279 s (ff), 3529 s (ss), 3632 s (tt) and 3860 s (sf) with `bypass=1`. The sign-off
then gave the freed slots to fs and to the cell benches, and the 1.3 V run at tt started
70 minutes after CI, so CI will take about 130 minutes against its limit of 120 minutes
and its aim of 75. The ff run of CI matched the `trtol=1` run at ff on this netlist (14 and 10, 2.979 ns
both, 443.8 mV against 443.6 mV, 402.6 uW against 402.9 uW). The levers left are a top run
of at most about 35 minutes (a shorter stimulus, fewer kit transistors in the logic, or an
option set that passes the comparison at tt, ss and ff) and fewer than six whole-circuit
runs on the critical path.

## Whole-circuit run time, where it goes

A profile of the first 300 ns of the top bench at tt (ngspice `rusage`, `bypass=1`, one run
alone) took 674 s for 3993 accepted and 1351 rejected time points, 24429 Newton
iterations, 33484 equations and 283k matrix entries. Loading the devices took 65% of the
time and factoring the matrix 20%. Every kit transistor has five inner nodes (the body
network of `rbodymod=1`, and the drain and source resistors from the default `nrd` and
`nrs`), which is why 6,000 transistors give 33,000 equations. Each kit transistor also costs
about 0.76 MB (250 instances took 215 MB and 1000 took 785 MB), so a whole run holds
4.5 GB and no more than four fit on the machine. A read costs about 350 points, because
the self-timed chain keeps some edge moving through the whole 5 ns and the steps stay near
15 ps with `trtol=1`, and a write about 200. The same window with other settings:

| setting, first 300 ns at tt | points | analysis time | result |
|---|---|---|---|
| `bypass=1` (the bench) | 3993 | 674 s alone | reference |
| `trtol=1` without bypass | 3984 | 867 s, four side by side | bypass saves 28% of the load time |
| `itl4=30` | 3993 | 725 s, four side by side | the same iterations, so no step fails to converge |
| `method=gear` | 5798 | 979 s, four side by side | more points, dropped |
| a maximum step of 2 ns | 3717 | 687 s, four side by side | 7% fewer points; a numerical change that needs the comparison of R18, not taken |
| every array cap to ground | 4062 | 543 s alone | 20% faster, but grounds the coupling of Q and QB inside each cell, not taken |
| only the coupling between cells to ground, rail caps on VSS | 4026 | 586 s, three side by side | 10% faster, half the fill-in |

The last line was taken to a whole run at tt (`layout/lump_coupling.py` on the branch
`work/lump`, with `extracted` set for the array): 20118 points in 3104 s against 19926 points
in 3518 s with Magic's netlist, the same errors (0), code and first failing code (10, 6),
access time within 0.1% (3.939 ns against 3.935 ns) and power within 0.1% (310.3 uW against
310.4 uW), but dv_sae 339.2 mV against 319.6 mV. It was not taken, because dv_sae moved by
more than the 10 mV that R18 allows an option. Read by read, the differentials of the two
runs differ by up to 37 mV in either direction with SAE within 11 ps, so the least of them
scatters by about 20 mV under any small change of the netlist or the options. That scatter
is larger than the 10 mV of the comparison, which is also why `bypass=1` missed it by
4.8 mV at tt.

## Pattern started on CAL_DONE, and 32 accesses

The fixed stimulus waited 37 cycles for CAL_DONE at every corner, so a search that ended
early left 6 (sf) to 20 (ff) cycles in which CE and WE, still held high, wrote 0 to word
0, about 190 points each. An XSPICE state machine in the bench (`tools/top_pattern.py`
types its state table) now samples CAL_DONE on the falling clock edge, starts the pattern
at once, and raises PATTERN_END so that `stop when` ends the run. At tt this gave 19926
points in 3518 s against 21473 in the `trtol=1` run of the fixed stimulus, with the same
code (10, 6), 0 errors, 3.935 ns, 319.6 mV and 310.4 uW, and the run at 1.3 V took 15960
points in 2831 s with 0 errors. That is 7% at tt, and an estimate from these run times
still put a clean-clone CI run near 115 minutes.

The pattern then lost the reads that repeated a check. The inverse pass read every word
once and the checker pass read every word before and after its new data, 40 accesses with
24 reads. Now the inverse data is written in one run of eight writes, and the checker
pass alternates a read of a word's inverse data with a write of its new data, so that every
inverse read but the first in each half follows a write of the opposite data to another
row of its half, and then reads all eight words back. That is 32 accesses with 16 reads,
every cell is still written both ways and read after each, and the half-select case is
kept. The power window moved from the inverse pass to the 16 alternating cycles of the
checker pass, in which the rows change every second cycle and every written bit flips.

The clean-clone CI run on both changes took 6578 s (110 minutes). The top runs took 38.4
(ff), 48.8 (ss), 50.1 (tt) and 54.7 minutes (sf) in the first wave, then 41.4 (fs) and
38.7 minutes (tt, 1.3 V), and the 1.3 V run started 57 minutes after the first wave,
once the sign-off had reached its row. That is inside the 120 minutes of CI and still past
the 75 that it must stay under, so `ci_run_time` stays on `signoff/pending` with these
three attempts (`bypass=1`, the sequencer, and the shorter pattern).

## Why four runs at once, and the 75 minutes out of reach

The clean-clone CI run that landed took 6423 s. Its schedule (run folders under
`build/signoff/sopclasram/spec`) shows where the time goes: four top runs from the start
(ff 38.4, ss 48.8, tt 50.1 and sf 54.7 minutes), the fs run in the first slot that freed,
the cell benches in the next ones, and the 1.3 V run from 56.6 to 95.2 minutes, then the
planted fault's five trim runs for 9.4 minutes. Under 75 minutes needs every top run in
one wave, or each run near 30 minutes in two waves.

One wave needs six runs in memory at once, and each holds 4.5 GB. We traced that to the
way ngspice expands the kit's transistor subcircuits. With the sign-off's model files, 800
instances of nfet_01v8 took 636 MB, 0.78 MB each. The same subcircuit with the parameter
expressions of its 48 model cards replaced by numbers took 41 MB, and so did one whose cards
all read a single global parameter. Giving that one parameter a `GAUSS()` term, as the
kit's process parameters have for their Monte Carlo switch, brought it back to 227 MB. So
every transistor instance gets its own copy of all the model cards of its subcircuit
because they read process parameters with a random term, even at a corner where that term
is zero. The kit's older binned files gave 59 MB for the same 800 devices. The model files
come from the kit through the sign-off's header and are not the project's to change, so
the memory stands and four runs at once is the most that 24 GB holds.

The next clean-clone run (commit 9cf0aad, with the model, logic and flow benches) took
5524 s. Its top runs took 32.3 (ff), 40.4 (ss), 40.5 (tt) and 45.5 minutes (sf) and the
1.3 V run 50.0 to 84.5 minutes, with the same figures as before, so the run times vary with
the machine by about a fifth, and the two waves stay.

Two waves of 30 minutes would need each run about 25% to 40% shorter. A read costs 355 time
points at tt, 250 of them in the 5 ns of the self-timed read at about 20 ps a step, a write
218 and an idle cycle 93, and the falling clock edge, where SAE is cleared and the next
inputs arrive, costs about 60 in every cycle. The steps follow the edges of the read
itself, so no option or stimulus change left in reach saves 40% without the numerical
change that R18 forbids. The row `ci_run_time` stays on `signoff/pending` with its best
figure, as out of reach on this machine.

## Power on the new pattern

With the 32-access pattern the CI run gave 296.9 uW at tt, under the 300 uW limit, where
the same design gave 310.4 uW on the old window (the inverse pass, in the run at tt with
the sequencer). Nothing in the macro changed between the two. The window is now the 16
cycles of the checker pass that alternate a read with a write, and the rows change every
second cycle, where the old window changed the row on 10 of its 16 cycles and had two
reads and two writes back to back. The design target of 250 uW is not reached, the margin
to the limit is 1%, and the self-timing group (119.7 uW in `make power-groups` on the old
window) is still the one to cut.

## Self-timing under mismatch at ss

In 20 fixed-seed samples of trim at ss (`make mismatch`), samples 3 and 5 read clean at
code 0 (695 mV and 320 mV), so the search found no failing code and set code 3. Mismatch
between the stages of the RMATCH line and the SAEIN line shifts the word line pulse by
several 5 ps codes, enough to move the knee below code 0. Samples 13 and 16 fired SAE twice
in one read, and sample 14 raised SAE 174 ps before the word line fell below 0.3 V.

We traced the last three by reading their trim raw files (`build/mismatch`, edge by edge).
SAE is armed when WLOFF, the NOR of WLEN and WLEN_LATE (WLEN through a dlygate4sd1), says
that WLEN has been low for a delay gate. At ss the delay gate takes about as long as the
WLEN pulse itself, 150 ps to 300 ps. In sample 16 the pulse at code 15 ended 297 ps after
it began, before WLEN_LATE had risen, so WLOFF rose for a moment, SAE crossed half supply
at 4011 ps and fell again at 4143 ps when WLEN_LATE rose, and fired for good at 4385 ps
once WLEN_LATE had fallen. In sample 14 the delay gate swallowed the pulse at every code,
WLOFF followed WLEN alone, and SAE rose 90 ps after WLEN fell, at 3931 ps to 3960 ps, while
the word line went below 0.3 V only at 3995 ps to 4115 ps. In sample 13 a runt WLEN pulse
of 156 ps at code 1 set WLUP only partly, and ARM rose and fell before the hold of SAE took
over, so SAE fired again when RMATCH_LATE arrived. At the nominal ss point the same
arming leaves 66 ps (the `wl_cut` row), which is why mismatch breaks it.

The fix is for the next revision of `sopc_timing`: arm SAE from a clean step instead of a
pulse, the step being WLUP and not WLEN, which rises once when WLEN falls after it has
risen, delayed by the gate and ANDed with itself, so a delay gate longer than the pulse can
no longer open a gap. The lowest codes, where WLEN is a runt or absent, need WLEN made
all or nothing (a set-reset latch set by RMATCH and cleared by the cut) before WLUP can
trust it. The first change is the one below.

## SAE armed from the fall of WLEN

`sopc_timing` now arms SAE from WLDOWN, (WLUP or RMATCH_LATE) and not WLEN, which rises once
when WLEN falls after it has risen. The delay gate times that step, and ARM is WLDOWN and
its delayed copy and SAEIN_D, still in an o211a so that SAEIN_D, which also makes the cut,
keeps its load. A first cut with an and3 moved the cut 16 ps earlier and the knee up by two
codes at tt, because one code is 5 ps on the cut.

| trim (schematic) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| first failing code, code | 6, 10 | 5, 9 | 10, 14 | 4, 8 | 8, 12 |
| dv at the chosen code (mV) | 635 | 741 | 770 | 907 | 463 |
| word line below 0.3 V to SAE (ps), before | 357 | 66 | 262 | 535 | 426 |
| word line below 0.3 V to SAE (ps), now | 416 | 683 | 317 | 591 | 503 |
| SAE at code 15 (ns from CLK) | 3.47 | 4.82 | 2.60 | 4.68 | 4.29 |

The codes are those of the whole circuit at every corner, sf included, where the old
arming gave one code lower in trim. SAE at code 15 comes about 57 ps later at tt. In the
mismatch record at ss (`make mismatch`, trim at ss with 20 fixed-seed samples, the samples
no longer the same draws as before since the netlist changed) no sample fired SAE twice or
ahead of the word line, and the word line was below 0.3 V 672 ps to 738 ps before SAE in
all 20 samples, where the old arming gave -174 ps in one sample, 96 ps and 126 ps in two
others, and two runs that the post refused. The chosen code gave 510 mV to 888 mV. Three
samples found no failing code and set code 3, one more than before, which still gave
662 mV to 888 mV.

The whole circuit on this branch (`signoff sim signoff/sopclasram.toml top --corner
tt,ss,ff,sf,fs -j 4`, extracted array, `bypass=1`) met every row, against the clean-clone
CI run of commit 9cf0aad with the old arming:

| top, extracted | tt | ss | ff | sf | fs | tt, 1.3 V |
|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 |
| code, first failing code | 11, 7 (10, 6) | 9, 5 (9, 5) | 14, 10 (14, 10) | 8, 4 (8, 4) | 12, 8 (12, 8) | 9, 5 (10, 6) |
| access (ns) | 4.00 (3.94) | 5.57 (5.50) | 3.03 (2.97) | 5.32 (5.25) | 4.99 (4.92) | 9.51 (9.40) |
| least dv at SAE (mV) | 432.6 (344.9) | 429.0 (407.6) | 474.2 (467.8) | 386.8 (404.6) | 301.2 (296.4) | 264.2 (337.6) |
| power (uW) | 298.0 (296.9) | 231.2 | 382.8 | 225.7 | 250.4 | 147.2 |

SAE comes 50 ps to 70 ps later, and at tt the search settled one code higher, which the
trim bench did not show, so power at tt rose by 1.1 uW to within 2 uW of its limit. The
same command also started the 1.3 V run at the other corners, which the specification
does not ask for. At ss and 1.3 V it gave 9 errors with code 15, and it was not run with
the old arming, so it compares with nothing. The other 1.3 V runs were stopped.

The change replaced the old arming after these runs, and the clean-clone CI run named in
the README (Run times) is the first sign-off of it. The mismatch record at tt was run again
on it too (`doc/tracking.md`): all 20 samples chose a code with 569 mV to 729 mV.

The code reuse record (`make tracking`, trim at 1.98 V, 70 C and at 1.62 V, 0 C) was also
run again on it, at tt, ss and ff, and every code found at one extreme gave at least
351.5 mV at the other (tt, found cold), where the old arming gave 16 mV at tt. The knee now
moves by two codes between the extremes at tt and ss and three at ff, not four, so the
three attempts recorded under "Knee drift traced to the logic offset of the cut" and
"Longer delay step for code reuse, not taken" end here, and `trim_code_reuse` leaves
`signoff/pending`. Why the new arming moves the knee less was not traced: SAEIN_D, which
makes the cut, keeps its load, but WLEN, which the word line drivers follow, now drives
the o21ba in place of the old NOR and delay gate.

## Whole circuit on the routed netlist with its clock tree (S2), first attempt

Design review S2 asks that `sopc_timing` run from a leaf of the logic's clock tree and
that the top bench run the netlist written after clock tree synthesis. The attempt, kept
on the branch `work/s2`: `sopc_ctrl` gains TCLK, the output of a clock gate whose enable
is tied high, so the flow's tree reaches it as one more leaf beside the row, half and data
gates; the SDC times every periphery output from the edge at TCLK
(`set_output_delay -reference_pin`) and bounds TCLK to 1 ns after CLK; `flow/run_flow.py`
writes the routed `6_final.v` as SPICE through Yosys's JSON and `tools/netlist_spice.py`,
with each net's routed capacitance from the SPEF lumped to ground; and the top netlist
clocks the timer from TCLK.

The flow's first netlist with the leaf held 326 cells and 4149 transistors, against 165
cells and 2094 transistors in the Yosys netlist that the whole circuit runs: a tree of 22
sixteen-drive clock buffers (880 transistors), 61 port buffers and 103 hold buffers. With
clkbuf_2 and clkbuf_4 for the tree and no port buffers it held 269 cells and 3023
transistors (56 hold buffers, 18 tree buffers and 4 tree load cells), with no routing
violation and 0.265, 0.271, 0.156 and 0.114 ns of setup and hold slack at slow and fast.
Two runs of the flow wrote the same netlist.

`signoff sim signoff/sopclasram.toml top --corner tt` on it (extracted array, the tt and 1.3 V rows):

| top, routed logic | tt | tt, 1.3 V |
|---|---|---|
| errors | 0 | 4 (reset errors) |
| code, first failing code | 11, 7 | 9, 5 |
| access (ns) | 4.25 (4.00 on the Yosys netlist) | 10.04 (9.51) |
| least dv at SAE (mV) | 420.2 | 246.9 |
| power (uW) | 372.2 (298.0) | 183.7 (147.2) |
| run time, alone on the machine | 69 min | 69 min |

Three things keep it out of the design:

- power at tt rose by 74 uW, past the 300 uW limit. The Yosys netlist has no tree: the
  bench's CLK buffer, on its own supply, charges the clock pins of every gate and flop, so
  the macro's figure leaves out its clock load, which the routed netlist draws from VDD
  through its tree (about 0.11 pF of clock wire alone, 19 uW at 50 MHz), besides 0.85 pF
  of wire on all nets and the hold buffers on the inputs;
- at 1.3 V four Q bits counted as reset errors. Read from the run's raw file, every Q
  starts at 0.25 V, the transient's start without an operating point (`uic`), is at
  0.11 V to 0.15 V at 0.5 ns, where the post's reset window opens, against a band of
  0.13 V, and is 0 V from 1 ns on. The wire capacitance that the routed netlist adds to
  Q slows that first settling; the outputs are low through the rest of reset. The bench
  would need an initial state for Q (R17) before this run counts;
- one run took 69 minutes alone, against about 40 in CI before. The first 200 ns of the
  tt run took 618 s of CPU on the Yosys netlist and over 1000 s on the routed one, and
  a run held 6.6 GB against 5.6 GB, so the six whole-circuit runs would no longer fit in
  CI's 120 minutes.

OpenSTA's `report_power` on the routed netlist (tt Liberty, the flow's SPEF, CLK at
20 ns, inputs toggling in one cycle of ten) puts 61.9 uW of its 113.0 uW in the clock
group, the tree's buffers and the clock pins they drive, which is most of the 74 uW that
the whole circuit gained. Any clock distribution inside the macro therefore costs tens of
microwatts that the present figure, 298.0 uW at tt, has no room for, so S2 needs power
saved elsewhere first (the R14 levers: the read swing, the write pulse, the row
register).

Two leaner netlists were routed on the same branch and timed, but not simulated whole:

| routed `sopc_ctrl` (flow, then OpenSTA `report_power` at tt, inputs toggling one cycle in ten) | cells | hold buffers | clock group (uW) | all (uW) | worst setup, hold slack (ns) |
|---|---|---|---|---|---|
| clkbuf_2 and clkbuf_4 tree (the run above) | 269 | 56 | 61.9 | 113.0 | 0.156, 0.114 |
| clkbuf_1 and clkbuf_2 tree, Q held from the precharge window after TCLK | 265 | 51 | 50.7 | 101.7 | 0.133, 0.123 |
| the same with a hold margin of 0 instead of 0.1 ns | 250 | 36 | 50.2 | 99.1 | 0.135, 0.078 |

Q changes only after SAE, which cannot fire before the timer ends precharge, so its
minimum input delay can be the precharge window from TCLK rather than the edge; that
removed only 5 hold buffers, since most guard CE, WE, A and D, which may change at the
edge. The flow's sink clustering settings (CTS_CLUSTER_SIZE 40, CTS_CLUSTER_DIAMETER
200 um) gave the same tree. The two whole-circuit runs of these netlists stopped when
ngspice met sky130_fd_sc_hd__clkbuf_2, which the run folder of the first attempt did not
define, after 11 minutes of parsing, and there was no time left in this session to run
them again through the sign-off. Even the leanest tree leaves tens of microwatts of clock
power in the static estimate, where the macro has 2 uW of room at tt.

The levers left: a tree of one buffer a gated clock (the flow builds a root and two
branches for each of the five gated clocks, even for two sinks), a Q input held by SAE
rather than by the edge (Q changes only after the access phase starts, so its hold
buffers guard a path that cannot race), and a macro datasheet that names the CLK pin's
load, which the present power figure does not carry. The row stays on
`signoff/pending` (`clock_tree_race`).

## Crossings record typed from an earlier run

`make crossings` was started with `build/crossings` still holding the run folders of the
earlier record. `signoff sim` refused that folder and exited 2, and `tools/crossings.py`
then typed `doc/crossings.md` from the old folders and reported no miss. The script now
removes its run folder before it starts, so a refused run leaves every cell "no run" and
counts as a miss. The document typed from the stale folders was not kept.


## Word line never passed after the trim bench's load change

With the extracted 37.8 fF on the trim bench's word line and WLEN on a buf_4, no read
raised the word line above 0.3 V at tt or ss. The pulse at code 15 was about 25 ps wide,
because the buf_4 and the stage load on RMATCH delayed the rise of WLEN by about 80 ps and
the heavier line needs a longer pulse. WLEN went back to its buf_8, and a buf_1 now keeps
the load of the RMATCH_LATE stages off RMATCH.

## Knee too high for the model bench on the loaded word line

The extracted word line load moved the knee of the search up by about three codes (code 9
at tt and 12 at ff, where the chosen code clamped at 15), and the model bench found no
full-swing read. The cut inverter became a nor2 with tied inputs, about 12 ps later, which
brought the knee down by 2.5 codes at every corner (tt 7, ss 3, ff 10 on the trim bench).

## Write pulse short at ss on own stages

With two timer stages the ss write pulse was 0.53 ns, under the 0.65 ns of three flip
times of the cell (0.218 ns at ss in the column bench). The stages slow at ss as intended,
so the pulse needs a third stage: 0.82 ns at ss and 0.74 ns at sf (3.8 and 4.3 flips).

## Precharge window short of the routed logic

With four timer stages the precharge window at the slow Liberty corner (ss, 1.60 V, 100 C,
simulated by `flow/precharge_window.sp`) was 2.29 ns, while the routed logic's outputs
settled 2.45 ns to 2.88 ns after CLK, so the flow's slow setup slack was -0.594 ns. The
kit delay gates had given 2.92 ns there by the kit's Liberty. A fifth stage (2.507 ns),
no port buffers (0.24 ns on every output) and CAL_CODE and CALRD timed against RDONE,
since they steer only the delay line and the sense amplifier's skew, gave +0.085 ns. The
CI run of commit 2093233 then read at ss in 7.18 ns against the 7 ns limit, since the
fifth stage slows every read by about 0.3 ns there.

The outputs were late because of the flow's clock tree rather than the logic. Every gated
clock had two levels of clkbuf_16 behind its dlclkp_1, and three delay buffers held the
ungated registers back to the same latency, so each output left its register 1.4 ns
after CLK at the slow corner. Clock tree synthesis on CLK alone without latency balancing
brought RD and WR to 1.46 ns, but a dlclkp_1 driving the 16 row registers directly left
ROW at 2.52 ns. With dlclkp_4 gates driving their registers directly, ROW settles at
2.07 ns and every output meets the four-stage window of 2.195 ns (slow setup slack
+0.124 ns, fast +0.285 ns). The timer is back to four stages, and a top run at ss on that
design read in 6.90 ns.

## Sense amplifier inputs cut alone

Cutting only the sense amplifier inputs to 1/0.3 um doubled the skew (145 mV at tt, and
no flip found at ss or ff), because the small inputs against the unchanged tail and latch
raise the overdrive and the equal skew copy then adds too much current. 1.5/0.3 um inputs
with half-width copies gave an offset sigma of 17.8 mV, too large for the skew. The inputs
and copies are 3/0.3 um: 75 mV of skew at tt and an offset sigma of 11.6 mV.

## sa_offset coarse pass too coarse for the smaller amplifier

The coarse pass of `sa_offset` in 100 ps steps placed the skewed flip of the 3/0.3 um
amplifier about 10 mV early, so 9 of 50 samples had their flip outside the fine window.
The coarse pass now uses the 20 ps step.

## Half-selected bitline figure read the wrong line

The column bench's half-selected minimum for the write of 1 read BL1, which never falls
because the half-selected cell holds 1. It now reads BLB1.

## No old-kind power window in the new pattern

The pattern cannot hold both the earlier window (a new row on every second cycle) and a
16-cycle window with a new row on every access within 32 accesses, since 8 of its 16
writes are the inverse pass. Only the new window is kept, and the README gives the earlier
window's figure from the last CI run beside it.

## Column lines driven at all times, not taken

A column line driver without CLEN, driving CL and CLB from the data gates alone, ran clean
in the column bench at tt, ss, sf and fs and saved about 0.1 pJ an access a slice (roughly
36 uW for the macro at 50 MHz), since CLEN toggles the enable devices of all 16 drivers on
every access. It was not taken: the specification has the column lines float in standby
and the drivers gated by read and write, and the leak row is judged with the lines
floating. The run also showed that WSEL, held by its register into the next cycle, keeps
the write driver's selects on through the next precharge, which lengthens the bitline
restore from 0.27 ns to 0.41 ns at tt, still inside the precharge window.

## Power on the full count

With the wire estimates, the macro's own clock buffer and a new row on every access, the
whole circuit drew 354.3 uW at tt (`signoff sim benches/top_groups.toml top_groups
--corner tt`, four-stage timer, 0 errors, 4.55 ns), against 298.0 uW for the design
before this revision on the earlier count. The groups were array 93.8, column 50.7, timer
95.6, replica and delay lines 17.3, word line drivers 16.0 and logic 80.9 uW, where the
earlier run gave 92.8, 42.9, 86.1, 17.3, 16.1 and 42.8 uW. The logic nearly doubled: the
clock buffer drives 59 fF of wire and pins, all 16 row flops are clocked on every access,
and ROW, DIN, HSEL, RD and WR now charge their wires. The timer gained its wire loads on
PRE_N, CLEN, SAE, WDEN and WLEN, which outweigh what the own stages saved over the kit
delay gates (96.1 uW against 98.5 uW for the timer alone in the trim bench).

Three attempts, none of which closes the row:

1. Timer delays on own stages with PRE_N, CLEN and SAE drivers sized to their loads, the
   sense amplifier inputs cut from 4/0.5 um to 3/0.3 um and the precharge devices from
   1.5 um to 1 um. The column bench gave 0.023 pJ less a read for the amplifier and
   0.013 pJ less an access for the precharge, each for one slice, about 11 uW for the
   macro. The 354.3 uW above includes these.
2. Column line drivers without CLEN (see below): about 0.1 pJ an access a slice, some
   36 uW for the macro, not taken because the column lines must float in standby.
3. Column line enable devices of 1 um in place of 2 um: 0.020 pJ less an access a slice
   (about 8 uW), but the column line rose 108 mV during a read against 76 mV, which eats
   into the read stability of the cell that the rsnm bench takes with CL at ground. Not
   taken.

The row stands on `signoff/pending` with this figure. Closing it needs cuts of the size of
the whole logic group: a row register that does not clock 16 flops on every access, fewer
lines toggling on every access in the timer's loads, and the one-chain timer of R21,
which drops one of the two delay lines.

## Column line enable toggled on every access

The trim bench with a supply for each of the timer's drivers (tt, one write and one read
of the window) showed that CLEN and its 16 local inverters were the largest load that the
timer switched on every access: about 290 fF, where PRE_N, WLEN, SAE and WDEN each carry
80 fF to 110 fF. The enable fell after each access although the next access drove the
lines again one precharge later. CLEN now follows the registered access (RD or WR), so the
column lines stay driven low through a burst and float from the edge of the first idle
cycle, as the specification's standby asks. The two stages that delayed the release after
SAE and after the write pulse went with it. Results, each against the design before:

- trim bench at tt: timer 68.1 uW against 95.7 uW, CLEN high 1.99 ns before the word line
  rises at the latest, 0 errors in the sweep;
- `make power-groups` at tt: 324.4 uW against 354.3 uW (array 87.8, column 50.5, timer
  67.9, replica and delay lines 17.3, word line drivers 16.0, logic 84.8 uW), 0 errors,
  4.41 ns;
- top at ss: 6.84 ns against 6.90 ns, 0 errors, dv at SAE 341.5 mV, code 7.

Removing the a31o input from START shortened the precharge window of the flow by 36 ps at
the slow corner (2.160 ns), which the SDC now holds.

## Write timer gated by WR, not taken

The three write stages also run during reads, since they start from PH. An and2 of PH and
WR in front of them saved 1.6 uW in the trim bench at tt, but stretched the write pulse
from 0.50 ns to 0.63 ns, and the half-selected columns discharge through the whole pulse.
Not taken.

## Logic power on the full count

`make logic-power` (a gate-level Icarus run of the Yosys netlist inside the real-number
model on the power window, then OpenSTA's `report_power` at tt with each output loaded by
its wire estimate and receivers) put the logic at 133.1 uW, where the SPICE group gave
80.9 uW, since the kit's Liberty carries the junction and layout capacitance that its SPICE
lacks. The 16 one-hot row flops, clocked on every access, and the 16-way row-change logic
in front of them were the largest items (34.5 and 26.5 uW). The row register is now clocked
in four groups of four, an access clocking the group of its row and the group of the old
one, the reset synchroniser runs on the search's gated clock, and Q reaches the search
through gates that close with CAL_DONE: 105.1 uW by the same measure. `make power-groups`
gave the logic 70.8 uW against 84.8 uW, and the macro 310.1 uW.

Two steps were not taken:

- a clkbuf_2 in place of the clkbuf_4 on the macro's clock saved about 1 uW by Liberty but
  delays START by about 90 ps at ss, where the access row had 155 ps to spare;
- a 4-bit row address register with a decoder behind it (four flops clocked an access)
  saved 6.9 uW by Liberty, but the decoder put ROW 1.4 ns past the precharge window at the
  slow corner of the routed flow (from RSTB, which held the rows low in reset, and from
  the gated row clock). Not taken.

## Lighter loads on PRE_N, WLEN and WDEN

Each driver of the timer was simulated into its own load (trim bench at tt, a supply for
each driver): WLEN 14.3, PRE_N 12.8, SAE 7.4 and WDEN 6.8 uW. Most of each is the wire and
the driver itself. The word line driver's WLEN nfet went from 2 um to 1.2 um and its ROW
pfet to minimum, the precharge pfets from 1 um to 0.75 um, and the write driver's enable
from 4 um to 2 um, for about 4.8 uW. The trim bench at tt then gave the timer 65.0 uW
against 68.1 uW with the knee at code 6 and code 10 as before. At ss the knee moved from
code 2 to 3. The column bench gave 0 errors at tt, ss, sf, fs and at ff, 1.62 V, 0 C,
restore after a write in 0.54 ns at ss, and 3.6 flip times of write pulse at ss and 3.9
at sf. Three steps failed:

- the word line driver's WLEN pfet at 0.84 um delayed the fall of the word line, so every
  pulse read longer: the knee at tt fell from code 6 to 4 and the differential at the
  chosen code rose from 515 mV to 766 mV. It stays at 1.5 um;
- a 1.5 um sense amplifier tail cut the calibration skew at tt from 75.0 mV to 69.8 mV,
  which leaves three sigma of offset (34.2 mV) barely under half the skew. It stays at 2 um;
- precharge pfets of 0.6 um restored a bitline from 0 V in 0.46 ns at tt, too close to the
  shortest window. They are 0.75 um.

The lighter PRE_N load also shortened the precharge window, to 2.125 ns at the slow
corner of the flow, which the SDC now holds (routed setup slack +0.035 ns).

## Precharge equaliser removed, not taken

Without the 0.42 um equaliser of each precharge pair, the column bench restored a bitline
from 0 V to 95% in 0.43 ns against 0.33 ns at tt, 0.66 ns against 0.54 ns at ss and
0.42 ns against 0.32 ns at ff, 1.62 V, 0 C, for about 2 uW less at tt. At ff, 1.62 V,
0 C, where the window is shortest, that would leave about 18 mV on a bitline written low
when a read of the same column starts. Not taken.

## Power margin for the clock tree

After the cuts above, `make power-groups` gave 294.3 uW at tt (array 85.1, column 44.8,
timer 63.4, replica and delay lines 17.3, word line drivers 15.5, logic 68.1 uW), 0
errors and 4.23 ns, so the row is met with 2% to spare and not with the 10% (270 uW) that
the routed clock tree needs. A finer split of that run's design before the last two steps
(a supply for each kind of column block) showed where the rest goes: the precharge devices
restore 44.5 uW of bitline charge, most of it from the writes, where the written columns
and the half-selected ones both fall close to 0 V, the column line drivers 30.4 uW, the
sense amplifiers with their Q outputs 45.9 uW, the write selects 8.4 uW and the read
selects 4.5 uW. The bitline and column line swings of a write are those of the CLA cell,
and a half-selected column must hold its column lines low to keep M low. What is left to
try is the one-chain timer of R21, which drops a delay line of 15 stages (about half of
the 17.3 uW of the chains), a sense amplifier sized to the smaller skew that the one
chain needs, and the calibration's differential at tt (about 400 mV where 100 mV is
needed), which sets most of the read restore.

## Model bench stopped on the lighter word line driver

The CI run of commit 1f8a54a met every row but `dl_step` and the goal `model_error_pct`:
the model bench found no read whose word line reached 90% of the supply. With the word
line driver's WLEN nfet at 1.2 um, code 15 raises the slice's word line to 1.676 V at tt,
and the bench took the supply from the peak of CLK, 1.875 V with the kit buffer's
overshoot, so its threshold stood at 1.688 V. The bench now takes the supply from the level
CLK holds while high (1.800 V), and code 15 counts as a full read again: 3.908 ns at tt
against 4.229 ns for the whole circuit, and a step of 4.83 ps (2.64 ps with the planted
fault). The word line sizes were changed with the trim and column benches alone, which
do not run the model's extraction.

## One chain, first cut with the trimmed stage alone

RDONE went through a buffer to RMATCH and on through a single trimmed stage to SAEIN, with
the cut unchanged. Each code's gate was a fifth of what it needed (2.2 ps a step at tt),
and the stage's own delay of about 160 ps at code 0 (node, inverter and the gates held
off) went straight into the word line pulse, so every code passed with over 1.2 V at tt
(`signoff sim signoff/sopclasram.toml trim --corner tt`, first failing code -1). A stage
cannot be made short against its own step, since the gates held off still load the node.
The match stage of the same kind on the RMATCH side takes that delay out of the pulse,
and the code gates grew sixfold in area, with a read stack twice the cell's width.

## Replica word line on the cut, not taken

To make the knee follow the word line drivers' minimum pulse, the cut ran through a
third-size copy of a word line driver and a third of a word line (12.6 fF and the gates of
21 access devices), with the match stage at code 7. The trim bench put the knee at code 3
(tt), 6 (ff), 1 (sf), 4 (fs), and at ss code 0 already gave 168 mV, so no code failed.
The replica added 62 ps to the pulse at tt, 45 ps at ff and over 90 ps at ss: the time a
word line takes to rise scales more with the corner than the pulse that the drivers need,
which is the difference of two such edges. Without the replica and with the match stage
at code 0, the knee sat at code 5 (ss), 7 (tt), 9 (ff), 3 (sf) and 9 (fs) on a 5.7 ps step
at tt: the cut offset that the knee stands on is about 40 ps at tt, ss and ff alike while
the step doubles from ff to ss. A longer step (8.3 ps at tt, gates of 1.5/0.3 um a unit)
with the match stage at code 2 gave 4 (ss), 5 (sf), 7 (tt), 8 (ff) and 9 (fs), each three
codes or more inside the range.

## Knee spread under mismatch at ss

On the one chain, `make mismatch` gave a knee spread of 4 codes at tt and 3 at ff, but 6
at ss (codes 1 to 7), where two of 20 samples put the knee below code 3. The offset that
the two stages set has a sigma of 9.7 ps at ss (0.8 codes) and accounts for about a third
of the knee's variance there (sigma 1.5 codes), so the rest comes after SAEIN: the kit
gates of the cut (buf_1, nor2_1, a31o_1, buf_8) and the word line driver's NAND, which
must pass a pulse near its minimum at the knee. The two changes measured below show that
both parts count. The match stage
at code 3 instead of 2 would lift the ss samples by a code and put ff at code 11 and fs at
10, with no code to spare over the clamp. The design keeps code 2, and the spread at ss
stands on `signoff/pending`.

## Power after the one chain

`make power-groups` on the one-chain delay line gave 291.2 uW at tt (array 89.5, column
43.7, timer 63.6, replica and delay lines 10.1, word line drivers 16.2, logic 68.1 uW),
0 errors, code 11, first failing code 7, 3.60 ns of access and 56.3 mV more least
differential at SAE than before. The chains fell by 7.2 uW, but the array rose by 4.4 uW,
since four codes of 8.2 ps above the knee leave the bitlines about 540 mV apart where four
codes of 4.8 ps left about 400 mV, and each read restores that swing on all 16 columns of
the row. The row stays met with 3% to spare and short of the 270 uW that the routed clock
tree needs (`power_margin` on `signoff/pending`, with the attempts above: the row register
decoded from four bits, the precharge equaliser removed, clkbuf_2 on the clock, narrower
column line enables, the write timer gated by WR).

## Knee spread at ss, two changes measured and not yet taken

Two changes were run against the same 20 seeds at ss (`signoff sim
benches/trim_records.toml trim --corner ss --samples 20 -j 4` on copies of commit
e2a3570, schematic):

| change | nominal knee | knee over the samples | spread (codes) | least dv at the chosen code (mV) |
|---|---|---|---|---|
| none (the record in `doc/tracking.md`) | 4 | 1 to 7 | 6 | 439 |
| read stacks of both stages 2.4 um, code gates 3/0.3 um a unit, trim inverters twice as wide | 5 | 3 to 7 | 4 | 391 |
| cut gates one size up: buf_2, nor2_2 and a31o_2 in place of buf_1, nor2_1 and a31o_1 | 4 | 3 to 6 | 3 | 618 |

The larger cut gates were then run at the other corners on the same copy. Nominal knees
came to 6 (tt), 4 (ss), 8 (ff), 4 (sf) and 9 (fs), all inside the row `knee`. With 20
samples, the spread was 3 codes at tt (5 to 8) and 2 at ff (7 to 9), and the least dv at
the chosen code was 587 mV (`signoff sim benches/trim_records.toml trim --corner tt,ff
--samples 20 -j 6`, and `signoff sim signoff/sopclasram.toml trim --corner sf,fs`). The
write pulse grew from 0.70 ns to 0.77 ns at sf.

Both changes bring the spread at ss under 5 codes and every sample to code 3 or above. The wider
stages took the two low samples (codes 2 and 1) to code 3, so those came from the two
stages, at twice their gate charge (about 5 uW more at tt). The larger cut gates narrowed
the spread most, at the cost of a few fF more on SAEIN and CUTN. Neither was taken here:
taking one means running the trim bench at every corner, `make mismatch` at tt, ss and ff,
`make tracking`, the model records, the crossings, `make power-groups` and CI again, which
did not fit after the CI run of commit db48d9b. The cut gates of size 2 are the next step,
and they put the knee within codes 3 to 9 on all 60 samples.

## Kit cells inside a listed schematic kept the kit's SPICE

Listing every kit cell with `parasitics = "c"` gave the extracted layout only to the kit
cells that a deck or the netlists it includes place. The sign-off added the kit's SPICE
for the kit cells inside `sopc_timing`, which was a listed cell with a schematic, and
ngspice took whichever definition came first, so the timer's gates were extracted only
where the logic happened to place the same cell. The first run on the new count (top at
tt on commit 02ea211) drew 342.9 uW, and a resynthesis of the logic changed which of the
timer's gates were extracted, which moved the knee of the whole circuit by up to five
codes. `sopc_timing` is now included by the top netlist, the trim bench and the model
bench instead of being listed, and `tests/test_kit_cells.py` fails on a listed schematic
that places a kit cell. With the timer extracted too, the design of 02ea211 drew 348.9 uW
at tt (`signoff sim benches/top_groups.toml top_groups --corner tt --at vdd=1.8` on that
design with the timer included: array 93.5, column 43.1, timer 73.0, replica and delay
line 9.9, word line drivers 16.5, logic 112.9 uW, 0 errors, code 9, 4.16 ns).

## Power on the extracted kit cells

On the kit's SPICE the logic group drew 68.1 uW, and with its cells extracted 112.9 uW,
since every dfrtp_1 clocked costs about 65 fJ a cycle and every idle dlclkp_1 27 fJ
(single cells in ngspice at tt, extracted). The row register clocked eight of its sixteen
flops and two of its four clock gates on every access. Three attempts on this count:

1. The row address and a valid bit in five dlrtn latches that open while CLK is low,
   with the row decoded behind them. Taken: the logic group fell to 91.5 uW and the macro
   to 328.1 uW (top_groups at tt on commit 4624c57, 0 errors, code 11, 4.14 ns), and
   ROW now settles before the edge.
2. WLEN split into one line for each half of the driver column, each from an and2_4
   gated by a new logic output that names the half, so an access charges eight drivers
   and half the wire. The timer fell by about 7 uW (321.7 uW for the macro at tt), but
   the and2_4 narrowed the word line pulse, and the trim bench put the knee at codes 9,
   6, 12, 6 and 14 (tt, ss, ff, sf, fs), a spread of eight codes that the range of the
   row `knee` cannot hold. Not taken.
3. Smaller drivers: clkbuf_2 on the macro's clock, buf_2 on SAE and WDEN, nand2_1 on the
   read selects and and2_2 on the write selects. The macro fell by 4.2 uW to 324.0 uW at
   tt, but the read at ss took 7.03 ns (top at ss, 1.62 V, 0 C), past the 7 ns row. Not
   taken.

Two steps toward the first attempt were measured and dropped. Latching HSEL, RD, WR and
DIN as well took the logic alone to 83 uW (a logic-only bench of the netlist with its
output loads at tt), but HSEL then moved in the low phase while RD and WR still held the
last access, which pulsed the other half's column selects, and the data latch, opened by
WE, took D of the following read whenever WE and D changed together at the falling edge,
so the column line drivers drove the lines twice in a cycle. The macro drew only 9 uW
less. Gating the column selects with CLK instead toggled them on every access and cost
more than it saved. Both were whole-circuit runs at tt with a supply for each block, on
the kit cells as the sign-off supplied them before the timer was included.

The same kind of split of the design of commit 02ea211 puts the rest in the bitline
restore (about 50 uW, of which about 35 uW restore the written and half-selected columns,
each bitline about 28 fF with its sixteen access junctions), the sense amplifiers (about
39 uW, 156 fJ a read in the StrongARM core of each in a bench of one amplifier), the
column line drivers (about 30 uW, the swing of the CLA write on eight lines of about
25 fF) and the word lines (16.5 uW). The trim bench with a supply for each part of the
extracted timer, on the variant of the second attempt, put about 40 uW in its gates and
stages beside its lines. The row stays
on `signoff/pending` with its best figure.

## Knee on the extracted kit cells

The extracted cut gates (buf_1, nor2_1, a31o_1, buf_8) lengthen the word line pulse at
every code, and the trim bench put the knee at codes 5, 3, 7, 1 and 8 (tt, ss, ff, sf,
fs), below the row `knee` at sf. The match stage now sits at code 4 instead of 2, which
delays RMATCH by two units of the trimmed stage and moves the knee up by two codes at
every corner: 7, 5, 9, 3 and 10. Code 3 left sf at code 2.

With the match stage at code 4, `make tracking` moved the knee at tt from code 5 at
1.62 V, 0 C to code 9 at 1.98 V, 70 C, so the code found cold (9) gives 0.9 mV hot. With
code 2 the knee moved from 4 to 7 (trim at both extremes on the design of commit 02ea211
with the timer included) and the code found cold held 512.8 mV hot. A second buf_1 in the
cut with the match stage at code 8 lengthened the pulse by about nine codes at tt and
still moved the knee four codes between the extremes, so the cut's kit gates and the
stages do not follow each other over supply and temperature closely enough for the
fourth code. The next section has the repair.

## Code found cold read hot: the cut's offset moved into the delay line

The tracking bench at tt (trim at 1.62 V, 0 C and at 1.98 V, 70 C on the tt models) found
code 9 cold, with first failing code 5, and code 9 is the first failing code hot, where it
gave 0.9 mV at SAE. The knee in codes is the part of the word line pulse that the code does
not set, less the pulse that the word line drivers need, divided by the step. That part was
the buf_1 on the cut, plain logic that slows by more than a stage from hot to cold, so the
knee moved four codes (Knee drift traced to the logic offset of the cut).

Three changes were measured with trim at tt at both points (schematic, every kit cell
extracted), one at each, with the first failing code cold and hot, the code found cold
and its differential hot:

1. Match stage back at code 2: knee 4 cold and 7 hot, code 8 gives 513 mV hot; at ss 3
   and 6 (220 mV), at ff 5 and 7 (635 mV). The whole circuit drew 327.96 uW at tt (make
   power-groups, code 10). It leaves the knee at sf at code 1, below the row `knee`, and
   the cut's logic offset in place, so it passes by a code. Not taken.
2. The trimmed and the match stage's gates 1.25 times wider, a step of about 10.5 ps at
   tt: knee 6 and 7 at tt (655 mV), 4 and 7 at ss (273 mV), 7 and 9 at ff (822 mV). 1.5
   times wider: 5 and 7 at tt, 5 and 7 at ss. Each code is longer, so the chosen code
   holds more swing (906 mV and 1211 mV at tt against 882 mV) and each read switches more
   gate: 329.69 uW at tt for 1.25 times (make power-groups, code 11). The knee moves fewer
   codes only because each code is longer. Not taken.
3. The buf_1 taken off the cut, and the pulse's offset at code 0 given to the trimmed stage
   as a fixed gate of eight units that the match stage, now at code 0, lacks. The offset is
   then read-stack delay, which follows the cell. Without the buf_1 and with no fixed gate
   the knee sat at code 13 cold and hot; with six units at 8 and 7, with eight units at 5
   and 5 at tt, 7 and 5 at ss and 6 and 6 at ff. Taken, with eight units.

With eight units the whole circuit drew 329.86 uW at tt (make power-groups: array 93.7,
column 43.0, timer 72.0, replica and delay line 13.1, word line drivers 16.5, logic
91.5 uW; code 9, first failing code 5, 4.14 ns, 0 errors), 1.8 uW above the 328.1 uW of
the design before. The timer lost 1.1 uW with the buf_1, and the replica and delay line
gained 2.6 uW: the trimmed stage switches 17 units at code 9 where the two stages switched
15 (11 and 4). Two units account for well under 1 uW; the rest was not split further, and
a slower fall of the node through the plain output inverter is the likely share. So the
tracking rows hold at tt, ss and ff with the knee inside the row `knee` at every corner,
and the power row, already missed, is missed by 1.8 uW more. A stage with half the read
stack and half the gates should give the same delays for half the switched gate; it has
not been run, and it would raise the current mismatch of each stage by about 1.4 times
(R21).

## Gates held off in the match stage

The repair above left the whole circuit at 329.86 uW at tt, 1.8 uW above the design before
it. The match stage carried the trimmed stage's five gates, all held off (23 units), and
the trimmed stage switched its fixed gate of eight units in every read on top of its code.
A gate held off still loads its node with its overlap and its depleted channel, about a
third of what the same gate held on gives: without its gates the match stage ran 136 ps
faster at tt (trim, RWL to WLEN 586.8 ps against 722.6 ps), as much as nine or ten units
held on give (about 14 ps a unit, from the fixed gate at 8, 6 and 4 units in variant 1
below). So most of the gate that the two stages switched set no part of the pulse.

Measured with trim at tt (schematic, every kit cell extracted), each variant once:

1. Match stage with no gate, the trimmed stage's fixed gate at 8, 6 and 4 units: no failing
   code at all, code 0 gave 1513, 1275 and 906 mV. The offset that the held-off gates gave
   the match stage is larger than the whole fixed gate. Not taken.
2. Match stage with one gate held on and none held off, the trimmed stage without its fixed
   gate: with 1, 1.5 and 2 units the knee sat at codes 4, 5 and 6, and the code chosen gave
   855, 875 and 876 mV. Taken with 1.5 units, which keeps the knee at tt at code 5.

On the design taken (commit b370da6) the trim knee sat at codes 5, 5, 7, 5 and 7 at tt, ss,
ff, sf and fs, against 5, 7, 6, 5 and 7 before, and the tracking bench met all six cases,
the weakest 652.0 mV (tt, found cold), against 739.7 mV (ss, found hot) before, since the
knee now moves one or two codes from cold to hot at every corner where it stood still at
tt and ff. In the clean-clone CI run the whole circuit drew 325.1 uW at tt, 4.7 uW less
than commit f7a568e and 3.0 uW under the 328.1 uW of the design before the tracking repair,
with 0 errors at every corner, 6.40 ns at ss and at least 545.3 mV at SAE (fs). `make
power-groups` put the replica and delay line at 8.7 uW against 13.1 uW. The power row is
still missed by 25.1 uW.

## CI past its 120 minutes with the tracking bench

The CI run of commit 4948669 did not end inside its 7200 s, where the run that landed
commit 82662cf took 3358 s. In a clean-clone run of commit 4948669 here, the first wave of
four whole-circuit runs took 56 minutes (ff) and 59 minutes (ss); the run was stopped with
the session, before tt and sf had ended. The design did not slow the runs: the top bench at
tt on commit 0c52935 and on commit f7a568e side by side took 2530 s and 2641 s, and their
first 300 ns took 3803 and 3811 accepted time points and 397 s and 404 s of analysis. The
schedule did. One sign-off run on four cores holds the six whole-circuit runs for two
waves, since only four fit in memory, and the cell, trim and tracking benches and the
planted faults, which start in the order of their rows, waited behind them for the two
cores that the second wave leaves, and ran past its end; the array's configuration ran
after all of it. The tracking bench added six trim runs to that queue.

The trim and tracking rows and their three planted faults now stand in
`signoff/sopclasram_timing.toml`, and `make signoff` runs it on three cores beside the
whole-circuit configuration, then the array's configuration on one core. A trim run holds
about 1 GB and a whole-circuit or leak run 4.2 GB, so the machine holds four whole-circuit
runs and three trim runs at once (20 GB seen in use). The clean-clone CI run of commit
b370da6 then took 5017 s: the timing configuration passed in its first 16 minutes and its
planted faults by minute 21, the array's configuration by minute 40, the cell benches of
the whole-circuit configuration ran from minute 44 to 61 on the two cores of the second
wave, and the second wave itself (fs 39 minutes, tt at 1.3 V 37 minutes) ended at minute
81. The whole-circuit runs of the first wave took 37 to 43 minutes in this run against 56
and 59 in the run of commit 4948669, so the machine's speed still moves CI by about half an
hour, and the 75 minutes of `ci_run_time` stay out of reach with two waves.

## Implants short of the array's outline

The bitcell's nsdm and psdm end at its edge, where the next cell's take over. On the
array's outline nothing took over, so the pull-downs and n-taps on the top and bottom
edges (128 places) and the p-taps on all four sides (52 places) had no enclosure by their
implant, against the kit's 0.125 um (nsd.5a, psd.5a). The kit's KLayout deck that the
sign-off's drc runs holds neither rule, and Magic draws its implants from its own layers,
so the array passed the sign-off's drc. The array now draws implant edges 0.125 um past
its outline over those places, and `tools/implant_rules.py` checks both rules in pytest
(0 and 0 on the array; 128 and 52 on the planted copy without the edges). The extracted
netlist is the same byte for byte, so the leak and whole-circuit figures do not move.
