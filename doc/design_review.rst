Design review
=============

The plan was read by reviewers who had no part in it, against the requirements alone. Each fault below came with a
worked case. The table gives the fix as built and the bench figure that covers it. A case that a later part must cover
names that part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR-1
     - A dvdd-level gate cannot steer a pass gate that sits at 1.3 to 1.4 V, so the sink calibration path stays open
       and the trim runs to 0.
     - Blocks binding rows
     - Ten level shifters to avdd and fifteen to VH deliver both polarities. The sink steering switches are NMOS
       devices gated at avdd, which sit 1.77 V above the selected MSB gate at ss_cold (``sink_dc`` figure
       ``steer_margin_v``). Their overdrive itself is not printed yet.
     - ``sink_dc`` and ``sink_step`` with the controls through kit buffers and shifters, printing the selected gate
       voltage; ``system`` at tt.
   * - DR-2
     - Equal overdrive gives every branch the same loop gain but the LSB loop crosses near 200 MHz, above its
       sense-node pole, so its phase margin is negative.
     - Blocks loop stability and code-1 settling
     - Each smaller branch's pass gate is padded to about the MSB's capacitance, so all loops cross near the same
       frequency, with the sense-node pole at least three times higher.
     - ``sink_loop`` and ``source_loop`` print each branch's margin and unity-gain frequency; the step benches run
       code 1.
   * - DR-3
     - The SAR keeps a bit while the source is at most the sink, so the search truncates and the residual is
       one-sided, up to a whole step.
     - Minor
     - A half-step current (3.2 uA, a copy of Iref) is drawn from the calibration node during the search only, so
       the search rounds.
     - ``system`` prints the signed residual (``mismatch_signed_pct``). The ``logic`` bench sweeps the untrimmed
       mismatch over the correctable range in 0.05% steps with comparator offsets of 0 and +-15 mV, through the
       control and the model (row ``logic_bench``). With no offset the residual spans -0.139% to +0.125%, not
       +-0.125%, because the half-step current is fixed while the trim step grows towards trim 0.
   * - DR-4
     - The CPU time of the plan ignored the locked samples and would exceed 30 minutes on 8 cores.
     - Eats the CI time aim
     - The system run is about 335 us, the 256 codes are stepped with ``alter`` in one session, and the fault is
       aimed at the short ``sink_dc`` bench.
     - The README records the CPU minutes per bench from the CI run's report.
   * - DR-5
     - With VH at 0 V and the electrode return up, the source drains forward-bias into their well, so the first
       pulses start from a charged Cdl.
     - Blocks function rows
     - Benches ramp the electrode return with VH, and the datasheet states that VH stays up whenever an electrode
       is connected.
     - ``system`` prints V(Cdl) at reset release (``cdl_release_mv``); ``powerup`` ramps the return with VH.
   * - DR-6
     - A cross-coupled shifter keeps its state when dvdd falls, so a full-scale anodic phase keeps flowing, and the
       shifters start at random at power-up.
     - Blocks the power-up requirement
     - ``supply_monitor`` raises ``hold_avdd`` and ``hold_vh``, which force every shifter off and every gate clamp
       on while a supply is missing.
     - ``powerup`` over six ramp orders and a 20 us dvdd dropout, row ``powerup_leakage``.
   * - DR-7
     - An anodic full-scale phase from a 2.5 V return ends above the source's compliance at VH = 4.5 V.
     - Eats the source headroom
     - The electrode returns to 2.25 V and pulses are cathodic first.
     - ``system`` and ``source_step`` print the peak V(isrc).
   * - DR-8
     - One ohm of strap outside the Kelvin point of the 156 Ohm MSB takes the whole DNL limit, and a
       capacitance-only extraction cannot see it.
     - Binding DNL rows fail on silicon
     - Straps are budgeted at 0.1% of each sense resistance, scaled by 2^k, and the schematic carries them until the
       layout exists.
     - The planted fault raises the MSB bottom strap and ``sink_dc`` catches it. The layout's strap report comes
       with the drawn sink array.
   * - DR-9
     - A uniform OTA offset line gives about 1.3 LSB of DNL sigma at the major carry, so many parts are
       non-monotonic.
     - Stretch rows fail
     - Not met as planned. Input pairs large enough for 0.4 mV of offset sigma cost the branch loops most of their
       phase margin, so the sink's bits 5 to 7 use 1000 um2 devices (about 1 mV sigma) and the source's use the
       same small pair as its low bits, until the OTAs are reworked.
     - ``sink_dc`` and ``source_dc`` print ``msb_error_lsb`` beside the stretch DNL rows under mismatch.
   * - DR-10
     - The source's padded PMOS gate swings further than the sink's before current flows, so the anodic phase
       loses edge charge that no budget held.
     - Eats the balance margin
     - The balance budget holds 0.25% for edge charge, and the on edges of both arrays are matched.
     - ``system`` prints each phase's charge and each array's on-edge delay.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R2-1
     - A 500 kOhm trimmed string fed by 0.4 uA cannot settle within a SAR step, and each pulse start kicks the tap
       by about 0.3 pC, costing about 1.25% of a phase's charge.
     - Blocks calibration and balance
     - The trimmed string carries a 10 uA copy of Iref through about 20 kOhm, with 50 Ohm steps and 20 pF of
       decoupling to VH, so the tap settles within a step and the kick at a pulse start is absorbed.
     - ``system`` prints the calibrated mismatch and the balance of the full-scale pulse. A bench of its own for the
       tap's settling after a trial bit is not built yet.
   * - R2-2
     - If the pulse enables were registered at 1 MHz, an off edge could wait almost a clock period and two equal
       phases could differ by a period.
     - Blocks settling off and balance
     - After done, ``sink_on`` and ``src_on`` gate the code into the enables without a register.
     - ``system`` places the pulse edges 0.37 us away from the clock edges and measures delays from the pins.
   * - R2-3
     - After a dvdd dropout the flip-flops hold random states, so the control could come up done with a false trim.
     - Blocks calibration at every start-up
     - ``supply_monitor`` drives ``supply_ok``, which resets the control asynchronously, so it calibrates again.
     - ``powerup`` row ``powerup_recalibration``. Icarus keeps its state without a supply, so the bench shows the
       restart by the reset and not a scrambled state.
   * - R2-4
     - With VH missing, the calibration could run and finish with trim 63, and nothing would repeat it.
     - Blocks calibration
     - ``supply_monitor`` watches VH, raises ``hold_avdd`` and holds the control in reset until VH is valid.
     - ``powerup`` row ``powerup_early_calibration``, with avdd and dvdd up 70 us before VH.

Third review
------------

The first landing was read netlist by netlist, its benches and figure scripts were read and their tests mutated,
and one branch was simulated alone with the kit's mismatch. The table gives the fix as built and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R3-1
     - At a code-255 on edge the sink OTAs' tail nodes kicked vref_sink from 199.7 to 225.6 mV and the sink current
       overshot 14.5%. Larger source input pairs would kick the 20 kOhm trim tap the same way.
     - Blocks the offset rework
     - ``vref_buffer`` drives the sink OTAs' inputs from the string tap, and ``vref_follower`` drives the source
       OTAs' inputs from the trim tap. Each offset is common to its array (buffer 3 sigma 1.5 mV over 20 samples).
       The folded OTAs then wound up at the on edge: the sink's fold sinks now carry more than the tail current,
       the source folds have clamps released by a copy of their cascode, and sink bits 0 and 1 have a quarter of
       the input pair against their extracted sense-node wiring.
     - ``sink_step`` and ``source_step`` print ``overshoot_pct`` and ``vref_kick_mv``; rows ``sink_overshoot``
       (extracted) and ``source_overshoot`` at 5%, and ``vref_buffer_offset_mc``.
   * - R3-2
     - The sink OTA had 1.17 mV of offset sigma in bits 5 to 7 and the source OTA about 1.5 mV, against 0.4 mV.
     - Stretch rows fail, binding DNL at risk
     - Bits 5 to 7 of both arrays use folded cascodes (``ota_sink_folded``, ``ota_source_folded``) whose large input
       pairs and long current sinks sit outside the signal path. Their pads are wider, for loop margin. The sink's
       fold sinks carry more than the tail, so its folds hold their level, and the source's fold clamps are
       released by a copy of the cascode, so they stay off in operation at ff_hot.
     - ``sink_dc`` and ``source_dc`` print ``msb_error_lsb`` beside the stretch rows; ``make mismatch-record`` runs
       20 samples at tt outside CI (``doc/mismatch-record.md``).
   * - R3-3
     - The sink/source reference ratio had 1.8% sigma, and ff_hot sat 3.7% off before trim.
     - Binding calibrated mismatch at risk
     - One degenerated NMOS copy with a cascode replaces the NMOS-PMOS-NMOS chain, and the cascode under the trim
       string sits in an isolated p-well, which removed the 0.27 uA body leakage behind the ff_hot drift.
     - ``reference_check`` prints ``ratio_error_pct`` (row ``reference_ratio``, 20-sample record); ``system`` prints
       ``trim_margin_codes``, rows ``trim_margin`` and ``trim_margin_mc`` at 8 codes.
   * - R3-4
     - The half-step current was 2.9 uA, not 3.2 uA.
     - Minor
     - The half-step current is a degenerated copy of its own.
     - ``reference_check`` row ``half_step_current`` (3.2 uA within 3%); ``system`` prints ``half_step_ua``.
   * - R3-5
     - ``powerup_recalibration`` could not fail for a monitor fault, because the bench's reset followed dvdd.
     - Row cannot fail
     - The supply benches hold ``rst_n`` from a bench level, and the dropout bench dips dvdd to 1.05 V and requires
       ``done`` before each dropout.
     - ``dropout`` row ``dropout_recalibration`` (2 restarts).
   * - R3-6
     - ``powerup_early_calibration`` could not be nonzero, because dvdd was never up 50 us with a supply missing.
     - Row cannot fail
     - ``powerup_late`` holds avdd and then vh 62 us late with the other supplies up and reset released.
     - Rows ``late_supply_early_calibration``, ``late_supply_calibration``, ``monitor_false_ok`` and the two hold
       level rows on ``supply_monitor_check``.
   * - R3-7
     - The 1 us leakage allowance starts at the supply's minimum, so slow holds passed.
     - Safety row weaker than it reads
     - The monitor's dropout response has a row of its own. The avdd and vh detectors were later made faster,
       because with every supply collapsing over 4 us the arrays stopped only 0.96 us after the first supply left
       its range (ss_cold), against the 1 us allowance; they now stop within 0.27 to 0.43 us.
     - Row ``monitor_dropout_hold`` at 0.3 us; ``powerup_late`` reads the collapse (row ``late_supply_leakage``).
   * - R3-8
     - ``sink_dc`` and the loop benches kept the transient fallback for operating points.
     - Figures can be silently wrong
     - Every dc and loop bench deselects it with ``optran``. Both dc benches read their codes from one Gray-coded
       transient that fails on any hold still moving by 0.02 LSB, so no code comes from an operating point.
     - ``sink_dc``, ``source_dc``, ``sink_loop``, ``source_loop``.
   * - R3-9
     - The calibration pass-gate loops were never broken.
     - Stability of the calibrated state unshown
     - The loop benches hold both arrays, the reference and the calibration sensor, and break every output and
       calibration pass gate with both arrays on the calibration node.
     - ``sink_loop`` and ``source_loop`` print ``pm_outK_deg`` and ``pm_calK_deg``; the least of 16 is judged.
   * - R3-10
     - Compliance used the two end points only.
     - Row weaker than it reads
     - (max - min)/min over five output levels.
     - ``sink_dc``, ``source_dc``.
   * - R3-11
     - Mismatch was divided by the constant 2.55 mA.
     - Row weaker than it reads
     - Divided by the sink full scale of the same run (``isink_fs_ma``).
     - ``system``.
   * - R3-12
     - The file paths of ``settle`` and ``leak`` were untested.
     - Tests could not catch a factor of 2
     - Both read their columns by name; known-answer file tests cover each supply dropped in turn with the current in
       either output, a NaN row, overshoot and kick, and a DNL file.
     - ``tests/test_measure.py``.
   * - R3-13
     - ``cal_sensor_check`` had no array drains and ``supply_monitor_check`` loaded ``hold_vh`` with 100 fF.
     - Block checks on the wrong load
     - Both arrays hang on the calibration node with the reference; the holds drive 10 and 15 shifters and
       ``supply_ok`` a kit buffer.
     - ``cal_sensor_check``, ``supply_monitor_check``.
   * - R3-14
     - ``make crossings`` had no recipe.
     - The crossings looked run
     - ``make crossings`` runs each block's shortest bench at four crossings from
       ``crossings/initbalancedac_crossings.toml``.
     - ``doc/crossings.md``.
   * - R3-15
     - With avdd lost in a cathodic phase the padded sink gates kept their charge and the sink kept drawing current.
     - DC into tissue
     - Every sink pass gate has a clamp driven by ``hold_vh``.
     - ``dropout`` row ``dropout_leakage``.
   * - R3-16
     - Reworked OTAs could move one array's on edge and not the other's.
     - Function rows at risk
     - The folded bits of both arrays carry wider pads for loop margin, so both arrays' edges slow alike: 29 ns apart
       at tt, 47 ns at ss_cold, 21 ns at ff_hot.
     - ``system`` row ``edge_matching`` at 100 ns.
   * - R3-17
     - With the drawn block, the model, the logic, the flow and four fault reruns CI would reach 180 to 210 CPU
       minutes.
     - CI refused on a small machine
     - KLU, the supply bench split three ways, faults on short benches, the sink codes from one Gray-coded
       transient, 5 us holds in both dc benches, the system clock stopped after calibration, a sine clock in the
       supply benches, and a model bench that fits from two short transients. The clean-clone run of 306ff14, with
       the model, logic and flow benches and four faults, took 22 minutes and 143 CPU minutes on 8 cores (347 and
       then 165 before), inside both aims.
     - The README's run-time table.
   * - R3-18
     - The logic bench swept mismatches from -8%, beyond the correctable -7.19%, so it would fail by construction.
     - Bench wrong by design
     - The sweep runs over the correctable range, -7.15% to +8.65%, and mismatches beyond either end must end at
       trim 63 or 0.
     - ``logic`` row ``logic_bench``.
   * - R3-19
     - d_cosim dropped the ``src_on`` change of a pulse pair with no gap at ss_cold.
     - Bench figures silently wrong
     - d_cosim's delay is 0.1 ns in the system bench, below the bridges' 1 ns. The supply benches, which have no
       close pin edges, use 10 ns, because shorter delays gave Icarus time reversals while a supply moved (3 ns
       still did at ff_hot once the supply monitor was made faster).
     - ``system`` runs a no-gap pair and row ``harness_edges``; ``dropout`` row ``dropout_harness_edges``. With the
       old 1 ns delay the same ss_cold run counts 2 errors.
   * - R3-20
     - ``make system`` also ran the five mismatch samples.
     - A newcomer waits 10 to 40 minutes
     - ``make system`` runs the typical corner alone.
     - The README's quick start.

Fourth review
-------------

The landing that closed every row was run again from a clean clone and read by four readers, each hunting one kind
of fault. The cases below are the ones in the analog core and its drawn array. The table gives the fix as built and
what covers it. Figures named "schematic" come from ``signoff sim`` runs on the schematic of the sink array, the
others from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R4-1
     - The symmetrical OTA of bits 0 to 4 ran its output mirror 0.8 V away from its reference device, so those
       bits delivered +0.35 to +0.54% above their weight on the sink and +0.74 to +0.82% on the source, and the DNL
       dipped at every multiple of 32.
     - Eats DNL and mid-code margin
     - The mirror is cascoded on both arrays. On the sink two PMOS cascodes (w=12, l=1) take their gates from a
       res_high_po level shift below the mirror gate, which also sets the turn device's drain near its loads'
       level. The source OTA has the mirror image and a PMOS lift that places its turn device. At tt every branch
       is within 0.04% of its weight on both arrays (sink +0.015 to +0.028% on the schematic, source -0.013 to
       +0.036%, commit a8069d3). Outside tt the source's bits 0 to 4 read -0.13 to -0.17% at ss_cold and +0.07 to
       +0.18% at ff_hot, because its turn device's drain is placed from vss while its reference sits below VH;
       the sink stays within 0.082% (0.016% at tt, clean-clone run of dac0dcd, extracted sink with the
       shorter folded-OTA mirror and the per-unit return lanes).
     - ``sink_dc`` and ``source_dc`` print ``branch_error0_pct`` to ``branch_error7_pct`` and ``inl_max_lsb``;
       rows ``sink_branch_error`` and ``source_branch_error`` at 0.1% at tt.
   * - R4-2
     - Only the marked straps of the drawn array are resistors in the extracted netlist; the bottom tracks and
       spines between each sense resistor and its strap (0.09 to 0.45 Ohm at the MSB's scale) are not.
     - Extracted DNL omits a known error
     - Each of the 31 parallel units, and the last unit of each series chain, returns to the star bar through a
       marked lane of its own (0.92 Ohm at its electrical width, the kit narrowing metal resistors by 0.025 to
       0.039 um), so R x 2^k is equal by construction and the MSB's path is 57 mOhm. The series chains of bits 0
       to 2 sit as serpentines in the middle row, which removes 25 to 157 Ohm of unmarked links. The force
       current of bits 4 to 7 climbed a spine past the Kelvin tap, about 0.16 to 0.26% light; each unit's top now
       reaches its OTA input through an equal 1 kOhm res_high_po, so the tap is the mean of the unit tops and
       carries no current. The star bar, the via stacks and the force wiring stay unmarked (star bar about 50 to
       80 uV at full scale, estimated from the geometry). Extracted at tt, commit af1f16f: largest branch error
       0.016%, DNL -0.0024 LSB.
     - ``tests/test_layout.py`` sums each bit's whole path from the units' top to ``vss_sense`` from the extracted
       netlist, checks one lane a unit and one Kelvin resistor a unit; the planted fault narrows the MSB's
       top-row lanes and is caught as OVER.
   * - R4-3
     - The array had one vss port, and the reference string returned to vss elsewhere, so 0.1 Ohm of shared
       return moved vref_sink by 0.26 mV at full scale.
     - Fails at a design review
     - The array's star bar is its ``vss_sense`` port, and a marked met3 tie (0.18 Ohm) carries the array's
       current on to ``vss``. The reference subcircuit has a ``vss_sense`` port for its fixed string and its
       decoupling, and the top level ties the two. With 0.2 Ohm in the array's vss lead, ``sink_dc`` at tt moved
       full scale by -0.0008% and the end-point INL by at most 0.0005 LSB (extracted, commit f190560).
     - ``sink_dc`` parameter ``r_vss_lead``; ``inl_max_lsb`` in ``sink_dc`` and ``source_dc``.
   * - R4-4
     - Loop gain was shown with the output near 1.23 V only.
     - Stability unshown at the range ends
     - ``sink_loop_range`` and ``source_loop_range`` hold the output 0.8 V and 4.5 V from its own rail through an
       inductor to a bench level, so the loops still see the electrode model, and break the eight output loops
       as ``sink_loop`` and ``source_loop`` do. To keep them cheap they hold one array and the reference alone
       (the calibration loops do not move with the output level), which took one run from about 150 s to 100 s
       on the sink and from 200 s to 80 s on the source at ss_cold with the same margins within 0.001 deg, and
       they run at ss_cold and ff_hot. In the clean-clone run of b8c4c05 the least margins were 56.1 and 55.5 deg
       (sink, ss_cold and ff_hot) and 57.4 and 59.3 deg (source); at tt, run once outside CI before the MSB pads
       grew, they were 54.5 and 58.4 deg.
     - Rows ``sink_loop_range_stability`` and ``source_loop_range_stability`` at 45 deg, both ends, ss_cold and
       ff_hot.
   * - R4-6
     - ``vref_follower`` had 42.8 deg of phase margin at ff_hot and ``vref_buffer`` 47.4 deg, and no row showed
       either.
     - Breaks a requirement
     - ``reference_loop`` breaks both loops at a met1 strap with both arrays at code 255: the follower at its
       feedback gate, the buffer at its output, because vref_sink also closes a loop through the sink currents and
       the sense ground that its string returns to. The output stages were the slow pole: the buffer's now
       carries 80 uA instead of 50 uA and the follower's 80 uA instead of 40 uA. In the clean-clone run of
       b8c4c05 the buffer had 56.8 to 64.6 deg and the follower 58.1 to 64.5 deg over the three corners.
     - Rows ``vref_buffer_stability`` at 45 deg and ``vref_follower_stability`` at 55 deg.
   * - R4-8
     - The trim string's 50 Ohm steps were res_high_po l = 0.48 um, below the kit's 0.50 um.
     - Cannot be drawn
     - The generator writes l = 0.50 um (50.6 Ohm a step in the kit's model at 37 C, 58% of it head resistance).
       The cell says that the heads carry most of each step, and that the kit models them without a temperature
       coefficient.
     - ``tests/test_generated.py``; ``reference_check`` rows ``half_step_current`` and ``reference_ratio``.
   * - R4-12
     - The crossings record predated both OTA reworks, and three step cases missed or tailed at the crossings.
     - Row missed at a crossing; record stale
     - ``make crossings`` was run at 00e58e2; it now runs in parallel and names its commit in its log. Both
       code-128 overshoots came from the MSB's folded OTA winding up while its gate slews. The sink's MSB pad grew
       from 35.90 to 39.10 um a side and the source's from 31.25 to 35 um, which gave 3.30% and 1.13%. The
       fast-hot tail was a fault, not slow settling: the folded OTAs' mirror clamp, fixed above vss, conducted in
       operation at avdd 3.0 V and 85 C, and the sink delivered 2.173 mA at code 255. The rerun found one more
       miss from the same clamp, the sink's code-128 overshoot with low capacitors and the highest supplies
       (5.60%). The mirror is now l = 7 um and the clamp is gone: 2.545 mA and 0.04% (extracted, commit 045e00c).
       ``make crossings`` at 8865ddf then held all 80 rows at every crossing.
     - Rows ``sink_overshoot_cold_high`` and ``sink_full_scale_hot_low`` (main configuration, at ss_cold and
       ff_hot with the crossing's supplies) and ``source_overshoot_passive_low`` and
       ``sink_overshoot_passive_low_high_supplies`` (``signoff/crossings.toml``, whose corner the main
       configuration cannot reach through parameters).
   * - R4-18
     - The layout fault was caught by the layout script checking the coordinates that it had been given.
     - Fault caught for the wrong reason
     - ``tests/test_layout.py`` draws the array, runs ``signoff extract`` and reads the metal resistors' w and l
       from the extracted netlist, solves each branch's metal resistance from ``top<k>`` to ``vss_sense``, and
       holds R x 2^k within 20% of the median and the MSB within 0.15 Ohm (18.05 Ohm x 2^k and 0.141 Ohm today).
       The planted fault narrows the MSB strap in the layout and the schematic alike, because a strap drawn
       differently from its schematic line already stops the extraction.
     - ``sink_array`` fault ``msb_strap_narrow_layout``, caught as OVER.
   * - Run time
     - The main configuration took 143 to 213 CPU minutes in clean-clone runs, against 150 that a 2-core machine
       needs.
     - CI refused on a small machine
     - Not met. The loop benches save only their gain nodes (eight runs at once had run out of memory), the range
       benches hold one array, and the extracted array has 558 transistors instead of 659. A looser step control
       in the supply benches was tried and taken back. The clean-clone run of b8c4c05 took 232 CPU minutes.
     - ``signoff/pending`` row ``ci:cpu_minutes``; the README's run-time table.
