nosphase datasheet
==================

nosphase measures temperature as the phase of a Wien-bridge band-pass filter made of
res_generic_po resistors and cap_mim_m3_1 capacitors. The bridge is driven at 500 kHz by
a square wave, and a second-order phase-domain delta-sigma modulator compares its output
current with two references that lie one 8 MHz clock period (22.5 deg) either side of
the drive. The bitstream, one bit per 2 us period, gives the share of periods that used
the later reference, from which the host decodes the bridge phase and then temperature.

Every figure on this page comes from transistor-level schematic simulation in ngspice
under ``signoff``, with the kit's models, junction areas and estimated wire loads, unless
it says otherwise. Nothing here is from an extracted layout yet, and nothing from the
real-number model, which is not built yet.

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

Decoding
--------

The bit average mu is turned into phase by inverting the ideal bridge under square-wave
drive and square-wave demodulation, summed over the odd harmonics up to the 199th
(``nosphase.bridge``). mu runs from about 0.31 at the cold, low-resistance end to about
0.69 at the hot, high-resistance end. ``nosphase.decode`` weights the last 128 bits by
sinc2 (two cascaded boxcars of 64). It also gives a state-corrected estimate, the bit
count plus the change of the first integrator's output over the window divided by the
step between the two selections, which removes the quantisation residual of a short
record.

The bridge phase moves -0.034 deg/K with the kit's res_generic_po, less than the 0.04 to
0.08 deg/K of the specification, so 0.5 mdeg of phase is about 15 mK.

Performance
-----------

From the sign-off run of signoff/nosphase.toml on 2026-12-19, schematic. Worst values
over tt (1.8 V, 27 C), ss (1.62 V, -40 C, low resistors and capacitors) and ff (1.98 V,
125 C, high resistors and capacitors), at -40 and 125 C where the row names them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Decoded phase against the bridge's own phase
     - 128 periods, sinc2, every corner, -40 and 125 C
     - 0.44 to 0.57 deg
     - 1.0 deg
   * - The same under mismatch
     - tt, 5 samples
     - 0.39 to 0.57 deg
     - 1.0 deg
   * - Power of the analog core
     - tt, 1.8 V, 27 C
     - 270 uW
     - 350 uW
   * - Power of the analog core
     - ss, -40 C and ff, 125 C
     - 222 and 376 uW
     -
   * - Bridge phase
     - tt, -40, 27 and 125 C
     - 2.00, -0.20 and -3.69 deg
     -
   * - Input-impedance phase error
     - -40 to 125 C
     - -0.18 to -0.25 deg
     -
   * - Its departure from the line through -35 and 105 C
     - each corner
     - 0.0053 deg at most
     - 0.015 deg
   * - Chopper on-resistance at VCMI
     - -40 and 125 C, each corner
     - 29 to 102 ohm
     -
   * - Buffered opamp loop unity-gain frequency
     - every corner, -40 and 125 C
     - 10.9 to 15.7 MHz
     - 5 MHz
   * - Its phase margin
     - every corner, -40 and 125 C
     - 88.8 deg at least
     - 55 deg
   * - Least saturation margin of ota1's outputs and the followers
     - ss, 1.62 V, -40 C, 40 samples, 434 mV swing
     - 200.6 mV
     - 100 mV
   * - First integrator swing in a conversion
     - ss, -40 C
     - 303 mV
     -
   * - Resolution in 10 ms
     - model, from .noise
     - not estimated yet
     - 0.5 mdeg
   * - Error after a two-point trim
     - model
     - not measured yet
     - 1.0 C

The logic's own power is not included, since it runs in Icarus during the conversion;
the flow that would report it is not built yet.

Curves
------

.. figure:: images/conversion.png

   First integrator outputs and the bitstream during a conversion at tt, 1.8 V, 27 C
   (conversion bench, schematic).

.. figure:: images/decode.png

   Bit average and bridge phase of the conversions at the corner and temperature points,
   on the ideal decoding curve (conversion bench, schematic).

.. figure:: images/bend.png

   Phase error from the first integrator's input impedance and the chopper, -40 to
   125 C, at each corner (bend bench, schematic). The row holds the departure from the
   line through -35 and 105 C.

The plots are made by ``make plots`` (scripts/plots.py) from the sign-off run named in
the performance table.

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
     - ugb, pm, cm1_pm
   * - bend
     - bridge, chopper and integ1 in AC at the odd harmonics to 24.5 MHz, -40 to 125 C
       in 5 K steps, folded and decoded against the same bridge into a short; also the
       chopper's on-resistance at both temperature ends
     - bend
   * - headroom
     - integ1 at ss, 1.62 V, -40 C, 40 mismatch samples, loaded by integ2, swept over
       more than 430 mV on each output; devices found by their terminal nets
     - headroom, test_swing, goal swing_cover
   * - loop2
     - integ2 with its network and the comparator as load, Middlebrook's method
     - pm2, cm2_pm
   * - conversion
     - the whole modulator from a supply ramp, the logic in Icarus through d_cosim, 32
       settling and 128 counted periods
     - convert_typical, decode, convert_mismatch, power, modulator_swing
   * - restart
     - the same, with EN dropped for ten periods before the counted conversion
     - restart
   * - startup_integ1
     - integ1 powered up with outputs and virtual grounds held at VDD
     - startup
   * - logic
     - the Icarus testbenches of the conversion control (timing, and unknown outputs
       after reset)
     - reset_unknowns
   * - model (not built)
     - block simulations at the corner, the real-number model in Icarus, sinc2 and
       trim in Python. The trim coefficients are found at one supply and applied to
       block parameters simulated at 1.62 and 1.98 V over temperature, and the worst
       error is reported.
     - trim_error, resolution, one_point, agreement

Open items
----------

The real-number model, the model's rows, the bench around the model for the logic, the
OpenROAD flow of the logic, the layout of integ1 and the planted faults are not built
yet. signoff/pending lists each of them.
