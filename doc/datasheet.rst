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

Every figure in this datasheet names the run that made it and its view. "Extracted" means the oscillator core simulated from its own Magic extraction (capacitance only) with the buffer, prescaler and converter from their schematics with estimated wire loads. "Model" means the real-number model of section 7, fitted at the same corner. The CI run is the sign-off run of ``make test`` on a clean clone of commit 46db78e, in which every row was met and both configurations ended SIGNOFF PASS.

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
     - 100 uA reference current into the pin, from which every bias is mirrored. The figures of this datasheet hold for a source with no capacitance on the pin (section 8).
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
     - tank nodes to the mixer (rated with one mixer switch pair, sg13_lv_nmos W = 10 um, L = 0.13 um per side, with the mixer's common mode at 0.7 V, which keeps that pair within the kit's 1.5 V up to a tank peak of 2.2 V)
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

PASWO has three modes. In the off mode EN and DIV_EN are low, and the tail of every block is off. Only the IREF diode and the state-setting pull-downs of the four prescaler latches carry current, besides leakage. Each pull-down holds its latch off balance through a load resistor while DIV_EN is low, so that every divider starts in the same phase. The tail mirror gates of the core and the buffer stay at the diode's voltage, so the tank's bias needs no settling when EN rises. In the calibration mode both are high and paswo_cal counts DIV4. In the use mode EN is high with DIV_EN low, so the prescaler and converter are off while the tank and buffer run at the code found.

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
     - 2.7258
     - 2.6747
     - 2.7785
     - extracted
   * - span_low, transient frequency at code 127
     - at most 2.30 GHz
     - 2.1909
     - 2.1202
     - 2.2670
     - extracted
   * - step_max, largest code step
     - at most 7 MHz
     - 5.928
     - 6.234
     - 5.569
     - extracted
   * - monotonic, smallest code step
     - at least 0.05 MHz
     - 3.067
     - 3.130
     - 2.993
     - extracted
   * - step_max_mismatch, 10 samples
     - at most 7 MHz
     - 5.907 to 5.996
     - 
     - 
     - extracted
   * - monotonic_mismatch, 10 samples
     - at least 0.05 MHz
     - 3.042 to 3.088
     - 
     - 
     - extracted
   * - startup, EN to 90% amplitude from 1 mV
     - at most 200 ns
     - 
     - 13.68
     - 
     - extracted
   * - swing, differential peak at the prescaler input
     - at least 300 mV
     - 461.8
     - 456.2
     - 449.5
     - extracted
   * - prescaler, wrong periods at 3.0 GHz, 300 mV peak
     - 0
     - 
     - 0 (85 C)
     - 
     - schematic
   * - supply_current, core, buffer, prescaler, converter
     - at most 11 mA
     - 9.688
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
     - 2.934
     - 3.089
     - 2.890
     - model
   * - model_agreement, model against transient
     - at most 0.2%
     - 0.0702
     - 0.1122
     - 0.0489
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
     - -124.6
     - -125.5
     - -123.9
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
     - 0.056
     - 0.064
     - 0.037
     - extracted
   * - tail_headroom, lowest Vds - Vdsat
     - at least 50 mV
     - 179.3
     - 89.5
     - 277.0
     - extracted
   * - loop_gain, small-signal, code 127
     - at least 2
     - 2.988
     - 2.852
     - 3.146
     - extracted
   * - prescaler_low, wrong periods at 1.95 GHz
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - tail_at_div_en, tail change when DIV_EN rises
     - at most 5%
     - 1.15
     - 2.16
     - 1.04
     - extracted
   * - codestep_periods, wrong DIV4 periods after the settle
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - bias_settle, EN to the frequency within 0.5 MHz of its settled value
     - at most 50 ns
     - 9.06
     - 11.09
     - 10.69
     - extracted
   * - code_step_settle, code 63 to 64 to the frequency within 0.5 MHz
     - at most 40 ns
     - 8.59
     - 14.40
     - 7.26
     - extracted
   * - span_high_bounds, code 0 at pre_layout=1, after span_high's pre_layout=0
     - at least 2.58 GHz
     - 2.7258 / 2.6645
     - 2.6747 / 2.6183
     - 2.7785 / 2.7113
     - extracted
   * - span_low_bounds, code 127 at pre_layout=1, after span_low's pre_layout=0
     - at most 2.30 GHz
     - 2.1909 / 2.1659
     - 2.1202 / 2.0984
     - 2.2670 / 2.2375
     - extracted
   * - device_stress, largest \|Vgs\|, \|Vgd\| or \|Vds\| of every MOS
     - at most 1.5 V
     - 1.259
     - 1.197
     - 1.364
     - extracted
   * - junction_forward, largest forward bias of a source or drain junction
     - at most 0.3 V
     - 0.056
     - 0.082
     - 0.037
     - extracted
   * - calibration_bank, calibration error, model fitted from ac alone
     - at most 5 MHz
     - 3.081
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
     - 5.929
     - 6.236
     - 5.570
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

The rows ``device_stress`` and ``junction_forward`` hold the voltages across every MOS of the IP and of the rated mixer pair. The ``stress`` bench reads each device from the netlist it simulates and takes its terminal voltages over 24-period windows at codes 0 and 127 in both states, placed as in ``tran``. It then steps the code from 64 to 63 with DIV_EN low, which turns bit 6 off and bits 0 to 5 on, and follows every junction for 60 ns.

An off bank unit's nodes swing about 0.4 V either side of their bias, so they are held at 2/3 VDD rather than at VDD. The rail VR comes from three identical diode-connected PMOS in series, each in an N-well of its own tied to its source, so it sits at 2/3 VDD at every corner, less the few millivolts that the gate leakage of its 10 pF MOS capacitor draws (0.718, 0.799 and 0.878 V at slow, typical and fast in a check of the cell in ngspice), and the pull-ups of the off units take their sources from it while their N-wells stay at VDD. On a hand-edited extraction with the rail at 0.7 VDD, an off node swung between about 0.47 and 1.33 V at ff, 1.32 V, -40 C, against 0.93 to 1.75 V with the nodes at VDD. The table gives the CI run's figures (extracted) with the device groups of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - device_stress, largest \|Vgs\|, \|Vgd\| or \|Vds\|
     - at most 1.5 V
     - 1.259
     - 1.197
     - 1.364
   * - junction_forward, largest forward bias of a source or drain junction
     - at most 0.3 V
     - 0.056
     - 0.082
     - 0.037
   * - pair
     -
     - 1.259
     - 1.197
     - 1.325
   * - bank switches, and their bias devices
     -
     - 1.234
     - 1.120
     - 1.341
   * - tail, reference and enable inverters
     -
     - 1.201
     - 1.081
     - 1.321
   * - buffer
     -
     - 1.200
     - 1.080
     - 1.320
   * - prescaler and converter
     -
     - 1.250
     - 1.161
     - 1.356
   * - mixer pair, common mode 0.7 V
     -
     - 1.163
     - 0.963
     - 1.364
   * - largest forward bias in the 5 ns after bit 6 turns off
     -
     - 0.356
     - 0.329
     - 0.297
   * - time for which a junction stays forward biased by more than 0.3 V after that step
     -
     - 7.7 ns
     - 44.8 ns
     - 0
   * - tank common mode and highest tank voltage, code 0, use state
     -
     - 1.195, 1.864
     - 1.075, 1.664
     - 1.315, 2.065

The largest voltage is drain to source of the pair at typical and slow, and gate to source of the mixer pair at fast, where the tank peaks at 2.065 V. Across a bank switch the largest voltage is that of an on switch's gate, and the largest steady forward bias is 82 mV on a converter drain at slow. At the five crossings of the ranges the largest voltage lies between 1.213 and 1.364 V and the largest forward bias between 0.039 and 0.085 V, and the tank peaks at 1.999 V at ff, 1.32 V, -40 C (``make crossings`` on commit d995bf6).

When bit 6 turns off, its unit nodes leave 0 V with the tank swinging across them, so the switch's drain junctions are forward biased on the troughs until the pull-ups have charged the nodes towards VR. The forward bias peaks at 0.30 to 0.36 V, and it stays above 0.3 V for 7.7 ns at typical and 44.8 ns at slow, where the pull-ups have the least gate drive (up to 0.352 V and 27.0 ns at the crossings). The rows bound the steady states only, and this transient recurs at each code step of a search.

5. Tuning
=========

The tuning curve is the tank's impedance peak with the core biased, on the extracted core with its real loads (``ac`` bench, 128 codes). Frequency falls monotonically with code at every corner, and the largest step sits at code 5 to 6 of the slow corner.

.. image:: tuning.png
   :alt: Frequency and code step against code at the three corners

The table gives the impedance-peak frequencies of the ``ac`` bench and the transient frequencies of the ``tran`` bench at the ends of the range, from the CI run (extracted). The transient is read in 24-period windows once the tank has settled, with nothing of the bench left on the tank, and each window is corrected for the phase that trapezoidal integration loses at every step (the correction is about 0.08%, and a run at a quarter of the step agreed within 0.002% at typical, once, outside CI, on a hand-edited extraction of the new tail before it was drawn). The transient lies up to 0.9% above the small-signal peak, most at code 127 of the slow corner and least at fast, where code 0 lies 0.18% below it. With the bench's own errors removed, that difference is the core's operation at full swing against its small-signal bias point.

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
     - 2.7208
     - 2.1782
     - 2.7258
     - 2.1909
     - 5.928
     - 3.067
   * - slow
     - 2.6619
     - 2.1012
     - 2.6747
     - 2.1202
     - 6.234
     - 3.130
   * - fast
     - 2.7835
     - 2.2634
     - 2.7785
     - 2.2670
     - 5.569
     - 2.993

Under mismatch (10 samples at typical, extracted) the largest step lies between 5.907 and 5.996 MHz and the smallest between 3.042 and 3.088 MHz, so every code stays monotonic. With 30 samples at slow and at fast the largest step reaches 6.278 and 5.706 MHz and the smallest falls to 3.105 and 2.968 MHz, with no failed run (``make mismatch`` on commit 91760e0, tabled in *PASWO code steps under mismatch*).

The plates of each bit have a length of their own, because the wiring of the centre rows made the units of bits 1, 2 and 5 about 1% light and those of bits 3 and 4 about 1.2% heavy. The largest step then sat 10 to 13% above the code-0 step, and the step from code 95 to 96 was half a step. With the lengths of section 10 the per-unit weights lie within 0.45% of bit 6's (least-squares fit of 1/f^2 over the 128 peaks), and the largest step, at code 5 to 6, lies 2.1 to 3.1% above the code-0 step.

Magic extracts metal-to-poly coupling but no contact sidewalls, while the kit's ``pre_layout=1`` adds its full estimate of gate-to-contact and fringe capacitance, so the extraction's truth lies between the two bounds. Every extracted MOS takes the bound from the parameter ``prelayout``. The rows ``span_high`` and ``span_low`` hold the lower bound, at which every bench runs by default, and ``span_high_bounds`` and ``span_low_bounds`` run ``tran`` once more at ``pre_layout=1``. The table gives code 0 and code 127 at both bounds from the CI run, and the worst crossings from ``make crossings`` on commit d995bf6.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, pre_layout 0 / 1 (GHz)
     - Code 127, pre_layout 0 / 1 (GHz)
   * - tt
     - 2.7258 / 2.6645
     - 2.1909 / 2.1659
   * - slow
     - 2.6747 / 2.6183
     - 2.1202 / 2.0984
   * - fast
     - 2.7785 / 2.7113
     - 2.2670 / 2.2375
   * - ff, 1.32 V, 85 C, wcs
     - 2.6612 / 2.6009
     - 2.1074 / 2.0841
   * - ss, 1.08 V, -40 C, bcs
     - 2.7967 / 2.7337
     - 2.2837 / 2.2566

Code 0 at ``pre_layout=1`` lies 0.81% above 2.58 GHz at ff, 1.32 V, 85 C, wcs, and code 127 at ``pre_layout=0`` lies 0.71% under 2.30 GHz at ss, 1.08 V, -40 C, bcs.

6. Start-up, settling, swing, current and phase noise
=====================================================

Start-up is measured from the rising edge of EN with a 1 mV differential imbalance applied at that edge, to 90% of the final differential amplitude. The ``startup`` bench gives 13.68 ns at slow, 1.08 V and -40 C (extracted), against a limit of 200 ns, and 7.47 ns at code 0. Before the tail was redrawn the same start took 59.55 ns, most of it spent while the tail current came up through its transmission gate. With the current present within a nanosecond of EN, the amplitude grows from 1 mV with a time constant under 1 ns at a loop gain near 3. The logic's 200 ns start-up wait therefore covers the slowest start with a wide margin.

The tail mirrors of the core and the buffer keep their gates on the IREF diode while EN is low, and EN closes a switch in each tail's source, so the bias is in place when the tank starts. The ``settle`` bench starts the tank from the same 1 mV at code 0 with DIV_EN high and reads its frequency in 20-period windows. The settling time runs from EN at VDD/2 until every later window lies within 0.5 MHz of the window 300 ns after EN (row ``bias_settle``, at most 50 ns, a quarter of the logic's start-up wait). The same bench steps the code from 63 to 64, the step of the most units, and times the frequency from the code at the pins to 0.5 MHz of its value 100 ns later (row ``code_step_settle``, at most 40 ns). It also gives the time at which the buffer's tail current, averaged over each tank period, stays within 1% of its value at 300 ns. The table gives the CI run's figures (extracted), and at the five crossings of the ranges (slow and fast process against the other supply, temperature and passives) the figures lie between 8.80 and 11.46 ns for the frequency, 7.19 and 9.40 ns for the buffer tail, and 6.87 and 14.81 ns for the code step (``make crossings`` on commit d995bf6).

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency settled (ns)
     - Frequency 20 ns after EN, from its settled value (MHz)
     - Buffer tail settled (ns)
     - Code 63 to 64 settled (ns)
   * - tt
     - 9.06
     - +0.023
     - 6.67
     - 8.59
   * - slow
     - 11.09
     - -0.026
     - 7.91
     - 14.40
   * - fast
     - 10.69
     - +0.176
     - 8.71
     - 7.26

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
     - 469.2
     - 461.8
     - 471.7
     - 9.66
     - 9.69
     - 9.69
   * - slow
     - 456.2
     - 476.9
     - 486.4
     - 8.53
     - 8.56
     - 8.52
   * - fast
     - 470.8
     - 453.5
     - 449.5
     - 10.65
     - 10.68
     - 10.69

The current limit of 11 mA applies at typical. At fast, 1.32 V and 85 C the same circuits draw 10.69 mA.

The phase noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient. The ``noise`` bench takes the tank's noise current density from ``.noise`` of the core and coil and converts it with the linear tank model L(df) = i_n^2 Rp^2 (f0 / (2 Q df))^2 / Vpeak^2, with Vpeak from the transient swing. It gives -124.6, -125.5 and -123.9 dBc/Hz at 1 MHz offset at typical, slow and fast, against the stretch target of -110 dBc/Hz. The estimate leaves out the noise that the pair's switching folds onto the carrier, so it is a bound from below on the phase noise, not a prediction of it.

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
     - 1709.2
     - 7.554
     - -0.114%
     - -0.551%
     - 0.047%
   * - slow
     - 1785.5
     - 8.518
     - -0.316%
     - -0.895%
     - 0.055%
   * - fast
     - 1633.3
     - 6.601
     - 0.172%
     - -0.123%
     - 0.042%

The comparison with transient frequency in the use state gives the table below. The calibration state agrees as closely, and the largest difference of either state is the row ``model_agreement`` (0.070%, 0.112% and 0.049% at typical, slow and fast). A negative d means that the transient lies above the impedance peak. The line through codes 16 and 112 misses code 0 at slow by 0.11%, within the row, so the model keeps its linear d(code).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, transient / model (GHz)
     - Code 64, transient / model (GHz)
     - Code 127, transient / model (GHz)
     - Largest difference
   * - tt
     - 2.72585 / 2.72519
     - 2.40998 / 2.41168
     - 2.19090 / 2.19076
     - 0.070% (code 64)
   * - slow
     - 2.67471 / 2.67171
     - 2.34413 / 2.34554
     - 2.12020 / 2.12069
     - 0.112% (code 0)
   * - fast
     - 2.77853 / 2.77989
     - 2.48080 / 2.48186
     - 2.26696 / 2.26672
     - 0.049% (code 0)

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
     - 575
     - 2725 to 2191
     - 2.934
     - 2676
     - 8
   * - slow
     - 591
     - 2671 to 2121
     - 3.089
     - 2644
     - 4
   * - fast
     - 553
     - 2779 to 2267
     - 2.890
     - 2777
     - 0

The error stays under half the largest step plus one count. The DIV_EN shift moves the use state by less than 0.1 MHz from the counted state, because only the buffer's gate-drain capacitance carries the divider's state to the tank.

8. Drift between events
=======================

Between events the oscillator runs open-loop, so a change of temperature or supply after calibration moves the frequency away from its target. The sensitivities below come from ``tran`` at typical process with only the temperature or the supply moved (the ``signoff sim`` runs of ``make drift`` on commit 46db78e, the commit of the CI run, extracted core). Each sensitivity is the change between the two ends of its range divided by the range. IREF was fed from an ideal 100 uA source with no capacitance on the pin, as in every bench of the project. The tail mirror gates sit directly on the IREF diode, and the tail node's second harmonic reaches them through the gate-drain capacitance of the 275 um tail device. Capacitance on the pin changes that ripple and with it the tail current's modulation, and it raises both the temperature and the supply sensitivity, so the budget table below holds for an unloaded source only. A host takes its recalibration interval from its own reference and pin load.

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
     - 2.72656
     - 2.72445
     - -17.0 (-6.2 ppm/K)
     - 2.72648
     - 2.72546
     - -4.3
   * - 64
     - 2.41200
     - 2.40857
     - -27.4 (-11.4 ppm/K)
     - 2.41076
     - 2.40975
     - -4.2
   * - 127
     - 2.19275
     - 2.18925
     - -28.0 (-12.8 ppm/K)
     - 2.19190
     - 2.19009
     - -7.6

The frequencies are those of the use state. The lumped coil of the benches has no temperature coefficient, so these figures hold the drift of the transistors and the cap_cmim bank only, and a drawn coil adds its own. Before the bank's off-state nodes moved from VDD to the rail at 2/3 VDD, the same runs gave -28.4 kHz/K and -6.4 MHz/V at code 127 and +0.4 MHz/V at code 0 (commit 31b5510). The rail follows the supply, and its share of the change at code 0 was not separated from that of the wider bank.

The calibration leaves at most 2.93 MHz of error at typical (model). With the 5 MHz limit, the remaining budget sets how far temperature or supply may move before a new event is needed, as the table shows for the worst code.

.. list-table::
   :header-rows: 1

   * - Change between events
     - Worst sensitivity
     - Change that uses the remaining budget
   * - temperature
     - -28.0 kHz/K (code 127)
     - 74 K
   * - supply
     - -7.6 MHz/V (code 127)
     - 273 mV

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

The oscillator core (pair, tail mirror, bank and fixed capacitors) is drawn by ``layout/osc_core.tcl`` in Magic. The pair is common-centroid with dummies, the tail mirror is interdigitated about its reference diode with a row of tail switches below it, whose replica finger sits under the diode, and the bank is an 8 x 16 array of units with each bit spread symmetrically about the centre and a ring of dummy units. The plates of each bit have a length of their own (4.105, 4.14, 4.13, 4.075, 4.07, 4.13 and 4.11 um for bits 0 to 6, all 3.52 um wide), which evens out the wiring that each bit's units carry, and every row takes the height of its tallest slot. The rail cell of the off-state unit nodes sits left of the bank's supply trunks, with its three diodes in N-wells of their own and its 10 pF MOS capacitor. Every dummy is tied to VSS, and the extraction stops on any net that is no port and touches only capacitors, gates and shorted dummies. The cell measures 316.9 x 181.6 um. Its DRC with the kit's KLayout deck has no error and its LVS matches the schematic in the CI run.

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
     - one bank unit: two cap_cmim plates, whose length ``cap_l`` is set for each bit, and their NMOS switch
   * - bank_bias
     - DC paths for the unit nodes: to VSS while the bit is on, to the rail VR through a PMOS whose N-well stays at VDD while it is off
   * - bank_rail
     - VR at 2/3 VDD from three identical diode-connected PMOS in series, each in an N-well of its own, and a 10 pF MOS capacitor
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
.. image:: schematics/bank_rail.png
   :alt: bank_rail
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

Every row of the specification and of the project is met in the CI run, and the open list ``signoff/pending`` holds no item. The items below are not covered.

- The band is held at both bounds of the extraction's parasitics (section 5), because Magic extracts no contact sidewalls and no field solver is on this machine. Where the truth lies between the two bounds is not known.
- The ``ac`` fixture needs its gmin ramp of 10 steps for every operating point to converge at -40 C. With 5 or 20 steps some codes at slow failed and fell to a transient operating point that never ended, and the cause was not established (failure record F64).
- The buffer, prescaler and converter are simulated from their schematics with estimated wire loads, because they are not drawn. Antenna and density rules were not run on the drawn core, and the current density of its VSS port and trunk (Metal2, 1 um wide, which carries the tail's 5.5 mA next to the port) was not checked against the kit's electromigration rules.
- The drift figures of section 8 were run at typical process only, and the coil in every bench is a lumped model without temperature coefficient.
- No bench measures the supply current of the off mode.
- The flow times the logic at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell libraries, which are the ones the kit has, with one nominal parasitic extraction for both.
- A change of target or win_sel during an event is not tested, and the datasheet requires both to be held.
