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

The table gives every row of the specification with its worst figure at each corner, as the sign-off run of `make test` on a clean clone of commit b9e60fa printed them (2,332 s on 8 cores, verdict SIGNOFF OPEN). Every figure comes from the schematic with estimated wire loads, because no block is drawn yet, so rows that the specification sets on an extracted layout are met on the schematic only. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, -40 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

| Row | Limit | tt | slow | fast | View | State |
|---|---|---|---|---|---|---|
| span_high: transient frequency at code 0 | at least 2.58 GHz | 2.7352 | 2.6297 | 2.8557 | schematic | met |
| span_low: transient frequency at code 127 | at most 2.30 GHz | 2.1707 | 2.0729 | 2.2815 | schematic | met |
| step_max: largest code step | at most 7 MHz | 6.317 | 6.215 | 6.435 | schematic | met |
| monotonic: smallest code step | at least 0.05 MHz | 3.170 | 3.080 | 3.261 | schematic | met |
| step_max_mismatch: 10 samples at tt | at most 7 MHz | 6.313 to 6.450 | | | schematic | met |
| monotonic_mismatch: 10 samples at tt | at least 0.05 MHz | 3.164 to 3.185 | | | schematic | met |
| startup: enable to 90% amplitude from 1 mV | at most 200 ns | | 107.4 | | schematic | met |
| swing: differential peak at the prescaler input | at least 300 mV | 384.5 | 335.4 | 404.6 | schematic | met |
| prescaler: wrong output periods at 3.0 GHz, 300 mV peak | 0 | | 0 (at 85 C) | | schematic | met |
| supply_current: core, buffer, prescaler, converter | at most 11 mA | 7.918 | | | schematic | met |
| search_tt: wrong search steps, whole circuit | 0 | 0 | | | schematic | met |
| search: wrong search steps, whole circuit | 0 | 0 | 0 | 0 | schematic | met |
| calibration: distance from target after calibration | at most 5 MHz | | | | model | pending (model not built) |
| model_agreement: model against transient frequency | at most 0.2% | | | | model | pending (model not built) |
| logic_bench: self-checking bench around the model | 0 failures | | | | RTL | pending (needs the model) |
| logic_reset: outputs unknown after reset in Icarus | 0 | 0 | | | RTL | met |
| setup_slack, hold_slack, derate, route_violations | OpenROAD flow | | | | netlist | pending (flow not built) |
| phase_noise (stretch): at 1 MHz offset, estimate from .noise | at most -110 dBc/Hz | -124.3 | -124.4 | -123.9 | schematic | met, gates nothing |

The project holds two more rows of its own, from the design review of the plan. Their figures come from the same run.

| Row | Limit | tt | slow | fast | View | State |
|---|---|---|---|---|---|---|
| div_en_shift: frequency shift when DIV_EN falls, worst of codes 0, 64, 127 | at most 0.5 MHz | 0.027 | 0.094 | 0.042 | schematic | met |
| tail_headroom: lowest Vds - Vdsat of every tail and mirror device at code 0 | at least 50 mV | 200.0 | 80.6 | 332.6 | schematic | met |

Start-up is judged by two benches. The same 1 mV differential kick is applied at the rising edge of EN in both, and their times agree as the table below shows.

| Bench | Code during start-up | tt | slow | fast |
|---|---|---|---|---|
| `startup` (row `startup`) | 0 | | 52.6 ns | |
| `startup` (row `startup`) | 127 | | 107.4 ns | |
| `whole` (start-up before the first trial) | 0 | 22 ns | 50 ns | 18 ns |

The whole-circuit run at typical calibrates as follows, with the 4-cycle window (100 ns) and a target of 31 counts (2.48 GHz). The logic's count and the bench's own count of tank edges agree in every window, and each decision moves the next trial's frequency the way it should.

| Step | Trial code | Count | Tank edges / 8 | Decision (target 31) | Trial frequency (bench) |
|---|---|---|---|---|---|
| 1 | 64 | 30 | 30.00 | bit 6 cleared | 2.4101 GHz |
| 2 | 32 | 32 | 32.00 | bit 5 kept | 2.5612 GHz |
| third trial | 48 | | | | 2.4825 GHz |

The tuning curves below come from the `ac` runs of that sign-off run (schematic), drawn by `tools/plot_tuning.py`.

![Frequency and code step against code](doc/tuning.png)

## 2. Use

Two commands cover the project. Both need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Icarus Verilog, Verilator and the sign-off command `signoff`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, builds the logic, and runs the whole circuit at the typical corner, printing each search step (trial code, count, decision) with the bench's own frequency for the window |
| `make test` | runs the project's short tests (pytest and Icarus), then `signoff run` on each configuration in `signoff/` |

The sign-off run took 2,332 s on 8 cores, over the aim of 30 minutes. The three `whole` runs dominate it (26, 23 and 37 minutes on one core at typical, slow and fast).

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open list, `signoff/pending`, which CI prints. The open list holds the rows whose model, logic bench and flow are not built yet, the layout of osc_core, and the planted faults that come with those parts.

## 3. Design records

The design review of the plan, with the failing case of each finding, its fix and the test that covers it, is in `doc/design_review.rst`. Every design failure met while building, with its cause and fix, is in `doc/failures.rst`.

## 4. Repository

The repository is laid out as the table shows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | hand-written levels above the leaf cells, the lumped coil, and one wire-load file per cell in `spice/wires/` |
| `rtl/` | paswo_cal and its Makefile |
| `benches/` | ngspice testbenches, the co-simulation wrapper, and the step judge of the whole-circuit testbench |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | pytest and Icarus tests, and planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures and the plots |
| `tools/` | the generator of the bank netlist and the plot script |
