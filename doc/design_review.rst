Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan
followed. Each fault below was shown with a concrete case. The table gives the case, its
severity, the fix taken and the test or run that covers it here. Where a part is not
built yet, the case stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and ss the bitline differential at SAE saturates at every trim code, a
       sense amplifier without mismatch reads down to a few mV, so every code passes and
       the search always returns code 3.
     - serious
     - CALRD switches a skew of fixed polarity (about 60 mV) into every sense amplifier
       during the search, and 0x55 and 0xAA are both read at each code.
     - ``sa_offset`` prints ``skew_mv``. ``top`` prints ``cal_code`` and
       ``first_fail_code`` and counts a search without a failing code at tt or ss in
       ``errors``.
   * - R2
     - The replica bitline and the delay line are never reset, so a stale SAEIN fires
       SAE at the start of the next read.
     - serious
     - The replica bitline is precharged whenever RWL is low, its detector is gated by
       RWL, the delay line returns through unstarved devices, and SAE is a flop clocked
       by SAEIN with RWL as data and cleared while CLK or RSTB is low.
     - ``top`` counts SAE edges before their own RDONE in ``errors``. ``trim`` reads
       twice at code 15 and prints ``sae_early`` and ``rbl_start_min_v``.
   * - R3
     - The write driver pulls bitlines down while the precharge is still on.
     - serious
     - The write drivers act only while WDEN is high, which sopc_timing raises after
       precharge and drops with WLEN.
     - ``power`` row. ``trim`` fails a write whose WLEN or WDEN rises during
       precharge.
   * - R4
     - The write trip point bench switched the column line that does not assist.
     - serious
     - The CLA case holds BL = CL = VDD and sweeps BLB with CLB following, the
       reference grounds CL and CLB, and the mirror sweep runs too.
     - ``wtp`` prints ``wtp_mv``, ``wtp_cl0_mv`` and ``gain_mv``, and
       ``tests/test_wtp.py`` covers both sweep directions.
   * - R5
     - Q and the timing latches have no reset, so Q is unknown after power-up.
     - serious
     - RSTB clears the sense amplifier's output latch (Q = 0), the SAE flop and every
       enable of sopc_timing.
     - ``top`` counts a Q that is not 0 during reset in ``errors``. The reset test of
       the ``logic`` bench prints ``reset_unknowns``, the output bits of the model and
       of ``sopc_ctrl`` that are ever unknown from the fall of RST_N on.
   * - R6
     - A DC operating point leaves symmetric cells and latches at mid-rail.
     - serious
     - ``cells/gen_array.py`` types the initial state of every cell for the checkerboard
       and the all-zero pattern, and the benches set every latch.
     - ``leak`` prints both patterns, read late in a transient. ``top`` starts from the
       all-zero state.
   * - R7
     - The calibration was counted as 35 cycles, so a bench timed on it would write
       while CE is still ignored, unseen.
     - minor
     - The RTL fixes the bound at 37 cycles. The top bench drives CE, WE, A and D from
       a clocked sequencer (an XSPICE state machine typed by ``tools/top_pattern.py``),
       which holds CE and WE high until it sees CAL_DONE on a falling clock edge and
       then plays the pattern, starting with the inverse of the calibration words.
     - ``top``, which fails a run whose CE and WE at a pattern edge differ from the
       access expected there, and ``tests/test_top_post.py``.
   * - R8
     - At ss the decoded row settles after WLEN, so a write reaches a word of the
       previous row.
     - serious
     - The address is decoded ahead of the clock edge and ROW is registered one-hot.
     - ``top`` reads every word of rows 0, 5, 10 and 15 after writes to other rows.
       The ``flow`` bench times every output into the periphery, through the routed
       clock tree, against the precharge window that sopc_timing gives from the CLK
       pin (2.92 ns slow, 1.03 ns fast, 5% derate). Its first run left 20 ps of setup
       slack at the slow corner and 46 ps at the fast one.
   * - R9
     - Clock power of about 44 registers was underestimated.
     - minor
     - The search registers are clock-gated after CAL_DONE and DIN on reads.
     - ``power`` row.
   * - R10
     - The whole-circuit run was estimated at 15 min a corner, closer to 35 min.
     - minor
     - Only measured nodes are saved, KLU solves the transient, the search stops at
       its first failing code, and the bench has 40 minutes.
     - The README gives the run time of each bench.
   * - S1
     - A part calibrated at 1.98 V and 70 C and then run at 1.62 V and 0 C without a
       reset keeps its code, and nothing tests a code at another supply or
       temperature.
     - serious
     - The word line pulse runs from RMATCH to the trimmed SAEIN, both from one chain
       of read-stack stages (R13, R21), so the column's time follows the read current.
       In ``trim`` at tt, ss and ff, each at 1.98 V and 70 C and at 1.62 V and 0 C, the
       code that the search picks at one point gave at least 177.8 mV at the other (ss,
       calibrated cold and read hot, commit 3326c7f).
     - ``make tracking`` (``trim`` runs with ``--at`` and CALRD high, outside CI,
       ``doc/tracking.md``) and ``make model-records`` on the model. No whole-circuit
       run ramps VDD after CAL_DONE; the trim runs stand for it.
   * - S2
     - The logic is simulated without a clock tree. Once the flow adds one, ROW can
       change after sopc_timing, which runs from the CLK pin, has raised WLEN.
     - serious
     - Not built yet. The rule for the flow is that sopc_timing is clocked from a leaf
       of the logic's clock tree, brought out as a port, and that the top bench uses
       the netlist written after clock tree synthesis.
     - ``flow`` times every output into the periphery through the routed tree
       against the precharge window from the CLK pin (20 ps of slack at the slow
       corner, 46 ps at the fast one). The whole-circuit run on the netlist after
       clock tree synthesis is open on ``signoff/pending``: one attempt on the
       branch ``work/s2``, with the timer on a leaf of the tree, met the pattern at
       tt but drew 372.2 uW against the 300 uW limit and took 69 minutes a run
       (``doc/failures.md``).
   * - S3
     - A decoder that always selects row 0 passes the pattern, because each word is
       written just before it is read.
     - serious
     - The checkerboard pass reads each word's old data just before overwriting it.
       The logic bench writes distinct data to all 32 addresses, reads them back, and
       checks ROW and HSEL of every access.
     - ``top``, and ``logic`` in Icarus and Verilator.
   * - S4
     - With WLEN and RWL rising together the column is fully discharged before SAE at
       every code, so the search never finds a failing code.
     - serious
     - WLEN waits for RDONE through a second delay line at code 0 and two inverters,
       so at code 0 the word line rises after SAE and the read fails against the skew.
       The inverters cover the time the sense amplifier takes to settle after SAE.
       The word line pulse of R11 and R12 and the one chain of R21 replaced this: WLEN
       now rises at RMATCH, from the match stage, and falls at the trimmed SAEIN.
     - ``top`` counts a search without a failing code at tt or ss in ``errors``.
       ``trim`` prints the differential at every code, and the own row ``knee`` holds
       its first failing code between 3 and 11 at every corner.
   * - R11
     - The StrongARM latch settles about 60 ps after SAE while the column falls at
       about 5 mV/ps, so the search calibrated the differential at the decision and the
       column held only 10 mV to 23 mV at the rising SAE (top at every corner).
     - serious
     - RMATCH raises WLEN and the trimmed SAEIN ends it, and SAE rises only once WLEN
       has been low for one delay gate, so the amplifier decides on a frozen bitline
       differential. The read mux stays conducting through the decision (R16).
     - The row ``wl_cut`` of ``signoff/sopclasram_timing.toml`` holds ``trim.t_wl_sae_min_ps``
       (word line below 0.3 V to SAE rising) above zero at every corner, and the planted
       fault ``sae_set_from_saein`` is caught by its copy at tt, ``wl_cut_tt``. ``top`` prints ``dv_sae_mv`` at the
       rising SAE, and ``trim`` prints the kickback sag ``kick_max_mv``.
   * - R12
     - At ss the read at code 0 was still clean against the skew, so the search never
       failed and set code 3.
     - serious
     - The word line pulse runs from RMATCH to SAEIN, so at code 0 it is swallowed by
       the word line drivers and the column keeps under 30 mV at every corner, while code
       15 gives far more than three steps above the skew.
     - ``trim`` prints the differential at every code and ``first_fail_code``, ``top``
       prints ``first_fail_code`` and counts a search without a failing code at tt or
       ss in ``errors``.
   * - R13
     - A code found at 1.98 V and 70 C moved by two codes when read at 1.62 V and 0 C,
       because the delay stages were starved by pfets while the cell reads through
       nfets.
     - serious
     - Each delay stage slows only its falling output, through a copy of the cell's
       read stack, and returns unstarved. In the one chain of R21 the code switches the
       gates that this stack discharges, the pulse at code 0 is read-stack delay on gate
       loads, and the cut is one gate from SAEIN (R26).
     - The tracking bench (rows ``tracking_cold_to_hot`` and ``tracking_hot_to_cold``
       at tt, ss and ff, ``make tracking``, ``doc/tracking.md``): every code found at
       one extreme gave at least 652.0 mV at the other (tt, found cold; CI run of commit
       b370da6).
   * - R14
     - Power at tt was 314 uW against 300 uW, and nothing showed which group spent it.
     - serious
     - The read swing ends with the word line (R11), the write pulse is one delay gate
       (0.29 ns at ff to 0.66 ns at sf, 3.8 flip times of the cell at sf), and the row
       and half select registers are clocked only when an access changes them.
       ``benches/top_groups.sp`` gives each of four groups its own supply.
     - The ``power`` row, and ``make power-groups`` for the figures of each group in
       the README.
   * - R15
     - Each whole-circuit run took about 42 minutes and six of them made CI 5555 s,
       before the array was extracted.
     - serious
     - The leak bench solves with KLU (87 s instead of 631 s a corner on the extracted
       arrays), sa_offset searches in a coarse and a fine pass (469 s instead of
       1821 s), rsnm sweeps in 5 mV steps, and the top bench runs with bypass=1, a
       fifth faster. The top bench starts its pattern on CAL_DONE, stops the run after
       it, and plays 32 accesses instead of 40. A profile shows 0.17 s a time point,
       set by 33,000 equations and 0.76 MB for each kit transistor, so four runs fit at
       once and each takes 30 to 60 minutes. The trim and tracking rows run in a
       configuration of their own beside them; the clean-clone CI run of commit b370da6
       took 84 minutes against the 75 asked for (``ci_run_time``).
     - The README gives every bench's run time from the CI run on a clean clone.
   * - R16
     - A read mux opened at the sense edge leaves about 2 fF on each latch input
       against some 17 fF of gate, so the held differential collapses when the tail
       switches on.
     - serious
     - The mux stays conducting and the differential is frozen on the bitlines by the
       end of the word line (R11).
     - ``sa_offset`` drives the amplifier's inputs through the mux as the bitlines do,
       and ``trim`` prints the skew at every code.
   * - R17
     - The extracted array is flat and names its nodes ``xr0c0_q`` and ``xr0c0_qb``,
       while the state files named ``xr0c0.q``. ngspice ignores an ``.ic`` on a missing
       node without a word, so every cell of the extracted array would start at mid-rail
       or at Q = QB = 0.
     - serious
     - Q and QB are labelled in the drawn cell, ``cells/gen_array.py`` types the state
       files with the extracted names, and ``tools/state_check.py`` fails any leak or top
       run whose ``.ic`` names a node that the simulated netlist does not have.
     - ``leak`` prints ``q_minus_qb_v`` of one cell of the checkerboard array, and
       ``tests/test_state_check.py`` shows a schematic name failing the check.
   * - R18
     - A faster option set was first judged on the first 200 ns at tt. trtol=7 then
       left SAE unfired on 9 reads at ff, and bypass=1 moved the search by one code at tt.
     - serious
     - An option of the top bench changes only when whole runs at tt, ss and ff agree
       with the ``trtol=1`` runs in errors, code and first failing code, within 2% in
       access time and power and within 10 mV in dv_sae. trtol=3 moved the search at
       tt by three codes and was dropped. bypass=1 moved it at ss by one code and dv_sae
       at tt by 14.8 mV, and is used only because CI can't fit without it, so the case
       stands on ``signoff/pending``. The least dv_sae scatters by about 20 mV under any
       small change (``doc/failures.md``), more than the comparison allows.
     - The side-by-side runs on the extracted array in ``doc/failures.md``.
   * - R19
     - Power was met at 298.0 uW against 300 uW on a netlist without wire loads on the
       periphery lines, with the clock pins charged by the bench's buffer, and on a window
       that changed the row on half its cycles.
     - serious
     - ``circuits/gen_top.py`` puts a wire estimate on every periphery line from the
       extracted rates (``python3 circuits/gen_top.py --wires`` prints the table), a
       clkbuf_4 inside the macro drives every clock sink, and the power window alternates
       reads and writes with a new row on every access. The self-timing delays moved to
       own stages, the sense amplifier inputs and precharge devices were cut, CLEN follows
       the registered access so that it no longer toggles between accesses, the row
       register is clocked in groups of four, the loads on WLEN, PRE_N and WDEN are
       lighter, and the Q pins sit under their slices with the search reading Q through
       gates that CAL_DONE closes.
     - The row ``power`` on the full count, and ``make power-groups`` before and after
       (README, Results): 291.2 uW at tt on the one chain of R21 and 294.3 uW before
       it, against 354.3 uW before these cuts. The 10% that the routed clock tree needs
       stands on ``signoff/pending`` (``power_margin``).
   * - R20
     - A read after an idle cycle waited for the registered ACC and an and2 before
       precharge began, 0.4 ns slower at ss than every read the pattern measured.
     - serious
     - ``sopc_ctrl`` gives ACC_NEXT, the access of the coming edge, and a kit latch clock
       gate in ``sopc_timing`` makes START from CLK and ACC_NEXT, so precharge starts at
       the edge after an idle cycle as after an access. The pattern reads after one and
       after three idle cycles.
     - The row ``access`` at every corner (``top`` prints ``t_access_idle_ns`` and
       ``t_access_busy_ns``), the own row ``pre_idle`` on ``trim``, and the planted fault
       ``start_from_registered_access``, which it catches.
   * - R21
     - The knee of the trim search spread over ten codes under mismatch at tt, since
       RMATCH and SAEIN come from two independent chains.
     - serious
     - RDONE passes one buffer to two stages of one kind, each a copy of the cell's read
       stack discharging a node that gates load: the match stage, with one and a half
       units held on, gives RMATCH, and the trimmed stage, whose code holds its gates on,
       gives SAEIN, so only the two stages set the pulse under mismatch. A code adds one
       unit of gate, 9.1 ps at tt and 11.8 ps at ss, which puts the nominal knee at code 5
       (tt, ss, sf) to 7 (ff, fs). The trim bench loads its word line with the extracted
       37.8 fF.
     - ``make mismatch`` (20 samples at tt, ss and ff, ``doc/tracking.md``): every sample
       found a failing code, none clamped, at least 697 mV at the chosen code, and a knee
       spread of 3, 5 and 3 codes. The own row ``knee`` holds the first failing code of
       the trim bench between 3 and 11 at every corner, and the planted fault
       ``rmatch_second_chain`` is caught by its copy at tt, ``knee_tt``. The spread at
       ss and its sample below code 3 stand on ``signoff/pending``
       (``trim_range_mismatch``).
   * - R22
     - The 0.5 um kit delay gates of the timer were no slower at ss than at tt, so the ss
       runs never took the timer at slow timing.
     - serious
     - Every delay of ``sopc_timing`` comes from ``sopc_timer_stage``, a stacked inverter
       of 0.15 um devices with junction areas. The write pulse is three stages, at least
       three flip times of the cell at ss and sf.
     - ``make crossings`` (``doc/crossings.md``, commit 3f0b5ff), where the precharge
       window, the write pulse and CLK to SAE at code 15 of the trim bench are ordered ff,
       tt, ss at 1.62 V, 0 C (1.15, 1.43 and 1.85 ns to the end of precharge) and at
       1.98 V, 70 C, and the row ``access`` at ss.
   * - R23
     - The periphery ran without wire loads and the kit cells without junction areas.
     - serious
     - The wire estimates of R19, the timer's delays on own devices, and every kit cell
       as its extracted layout (R24).
     - The rows ``power`` and ``access``.
   * - R24
     - With every kit cell extracted, the macro drew 348.9 uW at tt and the knee fell to
       code 1 at sf.
     - serious
     - Row address latched while CLK is low; the match stage of R26 holds the knee.
     - ``power_kit_layouts`` and ``knee``, 325.1 uW pending.
   * - R25
     - The documents gave CE, WE, A and D 0 ns of hold at the pins, where the logic is
       clocked behind the macro's clock buffer.
     - serious
     - The datasheet holds them until CLK falls; the SDC's 0.5 ns is at the logic's
       clock port.
     - Datasheet, Timing.
   * - R26
     - At tt a code found at 1.62 V, 0 C failed at 1.98 V, 70 C: a kit buffer set part
       of the pulse.
     - serious
     - The cut is one gate from SAEIN; read-stack stages on gate loads set the pulse,
       with no gate held off in the match stage.
     - ``tracking_cold_to_hot``, ``tracking_hot_to_cold``.
