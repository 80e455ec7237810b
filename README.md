# nosphase

nosphase is a resistor-based temperature sensor IP for a SKY130 microcontroller. A
Wien-bridge band-pass of res_generic_po resistors and cap_mim_m3_1 capacitors turns
temperature into phase, and a second-order phase-domain delta-sigma modulator turns the
phase into a bitstream of one bit per 2 us drive period. Its first integrator is a Miller
opamp buffered by PMOS source followers, which keeps the switched-capacitor common-mode
feedback and the second stage off the opamp's output. Conversion control is synthesisable
SystemVerilog, a real-number model of the modulator runs in Icarus, and decimation,
decoding and trim are in Python.

## Block diagram

```
 rail ── VDRV to the four chains' output stages, VCMI to the bridge and integ1 (from IBIAS)

          DRV,DRV_B          cp_p,cp_n            vg_p,vg_n        buf_p,buf_n      out2_p,out2_n
 drive ──────────────> bridge ─────────> chopper ─────────> integ1 ───────────> integ2 ─────────> comparator ─> CMP
 (4 chains)                                 ^               (ota1, followers,    (active RC,                      │
    ^                                       │ REF,REF_B      cmfb1, 2 x 50 pF)   R2, C2 + Rz)                     │
    │                                       │                                                                    │
    └──────────── conversion_control.sv: DRV, DRV_B, REF, REF_B, CMP_CLK, CMFB_P1/P2, INT_RST ◄───────────────────┘
                                                   BS, BS_VALID ──> nosphase.decode (sinc2, inverse bridge map)
```

| Block | File | Contents |
|---|---|---|
| bridge | cells/bridge.spice | two halves of 64 kohm res_generic_po and 5 pF cap_mim_m3_1, f0 = 497 kHz; each resistor eight segments with its estimated substrate capacitance |
| drive | cells/drive.spice | non-inverting inverter chain, one each for DRV, DRV_B, REF, REF_B; input stage on VDD, output stage on VDRV |
| rail | cells/rail.spice | flipped voltage follower that makes VDRV (1.16 to 1.54 V over corners and temperature) for the four chains' output stages, and VCMI, both from IBIAS and a res_high_po string rather than from VDD; about 4 nF of gate on VDRV is its dominant pole |
| chopper | cells/chopper.spice | four 120 um nfet_01v8_lvt switches before the first integrator |
| integ1 | cells/integ1.spice, layout/integ1.tcl | ota1, two pfet_01v8_lvt followers, cmfb1, 2 x 50 pF Cint, reset, 1 Mohm input common-mode resistors; drawn in Magic, simulated from its extraction with the MIM overlap removed |
| integ2 | cells/integ2.spice | two-stage Miller active-RC integrator, R2 = 1 Mohm, C2 = 5 pF with Rz = 1.2 Mohm, lvt reset gates |
| comparator | cells/comparator.spice | StrongARM latch with NAND latch |
| bias | cells/bias.spice | mirrors from the 5 uA IBIAS and the VCM2 divider |
| modulator | cells/modulator.spice | the analog core; joins the blocks and integ1's break pins |
| control | rtl/conversion_control.sv | drive, references, strobes and the bitstream from the 8 MHz clock |
| model | model/modulator.sv | real-number model of the analog core, parameters from block simulations (nosphase.params) |

The datasheet is doc/datasheet.rst, the plan's review doc/design_review.rst and the
design failures met so far doc/design_notes.rst.

## Results

All figures are from the sign-off run in CI on 2026-12-20 (`bash .ci/run` on a clean
clone), on transistor-level netlists with junction areas, or on the real-number model where
the row says so. signoff/integ1.toml ends in SIGNOFF PASS and signoff/nosphase.toml in
SIGNOFF OPEN: supply_shift and front_end_supply miss at some corners and stand in
signoff/pending. integ1 is simulated from its extracted layout (Magic's capacitances with
the MIM overlap that the kit's tech file adds removed, parallel fingers merged), every
other block from its schematic with estimated wire loads. The model takes its parameters
from block simulations of the same blocks at the same corner. The worst value is over the
row's corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C), the temperature ends it
names and its mismatch samples.

| Row | Limit | Worst | Bench | Status |
|---|---|---|---|---|
| ugb, buffered opamp unity-gain bandwidth | >= 5 MHz | 15.42 MHz (ss, 125 C) | loop1 | met, extracted |
| pm, buffered opamp phase margin | >= 55 deg | 68.87 deg (ff, -40 C) | loop1 | met, extracted |
| cm1_pm, first integrator common-mode loop | >= 45 deg | 60.11 deg (ss, 125 C) | loop1 | met, extracted |
| pm_drawn, cm1_pm_drawn, ugb_budget (project rows) | >= 62 deg, >= 50 deg, >= 10 MHz | 68.87 deg, 60.11 deg, 15.42 MHz | loop1 | met, extracted |
| bend, input-impedance error off its line | <= 0.015 deg | 0.0070 deg (ss) | bend | met, extracted |
| headroom, 40 samples at ss, -40 C | >= 100 mV | 160.4 mV (ss sample 2) | headroom | met, extracted |
| swing_cover, headroom swing over modulator swing | >= 1.1 | 1.65 (430.2 / 261.4 mV) | headroom, conversion | met, extracted |
| pm2, second integrator phase margin | >= 55 deg | 62.64 deg (ss, -40 C) | loop2 | met, schematic |
| cm2_pm, second integrator common-mode loop | >= 45 deg | 75.84 deg (ss, 125 C) | loop2 | met, schematic |
| convert_typical, decoded against bridge phase | <= 1.0 deg | 0.164 deg | conversion | met, extracted |
| decode, every corner, -40 and 125 C | <= 1.0 deg | 0.245 deg (ff, 125 C) | conversion | met, extracted |
| convert_mismatch, 5 samples | <= 1.0 deg | 0.295 deg (sample 2) | conversion | met, extracted |
| power at 1.8 V, 27 C (IP only, logic excluded) | <= 350 uW | 317.8 uW | conversion | met, extracted |
| power_with_rail (project row) | <= 320 uW | 317.8 uW | conversion | met, extracted |
| agreement, model against transistors | <= 0.04 deg | 0.0185 deg (ff, 125 C) | conversion | met, model and extracted |
| trim_error, two-point trim, 1.62 to 1.98 V | <= 1.0 C | 0.213 C (ss) | model | met, model |
| resolution, 10 ms at 27 C, estimated from .noise | <= 0.5 mdeg | 0.103 mdeg, 2.94 mK (ss) | model | met, model |
| one_point, one-point trim (stretch) | <= 2.0 C | 1.70 C (ss) | model | met, model |
| logic_failures, testbench around the model | 0 | 0 | logic | met |
| reset_unknowns | 0 | 0 | logic | met |
| route_violations | 0 | 0 | flow | met |
| setup_slack, slow and fast, 5 % derate | >= 0 ns | 72.28 ns | flow | met |
| hold_slack, slow and fast, 5 % derate | >= 0 ns | 0.13 ns | flow | met |
| restart, conversion after EN drops (project row) | <= 1.0 deg | 0.148 deg | restart | met, extracted |
| startup, integ1 from outputs at VDD (project row) | <= 64 us | 36 us (ss) | startup_integ1 | met, extracted; about 82 us at a crossed corner (pending) |
| supply_shift, chopper and drive, 1.62 to 1.98 V (project row) | <= 0.01 deg | 0.0250 deg (ss, 125 C) | supply_shift | missed at ss, schematic (pending) |
| front_end_supply, drive, chopper and integ1 in place, 1.62 to 1.98 V (project row) | <= 0.003 deg | 0.0208 deg (ss, 125 C) | front_end_supply | missed at ss and ff, extracted (pending) |
| ripple, 1 mV on VDD at 1 to 8 MHz (project row) | <= 0.001 deg | 0.00086 deg (ff, 125 C) | rail | met, schematic |
| rail_load, the chains' current on the rail (project row) | <= 0.01 deg | 0.0084 deg (ff, -40 C) | rail | met, schematic |
| rail_startup, rail_current, rail_line (project rows) | <= 40 us, <= 10 uA, <= 15 mV | 33.4 us, 9.95 uA, 7.5 mV (ff, 125 C) | rail_startup | met, schematic |
| integ2_reset, C2 within 1 % in reset (project row) | <= 2000 ns | 126 ns (ss, -40 C) | integ2_reset | met, schematic |
| cm2_error, integ2 output common mode (project row) | <= 10 mV | 4.0 mV (ss, -40 C) | loop2 | met, schematic |
| ota1_pair_share, input pair's noise power (project row) | >= 50 % | 59.7 % (ff) | noise1 | met, extracted |
| ota1_sigma_vos, 40 samples (stretch) | <= 0.5 mV | 0.618 mV | offset1 | missed, extracted (pending) |
| integ1_pm, integ1 alone (signoff/integ1.toml, project row) | >= 62 deg | 66.44 deg (ss, 125 C) | integ1_loop | met, extracted |
| DRC (Magic and KLayout), LVS of integ1 | 0 errors, match | 0, match | signoff/integ1.toml | met |

Besides its rows the front_end_supply bench prints ibias_deg_per_pct, the input-impedance
term's phase per percent of IBIAS: 0.00088 to 0.00207 deg (ff, 125 C). The restart bench
prints idle_power_uw, the power with EN low: 317.0 uW, since the IP has no power-down yet.

Four planted faults are caught: integ2 with half its Miller capacitance (pm2), the input
chopper with one finger a switch (trim_error), the selection updated at k = 15
(logic_failures) and a follower's n-well on VDD in the layout (LVS). The logic's power
from the flow's report is 12.2 uW at the fast corner and 8.84 uW at the slow one, and is
not in the power row. integ1 measures 334.4 by 552.9 um (184,900 um2). Runs too long for
CI are make targets with recorded results: `make trim-check` (runs/trim_check.txt),
`make crossed-corners` (runs/crossed_corners.txt, whole conversions at the crossings
within 0.186 deg), `make mismatch-run`
(runs/mismatch_ss.txt), `make offset-run` (runs/offset_2mv.txt,
runs/offset_3sigma_ss_high_hot.txt) and `make clock-figures` (runs/clock_figures.txt). The
records of trim-check, crossed-corners, mismatch-run and offset-run were made on the
circuit before the drive rail and the wider Miller capacitors, and have not been made
again.

### CPU

The whole CI took 168.6 CPU-minutes (9924 s user and 192 s sys of `time bash .ci/run` on a
clean clone, 2026-12-20) and 39 minutes on 8 cores, with at most six simulations at once.
A 2-core machine would need about 90 minutes. The figures below are each bench's own cpu_s
where it prints one, and otherwise the sum of its runs' wall times from the run folders,
which bounds their CPU from above.

| Bench | Runs | CPU-minutes |
|---|---|---|
| conversion | 12 | 94.1 (cpu_s, 7.8 each, with the model and its block simulations) |
| headroom | 40 | 15.7 |
| rail | 6 | 9.4 (cpu_s) |
| restart | 1 | 9.1 (cpu_s) |
| offset1 | 40 | 7.0 |
| faults: the model at three corners for the chopper, loop2 at six points, logic | 3 | about 5 (2.5 minutes of wall, run side by side) |
| bend | 3 | 4.6 |
| model | 3 | 4.2 (cpu_s) |
| integ1_loop (signoff/integ1.toml), with DRC, LVS and extraction | 3 | about 4 for the configuration |
| front_end_supply | 6 | 3.8 (cpu_s) |
| flow | 1 | 3.0 (cpu_s) |
| loop1 | 6 | 2.2 |
| supply_shift | 6 | 1.7 (cpu_s) |
| startup_integ1 | 3 | 0.8 |
| noise1 | 3 | 0.7 |
| loop2, integ2_reset, rail_startup, logic | 6, 6, 6, 1 | 0.2 each |

## Getting started

```
make setup convert    # a typical conversion on transistors: tt, 1.8 V, 27 C
make test             # pytest and the Icarus logic tests
```

The first command installs the Python packages, builds the logic's co-simulation image
with Icarus and runs one whole conversion under `signoff sim`, which prints the decoded
phase, the bridge's own phase, their difference and the power, with a line of progress
each minute while it runs. It draws and extracts integ1 first, and takes about ten minutes. `make signoff` runs the whole sign-off, and `bash .ci/run` the whole of CI.

## Tools

The project needs ngspice 45 (with d_cosim and the Icarus bridge ivlng), Icarus Verilog
13, Magic, netgen and KLayout, OpenROAD, Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with NumPy, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges the project against its locked
specification. The last line of a
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| layout/ | Magic Tcl scripts that draw integ1 from the kit's device generators (`make layout`) |
| rtl/ | conversion control in SystemVerilog, and its make fragment |
| model/ | the real-number model of the analog core and its Icarus testbench |
| flow/ | the stock OpenROAD flow's settings and constraints for the conversion control, and the script that runs it |
| benches/ | ngspice decks and the command benches that write them |
| nosphase/ | bridge model, decoding and trim, the model's runner and its block simulations, resolution, waveform, headroom and noise measurements |
| signoff/ | the sign-off configurations (nosphase.toml of kind models, integ1.toml of kind analog), the locked limits and the pending list |
| scripts/ | recorded runs too long for CI (trim check, crossed corners, mismatch at ss, offset runs), plots, the layout picture |
| runs/ | the records those scripts write, each naming its generator |
| tests/ | pytest tests, Icarus testbenches (tests/logic), inputs written for them (tests/cases), planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes |
