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
