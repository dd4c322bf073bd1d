Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and arithmetic against the
specification and the kit's files. Each row below is a failing case that the review showed, the fix that
the architecture took, and the bench or test that covers it in this project. The last column says
whether that bench or test exists yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 24 20 10

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - 1
     - serious
     - With every bottom plate driven by an inverter and all control lines low while sampling, every
       plate starts at VREF and no half can rise. Step 1 then moves both tops down by 118 mV and the
       differential step is zero, so every input converts to full range.
     - H and L plates per side with the truth table of the architecture; L plates take the complement
       of their control line through a kit inverter (``adc_core``).
     - dc rows; the delta bench prints the top-plate difference and common mode moved by step 1
       (``dac_step1_per_lsb_mv``, ``dac_step1_common_mode_mv``)
     - yes; in the delta bench of the CI run on commit ``95357f6`` the step is 0.81 mV a LSB because the comparator input pair adds to Ct, and the common
       mode moves 3.3 mV, which stands in ``signoff/pending``
   * - 2
     - serious
     - The decision polarity was not fixed. Read as +1, a raw 1 would return the negated input, delta
       would read -32 and the tester would refuse good dumps as swapped.
     - Comparator inp on top_n and inn on top_p, so a raw 1 means the input is above the DAC level.
     - ``delta_step`` (sign of the step); ``tests/test_tester.py::test_scan_bits_have_the_stated_polarity``
       and ``test_scan_dump_delta_before_the_fit`` on ``tests/cases/scan_dump_typ.txt``, a scan dump of
       the whole converter on transistors in scan mode (``benches/scan_dump.sp``)
     - yes
   * - 3
     - serious
     - Eq. 16 of the split-delta paper as printed moves the delta estimate away from the error. With
       decisions of +1 and -1 the estimate runs away within 50k samples.
     - Gradient sign for delta (estimate plus mu times epsilon), decisions as +1 and -1.
     - ``tests/test_model.py::test_delta_converges_from_either_side`` (28 and 36 LSB);
       ``tests/test_tester.py::test_planted_errors_recovered_from_model_part`` and
       ``test_swapped_model_dump_refused``
     - yes
   * - 4
     - serious
     - An input beyond about 106% of full scale saturates A while B still converts, so the LMS loop
       drags every weight (54.1 dB after calibrating on a 110% sine).
     - Skip the update when either branch's code is at the end of its range.
     - ``tests/test_model.py::test_overdriven_stretch_is_skipped`` (110% of full scale, then at least
       56 dB; about 10 dB is lost without the skip) and ``test_a_saturated_branch_is_not_an_update``
     - yes
   * - 5
     - serious
     - Reading the held top voltage before decision 1, while the preamp is overdriven, couples its
       drain swing into the floating top plate and shows a false third harmonic of -58 to -63 dBc.
     - The sampler bench drives the DAC to each sample's nominal code and reads the residue while the
       preamp is linear; held value = code + residue x Ct/Cs.
     - ``sfdr`` (``benches/sampler.sp``)
     - yes
   * - 6
     - serious
     - The synthesised controller together with the analog converter for three conversions would take
       about 46 minutes in ngspice.
     - Power bench as a command: converter with the RTL for two conversions, then the synthesised
       controller alone on kit transistors, replaying the recorded decisions of the first of them.
     - ``power``; CI wall time recorded in the README
     - yes
   * - 7
     - minor
     - sample and delta_a left the same clock edge, so delta charge moving while the top reset still
       conducts leaks to VREF (1.3 to 3 LSB of the 32).
     - delta_a rises one cycle after the sampling edge.
     - ``delta_step`` at the fast corner; the logic bench checks the cycle
     - yes
   * - 8
     - minor
     - A delay bench that applies 1 mV at the comparator's clock edge, right after a full-scale
       decision, fails a comparator that works in the converter.
     - The new input is applied at the preceding rising edge; the delay runs from the comparator's
       clock edge to dec.
     - ``comparator_delay``
     - yes
   * - 9
     - minor
     - A 1.14 um square unit MIM has 1.2996 um2, under the kit's MIM.f minimum of 1.30 um2.
     - The unit is a 1.15 um square (about 2.17 fF).
     - nominal weights generated from the netlist sizes (``tests/test_reconstruct.py``); DRC of the
       drawn CDAC array is later work
     - weights yes, DRC no
   * - 10
     - minor
     - Looping the model over 100 mismatch draws takes about 3.7 minutes a corner and float64 bits
       take 4 GB.
     - LMS vectorised over the draws, bits stored as int8.
     - ``model`` bench: LMS over the 100 draws in one loop, bits as int8; about 45 s of model time a
       corner, printed by the bench
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 24 20 10

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - 1
     - serious
     - Nothing anchors the gain of the LMS loop. All-zero weights minimise the error, so a loop left
       running at mu = 5e-4 shrinks every reading by about 0.06% a second (a 486 LSB input reads 6 LSB
       low after about 20 s), while every row still passes.
     - After each update, rescale all weights and delta by one factor that holds the sum of both
       branches' weights at nominal.
     - ``tests/test_model.py::test_gain_holds_over_a_run_long_enough_to_show_drift`` (a 486 LSB input
       moves under 0.3 LSB over 150k updates; with the anchor taken out it reads over 1 LSB low)
     - yes
   * - 2
     - serious
     - The extracted-comparator rows are judged in a configuration of kind models, so a drawn
       comparator with a swapped latch wire or extra wiring capacitance would pass on its schematic,
       with no DRC or LVS.
     - A comparator configuration of kind analog that runs the drawn layout through DRC, LVS and
       extraction and holds the comparator benches to the same limits.
     - ``signoff/comparator.toml`` (DRC, LVS, extraction and ``comparator_delay_drawn`` at three
       corners, with a planted layout fault that LVS catches); the comparator rows of
       ``signoff/adc.toml`` run on the extracted comparator
     - yes
   * - 3
     - serious
     - With sample tracking while en is low, the boosted gate of the input switch droops during a long
       idle and the first conversion can return an old input as valid data.
     - ``adc_ctrl`` holds sample low while en is low, so the bootstrap capacitor stays charged, and runs
       three tracking cycles before the first sampling edge after en rises.
     - the logic bench checks the idle level and the three tracking cycles; the dc bench counts the
       first conversion after en rises
     - yes
   * - 4
     - serious
     - Calibrating on a steady DC input that sits on a decision-10 threshold teaches the loop a false
       step, and the next sine reaches only 55.8 dB.
     - Apply updates only from records whose codes span most of the range (records of 1024
       conversions whose B codes span at least 512 LSB), and hold the weights otherwise.
     - ``tests/test_model.py::test_dwell_on_a_decision_threshold_keeps_the_weights`` (200k conversions on
       a decision-10 threshold at 200 uV of noise, then at least 56 dB and no loss over 0.5 dB; without
       the record rule the same case falls to about 53 dB)
     - yes

Review of the first landing
---------------------------

The landed schematic, benches and tests were read against the specification. Circuit findings were
confirmed by comparator runs at added corners, bench findings by mutating the measurement code and
rerunning the unit tests. The figures of the fixes are in the design notes. L11 came later, from the
sampler runs of a clean-clone ``.ci/run`` of commit ``abadbed``, L12 from a reading of the noise
deck after that landing, and L13 from the held delays that the SFDR post prints since ``0307084``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 24 20 10

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - L1
     - serious
     - The preamp load drop followed VREF, not VDD. At ff, 85 C, 1.08 V the input pair had 0.08 to
       0.10 V of V_DS, the gain fell to 2.2 to 3.0, the offset sigma rose to 6.5 mV and the noise to
       337 uV.
     - Two preamp stages with a drop of about 0.25 V each. The smaller input-pair V_DS is now at least
       0.20 V at every corner and crossing.
     - ``comparator_headroom``, ``comparator_delay_crossings`` and ``comparator_noise_crossings`` at
       1.08 V and 1.32 V of every corner; ``make crossings``
     - yes
   * - L2
     - serious
     - An offset sigma of 2.78 mV a comparator is 2.4 LSB at the output, which calibration never
       removes, so about one converter in five missed the 3 LSB DC row with mismatch.
     - Preamp gain of 16 to 32 ahead of the latch and a 96 um2 first pair, for 0.79 to 1.11 mV sigma
       at every corner and crossing.
     - ``comparator_offset`` (10 samples); ``make dc-mismatch`` (5 samples at each corner, outside CI)
     - yes
   * - L3
     - serious
     - The SFDR bench built held values from nominal code levels, so capacitor mismatch landed in the
       spectrum and a perfect switch reached only 66.2 dB in the worst of 300 draws.
     - Code levels from step weights measured in the same run, by conversions after the record that
       switch the DAC between two codes differing in one step. The held tone must be -1 +- 0.1 dBFS.
     - ``sfdr``; ``tests/test_sfdr_post.py`` with a planted weight error and a planted third harmonic
     - yes
   * - L4
     - serious
     - Six mutations of the measurement code passed the unit tests (power without the reference term or
       with VDD for VREF, LSB as VREF/256, delta step from B's code, settle check off, stimulus at
       -7 dBFS).
     - Known-answer tests for each, and known-answer decks for the comparator decks' arithmetic.
     - ``tests/test_power_bench.py``, ``tests/test_dc_post.py``, ``tests/test_delta_post.py``,
       ``tests/test_sfdr_post.py``, ``tests/test_comparator_decks.py``
     - yes
   * - L5
     - serious
     - CI took 2,641 s and 1,882 s against the 30-minute aim.
     - The power bench is listed first and the delta deck runs one forced-off conversion less. The
       clean-clone run still took 2,526 s, which stands in ``signoff/pending``.
     - CI wall time in the README
     - yes
   * - L6
     - minor
     - Comparator figures ran on the schematic under rows that name the extracted comparator.
     - The comparator is drawn, and its rows run on the extracted netlist.
     - ``signoff/comparator.toml``; the comparator's layout key in ``signoff/adc.toml``
     - yes
   * - L7
     - minor
     - The noise deck copied the StrongARM pair and the load sizes, so a resize left the estimate on old
       devices.
     - The latch input stage is the subcircuit ``comparator_latch_input``, used by the comparator and
       by the noise deck. The poly noise check measures its own resistor and stops the run on a fail.
     - ``comparator_noise``
     - yes
   * - L8
     - minor
     - VREF was an ideal source in every deck.
     - The dc deck feeds VREF through a resistor and an inductor, set to 10 Ohm and 2 nH by
       ``make vref-wire``.
     - ``make vref-wire`` (outside CI)
     - yes
   * - L9
     - minor
     - ``adc_core`` was 150 flat lines with repeated reasons, the controller harness 47 hand-written
       buffers, the converter instance pasted into four decks, and ``make unit`` failed on a fresh
       clone.
     - Step and branch subcircuits, a harness generated from the RTL port list, one converter include,
       make prerequisites, ``make bench`` and ``make help``.
     - CI
     - yes
   * - L10
     - serious
     - A clone under a folder with a capital letter failed ``make test``, because ngspice lowercased the
       cosimulation path that the project's own runner wrote, and no controller was loaded.
     - The runner links the object into each run folder, and a run that loads no controller fails.
     - ``tests/test_logic.py`` runs the smoke deck from a copy under a folder with capitals
     - yes
   * - L11
     - serious
     - After the comparator was redesigned, the SFDR post refused all three mismatch samples at slow
       (residue read 3.16 to 3.27 LSB, over its 3.0 LSB guard): the stimulus picked its codes for the
       input 2.85 ns before the sampling edge, while the held value is the input of 4.4 to 4.6 ns
       before it at slow.
     - Each record code is the nearest nominal level to the input at 3.6 ns, the middle of the span of
       corners, and the weight conversions' codes stay within 1.8 LSB over 2.9 to 4.3 ns. The residue
       read is at most 2.46 LSB at any corner. The weight conversions later moved to flat input
       levels, with which the heavy planted weight errors of the post's unit tests read under the
       guard.
     - ``sfdr`` at the three corners with 3 mismatch samples, which prints each branch's held delay;
       ``tests/test_sfdr_post.py`` (nearest codes, weight codes and their flat levels, held delay and
       skew from the tone phase)
     - yes
   * - L12
     - minor
     - The pick of the smaller preamp input-pair V_DS in the noise deck had no known-answer check.
     - The pick is ``benches/comparator_headroom.inc``, included by the noise deck and by a
       known-answer deck.
     - ``tests/test_comparator_decks.py`` with the two values in both orders
     - yes
   * - L13
     - minor
     - With mismatch the two branches hold the input of instants up to 185 ps apart, which no row
       judges; in A - B it is a term of about 0.2 LSB peak at 90 degrees from a -1 dBFS 453 kHz input.
     - Measured by the SFDR post (``held_delay_a_ns``, ``held_delay_b_ns``, ``branch_skew_ps``) and
       listed for the calibration model.
     - the ``model`` bench: every modelled part samples A 185 ps before or after B
       (``tests/test_model.py::test_branch_skew_moves_a_only_by_slope_times_skew``)
     - yes

Review of the model, tester and flow landing
--------------------------------------------

The model, the calibration loop, the tester tool, the flow bench and the bench changes of commits
``0875b44`` to ``97ed42c`` were read against the specification and the split-delta paper, and the
measurement and model code was mutated in a scratch copy while the unit tests were rerun (31
single-mutation runs). The model bench at typ and the flow were rerun and gave the documented
figures. The loop's signs, the skip, record and anchor rules and the tester's dump handling caught
every mutation tried on them. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 24 20 10

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - M1
     - serious
     - Only A's half of the skip rule was tested. Dropping B's half passed every test, and at 125% of
       full scale, where B alone reaches its range end near the negative peaks, it cost 16.6 dB.
     - A model test at 125% that finds conversions with B alone at a range end and still requires
       56 dB.
     - ``tests/test_model.py::test_branch_b_at_its_range_end_is_skipped_as_well``
     - yes
   * - M2
     - serious
     - The bench's worst of 100 draws and the snapshots of the calibration run had no test; taking the
       best draw instead passed.
     - The figures come from one function, tested with unequal draws in both orders and with a
       missing snapshot.
     - ``tests/test_model_bench.py::test_worst_draw_is_reported_in_either_order``,
       ``tests/test_model.py::test_calibration_record_keys_and_worst_draw``
     - yes
   * - M3
     - serious
     - The tester's post-fit epsilon, which sets the noise of its SNDR prediction, had no known
       answer. Halving it, or taking it over every conversion, passed, and would pass a part at
       0.9 LSB as one at 0.45 LSB.
     - A fit of a noiseless ideal part whose epsilon must equal the rms of the branch difference over
       the conversions used, with an overdriven stretch left out.
     - ``tests/test_tester.py::test_post_fit_epsilon_is_the_rms_of_the_conversions_used``
     - yes
   * - M4
     - minor
     - Untested model terms: the branch skew in a conversion, the direction of the settling term, the
       second branch's own offset and gain, the sign of delta in the output, the step sizes.
     - A known-answer test for each.
     - ``tests/test_model.py``: ``test_branch_skew_moves_a_only_by_slope_times_skew``,
       ``test_unsettled_step_leaves_the_dac_short``, ``test_offsets_and_skew_follow_their_parameters``,
       ``test_each_branch_has_its_own_input_gain``, ``test_output_is_half_of_a_minus_delta_plus_b``,
       ``test_step_sizes_are_the_papers``
     - yes
   * - M5
     - minor
     - The flow's derate figure picks the smaller side, but its only test had equal sides.
     - Unequal early and late derates in both orders.
     - ``tests/test_flow_reports.py::test_unequal_derates_give_the_smaller_side``
     - yes
   * - M6
     - minor
     - The tester's delta window was reasoned from 0.87 mV per LSB; the model bench measures 0.77 mV.
       At the comparator's design bound of 1.15 mV the offset difference reaches 6.3 LSB at 3 sigma,
       just past the 24 to 40 LSB window.
     - The reason restated with the measured figures; the window is kept, so such a part fails rather
       than passes.
     - the screen limits in ``doc/design_notes.rst``
     - yes
   * - M7
     - minor
     - Docs left behind by the last commits: the power bench's controller run, the flow figures of the
       107-flip-flop controller, the README's results.
     - Brought up to date with the runs that made them.
     - ``doc/design_notes.rst``, README
     - yes


Review of the second and third landings
---------------------------------------

The landed design with the drawn comparator, the model, the tester and the flow was read as a design
review would read it, with a clean-clone CI run, a stress deck of the sampler at ff, 85 C, 1.32 V,
dc and delta runs at the crossings, comparator decks at other common modes and tester dumps written
outside the project. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 24 20 10

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - S1
     - serious
     - The boosted gate of the sampler reached 2.15 to 2.26 V, which put gate-to-bulk over 1.6 V on
       ``xmsw``, ``xmcbin`` and ``xmgpf`` and drain-to-bulk over 1.6 V on the cascode ``xmoff1``, on
       every tracking phase. Nothing checked it.
     - The cascode is placed in an isolated p-well with its body on its source. The stress bench then
       found three more pairs over the limit, each mended at its cause: vs floated while the DAC
       returned to the sampling pattern and dipped to -0.44 V (the grounding switch is now held for
       about 2 ns more and is twice as wide), the cboot bottom plate floated at the tracking start
       and took gp 0.37 V below VSS (it is now held until the gate is on its way up), and the ground
       gate kicked the weak ``trkd`` node below VSS (the stack order of its PMOS pair is swapped).
       Gate-to-bulk over an inverted channel stands as a listed exception with its figures (design
       notes, Device stress).
     - ``sampler_stress`` (``benches/stress.sp``, 110% input, two conversions and three tracking
       starts, at both supply ends of every corner); ``tests/test_stress_post.py``
     - yes
   * - S2
     - serious
     - The datasheet gave the DC error of a part without mismatch, although the common offset of the
       two comparators stays in every code.
     - An offset row with mismatch, its sample count and a 3-sigma estimate, the mV per LSB at the
       comparator, and the existing row labelled as without mismatch.
     - datasheet, from ``make dc-mismatch``
     - yes
   * - S3
     - serious
     - With EN low the preamplifier tails and the bias keep running, about 77 uW, and the datasheet
       gives no idle current.
     - The controller asserts ``pd`` when a conversion ends and none is due. ``pd`` cuts the bias
       resistor's path from VREF and pulls vbn to VSS, which turns every preamplifier tail off, and
       the controller gates its own clock and the comparators' with an sg13g2_lgcp_1. START with EN
       gives triggered conversions, whose power scales with the rate.
     - rows ``idle_current``, ``wake_tail_error``, ``wake_dc_typical``, ``wake_dc_corners`` and
       ``power_100k`` of the ``triggered`` bench in CI; the datasheet's idle and leakage figures
     - yes
   * - S4
     - minor
     - ``make screen`` failed a part whose fitted weights leave no gap, on a two-sided deviation from
       nominal.
     - Each step's redundancy is computed from the fitted weights and judged within the fit's own
       error. The delta window and the 56 dB SNDR limit are kept.
     - ``tests/test_tester.py``: ``test_step_8_low_past_its_planned_redundancy_passes_on_a_model_part``,
       ``test_gap_fails_a_model_part``, ``test_gap_judged_within_the_fit_error``
     - yes
   * - S5
     - minor
     - Every comparator bench held its input common mode at 0.78 V, but the converter converts at
       about 0.79 V, and at 0.80 V at ff, 85 C, 1.08 V.
     - The delta bench prints the top-plate common mode of the decisions (0.787 to 0.792 V at the
       three corners, 0.800 V at ff, 85 C, 1.08 V). The comparator and model decks run at 0.79 V, and
       the crossing rows run at 0.78 and 0.81 V at both supply ends.
     - ``comparator_headroom``, ``comparator_delay_crossings``, ``comparator_noise_crossings``;
       ``tests/test_delta_post.py::test_decision_common_mode_reads_the_twelve_decisions``
     - yes
   * - S6
     - minor
     - Each input takes a 0.44 V kick at the tracking start through 100 Ohm, and the datasheet gave
       neither the sampled capacitance per pin nor the drive requirement.
     - An input-drive row in the datasheet.
     - datasheet
     - yes
   * - S7
     - minor
     - Stale figures in the design notes, an unlabelled noise estimate, and a CI-time row that called
       the aim out of reach although another machine of this kind met it.
     - Figures from the runs that stand, every noise figure labelled as an estimate from ``.noise``,
       and the clean-clone wall time recorded with each landing.
     - README, datasheet, design notes
     - yes
   * - S8
     - minor
     - dec_a and dec_b drove only the cosimulation bridge, the adc_core nets carried no wire load, and
       the capital-letter path test called ``git ls-files``.
     - Each decision drives a kit flip-flop input and 25 fF of estimated Metal2, adc_core carries
       wire estimates on clk, sample and vbn, and the path test copies the tree by walking it.
     - converter decks; ``tests/test_logic.py::test_cosim_smoke_runs_in_a_clone_under_capitals`` and
       ``test_project_files_leave_out_build_and_caches``
     - yes

Trial as a new user
-------------------

The project was tried from a fresh clone as an integrator and a test engineer would try it: the
README, ``make help``, one bench, the tester on good and bad files, ``make plots`` and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 24 20 10

   * - #
     - severity
     - case
     - fix
     - covered by
     - exists
   * - N1
     - serious
     - The README called the IP a hard macro without saying that only the comparator is drawn.
     - The README says at the top what exists as layout and what does not.
     - README
     - yes
   * - N2
     - serious
     - The datasheet lacked SoC timing, input range and drive, VREF charge and source impedance, power
       at slow and fast, INL, DNL, offset and gain error, the code mapping, the loop's fixed-point
       widths and the fit's JSON format.
     - Each added with the run or source that gives it.
     - datasheet
     - yes
   * - N3
     - serious
     - ``make fit OUT=`` with a missing folder, a folder or the dump itself ran the fit and then
       failed, left a partial file or overwrote the dump.
     - OUT is checked before the fit, with a one-line error, exit 2 and nothing written.
     - ``tests/test_tester.py::test_bad_out_refused_before_the_fit``
     - yes
   * - N4
     - minor
     - ``make plots`` rewrote a curve before it failed on a missing run.
     - Every input is checked before any write, and the README names the runs it needs.
     - ``tests/test_datasheet_plots.py``
     - yes
   * - N5
     - minor
     - The only committed dump was too short to fit, and no target wrote one that fits.
     - ``make model-dump`` writes a model part with planted errors.
     - ``tests/test_tester.py::test_make_model_dump_with_spaces_then_fit_and_screen``
     - yes
   * - N6
     - minor
     - A dump of a dead part was refused as a bad file.
     - A failed part with its reason.
     - ``tests/test_tester.py::test_dead_part_is_a_failed_part``, ``test_dead_part_named``
     - yes
   * - N7
     - serious
     - Step 1 planted 40 LSB high passed the screen although it leaves a 7.5 LSB gap.
     - The redundancy of S4.
     - ``tests/test_tester.py::test_step_1_planted_40_lsb_high_leaves_a_gap_and_fails``
     - yes
   * - N8
     - minor
     - DUMP with a space failed, and OUT was ignored by the screen.
     - Quoted paths, and the screen writes OUT too.
     - ``tests/test_tester.py::test_make_model_dump_with_spaces_then_fit_and_screen``,
       ``test_screen_writes_the_weights_too``
     - yes
   * - N9
     - minor
     - Rows of ``signoff/adc.toml`` print "on the schematic" for an extracted comparator, explained
       only in the middle of the README, and the results read like a change log.
     - Explained once near the top, and the results state the current design.
     - README
     - yes
   * - N10
     - minor
     - README and datasheet disagreed on the interface, the place of the tester limits and the count
       of conversions, and gave no tool versions.
     - Made to agree, with the tool versions in the README.
     - README, datasheet
     - yes
   * - N11
     - minor
     - ``make bench`` did not pass JOBS on, and the bench names were listed nowhere a user looks.
     - JOBS passed on, and ``make help`` lists the benches of ``signoff/adc.toml``.
     - ``make help``
     - yes

Rows of the plan beyond the specification
-----------------------------------------

These rows of the review of the plan beyond the specification bear on the device-stress work, the
CDAC array, the power-down, the triggered mode and the behavioural view, which are built. P4 belongs
to the drawn core, which is later work.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 24 20 10

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - P1
     - serious
     - A capacitor written as one unit with ``m`` shares one mismatch draw, so a 512-unit Cs would be
       23 times too well matched in simulation and the sfdr and delta_step rows would fail.
     - Every capacitor of ``cells/cdac.spice`` is built from binary groups of one unit, never ``m``.
       ``bidbranch/weights.py`` refuses any capacitor that is not one unit or a group of units, and
       counts units for the nominal weights, the model and the layout script.
     - unit tests in ``tests/test_reconstruct.py``; ``sfdr`` and ``delta_step`` with mismatch samples
       on the extracted array in CI
     - yes
   * - P2
     - serious
     - A thick-oxide cascode would not help, because its drain-to-bulk and source-to-bulk limits are
       1.6 V as well.
     - ``xmoff1`` is a thin-oxide NMOS in an isolated p-well with its body on its source. A trial
       layout of such a device passed the kit's DRC and the sign-off LVS with its bulk on its own
       source net. The p-well junction stands in the schematic as a 50 fF capacitance, because the
       sign-off LVS has no isolbox device.
     - ``sampler_stress``: drain-to-bulk of ``xmoff1`` at most 1.35 V
     - yes
   * - P3
     - serious
     - Gating the controller's clock at the end of a conversion freezes a scan frame when EN falls
       mid-frame, stops every triggered scan frame after bit 1, and leaves data_valid high through
       the idle time or loses decision 12.
     - The clock is enabled while a conversion is active or due, while a frame shifts or its last
       bit is on scan_out, and while data_valid or scan_frame is high. ``pd`` follows the sequence,
       not the clock enable. The plan also lists EN alone among the enable terms. Here EN alone
       starts nothing, because a conversion needs START with it, and a clock enabled by EN would run
       the controller between triggered conversions with EN held high, so the enable takes EN and
       START together.
     - logic bench (``make logic-bench``): EN falling at every cycle of triggered scan conversions
       and their frames, START pulses back to back, closer than a conversion, on the last cycle and
       in reset, the gated clock's edges counted against the cycle model; mutants
       ``clock_stops_with_the_conversion``, ``clock_stops_before_the_frame_ends``,
       ``clock_stops_on_the_last_frame_bit``, ``clock_stops_with_data_valid_high``,
       ``clock_enabled_by_en_alone``, ``pd_from_the_clock_enable`` and the START mutants of
       ``tests/test_logic.py``
     - yes
   * - P5
     - serious
     - 1 uA of idle current with CLK running is taken before any wire: the bench's clock buffer, the
       toggling clock pins of the comparators and the gate cell, the gate cell's own clock energy and
       the flip-flop leakage.
     - The comparators take the gated clock, so only the gate cell's clock pin and the bench's clock
       buffer toggle while idle. The idle current of VDD and VREF together is held to 2 uA at typ
       with CLK at 16 MHz and the bench's clock buffer (an sg13g2_buf_4) included, from a transient
       after a triggered conversion.
     - row ``idle_current`` of the ``triggered`` bench; the same figure at fast is the datasheet's
       leakage
     - yes
   * - P6
     - minor
     - The wake-up RC of the bias is longer than planned, but the diode's gm sets the last approach
       and decision 1 comes about 280 ns after the first enabled edge.
     - The tail current at decision 1 of the first conversion after a long power-down is judged
       against an always-on copy of the bias, read on a replica of one tail unit.
     - rows ``wake_tail_error`` (every corner) and ``wake_dc_typical``, ``wake_dc_corners`` of the
       ``triggered`` bench
     - yes
   * - P7
     - minor
     - The boost reaches 2.22 V at full scale and 2.27 V at 110%, and at each tracking start the
       switch's gate-to-drain was expected near 1.6 V while vs sits at VSS.
     - The stress bench runs three tracking starts with a 110% input.
     - ``sampler_stress``: the switch's gate-to-source and gate-to-drain at most 1.22 V, its boosted
       gate at most 2.21 V
     - yes
   * - P8
     - minor
     - Every dc input has decisions within 0.1 to 0.4 LSB of their thresholds, under the model
       agreement of 0.54 LSB, so a bit-for-bit comparison of whole conversions fails by chance.
     - The behavioural view's raw decisions are compared with the transistor run's up to the first
       decision of each conversion that lies within 0.54 LSB of its threshold, with the view's
       stated offset added to the input.
     - ``tests/test_behavioural_view.py``: ``test_view_takes_the_transistor_decisions`` against
       ``tests/cases/dc_decisions_typ.txt``, and ``test_comparison_catches_a_wrong_view`` with a
       wrong weight and swapped branches
     - yes
   * - P9
     - minor
     - The planted ``cdac_step2_plate_oversized`` edited a size in the schematic, which nothing
       simulates once the array has its layout key.
     - The fault now changes a unit group of step 2 in ``cells/cdac.spice``, which the layout script
       places from, and its build remakes the array's GDS.
     - fault ``cdac_step2_plate_oversized`` of ``signoff/adc.toml``, aimed at ``sndr_calibrated``
     - yes
   * - P10
     - minor
     - The plan's CI estimate was stale, and the array adds two extractions.
     - The CI wall time is recorded for each landing on one machine, in the README.
     - README, section CI
     - yes
