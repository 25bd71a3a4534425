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
     - ``top`` counts a Q that is not 0 during reset in ``errors``. The logic reset
       test is not built yet.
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
     - The RTL fixes the bound at 37 cycles, and the pattern starts after it with the
       inverse of the calibration words.
     - ``top``.
   * - R8
     - At ss the decoded row settles after WLEN, so a write reaches a word of the
       previous row.
     - serious
     - The address is decoded ahead of the clock edge and ROW is registered one-hot.
     - ``top`` reads every word of rows 0, 5, 10 and 15 after writes to other rows.
       The flow's setup slack is not built yet.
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
     - WLEN and SAE both wait for RDONE, WLEN through a second delay line held at
       code 0, so the time the column has before SAE is the code's share of the line
       alone. In ``trim`` at tt, ss and ff, each at 1.98 V and 70 C and at 1.62 V and
       0 C, the code that the search would pick at one point gave at least 119 mV at
       the other (tt, calibrated hot and read cold). These runs were made before the
       word line was delayed two inverters behind RMATCH and were not repeated.
     - ``trim`` runs with ``--at`` and CALRD high, outside CI. The top runs that ramp
       VDD after CAL_DONE are not built yet, and the case stands on
       ``signoff/pending``.
   * - S2
     - The logic is simulated without a clock tree. Once the flow adds one, ROW can
       change after sopc_timing, which runs from the CLK pin, has raised WLEN.
     - serious
     - Not built yet. The rule for the flow is that sopc_timing is clocked from a leaf
       of the logic's clock tree, brought out as a port, and that the top bench uses
       the netlist written after clock tree synthesis.
     - Open on ``signoff/pending``.
   * - S3
     - A decoder that always selects row 0 passes the pattern, because each word is
       written just before it is read.
     - serious
     - The checkerboard pass reads each word's old data just before overwriting it.
       The logic bench, which should write distinct data to all 32 addresses and read
       them back, is not built yet.
     - ``top``. The logic bench part is on ``signoff/pending``.
   * - S4
     - With WLEN and RWL rising together the column is fully discharged before SAE at
       every code, so the search never finds a failing code.
     - serious
     - WLEN waits for RDONE through a second delay line at code 0 and two inverters,
       so at code 0 the word line rises after SAE and the read fails against the skew.
       The inverters cover the time the sense amplifier takes to settle after SAE.
     - ``top`` counts a search without a failing code at tt or ss in ``errors``.
       ``trim`` prints the differential at every code.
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
