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

Every figure in this datasheet names the run that made it and its view. "Extracted" means the oscillator core simulated from its own Magic extraction (capacitance only) with the buffer, prescaler and converter from their schematics with estimated wire loads. "Model" means the real-number model of section 7, fitted at the same corner. The CI run is @@RUN@@.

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
     - CMOS, oscillator and buffer on; low turns their tails and bias mirrors off
   * - DIV_EN
     - input
     - CMOS, prescaler and converter on; raised only while the logic calibrates
   * - CODE[6:0]
     - input
     - CMOS bank code; code 0 is the highest frequency
   * - LOP, LON
     - output
     - tank nodes to the mixer (rated with one mixer switch pair, sg13_lv_nmos W = 10 um, L = 0.13 um per side)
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

PASWO has three modes. In the off mode EN and DIV_EN are low and only the reference path draws current. In the calibration mode both are high and paswo_cal counts DIV4. In the use mode EN is high with DIV_EN low, so the prescaler and converter are off while the tank and buffer run at the code found.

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
     - @@event_us_win640@@ us
   * - 64 cycles (01)
     - 1.6 us
     - 5 MHz
     - @@event_us_win64@@ us
   * - 4 cycles (10)
     - 0.1 us
     - 80 MHz
     - @@event_us_win4@@ us

Only the 640-cycle window meets the calibration limit. The shorter windows serve tests and the whole-circuit bench. With osc_on high the oscillator stays on across an event and after it, and the code found is held. With osc_on cycled for each packet the tank restarts from the held code in the start-up time of section 6, and no new event is needed until the drift of section 8 has used the error budget.

4. Electrical characteristics
=============================

The table gives every row of the specification with its worst figure at each corner, from the CI run. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

@@SPEC_TABLE@@

The project holds rows of its own from the design reviews. Their figures come from the same run.

@@PROJECT_TABLE@@

The drawn core has a configuration of its own, ``signoff/paswo_core.toml``, with DRC of the kit's KLayout deck, LVS against the schematic and one row.

@@CORE_TABLE@@

5. Tuning
=========

The tuning curve is the tank's impedance peak with the core biased, on the extracted core with its real loads (``ac`` bench, 128 codes). Frequency falls monotonically with code at every corner, and the largest step sits at code 0 of the fast corner, where a uniform unit step is largest.

.. image:: tuning.png
   :alt: Frequency and code step against code at the three corners

@@TUNING_TABLE@@

6. Start-up, swing, current and phase noise
===========================================

Start-up is measured from the rising edge of EN with a 1 mV differential imbalance applied at that edge, to 90% of the final differential amplitude. The ``startup`` bench gives @@startup@@ ns at slow, 1.08 V and -40 C (extracted), against a limit of 200 ns. The logic's 200 ns start-up wait therefore covers the slowest start with margin, and a tank cycled per packet is usable the same time after EN rises.

@@SWING_TABLE@@

The phase noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient. The ``noise`` bench takes the tank's noise current density from ``.noise`` of the core and coil and converts it with the linear tank model L(df) = i_n^2 Rp^2 (f0 / (2 Q df))^2 / Vpeak^2, with Vpeak from the transient swing. It gives @@phase_noise@@ dBc/Hz at 1 MHz offset (tt, slow, fast), against the stretch target of -110 dBc/Hz. The estimate leaves out the noise folded by the pair's switching, so the true figure can be several dB worse.

7. Calibration
==============

The model ``rtl/paswo_osc_model.sv`` reads like its equations.

.. code-block:: text

    C(code) = C_fixed + sum of the set bits' C_bit       (ac, impedance peak, all 128 codes)
    d(code) = d_0 + d_slope * code                       (transient, codes 16 and 112)
    f(code) = (1 - d(code)) / (2 pi sqrt(L C(code)))     (L = 2 nH)

Each parameter has a value for the calibration state (DIV_EN high) and one for the use state (DIV_EN low). The ``model`` bench fits them at each corner. It runs ``ac`` at all 128 codes in both states, fits the fixed and per-bit capacitances by least squares, and takes d(code) from transients of the whole chain at codes 16 and 112, with the prescaler and converter running and then stopped. It then compares the model with transient frequency at codes 0, 64 and 127, which are never fitting codes, in both states. The model drives DIV4 as the converter does, at two tank periods a half cycle, and holds it low while DIV_EN is low.

@@MODEL_TABLE@@

The calibration row runs paswo_cal against the model with the 640-cycle window. The targets lie every 1 MHz from the use-state frequency at code 0 down to that at code 127 of the corner, and on every 2 MHz channel from 2402 to 2480 MHz. The search counts the calibration-state frequency, and the error is the distance of the use-state frequency at the chosen code from the target.

.. image:: calibration.png
   :alt: Calibration error against target at the three corners

@@CAL_TABLE@@

The error stays under half the largest step plus one count. The DIV_EN shift moves the use state by less than 0.1 MHz from the counted state, because only the buffer's gate-drain capacitance carries the divider's state to the tank.

8. Drift between events
=======================

Between events the oscillator runs open-loop, so a change of temperature or supply after calibration moves the frequency away from its target. The sensitivities below come from ``tran`` at typical process with only the temperature or the supply moved (``make drift`` on @@DRIFT_RUN@@, extracted core), and from the typical corner of the CI run at 27 C and 1.20 V.

@@DRIFT_TABLE@@

The calibration leaves at most @@cal_tt@@ MHz of error at typical (model). With the 5 MHz limit, the remaining budget sets how far temperature or supply may move before a new event is needed, as the table shows for the worst code.

@@BUDGET_TABLE@@

A supply regulated to within 10 mV, as in the published receiver, makes the supply term small, so temperature sets the recalibration interval. The logic costs one event of @@event_us_win640@@ us for each recalibration.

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
     - counter-based successive approximation, @@event_us_win640@@ us an event with no analog loop, so nothing settles or leaks after the event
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

The oscillator core (pair, tail mirror, bank and fixed capacitors) is drawn by ``layout/osc_core.tcl`` in Magic. The pair is common-centroid with dummies, the tail mirror is interdigitated, and the bank is an 8 x 16 array of identical units with each bit spread symmetrically about the centre and a ring of dummy units. The cell measures 316.9 x 178.8 um. Its DRC with the kit's KLayout deck has no error and its LVS matches the schematic in the CI run.

.. image:: osc_core_layout.png
   :alt: Layout of osc_core

The search logic is placed and routed by the kit's stock OpenROAD flow (``flow/``) on the kit's standard cells at 40 MHz for clk and 680 MHz for div4. Its timing is judged one corner at a time with a 5% derate early and late.

@@FLOW_TABLE@@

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
     - tail mirror from IREF (5.5 mA), enable switch and tail capacitor
   * - bank_unit
     - one bank unit: two cap_cmim plates and their NMOS switch
   * - bank_bias
     - DC paths for the unit nodes, on and off
   * - cml_buffer
     - capacitive divider to a lower common mode, differential pair, rppd loads, tail mirror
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

@@OPEN@@
