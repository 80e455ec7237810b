Design notes
============

Each failure met while the blocks were designed, with its cause and fix. Figures are
from schematic simulations under ``signoff sim`` unless a note says otherwise.

First integrator
----------------

Positive common-mode loop through the virtual grounds
   With fixed first-stage loads in ota1, Cint carried the output common mode onto the
   virtual grounds and the tail node, and the tail's output conductance moved the
   first-stage current the wrong way. The return ratio at CM_IN started near 180 deg.
   Small diode loads at the mean of the first-stage outputs now hold that node near
   the sink's gate voltage, which brings the local loop gain below one.

Output step at reset release
   With OTA_P and OTA_N shorted in reset, the input offset drove ota1's first stage
   into saturation, and the Miller capacitors carried that step to the outputs on
   release. Two of 40 mismatch samples at ss, -40 C lost all headroom (-57 mV). A
   transmission gate across the first-stage outputs during INT_RST removed the step;
   all 40 samples now keep at least 200 mV.

Follower current source out of saturation
   The 12/2 um current source at 3 uA had a saturation voltage of 0.118 V, above the
   0.1 V allowed. The IB diode and every L = 2 um mirror were doubled in width.

Common mode not settled in the bend bench
   A 16 us transient from the previous temperature's CM_IN left the output common mode
   still moving by 4 to 19 mV per 2 us, because the refresh capacitors of cmfb1 are an
   eighth of the sense capacitors and move the charge slowly. The bench now first
   searches CM_IN for the charge balance of the feedback (follower mean less CM_CTRL
   equal to the reference mean less the bias) and starts the transient there with
   CMFB_P1 high, so the refresh capacitors begin on their references. The drift over
   the last 2 us fell below 0.05 mV.

Modulator
---------

Offset sensitivity above the review's estimate
   A 2 mV offset of ota1 moved the state-corrected phase by -0.146 deg at tt, against
   the 0.13 deg (0.066 deg/mV) that the design review worked out by hand. The review
   counted only the switched Cp admittance (about 8.7 uS), but the 1 Mohm input
   common-mode resistors carry the offset too, which adds 1 uS, or 11.5 %, and gives
   0.145 deg. The offset line of the decode budget is therefore 11.5 % larger. No change
   is made to the circuit, since the resistors are the virtual grounds' only DC path,
   and the recorded miss stands in signoff/pending.

Second integrator
-----------------

Phase margin of 51 deg
   The virtual-ground pole, 0.55 Mohm (R2 in parallel with Rz) against about 80 fF of
   resistor ends, gates and wiring, sat near 3.6 MHz, close to the 2.7 MHz crossover.
   Cc was raised from 1.5 to 3 pF, which moved the crossover to 1.0 to 1.6 MHz and the
   margin to 63 to 66 deg.

Output common mode 11 mV off at ff
   Narrow-width ratio errors between 2 um and 8 um PMOS devices and channel-length
   modulation in the PMOS feeding the NMOS bias unbalanced loads against tail. Unit
   devices, with the loads fed entirely from the common-mode feedback so that tail and
   feedback tail share one NMOS bias, bring the error to 5 mV or less.

Common-mode sensing saturated
   A differential-pair sensor lost 12 mV of common mode at 0.42 V differential swing.
   Resistive sensing (2 x 2 Mohm with 0.25 pF bypass) into one pair replaced it.

Reset latched the outputs at VSS
   Reset switches across C2 and Rz together put the NMOS pair's inputs at the output
   common mode, which starved the pair. The switches now short C2 alone.

Loop2 could not find integ2_amplifier
   signoff only brings in subcircuits of listed cells, so integ2_amplifier and
   integ2_network are listed as cells of their own for the loop2 bench.

Comparator and bias
-------------------

Comparator missed +-1 mV
   The NAND latch loaded the decision nodes directly, and its state-dependent gate
   capacitance gave several millivolts of hysteresis. Two inverters now sit between
   each decision node and the latch.

Comparator idle current of 1.8 uA at ff, 125 C
   Each 0.15 um pfet_01v8 leaked about 0.2 uA. Every PMOS, the tail and the latch NMOS
   are now 0.3 um long, which leaves about 5 nA.

Bias mirror 7 % high
   At a 1.6 V drain with L = 2 um the mirrors ran 7 % high. L = 4 um gives 3.4 %.

Logic and co-simulation
-----------------------

Time step too small at co-simulation output events
   The input and output delays of the logic bridges added up to 31 steps of exactly
   10 ps, so an output breakpoint landed on the present time point within rounding and
   ngspice stopped. The input delay is now 13 ps, so the sum is no round multiple.

Logic never advanced with irreversible=0
   d_cosim steps the co-simulator forward only after an accepted step when the instance
   is irreversible. The default of 1 is kept.

Outputs unknown until the first clock in Icarus
   RST_N held at 0 from time zero gives no falling edge, so the flip-flops stayed
   unknown. The testbenches drive RST_N from unknown to 0 at power-up.
