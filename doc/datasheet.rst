=====================================
PASWO datasheet
=====================================

1. Description
==============

PASWO is a 2.4 GHz LC oscillator for the uncertain-IF front end of a wake-up receiver, in IHP SG13G2 at 1.2 V. An NMOS cross-coupled pair with an NMOS tail mirror drives a lumped 2 nH centre-tapped coil (Q of 10 at 2.4 GHz) outside the drawn core. A 7-bit binary bank of 127 switched cap_cmim units, each with its own NMOS switch, sets the frequency, and no varactor is used. The tank drives the mixer directly and a CML buffer with rppd loads, which is followed by a CML divide-by-4 prescaler and a CML-to-CMOS converter.

At each wake event the search logic paswo_cal counts the divided oscillator against a 40 MHz clock and sets the bank code by successive approximation, ending on the nearer of the two codes that bracket the target. The oscillator then runs open-loop with the code held, and it can be cycled on and off for each packet.

.. code-block:: text

    IREF --> osc_core (pair, tail mirror, 7-bit bank, fixed cmim) <--> coil 2 nH (lumped)
                 | LOP/LON (tank, also to the mixer)
                 v
             cml_buffer (rppd loads, on with EN) --> prescaler (CML /2 /2) --> cml2cmos --> DIV4
                                                     +------- on with DIV_EN -------+
                                                                                      |
    CLK 40 MHz --> paswo_cal: static /2, counter, search --> CODE[6:0], EN, DIV_EN <--+

Every figure in this datasheet names the run that made it and its view. "Extracted" means the oscillator core simulated from its own Magic extraction (capacitance only) with the buffer, prescaler and converter from their schematics with estimated wire loads. "Model" means the real-number model of section 7, fitted at the same corner. The CI run is the sign-off run of ``make test`` on a clean clone of commit 72c46f6, in which every row was met and both configurations ended SIGNOFF PASS.

2. Pins
=======

The analog top level ``paswo`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IREF
     - input
     - 100 uA reference current into the pin; every bias is mirrored from it
   * - EN
     - input
     - CMOS, oscillator and buffer on; low opens the switches in their tail sources, while the mirror gates stay biased from IREF
   * - DIV_EN
     - input
     - CMOS, prescaler and converter on; raised only while the logic calibrates
   * - CODE[6:0]
     - input
     - CMOS bank code; code 0 is the highest frequency
   * - LOP, LON
     - output
     - tank nodes to the mixer (rated with one mixer switch pair, sg13_lv_nmos W = 10 um, L = 0.13 um per side, with the mixer's common mode at 0.6 V)
   * - DIV4
     - output
     - CMOS square wave at RF/4, low while DIV_EN is low

The search logic ``paswo_cal`` has the pins below. ``clk`` and ``div4`` are unrelated clocks.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 40 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, released on the second clk edge
   * - start
     - input
     - begins one calibration event, also while the oscillator is already on; ignored while busy
   * - osc_on
     - input
     - keeps the oscillator on outside an event (for a packet) with the code held
   * - target[12:0]
     - input
     - target count, f_target x T_window / 8; must be held for the whole event
   * - win_sel[1:0]
     - input
     - window of 640 (00), 64 (01) or 4 (10) clk cycles; 11 is 640; must be held for the whole event
   * - div4
     - input
     - RF/4 from DIV4
   * - code[6:0]
     - output
     - bank code to CODE[6:0], held between events and cleared only by rst_n
   * - osc_en, div_en
     - output
     - to EN and DIV_EN; osc_en is busy or osc_on, div_en is busy
   * - busy, done
     - output
     - status; done is high for one clk cycle at the end of an event
   * - count[12:0]
     - output
     - count of the last window

3. Operating modes and sequences
================================

PASWO has three modes. In the off mode EN and DIV_EN are low, and the tail of every block is off. Only the IREF diode carries current, and the tail mirror gates of the core and the buffer stay at its voltage, so the tank's bias needs no settling when EN rises. In the calibration mode both are high and paswo_cal counts DIV4. In the use mode EN is high with DIV_EN low, so the prescaler and converter are off while the tank and buffer run at the code found.

A calibration event begins with a start pulse. The logic raises osc_en and div_en and waits 8 clk cycles (200 ns) for the tank to start. For each bit from 6 down to 0 it sets the bit, waits 2 clk cycles for the bank and the amplitude to settle, opens the counter for one window and compares the count with the target. A count above the target means the frequency is too high, so the bit is kept. After bit 0 the code c and c + 1 bracket the target, and one more window measures the code of the two that was not measured yet. The code whose count lies nearer the target is kept, and a tie keeps c. Targets above f(0) end at code 0 and targets below f(127) end at code 127. The target count is f_target x T_window / 8, so one count is 0.5 MHz at RF with the default window.

The event times below were measured by the logic bench around the model (``logic`` bench of the CI run). They cover 8 windows with their settle and read cycles and the start-up wait.

.. list-table::
   :header-rows: 1

   * - Window (win_sel)
     - Window length
     - One count at RF
     - Event time
   * - 640 cycles (00 or 11)
     - 16 us
     - 0.5 MHz
     - 129.0 us
   * - 64 cycles (01)
     - 1.6 us
     - 5 MHz
     - 13.8 us
   * - 4 cycles (10)
     - 0.1 us
     - 80 MHz
     - 1.8 us

With the shorter windows one count alone is 5 MHz or more, so only the 640-cycle window can meet the calibration limit. The shorter windows serve tests and the whole-circuit bench. With osc_on high the oscillator stays on across an event and after it, and the code found is held. With osc_on cycled for each packet the tank restarts from the held code in the start-up and settling times of section 6, and no new event is needed until the drift of section 8 has used the error budget.

4. Electrical characteristics
=============================

The table gives every row of the specification with its worst figure at each corner, from the CI run. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - View
   * - span_high, transient frequency at code 0
     - at least 2.58 GHz
     - 2.6767
     - 2.6210
     - 2.7338
     - extracted
   * - span_low, transient frequency at code 127
     - at most 2.30 GHz
     - 2.2022
     - 2.1312
     - 2.2788
     - extracted
   * - step_max, largest code step
     - at most 7 MHz
     - 5.654
     - 5.876
     - 5.403
     - extracted
   * - monotonic, smallest code step
     - at least 0.05 MHz
     - 1.692
     - 1.890
     - 1.463
     - extracted
   * - step_max_mismatch, 10 samples
     - at most 7 MHz
     - 5.565 to 5.750
     - 
     - 
     - extracted
   * - monotonic_mismatch, 10 samples
     - at least 0.05 MHz
     - 1.451 to 1.907
     - 
     - 
     - extracted
   * - startup, EN to 90% amplitude from 1 mV
     - at most 200 ns
     - 
     - 13.16
     - 
     - extracted
   * - swing, differential peak at the prescaler input
     - at least 300 mV
     - 462.8
     - 455.0
     - 450.3
     - extracted
   * - prescaler, wrong periods at 3.0 GHz, 300 mV peak
     - 0
     - 
     - 0 (85 C)
     - 
     - schematic
   * - supply_current, core, buffer, prescaler, converter
     - at most 11 mA
     - 9.687
     - 
     - 
     - extracted
   * - search_tt and search, wrong search steps
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - calibration, distance from the target
     - at most 5 MHz
     - 2.757
     - 2.718
     - 2.621
     - model
   * - model_agreement, model against transient
     - at most 0.2%
     - 0.0792
     - 0.1279
     - 0.0619
     - model, extracted
   * - logic_bench, failed checks
     - 0
     - 0 of 959
     - 
     - 
     - RTL
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - RTL
   * - setup_slack, slow library, 5% derate
     - at least 0 ns
     - 0.256
     - 
     - 
     - routed logic
   * - hold_slack, fast library, 5% derate
     - at least 0 ns
     - 0.096
     - 
     - 
     - routed logic
   * - derate, early and late
     - at least 5%
     - 5.0
     - 
     - 
     - routed logic
   * - route_violations
     - 0
     - 0
     - 
     - 
     - routed logic
   * - phase_noise (stretch), 1 MHz offset, estimate
     - at most -110 dBc/Hz
     - -124.8
     - -125.6
     - -124.2
     - extracted

The project holds rows of its own from the design reviews. Their figures come from the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - View
   * - div_en_shift, shift when DIV_EN falls
     - at most 0.5 MHz
     - 0.040
     - 0.059
     - 0.034
     - extracted
   * - tail_headroom, lowest Vds - Vdsat
     - at least 50 mV
     - 179.4
     - 89.7
     - 277.2
     - extracted
   * - loop_gain, small-signal, code 127
     - at least 2
     - 3.056
     - 2.923
     - 3.217
     - extracted
   * - prescaler_low, wrong periods at 1.95 GHz
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - tail_at_div_en, tail change when DIV_EN rises
     - at most 5%
     - 1.25
     - 2.52
     - 1.01
     - extracted
   * - codestep_periods, wrong DIV4 periods after the settle
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - bias_settle, EN to the frequency within 0.5 MHz of its settled value
     - at most 50 ns
     - 10.36
     - 12.09
     - 8.31
     - extracted
   * - code_step_settle, code 63 to 64 to the frequency within 0.5 MHz
     - at most 40 ns
     - 16.33
     - 20.77
     - 13.04
     - extracted
   * - calibration_bank, calibration error, model fitted from ac alone
     - at most 5 MHz
     - 2.806
     - 
     - 
     - model

The drawn core has a configuration of its own, ``signoff/paswo_core.toml``, with DRC of the kit's KLayout deck, LVS against the schematic and one row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - View
   * - core_step_max, largest code step of the drawn core
     - at most 7 MHz
     - 5.655
     - 5.877
     - 5.404
     - extracted by sign-off
   * - DRC, kit's KLayout deck
     - no error
     - 0
     -
     -
     - layout
   * - LVS against the schematic
     - match
     - match
     -
     -
     - layout

The rows ``device_stress`` and ``junction_forward`` hold the voltages across every MOS of the IP and of the rated mixer pair. The ``stress`` bench reads each device from the netlist it simulates and takes its terminal voltages over 24-period windows at codes 0 and 127 in both states, placed as in ``tran``. It then steps the code from 64 to 63 with DIV_EN low, which turns bit 6 off and bits 0 to 5 on, and follows every junction for 60 ns. The rows are not met yet and have no CI figures. The table gives the figures of ``signoff sim`` runs of the bench on the core of commit 3fd73bf with the mixer's common mode at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - device_stress, largest \|Vgs\|, \|Vgd\| or \|Vds\|
     - at most 1.5 V
     - 1.595
     - 1.383
     - 1.792
   * - junction_forward, largest forward bias of a source or drain junction
     - at most 0.3 V
     - 0.395
     - 0.304
     - 0.473
   * - largest voltage across the mixer pair
     -
     - 1.283
     - 1.049
     - 1.516
   * - largest forward bias in the 5 ns after the code step
     -
     - 0.390
     - 0.365
     - 0.432
   * - time until no junction is forward biased by more than 0.3 V after the code step
     -
     - 1.23 ns
     - 1.23 ns
     - more than 60 ns
   * - tank common mode and highest tank voltage, code 0, use state
     -
     - 1.195, 1.883
     - 1.075, 1.650
     - 1.315, 2.116

The largest voltage is drain to source of a bank pull-down of bit 4 at code 0, whose unit node swings about VDD while the pull-down's gate and source sit at 0 V, and the largest forward bias is on the drain of that unit's pull-up PMOS, whose N-well is at VDD. After the code step the forward bias peaks on the pull-ups of bits 0 and 1 as those bits turn on, and at fast the junctions of the off units stay above 0.3 V on every tank peak after it, as in the steady states. The mixer pair sees the tank's peak less its common mode, so at fast it exceeds 1.5 V by 16 mV.

5. Tuning
=========

The tuning curve is the tank's impedance peak with the core biased, on the extracted core with its real loads (``ac`` bench, 128 codes). Frequency falls monotonically with code at every corner, and the largest step sits at code 0 of the fast corner, where a uniform unit step is largest.

.. image:: tuning.png
   :alt: Frequency and code step against code at the three corners

The table gives the impedance-peak frequencies of the ``ac`` bench and the transient frequencies of the ``tran`` bench at the ends of the range, from the CI run (extracted). The transient is read in 24-period windows once the tank has settled, with nothing of the bench left on the tank, and each window is corrected for the phase that trapezoidal integration loses at every step (the correction is about 0.08%, and a run at a quarter of the step agreed within 0.002% at typical, once, outside CI, on a hand-edited extraction of the new tail before it was drawn). The transient lies up to 0.9% above the small-signal peak, most at code 127 of the slow corner and least at fast, where code 0 lies 0.06% below it. With the bench's own errors removed, that difference is the core's operation at full swing against its small-signal bias point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak, code 0 (GHz)
     - Peak, code 127 (GHz)
     - Transient, code 0 (GHz)
     - Transient, code 127 (GHz)
     - Largest step (MHz)
     - Smallest step (MHz)
   * - tt
     - 2.6689
     - 2.1899
     - 2.6767
     - 2.2022
     - 5.654
     - 1.692
   * - slow
     - 2.6068
     - 2.1123
     - 2.6210
     - 2.1312
     - 5.876
     - 1.890
   * - fast
     - 2.7355
     - 2.2761
     - 2.7338
     - 2.2788
     - 5.403
     - 1.463

Under mismatch (10 samples at typical, extracted) the largest step lies between 5.565 and 5.750 MHz and the smallest between 1.451 and 1.907 MHz, so every code stays monotonic.

6. Start-up, settling, swing, current and phase noise
=====================================================

Start-up is measured from the rising edge of EN with a 1 mV differential imbalance applied at that edge, to 90% of the final differential amplitude. The ``startup`` bench gives 13.16 ns at slow, 1.08 V and -40 C (extracted), against a limit of 200 ns, and 7.63 ns at code 0. Before the tail was redrawn the same start took 59.55 ns, most of it spent while the tail current came up through its transmission gate. With the current present within a nanosecond of EN, the amplitude grows from 1 mV with a time constant under 1 ns at a loop gain near 3. The logic's 200 ns start-up wait therefore covers the slowest start with a wide margin.

The tail mirrors of the core and the buffer keep their gates on the IREF diode while EN is low, and EN closes a switch in each tail's source, so the bias is in place when the tank starts. The ``settle`` bench starts the tank from the same 1 mV at code 0 with DIV_EN high and reads its frequency in 20-period windows. The settling time runs from EN at VDD/2 until every later window lies within 0.5 MHz of the window 300 ns after EN (row ``bias_settle``, at most 50 ns, a quarter of the logic's start-up wait). The same bench steps the code from 63 to 64, the step of the most units, and times the frequency from the code at the pins to 0.5 MHz of its value 100 ns later (row ``code_step_settle``, at most 40 ns). It also gives the time at which the buffer's tail current, averaged over each tank period, stays within 1% of its value at 300 ns. The table gives the CI run's figures (extracted), and at the five crossings of the ranges (slow and fast process against the other supply, temperature and passives) the figures lie between 7.95 and 12.85 ns for the frequency, 7.3 and 9.6 ns for the buffer tail, and 10.3 and 29.6 ns for the code step (``make crossings`` on commit 9115df4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency settled (ns)
     - Frequency 20 ns after EN, from its settled value (MHz)
     - Buffer tail settled (ns)
     - Code 63 to 64 settled (ns)
   * - tt
     - 10.36
     - -0.016
     - 6.43
     - 16.33
   * - slow
     - 12.09
     - -0.071
     - 8.08
     - 20.77
   * - fast
     - 8.31
     - -0.011
     - 9.23
     - 13.04

The picture shows the frequency against time after EN at the three corners of the CI run. Before the tail was redrawn the slow corner read 20 MHz high 30 ns after EN and settled only after about 250 ns, because each tail gate reached the IREF diode through a transmission gate with almost no gate drive when slow and cold (design review, section 6, W11). A tank cycled per packet is now usable at its calibrated frequency a few tens of nanoseconds after EN rises.

.. image:: settle.png
   :alt: Tank frequency against time after EN at the three corners

The swing and the supply current at each code come from the ``tran`` bench of the CI run, in the calibration state with the prescaler and converter running (extracted). The swing is the differential peak at the prescaler input, and the current is that of the core, buffer, prescaler and converter together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, code 0 (mV)
     - Swing, code 64 (mV)
     - Swing, code 127 (mV)
     - Current, code 0 (mA)
     - Current, code 64 (mA)
     - Current, code 127 (mA)
   * - tt
     - 474.2
     - 462.8
     - 471.7
     - 9.66
     - 9.69
     - 9.69
   * - slow
     - 455.0
     - 478.0
     - 488.0
     - 8.54
     - 8.56
     - 8.53
   * - fast
     - 479.2
     - 456.5
     - 450.3
     - 10.63
     - 10.67
     - 10.68

The current limit of 11 mA applies at typical. At fast, 1.32 V and 85 C the same circuits draw 10.68 mA.

The phase noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient. The ``noise`` bench takes the tank's noise current density from ``.noise`` of the core and coil and converts it with the linear tank model L(df) = i_n^2 Rp^2 (f0 / (2 Q df))^2 / Vpeak^2, with Vpeak from the transient swing. It gives -124.8, -125.6 and -124.2 dBc/Hz at 1 MHz offset at typical, slow and fast, against the stretch target of -110 dBc/Hz. The estimate leaves out the noise that the pair's switching folds onto the carrier, so it is a bound from below on the phase noise, not a prediction of it.

7. Calibration
==============

The model ``rtl/paswo_osc_model.sv`` reads like its equations.

.. code-block:: text

    C(code) = C_fixed + sum of the set bits' C_bit       (ac, impedance peak, all 128 codes)
    d(code) = d_0 + d_slope * code                       (transient, codes 16 and 112)
    f(code) = (1 - d(code)) / (2 pi sqrt(L C(code)))     (L = 2 nH)

Each parameter has a value for the calibration state (DIV_EN high) and one for the use state (DIV_EN low). The ``model`` bench fits them at each corner. It runs ``ac`` at all 128 codes in both states, fits the fixed and per-bit capacitances by least squares, and takes d(code) from transients of the whole chain at codes 16 and 112, with the prescaler and converter running and then stopped. The transient is that of the ``tran`` bench: its 24-period windows open 64 ns after EN, 60 ns after a code reaches the pins and 12 ns after DIV_EN falls, and each window is corrected for the phase that trapezoidal integration loses at every step the run took. It then compares the model with transient frequency at codes 0, 64 and 127, which are never fitting codes, in both states. Every deck of the bench runs at the corner's supply, prints it, and the bench stops when it differs from the corner's. The model drives DIV4 as the converter does, at two tank periods a half cycle, from the rising edge of EN, and holds it low while DIV_EN is low. Start-up is not modelled, because the logic waits 200 ns before its first window (section 6).

The fitted parameters of the calibration state are below, from the ``model`` bench of the CI run. Those of the use state differ by less than 0.02% in capacitance and 0.005 points in d. The bank fit column is the largest distance of the fitted tank frequency from the ``ac`` peak over the 128 codes.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_fixed (fF)
     - C_bit of bit 0 (fF)
     - d(0)
     - d(127)
     - Bank fit
   * - tt
     - 1776.7
     - 6.800
     - -0.212%
     - -0.518%
     - 0.039%
   * - slow
     - 1862.1
     - 7.684
     - -0.369%
     - -0.882%
     - 0.044%
   * - fast
     - 1691.4
     - 5.928
     - 0.051%
     - -0.071%
     - 0.035%

The comparison with transient frequency in the use state gives the table below. The calibration state agrees as closely, and the largest difference of either state is the row ``model_agreement`` (0.079%, 0.128% and 0.062% at typical, slow and fast). A negative d means that the transient lies above the impedance peak. The line through codes 16 and 112 misses code 0 at slow by 0.13%, within the row, so the model keeps its linear d(code).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, transient / model (GHz)
     - Code 64, transient / model (GHz)
     - Code 127, transient / model (GHz)
     - Largest difference
   * - tt
     - 2.67667 / 2.67560
     - 2.40011 / 2.40202
     - 2.20218 / 2.20181
     - 0.079% (code 64)
   * - slow
     - 2.62095 / 2.61760
     - 2.33320 / 2.33452
     - 2.13116 / 2.13148
     - 0.128% (code 0)
   * - fast
     - 2.73378 / 2.73507
     - 2.47219 / 2.47371
     - 2.27883 / 2.27821
     - 0.062% (code 64)

The calibration row runs paswo_cal against the model with the 640-cycle window. The targets lie every 1 MHz from the use-state frequency at code 0 down to that at code 127 of the corner, and on every 2 MHz channel from 2402 to 2480 MHz. The search counts the calibration-state frequency, and the error is the distance of the use-state frequency at the chosen code from the target.

.. image:: calibration.png
   :alt: Calibration error against target at the three corners

.. list-table::
   :header-rows: 1

   * - Corner
     - Targets
     - Band (MHz)
     - Worst error (MHz)
     - At target (MHz)
     - Code chosen
   * - tt
     - 514
     - 2675 to 2202
     - 2.757
     - 2600
     - 15
   * - slow
     - 526
     - 2617 to 2132
     - 2.718
     - 2589
     - 5
   * - fast
     - 497
     - 2735 to 2279
     - 2.621
     - 2700
     - 7

The error stays under half the largest step plus one count. The DIV_EN shift moves the use state by less than 0.1 MHz from the counted state, because only the buffer's gate-drain capacitance carries the divider's state to the tank.

8. Drift between events
=======================

Between events the oscillator runs open-loop, so a change of temperature or supply after calibration moves the frequency away from its target. The sensitivities below come from ``tran`` at typical process with only the temperature or the supply moved (the two ``signoff sim`` runs of ``make drift`` on commit 31b5510, whose circuits and layout are those of the CI run and whose ``tran`` bench differs from it only by the 1 Tohm node shunt of failure record F50, extracted core). Each sensitivity is the change between the two ends of its range divided by the range.

.. list-table::
   :header-rows: 1

   * - Code
     - f at -40 C (GHz)
     - f at 85 C (GHz)
     - Temperature (kHz/K)
     - f at 1.08 V (GHz)
     - f at 1.32 V (GHz)
     - Supply (MHz/V)
   * - 0
     - 2.67716
     - 2.67543
     - -13.8 (-5.2 ppm/K)
     - 2.67673
     - 2.67683
     - +0.4
   * - 64
     - 2.40178
     - 2.39862
     - -25.3 (-10.5 ppm/K)
     - 2.40045
     - 2.39988
     - -2.4
   * - 127
     - 2.20405
     - 2.20049
     - -28.4 (-12.9 ppm/K)
     - 2.20303
     - 2.20149
     - -6.4

The frequencies are those of the use state. The lumped coil of the benches has no temperature coefficient, so these figures hold the drift of the transistors and the cap_cmim bank only, and a drawn coil adds its own. The earlier figures of this section (up to -22.1 kHz/K and -11.8 MHz/V, commit 77104c2) were read from transients with the 40 fF kick on the EN pin, the tail bias of the transmission gates and no integrator correction. Which of these moved the supply figure at code 0 from -11.8 to +0.4 MHz/V was not separated.

The calibration leaves at most 2.76 MHz of error at typical (model). With the 5 MHz limit, the remaining budget sets how far temperature or supply may move before a new event is needed, as the table shows for the worst code.

.. list-table::
   :header-rows: 1

   * - Change between events
     - Worst sensitivity
     - Change that uses the remaining budget
   * - temperature
     - -28.4 kHz/K (code 127)
     - 79 K
   * - supply
     - -6.4 MHz/V (code 127)
     - 350 mV

With a regulated supply, as in the published receiver, the supply term is small, so temperature sets the recalibration interval. The logic costs one event of 129.0 us for each recalibration.

9. Changes from the published receiver
======================================

The published receiver (doctoral dissertation on reconfigurable wake-up receivers, section 5.3.3 "LO considerations" and section 5.4.2 "Local Oscillator and Frequency Stability") calibrates its LC oscillator at each event with an integrated type-II PLL and stores the control voltage in a 7-bit capacitor DAC. PASWO replaces that loop as the table shows.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Item
     - Published receiver
     - PASWO, and why
   * - Calibration
     - type-II PLL, about 70 us settling in simulation and a 2 ms event with the DAC capture
     - counter-based successive approximation, 129.0 us an event with no analog loop, so nothing settles or leaks after the event
   * - Tuning element
     - varactors set by a stored control voltage
     - binary bank of switched cap_cmim units and no varactor, so supply and control-voltage noise do not reach the tank through a varactor, and the code is held in registers
   * - Frequency resolution
     - continuous
     - one code step, at most 7 MHz, so the error after calibration is half a step plus one count (0.5 MHz)
   * - Coil
     - 7.5 nH with a 140 uA bias
     - 2 nH lumped, Q of 10, for a tuning range of 2.30 to 2.58 GHz with margin at every corner at 1.2 V, at the cost of a tail current of 5.5 mA
   * - Drift between events
     - temperature dominant, a sensor triggers recalibration
     - the same, with the sensitivities of section 8, and an event 15 times shorter

10. Layout
==========

The oscillator core (pair, tail mirror, bank and fixed capacitors) is drawn by ``layout/osc_core.tcl`` in Magic. The pair is common-centroid with dummies, the tail mirror is interdigitated about its reference diode with a row of tail switches below it, whose replica finger sits under the diode, and the bank is an 8 x 16 array of identical units with each bit spread symmetrically about the centre and a ring of dummy units. The cell measures 316.9 x 178.8 um. Its DRC with the kit's KLayout deck has no error and its LVS matches the schematic in the CI run.

.. image:: osc_core_layout.png
   :alt: Layout of osc_core

The search logic is placed and routed by the kit's stock OpenROAD flow (``flow/``) on the kit's standard cells at 40 MHz for clk and 750 MHz for div4, the prescaler's rated 3.0 GHz over four. Its timing is judged one corner at a time with a 5% derate early and late.

The flow's figures come from the ``flow`` bench of the CI run. The report loads the routed design with one corner's cell library at a time and the flow's own parasitic extraction.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - die
     - 197.6 x 197.6 um, 50% utilization
   * - cells
     - 1,088 standard cells after the clock tree, before fill
   * - clocks
     - clk 25 ns, div4 1.333 ns (RF/4 at 3.0 GHz) with 80 ps of setup and hold uncertainty on div4 and div8 for the converter's jitter, div8 generated from div4, clk asynchronous to both
   * - ports
     - 5 ns outside the block (20% of the clk period)
   * - setup slack, slow library (1.08 V, 125 C), 5% derate
     - 0.256 ns
   * - hold slack, fast library (1.32 V, -40 C), 5% derate
     - 0.096 ns
   * - route and antenna violations
     - 0

.. image:: paswo_cal_layout.png
   :alt: Routed paswo_cal

11. Schematics
==============

Each leaf cell is an xschem schematic, drawn by ``make schematic-png``. The levels above them (bank, core, prescaler and the top level) are SPICE netlists in ``spice/``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Function
   * - osc_pair
     - NMOS cross-coupled pair, 160 um in 80 fingers a side
   * - osc_tail
     - reference diode and tail mirror (5.5 mA) with a switch in the tail's source, the switch's replica in the diode's source, the switch driver and the tail capacitor
   * - bank_unit
     - one bank unit: two cap_cmim plates and their NMOS switch
   * - bank_bias
     - DC paths for the unit nodes, on and off
   * - cml_buffer
     - capacitive divider to a lower common mode, differential pair, rppd loads, tail mirror switched in its source
   * - cml_latch, cml_latch_low
     - CML D-latches of the first and second divide-by-2 stages
   * - cml2cmos
     - differential pair with mirror load and inverters to CMOS, held low while DIV_EN is low

.. image:: schematics/osc_pair.png
   :alt: osc_pair
.. image:: schematics/osc_tail.png
   :alt: osc_tail
.. image:: schematics/bank_unit.png
   :alt: bank_unit
.. image:: schematics/bank_bias.png
   :alt: bank_bias
.. image:: schematics/cml_buffer.png
   :alt: cml_buffer
.. image:: schematics/cml_latch.png
   :alt: cml_latch
.. image:: schematics/cml_latch_low.png
   :alt: cml_latch_low
.. image:: schematics/cml2cmos.png
   :alt: cml2cmos

12. Open items
==============

Every row of the specification is met in the CI run. The items below are not covered, and the open list ``signoff/pending`` holds the first two.

- The bank's off-state switches and bias devices see more than the kit's 1.5 V for sg13_lv at code 0, and the bias pull-up drains are forward biased on every tank peak, so the rows ``device_stress`` and ``junction_forward`` are not met (section 4). The mixer pair sees 1.516 V at fast with its common mode at 0.6 V.
- The band is met with the extraction's devices at ``pre_layout=0``, which drops the kit's estimate of gate-to-contact and fringe capacitance that Magic does not extract. With ``pre_layout=1`` code 0 gave 2.5544 GHz at slow (``ac``, before the tail was redrawn), under the 2.58 GHz row, so the band is not yet shown at both bounds. At ``pre_layout=0`` the crossing ss, 1.08 V, -40 C with passives bcs reads 2.29526 GHz at code 127, 0.2% inside the 2.30 GHz row (``make crossings`` on commit 9115df4).
- The buffer, prescaler and converter are simulated from their schematics with estimated wire loads, because they are not drawn. Antenna and density rules were not run on the drawn core, and the current density of its VSS port and trunk (Metal2, 1 um wide, which carries the tail's 5.5 mA next to the port) was not checked against the kit's electromigration rules.
- The drift figures of section 8 were run at typical process only, and the coil in every bench is a lumped model without temperature coefficient.
- The flow times the logic at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries, which are the ones the kit has, with one nominal parasitic extraction for both.
- A change of target or win_sel during an event is not tested, and the datasheet requires both to be held.
