=====================================
PASWO design review of the plan
=====================================

1. Findings
===========

The plan was reviewed by reading only, before any circuit existed, by reviewers who had no part in it and were given only the requirements and the plan. Each finding below was worked as a concrete case against the plan's own numbers. The table gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DIV_EN also switched the buffer. Its input pair loses 4 to 8 fF of gate capacitance when its tail turns off, which moves code 0 up by 2.7 to 5.4 MHz after calibration, so the in-use error reaches 6 to 9 MHz against 5 MHz. The model saw one buffer state only.
     - serious
     - The buffer stays on with EN and DIV_EN gates only the prescaler and converter. The buffer gate is driven through a capacitive divider. The search counts calibration-state frequencies and the model judges use-state frequencies.
     - ``tran.div_en_shift_mhz`` at codes 0, 64 and 127 at every corner, held to 0.5 MHz by the project row ``div_en_shift``.
   * - R2
     - A 1 mV imbalance set at time zero decays with a 1.3 ns envelope time constant to about 7e-12 V before EN rises 25 to 50 ns later, so start-up grows from round-off and a symmetric schematic may not start.
     - serious
     - Every start-up bench applies the imbalance at the rising edge of EN, as a short differential charge from a source of known resistance.
     - ``whole.t90_ns`` at every corner, shown beside ``startup.t90_ns`` at slow (agreement within 10 ns is the review's check).
   * - R3
     - The logic had no way to keep the oscillator on outside an event. Only rst_n stopped it, and rst_n cleared the code, so the specified on and off cycling per packet with the code held was impossible.
     - serious
     - Input osc_on, osc_en = busy or osc_on, the code is cleared only by rst_n, and start is accepted while the oscillator is on.
     - Icarus test of paswo_cal: an event, osc_on low for 10 us and high again, code unchanged, osc_en follows osc_on, div_en stays low.
   * - R4
     - At slow, code 0, the tank swings about 0.4 V peak per side and the buffer's low output is 0.59 V. Keeping pair and tail saturated needs a drain at 0.71 V or more, whatever the input common mode. A stacked CML latch clock pair fails the same way.
     - serious
     - The buffer gate is driven through a capacitive divider of about 2:1 to a lower common mode set by a large rppd bias. The latch clock is level-shifted the same way or the latch has no stacked tail.
     - ``tran.tail_headroom_mv`` at code 0 at every corner, held to 50 mV by the project row ``tail_headroom``, and the ``swing`` row.
   * - R5
     - The headroom rule covered switching pairs too. The conducting pair device sees Vg - Vd equal to the differential peak, so it is in triode at every peak and no circuit could meet the rule.
     - minor
     - Switching pairs are exempt from the headroom rule. The amplitude at code 0 is taken from ``tran``, and the model's large-signal term is fitted at codes 16 and 112 and compared at 0, 64 and 127.
     - ``tail_headroom`` lists tail and mirror devices only. ``model_agreement`` at code 0 (pending with the model).
   * - R6
     - A bit-3 unit planted at twice its size opens a gap of 2 LSB, so the calibration figure reads 4.1 to 5.4 MHz and the fault is caught at slow only, by 0.4 MHz.
     - minor
     - The unit is planted at three times its size, which gives 6.8, 7.4 and 8.1 MHz at fast, typical and slow.
     - The model fault, pending with the model.
   * - R7
     - The whole-circuit run needs about 750 ns, not 550 ns, and start-up simulates the whole bank for 500 ns at two codes, so the benches add up to about 130 core-minutes at three corners.
     - minor
     - The ``whole`` and ``startup`` budgets were raised to 10 and 6 core-minutes. In the CI sign-off run, ``whole`` took 26, 23 and 37 minutes at typical, slow and fast, ``tran`` 15 minutes at each corner and ``startup`` 7 minutes at slow, each on one core, so the run took 2,332 s on 8 cores, over its 30-minute aim.
     - CI prints the sign-off wall time.

2. Later cases
==============

Later readings of the plan, the specification and the datasheet raised the cases below. S1 was worked by reading and checked by the shortest simulation that shows it, and S2 by the operating point of the top level in the off mode and by runs of the ``tran`` fixture with a capacitor added from IREF to VSS, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The model separates the counting state (DIV_EN high) from the use state (DIV_EN low) only through small-signal ``ac`` capacitances, and ``ac`` has no running prescaler, so both states can come out equal. A 1.5 MHz large-signal shift in ``tran`` would give a true worst error of 3.5 + 0.5 + 1.5 = 5.5 MHz while the model still reports about 4.0 MHz.
     - serious
     - The shift when DIV_EN falls is held to 0.5 MHz at every corner by a project row on ``tran``, so a larger shift fails sign-off whatever the model says. The model must take its use-state frequencies from transients of the whole chain with the prescaler and converter running and stopped at its fitting codes.
     - ``div_en_shift`` row on ``tran.div_en_shift_mhz``. The model's part stays on the open list until the model is built.
   * - S2
     - Drift sensitivities rise with capacitance on IREF, which no bench loads, and the prescaler latches' state-setting pull-downs also draw current in the off mode.
     - moderate
     - Datasheet sections 2, 3 and 8 state both.
     - No bench measures either.

3. Review of the first landing
==============================

The first landing was reviewed by reading its netlists and benches and by running its own benches, unchanged or with one parameter moved, at the corners and crossings named. Each case below was reproduced with the shortest run before it was mended. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The prescaler bench at fast with its source at 2.0 and 2.1 GHz, 300 mV peak, gave DIV4 at RF/2, with 22 of 22 periods wrong at 1.95 GHz. The second divide-by-2 free-ran near 1.7 GHz because its clocked tails never cut off fully, and locked 1:1 to a 1.0 GHz clock.
     - serious
     - Second stage with 1.9 kohm loads, a 10 um hold pair and larger clock coupling capacitors, first stage with 1 kohm loads for more clock swing into the second.
     - Project row ``prescaler_low`` (1.95 GHz, every corner) beside the specification's ``prescaler`` row, both from one run of ``prescaler``.
   * - V2
     - ``tran`` at ss, 1.08 V, 85 C with passives at wcs gave 261 mV peak at the prescaler input at code 127. The loop gain at slow, code 127, was 1.57 against the plan's 2, because the L = 0.26 um tail mirror gave 3.43 mA there.
     - serious
     - Pair widened to 160 um in 2 um fingers and the tail raised to 5.5 mA (275 um), the bank unit lengthened to 3.84 um and the band re-centred on the extracted core with 14.5 um fixed capacitors. The swing is now 455.8 mV at slow and 398.7 mV at the worst crossing, and the loop gain 2.91 at slow and 2.47 at ss_hot (extracted core).
     - ``swing`` at every corner, the project row ``loop_gain`` (at least 2) at every corner, and ``make crossings``.
   * - V3
     - After a step of 63 or 64 units the amplitude was reported to collapse for up to 100 ns at slow, against a settle of 50 ns before the window opens.
     - serious
     - Measured with the new ``codestep`` bench, which steps the code 63 to 64 and back with the prescaler running. At slow on the first landing's circuit no DIV4 period was wrong after the settle, and none was wrong from the code change on, so the settle stays at two clk cycles. The collapse seen in ``tran`` came from V4, which that bench raised with every code change.
     - Project row ``codestep_periods`` (zero wrong periods at every corner).
   * - V4
     - Raising DIV_EN with the tank running dumped the latch tail gates' charge onto IREF through 8 um pass gates. At slow IREF fell from 0.58 V to 0.15 V, and ``codestep`` on the first landing's cells read the tail current 87% below its settled value at typical.
     - moderate
     - Each latch and the converter take a mirrored reference of their own. Only the gate of a 1 um by 0.26 um copy device hangs on IREF, and DIV_EN switches its drain side. In ``codestep`` the tail current now moves by 1.9% at most (slow, sign-off run on commit 91f7f43).
     - Project row ``tail_at_div_en`` on ``codestep``, the tail current within 5% over every two tank periods after DIV_EN rises.
   * - V5
     - No deck or configuration set ``num_threads=1``.
     - moderate
     - ``[spice] init`` sets it for every run.
     - Every run's ``.spiceinit`` in the sign-off folders.
   * - V6
     - A failed measure inside the ``tran`` loop kept the previous code's value.
     - minor
     - Every measure in a loop starts from -1 and a window that fails prints no figure, so the row fails.
     - ``tran``, ``codestep``.
   * - V7
     - ``whole`` took 37 minutes at fast and the sign-off run 39 minutes. ``tran`` took 22 minutes at typical once it followed the search's sequence, and the extracted core with every finger as its own device holds 769 devices against about 165 in the schematic, which would have made the transient benches several times slower (estimated from the device count, not run).
     - moderate
     - ``whole`` runs at a 20 ps step with reltol 2e-3 and KLU over 680 ns, its counts being judged on its own tank edges. ``tran`` runs at 6 ps with KLU over a shorter sequence. The benches simulate the core from a Magic extraction with parallel devices merged, which sign-off matches against the schematic.
     - CI prints the sign-off wall time, and each run's time is in its log.

4. Review of the model, logic bench and flow
============================================

The model, the logic bench and the flow were checked while they were built, by running their own benches and by reading the search logic and the model against the plan. Each case below was seen in a run, except M2 and M4, which were found by reading. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With div4 stopped inside a window, every later window of the event read that window's partial total (2514 counts) instead of zero, so a dead divider would have steered the search.
     - serious
     - The clk domain marks a window as opened only on a rising edge of the gate echoed from the div8 domain (failure record F29).
     - Logic bench cases "divider stopped in a window" and "divider stopped throughout", row ``logic_bench``.
   * - M2
     - target and win_sel are read during the whole event and not latched at start, so a change during an event mixes two targets.
     - minor
     - None in the logic. The datasheet states that both must be held for the whole event.
     - Not covered by a test.
   * - M3
     - The model's defaults and its parameter file were loaded by two initial blocks at time zero, whose order the language leaves open, so another simulator could have overwritten a corner's parameters with the defaults.
     - moderate
     - One initial block sets the defaults and then reads the file, and a file that lacks or repeats a parameter stops the run.
     - ``model`` at every corner, which prints the model's own frequencies at codes 0, 64 and 127.
   * - M4
     - When EN or DIV_EN falls, the model's DIV4 holds its level until the running half period ends (0.8 ns at most), where the converter goes low at once.
     - minor
     - None. No window of the logic closes on a falling enable.
     - Not covered by a test.
   * - M5
     - The kit has cell libraries at 1.08 V and 125 C (slow) and 1.32 V and -40 C (fast), not at the specification's -40 C and 85 C, and the flow's parasitics are one nominal extraction used at both corners.
     - moderate
     - The flow times the logic at the kit's own slow and fast libraries with a 5% derate early and late, which covers the wider temperature range at the slow corner.
     - Rows ``setup_slack``, ``hold_slack``, ``derate``.
   * - M6
     - The ``model`` bench takes about 14 minutes at slow and fast with the machine loaded, and the ``flow`` bench about 9 minutes on one thread, against the plan's budgets of 10 and 5 minutes.
     - moderate
     - Both stay within the 20-minute limit for one run on one core. The calibration sweep runs in Verilator, because Icarus took about 5 s for each event (failure record F30).
     - CI prints the sign-off wall time, and each run's time is in its log.

5. Review of the drawn core and the model
=========================================

The drawn core, the model, the logic bench and the flow were reviewed after they landed, by reading the netlists, the layout script, the extraction and the benches and by running the project's benches unchanged or with one parameter moved. The table gives each case with its severity, its fix and what covers it. Every case is repaired. W1 and W2 took a redesign of the bank's off state and a redrawn core, whose own review is in section 7. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At code 0 the off-state bank nodes swing to 1.74 V while the off switch gates and the bias devices sit at 0 V. A check over every MOS gave up to 1.60, 1.78 and 1.76 V across a bank switch at typical, fast and ff with -40 C, against the kit's 1.5 V for sg13_lv, and up to 0.46 V of forward bias on the bias pull-up drains.
     - serious
     - Repaired. The pull-ups take their sources from a rail at 2/3 VDD (``bank_rail``: three identical diode-connected PMOS, each in an N-well of its own, and a 10 pF MOS capacitor), while their N-wells stay at VDD, and their length is 0.5 um so that an off node follows a code step. On a hand-edited extraction with the rail at 0.7 VDD an off node swung between about 0.47 and 1.33 V at ff, 1.32 V, -40 C. The LOP/LON port is rated with the mixer's common mode at 0.7 V (failure records F51 to F54).
     - Rows ``device_stress`` (at most 1.5 V) and ``junction_forward`` (at most 0.3 V) on the ``stress`` bench, which reads every MOS of the IP and the rated mixer pair from the netlist it simulates: 1.259, 1.197 and 1.364 V and 0.056, 0.082 and 0.037 V at typical, slow and fast in the CI run of commit 46db78e, and 1.2131 to 1.3635 V and 0.0394 to 0.0848 V at the five crossings (``make crossings`` on commit d995bf6).
   * - W2
     - With the kit's ``pre_layout=1`` estimate on the same extraction, code 0 gives 2.5544 GHz (``ac``, slow) and 2.5439 GHz (``tran``, ff, 1.32 V, 85 C, wcs), under the 2.58 GHz row.
     - serious
     - Repaired. Every extracted MOS takes ``pre_layout`` from the parameter ``prelayout``, and two project rows run ``tran`` at ``pre_layout=1`` beside the span rows at 0. The uneven carries were removed first with a plate length for each bit (F55). The plates were then lengthened by about 7% and the fixed plates shrunk from 14.5 to 13.7 um, and the shorter pull-ups of W1 lower an off unit's capacitance as well.
     - Rows ``span_high_bounds`` and ``span_low_bounds`` at ``pre_layout=1`` with ``span_high`` and ``span_low`` at 0 (code 0 at ``pre_layout=1`` 2.6645, 2.6183 and 2.7113 GHz and code 127 at ``pre_layout=0`` 2.1909, 2.1202 and 2.2670 GHz at typical, slow and fast in the CI run of commit 46db78e). At the five crossings (``make crossings`` on commit d995bf6) code 0 at ``pre_layout=1`` reads 2.6009 GHz at ff, 1.32 V, 85 C, wcs, 0.81% above 2.58 GHz, and code 127 at ``pre_layout=0`` reads 2.2837 GHz at ss, 1.08 V, -40 C, bcs, 0.71% under 2.30 GHz. The largest step under 30 mismatch samples is 6.278 MHz at slow (*PASWO code steps under mismatch*, ``make mismatch`` on commit 91760e0).
   * - W3
     - The pair's lower dummy row floats in the extraction. ``ac`` at slow under mismatch sample 13 stops on a singular matrix at that node.
     - serious
     - Repaired. The tie from each tap row of the pair now runs into its dummy row's Metal1 sheet, and every dummy of the core is on VSS. The extraction stops on a net that is no port and touches only capacitors, gates and shorted dummies (``tools/check_floating_nets.py``).
     - The check at the end of ``make layout``, which refused the old extraction at ``pair_0/pair-1.G``, and ``tests/test_floating_nets.py``. ``ac`` at slow ran every one of mismatch samples 1 to 13 on the core with the tied dummies, and ``make mismatch`` on commit 91760e0 ran all 30 samples at slow and at fast on the core of W1 and W2 with no failed run.
   * - W4
     - The model bench fitted and judged slow and fast at 1.2 V, because the deck's own supply came after the corner's header.
     - serious for the figures
     - The corner's parameters follow the deck body, each deck prints its supply, and the bench refuses a mismatch (failure record F36).
     - ``model.supply_ac_v`` and ``model.supply_tran_v`` at every corner (1.2000, 1.0800 and 1.3200 V at typical, slow and fast in the CI run of commit 3c7c556), and ``tests/test_model_supply.py``, which runs ngspice on both orders.
   * - W5
     - The flow timed div4 at 1.469 ns, the typical band top over four, with no clock uncertainty.
     - moderate
     - div4 at 1.333 ns (3.0 GHz over four) with 80 ps of uncertainty on div4 and div8 (failure record F37).
     - Rows ``setup_slack`` and ``hold_slack`` (0.256 and 0.096 ns in the CI run of commit 3c7c556).
   * - W6
     - Trapezoidal steps of 6 ps read a tank's frequency 0.084% low, and the datasheet put part of that difference down to large-signal operation.
     - moderate
     - Repaired. ``tran`` and the model bench's transient correct each window for the phase that trapezoidal integration loses in every step the run took (``benches/tank_frequency.py``), and the datasheet no longer puts the difference from the impedance peak down to large-signal operation alone.
     - ``tests/test_tank_frequency.py`` on an ideal tank in ngspice, which holds the corrected frequency within 0.005% at 6 ps and 1 ps (the run that wrote the test read 0.0843% low at 6 ps and 5e-6% off after the correction). ``tran`` at typical at 6 ps against the same deck at 1.5 ps, both corrected, agreed within 0.0013% at codes 0, 64 and 127 (run once outside CI, on a hand-edited extraction of the new tail before it was drawn).
   * - W7
     - With DIV4 stopped just after the window opened, the next read passed the previous window's count.
     - minor
     - ``seen`` comes from a toggle flipped by the edge that restarts the counter (failure record F38).
     - Logic bench cases with DIV4 stopped at the opening of window 3, at the 4-cycle and the 640-cycle window, row ``logic_bench`` (0 failures of 959 checks in the CI run of commit 3c7c556).
   * - W8
     - Sign-off took 1,976 s in a clean-clone run and about 215 core-minutes.
     - minor
     - The bit 3 fault is judged through the project row ``calibration_bank``, the calibration sweep at typical with the model fitted from the ``ac`` peaks alone, and the transients of ``model``, ``tran`` and ``whole`` run shorter or with fewer time points (failure record F41).
     - CI prints the wall time and the summed run time of sign-off (1,396 s and 156 core-minutes in the CI run of commit 3c7c556, ``.ci/run`` 1,450 s, and 486 s and 44 core-minutes in that of commit 72c46f6).
   * - W9
     - ``tran``, ``codestep`` and ``model_tran`` start the tank through 40 fF from EN and its inverse for the whole run. Code 77 at typical reads 2.3491 GHz with them and 2.3547 GHz with a current pulse.
     - serious for span_low
     - Repaired. Every transient bench includes one fixture (``benches/chain.spice``) with the supplies, the kit drivers, the mixer load and a kick that moves a set charge from LON to LOP while the bench's EN drive rises and carries no current after it. The span rows and the model were run again on it.
     - ``tests/test_transient_fixture.py``, which refuses a bench element on an IP net and checks the kick's charge in ngspice. Rows ``span_high`` and ``span_low`` in the CI run of commit 72c46f6 (2.6210 GHz at slow and 2.2788 GHz at fast), and ``make crossings`` on commit 9115df4, where span_low at ss, 1.08 V, -40 C with passives bcs reads 2.29526 GHz against 2.30.
   * - W10
     - ``make`` on a fresh clone with an empty HOME stopped after 2 s, because ``whole`` did not build the layout.
     - serious for users
     - Every README command builds what it simulates (failure record F39).
     - ``tests/test_readme_commands.py`` in CI, and ``make`` on a fresh clone of commit 3c7c556 with an empty HOME, which built the layout and ran ``whole`` at typical in 10.4 minutes with no wrong step.

6. Review of the landed main-command and model-supply change
============================================================

The landing that repaired W4, W5, W7, W8 and W10 was rerun from a clean clone, and held-out transients (a 0.5 ns current kick, steps of 1.5 to 3 ps, windows of 20 periods) found one more case in the core and measured how far the model stood from a clean transient. The table gives the case and the finding with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W11
     - At ss, 1.08 V, -40 C with passives wcs, code 0, the tank read 2.64225 GHz 30 ns after EN, 2.62756 GHz at 70 ns and 2.6225 GHz from 250 ns on, while typical and fast settled by 30 ns. The tail gates of ``osc_tail`` and ``cml_buffer`` reached the IREF diode through transmission gates passing about 0.58 V, so 80 ns after EN the core's tail current was 6% and the buffer's 14% below their final values. A receiver that cycles the oscillator per packet saw 20 MHz of drift in the first 150 ns, and ``tran`` and ``model_tran`` read code 0 on an unsettled tank at slow.
     - serious
     - The mirror gates stay on the IREF diode, and each tail is switched in its source by an NMOS with its source at VSS and its gate driven rail to rail by local inverters. An always-on copy of one switch finger sits in the diode's source and in the source of every 20 uA reference copy, so every ratio holds with the switch drop (failure records F42 to F44 and F46). The transient windows open 64 ns after EN and 60 ns after a code reaches the pins, which the rows ``bias_settle`` and ``code_step_settle`` bound.
     - Rows ``bias_settle`` (at most 50 ns; 10.36, 12.09 and 8.31 ns at typical, slow and fast in the CI run of commit 72c46f6) and ``code_step_settle`` (at most 40 ns; 16.33, 20.77 and 13.04 ns), and ``make crossings`` on commit 9115df4 (7.95 to 12.85 ns and 10.3 to 29.6 ns at the five crossings).
   * - M7
     - The model fitted at slow read 0.586%, 0.265% and 0.164% low against clean transients at codes 23, 77 and 101, against the 0.2% of the agreement row. The kick of W9 accounted for 0.22% at code 23, the integrator error of W6 for 0.06% and the settling of W11 for 0.09%.
     - serious for the figures
     - The model is fitted and judged on transients that carry none of the three errors.
     - Row ``model_agreement`` (0.079%, 0.128% and 0.062% at typical, slow and fast in the CI run of commit 72c46f6).

7. Review of the planned core change
====================================

The order that repaired W1 to W3 was read before the work by one reviewer who had no part in it, against the specification, the plan and the landed design. The table gives each of its five findings with the answer built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Code 0 at ``pre_layout=1`` at ff, 1.32 V, 85 C, wcs and code 127 at ``pre_layout=0`` at ss, 1.08 V, -40 C, bcs need a capacitance ratio of 1.258 where the core gave 1.236, and widening the bank raises the largest step about in proportion.
     - serious
     - The uneven carries were removed before the bank was widened (F55), and the margins were budgeted at about 0.5% at each end.
     - The crossings of W2 (0.81% and 0.71%) and the largest step under mismatch, 6.278 MHz at slow against the 7 MHz row.
   * - C2
     - A raised gate low level alone leaves the pull-down at 1.74 V and the pull-up forward biased, and resistor bias to VDD alone leaves the switch at 1.74 V.
     - serious
     - The unit-node rail was taken, at 2/3 VDD, which holds the pull-ups on at 1.08 V and -40 C. A rail of VDD less one threshold failed there (F53), and the first rail with 2 um pull-ups failed the settling rows (F52).
     - Rows ``device_stress`` and ``junction_forward`` (W1), and ``bias_settle`` and ``code_step_settle`` (9.06, 11.09 and 10.69 ns and 8.59, 14.40 and 7.26 ns at typical, slow and fast in the CI run of commit 46db78e).
   * - C3
     - A step under 2 ps at 2.79 GHz would make ``tran`` about 32 minutes and ``whole`` about 84.
     - serious
     - ``tran`` and the model's transient correct each window from the steps the run took, and ``whole`` and ``codestep`` count the tank's own edges, where the error cancels.
     - ``tests/test_tank_frequency.py`` (W6).
   * - C4
     - The rated mixer pair on LOP/LON with its channel at 0.4 V sees 1.64 V at ff, 1.32 V, -40 C.
     - serious
     - The ``stress`` rows cover the mixer pair. At 0.6 V it still saw 1.516 V at fast (F54), so the port is rated with the mixer's common mode at 0.7 V.
     - ``stress.stress_mixer_v`` (1.163, 0.963 and 1.364 V at typical, slow and fast in the CI run of commit 46db78e, the largest voltage of the fast corner).
   * - C5
     - A unit node falls to about -0.4 V for under 1 ns when its bit turns off, under every fix.
     - moderate
     - The rows bound the steady states. The ``stress`` bench steps bit 6 off (code 64 to 63) and prints the largest forward bias in the next 5 ns and how long any junction stays above 0.3 V, and the datasheet states both.
     - ``stress.turnoff_forward_v`` and ``stress.turnoff_forward_ns`` (0.356, 0.329 and 0.297 V, lasting above 0.3 V for 7.7, 44.8 and 0 ns at typical, slow and fast in the CI run of commit 46db78e). At slow the pulse lasts far longer than the estimate of the review, because the pull-ups charge the nodes towards VR with the least gate drive there.

