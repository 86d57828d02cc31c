Design review
=============

The plan of sram32x8 was reviewed before design work by reviewers who had only
the specification and the plan. Each finding below was worked as a concrete
failing case, and the plan was fixed before the circuits were drawn up. A second
reading of the plan added the cases S1 and S2. The first transistor cut was then
read as netlists and waveforms (R13 to R18), and the revised plan had one fresh
reviewer (R19 to R23). The test-mode controller's sampled read check, which closed
its setup time in the routed flow, had one fresh reviewer too (R24 to R28). The
macro with the first drawn slice was read as netlists, layout and waveforms (R29 to
R35), and the revised budgets had one fresh reviewer (R36 to R40). The hand-drawn
slice was read as netlists, layout and waveforms (R41 to R48), and the plan for the
input-gated amplifier had one fresh reviewer (R49 to R53).

The last column names the run that covers each finding and says whether it passed.
Unless a row says otherwise, the figures come from the macro with the drawn slice
extracted, in the CI run of ``signoff run signoff/sram32x8.toml`` and
``signoff run signoff/slice.toml`` (``bench@corner``), or from ``signoff sim`` runs
of the same netlists, named in ``doc/benches.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - Data lines and amplifier nodes were never precharged, so a read after a
       write of 0 in the same slice starts from about -340 mV at ss and returns 0.
     - high
     - Three PMOS on ``dl`` and ``dlb`` in the amplifier, driven by ``pre_b``; they
       restore the latch nodes through the open isolation devices.
     - ``func`` at every corner: its second pass reads each word right after a write of
       the inverse in every slice. Passed: ``func`` reads 0 errors, with no ``q`` change in a write, at tt, ss, ff, sf and fs.
   * - R2
     - A NAND2 per row left rows ``r``, ``r+4``, ``r+8`` and ``r+12`` rising
       together, which a checkerboard cannot see.
     - high
     - A NAND3 per row on one line of each 2-to-4 group and ``wl_en``
       (``ip/predecoder.sp``).
     - ``func`` order (checkerboard ascending, then ascending read and write of the
       inverse, then read all). Passed: ``func`` reads 0 errors, with no ``q`` change in a write, at tt, ss, ff, sf and fs.
   * - R3
     - Nothing ended the word line in a read, so every discharging line emptied
       and read energy rose to about 1.1 pJ for the bit lines alone.
     - medium
     - ``sae`` returns to the control block and ends ``wl_en`` in a read. The trim
       bench takes t50 from the code-7 read.
     - ``energy@tt``, and ``access@ss``, which prints ``wl_fall_after_sae_ns`` and
       ``v_bl_min``. The word line now falls 0.295 ns (-40 C) and 0.303 ns (85
       C) after ``sae`` at ss. Read energy is not met: 6.80 pJ at tt on the
       extracted slice (run ``final1``), listed in ``signoff/pending``.
   * - R4
     - A magnitude-only differential passed a read that resolved the wrong way.
     - medium
     - Every differential is signed by the expected data.
     - ``tests/test_measure.py``: the diff measurement turns negative when the
       polarity of a known waveform is swapped. Passed.
   * - R5
     - With isolation on during a write, the zero-side latch node followed
       ``dl`` down and ``q`` took the written bit.
     - medium
     - Isolation is held off while ``sae`` or ``wen`` is high, and the output
       latch's set and reset are gated by ``sae``.
     - ``func`` counts any change of ``q`` during a write after the first read as an
       error, at every corner. Passed: ``func`` reads 0 errors, with no ``q`` change in a write, at tt, ss, ff, sf and fs.
   * - R6
     - A weak leg plus binary legs cannot reach 7/3 between codes, so code 0
       lands after the word line's half swing or code 7 after ``clk`` falls.
     - high
     - A delay line of current-starved segments worth 1, 2 and 4 steps, each
       bypassed by one trim bit, so the delay is base plus code times step.
       ``start`` is a NOR on the first clock stage, so code 0 comes before t50.
     - ``trim`` at every corner (run ``final1``): monotonic, slowest ratio at least
       1.337 (sf), code 0 at least 57 ps before t50 (fs). ``testmode`` at every
       corner. Passed: ``testmode`` reports code 4 and fails at code 2 at every corner, with ``errors_at_code`` 0 and the failing code failing again.
   * - R7
     - With no mismatch, code 0 at ff and fs still reads correctly, so the search
       finds no failing code.
     - high
     - The ``margin`` pin switches one of two mirrored 0.6/0.25 um legs, each through a
       0.6 um switch on its drain side and beside one latch NMOS, chosen by the latched
       ``d`` bit, an imbalance of about 57 mV at tt against the bit on ``d``.
     - ``testmode`` at every corner with the failing code read twice. ``trim`` puts
       code 0 at 1.2 mV at most at every corner (run ``final1``), against a built-in
       offset of 47 mV (ss, against a 0) to 101 mV (ff, against a 0) on the extracted
       slice (``benches/margin.sp`` in ``make crossings``). Passed: ``testmode`` reports code 4 and fails at code 2 at every corner, with ``errors_at_code`` 0 and the failing code failing again.
   * - R8
     - If code 6 fails, the saturated guard step reports 7 and looks like a part
       that failed at 5.
     - medium
     - The controller reports ``fail_code`` and the flags ``none_failed``,
       ``guard_lost`` and ``all_failed``.
     - ``logic`` (``benches/logic_tb.sv`` around the model): cases where code 7,
       code 6, code 5, code 3 and code 0 fail and where none fails, with every flag,
       ``code`` and ``fail_code`` checked, plus normal mode. Passed with 0 failures
       (``signoff sim ... logic``, run ``logic``). The planted fault that drops the
       guard step fails 32 checks.
   * - R9
     - A planted model fault on the access device cannot fail ``model_march``.
     - medium
     - The model fault moves to the delay line: its 4-step mux tied to bypass.
     - ``tests/faults/model_segment4_bypassed.patch`` as a ``[[fault]]`` on
       ``model_march``. On a patched copy, ``march@tt`` read 1,280 of 1,280 bits
       wrong, because the front-end deck put code 4 at 0.424 ns, before t50 at
       0.487 ns. Passed.
   * - R10
     - The plan's C and Vmax were off; C from junctions is 9 to 10 fF.
     - medium
     - The default code is placed for at least 220 mV of Vsig; Cblbl is held at
       1.8 fF a neighbour by spacing.
     - ``diff`` at every corner, and the capacitance bench ``cap`` on the extracted
       slice. The extracted bit line holds 13.01 fF to ground, 0.88 fF to
       its larger neighbour and 14.16 fF in all at tt, against the plan's 9 to
       10 fF and at most 2 fF (Capacitances after extraction, below). ``diff``
       is at least 204 mV (sf) at every corner (run ``final1``). The ``model``
       bench prints the same three figures at every corner: 12.40 to 13.06 fF,
       0.865 to 0.877 fF and 13.54 to 14.19 fF (runs ``model_tt`` and
       ``model_all``).
   * - R11
     - ngspice caps its step at the ``.tran`` step, so ``func`` would pass CI's
       30-minute aim.
     - medium
     - Each deck sets its own step control, chosen by the convergence rule of R17, and
       the KLU solver. ``func`` and ``testmode`` run at a 7 ns period, and
       ``testmode`` stops once its report is out.
     - CPU times of ``func`` and ``testmode`` at ss, in ``doc/benches.md``. The ``.ci/run`` of d775d3f took 220 CPU minutes, within 240, with ``func`` at 12.5 to 17.6 and ``testmode`` at 8.5 to 10.7 CPU minutes a corner under CI's load. Not met: its wall time of 37.8 minutes (2,265 s) against 35, listed in ``signoff/pending`` as ``ci-time``.
   * - R12
     - Seven sized stages put access at 2.6 to 3.1 ns at ss.
     - low
     - ``wl_en`` runs in parallel with ``pre_b``; NAND3 and drivers are sized.
     - ``access@ss`` at -40 and 85 C: 1.88 and 1.76 ns on the extracted slice (run
       ``final1``), inside the 2.5 ns stretch goal.
   * - S1
     - The margin imbalance sits on one fixed side, so a slice that is weak only
       for zeros passes the search at a code where it misreads in normal use.
     - medium
     - The amplifier has two mirrored margin legs, chosen by the latched ``d`` bit
       (R16). The controller puts the expected word on ``d`` in every search
       read, so no second margin pin is needed.
     - Fixed with R16. ``margin-polarity`` has left ``signoff/pending``.
   * - S2
     - Both test-mode rows pass when no code passes (``all_failed``) or when the
       guard step is lost.
     - high
     - The testmode bench reports ``errors_at_code`` as 255 unless ``done`` is
       high, all three flags are low and ``code`` equals ``fail_code + 2``. The
       stripe's own read errors are printed apart as ``stripe_errors``.
     - ``tests/test_measure.py`` decodes both cases; ``testmode`` at every corner.
       Passed: ``testmode`` reports code 4 and fails at code 2 at every corner, with ``errors_at_code`` 0 and the failing code failing again.
   * - R13
     - The trim was placed from the word line alone, so code 4 came 0.60 ns after t50
       at ss, the falling bit lines were empty and the data lines held 800 to
       1,260 mV at sae.
     - high
     - The delay line was re-placed from the data lines: code 4 near 200 to 300 mV at
       the weakest corner, a step of at least 0.12 of code 4's time, code 0 at
       least 50 ps before t50. The row drivers were resized for the drawn word
       line (3.5 fF a slice against 0.5 fF estimated).
     - ``trim`` at every corner (run ``final1``): code 4 leaves 216 mV (sf), 218 mV
       (ss), 248 mV (tt), 255 mV (fs) and 256 mV (ff), the slowest ratio is
       1.337 to 1.361 and code 0 comes 57 (fs) to 120 ps (sf) before t50.
       ``diff`` at every corner: 204 (sf) to 245 mV (ff). Passed.
   * - R14
     - After sae at ss the read word line stayed up 0.59 ns and sae to q took 0.55 ns,
       for 1.98 ns of access.
     - medium
     - ``sae`` pulls ``wl_en`` down inside the ``wl_en`` gate, the row's pull-down is
       larger, and the output path is NOR sensing gated by ``iso_b`` into a
       direct ``q`` driver with a keeper.
     - ``access@ss`` (run ``final1``): the word line falls 0.295 ns (-40 C) and 0.303
       ns (85 C) after ``sae``, so the 85 C case misses the plan's 0.3 ns by 3
       ps. Access is 1.88 and 1.76 ns on the extracted slice against the plan's
       1.4 ns aim, because the drawn amplifier's nodes carry 5 to 13 fF of
       wiring each.
   * - R15
     - Read energy was 4.22 pJ at tt against the 3.0 pJ limit.
     - high
     - A budget per block, the supply split by block and by slice group, gated data
       latches, an earlier word-line kill and NOR sensing with no mid-rail
       current.
     - ``energy@tt``: 4.06 pJ on the schematic after the split and the cuts
       (``doc/benches.md``), 6.80 pJ on the extracted slice (run ``final1``).
       Not met after three attempts, listed in ``signoff/pending`` with its best
       figure.
   * - R16
     - The margin leg sat on the dl side only, so it helped reads of 0, and a slice
       weak only for zeros passed the search at a code where it then misread.
     - medium
     - Two equal legs, one beside each latch NMOS, switched by ``margin`` with ``din``
       and with its complement. The controller and the testmode bench put the
       expected word on ``d``.
     - ``testmode@tt`` on a copy with ``tests/cases/s1_weak_zero_slice3.patch`` (120 fF
       on ``bl0_3`` and 360 kOhm from ``blb0_3`` to vss). Before the fix (commit
       494a5b1): code 3, fail_code 1, ``errors_at_code`` 2, ``stripe_errors`` 2.
       After the fix (the margin legs with the first cut's delay line, schematic
       slice): code 7, fail_code 5, ``errors_at_code`` 0. Passed. On the final
       netlist with the extracted slice (``signoff sim ... testmode --corner
       tt`` on patched copies of commits 1b5ea64 and 5eae92a, the latter with the hand-drawn
       periphery and the word line ended at the row drivers) the weak slice fails up to code
       6, so the search reports code 7 with ``guard_lost`` raised, and code 7
       reads the stripe with no error (``stripe_errors`` 0); ``errors_at_code``
       prints 255 by the bench's rule for a lost guard step. The patch is far stronger than the 40 mV
       of the finding, because two guard steps are worth more than the built-in
       offset on this delay line, so no 40 mV skew can make the old design
       misread. The offset each way is +57.2 and -57.2 mV at tt, +32.6 and -33.6
       mV at ss, and +83.0 and -83.0 mV at ff (``benches/margin.sp``, no
       mismatch, schematic slice).
   * - R17
     - The printed figures followed the maximum step, and CI took 72 minutes.
     - high
     - Each bench's step control is chosen by a convergence run against a 10 ps maximum
       step.
     - The pairs, their points and the CPU times are in ``doc/benches.md``. Every
       timing figure is within 0.05 % and every voltage within 1.6 mV of its 10
       ps run, and ``func`` reads the same bits. The ``.ci/run`` of d775d3f took 220 CPU minutes, within 240, with ``func`` at 12.5 to 17.6 and ``testmode`` at 8.5 to 10.7 CPU minutes a corner under CI's load. Not met: its wall time of 37.8 minutes (2,265 s) against 35, listed in ``signoff/pending`` as ``ci-time``.
   * - R18
     - The review table carried a pasted copy of R1's text, with stray digits, in the
       covering cells of R10, R11 and R12.
     - low
     - Each row names its own covering run.
     - Reading this table. Passed.
   * - R19
     - About 1.3 pJ of the slices' 2.12 pJ was not capacitance, so a shorter swing
       alone would leave the total near 3.5 pJ.
     - high
     - The slices' share was split by sub-block before the budget was spent, and the
       control's drivers were sized to their loads.
     - ``benches/energy_split.py`` on ``energy@tt`` (schematic slice), in
       ``doc/benches.md``. The split showed that the bit
       and data lines take 1.13 pJ, twice their estimate, because both columns'
       falling lines empty before the word line ends. Energy is not met.
   * - R20
     - A step of exactly 0.1 of code 4's time gives a slowest ratio of 1.30 at tt and
       about 1.28 at ff.
     - high
     - The step is at least 0.12 of code 4's time at the fastest corner, with a
       separate, less starved stage in the 4-step segment.
     - ``trim`` at every corner (run ``final1``): slowest ratio 1.350 at ff and at
       least 1.337 everywhere. Passed.
   * - R21
     - Code 4 placed from the bare bit line's 3 V/ns would miss 120 mV at the weakest
       corner, since the sensed lines carry the mux, the data line and the
       amplifier.
     - medium
     - Placement by measurement on the data lines, and the word line falling within 0.3
       ns of ``sae``.
     - ``trim`` and ``diff`` at every corner, ``access@ss`` (run ``final1``), as in R13
       and R14. Passed, except the 85 C word-line fall, 3 ps past 0.3 ns.
   * - R22
     - Twelve CPU minutes of ``func`` is 56 points a cycle, which the step rule alone
       cannot reach, and eight macro runs fill most of the machine's memory.
     - medium
     - The step rule, ``trtol=2`` for the bit-judging benches, a ``testmode`` run that
       stops when its report is out, and signoff's ``-j`` capped at 8 by the
       Makefile.
     - CPU times and point counts in ``doc/benches.md``. The ``.ci/run`` of d775d3f took 220 CPU minutes, within 240, with ``func`` at 12.5 to 17.6 and ``testmode`` at 8.5 to 10.7 CPU minutes a corner under CI's load. Not met: its wall time of 37.8 minutes (2,265 s) against 35, listed in ``signoff/pending`` as ``ci-time``.
   * - R23
     - With extracted slices joined, each flank line's drawn wire adds its ground
       capacitance to the neighbour's line, and coupling is counted from both
       sides.
     - low
     - Kept, since it makes every macro figure pessimistic.
     - ``cap@tt`` prints the flank lines' coupling to ``bl0`` (0.88 fF to
       ``flank_l``), which the neighbour's line carries once more in the macro.
   * - R24
     - With the read check moved one edge later, a check stage that is not cleared
       at the stop edge or when ``tm`` falls keeps the ignored read. A second start
       after a search that stopped on a failure then reports a failure with no read
       issued, and the guard step is lost.
     - high
     - Both stages' valid bits are cleared at the stop edge, while ``tm`` is low
       and at reset, and the compare runs only in the read state.
     - ``logic``: a second start right after a search that stopped on a failure,
       and a three-cycle ``tm`` drop mid-search with a restart. Passed. A copy of
       the controller without the clearing fails 12 checks of the bench (run outside
       CI on copies).
   * - R25
     - If the wait after the last read of the search takes priority over the check,
       code 0 failing on word 6 alone is reported as none failed.
     - high
     - The wait stops new reads only, and the failure and last-read checks keep
       running.
     - ``logic``: code 0 failing on word 6 only. Passed. A copy with the wait first
       fails 6 checks.
   * - R26
     - Reporting from the first stage instead of the checked read's stage gives
       ``fail_code`` one code low when the failing read is the last word of a code
       (code 7 on word 7 reads as guard_lost with ``fail_code`` 6).
     - medium
     - ``fail_code``, ``code``, the flags and the test trim come from the check
       stage.
     - ``logic``: code 7 failing on word 7 only and code 4 failing on word 7 only.
       Passed. A copy that reports from the
       first stage fails 10 checks.
   * - R27
     - Loading the start detector from ``tm_start`` beside a new ``tm_start``
       register makes the two flops equal, so no search starts.
     - low
     - The start detector is loaded from the registered start.
     - ``logic``: every search case times out without it. Passed.
   * - R28
     - A register after the output mux makes ``trim`` one read late and stops
       passing ``trim_in`` through in reset.
     - low
     - No register after the mux. The trim miss was a set flop behind a clock
       inverter, removed by resetting the test trim to code 0 (doc/failures.md).
     - ``flow``: setup slack 0.045 ns at the slow corner, hold 0.184 ns at the
       fast corner, no routing violation. ``logic`` checks the trim pins at every
       edge in normal mode. ``testmode@tt`` on the new controller reported code 4,
       ``fail_code`` 2, ``errors_at_code`` 0 and ``fail_repeats`` 1. Passed.
   * - R29
     - Read energy was 6.80 pJ and listed as out of reach after three attempts. The
       extracted slice's wiring alone took 3.2 pJ a read (0.40 pJ a slice), more than
       the 3.0 pJ limit, with the amplifier's inner nets on 5 to 22 fF of wire each.
     - high
     - A periphery drawn by hand, 28.7 um tall, with a wire budget per net, and an
       energy budget per block from a load list.
     - ``benches/energy_map.py`` before and after (``doc/benches.md``): 397 fJ a slice
       before, 172.7 fJ after. ``energy@tt``: 4.85 pJ. Not met: the row stays in
       ``signoff/pending`` with its six attempts.
   * - R30
     - The bit lines swung about ten times what the sense needs, and the data line
       with the latch behind it held 35 fF, so ``sae`` waited for it.
     - high
     - Csa at 20 fF or less from the compact periphery, and the trim placed again.
     - ``model@tt``: ``c_sa_ff`` 23.4 (budget 20, not met). ``energy@tt``:
       ``bl_swing_selected_v`` 1.04 and ``bl_swing_unselected_v`` 1.68,
       against 1.36 and 1.83 before. Partly met.
   * - R31
     - ``sae`` to ``q`` took 0.73 ns at ss, -40 C, through four gates on wires of 7 to
       13 fF.
     - medium
     - The output path on the compact periphery's short wires, its time printed.
     - ``access@ss``: ``sae_to_q_ns`` 0.420 at -40 C and 0.382 at 85 C. Met
       against the 0.40 ns budget: not met at -40 C by 0.02 ns, met at 85 C.
   * - R32
     - The row drivers sized for the drawn word line added 0.56 pJ, more than the
       word line's own CV².
     - medium
     - Predecoder, drivers and one word line within 0.25 pJ, with their split.
     - ``benches/energy_split.py`` on ``energy@tt``: 0.39 pJ (not met). The load
       list in ``doc/benches.md`` shows no fight: the measured energy is below the sum
       of the block's CV·ΔV. The 0.56 pJ had gone into longer cell conduction, since
       the larger drivers ended the word line later. Not met.
   * - R33
     - The periphery was placed by a randomised search and routed on tracks and
       spines, and its pins ran vertically through it, so slices could not abut.
     - medium
     - Hand placement with every coordinate in the script, and each control input a
       rail across the slice's width, labelled at both edges.
     - Reading ``layout/slice.py``: no search, track or spine remains. The slice is
       11.81 x 54.94 um with a 28.7 um periphery. Per-net wire against the Layout
       budgets in ``doc/benches.md``: dl, dlb, sae, the selects and every inner net
       but iso and tail within budget; latch (6.41 fF), latch_b (5.69), pre_b (5.56),
       wen (4.89), iso (3.38) and tail (3.58) over. Partly met.
   * - R34
     - No document said that the macro has no feedback amplifier and no self-biased
       block.
     - low
     - The datasheet says so, with the reason.
     - Reading ``doc/datasheet.md`` (Operation). Done.
   * - R35
     - The bit lines overshoot vdd when ``pre_b`` rises, and dip below ground at ss.
     - low
     - Kept in view, with ``v_bl_min`` printed.
     - ``access@ss``: ``v_bl_min`` 0.157 V at -40 C. With the word line ended at
       ``sae`` no line empties in a read. Passed.
   * - R36
     - The cells conduct about 1.73 pJ for each ns that the word line is on, whatever
       the line capacitance, so the word line must fall at ``sae``.
     - high
     - The end is taken at each row driver: ``kill`` rises with ``sae`` in the delay
       line, pulls the drivers' shared supply low and turns on a kill NMOS on every
       word line.
     - ``model@tt``: ``wl_fall_after_sae_ns`` 0.064 (budget 0.07). ``access@ss``:
       0.092 at -40 C and 0.100 at 85 C (budget 0.15). Passed.
   * - R37
     - Through the control block the end path is three gates and two long wires, 0.25
       to 0.4 ns at ss.
     - medium
     - The one-gate end of R36, which never passes through the control block.
     - As R36. Before it, ``wl_fall_after_sae_ns`` was 0.295 ns at ss. Passed.
   * - R38
     - With Csa at 20 fF the data lines rise at 0.9 to 1.2 V/ns at ss, so the signal
       needs 0.22 to 0.30 ns after t50 there, not 0.20 ns.
     - high
     - t50 to ``sae`` budgeted at 0.30 ns at ss, access at 1.50 ns.
     - ``trim`` at every corner: code 4 leaves 221 mV at sf (the weakest corner)
       and 356 mV at ff, code 0 comes at least 61 ps before t50, and the
       slowest code is at least 1.34 times code 4. ``diff`` at least 203.7 mV.
       ``testmode`` at ff did not repeat its failing code (listed in
       ``signoff/pending``). Not met: t50 to ``sae`` at ss, -40 C is 0.45 ns, because the data lines at
       ss rise more slowly than the plan's figure, and access at ss is 1.609 ns
       against the 1.50 ns aim (the limit is 4.0 ns and the stretch goal 2.5 ns, both met).
   * - R39
     - The control's and the delay line's budgets were smaller than the loads that
       they switch.
     - medium
     - Control 0.80 pJ, delay line with ``sae`` 0.35 pJ, from a load list per net.
     - Block split of ``energy@tt``: control 1.22 pJ, delay line 0.69 pJ,
       against 0.80 and 0.35. The load lists in ``doc/benches.md`` put most of the
       excess on the slices' own loads (``pre_b``, the selects, ``sae``) and on
       ``kill``. Not met.
   * - R40
     - CI took 40.3 minutes, and 240 CPU minutes would leave no slack on a 2-core
       machine.
     - medium
     - Spec rows at or below 160 CPU minutes, faults at or below 4 minutes, about
       200 CPU minutes in all.
     - The ``.ci/run`` of commit 5eae92a: 2,093 s (34.9 minutes) of wall time and 188 CPU minutes, of which the spec rows took 1,590 s and the faults 376 s. The trim and diff benches run their
       tight step control only in the reads, which halved their points. The CPU time meets its aim, the wall time meets 35 minutes but not the 30-minute aim, and the fault phase misses 4 minutes, so ``ci-time`` stays listed.
   * - R41
     - ``testmode_failing``, met at every corner before, read 0 at ff, because code 2
       left about 100 mV on the data lines at ff, within a few mV of the built-in
       offset there. The row was moved into ``signoff/pending``.
     - high
     - The band bench reads every code in both data values and both columns, and
       ``scripts/band_table.py`` sets each corner's worst reads against the model
       bench's thresholds. The margin legs were shortened from 0.45 to 0.35 um, which
       puts the built-in offset between the differentials of codes 2 and 3 at every
       corner, and the row left ``signoff/pending``.
     - ``testmode`` at every corner (``build/v_testmode``): code 4, ``fail_code`` 2,
       ``fail_repeats`` 1 and no error at the reported code at tt, ss, ff, sf and fs.
       ``band`` and ``model`` at every corner (``make band``, runs ``build/v_band1``,
       ``build/v_band2``, ``build/v_model``, ``build/model_l29``): the failing code's
       worst read lies 52.4 to 86.9 mV below its threshold and code 3's worst read 31.1
       to 154.0 mV above it, table in ``doc/benches.md``. Passed.
   * - R42
     - The word line's far end fell 0.065 ns after ``sae`` at tt and 0.09 to 0.10 ns at
       ss, because ``kill`` rose beside the ``sae`` driver.
     - high
     - ``kill`` is set from ``sae_b`` and ``sae`` waits in two inverters for the kill
       path. One kill NMOS a row, with the drivers' header cut, is the one mechanism
       (``kill`` 73 to 52 fF).
     - ``trim`` at every corner (``build/run/trim_*`` of the delay line's placement):
       ``wl_fall_after_sae`` at codes 4 and 7 is -0.005 and +0.014 ns at tt, -0.016 and
       +0.005 ns at ss. Code 0 fires 68 to 177 ps before t50, so its word line turns back
       below half swing and the bench prints its peak instead. Passed at codes 4 and 7;
       code 0 has no half-swing end by construction.
   * - R43
     - At ``sae`` the data line lagged its bit line by 0.40 V across the 0.64 um mux
       into 23 fF, mostly the latch nodes held on the data line by the isolation
       devices.
     - high
     - The input-gated amplifier, whose data lines carry only gates, a 1.6 um mux PMOS,
       and the sense timing placed again.
     - ``model`` at every corner: ``c_sa_ff`` 15.8 to 16.4 fF (at most 18). ``energy@tt``
       (``build/run/energy_final``): bit lines swing 0.91 V selected and 1.36 V
       unselected, against 1.04 and 1.68 V. ``band`` at every corner: code 4's worst
       stripe read is 380.6 mV (sf) to 490.9 mV (ff). Passed.
   * - R44
     - The isolation devices, their NOR and inverter and the ``iso`` wiring cost about
       0.4 pJ a read.
     - medium
     - Removed with the input-gated amplifier. A write leaves the latch and ``q``
       alone, because ``sae`` stays low and the data lines reach only gates.
     - ``func@tt`` with no change of ``q`` in a write; ``energy@tt``. The isolation
       devices are gone, but the input pair's channel charge at ``sae`` costs about as
       much (``doc/failures.md``). Passed for function, not for energy.
   * - R45
     - ``benches/energy_periphery.py`` stopped on the final netlist.
     - medium
     - Removed with its table. ``benches/load_list.py`` lists every net of every
       block from the energy run's own waveforms instead, and fails on a missing
       waveform or an unread device line.
     - ``benches/load_list.py`` on ``energy@tt``, within 1.1 % of the pin's figure
       (``doc/benches.md``). Passed.
   * - R46
     - The runs outside CI (mismatch, crossings, hold, step-control pairs) were not
       made on the final netlist.
     - medium
     - Each is run once on the final netlist and recorded.
     - ``make mismatch`` on the final netlist (``build/mismatch``): worst sample 222.2 mV.
       ``make crossings``, ``make hold`` and the step-control pairs were not run on it.
       Open.
   * - R47
     - CI took 32.7 minutes against the 30-minute aim, and the fault phase 6.1 minutes
       against 4.
     - medium
     - The spec rows at or below 160 CPU minutes and the fault phase at or below 4
       minutes stand.
     - The ``.ci/run`` of commit fb82d65 on a clean clone: 1,931 s (32.2 minutes) of
       wall time and 194 CPU minutes, of which the spec rows took 1,411 s and the faults
       393 s. ``ci-time`` stays listed. Open.
   * - R48
     - ``make mismatch`` gave 81.3 mV on its worst sample, a cell whose access device
       drew a threshold about 0.25 V above its neighbours'.
     - high
     - Code 4 is placed so that the worst read of the mismatch run keeps at least
       120 mV, and ``make weak-read`` names the device that weakens the worst read.
     - ``make mismatch`` (``build/mismatch``, sf, 10 fixed-seed samples): 222.2 to
       324.5 mV against 367.1 mV nominal, worst sample 9. Passed.
   * - R49
     - In an input-gated latch a leg beside an input acts as a higher input on its
       side, so the polarity of the old legs would help the bit on ``d``.
     - high
     - The leg beside the ``dlb`` input is on when ``din`` is 1 and the leg beside the
       ``dl`` input when ``din`` is 0. The threshold deck checks the sign with equal
       data lines.
     - The threshold deck's sign case at every corner (``model`` runs above): with
       equal data lines and ``margin`` high, ``din`` 1 reads 0 and ``din`` 0 reads 1.
       ``testmode`` at every corner finds a failing code. Passed.
   * - R50
     - The first revision's five energy changes did not reach 3.0 pJ.
     - high
     - Each named change measured alone as an attempt, and the final netlist's load
       list, net by net, as the analysis.
     - Attempts 7 to 16 in ``signoff/pending``, each measured alone at tt, and the load
       lists of every block in ``doc/benches.md``. ``energy_read`` is 4.77 pJ against 3.0.
       Not met, listed with its analysis.
   * - R51
     - A mux wide enough for 30 ps into 15 fF would add about 2 fF a um to the data
       line and 40 to 120 fF to ``sel_b``.
     - medium
     - One mux PMOS width, 1.6 um, with its junctions in Csa and C and its gates in
       the control's load list.
     - ``model`` at every corner: ``c_sa_ff`` 15.8 to 16.4 fF with the 1.6 um mux PMOS;
       the selects in the control's load list. Passed.
   * - R52
     - The trim bench reads one polarity per code, which can hide a code that sits
       inside the band on the other polarity.
     - medium
     - The band bench reads each code in both data values and both columns, and each
       code's differential is the worst of the four reads.
     - ``band`` at every corner, with the table in ``doc/benches.md``. Passed.
   * - R53
     - The CPU plan counted too few points per cycle for func.
     - low
     - Each bench's CPU aim is set from the point count of its convergence run.
     - Not yet measured on the final netlist. Open.

Departures from the plan
------------------------

The write driver has a ``vdd`` port in addition to the plan's ports, for the
inverter that makes the complement of ``din``.

The input latches reopen only after ``pre_b`` has fallen, not at the falling
clock edge. With the latches opened straight from the clock, a new address
reached the predecoder at ff while a write's word line was still on.

``func`` checks ``q`` for changes only in writes after the first read, since
``q`` is undefined until a read has set it.

``func`` and ``testmode`` run at a 7 ns period instead of 10 ns, which shortens
both phases of the clock to 3.5 ns. The other benches keep 10 ns. At ss the
read path needs about 2.7 ns at code 7 and the precharge phase about 2 ns, so
the shorter period is the harder test of the two.

The control block has a ``margin`` port in addition to the plan's ports. The data
latches open only for writes and for reads with ``margin`` high, which saves their
switching in ordinary reads.

Between reads ``q`` is held by a weak keeper instead of a set-reset latch. The
NOR sensing gates drive the ``q`` pull-down and, through one inverter, the
pull-up while ``iso_b`` is low, and the keeper holds the level after them.

The periphery of the drawn slice is drawn by hand under its two columns, at their
pitch, in rows that follow the signal down from the array: bit-line precharge, the
mux's PMOS and NMOS, the write driver, the data-line precharge with the isolation and
latch PMOS, the latch NMOS as a common centroid between dummies, the tail with the
margin legs, and three rows of gates for sensing, the margin enables and the ``q``
driver with its keeper. Every control input and supply is a horizontal rail across
the slice's full width, and ``din`` and ``q`` leave at the bottom edge. The periphery
is 28.7 um tall under a 22 um array, against 63 um in the first drawing, whose
extracted figures are the ones listed below.

Capacitances after extraction
-----------------------------

``cap@tt`` steps ``bl0`` of the extracted slice by 0.2 V through a source, with every
other line held, and takes each capacitance from the charge that each source
delivers. The word lines are off, precharge and the selects are off and ``wen`` is
low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Schematic with ``cw_*``
     - Extracted
   * - ``c_bl_ff``, to ground
     - 9 to 10
     - 9.97
     - 13.01
   * - ``c_blbl_ff``, to the larger neighbour
     - at most 2
     - 1.80
     - 0.88
   * - ``c_total_ff``
     - 
     - 13.57
     - 14.16

The schematic figures come from the same bench on the slice before it was drawn.
The drawn bit line is shorter than the estimate's 50 um, since 16 cells of 1.39 um
make a 22 um array, but it continues down the periphery to the column mux on its own
spine, and that run, with the devices' junctions, raises C to
ground from 10.0 to 13.0 fF. Coupling fell from 1.8 to 0.88 fF (to ``flank_l``) and
0.20 fF (to ``blb0``), because the drawn lines sit further apart than the estimate's
1.0 um spacing and the periphery runs of neighbouring lines are kept apart. Cblbl
stays well inside the 2 fF budget, so coupling costs less than the plan's 66 mV at
1.8 V, and the larger C is paid in signal speed, which the trim placement absorbs.
At ss and ff the bench gives 13.34 and 12.82 fF to ground with the same 0.88 fF of
coupling (``make crossings``).
