Design review
=============

The architecture was reviewed against the specification before any circuit was
designed. Reviewers who had no part in the plan worked concrete cases through it by
hand and in small Python models of the bridge and of the loop. No circuit was
simulated in that review. Every finding below led to a change of the plan, and each
serious one is covered by a test or a recorded run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 28 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - serious
     - The decode budget was taken at x = 1 with nominal Cint. At ss and 125 C the
       chopper's resistance is 1.6 times its cold value, Cint is at its low corner and
       the sensitivities at x = 1.41 reach 0.77 deg/kohm and 0.19 deg/ns, so the sum
       came to 1.04 to 1.10 deg against a 1.0 deg limit.
     - Every budget line is taken at its own worst point. Cint is 50 pF, ota1's
       unity-gain frequency is at least 10 MHz everywhere, the chopper at most 150 ohm
       and the drive at most 200 ohm hot, the skew at most 0.5 ns.
     - The decode row at ss and ff, 125 C (conversion bench). The chopper's
       on-resistance at every corner and both temperature ends, printed by the bend
       bench.
   * - 2
     - serious
     - Each Cp is switched between the two virtual grounds, so an input offset of ota1
       draws about 4.3 nA per mV into each of them (0.066 to 0.095 deg/mV). A 20 um2
       input pair fails the mismatch row, and its 1/f noise reaches the phase by the
       same path.
     - Input pair and loads of at least 250 um2 per device. An offset line in the decode
       budget. The resolution estimate adds ota1's noise near DC and at even harmonics.
     - The mismatch row (5 samples). A recorded conversion with a 2 mV offset of ota1,
       applied by a patch to a copy, must move the decoded phase by 0.13 deg +-10 %
       (``make offset-run``). The run in runs/offset_2mv.txt moved it by 0.151 deg,
       outside that band, and stands in signoff/pending. The model bench prints the
       baseband term of the resolution (resolution_ota1_baseband_mdeg).
   * - 3
     - serious
     - The follower's source-gate voltage is near 0.70 V at ss and -40 C, not 0.62 V,
       so with a 0.50 V common mode the ota1 output overran the top of its window by
       about 50 mV, and no 0.50 V reference existed.
     - Cint of 50 pF. The CMFB reference is the midpoint of VDD and a grounded-gate
       replica follower, which centres the output near 0.46 V and tracks the follower.
       Output devices with a saturation voltage of at most 0.1 V. The headroom bench
       loads integ1 with integ2's input.
     - The headroom row with 40 samples, and the swing_cover goal.
   * - 4
     - serious
     - Both loops of the first integrator close inside integ1, so once it is drawn and
       extracted no wire is left to cut, and ugb, pm and cm1_pm could not be measured.
     - Break pins on integ1 (OTA_P and OTA_N apart from INT_P and INT_N, CM_CTRL apart
       from CM_IN), joined one level up in cells/modulator.spice.
     - The loop1 bench, which breaks the loops at those pins at every corner.
   * - 5
     - serious
     - The model and the transistors each decode their own 128-period bitstream from
       their own state, so their sinc2 residuals differ by up to 0.065 deg and the
       agreement row could fail with a perfect model.
     - Agreement is judged on the state-corrected estimate in both, the bit count plus
       the change of integrator state over the window divided by the step per period.
       Both start from reset.
     - nosphase.decode.state_corrected_average with its tests (tests/test_decode.py);
       the model run from two start states agrees within 0.01 deg (tests/test_model.py);
       the agreement row, on the state-corrected phases of both.
   * - 6
     - serious
     - The switched-capacitor CMFB has no DC path in an operating point, so ngspice
       settles ota1's output common mode near a rail without complaint and every
       small-signal figure is taken at a wrong point.
     - Every AC and noise bench first settles the CMFB in a transient at the same
       corner, then sets CM_IN by a DC search to the settled common mode and prints it.
     - The loop1 bench prints both common modes and fails when they differ by more
       than 10 mV.
   * - 7
     - minor
     - With no integrator reset, integ2 integrates the followers' mismatch while EN is
       low and the next conversion starts in overload.
     - Reset of both integrators by INT_RST, high while EN is low and for one period
       after EN rises.
     - The restart conversion bench, which drops EN and converts again; the logic
       testbench checks INT_RST.
   * - 8
     - minor
     - Twelve conversions of about 10 minutes each leave little of CI's 30 minutes.
     - One conversion is timed in every run of the conversion bench (cpu_s).
     - The CPU time recorded in the README.
   * - 9
     - minor
     - The kit's res_generic_po gives -0.034 deg/K, below the 0.04 to 0.08 deg/K quoted
       in the specification, so 0.5 mdeg is 15 mK.
     - The datasheet gives the slope and the resolution in both units.
     - Datasheet.
   * - 10
     - minor
     - The logic runs in Icarus, so the power row holds only the transistors.
     - The datasheet adds the logic's power from the flow's report, named as such.
     - Datasheet, from the flow bench.

Second review
-------------

Two further cases were raised by reading the plan. Neither was simulated by the
reviewers.

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 28 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 11
     - serious
     - Each corner is trimmed and measured at one supply. A slow, hot part trimmed at
       1.98 V and used at 1.62 V sees its chopper rise from about 90 to 150 ohm and its
       drive from 150 to 200 ohm, about 0.055 deg or 1.6 C.
     - The model bench keeps the trim coefficients from one supply and applies them to
       block parameters simulated at 1.62 and 1.98 V over temperature, reporting the
       worst as trim_error.
     - The model bench's row trim_error at every corner; the planted chopper fault with
       one finger a switch, which trim_error catches at ss and ff.
   * - 12
     - serious
     - Powered up with EN low, reset switches that short each Cint tie ota1's inputs to
       its outputs; if the outputs rise to VDD during the ramp the PMOS input pair is
       off and the state holds while EN is low.
     - In reset the virtual grounds are switched to VCMI and ota1's two outputs are
       shorted together, leaving each Cint across them.
     - The start-up bench of integ1, which starts in reset with the outputs and virtual
       grounds at VDD.

Review of the typical circuit
-----------------------------

Once every block had landed as transistors and every transistor row was met on the
schematic at tt, ss and ff, the circuit itself was read as a design review: every cell,
bench and the logic. Runs outside the project checked what the reading suggested (ota1's
noise in place, conversions at both supply ends and at crossed corners, and a Python
model of the bridge with distributed resistors).

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 28 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 13
     - serious
     - ota1's noise and offset came from its loads. At tt and 27 C the input pair gave 9 %
       of the input-referred noise power at 1 Hz and 20 % of the white noise; the two
       2/0.5 common-mode load devices and the 52.5/5 loads gave the rest, and sigma Vos
       was about 1.2 mV rather than 0.5 mV. At the slow, hot crossing a 3 sigma part came
       near the 1.0 deg decode limit.
     - Loads of 68/20 and common-mode loads of 8/16, a 500 um2 input pair and a 38 uA
       tail (see the design notes). The pair now gives 58 to 61 % of the noise power at
       1 and 10 Hz at every corner, and sigma Vos is 0.75 mV.
     - The noise1 bench and its row ota1_pair_share (at least 50 %) at every corner; the
       offset1 bench and the stretch row ota1_sigma_vos over 40 samples; the recorded
       conversion with a 3 sigma offset at the slow, hot crossing
       (runs/offset_3sigma_ss_high_hot.txt).
   * - 14
     - serious
     - The chopper conducted through its NMOS alone and the drive's output devices saw the
       full supply, so both resistances followed VDD. Whole conversions moved by 0.024 to
       0.045 deg between 1.62 and 1.98 V, which a trim at one supply leaves as 0.7 to
       1.3 C.
     - The chopper is four 120 um nfet_01v8_lvt switches with no PMOS halves, and the
       drive's output stage is about five times wider with hvt PMOS devices. The front
       end now moves the phase by 0.0017 to 0.0041 deg between the supply ends.
     - The supply_shift bench and its row (at most 0.01 deg) at every corner and both
       temperature ends.
   * - 15
     - serious
     - The kit's res_generic_po and cap_mim_m3_1 models carry no capacitance to the
       substrate. Each 1 x 1253.5 um bridge resistor has about 0.27 pF along it, which
       moves the bridge's own phase by about -1.5 deg and bends the ideal decoder's error
       against x, while the decode row compared with the ideal elements.
     - Each bridge resistor is eight res_generic_po segments with its substrate
       capacitance from the kit's poly-over-field coefficients, and each MIM unit carries
       its bottom plate's capacitance. The conversion bench computes the bridge's own
       phase from this very ladder, and the decoder models the same shares of
       capacitance, which leaves at most 0.015 deg over x = 0.72 to 1.41.
     - The decode rows with the parasitics in place; tests of the bridge phase against a
       segmented line of known answer (tests/test_bridge.py).
   * - 16
     - minor
     - The datasheet put mu = 0.31 at the hot end, but res_generic_po rises with
       temperature, so 0.31 is the cold, low-resistance end.
     - The sentence is corrected.
     - Datasheet.
   * - 17
     - minor
     - CM_CTRL of the first integrator floats while RST_N is low or CLK stops, and a long
       reset at 125 C had not been simulated. The start-up bench ended at the last
       crossing of a band above the final common mode, which a small limit cycle would
       pass.
     - Start-up now ends where the common mode enters a 20 mV band round its final value
       for good, and the band must then hold for at least five periods. A conversion
       after a 1 ms reset with CLK stopped was run at ff, 125 C.
     - The startup row; the long_reset case in runs/crossed_corners.txt.
   * - 18
     - minor
     - The whole CI took 123 CPU-minutes on 8 cores, so a 2-core machine would need about
       an hour, and extraction and the model bench add to it.
     - The CPU of each bench is recorded in the README and the whole CI is kept under
       180 CPU-minutes; long sweeps are make targets with recorded results.
     - README's CPU table.

Review of the finished circuit
------------------------------

The circuit that met every row of the specification, with integ1 drawn and extracted and
the rest simulated from schematics, was read once more in full: every cell, the benches
behind the rows, the model and its parameter simulations, the logic, the sign-off
configurations, the pending list and the datasheet. Runs outside the project checked what
reading suggested (the bend bench at three bias currents, supply ripple on the drive and
chopper, one MIM unit extracted alone and integ1 extracted with the tech file's plane
order corrected, the trim on the ideal bridge at the kit's spread of the resistor's
temperature coefficients, whole conversions at the other supply end after a trim at one
supply).

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 28 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 19
     - serious
     - The kit's Magic tech file puts the MIM plane after every metal, so extraction
       counts metal4 over metal3 through each cap_mim_m3_1, where the top plate shields
       it. One 29.73 um unit gets 77.6 fF between its plates besides the device, each Cint
       2.08 pF and each Miller capacitor of ota1 105 fF. With that removed the first
       loop's phase margin was 55.4 deg at ss against 55 deg, before the drawn chopper and
       bridge add capacitance at the virtual grounds.
     - make extract removes the overlap by the tech file's own rules (84.03 aF/um2 of
       the top plate's metal4, which the generator draws 0.195 um inside the MIM, and
       14.22 aF/um of its edge), and both configurations simulate the corrected netlist.
       ota1's Miller capacitors grew from 2.5 to 3.4 pF a side and its zero resistor from
       2.5 to 3.2 kohm, with no added current.
     - tests/test_extraction.py on a one-unit Magic extraction (tests/fixtures);
       project rows pm_drawn (62 deg), cm1_pm_drawn (50 deg) and ugb_budget (10 MHz) on
       loop1, and integ1_pm raised to 62 deg in signoff/integ1.toml.
   * - 20
     - serious
     - The drive is CLK / 16, so x follows the clock while the references keep their
       22.5 deg. 1 ppm of clock error reads as -0.0395 mdeg, or 1.12 mK, and the
       datasheet gave the clock no tolerance.
     - The datasheet's integration section gives the error per ppm, the frequency change
       allowed between trim and use and the period jitter allowed, from the decoder's
       bridge (``nosphase.clock``). The drive frequency as a model parameter is not built
       yet.
     - tests/test_clock.py; runs/clock_figures.txt (``make clock-figures``).
   * - 21
     - serious
     - The trim rows cannot fail on the resistor's curvature, because the curvature
       constant is the simulated resistor's own. The kit's process Monte Carlo gives tc1
       and tc2 independent spreads of 12.5 % (1 sigma): with tc2 at +1 sigma the two-point
       trim leaves -0.57 C, and with tc1 at +1 sigma the one-point trim reads +10.6 C at
       125 C.
     - Not built yet: trim errors at the tempco spread, a recorded distribution and a
       three-point trim.
     - Not built yet.
   * - 22
     - serious
     - The drive's rail set the amplitude of each half period, so ripple on VDD at an
       even harmonic of 500 kHz moved the fundamental's phase: 10 mV at 1 MHz moved it by
       -0.170 deg at tt.
     - The output stages of the four drive chains run from an internal rail
       (cells/rail.spice), a flipped voltage follower on a reference from IBIAS, so ripple
       on VDD reaches the drive only through the rail's rejection.
     - The rail bench and the project row ripple (0.001 deg per mV at 1, 2, 4 and
       8 MHz, worst phase to the drive) at every corner and temperature end.
   * - 23
     - serious
     - Every bench supplied IBIAS as an ideal constant. At tt the phase error moved by
       0.026 to 0.032 C per % of IBIAS, so a part trimmed at 5 uA and used at 4 uA would
       read 0.6 to 0.8 C high.
     - The datasheet states the sensitivity and the change and temperature coefficient
       of IBIAS that a trimmed part allows. A constant-gm bias of ota1 from a
       res_generic_po was tried and not kept, because it raised the supply move (design
       notes).
     - ibias_deg_per_pct, printed by the front_end_supply bench at every corner and
       temperature end.
   * - 24
     - serious
     - Nothing in CI showed that the model's trim error is the transistors'. The only
       comparison of trimmed transistors with the trimmed model had no bar, and the
       128-period state-corrected estimate scatters by about 0.005 deg (0.15 C).
     - Not built yet: the scatter measured and reduced, and the trim check held to 0.1 C
       of the model.
     - Not built yet.
   * - 25
     - serious
     - Whole conversions moved by 0.010 to 0.016 deg at tt and 0.005 to 0.012 deg at ss
       between 1.62 and 1.98 V, while the supply_shift row held only the drive and the
       chopper (0.0041 deg). VCMI followed VDD through its divider and ota1's operating
       point followed VCMI.
     - VCMI and the rail come from one reference on IBIAS, so neither follows VDD at
       DC. The front end still moves by more than its target, through the rail's line move
       and ota1's bias (signoff/pending). The model bench at both supply ends is not built
       yet.
     - The front_end_supply bench and project row (0.003 deg) at every corner and
       temperature end, open in signoff/pending.
   * - 26
     - minor
     - integ2's reset switches measured 4.7 to 10.4 Mohm at ss, 1.62 V, -40 C, a 25 to
       50 us time constant on C2, while the restart row runs at tt alone.
     - lvt transmission gates of 2/0.15 and 4/0.35 um, 6.3 kohm at most at ss, 1.62 V,
       -40 C.
     - The integ2_reset bench and project row (C2 within 1 % of its reset level in
       2 us) at every corner and temperature end.
   * - 27
     - minor
     - EN low stopped neither the drive, the references nor the bias, so the IP drew
       about 300 uW while idle.
     - Not built yet: a power-down. The datasheet states what the IP draws with EN low.
     - Not built yet; the restart bench's idle power (datasheet).
   * - 28
     - minor
     - The resolution was labelled with its corner and not its temperature, the design
       notes and the README gave different CPU records, and ``make convert`` printed
       nothing for about six minutes.
     - The resolution is labelled 27 C, one CPU record stands in the README, and the
       conversion prints a line of progress.
     - Datasheet; README.

Review of the plan's extension
------------------------------

The section "Beyond the specification" of the plan (the drive's rail, the front end's
supply dependence, power-down, system-level chopping, the next drawn blocks and their
budgets) was read against the specification, the plan and the landed circuit, with small
Python models that step both bridge halves and the chopper through each clock period. No
circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 28 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 29
     - serious
     - Inverting the drive and the references together cancels nothing: an ota1 offset's
       current through the switched Cp keeps its sign, and so does the signal, so a 1 mV
       offset moves the phase by +0.067 deg in both states.
     - The drive's polarity and the selection's polarity are inverted together, the
       comparator's decision inverted before it becomes the selection.
     - Not built yet.
   * - 30
     - serious
     - The period in which the drive is inverted has no drive edge, and the bridge's pole
       carries the old state into it: that period's charge is off by -0.34 to +0.19 of a
       full step, up to 0.18 deg for one swap in a 128-period conversion.
     - One selection is forced in the swap period and the next, the decimator takes whole
       pairs of states, and the model carries the swap period.
     - Not built yet.
   * - 31
     - serious
     - The bridge halves draw from the drive's rail on alternate half periods, so the
       rail's own impedance at 1 MHz and its harmonics moves the phase: behind 10 kohm,
       -0.25 deg with 50 pF of decoupling and -0.010 deg with 1 nF.
     - The rail is an active follower with 10 pF of MIM and 92 pF of damped gate
       capacitance, sized for its impedance at 1 to 8 MHz. The model's block simulations
       take the drive through the rail.
     - The project row rail_load (0.01 deg against an ideal rail) at every corner and
       temperature end; the agreement row.
   * - 32
     - serious
     - The chopper and the drive alone used the whole 0.003 deg supply target, and fixing
       VCMI alone made it worse, since the chopper's gate would still follow VDD.
     - All four chains on the one rail, with VCMI from the same reference. The rail's
       height above VCMI falls with temperature, so the chopper reaches 97 ohm at ss,
       125 C, and supply_shift misses there (signoff/pending).
     - front_end_supply and supply_shift at every corner and temperature end.
   * - 33
     - serious
     - The wake-up from power-down does not fit the 33 periods allowed: the common mode
       already needed 72 us at the slow crossing with the bias running.
     - Not built yet: CM_CTRL and cmfb1's refresh capacitors held in power-down and a
       wake-up count sized from a bench at every corner and crossing.
     - Not built yet.

Review of the drive rail
------------------------

The landed rail, drive, chopper and first opamp were read against their benches, with
runs of the rail alone, of a 1 pC edge at both supply ends and of whole conversions at tt
and ss outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 28 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 34
     - serious
     - The rail's loop had nothing to show its stability and was under-damped at the
       clock frequency: an output impedance peaking at 780 to 1080 ohm near 6 to 9 MHz,
       and a 1 pC edge dropped VDRV by 83 to 92 mV.
     - The follower keeps its reference and takes about 4 nF of gate on VDRV as its
       dominant pole, with 1.3 Mohm at the sense drain setting its crossing. Margin 47.0
       to 62.6 deg, no impedance above its 1 MHz value from 1.05 to 100 MHz.
     - The rail_loop bench (Tian's method at the pass gate, idle and with a 20 uA draw)
       and the project rows rail_pm (45 deg) and rail_peak_ratio (1.0); edge_droop_mv is
       printed.
   * - 35
     - serious
     - supply_shift, met at 0.0041 deg before the rail, read 0.025 deg at ss, 125 C and
       0.0105 deg at ss, -40 C, by a mechanism that the bench's resistance figures did not
       explain.
     - The chains' edges moved alike at both supply ends, and with VDRV and VCMI ideal the
       same chains gave 0.0015 and 0.0041 deg. The rail's response to the edges carried
       the rest, and the stiff rail of finding 34 removes it: 0.00008 to 0.0043 deg.
     - The supply_shift row at every corner and temperature end, with the edge moves,
       skew move and VDRV's dip printed beside it.
   * - 36
     - serious
     - The chopper's gate drive, VDRV - VCMI, fell with temperature, so the chopper
       measured 57 to 97 ohm at 125 C against 11 to 16 ohm at -40 C.
     - Not met. A replica of a chopper switch in the rail's reference gave 7 to 25 ohm in
       three recorded trials, but each broke the rail's dropout, line move or current
       (design notes). On the stiff rail the resistance no longer moves supply_shift.
     - The project row chopper_ohm (25 ohm), open in signoff/pending.
   * - 37
     - serious
     - The model and the transistors parted at tt and ff once the drive ran from the rail
       (agreement up to 0.0185 deg).
     - The model's block simulations run the front end through the rail at the
       impedance temperatures and fold the difference into a drive lag, a delay of the
       drive against the references.
     - The agreement row; the project row agreement_replay.
   * - 38
     - serious
     - The IBIAS figure stepped IBIAS in integ1's impedance deck alone, while VCMI, VDRV and
       the chopper's gate drive follow it too.
     - front_end_supply steps IBIAS by 0.9 and 1.1 in the drive part as well and prints
       both parts and their sum.
     - ibias_deg_per_pct, ibias_drive_deg_per_pct and ibias_impedance_deg_per_pct at every
       corner and temperature end; the datasheet's IBIAS allowance.
   * - 39
     - minor
     - Netlist parsing was spread over the headroom and parameter code, and CI's log carried
       Magic's layout output ahead of the verdicts.
     - nosphase.netlist is the one reader. ``make layout`` writes Magic's output to
       build/layout/magic.log and prints its tail on failure.
     - tests/test_netlist.py; CI's log.
   * - 40
     - minor
     - power_with_rail stood at 317.8 of 320 uW and rail_current at 9.95 of 10 uA.
     - The stiff rail draws no more current: its decoupling is gate capacitance.
     - power_with_rail and rail_current.

Review of the repaired front end plan
-------------------------------------

The repair plan for findings 34 to 40 was read against the landed cells with small Python
models of the bridge on a rail impedance and of the follower. No circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 10 38 28 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 41
     - serious
     - A 25 ohm chopper and the rail's dropout conflict: 120 um switches need about 0.97 V
       of gate drive at ss, 125 C, while VCMI reaches 0.648 V at ff, 125 C.
     - A gate drive that tracks the switch's threshold was tried with 200 and 240 um
       switches; VDRV stayed at or under 1.54 V only where the string's current followed
       VDD (design notes).
     - chopper_ohm (open); rail_line at 1.62 V.
   * - 42
     - serious
     - Decoupling placed directly on the former follower's output broke its loop, and
       rail_load needs at most about 55 ohm from 1 to 3 MHz.
     - The decoupling is the dominant pole by design and the sense drain's impedance is
       set by a resistor, so the pass gate's pole stays above the crossing. 57 to 64 ohm at
       1 MHz, 0.0047 to 0.0085 deg of rail load.
     - rail_pm, rail_peak_ratio and rail_load.
   * - 43
     - serious
     - The chains' input stages on VDD alone move the phase by 0.0038 deg at ss, -40 C
       with an ideal rail.
     - They stay on VDD. On the rail the output stage's lvt gate rose only to its source,
       and the four chains drew 466 uA idle at ff, 125 C.
     - supply_shift (0.0043 deg at ss, -40 C); front_end_supply, open.
   * - 44
     - serious
     - A 0.01 deg agreement row sits at the 128-period estimate's scatter.
     - The conversion replays the transistors' selection into the model. The model's steps
       do not vary within a selection, so the replayed figure equals the own-run figure,
       and the scatter lies in the transistors' own steps (design notes).
     - The project row agreement_replay (0.01 deg).
   * - 45
     - serious
     - Taking the model's drive through the rail at every model point would overrun
       180 CPU-minutes.
     - The rail runs are made at the four impedance temperatures, from the bridge's
       periodic steady state, and interpolated.
     - The README's CPU table.
   * - 46
     - minor
     - The datasheet took the trim across the supply, drive swing as VDD and skewed
       corners as covered.
     - Now stated: about 0.3 C across the supply, resolution low by VDD/VDRV, fs failing
       hot.
     - front_end_supply; none for the others.
