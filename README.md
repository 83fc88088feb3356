# PASWO

PASWO is a 2.4 GHz event-calibrated LC oscillator for the uncertain-IF front end of a wake-up receiver, in IHP SG13G2 at 1.2 V. An NMOS cross-coupled pair drives a lumped 2 nH centre-tapped coil, and a 7-bit binary bank of switched cap_cmim units sets the frequency. At each wake event a counter-based successive-approximation search (paswo_cal) chooses the bank code, ending on the nearer of the two codes that bracket the target, and the oscillator then runs open-loop until the next event. The search replaces the integrated PLL of the published uncertain-IF receiver (doctoral dissertation on reconfigurable wake-up receivers, sections 5.3.3 and 5.4.2).

```
 IREF ──► osc_core (pair, tail mirror, 7-bit bank, fixed cmim) ◄──► coil 2 nH (lumped)
              │ LOP/LON (tank, also to the mixer)
              ▼
          cml_buffer (rppd loads, on with EN) ──► prescaler (CML ÷2 ÷2) ──► cml2cmos ──► DIV4
                                                  └──── on with DIV_EN ────┘
                                                                               │
 CLK 40 MHz ──► paswo_cal (SystemVerilog): static ÷2, counter, search ──► CODE[6:0], EN, DIV_EN
```

## 1. Results

The full description of the IP, with its pins, sequences, curves, drift between events, layout and schematics, is the datasheet, `doc/datasheet.rst`.

The table gives every row of the specification with its worst figure at each corner, as the sign-off run of `make test` on a clean clone of commit 46db78e printed them (`.ci/run` 449 s on 8 cores, verdict SIGNOFF PASS for both configurations). That run is called the CI run below. The oscillator core (pair, tail, bank and fixed capacitor) is simulated from its extracted layout, capacitance only, and the buffer, prescaler and converter from their schematics with estimated wire loads, because they are not drawn. Sign-off reports such mixed runs as "on the schematic". Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

| Row | Limit | tt | slow | fast | View | State |
|---|---|---|---|---|---|---|
| span_high: transient frequency at code 0 | at least 2.58 GHz | 2.7258 | 2.6747 | 2.7785 | extracted core | met |
| span_low: transient frequency at code 127 | at most 2.30 GHz | 2.1909 | 2.1202 | 2.2670 | extracted core | met |
| step_max: largest code step | at most 7 MHz | 5.928 | 6.234 | 5.569 | extracted core | met |
| monotonic: smallest code step | at least 0.05 MHz | 3.067 | 3.130 | 2.993 | extracted core | met |
| step_max_mismatch: 10 samples at tt | at most 7 MHz | 5.907 to 5.996 | | | extracted core | met |
| monotonic_mismatch: 10 samples at tt | at least 0.05 MHz | 3.042 to 3.088 | | | extracted core | met |
| startup: enable to 90% amplitude from 1 mV | at most 200 ns | | 13.68 | | extracted core | met |
| swing: differential peak at the prescaler input | at least 300 mV | 461.8 | 456.2 | 449.5 | extracted core | met |
| prescaler: wrong output periods at 3.0 GHz, 300 mV peak | 0 | | 0 (at 85 C) | | schematic | met |
| supply_current: core, buffer, prescaler, converter | at most 11 mA | 9.688 | | | extracted core | met |
| search_tt, search: wrong search steps, whole circuit with the logic co-simulated | 0 | 0 | 0 | 0 | extracted core | met |
| calibration: distance of the calibrated frequency from its target across the band | at most 5 MHz | 2.934 | 3.089 | 2.890 | model | met |
| model_agreement: model against transient frequency at codes 0, 64 and 127 | at most 0.2% | 0.070 | 0.112 | 0.049 | model and extracted core | met |
| logic_bench: failed checks of the logic bench around the model | 0 | 0 of 959 | | | RTL | met |
| logic_reset: outputs unknown after reset in Icarus | 0 | 0 | | | RTL | met |
| setup_slack: worst setup slack at the slow cell library, 5% derate | at least 0 ns | 0.256 | | | routed logic | met |
| hold_slack: worst hold slack at the fast cell library, 5% derate | at least 0 ns | 0.096 | | | routed logic | met |
| derate: derate applied early and late | at least 5% | 5.0 | | | routed logic | met |
| route_violations: detailed-route and antenna violations | 0 | 0 | | | routed logic | met |
| phase_noise (stretch): at 1 MHz offset, estimate from .noise | at most -110 dBc/Hz | -124.6 | -125.5 | -123.9 | extracted core | met, gates nothing |

The drawn core has a configuration of its own, `signoff/paswo_core.toml`, which the CI run signed off (SIGNOFF PASS). Its DRC in the kit's KLayout deck has no error, LVS matches, and its one row holds the largest code step of the drawn core from the same `ac` bench.

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| core_step_max: largest code step of the drawn core | at most 7 MHz | 5.929 | 6.236 | 5.570 | extracted core |

The project holds rows of its own from the design reviews. Their figures come from the CI run as well.

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| bias_settle: EN to the code-0 frequency within 0.5 MHz of its value 300 ns later, from 1 mV | at most 50 ns | 9.06 | 11.09 | 10.69 | extracted core |
| code_step_settle: code 63 to 64 to the frequency within 0.5 MHz of its value 100 ns later | at most 40 ns | 8.59 | 14.40 | 7.26 | extracted core |
| div_en_shift: frequency shift when DIV_EN falls, worst of codes 0, 64, 127 | at most 0.5 MHz | 0.056 | 0.064 | 0.037 | extracted core |
| tail_headroom: lowest Vds - Vdsat of every tail and mirror device at code 0 | at least 50 mV | 179.3 | 89.5 | 277.0 | extracted core |
| loop_gain: small-signal loop gain at code 127 | at least 2 | 2.988 | 2.852 | 3.146 | extracted core |
| prescaler_low: wrong output periods at 1.95 GHz, 300 mV peak | 0 | 0 | 0 | 0 | schematic |
| tail_at_div_en: tail current change when DIV_EN rises with the tank running | at most 5% | 1.15 | 2.16 | 1.04 | extracted core |
| codestep_periods: wrong DIV4 periods after the settle, code 63 to 64 and back | 0 | 0 | 0 | 0 | extracted core |
| calibration_bank: calibration error of the model fitted from the `ac` peaks alone, at typical | at most 5 MHz | 3.081 | | | model |
| span_high_bounds: transient frequency at code 0 with pre_layout=1 on every extracted MOS (pre_layout=0, from span_high, before the slash) | at least 2.58 GHz | 2.7258 / 2.6645 | 2.6747 / 2.6183 | 2.7785 / 2.7113 | extracted core |
| span_low_bounds: transient frequency at code 127 with pre_layout=1 on every extracted MOS (pre_layout=0, from span_low, before the slash) | at most 2.30 GHz | 2.1909 / 2.1659 | 2.1202 / 2.0984 | 2.2670 / 2.2375 | extracted core |
| device_stress: largest \|Vgs\|, \|Vgd\| or \|Vds\| of every MOS of the IP and the rated mixer pair | at most 1.5 V | 1.259 | 1.197 | 1.364 | extracted core |
| junction_forward: largest forward bias of a MOS source or drain junction | at most 0.3 V | 0.056 | 0.082 | 0.037 | extracted core |

Four planted faults run with every sign-off, each a patch applied to a copy. In `signoff/paswo.toml` one bit 3 unit with plates of three times the unit area must fail `calibration_bank` through the model (the calibration sweep at typical with the model fitted from the `ac` peaks alone, a two-minute bench where the full model bench takes eight), and a nearer-code choice with its sign reversed must fail `logic_bench`. In `signoff/paswo_core.toml` a bit 5 bank row drawn and netlisted as bit 6 must fail `core_step_max`, and an unconnected bank switch in the layout must fail LVS. The CI run caught all four.

![Frequency and code step against code](doc/tuning.png)

![Calibration error across the band](doc/calibration.png)

![Tank frequency after EN](doc/settle.png)

![Layout of osc_core](doc/osc_core_layout.png)

![Routed paswo_cal](doc/paswo_cal_layout.png)

## 2. Use

The commands below cover the project. They need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, Icarus Verilog, Verilator and the sign-off command `signoff`. The flow also needs OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD, Yosys and KLayout.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, builds the logic and the drawn core's layout and extraction, and runs the whole circuit at the typical corner, printing each search step (trial code, count, decision) with the bench's own frequency for the window |
| `make layout` | draws osc_core with Magic (`layout/osc_core.tcl`), writes its schematic for LVS and its merged extraction for the benches (`layout/extract.tcl`), and stops on an extracted net with no DC path (`tools/check_floating_nets.py`) |
| `make schematic-png` | draws every leaf schematic into `doc/schematics/` as a PNG, with xschem under Xvfb (Debian package xvfb) |
| `make crossings` | runs `ac`, `startup`, `prescaler`, `tran`, `settle` and `stress` once at each crossing of the ranges and rewrites `doc/crossings.rst`, failures too |
| `make mismatch` | runs `ac` with 30 mismatch samples (`MISMATCH_SAMPLES`) at the slow and at the fast corner and rewrites `doc/mismatch.rst`, failed runs too |
| `make flow` | runs the OpenROAD flow of paswo_cal from synthesis to routing in `build/flow`, then prints its setup slack at the slow cell library, its hold slack at the fast one and its route violations |
| `make flow-png` | redraws `doc/paswo_cal_layout.png` from the last flow run |
| `make model` | fits the real-number model at the typical corner and runs the calibration sweep through the search logic (`signoff sim` of the `model` bench) |
| `make drift` | runs `tran` at typical process at -40 and 85 C and at 1.08 and 1.32 V, for the drift figures of the datasheet |
| `make plots SOURCE="..."` | redraws `doc/tuning.png`, `doc/calibration.png` and `doc/settle.png` from the logs of a sign-off run (`RUN`, default `build/signoff/paswo/spec`, which it runs first when its logs are missing), with SOURCE naming that run in each picture; needs matplotlib (`pip install matplotlib`), which CI does not install |
| `make test` | runs the project's short tests (pytest and Icarus), then `signoff run` on each configuration in `signoff/`, and prints the wall time and the summed run time of sign-off |

In the CI run `.ci/run` took 449 s on 8 cores, of which sign-off took 425 s: 370 s for the rows of `signoff/paswo.toml` and 55 s for its two planted faults, while the drawn core's configuration ran beside them. Its runs used 46 core-minutes of CPU in all (38 for `signoff/paswo.toml` and 7 for `signoff/paswo_core.toml`, the user and system time of every process that sign-off started, which `make test` prints beside the wall time), so a machine with two cores needs about 25 minutes. The longest single runs were `startup` at slow at about 4.0 minutes, `flow` at about 3.6 minutes and `model` at about 3.1 minutes at each corner, with `whole`, `settle`, `tran` and `stress` under 2 minutes, while up to eight ran at once (taken from the times of each run's files). The earlier CI run of commit 3c7c556 took 1,450 s with `tran` at over 11 minutes, but the `tran` bench of that commit ran in 71 s at slow alone on this machine, so most of that difference lies in the machine or its load rather than in the design, which was not separated further.

Two clean-clone runs of the same benches at earlier commits (c8c2ee3 and 3c7c556) gave transient frequencies that differed by up to 4e-6 relative, so model figures can differ in their last digits between runs.

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open list, `signoff/pending`, which CI prints. The open list holds no item in the CI run.

The model bench (`benches/model.py`) is a command bench that lists the blocks it simulates. At each corner it runs `benches/model_ac.sp` and `benches/model_tran.sp` on the corner's models and netlists from sign-off, fits the model's parameters, and runs the search logic against the model in Verilator (`benches/tb_model_calibration.sv`), because Icarus took about 5 s for each calibration event. The corner's parameters follow each deck's own, as sign-off places them after a plain deck, and each deck prints its supply, which the bench holds to the corner's. The bench `model_bank` runs the same script with `--bank-only`: it fits the model from the `ac` peaks alone, with no large-signal shift, and runs the same calibration sweep at typical in about two minutes, which is where the planted bank fault is judged. The logic bench (`tests/rtl/tb_paswo_cal_logic.sv`) runs in Icarus around the model's typical parameters.

Every transient bench (`tran`, `settle`, `startup`, `codestep`, `whole`, `stress` and the model's transient) includes one fixture, `benches/chain.spice`, with the supplies, the kit buffers that drive EN, DIV_EN and the code, the rated mixer load, the flip-flop on DIV4 and the start-up kick. The kick is a current source that moves a set charge from LON to LOP while the bench's own EN drive rises and carries nothing afterwards, so no bench element stays on the tank or the IP's pins. `tran` and the model's transient place their 24-period windows from the edges of the run, 64 ns after EN, 60 ns after a code reaches the pins and 12 ns after DIV_EN falls, which the rows `bias_settle` and `code_step_settle` bound, and correct each window for the phase that trapezoidal integration loses at every step the run took (`benches/tank_frequency.py`). The correction is about 0.08% at the 6 ps steps, and a `tran` run at 1.5 ps agreed with it within 0.002% at typical (once, outside CI, on a hand-edited extraction of the new tail before it was drawn).

The stress bench (`benches/stress.py`) is a command bench as well. It reads every sg13_lv MOS below the IP and the mixer pair from the netlist it simulates, so it judges the extraction and, with `--schematic`, the schematic alike. It runs `benches/stress.sp` on the fixture and prints the largest voltage between two terminals of any device, the largest junction forward bias, the largest voltage of each group of devices with the device and terminals that gave it, and the forward bias after bit 6 turns off. Outside the core a device's group is its cell. Inside it the pair has its gate and one side on LOP or LON, a bank switch has both sides on bank unit nodes (the inner plates of the bank's cap_cmim), a bank bias device has one side on a unit node or its gate on a CODE pin, a device with drain, gate and source on one net is a dummy, and the rest form the tail group. The extraction's net names hold '/' and '-', which ngspice reads as operators in `let` and `meas`, so the bench saves each net with `.save v(NET)`, which takes any name, and reads the binary raw file itself. It took about 53 s at each corner in the CI run.

Every MOS of the extraction takes the kit's `pre_layout` from the parameter `prelayout`, which the extraction sets to 0 and `tran` and `ac` set again in their decks, so that `signoff sim ... --at prelayout=0,1` runs both bounds of the extraction's parasitics. The rows `span_high` and `span_low` hold the lower bound, and `span_high_bounds` and `span_low_bounds` run `tran` once more at the upper bound, `prelayout=1`. Magic extracts metal-to-poly coupling but no contact sidewalls, so the truth lies between them.

The benches simulate the drawn core from a Magic extraction of its own in which parallel fingers and bias devices are merged into one device with M, because Magic's netlist of single fingers holds 769 devices against about 165 in the schematic, which would have made the transient benches several times slower (an estimate from the device count, not a run). It is extracted from the same GDS that `signoff/paswo_core.toml` checks with DRC and LVS, and sign-off refuses it when it is not an extraction of the schematic (seen while the bank fault was built with the layout patched alone). The two extractions were compared once by running `ac` at typical on each, on the layout before its last retune, and gave the same figures (2.643 GHz at code 0 and 4.53 MHz for the largest step).

## 3. Design records

The design review of the plan, of the first landing, of the model, logic bench and flow, of the drawn core, of the landed main-command change and of the planned core change, with the failing case of each finding, its fix and the test that covers it, is in `doc/design_review.rst`. Every design failure met while building, with its cause and fix, is in `doc/failures.rst`. The table of the crossings, from the run of `make crossings` on commit d995bf6, is in `doc/crossings.rst`, and that of the code steps under 30 mismatch samples at slow and at fast, from the run of `make mismatch` on commit 91760e0, is in `doc/mismatch.rst`.

## 4. Repository

The repository is laid out as the table shows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | hand-written levels above the leaf cells, the lumped coil, and one wire-load file per schematic cell in `spice/wires/` |
| `layout/` | the Magic script of the drawn core and its extraction script |
| `rtl/` | paswo_cal, the real-number model paswo_osc_model, and their Makefile |
| `flow/` | the OpenROAD flow settings of paswo_cal, its SDC and its slack and route violation report |
| `benches/` | ngspice testbenches with their shared transient fixture (`chain.spice`) and impedance fixture (`ac_tank.spice`), the co-simulation wrapper, the figure scripts of the transient testbenches with the tank frequency measurement they share (`tank_frequency.py`), and the model bench with its decks and calibration testbench |
| `signoff/` | the sign-off configurations, the locked limits and the open list |
| `crossings/` | the configuration of the crossing corners, which CI does not run |
| `tests/` | pytest and Icarus tests, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the design failures, the crossings table, the plots, and the schematic pictures in `doc/schematics/` that `make schematic-png` writes |
| `tools/` | the generator of the bank netlist, the floating net check of the extraction, the crossings and mismatch table writers, the plot scripts, the schematic picture script, and `compare_netlists.py`, which compares the leaf schematics with those of an earlier revision |
