# PASWO

PASWO is a 2.4 GHz event-calibrated LC oscillator for the uncertain-IF front end of a wake-up receiver, in IHP SG13G2 at 1.2 V. An NMOS cross-coupled pair drives a lumped 2 nH centre-tapped coil, and a 7-bit binary bank of switched cap_cmim units sets the frequency. At each wake event a counter-based successive-approximation search (paswo_cal) chooses the bank code, ending on the nearer of the two codes that bracket the target, and the oscillator then runs open-loop. The search replaces the integrated PLL of the published uncertain-IF receiver (doctoral dissertation on reconfigurable wake-up receivers, sections 5.3.3 and 5.4.2).

```
 IREF ──► osc_core (pair, tail mirror, 7-bit bank, fixed cmim) ◄──► coil 2 nH (lumped)
              │ LOP/LON (tank, also to the mixer)
              ▼
          cml_buffer (rppd loads, on with EN) ──► prescaler (CML ÷2 ÷2) ──► cml2cmos ──► DIV4
                                                  └──── on with DIV_EN ────┘
                                                                               │
 CLK 40 MHz ──► paswo_cal (SystemVerilog): static ÷2, counter, search ──► CODE[6:0], EN, DIV_EN
```

## Results

RESULTS_TABLE

## Use

Two commands cover the project. Both need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Icarus Verilog, Verilator and the sign-off command `signoff`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, builds the logic, and runs the whole circuit at the typical corner, printing each search step (trial code, count, decision) with the bench's own frequency for the window |
| `make test` | runs the project's short tests (pytest and Icarus), then `signoff run` on each configuration in `signoff/` |

`signoff` is the project's sign-off tool and is needed to run the benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the open list, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | hand-written levels above the leaf cells, the lumped coil, and one wire-load file per cell in `spice/wires/` |
| `rtl/` | paswo_cal and its Makefile |
| `benches/` | ngspice testbenches, the co-simulation wrapper and the step judge of the whole-circuit bench |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | pytest and Icarus tests, planted faults (`tests/faults/`), project inputs (`tests/cases/`) |
| `doc/` | the design review table and the design failures |
| `tools/` | generators of committed netlists |
