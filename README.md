# nosphase

nosphase is a resistor-based temperature sensor IP for a SKY130 microcontroller. A
Wien-bridge band-pass of res_generic_po resistors and cap_mim_m3_1 capacitors turns
temperature into phase, and a second-order phase-domain delta-sigma modulator turns the
phase into a bitstream of one bit per 2 us drive period. Its first integrator is a Miller
opamp buffered by PMOS source followers, which keeps the switched-capacitor common-mode
feedback and the second stage off the opamp's output. Conversion control is synthesisable
SystemVerilog, and decimation and decoding are in Python.

```
make setup convert    # a typical conversion on transistors: tt, 1.8 V, 27 C
make test             # pytest and the Icarus logic tests
```

The first command installs the Python packages, builds the logic's co-simulation image
with Icarus and runs one whole conversion under `signoff sim`, which prints the decoded
phase, the bridge's own phase, their difference and the power. It takes about five
minutes. `make signoff` runs the whole sign-off, and `bash .ci/run` the whole of CI.

## Tools

The project needs ngspice 45 (with d_cosim and the Icarus bridge ivlng), Icarus Verilog
13, Python 3 with NumPy, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command that judges the project against its locked specification. The last line of a
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, `signoff/pending`, which CI prints.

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
| bridge | cells/bridge.spice | two halves of 64 kohm res_generic_po and 5 pF cap_mim_m3_1, f0 = 497 kHz |
| drive | cells/drive.spice | non-inverting inverter chain, one each for DRV, DRV_B, REF, REF_B |
| chopper | cells/chopper.spice | four transmission gates before the first integrator |
| integ1 | cells/integ1.spice | ota1, two pfet_01v8_lvt followers, cmfb1, 2 x 50 pF Cint, reset, 1 Mohm input common-mode resistors |
| integ2 | cells/integ2.spice | two-stage Miller active-RC integrator, R2 = 1 Mohm, C2 = 5 pF with Rz = 1.2 Mohm |
| comparator | cells/comparator.spice | StrongARM latch with NAND latch |
| bias | cells/bias.spice | mirrors from the 5 uA IBIAS, VCMI and VCM2 dividers |
| modulator | cells/modulator.spice | the analog core; joins the blocks and integ1's break pins |
| control | rtl/conversion_control.sv | drive, references, strobes and the bitstream from the 8 MHz clock |

The datasheet is doc/datasheet.rst, the plan's review doc/design_review.rst and the
design failures met so far doc/design_notes.rst.

## Results

RESULTS_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | conversion control in SystemVerilog, and its make fragment |
| benches/ | ngspice decks and the command benches that write them |
| nosphase/ | bridge model, decoding, waveform and headroom measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, Icarus testbenches (tests/logic), inputs written for them (tests/cases) |
| doc/ | datasheet, design review, design notes |
