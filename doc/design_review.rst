Design review
=============

The plan was reviewed before any circuit existed, by hand calculation and short scripts of its arithmetic, and again
later from the specification alone. Each finding below held for the plan, and the plan carries its fix. The last column
names the test or run that covers it, and says where that test is not built or not run yet. Open items also stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The dither bit changes on the rising clock edge while stage 2 is still sampling the stage-1 residue, which moves
       the residue by about 1 mV a side and biases the gain estimate by +1% to -3%.
     - Serious
     - ``dac_switches`` passes r through a latch that is transparent only in phi1, so r is frozen from
       the end of phi1 until stage 2 has sampled.
     - The stage-1 gain deck of ``adc_ramp`` measures the dither step with r toggling every conversion and with r held,
       four conversions of each kind, each triple of previous, own and next r once. Project row ``dither_step_toggle``,
       at most 0.05%, met at every corner (0.0034% worst, signoff run of 2026-12-22 on commit 45fc0bb).
   * - A steady input quantises the same way for both signs of r, so the gain estimate is biased by up to 2%.
     - Serious
     - A correlation window updates the estimate only if the dither-free back-end code took at least 16 distinct values
       for each sign of r.
     - Logic cases ``zero``, ``dc_threshold`` and ``ramp`` of ``model/cases.py``, each through the converter model, the
       bit-exact model and the RTL in the ``logic`` bench in CI: the zero and the DC windows keep the previous
       estimate and the ramp's window is accepted, in the model and in the RTL alike. Run.
   * - An input parked on one value for all but a short burst still passes the 16-value test, so a biased estimate
       (2% against the 0.3% limit) is loaded.
     - Serious
     - A window is also rejected when one dither-free value holds more than 1/32 of the conversions of either sign.
     - Logic case ``parked`` (0.5 LSB for all but 2,000 conversions of a window) in the ``logic`` bench, kept out, and
       ``share_edge`` (one value at exactly the limit, then one conversion over). The limit is now 1/8, see the finding
       on the busy test against a sine. Run.
   * - Over-range conversions (past about 118% of full scale) no longer depend on r and pull the estimate towards zero.
     - Serious
     - Conversions whose corrected code lies outside the 10-bit range are neither accumulated nor counted.
     - Logic case ``over_range_burst``: a whole 2^22-conversion window in which a -1 dBFS sine is scaled to 1.25 of
       full scale for an eighth of the window, through the model and the RTL in the ``logic`` bench. The window is
       accepted and its estimate is 0.99030 against 0.990 for the units' path. Run.
   * - The corrected code wraps at and beyond full scale, so +0.52 V reads as a large negative code.
     - Serious
     - The output is clamped and ``over_range`` is set.
     - Logic case ``clamp`` at +0.50 V, +0.52 V, -0.51 V, 0 V and -0.50 V in the ``logic`` bench: the codes are clamped
       at 4095 and 0 and ``over_range`` is set past full scale. Run.
   * - Comparator offset is largest at the outer taps (0.366 V and 0.834 V), where an NMOS input is near cut-off.
     - Serious
     - The comparator is sized at the outer tap pair for a 3.0 mV target.
     - ``comparator_offset`` at the outer taps with 30 mismatch samples a corner, and project row
       ``comparator_decision`` on the time to decide 1 mV there.
   * - Rounding the corrected code to whole LSBs costs about 3 dB of SNDR at a gain of 0.98.
     - Serious
     - The corrected code keeps 2 fraction bits.
     - ``tests/test_model.py``: with ideal stages at a gain of 0.98 the corrected SNDR of a -1 dBFS sine lies within
       0.5 dB of the 1.00 case, and the uncorrected one at least 3 dB below. Logic cases ``gain_098`` and ``gain_100``
       in the ``logic`` bench. Run.
   * - The estimate measures the dither cell, while the correction needs the units' path. A 40 fF cell would leave 0.3%
       at only 2 sigma.
     - Serious
     - The base cell is 120 fF (80 um2), every base cell its own instance, so the mismatch is drawn per cell.
     - ``gain_estimate`` at every corner in CI, with both arrays drawn from a fixed mismatch seed in the ``model`` bench,
       against the units' path. The 100-seed sweep is ``make model-seeds`` (``tools/model_seeds.py``), outside CI.
       ``make model-seeds`` on the model folders of the CI run of 2026-12-22 on commit 9b17e77, 100 seeds a corner:
       no seed over 0.3% at any corner, largest 0.204% (slow_hot), sigma 0.071% to 0.074%, mean -0.017% to
       -0.071%. Run.
   * - Incomplete settling is a gain loss that a model computing the gain from A and C does not see.
     - Serious
     - Tau at most 27 ns at the slow corners, and the model takes A from the OTA's open-loop transfer over the residue
       range.
     - ``mdac1_settling`` at every corner, and ``model_gain`` at every corner in CI. The model prints the settling loss
       that it leaves out (``settling_loss_pct``, from the loaded bandwidth). Met at every corner in the CI run of
       2026-12-22 on commit 9b17e77, 0.173% worst (slow_hot), with a settling loss below 1e-5% from a tau of 9.5 to
       19.1 ns.
   * - CI does not fit a 2-core machine with 15 minutes for each ``adc_ramp`` corner.
     - Serious
     - At most 10 minutes for each ``adc_ramp`` corner, 5 s for a comparator offset sample, and faults aimed at short
       benches.
     - ``.ci/run`` prints each bench's CPU time and the total. Not met: ``adc_ramp`` took 46 to 51 CPU-minutes a corner
       in the signoff run of 2026-12-22 on commit 45fc0bb.
   * - Comparator offset, strobe skew and the OTA offset share the +-15.6 mV of redundancy.
     - Minor
     - Comparator target 3.0 mV, OTA offset sigma at most 1 mV, skew at most 2 ns.
     - The ``model`` bench at every corner in CI converts with the measured offset sigma, systematic threshold errors,
       skew and OTA offset, prints each stage's worst threshold error against its redundancy
       (``redundancy_margin_mv``) and counts residues that left the back end's range. The logic case ``thresholds``
       uses the budget values (3 mV sigma and 3 mV systematic). In the CI run of 2026-12-22 on commit 9b17e77 the
       smallest margin is 6.0 mV (slow_cold) and no residue left the back end's range at any corner.
   * - Switch charge injection shifts what the stage-2 and flash comparators see, by a code-dependent amount.
     - Open
     - None beyond sizing. It depends on the transistor sizes.
     - ``adc_ramp`` at every corner.
   * - A dither that is paired with the wrong conversion or sign can pass both the logic bench and ``adc_ramp``,
       because the logic vectors come from a model with the same alignment and ``adc_ramp`` corrects in its own script.
       After an all-ones reset the PRBS holds r constant for 18 conversions, so a swapped sign becomes an offset that
       the best-fit line removes.
     - Serious
     - The PRBS starts from a seed whose first conversions take both values and both transitions, and ``adc_ramp``
       fails when the recorded r lacks either. The recorded d1, d2, d3 and r are to be replayed through the
       correction RTL with the measured gain.
     - ``adc_ramp`` checks the r pattern, and replays its 12 conversions' d1, d2, d3 and r through the correction RTL in
       Icarus with the measured gain. Project row ``calibration_replay`` requires the RTL's codes to equal the bit-exact
       model's at every corner. Met in the CI run of 2026-12-22 on commit 9b17e77 (no code differs at any corner).
   * - The comparators' input devices drew their inversion charge from the nodes they read. Sixteen stage-2
       comparators pulled the stage-1 output common mode from 0.60 V to 0.35 V and the residue to about 40% of its
       value within 1 ns of their strobe, so the stage-2 count stayed within -1 to 1 and the first converter was 38 LSB
       off at typical. One comparator on 100 ohm and 2 pF cannot show it.
     - Critical
     - Every comparator samples its input on a 150 fF capacitor a side with the next MDAC's early phase, moves the
       bottom plates to its taps, and strobes once the taps have settled.
     - ``comparator_array`` (threshold error of an outer and an inner comparator with stage 1 and the flash switching
       together, tap error at the strobe) and ``adc_ramp``. In the CI run of 2026-12-21 on commit d2b69dc the tap error
       is met at every corner (0.56 mV worst) and the threshold error at three, 0.06 mV over at slow_cold.
   * - ``ota_loop``, ``mdac1_settling`` and ``noise`` loaded stage 1 with 400 fF a side for sixteen comparators, a third
       to a sixth of their real input.
     - Serious
     - The benches instantiate the comparators, with their ladder and phases, as the load of each stage.
     - ``ota_loop``, ``mdac1_settling`` and ``noise``, run in CI. The OTA's second stage was widened by half for the
       phase margin at slow_cold.
   * - Behind a 100 fF input capacitor an NMOS pair cannot reach 4 mV, because its gate capacitance attenuates the
       signal and multiplies every offset behind the capacitor.
     - Serious
     - A PMOS input pair at the top-plate bias vcmi behind 150 fF, with about 45 fF of gate.
     - ``comparator_offset`` with 30 samples a corner at the outer taps, and project rows on the inner taps
       (``comparator_offset_inner``, ``comparator_decision_inner``). Met in CI, 3.74 mV worst (fast_cold).
   * - No phase existed for a strobe delayed until the taps settle, and the window between tap settling (9 to 13 ns)
       and the decision needed by the DAC is narrow against an RC delay that spreads over the corners.
     - Serious
     - The strobe delay is a ramp of rsil and rppd into cap_cmim, so it follows the ladder's corners, and the DAC may
       switch up to 40 ns into its phase.
     - Project rows ``strobe_delay_min`` (at least 10 ns) and ``strobe_delay_max`` (at most 25 ns) on
       ``clockgen_phases``, met in CI, and ``comparator_array``'s tap error.
   * - A ``comparator_array`` of one stage misses the flash's charge on the shared ladder.
     - Serious
     - ``comparator_array`` strobes the sixteen stage-1 and the fifteen flash comparators together on one ladder.
     - ``comparator_array``, and ``comparator_array_hold`` for the sixteen stage-2 comparators on the stage-1 MDAC in
       hold, which runs the whole converter and searches the stage-1 input until the residue sits on a stage-2
       threshold (project rows ``comparator_array_hold_threshold`` and ``comparator_array_hold_taps``). Its first run
       found the ladder's centre tap 1.17 mV high at the stage-2 strobe, so the ladder now has 50 ohm segments and
       2 pF a tap. With breakpoints in the strobe windows all eight runs go through. The 2.6 mV tap error at slow_cold
       came from the bench, whose reference reading fell on phase 2's falling edge there. Both rows are met at every
       corner (2.81 mV and 0.78 mV worst, signoff run of 2026-12-22 on commit 45fc0bb).
   * - The CPU budget left out the comparators' added devices and the cold corners' supply ramp.
     - Serious
     - The budget is 30 CPU-minutes for each ``adc_ramp`` corner, the ramp may be as short as 0.5 us, and the
       converter deck is split into parallel decks with their own ramps.
     - ``.ci/run`` prints each bench's CPU time and the total. ``adc_ramp`` took 2,755 to 3,059 s of CPU a corner in the
       signoff run of 2026-12-22 on commit 45fc0bb, within a later budget of 4,000 s.
   * - A shared early phase does not align the sampling instants by itself, because the MDAC top plates track with
       about 1.4 ns and a small comparator input much faster. A 1.2 ns skew costs 3.8 mV at 1 MHz full scale.
     - Moderate
     - The comparator's top-plate switch is long and narrow, so its tracking time constant is close to the MDAC's.
     - ``sampling_skew`` (project row, at most 0.5 ns) reads both instants from a held input and two opposite ramps
       through stage 1 with its ladder, clock generator, bias and stage 2. It missed at every corner, 0.59 ns
       (fast_cold) to 2.64 ns (slow_hot), because the MDAC's top plates track with 0.72 ns at typical, not 1.4 ns.
       See the finding on the sampling skew below for the fix. The ``model`` bench measures the skew at each corner
       and converts with it.
   * - The stage-1 unit plates connected to the references when phase 2 rose, while the comparators' latches change
       only at the strobe 11 to 23 ns later, so the plates first took the previous conversion's code. At slow_cold a
       change from +60 mV to -480 mV left the residue 700 mV off 40 ns into phase 2, and a summing node pulled near
       ground drew a code-dependent current through its reset switch. The settling bench stepped the plates straight
       to the final code and could not show it.
     - Serious
     - Each stage's unit gates close on a delayed copy of the stage's strobe, gated by its amplify phase, so the plates
       float until the decision and connect once (``doc/notes/dac-switch-timing.md``).
     - ``mdac1_settling`` drives stage 1 through the real clock generator, bootstrapped switches and ``dac_switches``,
       with the opposite full-scale code until the strobe, on the extraction at every corner (``settling_error``), and
       ``dac_switches_settle`` prints the gate delays. Figures in the README.
   * - The comparators' sampling network was matched to a top-plate lag of 1.4 ns that the MDAC does not have (0.72 ns
       at typical), and its 0.3 um by 0.5 um top switch and 1 kohm track switches scale over the corners unlike the
       MDAC's 8 um by 0.13 um switch. The skew was 0.59 to 2.64 ns, 8.2 mV of threshold at 1 MHz full scale.
     - Serious
     - The comparator's top switch is the MDAC's device and length on the same early phase, its width scaled to the
       capacitance, and its track switches add about 0.2 ns (``doc/notes/sampling-skew.md``).
     - ``sampling_skew`` at every corner (project row, at most 0.5 ns) and at the crossings. Figures in the README and
       ``doc/crossings.md``.
   * - The redundancy is judged on the offset sigma alone, while the array shows systematic threshold errors of up to
       3.4 mV, so the outer comparators can reach about 16 mV against +-15.6 mV with 3 sigma, the skew and the OTA
       offset.
     - Moderate
     - The model takes the measured systematic errors, sigma and skew and prints each stage's worst threshold error
       against the redundancy.
     - The ``model`` bench's redundancy figure and its sine at 0.45 fs at every corner in CI: 6.0 mV of margin at
       the worst corner (slow_cold) and at least 60.1 dB of SNDR at 0.45 fs in the CI run of 2026-12-22 on commit 9b17e77.
   * - Two devices of the bias cell were single 16 um fingers, while the kit's model does not scale a single finger
       with its width. Drawn as 4 um fingers, the core ran at 2.4 uA at slow_cold (the cell had leaned on the wide
       finger's extra current), under the 5 uA that ``bias_startup`` requires.
     - Moderate
     - Every bias device is drawn in fingers of its reference width, with K = 8, 12.4 kohm of degeneration and a stronger
       start-up pull-up (``doc/notes/bias-start-up.md``).
     - ``bias_startup`` at every corner and the crossings, and ``ota_loop``, ``mdac1_settling`` and ``noise``, which
       read vcmi and the OTA currents, in CI.
   * - CI ran at 88% of the landing's 120 minutes on one machine before the model, the logic and the extracted core
       were added. ``adc_ramp`` took 64% of the analysis time and the two array benches 28%.
     - Serious
     - Each bench carries only the circuit and the conversions that its rows read: a 0.5 us supply ramp, a gain deck of
       ten conversions, and array searches of five decisions from the ideal threshold
       (``doc/notes/adc-ramp-cpu.md``, ``doc/notes/comparator-array-cpu.md``).
     - ``.ci/run`` prints each bench's analysis time, ``adc_ramp``'s ``cpu_s`` a corner, and its own wall time. Figures
       in the README.
   * - The busy test's limit of 1/32 for one dither-free value rejected a -1 dBFS sine near fs/8 in the model at
       typical (66,444 conversions of one sign on one value against 65,536), and every sine from -3 to -30 dBFS puts
       3.4% to 8.5% of a sign's conversions on its peak value. The calibration would have updated only for sines within
       about 1 dB of full scale.
     - Serious
     - The limit is 1/8, which still rejects an input parked for all but a short burst. The 16-value test now decides
       on its own for inputs of 8 to 15 values (``doc/notes/busy-share.md``).
     - Logic cases ``sine_fs8`` and ``sine_045`` at a gain of 0.98, ``share_edge`` and ``distinct_edge`` in the
       ``logic`` bench, and the ``model`` bench's 2^22-conversion window of the fs/8 sine at every corner, whose
       verdict it prints (``estimate_window_accepted``). A rejected window leaves the correction at a gain of 1, as
       in the logic. Run.
   * - The model took the DAC and dither plates to swing by the ideal reference. On the extracted core the plates'
       step is 0.25% short at typical, so the model's stage-1 gain was 0.41% above the gain deck's against the 0.2% of
       ``model_gain``.
     - Serious
     - The model bench's gain deck reads the dither plates' step as p2e falls, and the model scales the DAC and dither
       terms by it (``doc/notes/model-gain.md``).
     - ``model_gain`` at every corner in CI, 0.059% to 0.173% in the CI run of 2026-12-22 on commit 9b17e77.
   * - The model's own offset sigma, from 16 mismatched comparators on one bias cell, read 1.3 to 2.0 mV where
       ``comparator_offset`` reads 2.0 to 3.8 mV with 30 samples, so its redundancy margin of 6.0 mV against
       +-15.6 mV was optimistic. A sample of ``comparator_offset`` draws the bias cell's mismatch too, and the
       shift of vcmi moves the cell's kick offset. At fast_cold the same 16 comparators gave 2.0 mV on one shared
       bias cell and 2.8 mV with a bias cell each (``doc/notes/model-offset-sigma.md``).
     - Serious
     - The model's offset deck holds 30 comparators, each with its own bias cell, as many samples as
       ``comparator_offset`` takes. The redundancy margin takes the skew on a full-scale sine at 0.45 fs and is the
       project row ``redundancy_margin``, at least 3 mV at every corner.
     - ``redundancy_margin`` at every corner in CI, in the CI run of commit c6f64ee, which had not ended when this was written. From the final comparator's own figures (2.25 mV systematic, 2.95 mV sigma, 0.32 ns skew) the stage-1 margin is about 3.5 mV at fast_cold, by hand. Not yet confirmed.
   * - The busy test's histogram (98 values a sign, 19-bit counters) gave the calibration logic 3,966 flip-flops,
       23,072 cells and 406,168 um2 of cells, about eight times the drawn stage-1 core, and the flow took 38 minutes
       of CI.
     - Serious
     - The distinct test reads a bitmap of the values seen, and the share test runs three frequent-value slots a sign,
       which count every conversion of a dwell and reject any value above about 3/8 in any order
       (``doc/notes/busy-test-size.md``). Noisy DC levels of 2 to 3 LSB rms and a sine held on one value for 10% of a
       window are now accepted where the histogram rejected them.
     - Logic cases ``share_edge``, ``share_spread``, ``slots_edge``, ``parked`` and ``distinct_edge`` in the ``logic``
       bench, and project rows ``logic_flipflops`` (at most 1,000) and ``logic_cell_area`` (at most 100,000 um2) from
       the ``flow`` bench in CI, 561 flip-flops and 75,889 um2 of cells in ``signoff sim signoff/adc.toml flow`` of 2026-12-22, and in the CI run of commit c6f64ee, which had not ended when this was written.
   * - The stage-1 loop kept 60.3 deg at slow_cold on the extraction against 60 deg, because the second pole (the
       drivers' transconductance over the stage-2 load and sixteen comparators) sat near the crossover and the nulling
       zero near 40 MHz was too far up to help.
     - Serious
     - The nulling resistors are 17.9 kohm and the second stage has seven 8 um fingers in place of six
       (``doc/notes/ota-loop-margin.md``), drawn and extracted.
     - ``stability_stage1`` at every corner in CI, 66.5 deg at slow_cold on the extraction in ``signoff sim signoff/adc.toml ota_loop --corner slow_cold`` of 2026-12-22 (76.3 to 79.2 deg elsewhere), and at the three crossings with ``signoff sim benches/crossings.toml`` (``make crossings`` was not rerun).
   * - The settling error at ff, 1.08 V and 105 C was 0.253 mV against 0.24 mV. The residue settled and then drifted
       by about 0.9 mV/us, because the gate tunnelling of the first-stage sinks (0.37 nA each) drained the held
       first-stage CMFB node, and at that corner's 52 dB of gain at full swing the common-mode drift became a
       differential error. The reset and top-plate switches leak only 0.3 pA and 1.5 pA there.
     - Serious
     - The first-stage sense capacitors are 100 fF in place of 50 fF (``doc/notes/ota-cmfb-leakage.md``).
     - ``settling_error`` at every corner in CI, 0.031 mV worst of the four corners (slow_cold, ``signoff run signoff/mdac1_core.toml``) and 0.091 mV at ff_hot_low on the extraction (``signoff sim benches/crossings.toml mdac1_settling``), runs of 2026-12-22, and at the other two crossings with the same command.
       ``make crossings`` was not rerun, so ``doc/crossings.md`` still shows commit 45fc0bb.
   * - The comparator met its rows with almost no margin: offset sigma 3.77 mV against 4 mV at fast_cold, where the
       sigma of 30 samples is itself uncertain by about 13%, decision 2.74 ns against 3 ns at slow_hot, and the inner
       stage-1 threshold on the ladder 3.25 mV against 3.0 mV at slow_cold. Near 0.6 V from 1.08 V the settle switches'
       NMOS sits 0.6 V above the substrate and its threshold rises past its 0.48 V of gate drive, so only the PMOS
       conducts (2.2 kohm, and about 30% apart at the two inner taps), and the strobe's common-mode kick through the
       floating gates leaves a differential.
     - Serious
     - The input pair is two 10 um by 0.25 um fingers a side behind a 1 um tail, with a 1 um by 1 um keeper that
       holds the tail between strobes so the latch integrates at once. The settle switches are two 10 um fingers of
       each kind, and the set path is faster. The top switch is 0.52 um, because the input gate now loads the top
       plates while they track (``doc/notes/comparator-offset.md``, attempts 7 to 10, ``doc/notes/sampling-skew.md``).
       The keeper costs about 0.09 mW for the 47 comparators.
     - Project rows ``comparator_offset_design`` and ``comparator_offset_inner`` (at most 3.2 mV, 30 samples),
       ``comparator_decision`` and ``comparator_decision_inner`` (at most 2.5 ns), ``comparator_array_threshold``,
       ``comparator_array_taps``, the two hold rows and ``sampling_skew`` at every corner in CI, and in ``signoff sim`` runs of 2026-12-22 on the schematic: sigma at most 2.95 mV (fast_cold), decision at most 2.27 ns (slow_hot), the inner stage-1 threshold 2.25 mV at slow_cold, skew at most 0.32 ns. The CI run of commit c6f64ee had not ended when this was written.
