nosphase datasheet
==================

nosphase measures temperature as the phase of a Wien-bridge band-pass filter made of
res_generic_po resistors and cap_mim_m3_1 capacitors. The bridge is driven at 500 kHz by
a square wave, and a second-order phase-domain delta-sigma modulator compares its output
current with two references that lie one 8 MHz clock period (22.5 deg) either side of
the drive. The bitstream, one bit per 2 us period, gives the share of periods that used
the later reference, from which the host decodes the bridge phase and then temperature.
The first integrator, whose input impedance sits in series with the bridge, is a Miller
opamp buffered by PMOS source followers and is drawn in Magic.

Figures on this page come from transistor-level simulation in ngspice under ``signoff``,
with the kit's models and junction areas. The first integrator (integ1) is simulated
from its extracted layout, with Magic's capacitances and its parallel fingers merged
(``make extract``); every other block is simulated from its schematic with estimated
wire loads. The rows of the trim, the resolution and the one-point trim come from the
real-number model, whose parameters are simulated from the same blocks at the same
corner. Each figure names its run and whether it comes from the model, the schematic or
the extracted layout.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - input
     - 5 uA into the IP, constant
   * - CLK
     - input
     - 8 MHz clock
   * - RST_N
     - input
     - asynchronous reset, active low, synchronised inside
   * - EN
     - input
     - converts while high; both integrators are held in reset while low
   * - BS
     - output
     - bitstream; 1 selects the later reference for the next period
   * - BS_VALID
     - output
     - high for one CLK cycle per bit

Operation
---------

A count k runs from 0 to 15 on CLK, so one drive period is 2 us. Every signal into the
analog core comes from a flip-flop on the same clock edge, so the drive and the chopper
paths see the same delay.

.. list-table::
   :header-rows: 1

   * - Signal
     - High for k
     - Use
   * - DRV (DRV_B inverted)
     - 0 to 7
     - bridge drive
   * - phi0
     - 15, 0 to 6
     - earlier reference
   * - phi1
     - 1 to 8
     - later reference
   * - REF (REF_B inverted)
     - phi1 when the selection is 1, else phi0
     - chopper control
   * - CMP_CLK
     - 12, 13
     - comparator strobe
   * - CMFB_P1, CMFB_P2
     - 3, 4 and 10, 11
     - first integrator's switched-capacitor common-mode feedback
   * - BS_VALID
     - 14
     - bit taken from the comparator

The selection changes only at k = 14, while phi0 and phi1 are equal, so no reference edge
is lost or doubled. INT_RST holds both integrators in reset while EN is low and for the
first whole period after EN rises (the release falls at k = 0, 19 to 34 clock edges after
EN). In reset the first integrator's virtual grounds are switched to VCMI and ota1's
outputs are shorted together, with each Cint left across them, so that the block cannot
latch with its outputs at VDD.

Conversion and decoding
-----------------------

A conversion starts when EN rises. The integrators leave reset at the first k = 0 after
one whole period, and the first 32 bits are discarded while the loop settles. A 10 ms
conversion is the next 5000 bits, weighted by sinc2 (two cascaded boxcars of 2500) into
the bit average mu (``nosphase.decode.conversion_phase``). mu is turned into phase by
inverting the bridge under square-wave drive and square-wave demodulation, summed over the
odd harmonics up to the 199th (``nosphase.bridge``).

The kit's resistor and MIM models carry no capacitance to the substrate, so each bridge
resistor is simulated as eight segments with its estimated poly-over-field capacitance
(0.27 pF a resistor at the nominal corner, from the kit's Magic coefficients and the
models' capacitor corner factor) and each MIM unit with its bottom plate (12.6 fF). These
move the bridge's phase by -1.8 to -2.7 deg. The decoder models the same fixed shares of
capacitance (``nosphase.bridge.DESIGN``), which leaves at most 0.015 deg against the
simulated bridge over x = 0.72 to 1.41 and both capacitor corners. mu runs from about 0.33
at the cold, low-resistance end to about 0.74 at the hot, high-resistance end.

The transistor benches count 128 bits, which is all that a transient can afford. They
decode by sinc2 over those 128 bits and also by a state-corrected estimate, the bit count
plus the change of the first integrator's output over the window divided by the step
between the two selections. The corrected estimate leaves almost no quantisation residual, so
it stands in for the average of a long conversion wherever a transistor run is compared
with the model or trimmed.

The ideal bridge phase moves -0.034 deg/K with the kit's res_generic_po, less than the
0.04 to 0.08 deg/K of the specification, so 0.5 mdeg of phase is about 15 mK.

Trim
----

The decoded phase gives x = wRC by inverting the designed bridge (``nosphase.trim``), and x
follows the resistor:

   x = x0 (1 + tc1 (dT + c dT^2)), dT = T - 30 C

The curvature constant c = tc2 / tc1 = 9.470e-4 /K is the kit's res_generic_po (tc1 =
8.916e-4 /K, tc2 = 8.443e-7 /K^2 about 30 C) and is the same for every part. A plain
quadratic in phase would leave 0.2 to 0.27 C on the ideal bridge, and this route leaves
none.

.. list-table::
   :header-rows: 1

   * - Trim
     - At production
     - Stored
     - In use
   * - Two-point
     - decode a 10 ms conversion at -35 C and at 105 C
     - x0 and tc1 solved from the two points with c fixed
     - T from x by the root of the quadratic nearest dT = (x / x0 - 1) / tc1
   * - One-point
     - decode a 10 ms conversion at 25 C
     - x0, with tc1 = 8.916e-4 /K
     - the same

``nosphase.trim.two_point`` and ``one_point`` implement both. The coefficients are found
at one supply and used over 1.62 to 1.98 V. Across that range the first integrator's input
impedance moves, which the model does not carry, and adds up to about 0.3 C to the error
after the two-point trim (front_end_supply). What the supply moves between trim and use is
given under Integration.

Integration
-----------

A trim removes what the clock, IBIAS and the supply add to the phase at the trim points.
What remains is their change between trim and use, which the host must hold within the
figures below. The allowances are for 0.1 C of error each, at the bridge's slope of
-35.2 mdeg/K (model bench, tt).

.. list-table::
   :header-rows: 1

   * - Input
     - Sensitivity
     - Allowed between trim and use, for 0.1 C
     - Source
   * - CLK frequency
     - -0.0395 mdeg per ppm at x = 1 (-0.0395 to -0.0398 over x = 0.72 to 1.41), 1.12 mK
       per ppm
     - 89 ppm
     - decoder's bridge, ``make clock-figures`` (runs/clock_figures.txt)
   * - CLK period jitter, independent from period to period
     - 0.108 to 0.198 deg per ns of reference delay, averaged by the sinc2 of a 10 ms
       conversion
     - 22 ps rms for 0.05 mdeg rms at x = 1.41 (28 ps at x = 1)
     - the same
   * - IBIAS
     - 0.0010 to 0.0039 deg per % (0.030 to 0.11 C per %), drive and impedance parts
       together
     - 0.9 %, and a temperature coefficient within 0.04 %/K
     - front_end_supply bench, every corner and temperature end, integ1 extracted
   * - VDD ripple coherent with the drive, 1 to 8 MHz
     - at most 0.00021 deg per mV at the worst phase to the drive
     - 16 mV
     - rail bench, every corner and temperature end, schematic
   * - VDD, 1.62 to 1.98 V
     - the front end moves the phase by 0.0007 to 0.0106 deg between the supply ends
     - not met everywhere (see Open items)
     - front_end_supply bench, integ1 extracted

The drive is CLK / 16, so x = wRC follows the clock's frequency while the references keep
their 22.5 deg, and a clock error reads as a resistance error. Jitter between a drive edge
and the reference edge one clock later moves that period's charge like a skew of the
reference. Ripple on VDD reaches the drive only through the internal rail, about 38 dB
below the 0.017 deg per mV at 1 MHz (tt) that the earlier drive on VDD gave (design
review, finding 22). The rail bench holds the chains, the rail, the bridge and the chopper
into held virtual grounds, so ota1's own supply rejection is not in the ripple figure.
Ripple that is not coherent with the drive averages out over a conversion.

The IBIAS figure has two parts. ota1's bias sets its gain-bandwidth and so the impedance in
series with the bridge (0.0009 to 0.0021 deg per %). VCMI, the rail's level and the
chopper's gate drive follow IBIAS through the rail's resistors, which moves the drive
part (0.00005 to 0.0024 deg per %, most at 125 C, where the chopper's resistance is
highest). The bench steps IBIAS by 0.9 and 1.1 in both parts at 1.62 V. A temperature
coefficient of IBIAS that is linear in temperature leaves, after the two-point trim, its
product with the change of the sensitivity over temperature (1.3 to 1.7e-5 deg per % per K,
against 3.2 to 3.9e-6 for the impedance part alone), which the allowance above keeps
within 0.1 C.

With EN low the IP keeps its drive, references and bias running and draws 306 uW at tt,
1.8 V, 27 C (restart bench, integ1 extracted). It has no power-down yet.

Performance
-----------

From the sign-off run in CI on 2026-12-21 (``bash .ci/run`` on a clean clone, SIGNOFF PASS
for signoff/integ1.toml and SIGNOFF OPEN for signoff/nosphase.toml, whose open rows are
listed under Open items). Worst values over tt (1.8 V, 27 C), ss (1.62 V, -40 C, low
resistors and capacitors) and ff (1.98 V, 125 C, high resistors and capacitors), at -40
and 125 C where the row names them. The source column says whether a figure comes from
the model, from transistors with integ1 extracted (every other block from its schematic),
from transistors on schematics alone, or from the logic's own runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - Error after two-point trim at -35 and 105 C, -40 to 125 C
     - trimmed and used at the corner's supply, every corner; across 1.62 to 1.98 V the
       input impedance's move, which the model does not carry, adds up to about 0.3 C
       (front_end_supply)
     - 0.228 C (ss)
     - 1.0 C
     - model
   * - Error after one-point trim at 25 C (stretch)
     - every corner
     - 1.94 C (ss)
     - 2.0 C
     - model
   * - Resolution, 10 ms conversion, rms
     - 27 C, every corner, estimated from .noise, drive swing taken as VDD
     - 0.103 mdeg, 2.94 mK (ss)
     - 0.5 mdeg
     - model
   * - Model against transistors, state-corrected phase
     - every corner, -40 and 125 C
     - 0.0256 deg (ff, 125 C)
     - 0.04 deg
     - model and extracted
   * - The same, the model replaying the transistors' selection
     - every corner, -40 and 125 C
     - 0.0256 deg (ff, 125 C), missed at tt, 125 C and ff
     - 0.01 deg (project row)
     - model and extracted
   * - Decoded phase against the bridge's own phase
     - 128 periods, sinc2, every corner, -40 and 125 C
     - 0.257 deg (ff, 125 C)
     - 1.0 deg
     - extracted
   * - The same at the typical corner
     - tt, 27 C
     - 0.164 deg
     - 1.0 deg
     - extracted
   * - The same under mismatch
     - tt, 5 samples
     - 0.235 deg (sample 3)
     - 1.0 deg
     - extracted
   * - Power of the analog core with the rail, logic excluded
     - tt, 1.8 V, 27 C
     - 316.9 uW
     - 350 uW, 320 uW (project row)
     - extracted
   * - Buffered opamp loop unity-gain frequency
     - every corner, -40 and 125 C
     - 15.42 MHz (ss, 125 C)
     - 5 MHz, 10 MHz (project row)
     - extracted
   * - Its phase margin
     - every corner, -40 and 125 C
     - 68.87 deg (ff, -40 C)
     - 55 deg, 62 deg (project row)
     - extracted
   * - First integrator common-mode loop phase margin
     - every corner, -40 and 125 C
     - 61.05 deg (ss, 125 C)
     - 45 deg, 50 deg (project row)
     - extracted
   * - Departure of the input-impedance phase error from its line through -35 and 105 C
     - each corner, -40 to 125 C in 10 K steps
     - 0.0080 deg (ss)
     - 0.015 deg
     - extracted
   * - Least saturation margin of ota1's outputs and the followers
     - ss, 1.62 V, -40 C, 40 samples
     - 153.5 mV (sample 10)
     - 100 mV
     - extracted
   * - Headroom swing over the modulator's swing
     - ss, -40 C
     - 1.67 (430.4 / 258.1 mV)
     - 1.1
     - extracted
   * - Second integrator phase margin
     - every corner, -40 and 125 C
     - 62.64 deg (ss, -40 C)
     - 55 deg
     - schematic
   * - Second integrator common-mode phase margin
     - every corner, -40 and 125 C
     - 75.84 deg (ss, 125 C)
     - 45 deg
     - schematic
   * - Failed checks of the testbench around the model
     - Icarus
     - 0
     - 0
     - logic
   * - Outputs unknown after reset
     - Icarus
     - 0
     - 0
     - logic
   * - Routing, DRC and antenna violations
     - stock OpenROAD flow, sky130hd
     - 0
     - 0
     - flow
   * - Setup slack, hold slack
     - slow and fast libraries, 5 % derate, 8 MHz
     - 72.28 ns, 0.13 ns
     - 0 ns
     - flow
   * - Second integrator output common mode against its reference
     - every corner, -40 and 125 C
     - 4.0 mV (ss, -40 C)
     - 10 mV (project row)
     - schematic
   * - Second integrator reset, C2 within 1 % of its reset level
     - every corner, -40 and 125 C
     - 126 ns (ss, -40 C)
     - 2 us (project row)
     - schematic
   * - Phase moved by the chopper and drive between 1.62 and 1.98 V
     - every corner, -40 and 125 C
     - 0.0043 deg (ss, -40 C)
     - 0.01 deg (project row)
     - schematic
   * - Chopper on-resistance, the larger of 1.62 and 1.98 V
     - every corner, -40 and 125 C
     - 107 ohm (ss, 125 C), missed at 125 C
     - 25 ohm (project row)
     - schematic
   * - Phase moved by the whole front end between 1.62 and 1.98 V
     - every corner, -40 and 125 C
     - 0.0106 deg (ff, -40 C), met at ss, -40 C only
     - 0.003 deg (project row)
     - extracted
   * - Phase moved by 1 mV of VDD ripple at 1, 2, 4 or 8 MHz, worst phase
     - every corner, -40 and 125 C
     - 0.00021 deg (ss, -40 C)
     - 0.001 deg (project row)
     - schematic
   * - Phase moved by the chains' current on the rail against an ideal rail
     - every corner, -40 and 125 C
     - 0.0085 deg (ss, -40 C)
     - 0.01 deg (project row)
     - schematic
   * - Rail loop phase margin, idle and with a 20 uA draw; peak impedance above 1 MHz over its 1 MHz value
     - every corner, -40 and 125 C
     - 47.0 deg, 0.92 (ff, -40 C)
     - 45 deg, 1.0 (project rows)
     - schematic
   * - Rail start-up after a 5 us supply ramp, rail current, rail level moved from 1.62 to 1.98 V
     - every corner, -40 and 125 C
     - 39.1 us, 9.89 uA, 8.2 mV (ff, 125 C)
     - 40 us, 10 uA, 15 mV (project rows)
     - schematic
   * - Input pair's share of ota1's noise power, lesser of 1 and 10 Hz
     - every corner
     - 59.6 % (ff)
     - 50 % (project row)
     - extracted
   * - ota1 input offset, sigma (stretch)
     - tt, 40 samples
     - 0.624 mV
     - 0.5 mV (plan's target)
     - extracted
   * - Conversion after EN drops for ten periods
     - tt
     - 0.179 deg
     - 1.0 deg (project row)
     - extracted
   * - First integrator start-up from outputs at VDD
     - every corner
     - 30 us (ss)
     - 64 us (project row)
     - extracted
   * - First integrator alone, phase margin (signoff/integ1.toml)
     - every corner, -40 and 125 C
     - 66.44 deg (ss, 125 C)
     - 62 deg (project row)
     - extracted

The logic's power is 12.2 uW at the fast corner and 8.84 uW at the slow one, from the
flow's power report in the same run, and is not in the power row. A part therefore draws
about 330 uW at 1.8 V with its logic.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - integ1
     - 334.4 by 552.9 um (184,900 um2)
     - drawn in Magic (layout/integ1.tcl)
   * - conversion control
     - 80 by 80 um die, 873 um2 of placed cells (679 um2 after synthesis)
     - stock OpenROAD flow (flow bench)
   * - rail
     - not drawn
     - its decoupling alone is 4800 units of 10 by 10 um nfet_01v8 gate (480,000 um2)
       and 17 MIM units of 24.85 um before spacing
   * - bridge, drive, chopper, integ2, comparator, bias
     - not drawn
     - the bridge's four 5 pF MIM capacitors and four 1 by 1253.5 um resistors alone
       take about 15,000 um2 before spacing

First integrator layout
-----------------------

integ1 is drawn by layout/integ1.tcl from the kit's device generators and measures
334.4 by 552.9 um (184,900 um2). It passes Magic's and the kit's KLayout DRC with no
error and matches its schematic in LVS (signoff/integ1.toml, SIGNOFF PASS in the same CI
run). The 2 x 28 Cint units form one 8 by 7 array in common centroid (rows alternating
PNNPPNNP and NPPNNPPN) inside a ring of dummies, with the bottom-plate lines of each side
in alternate gaps between rows. ota1 sits above it: the input pair in one row as
DABBAD, 10 fingers of 25 um a unit, and the loads and common-mode loads as crossed quads
with dummies. The two Rb, the reset switches, both followers side by side in the same
orientation, each in its own n-well tied to its source, and cmfb1 with paired sense and
refresh capacitors form the top row.

.. figure:: images/integ1_layout.png

   integ1 as drawn (``make layout-png``).

The extracted loop has less phase margin than the schematic, because Cint's bottom
plates (0.55 pF to the substrate a side) and the first-stage wiring load the loop. The
kit's Magic tech file orders the MIM plane after every metal, so Magic counts each unit's
top-plate metal4 over its metal3 bottom plate, which the MIM shields in silicon: 77.6 fF
on one 29.73 um unit (3.6 fF with the plane order corrected), 2.07 pF across each Cint
and 105 fF across each side of ota1's Miller capacitors. ``make extract`` removes that
coupling by the tech file's own rules, 84.03 aF/um2 of the top plate's metal4 and
14.22 aF/um of its edge (``nosphase.extraction``, 4.53 pF in integ1), and every bench
simulates the corrected netlist, which keeps 52 % of Magic's capacitance. On it, ota1's
Miller capacitors of 3.4 pF a side (2.5 pF before) and its 3.2 kohm zero resistor give
the first loop the margins in the Performance table, with no added current.

Noise and offset
----------------

ota1's input-referred noise in place (noise1 bench, loop1's operating point, integ1
extracted), in nV/rtHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 Hz
     - 10 Hz
     - 100 Hz
     - white
     - pair's share at 1 and 10 Hz
   * - tt
     - 627
     - 227
     - 84
     - 13.1
     - 60.8 and 61.0 %
   * - ss
     - 611
     - 222
     - 82
     - 10.7
     - 60.7 and 60.8 %
   * - ff
     - 637
     - 229
     - 85
     - 16.2
     - 59.7 and 61.3 %

The figures are from the noise1 bench in the CI run above, at 27 C with VCMI from the
rail. The input pair is 2 x 500 um2 on a 38 uA tail, with 68/20 loads and 8/16
common-mode loads.

The offset and mismatch records below were made on the circuit before the drive rail and
the wider Miller capacitors, and have not been made again. A 2 mV input offset of ota1
moves the state-corrected phase by -0.151 deg at tt (runs/offset_2mv.txt, integ1 from its
schematic), 16 % more than the design review's
0.13 deg, because the 1 Mohm input common-mode resistors add to the switched Cp
admittance. A 3 sigma offset (2.24 mV) at the worst crossing, slow transistors with high
resistors and capacitors at 1.62 V and 125 C, moves it by -0.161 deg and leaves a phase
error of 0.328 deg against 0.186 deg without it (runs/offset_3sigma_ss_high_hot.txt).

Over 40 mismatch samples at ss (runs/mismatch_ss.txt, ``make mismatch-run``) the second
integrator keeps at least 61.2 deg of phase margin and 74.3 deg in its common-mode
loop, and its output common mode lies within 24.3 mV of its reference (3 sigma), more
than the 10 mV held at the nominal corners. The comparator's input offset is 16.4 mV
(3 sigma). It decides with a memory of about 2 mV from one decision to the next
(+-1.07 mV at tt, comparator_offset bench), which the loop takes as a small error at
the second integrator's output.

Supply and crossed corners
--------------------------

The four drive chains' output stages and the chopper's gates run from an internal rail,
VDRV, a flipped voltage follower whose reference is VCMI plus a res_high_po drop plus the
sense device's vsg, all from IBIAS and none from VDD. About 4 nF of nfet_01v8 gate sits on
VDRV itself as the loop's dominant pole, and 1.3 Mohm at the sense device's drain sets the
crossing, 0.5 to 0.8 MHz with a 20 uA draw, with 47.0 to 62.6 deg of phase margin. The rail's
impedance is 57 to 64 ohm at 1 MHz and falls above it, and a 1 pC edge moves VDRV by well
under 1 mV (at most 0.27 mV, rail_loop bench). The rail sits at 1.16 to 1.54 V and VCMI at 0.36 to 0.64 V over the corners and
temperature ends, moving by at most 8.2 and 2.9 mV between the supply ends (rail_startup
bench), and draws 9.60 to 9.89 uA.

The chopper (four 120 um nfet_01v8_lvt switches) and the drive move the phase by 0.00008
to 0.0043 deg between 1.62 and 1.98 V (supply_shift bench), most at ss, -40 C. The chains'
edges move by up to 90 ps between the supply ends, but alike in the drive and the reference
paths, so the skew between them moves by a few picoseconds. The rail's gate drive over VCMI
still falls with temperature, and the chopper measures 11 to 16 ohm at -40 C and 57 to
107 ohm at 125 C against the 25 ohm of the project row chopper_ohm (Open items).

The crossed-corner record below was made on the circuit before the drive rail and the
wider Miller capacitors and has not been made again, except the start-up bench at the slow
crossing, which took about 82 us with the new ota1 and VCMI from the former rail (design
notes, Open items).
runs/crossed_corners.txt (``make crossed-corners``) holds each block's shortest bench at
slow transistors with high resistors and capacitors and fast transistors with low ones
(1.62 V, -40 and 125 C), fast at 1.98 V and -40 C, slow at 1.98 V and 125 C, and the
skewed sf and fs corners at 1.62 V for the comparator, chopper and drive. On the present
circuit, slow nmos with fast pmos fails when hot: VDRV follows the pmos sense device while
the chopper's switches are nmos, so they lose their overdrive, and a conversion there
misses the 1.0 deg decode limit. In that record every row is met except start-up: at
slow transistors with high resistors and capacitors, 1.62 V and -40 C, the first
integrator's common mode takes 72 us to settle from VDD against the 64 us of its row
(listed in signoff/pending). A conversion after a 1 ms reset with CLK stopped at ff,
125 C decodes within 0.146 deg. Whole conversions at the two
crossings of transistors against passives at 1.62 V, at -40 and 125 C, decode within
0.186 deg (slow transistors with high resistors and capacitors, 125 C), and the model
agrees with them within 0.0095 deg.

Logic
-----

rtl/conversion_control.sv goes through the stock OpenROAD flow for sky130hd at 8 MHz
(flow/run.py, bench flow), with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries in one session, a 5 % derate on every delay, a hold margin of 0.1 ns and a
0.1 pF load on each output for the drive chain it feeds. RST_N and EN pass two-flop
synchronisers and carry only a one-period bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after synthesis
     - 48 (679 um2)
   * - Design area after routing
     - 873 um2, 26 % of the core
   * - Die
     - 80 by 80 um
   * - Routing, DRC and antenna violations
     - 0
   * - Worst setup slack, slow and fast
     - 72.28 ns (slow, CMP to REF)
   * - Worst hold slack, slow and fast
     - 0.13 ns (fast, a reset synchroniser's removal check)
   * - Power at 8 MHz, the flow's power report
     - 12.2 uW (fast library), 8.84 uW (slow library)

The logic's power is not in the power row, which holds the analog core while the logic
runs in Icarus. It is the flow's estimate at its default switching activity, from the
run named in the performance table.

The testbench around the model (tests/logic/loop_tb.sv, bench logic) runs the RTL
against the model at x = 1.2 through an idle time, a conversion, 171 clocks with EN low,
and a conversion of 2048 periods. It checks that every reference edge lies exactly one
clock from a drive edge on the side that the selection gives, that the selection changes
only while phi0 and phi1 are equal, INT_RST and BS_VALID, and that the decoded phase lies
within 0.005 deg of the model's bridge. A separate testbench checks that no output is
unknown after reset.

Model
-----

model/modulator.sv is a real-number model of the analog core in SystemVerilog, driven by
rtl/conversion_control.sv unchanged in Icarus (model/model_tb.sv). It holds the bridge as
segmented lines with their node capacitances, the drive resistance, the chopper's
on-resistance and the first integrator's input impedance at each odd harmonic in series
with Cp, the delays of the drive and reference paths, Cint and the 1 Mohm input resistors,
the second integrator's R2, C2 and Rz, ota1's input offset and the comparator's offset. The Cp current of each half is
summed over the odd harmonics to the 199th, and the charge between two events of a
period is its closed-form integral, signed by the chopper. ``nosphase.model`` writes the
parameters, runs Icarus and returns the bits and the first integrator's output at each
strobe, as the transistor bench does.

Its parameters come from block simulations at the corner (``nosphase.params``): the bridge
elements from the bridge instance, the drive and chopper resistances and the two path
delays from the drive chains on the rail and the chopper cell with their loads, driven through 1 kohm with
0.2 ns edges as the logic's flip-flops are, the input impedance from integ1 in place
(extracted) after its common-mode feedback is settled, R2, C2, Rz and Cint from the
simulated instances, and ota1's noise from a .noise run in place. The front end is also
run as in the modulator, the bias, rail, chains, bridge and chopper into virtual grounds
held at VCMI, from the bridge's periodic steady state, and the difference between its phase
and the one that the model's equations give with the static parameters becomes
drive_lag, a delay of the drive against the references (27 to 101 ps in the conversions
of the corners in CI). The conversion bench runs the model at its own corner and temperature
with parameters simulated in the same run and prints the difference of the two
state-corrected phases (row agreement). It also replays the transistors' own selection
into the model (agreement_replay). The model's steps do not vary within a selection, so
the replayed figure equals the agreement figure, and what scatter remains lies in the
transistors' own steps.

The model bench simulates the blocks at -40, -35, 0, 25, 27, 65, 105 and 125 C at 1.62 V,
the corner's supply and 1.98 V. The input impedance is simulated at the corner's supply
only, at -40, 27, 105 and 125 C, and a cubic through those points gives the other
temperatures, which moved trim_error by 0.0002 C at tt against all eight simulated. The
front end through the rail is run at the same four temperatures at each supply and
interpolated in the same way. The
model decodes each point by the state-corrected estimate of 1024 periods, which agrees
with a 10 ms sinc2 conversion within 1e-5 deg. The two-point trim is found at the
corner's supply and applied at all three supplies.

Resolution
----------

ngspice has no periodic noise analysis, so the resolution is an estimate from .noise of
ota1 in place (model bench, ``nosphase.resolution``). Three terms add in power. ota1's
noise near DC, 1/f included, becomes current through the switched Cp admittance G, the
sum over odd k of 8/(pi^2 k^2) Re Y(kw), plus the 1 Mohm input resistors, which sit after
the chopper. ota1's white noise reaches DC only from the even harmonics of the drive,
since the chopper acts on it twice, each even harmonic folded with its own weight. The
thermal noise of the bridge, the chopper, the drive and both input resistors is 4kT Re Y
at each harmonic. The rms is taken as the difference of one 10 ms conversion from the
next over the root of two, through the sinc2 of 5000 periods (noise bandwidth 66.7 Hz),
which stays finite for 1/f noise. The estimate takes the drive's swing as VDD, while the
chains drive the bridge from VSS to VDRV, so the figure is low by the ratio of VDD to VDRV.

Curves
------

The curves below come from the CI run made before the drive rail and the wider Miller
capacitors (``make plots`` on that run) and have not been drawn again. The tables above
hold the present figures.

.. figure:: images/trim.png

   Error after the two-point trim at -35 and 105 C, found at the corner's supply and
   applied at 1.62 V, the corner's supply and 1.98 V (model bench, parameters from the
   blocks at each corner, integ1 extracted). The crosses are transistor conversions at
   the corner's own supply, trimmed the same way (runs/trim_check.txt, ``make
   trim-check``). They lie within 0.13 C of the model at that supply, about 0.0046 deg of
   phase. A trimmed error carries the model's disagreement at both trim points as well as
   at the point itself, each at most 0.0084 deg in that record.

.. figure:: images/noise.png

   ota1's input-referred noise in place at 27 C, from which the resolution is estimated
   (model bench, .noise, integ1 extracted). The three corners lie within 1 % of each
   other, since the bias current is the same at each.

.. figure:: images/conversion.png

   First integrator outputs and the bitstream during a conversion at tt, 1.8 V, 27 C
   (conversion bench, integ1 extracted).

.. figure:: images/decode.png

   Bit average and bridge phase of the conversions at the corner and temperature points,
   on the decoding curve (conversion bench, integ1 extracted).

.. figure:: images/bend.png

   Phase error from the first integrator's input impedance and the chopper, -40 to
   125 C, at each corner (bend bench, integ1 extracted). The row holds the departure
   from the line through -35 and 105 C.

The plots are made by ``make plots`` (scripts/plots.py) from the sign-off run named in
the performance table, and from runs/trim_check.txt for the transistor points.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Rows
   * - loop1
     - integ1 in place with the bridge, the chopper and integ2 as load; differential
       and common-mode loop gain by Middlebrook's method at the break pins, after the
       common-mode feedback is settled in a transient and CM_IN is found by a DC search
     - ugb, pm, cm1_pm, pm_drawn, cm1_pm_drawn, ugb_budget
   * - integ1_loop (signoff/integ1.toml)
     - integ1 alone with the bridge's parallel arm and the second integrator's input
       resistors in kit devices; with DRC, LVS and extraction of the layout
     - integ1_pm
   * - noise1
     - ota1's input-referred noise in place at loop1's operating point; the pair and
       ota1's devices are found by their nets in the netlist
     - ota1_pair_share
   * - offset1
     - ota1's input offset with a DC path across Cint, 40 samples
     - ota1_sigma_vos (stretch)
   * - bend
     - bridge, chopper and integ1 in AC at the odd harmonics to 24.5 MHz, -40 to 125 C,
       folded and decoded against the same bridge into a short
     - bend
   * - headroom
     - integ1 at ss, 1.62 V, -40 C, 40 mismatch samples, loaded by integ2, swept over
       more than 400 mV on each output; devices found by their terminal nets
     - headroom, test_swing, goal swing_cover
   * - loop2
     - integ2 with its network and the comparator as load, Middlebrook's method, after a
       search that balances its outputs
     - pm2, cm2_pm, cm2_error
   * - supply_shift
     - drive, rail, bridge and chopper into virtual grounds held at VCMI, at 1.62 and
       1.98 V, demodulated charge per period for both references; the chopper's and the
       drive's static resistances; the chains' edge moves and VDRV's level and dip
     - supply_shift, chopper_ohm
   * - rail_loop
     - the rail, bias and idle chains with the bridge and chopper, idle and with a 20 uA
       draw; the loop opened at the pass gate by Tian's method, the closed loop's output
       impedance and a 1 pC edge
     - rail_pm, rail_peak_ratio
   * - front_end_supply
     - the supply_shift circuit in a transient, and integ1 in place by the bend bench's AC
       method, each at 1.62 and 1.98 V; both again at 0.9 and 1.1 times IBIAS
     - front_end_supply, figure ibias_deg_per_pct
   * - rail
     - the supply_shift circuit with 5 mV of VDD ripple at 1, 2, 4 and 8 MHz in two
       quadratures to the drive, and with the chains on an ideal rail at the same level
     - ripple, rail_load
   * - rail_startup
     - the rail, bias and idle chains from a 5 us supply ramp at the corner's supply,
       1.62 V and 1.98 V
     - rail_startup, rail_current, rail_line
   * - integ2_reset
     - integ2 with C2 charged, then INT_RST; time until C2 is within 1 % of its reset
       level
     - integ2_reset
   * - conversion
     - the whole modulator from a supply ramp, the logic in Icarus through d_cosim, 32
       settling and 128 counted periods
     - convert_typical, decode, convert_mismatch, power, power_with_rail,
       modulator_swing, and agreement with the model run at the same point from block
       simulations made in the same run, on its own and replaying the transistors'
       selection (agreement_replay)
   * - restart
     - the same, with EN dropped for ten periods before the counted conversion; the
       power while EN is low
     - restart, figure idle_power_uw
   * - startup_integ1
     - integ1 powered up with outputs and virtual grounds held at VDD; period means of
       the common mode against a 20 mV band held for five periods
     - startup
   * - logic
     - the Icarus testbench of the conversion control around the model, the reset
       test, and the logic's own timing testbench
     - logic_failures, reset_unknowns
   * - flow
     - the stock OpenROAD flow on the conversion control, sky130hd at 8 MHz, slow and
       fast libraries, 5 % derate
     - route_violations, setup_slack, hold_slack
   * - model
     - block simulations at the corner and at 1.62 V and 1.98 V, the real-number model
       in Icarus at eight temperatures, the trims in Python, and .noise of ota1 in place.
       The trim coefficients are found at the corner's supply and applied at both ends.
     - trim_error, resolution, one_point

Four faults are planted, each a patch under tests/faults that signoff applies to a copy.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - second integrator with half its Miller capacitance
     - pm2
   * - input chopper switches of one finger instead of twenty
     - trim_error (model, parameters from the faulty chopper)
   * - selection register updated at k = 15, where phi0 and phi1 differ
     - logic_failures
   * - a follower's n-well tied to VDD in the layout
     - LVS (signoff/integ1.toml)

Open items
----------

Every row of the specification is met in CI. signoff/pending lists what is still open,
and each item is repeated here.

- The whole front end moves the phase by up to 0.0106 deg (ff, -40 C) between 1.62 and
  1.98 V, against the 0.003 deg of the project row front_end_supply, which holds at ss,
  -40 C only. The drive part is within 0.0039 deg on the stiff rail. The rest is the
  first integrator's input impedance, through ota1's bias and output common mode, which
  follow VDD. A trim at one supply therefore holds across the supply to about 0.3 C, not
  0.1 C.
- The chopper measures 57 to 107 ohm at 125 C against the 25 ohm of the project row
  chopper_ohm, because the rail's height above VCMI falls with temperature. Three gate
  drives that track the switch's threshold reached 7 to 25 ohm but broke the rail's
  dropout, line move or current (design notes).
- The model replaying the transistors' selection agrees with them within 0.0059 to
  0.0256 deg, against the 0.01 deg of the project row agreement_replay, and within the
  locked 0.04 deg of the agreement row. It misses at tt, 125 C and at ff.
- ota1's input offset is 0.624 mV sigma over 40 samples, against the plan's 0.5 mV
  (stretch row). A larger pair lowers it only as fast as the pair's own 1/f noise, which
  would then lose its share of ota1's noise.
- A 2 mV offset of ota1 moved the phase by 0.151 deg, against the design review's
  0.13 deg +-10 %, because the input resistors to VCMI add to the switched Cp
  admittance. The model, which carries both paths, gives 0.137 deg with its drive
  swinging to VDD, so it is low by VDD/VDRV on the present circuit.
- integ2's output common mode lies up to 24 mV (3 sigma, 40 samples at ss) from its
  reference, against the 10 mV held at the nominal corners. The comparator's input range
  covers it.
- At slow transistors with high resistors and capacitors, 1.62 V and -40 C, the first
  integrator's common mode stayed at VDD for 80 us after reset and settled near 82 us with
  VCMI from the former rail (70 us with an ideal VCMI of 0.50 V), against 64 us. It has not
  been run again on the stiff rail, which starts more slowly. Reset ends with
  the virtual grounds near 1.44 V, and the 1 Mohm input resistors bring them down slowly.
- The kit's Magic tech file puts the MIM plane after every metal, so signoff's extraction
  counts each MIM's top-plate metal4 over its metal3 bottom plate. ``make extract``
  removes it, and every bench simulates the corrected netlist. This stands in
  signoff/pending as a fault of the tool's setup, not of the design.
- The IP has no power-down. It draws 306 uW with EN low.
