=====================================
PASWO design failures
=====================================

1. Failures met while building
==============================

Each note gives what failed, its cause and the fix. Figures are from schematic simulations at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Item
     - Failure
     - Cause
     - Fix
   * - F1
     - A three-level CML latch (data pair on clock pair on tail) did not latch at 1.2 V, typical corner.
     - The clock pair drain sat at about 0.35 V, so the pair was in deep triode and could not steer the tail current. A lower clock common mode starved the tail below Vdsat + 50 mV instead.
     - Two-level latch without a stacked tail. Each half has its own IREF mirror device whose gate is AC-coupled to the clock and biased through about 10 kohm, so the two clocked tails form the clock switching pair.
   * - F2
     - With equal track and hold pairs the latch lost its state within one half period.
     - The hold pair's loop gain was below one at 3 GHz with the first load value.
     - A small track pair, a strong hold pair and higher rppd loads.
   * - F3
     - The second divide-by-2 never toggled, first at typical.
     - The master-slave loop is exactly symmetric in a simulation without mismatch, so it sat at its metastable point, and the first latch cell gave it too little clock swing at half the frequency.
     - A second, lower-current latch cell for the second stage and a defined start state while DIV_EN is low.
   * - F4
     - The converter's delay drifted over the first 40 ns at slow, -40 C.
     - The 0.5 um bias switch halves sat in weak inversion near 0.6 V, so the tail gate crept from 0.541 V to 0.580 V.
     - Both switch halves widened to 2 um. The gate settles by 10 ns.
   * - F5
     - The co-simulated logic never started a calibration event.
     - The logic leaves reset on the second clk edge after rst_n rises, so a start pulse that ended before the third edge was lost.
     - The whole-circuit testbench holds start high across the third clk edge after reset.
   * - F6
     - A transient of the whole chain ran at 0.2 ns of simulated time per second, so one 340 ns code of ``tran`` took over 20 minutes, typical corner.
     - The first bank unit carried four weak bias devices besides its switch, so 635 bank transistors took 70% of the device evaluation time (8 ms for each Newton iteration). A second cut with two long NMOS to a per-bit inverse line still had 381.
     - The bias devices moved from each unit to one bank_bias instance per bit, with m equal to the bit's unit count. Each unit keeps its own cap_cmim pair and switch. The same 20 ns ran 3.7 times faster than with the first unit.
   * - F14
     - With the switch nodes of the off units held by long NMOS whose gate is at VDD, the frequency at code 0 crept up by 3.7 MHz between 60 and 200 ns of a steady run, typical corner. ``tran`` read this as a 0.97 MHz shift when DIV_EN fell.
     - Those devices source-follow to VDD less Vt and then conduct only in weak inversion, so the tank swing pumped the nodes above VDD (1.25 V to 1.33 V over the run) and their junction capacitance kept falling.
     - Each bit's bias now pulls its switch nodes to VSS with NMOS while on and to VDD with long PMOS while off. The frequency held to 0.01 MHz from 60 to 200 ns. The PMOS channel adds off-state capacitance, so the unit capacitor grew to 3.52 um and the fixed capacitor shrank to 20.78 um plates.
   * - F7
     - The operating point of ``ac`` took about 1 s at each of the 128 codes.
     - Direct Newton failed at every code, and ngspice then fell back to full gmin stepping.
     - The deck starts with a short gmin ramp (``noopiter gminsteps=5``), and the whole sweep takes 30 to 50 s.
   * - F8
     - ``.noise`` wrote no output.
     - The deck's ``save`` list for the transient also applied to the noise analysis.
     - ``delete all`` before the noise analysis.
   * - F9
     - The transient frequency read 0.35% low with a 10 ps step limit under gear integration, typical corner, code 0.
     - Gear integration at about 14 points per period shifts the frequency of a high-Q tank. At 5 ps it still read 0.25% low, and trapezoidal integration at 5 ps read 0.07% low against a 2 ps run.
     - ``tran`` integrates with the trapezoidal rule at 5 ps, and ``whole`` at 10 ps, where the judge compares edges of the same run. ``startup`` prints no frequency.
   * - F10
     - The start imbalance of the prescaler vanished at once, and both stages stayed balanced after DIV_EN rose.
     - A pull-down gated by the inverted enable let go within picoseconds, while the clocked tails need 10 to 20 ns to bias from IREF through their coupling capacitors.
     - The start device is gated by a timer node that discharges only once the tail bias is up, 20 to 40 ns after DIV_EN.
   * - F11
     - The prescaler tails crept for more than 40 ns at slow, -40 C, and stage 1 divided only near full bias at slow, 85 C.
     - The 1 um and 2 um IREF pass gates conducted only near threshold, and the hold gain of stage 1 was too low with 700 ohm loads.
     - 8 um pass gates, smaller clock coupling capacitors, a 5 kohm gate bias, and 900 ohm loads in stage 1.
   * - F12
     - Stage 2 of the prescaler skipped pulses or free-ran at the hot corners, and froze with larger track pairs.
     - Its loop gain was either too low (1.2 kohm loads, 4 um hold pair) or high enough to oscillate without a clock (1.8 kohm), and a track pair of 1.5 um or more held the loop at balance.
     - 1.5 kohm loads, an 8 um hold pair and a 1 um track pair. The start device has L = 4 um, so its offset is a few mV and no pulse is skipped at fast.
   * - F13
     - The whole-circuit testbench wrote no waveform table for the step judge.
     - Two vectors computed in the control section had the names of nets of the deck, and ngspice refused to write them on one scale.
     - The vectors were renamed (``window``, ``enable``).

   * - F15
     - At slow, the swing at the prescaler input read 8 mV at code 127 in ``tran``, 30 ns after the code had stepped from 64 to 127.
     - Closing 63 bank switches while the tank swings shares charge between the switch nodes, so the oscillation loses most of its amplitude and regrows at the slow corner's low loop gain. Started at code 127, the same corner swings 342 mV.
     - ``tran`` gives the tank 100 ns after each code change. The search logic allows 2 clk cycles (50 ns) after a trial bit is set, so the recovery time at slow stays on the open list until the whole-circuit bench or the model shows its effect on the count.

   * - F16
     - The prescaler divided by 2 instead of 4 at fast from 2.0 to 2.1 GHz, 300 mV peak, 22 of 22 periods wrong at 1.95 GHz.
     - The second divide-by-2 never cut its clocked tails off fully, so without a clock its latch loop free-ran near 1.7 GHz at fast, and with a 1.0 GHz clock it locked 1:1 instead of dividing.
     - Second stage with 1.9 kohm loads, a 10 um hold pair and 75 fF clock coupling capacitors. At ff, 1.08 V and 85 C it still failed at 1.8 GHz until the first stage got 1 kohm loads for more clock swing into the second.
   * - F17
     - Raising DIV_EN with the tank running pulled IREF from 0.58 V to 0.15 V at slow and the oscillator tail current 87% low at typical (``codestep``).
     - The 8 um pass gates of F11 connected each latch's tail gates and clock capacitors, held at 0 V while disabled, straight to the IREF diode.
     - Each latch and the converter take a mirrored reference of their own, and DIV_EN switches the drain side of a 1 um copy device whose gate alone is on IREF. The tail current now moves by 1.9% at most (``codestep``, slow, extracted core).
   * - F18
     - With a 160 um pair and the 20.78 um fixed capacitors, the extracted core had no impedance peak in the ``ac`` sweep at typical and slow.
     - The wider pair and the drawn wiring lowered code 0 to 2.234 GHz, and high codes fell below the sweep's 2.0 GHz floor.
     - Fixed capacitors cut to 15 um plates, to be re-centred on the extracted core.
   * - F19
     - The first drawn bank gave an 11.27 MHz step from code 15 to 16 at fast (extracted).
     - Each bit's switch nodes ran on tracks across the whole array, so a small bit spread over the array carried far more track per unit than bit 6, and bit 0 came out at 0.37 of a step.
     - Every track spans only its own bit's columns, so each unit carries the same track. Bits 0 to 3 are grouped about the centre and bits 4 to 6 spread symmetrically.
   * - F20
     - LVS of the drawn core failed on the tail row.
     - The tail devices' sources and tap reached VSS only through the substrate.
     - A metal tie from the tail row to VSS.
   * - F21
     - The Magic generators drew broken PMOS cells in the layout script.
     - A helper procedure named ``port`` replaced Magic's own ``port`` command, which the kit's generators call.
     - The procedure was renamed ``add_port``.
   * - F22
     - The code-step judge saw six code changes where the bench made two.
     - The bit 6 line, loading 64 switch gates, settled 2.8 ns after bits 0 to 5 and crossed mid-rail twice on the way.
     - A code counts as a change only when it is held for 5 ns.
   * - F23
     - ``tran`` took 22 minutes of CPU at typical once it followed the search's sequence, over the 20-minute limit.
     - The run had grown to 518 ns at a 5 ps step, and reltol 1e-3 gave no speed because the step limit sets the time points.
     - The run is 390 ns at a 6 ps step with KLU, the tail check moved to ``codestep``. Frequencies moved by 0.03%.
   * - F24
     - The extracted core would have made the transient benches several times slower (estimated from its device count, not run).
     - Magic's netlist holds every finger and every bank unit's share of bias as a device of its own, 769 in all against about 165 in the schematic.
     - The benches simulate a Magic extraction with parallel devices merged into one with M (47 devices). Mismatch in the kit's models scales with M.
   * - F25
     - The merged extraction read code 0 at 2.590 GHz where sign-off's own extraction of the same layout read 2.643 GHz (``ac``, typical).
     - The kit's MOS models add estimated fringe and overlap capacitance unless ``pre_layout=0``, which Magic leaves out of its netlist.
     - The make rule adds ``pre_layout=0`` to every device of the merged netlist. Both extractions then read 2.643 GHz and 4.53 MHz for the largest step.
   * - F26
     - ``codestep`` counted one wrong DIV4 period 175 ns after the step back to code 63, at the end of the record.
     - The divider's delay put the last DIV4 edge after the last tank edge of the record, where the tank count was clamped.
     - Only DIV4 periods that tank edges enclose on both sides are judged.

   * - F27
     - ``whole`` took 21.3 minutes at fast in a sign-off run of eight parallel runs, over the 20-minute limit.
     - The XSPICE bridges hold trtol at 1, so the local error, not the 20 ps step limit, set the time points (74,000 in 700 ns, 9.5 ps on average).
     - reltol 2e-3 cut the time points by 22% on the first 300 ns at fast, with the tank frequency 0.19% lower and the start-up time unchanged, and the run ends at 680 ns, 25 ns after the last code change.

   * - F28
     - The planted fault of a bit 5 built from 33 units no longer reached any figure.
     - It patched the schematic bank, and the benches now simulate the drawn core. Drawing the spare slot as a unit shorted two code tracks, and three single-value slips in the prescaler cells (second-stage loads, hold pair, start device gate) all still divided correctly at 1.95 and 3.0 GHz.
     - The fault labels the second bit 5 row as bit 6 in the layout script and the bank netlist alike, which gives a largest step of 121.5 MHz at typical. Patched in the layout alone, sign-off refused the extraction as no extraction of the schematic.

   * - F29
     - The logic bench around the model reported 4 failures: after div4 stopped inside a window, every later window of the event read that window's partial total (2514 counts) instead of zero.
     - paswo_cal marked a window as opened on the level of the gate echoed back from the div8 domain. A divider that stops with the gate open leaves that echo high, so each later window looked opened.
     - The window is marked opened only on a rising edge of the echo, through a third flip-flop. The logic bench then reports 0 failures of 885 checks, and the planted nearer-code fault 47.

   * - F30
     - The calibration sweep of the model bench took about 5 s of CPU in Icarus for each event at the 640-cycle window, so 512 targets would have run for about 40 minutes at one corner.
     - The model worked out the frequency again at every div4 half period (about 1.3 million a second of simulated time), and Icarus schedules each of those events at 1 fs resolution.
     - The model works out the half period only when the code changes (logic bench from 3 minutes to 30 s), and the sweep is built with Verilator in its timing mode, which runs 512 events in 80 s.

   * - F31
     - The first model bench at typical stopped with "Unknown model type psp103va" in its ac deck.
     - The bench wrote a start-up file of its own into the run folder, which took the place of the one that signoff provides with the kit's OSDI models.
     - The bench writes no start-up file and stops when SPICE_USERINIT_DIR is not set, so its decks always load the kit's models as the plain decks do.

   * - F32
     - The ac peaks of the model bench were printed with six digits (10 kHz at 2.4 GHz), and a window time written as ``$code > 16`` in a ``let`` gave no value.
     - ngspice's ``echo`` of a vector uses its own short format, and ``>`` in a control line is a redirection.
     - The decks collect the frequencies in vectors and print each element (ten digits), and comparisons use ``gt``.

   * - F33
     - Shortened for time, the model bench's transient read every frequency 0.09% higher at typical (2.6696 against 2.6671 GHz at code 0).
     - Its start-up kick had been raised from 40 fF to 160 fF a side. The kick capacitors stay on the tank nodes and load them through the enable drivers, so a larger kick changes the tank.
     - The bench keeps the tran bench's 40 fF kick and takes its time from shorter windows (24 periods) and a 22 ns settle instead. Its frequencies then match those of the longer run within 0.01%.

   * - F34
     - The model bench named code 127 of the use state as the place of its largest disagreement at every corner, where it lay at code 64 (typical) and code 0 (slow and fast).
     - The loop that prints the figures reused the names of the worst state and code.
     - The worst state and code keep names of their own. The row's figure itself was right.

   * - F35
     - In the sign-off run of commit 25baf87 the planted faults took 1,158 s after the rows (2,699 s in all, with other runs sharing the machine), above CI's aim of 30 minutes.
     - Sign-off gives each planted fault of a configuration an even share of the cores (two of eight for three faults), so the model bench of the bit 3 fault ran its three corners in two rounds of about 11 minutes.
     - The bank row fault moved to ``signoff/paswo_core.toml``, where it fails ``core_step_max`` from the same ``ac`` bench, so the bit 3 fault gets four cores, and the two configurations run side by side. The sign-off run of commit 01a5086 took 1,747 s, of which 510 s for the faults.

   * - F36
     - The model bench fitted and judged its slow and fast corners at 1.2 V. Its transient gave 2.61313 GHz at code 0 at slow, where ``tran`` at 1.08 V gave 2.6149 GHz, and model_agreement printed 0.079% against about 0.146% from the slow transient at 1.08 V.
     - The bench wrote each deck with the corner's header first, and the deck's own ``.param vdd=1.2`` came later, so it won, because in ngspice the last ``.param`` of a name holds.
     - The corner's ``.param`` lines follow the deck body, as sign-off places them after a plain deck. Each deck prints its supply as ``supply_v``, the bench stops when it differs from the corner's by 0.5 mV or more, and a test runs ngspice on both orders. The model's start-up delay, a fixed 60 ns from the slow corner, was dropped, because no corner's own figure fed it.

   * - F37
     - The flow timed div4 at 1.469 ns, exactly the typical band top over four, with no clock uncertainty. The crossing ss, 1.08 V, -40 C, bcs reaches 2.7434 GHz at code 0, and the prescaler is rated to 3.0 GHz.
     - The clock period was taken from one sign-off run's fastest code rather than from the divider's rating.
     - div4 is constrained at 1.333 ns (3.0 GHz over four) with 80 ps of setup and hold uncertainty on div4 and div8 for the converter's jitter. Only rising div4 edges clock the logic, so its duty cycle moves no timed edge. The routed logic keeps 0.256 ns of setup and 0.096 ns of hold slack with the 5% derate (flow run of commit 3f366b4).

   * - F38
     - With the 4-cycle window and DIV4 stopped just after the synchronised gate rose, the next read returned the previous window's count (28, and 4475 with the 640-cycle window) as a new one, and the search ended on code 120 instead of 112.
     - The clk domain took a window as opened when the synchronised gate rose, one div8 period before the edge that restarts the counter. A divider that stops in that gap leaves the old total in the counter.
     - A div8 toggle flips on the edge that restarts the counter and reaches clk through two flip-flops, and a window counts as seen only when the toggle differs from its value stored before the gate opened. The logic bench holds the case with both windows (4 failures on the earlier logic, 0 of 959 checks now).

   * - F39
     - ``make`` on a fresh clone with an empty HOME stopped after 2 s with "there is no file build/osc_core/osc_core.spice", and ``make crossings`` had the same gap.
     - The ``whole`` and ``crossings`` targets depended on the netlists and the logic but not on the layout, which the configuration has simulated since the core was drawn. CI builds the layout through its sign-off target, so it never met the gap.
     - Both targets depend on the layout, and ``make plots`` runs sign-off when its logs are missing. A test makes a dry run of every ``make`` command of the README in a copy of the tracked files and fails when a command simulates a built file that it does not build first.

   * - F40
     - With its start-up delay removed, the model held DIV4 at the code-0 frequency for every window of the logic bench (325 failures of 1,051 checks).
     - Before reset the enables and the code are unknown, so the test ``!(en && div_en)`` was unknown and the model took the running branch with an unknown code. Comparing the held code with ``!=`` then stayed unknown, and the half period was never worked out again. The start-up wait had hidden this.
     - The model treats any enable that is not 1 as off and compares the code with ``!==``.

   * - F41
     - Sign-off used about 215 core-minutes in a clean-clone run, about 110 minutes on a machine with two cores.
     - The planted bit 3 fault ran the 10-minute model bench at all three corners, and the transients of ``model`` and ``tran`` ran 332 and 390 ns at 6 ps steps, which set their time because the step limit held almost every step (57,634 time points in 332 ns).
     - The bit 3 fault is judged by the project row ``calibration_bank``: the same calibration sweep at typical, with the model fitted from the ``ac`` peaks alone, which runs in about two minutes. The project rows that use ``codestep`` come first, because sign-off queues its runs in the order of the rows. The model transient takes 16-period windows from 18 ns after each code change (228 ns), and ``tran`` 24-period windows (294 ns), with the settle of 60 ns after each code change kept. ``whole``, whose time points the local error sets, runs at reltol 4e-3, which took 22% fewer time points on its first 250 ns at typical, and ``codestep`` raises DIV_EN at 80 ns and ends at 425 ns, with 100 ns judged after each settle. A ``startup`` run cut from 175 to 135 ns read t90 1.5 ns shorter at slow, because its final amplitude was taken before the tank had settled, so ``startup`` keeps its 175 ns. CI prints the summed CPU time of sign-off beside its wall time: 156 core-minutes and 1,396 s in the sign-off run of commit 3c7c556.

   * - F42
     - At ss, 1.08 V, -40 C the tank frequency moved by about 20 MHz over the first 150 ns after EN and settled only after about 250 ns (design review, section 6, W11).
     - The core's and the buffer's tail gates reached the IREF diode through transmission gates that pass about 0.58 V, where neither device has gate drive when slow and cold, so the 1.1 pF core tail gate and the buffer's tail gate settled for over 100 ns.
     - The mirror gates stay on the IREF diode, and each tail is switched in its source by an NMOS whose source is at VSS and whose gate swings rail to rail from a local driver. The diode has an always-on copy of one switch finger in its source, so the ratios hold with the switch drop. The ``settle`` bench gives 12.1 ns at slow (``signoff sim`` of ``settle`` at slow on commit b1cef73), held by the row ``bias_settle``.

   * - F43
     - With the replica in the diode's source, the converter's tail headroom fell from about 98 mV to 60 mV at slow (``tran`` on a hand-edited netlist).
     - The replica lifts the IREF node by about 18 mV. The 20 uA reference copies of both latches and the converter had their sources at VSS, so they carried about 20% more current.
     - Each copy has the same always-on device in its source (0.8 um, the replica's current density). The converter's headroom is back at 89.8 mV at slow.

   * - F44
     - The EN pin took about 3 ns to rise from the kit buffer of the benches, and the tank's start-up kick fired 2.3 ns before EN reached VDD/2.
     - The new tail switches (about 0.6 pF of gate in the core) hung on the EN pin.
     - The core and the buffer each drive their switch from two local inverters, so the pin sees only a small inverter input.

   * - F45
     - ``tran`` stopped at slow with "code 64: the calibration window ends 2.6 ns after DIV_EN falls".
     - The windows are now placed from the code at the IP's pins, and bit 6 reaches its pin 4.4 ns after its bench edge at slow, so the 60 ns settle left too little of the code's hold.
     - Each code is held for 105 ns, with DIV_EN falling 80 ns after the code edge, and the figure script refuses a window that runs into the next state.

   * - F46
     - The buffer's tail headroom read 38.9 mV at the crossing ss, 1.08 V, 85 C with passives wcs, against 50 mV (``make crossings`` on commit 21a0d7b).
     - The tail switch takes about 16.5 mV of the tail's Vds. A gate bypass on IREF gave 38.2 mV, and a switch twice as wide gave 29.9 mV, because it carries more current once its drop falls below the replica's.
     - The buffer's bias divider lifts the input common mode from 0.89 to 0.93 VDD (R5 4.5 um in place of 7.7 um), which raises the tail node. The crossing gives 67.2 mV and slow 104 mV with the swing unchanged (``make crossings`` on commit 9115df4).

   * - F47
     - xschem wrote no netlist of osc_tail and reported "Net shorted: ENL - REPLICA".
     - The REPLICA label sat on the crossing ENL wire.
     - The label moved off the crossing.

   * - F48
     - The extraction check stopped with "the extracted core lacks its tail nets".
     - The SOURCE label lay beside the tail's source sheet rather than on it, so the net took a device terminal's name, and once the tail cell held a label Magic wrote its nets as ``tail_0.NAME`` rather than ``tail_0/NAME``.
     - The label sits on the Metal2 sheet, and the renaming accepts either separator.

   * - F49
     - DRC of the new tail block found Metal2 and Metal3 areas under the minimum (M2.d, M3.d) and a Metal2 notch and spacing error (M2.b, M2.e).
     - The via-stack pads of the replica's gate were 0.105 um2 against 0.144 um2, and the SOURCE sheet stopped 0.065 um short of the outer switch-drain pads beside the ENL vias.
     - Explicit 0.4 x 0.45 um pads, and each SOURCE sheet split into a lower box over the pads and an upper box clear of the vias.

   * - F50
     - In the clean-clone CI run of commit 31b5510, the planted bank row fault's ``ac`` at slow hung for over 20 minutes in the operating point with the core's enable low, and the run was stopped.
     - With EN low the tail's source lies between the open switch and the tail device, whose gate stays at the IREF voltage, so only leakage sets its voltage. At -40 C gmin and source stepping failed and the transient operating point did not finish. The clean core had converged at every corner by chance.
     - ``ac_tank.spice`` puts a 1 Tohm shunt on every node (``rshunt``), which loads the tank by 1 pS. The clean ``ac`` at slow gives the same figures as before (5.876 and 1.890 MHz, loop gain 2.9232), and the faulted copy finishes in about a minute.

   * - F51
     - At code 0 the off bank unit nodes swung to 1.74 V at ff, 1.32 V, -40 C, so the off switch and the pull-down saw up to 1.79 V against the kit's 1.5 V for sg13_lv, and the pull-up drains were forward biased by 0.47 V (``stress`` at fast, core of commit 3fd73bf).
     - The pull-up PMOS held the off nodes at VDD, the level of the tank's own common mode, while the switch gates and pull-down sources sat at 0 V and the pull-up's N-well at VDD. An off node swings about 0.43 V either side of its bias.
     - The pull-ups take their sources from a rail at 2/3 VDD (``bank_rail``) with their N-wells still at VDD. On a hand-edited extraction with the rail at 0.7 VDD the off nodes swung from about 0.47 to 1.33 V at that crossing, and the ``stress`` rows are met at every corner and crossing.
   * - F52
     - With the pull-up sources on a rail at 0.7 VDD, the 0.15 x 2 um pull-ups let the code 63 to 64 step settle in 72 ns and the start at code 0 in 42 ns (``settle`` at slow on a hand-edited extraction), against 40 and 50 ns.
     - At 0.76 V of gate drive instead of 1.08 V the long pull-up charges an off node slowly, and its channel capacitance, which follows the node's voltage, loads the tank while the node settles.
     - Pull-up length 0.5 um. The same run gave 13.5 and 12.5 ns, and the smaller gate adds less capacitance to an off unit (code 0 rose by 0.67% in ``ac`` at slow).
   * - F53
     - A rail one PMOS gate-source voltage below VDD was tried for the off nodes, because a diode carries the charging current well. At slow it sat near 0.4 V, and ``ac`` at slow with the rail at 0.37 V moved code 0 by +0.73%.
     - At 1.08 V and -40 C a rail of VDD less one threshold leaves the pull-ups with less gate drive than their own threshold, so the off nodes float on leakage.
     - Three identical diode-connected PMOS in series, each in an N-well of its own tied to its source, give 2/3 VDD at every corner (0.72, 0.80 and 0.88 V at 1.08, 1.2 and 1.32 V), with a 9.6 to 10.3 pF MOS capacitor on the rail.
   * - F54
     - With the mixer's common mode at 0.6 V the rated mixer pair saw 1.516 V at fast (``stress``, core of commit 3fd73bf).
     - The tank peaked at 2.116 V there, and the pair's gate follows the tank.
     - The LOP/LON port is rated with the mixer's common mode at 0.7 V, which holds the pair within 1.5 V up to a tank peak of 2.2 V, and every fixture holds it there.
   * - F55
     - The largest code step sat 10 to 13% above the code-0 step at every corner, and the step from code 95 to 96 was half the uniform step (``ac``, core of commit 3fd73bf).
     - Per unit, the plates of bits 1, 2 and 5 weighed about 1% less and those of bits 3 and 4 about 1.2% more than those of bit 6, from the wiring of the centre rows (least-squares fit of 1/f^2 over the 128 peaks).
     - The unit plates have a length of their own for each bit (4.105, 4.14, 4.13, 4.075, 4.07, 4.13 and 4.11 um for bits 0 to 6). The per-unit weights now lie within 0.45% of bit 6's, and the largest step lies 2.1, 2.6 and 3.1% above the code-0 step at slow, typical and fast (``ac`` on commit d995bf6, at code 5 to 6).
   * - F56
     - Plates drawn 4.105 and 4.075 um long came out of the extraction 4.11 and 4.08 um long.
     - The kit's cap_cmim generator grows the plate from its centre, and Magic snaps each half to the 5 nm grid.
     - ``draw_caps`` generates such a plate 5 nm short and paints the missing strip of MIM and Metal5. The extraction reads 4.105 and 4.075 um.
   * - F57
     - xschem wrote the ``bank_unit`` netlist with no default for its ``cap_l`` parameter on the ``.subckt`` line.
     - Netlisted as the top cell, xschem writes a symbol's template parameters only for its child instances.
     - The Makefile's netlist rule appends the symbol's template parameters to the cell's ``.subckt`` line. LVS was checked with the default and with the per-instance values.
   * - F58
     - DRC of the new rail cell found a Metal2 area under the minimum (M2.d) at its VDD via pad.
     - A 0.3 x 0.4 um via stack leaves 0.12 um2 of Metal2 against 0.144 um2.
     - The pad is 0.3 x 0.5 um.
   * - F59
     - The pair's lower dummy row floated in the extraction (``pair_0/pair-1.G``), and ``ac`` at slow under mismatch sample 13 stopped on a singular matrix there.
     - The tie from the tap row was drawn to the device box edge, but below the row the dummies' Metal1 sheet starts at the strip bottoms, 0.18 um further in.
     - Each tie runs 0.1 um into its sheet, and ``tools/check_floating_nets.py`` ends the extraction on any net that is no port and touches only capacitors, gates and shorted dummies. It refused the old extraction at that net.
   * - F60
     - The planted fault ``bank_switch_open`` was scored "build failed, no catch" once the extraction checked for floating nets.
     - The fault leaves one unit's gates floating, so the check stopped ``make layout`` before LVS ran.
     - The fault builds the GDS and the LVS netlist only (``signoff/paswo_core.toml``), and LVS catches it.
   * - F61
     - The extraction's check refused the extracted core once it carried ``.param prelayout=0`` for the two parasitic bounds.
     - The check took every line outside a subcircuit for an error.
     - A ``.param`` line outside a subcircuit is accepted, and ``tests/cases/floating_nets/clean.spice`` carries one.
   * - F62
     - The stress bench first gave 59.95 ns for the forward bias after the code step at fast, where the junctions stayed forward biased on every tank peak.
     - The bench took the last sample above 0.3 V, and the last sample of the span need not fall on a peak.
     - A junction above 0.3 V anywhere in the last 2 ns of the span counts as lasting, and the figure is then the whole span.
   * - F63
     - ``tests/test_readme_commands.py`` failed 13 cases with "No rule to make target tools/check_floating_nets.py".
     - The test's fresh clone copies only the files that git tracks, and the new tool was not added yet.
     - The tool was added to git before the tests were run again (167 passed).

   * - F64
     - The first ``make mismatch`` on the new core hung in ``ac`` at slow under sample 10, at code 109: gmin and source stepping failed and the transient operating point ran for over 10 minutes before the run was stopped. With a ramp of 20 gmin steps the run without mismatch at slow failed at code 0 in the same way.
     - The ac fixture skips direct Newton and ramps gmin in a few steps at each code, and on the new core some of these operating points at -40 C do not converge on that path. Why the new core is more sensitive than the old one was not established.
     - A ramp of 10 steps. It converged at every code of all 62 runs of ``make mismatch`` and of the clean runs, and ``ac`` at slow under sample 10 took 12 s.

2. Design points
================

The table gives the plan's design points that were missed once, or that no row covers, with their state.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Item
     - Point
     - Cause and state
   * - D1
     - Small-signal loop gain at code 127 of at least 2. It was 1.57 at slow in the first landing (schematic, by hand from the pair's gm of 14.0 mS and the coil's 224 ohm).
     - The tail mirror gave 3.43 mA at slow instead of 4.0 mA, because its Vds (0.29 V) sat far below that of the reference diode (0.58 V) at L = 0.26 um. The 160 um pair and 5.5 mA tail give 2.47 at the ss_hot crossing and more elsewhere (``ac``, extracted core, ``make crossings``). Met, and held by the project row ``loop_gain``.
   * - D2
     - Gate and junction voltages of the pair within the kit's rating for sg13_lv devices.
     - With the larger loop gain the tank swings 1.15 V differential peak at code 0 at slow and up to 1.35 V at ff with -40 C (``startup``, ``make crossings``), so each tank node peaks well above VDD. Sign-off does not check voltages across devices, so the ``stress`` bench reads every MOS of the IP and the rated mixer pair, and the rows ``device_stress`` and ``junction_forward`` hold them at every corner (design review, section 5, W1). Met since the bank's off state was redesigned (F51).
