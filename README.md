# nosphase

nosphase is a resistor-based temperature sensor IP for a SKY130 microcontroller. A
Wien-bridge band-pass of res_generic_po resistors and cap_mim_m3_1 capacitors turns
temperature into phase, and a second-order phase-domain delta-sigma modulator turns the
phase into a bitstream of one bit per 2 us drive period. Its first integrator is a Miller
opamp buffered by PMOS source followers, which keeps the switched-capacitor common-mode
feedback and the second stage off the opamp's output. Conversion control is synthesisable
SystemVerilog, and decimation and decoding are in Python.

## Block diagram

```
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
| drive | cells/drive.spice | non-inverting inverter chain with hvt PMOS, one each for DRV, DRV_B, REF, REF_B |
| chopper | cells/chopper.spice | four 120 um nfet_01v8_lvt switches before the first integrator |
| integ1 | cells/integ1.spice, layout/integ1.tcl | ota1, two pfet_01v8_lvt followers, cmfb1, 2 x 50 pF Cint, reset, 1 Mohm input common-mode resistors; drawn in Magic |
| integ2 | cells/integ2.spice | two-stage Miller active-RC integrator, R2 = 1 Mohm, C2 = 5 pF with Rz = 1.2 Mohm |
| comparator | cells/comparator.spice | StrongARM latch with NAND latch |
| bias | cells/bias.spice | mirrors from the 5 uA IBIAS, VCMI and VCM2 dividers |
| modulator | cells/modulator.spice | the analog core; joins the blocks and integ1's break pins |
| control | rtl/conversion_control.sv | drive, references, strobes and the bitstream from the 8 MHz clock |

The datasheet is doc/datasheet.rst, the plan's review doc/design_review.rst and the
design failures met so far doc/design_notes.rst.

## Results

All figures are from the sign-off run of signoff/nosphase.toml on 2026-12-19 (`signoff
run`, verdict SIGNOFF OPEN), on transistor-level schematics with junction areas and
estimated wire loads. None is from an extracted layout, since integ1 is not drawn yet,
and none from the model, which is not built yet. The worst value is over the row's
corners (tt 1.8 V 27 C, ss 1.62 V -40 C, ff 1.98 V 125 C), the temperature ends it names
and its mismatch samples.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| ugb, buffered opamp unity-gain bandwidth | >= 5 MHz | 10.9 MHz | ff, 125 C | loop1 | met, schematic |
| pm, buffered opamp phase margin | >= 55 deg | 88.8 deg | ss, 125 C | loop1 | met, schematic |
| cm1_pm, first integrator common-mode loop | >= 45 deg | 61.8 deg | ss, -40 C | loop1 | met, schematic |
| bend, input-impedance error off its line | <= 0.015 deg | 0.0053 deg | ff | bend | met, schematic |
| headroom, 40 samples at ss, -40 C | >= 100 mV | 200.6 mV | ss sample 36 | headroom | met, schematic |
| swing_cover, headroom swing over modulator swing | >= 1.1 | 1.43 (434 / 303 mV) | ss, -40 C | headroom, conversion | met, schematic |
| pm2, second integrator phase margin | >= 55 deg | 63.4 deg | ss, -40 C | loop2 | met, schematic |
| cm2_pm, second integrator common-mode loop | >= 45 deg | 75.8 deg | ss, 125 C | loop2 | met, schematic |
| convert_typical, decoded against bridge phase | <= 1.0 deg | 0.490 deg | tt, 27 C | conversion | met, schematic |
| decode, every corner, both temperature ends | <= 1.0 deg | 0.569 deg | ff, 125 C | conversion | met, schematic |
| convert_mismatch, 5 samples | <= 1.0 deg | 0.570 deg | tt sample 4 | conversion | met, schematic |
| power at 1.8 V, 27 C (IP only, logic excluded) | <= 350 uW | 270 uW | tt | conversion | met, schematic |
| restart, conversion after EN drops (project row) | <= 1.0 deg | 0.490 deg | tt | restart | met, schematic |
| startup, integ1 from outputs at VDD (project row) | <= 64 us | 40.5 us | ss, -40 C | startup_integ1 | met, schematic |
| reset_unknowns | 0 | 0 | Icarus | logic | met |
| agreement, model against transistors | <= 0.04 deg | not measured | | conversion | open, no model |
| trim_error, resolution, one_point (stretch) | | not measured | | model | open, not built |
| logic_failures | 0 | not measured | | logic | open, no bench around the model |
| route_violations, setup_slack, hold_slack | | not measured | | flow | open, not built |

One conversion (a supply ramp, one reset period, 32 settling and 128 counted periods,
339 us of transient) takes 180 to 200 s of CPU on one core (cpu_s of the conversion
bench in the same run), against the plan's budget of 10 minutes. The same conversion
with the time step held to 2 ns in place of 10 ns moved the state-corrected phase by
0.007 deg. The whole sign-off run took 8.5 minutes on 8 cores.

A conversion with a 2 mV input offset added to ota1 by the patch
tests/cases/ota1_offset_2mv.patch (scripts/offset_run.py, record in runs/offset_2mv.txt)
moved the state-corrected phase by -0.146 deg, 12 % more than the 0.13 deg +-10 % that
the design review expects, because the 1 Mohm input common-mode resistors carry the
offset too; that miss stands in signoff/pending.

## Getting started

```
make setup convert    # a typical conversion on transistors: tt, 1.8 V, 27 C
make test             # pytest and the Icarus logic tests
```

The first command installs the Python packages, builds the logic's co-simulation image
with Icarus and runs one whole conversion under `signoff sim`, which prints the decoded
phase, the bridge's own phase, their difference and the power. It takes about four
minutes. `make signoff` runs the whole sign-off, and `bash .ci/run` the whole of CI.

## Tools

The project needs ngspice 45 (with d_cosim and the Icarus bridge ivlng), Icarus Verilog
13, Magic, netgen and KLayout, Python 3 with NumPy, the SKY130 PDK under `$PDK_ROOT`, and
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
| benches/ | ngspice decks and the command benches that write them |
| nosphase/ | bridge model, decoding, waveform and headroom measurements |
| signoff/ | the sign-off configurations (nosphase.toml of kind models, integ1.toml of kind analog), the locked limits and the pending list |
| scripts/ | recorded runs too long for CI (crossed corners, mismatch at ss, offset runs), plots, the layout picture |
| runs/ | the records those scripts write, each naming its generator |
| tests/ | pytest tests, Icarus testbenches (tests/logic), inputs written for them (tests/cases), planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes |
