Design review
=============

The plan of sram32x8 was reviewed before design work by reviewers who had only
the specification and the plan. Each finding below was worked as a concrete
failing case, and the plan was fixed before the circuits were drawn up. A second
reading of the plan later added the cases S1 and S2. The last column says which
run covers the finding and whether that run has passed on the netlists in
``ip/``; runs are named as ``bench@corner`` of ``signoff run
signoff/sram32x8.toml`` or ``signoff sim``, and every figure is from the
schematic unless it says otherwise.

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
     - ``func`` at every corner: its second pass reads each word right after a
       write of the inverse in every slice. Passed: ``func`` reads 0 errors at tt, ss, ff, sf and fs. The slice check by itself put ``dl``, ``dlb`` and the latch nodes within 0.32 mV of vdd at every corner (a hand deck, outside CI).
   * - R2
     - A NAND2 per row left rows ``r``, ``r+4``, ``r+8`` and ``r+12`` rising
       together, which a checkerboard cannot see.
     - high
     - A NAND3 per row on one line of each 2-to-4 group and ``wl_en``
       (``ip/predecoder.sp``).
     - ``func`` order (checkerboard ascending, then ascending read and write of
       the inverse, then read all). Passed at every corner.
   * - R3
     - Nothing ended the word line in a read, so every discharging line emptied
       and read energy rose to about 1.1 pJ for the bit lines alone.
     - medium
     - ``sae`` returns to the control block and ends ``wl_en`` in a read. The trim
       bench takes t50 from the code-7 read.
     - ``energy@tt``, and ``access`` prints ``wl_fall_after_sae_ns`` and
       ``v_bl_min``. Not met: ``energy@tt`` gives 4.22 pJ, and ``access@ss`` shows the word line falling 0.59 ns after ``sae`` with the bit lines of the read discharged to 0 V, because ``sae`` at the default code comes late.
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
     - ``func`` counts any change of ``q`` during a write after the first read
       as an error, at every corner. Passed: no ``q`` change in any write at every corner.
   * - R6
     - A weak leg plus binary legs cannot reach 7/3 between codes, so code 0
       lands after the word line's half swing or code 7 after ``clk`` falls.
     - high
     - A delay line of current-starved segments worth 1, 2 and 4 steps, each
       bypassed by one trim bit, so the delay is base plus code times step.
       ``start`` is a NOR on the first clock stage, so code 0 comes before t50.
     - ``trim`` at every corner and ``testmode@ss``. ``trim`` passed at every corner: monotonic, slowest ratio at least 1.33 (sf), code 0 at least 37 ps before t50 (ff). ``testmode@ss`` passed: code 3 reported, code 1 fails again.
   * - R7
     - With no mismatch, code 0 at ff and fs still reads correctly, so the search
       finds no failing code.
     - high
     - The ``margin`` pin switches one of two mirrored 0.6/0.25 um legs, each through a
       0.6 um switch on its drain side and beside one latch NMOS, chosen by the latched
       ``d`` bit, an imbalance of about 57 mV at tt against the bit on ``d``.
     - ``testmode`` at every corner with the failing code read twice.
       ``trim`` puts code 0 at 2.6 mV at most against a built-in offset of 33.5 mV (ss, -40 C) to 85 mV (ff) from the slice deck. ``testmode`` passed at every corner: code 3 reported with no read error, and code 1 fails again with ``margin`` high.
   * - R8
     - If code 6 fails, the saturated guard step reports 7 and looks like a part
       that failed at 5.
     - medium
     - The controller reports ``fail_code`` and the flags ``none_failed``,
       ``guard_lost`` and ``all_failed``.
     - The controller's own Icarus run of the four cases (code 3, none, code 7
       and code 6 failing) passed outside CI. The ``logic`` bench around the model
       is not built yet and is listed in ``signoff/pending``.
   * - R9
     - A planted model fault on the access device cannot fail ``model_march``.
     - medium
     - The model fault moves to the delay line: its 4-step mux tied to bypass.
     - Not built yet (listed in ``signoff/pending``).
   * - R10
     - The plan's C and Vmax were off; C from junctions is 9 to 10 fF.
     - medium
     - The default code is placed for at least 220 mV of Vsig; Cblbl is held at
       1.8 fF a neighbour by spacing.
     - ``diff`` at every corner, and the capacitance bench ``cap`` on the
       extracted slice, which prints ``c_bl_ff``, ``c_blbl_ff`` and ``c_total_ff``.
       RESULT_R10
   * - R11
     - ngspice caps its step at the ``.tran`` step, so ``func`` would pass CI's
       30-minute aim.
     - medium
     - Every deck sets a maximum step of 50 ps and the KLU solver; CPU times are
       in ``doc/benches.md``. func still took 37 minutes of CPU at tt at 10 ns,
       so func and testmode now run at a 7 ns period, as the plan allows.
     - ``func@ss`` CPU time, recorded in ``doc/benches.md``. RESULT_R11
   * - R12
     - Seven sized stages put access at 2.6 to 3.1 ns at ss.
     - low
     - ``wl_en`` runs in parallel with ``pre_b``; NAND3 and drivers are sized.
     - ``access@ss`` at -40 and 85 C. RESULT_R12
   * - S1
     - The margin imbalance sits on one fixed side, so a slice that is weak only
       for zeros passes the search at a code where it misreads in normal use.
     - medium
     - Open. The fix needs an imbalance on each side and a second margin pin
       chosen by the expected word, which changes the pins; it waits for its own
       review of the architecture.
     - Listed in ``signoff/pending`` as ``margin-polarity``.
   * - S2
     - Both test-mode rows pass when no code passes (``all_failed``) or when the
       guard step is lost.
     - high
     - The testmode bench reports ``errors_at_code`` as 255 unless ``done`` is
       high, all three flags are low and ``code`` equals ``fail_code + 2``. The
       stripe's own read errors are printed apart as ``stripe_errors``.
     - ``tests/test_measure.py`` decodes both cases; ``testmode`` at every corner.
       Passed: ``errors_at_code`` is 0 at every corner, with ``done`` high and no flag.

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
