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

All figures are from the sign-off run in CI on 2026-12-21 (`bash .ci/run` on a clean
clone at commit 9620938), on transistor-level netlists with junction areas, or on the
real-number model where the row says so. signoff/integ1.toml ends in SIGNOFF PASS and
signoff/nosphase.toml in SIGNOFF OPEN: front_end_supply, chopper_ohm and agreement_replay
miss at some corners and stand in signoff/pending. integ1 is simulated from its extracted
layout (Magic's capacitances with the MIM overlap that the kit's tech file adds removed,
parallel fingers merged), every other block from its schematic with estimated wire loads.
The model takes its parameters from block simulations of the same blocks at the same
corner. The worst value is over the row's corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff
1.98 V 125 C), the temperature ends it names and its mismatch samples.

| Row | Limit | Worst | Bench | Status |
|---|---|---|---|---|
| ugb, buffered opamp unity-gain bandwidth | >= 5 MHz | 15.42 MHz (ss, 125 C) | loop1 | met, extracted |
| pm, buffered opamp phase margin | >= 55 deg | 68.87 deg (ff, -40 C) | loop1 | met, extracted |
| cm1_pm, first integrator common-mode loop | >= 45 deg | 61.05 deg (ss, 125 C) | loop1 | met, extracted |
| pm_drawn, cm1_pm_drawn, ugb_budget (project rows) | >= 62 deg, >= 50 deg, >= 10 MHz | 68.87 deg, 61.05 deg, 15.42 MHz | loop1 | met, extracted |
| bend, input-impedance error off its line | <= 0.015 deg | 0.0080 deg (ss) | bend | met, extracted |
| headroom, 40 samples at ss, -40 C | >= 100 mV | 153.5 mV (ss sample 10) | headroom | met, extracted |
| swing_cover, headroom swing over modulator swing | >= 1.1 | 1.67 (430.4 / 258.1 mV) | headroom, conversion | met, extracted |
| pm2, second integrator phase margin | >= 55 deg | 62.64 deg (ss, -40 C) | loop2 | met, schematic |
| cm2_pm, second integrator common-mode loop | >= 45 deg | 75.84 deg (ss, 125 C) | loop2 | met, schematic |
| convert_typical, decoded against bridge phase | <= 1.0 deg | 0.164 deg | conversion | met, extracted |
| decode, every corner, -40 and 125 C | <= 1.0 deg | 0.257 deg (ff, 125 C) | conversion | met, extracted |
| convert_mismatch, 5 samples | <= 1.0 deg | 0.235 deg (sample 3) | conversion | met, extracted |
| power at 1.8 V, 27 C (IP only, logic excluded) | <= 350 uW | 316.9 uW | conversion | met, extracted |
| power_with_rail (project row) | <= 320 uW | 316.9 uW | conversion | met, extracted |
| agreement, model against transistors | <= 0.04 deg | 0.0256 deg (ff, 125 C) | conversion | met, model and extracted |
| agreement_replay, the model on the transistors' selection (project row) | <= 0.01 deg | 0.0256 deg (ff, 125 C) | conversion | missed at tt, 125 C and ff (pending) |
| trim_error, two-point trim at the trim supply; across 1.62 to 1.98 V the input impedance's move, which the model does not carry, adds up to about 0.3 C (front_end_supply) | <= 1.0 C | 0.228 C (ss) | model | met, model |
| resolution, 10 ms at 27 C, estimated from .noise, drive swing taken as VDD | <= 0.5 mdeg | 0.103 mdeg, 2.94 mK (ss) | model | met, model |
| one_point, one-point trim (stretch) | <= 2.0 C | 1.94 C (ss) | model | met, model |
| logic_failures, testbench around the model | 0 | 0 | logic | met |
| reset_unknowns | 0 | 0 | logic | met |
| route_violations | 0 | 0 | flow | met |
| setup_slack, slow and fast, 5 % derate | >= 0 ns | 72.28 ns | flow | met |
| hold_slack, slow and fast, 5 % derate | >= 0 ns | 0.13 ns | flow | met |
| restart, conversion after EN drops (project row) | <= 1.0 deg | 0.179 deg | restart | met, extracted |
| startup, integ1 from outputs at VDD (project row) | <= 64 us | 30 us (ss) | startup_integ1 | met, extracted; about 82 us at a crossed corner on the former rail (pending) |
| supply_shift, chopper and drive, 1.62 to 1.98 V (project row) | <= 0.01 deg | 0.0043 deg (ss, -40 C) | supply_shift | met, schematic |
| chopper_ohm, the chopper's resistance (project row) | <= 25 ohm | 107 ohm (ss, 125 C) | supply_shift | missed at 125 C, schematic (pending) |
| front_end_supply, drive, chopper and integ1 in place, 1.62 to 1.98 V (project row) | <= 0.003 deg | 0.0106 deg (ff, -40 C) | front_end_supply | missed but at ss, -40 C, extracted (pending) |
| ripple, 1 mV on VDD at 1 to 8 MHz (project row) | <= 0.001 deg | 0.00021 deg (ss, -40 C) | rail | met, schematic |
| rail_load, the chains' current on the rail (project row) | <= 0.01 deg | 0.0085 deg (ss, -40 C) | rail | met, schematic |
| rail_pm, rail_peak_ratio, the rail's loop (project rows) | >= 45 deg, <= 1.0 | 47.0 deg, 0.92 (ff, -40 C) | rail_loop | met, schematic |
| rail_startup, rail_current, rail_line (project rows) | <= 40 us, <= 10 uA, <= 15 mV | 39.1 us, 9.89 uA, 8.2 mV (ff, 125 C) | rail_startup | met, schematic |
| integ2_reset, C2 within 1 % in reset (project row) | <= 2000 ns | 126 ns (ss, -40 C) | integ2_reset | met, schematic |
| cm2_error, integ2 output common mode (project row) | <= 10 mV | 4.0 mV (ss, -40 C) | loop2 | met, schematic |
| ota1_pair_share, input pair's noise power (project row) | >= 50 % | 59.6 % (ff) | noise1 | met, extracted |
| ota1_sigma_vos, 40 samples (stretch) | <= 0.5 mV | 0.624 mV | offset1 | missed, extracted (pending) |
| integ1_pm, integ1 alone (signoff/integ1.toml, project row) | >= 62 deg | 66.44 deg (ss, 125 C) | integ1_loop | met, extracted |
| DRC (Magic and KLayout), LVS of integ1 | 0 errors, match | 0, match | signoff/integ1.toml | met |

Besides its rows the front_end_supply bench prints ibias_deg_per_pct, the phase per
percent of IBIAS in the drive part and the input-impedance term together: 0.0010 to
0.0039 deg (ss, 125 C). The supply_shift bench prints the chains' edge moves, the skew
move between the drive and reference paths and VDRV's level and dip at both supply ends.
The rail_loop bench prints edge_droop_mv, VDRV's drop on a 1 pC edge. The restart bench
prints idle_power_uw, the power with EN low: 305.8 uW, since the IP has no power-down yet.

Four planted faults are caught: integ2 with half its Miller capacitance (pm2), the input
chopper with one finger a switch (trim_error), the selection updated at k = 15
(logic_failures) and a follower's n-well on VDD in the layout (LVS). The logic's power
from the flow's report is 12.2 uW at the fast corner and 8.84 uW at the slow one, and is
not in the power row. integ1 measures 334.4 by 552.9 um (184,900 um2); the rail's
decoupling alone, not drawn, is 480,000 um2 of gate. Runs too long for CI are make
targets with recorded results: `make trim-check` (runs/trim_check.txt),
`make crossed-corners` (runs/crossed_corners.txt, whole conversions at the crossings
within 0.186 deg), `make mismatch-run`
(runs/mismatch_ss.txt), `make offset-run` (runs/offset_2mv.txt,
runs/offset_3sigma_ss_high_hot.txt) and `make clock-figures` (runs/clock_figures.txt). The
records of trim-check, crossed-corners, mismatch-run and offset-run were made on the
circuit before the drive rail and the wider Miller capacitors, and have not been made
again.

### CPU

The whole CI took 179.7 CPU-minutes (10570 s user and 214 s sys of `time bash .ci/run` on a
clean clone, 2026-12-21) and 57 minutes on 8 cores, with at most four simulations at once.
With six at once, the run before took 214 CPU-minutes: a conversion that takes 341 CPU-s
alone averaged 569 CPU-s with six and 491 CPU-s with four. A 2-core machine would need
about 95 minutes. Two later runs of the same benches on clean clones (2026-12-21) took
129.7 and 187.0 CPU-minutes (43 and 59 minutes of wall), and the twelve conversions alone
63.1 and 105.2 CPU-minutes: the same simulations vary that much from run to run on this
machine, so CI has no margin under 180 CPU-minutes, and the second of those runs was over
it. The figures below are each bench's own cpu_s where it prints one, and
otherwise the sum of its runs' wall times from the run folders, which bounds their CPU
from above.

| Bench | Runs | CPU-minutes |
|---|---|---|
| conversion | 12 | 98.2 (cpu_s, 8.2 each, with the model, its block simulations and its replay) |
| headroom | 40 | 15.4 |
| restart | 1 | 9.3 (cpu_s) |
| rail | 6 | 7.9 (cpu_s) |
| offset1 | 40 | 6.8 |
| model | 3 | 6.0 (cpu_s) |
| bend | 3 | 5.5 |
| front_end_supply | 6 | 5.4 (cpu_s) |
| faults: the model at three corners for the chopper, loop2 at six points, logic | 3 | about 5 (4.2 minutes of wall for the chopper's) |
| integ1_loop (signoff/integ1.toml), with DRC, LVS and extraction | 3 | about 4 for the configuration |
| flow | 1 | 3.4 (cpu_s) |
| loop1 | 6 | 2.3 |
| supply_shift | 6 | 2.2 (cpu_s) |
| rail_loop | 6 | 0.8 |
| startup_integ1 | 3 | 0.7 |
| noise1 | 3 | 0.7 |
| loop2, integ2_reset, rail_startup, logic | 6, 6, 6, 1 | 0.2 to 0.3 each |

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
| nosphase/ | bridge model, decoding and trim, the model's runner and its block simulations, resolution, waveform, headroom and noise measurements, the netlist reader |
| signoff/ | the sign-off configurations (nosphase.toml of kind models, integ1.toml of kind analog), the locked limits and the pending list |
| scripts/ | recorded runs too long for CI (trim check, crossed corners, mismatch at ss, offset runs), plots, the layout picture |
| runs/ | the records those scripts write, each naming its generator |
| tests/ | pytest tests, Icarus testbenches (tests/logic), inputs written for them (tests/cases), planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes |
