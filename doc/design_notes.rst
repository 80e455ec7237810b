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

Start-up judged at the last crossing of a band
   The start-up bench took the end of start-up at the last crossing of the final common
   mode plus 20 mV, which a limit cycle smaller than that would pass. It now takes the
   last time the common mode leaves a 20 mV band round its final value, and fails unless
   the band then holds for five periods. The figure at ss rose from 40.5 to 55 us on the
   old ota1.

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

Noise and offset from the loads of ota1
   At tt, 27 C the input pair gave 9 % of ota1's input-referred noise power at 1 Hz and
   sigma Vos was about 1.2 mV, because the 52.5/5 loads and the 2/0.5 common-mode load
   devices had high gm/I and little area. The loads are now 68/20 and the common-mode
   loads 8/16. At L = 20 um, the longest the kit's model bins allow, the loads' 1/f noise
   follows their current over L squared rather than their area, so widening them helped
   little (60/20 against 30/20 lowered it by about 10 % and raised the white noise). The
   pair's gm was raised instead: 500 um2 devices on a 38 uA tail. The pair gives 58 to
   61 % of the noise power at 1 and 10 Hz at every corner (noise1).

Common-mode load devices carried three times their current
   The first long common-mode loads (nfet_01v8_lvt, 16/4) carried 4.9 uA, not 1.5 uA,
   because the lvt threshold falls from about 0.515 V at L = 0.5 um to about 0.43 V at
   L = 4 um and beyond, so scaling W/L from the sink no longer matched the current
   density. The common-mode loop pushed the controlled tail to 16 uA and raised the output
   common mode by 130 mV. The devices were sized by simulation to carry their current at
   the sink's gate voltage.

Long common-mode sense device cost phase margin
   A 20 um long sense device, to track the 20 um reference, put about 0.9 pF on CM_IN,
   which cmfb1 drives through its 1 pF sense capacitors, and cm1_pm fell to about 45 deg
   at ss, -40 C. A 2.2/5 device keeps CM_IN within 25 mV of CM_REF and cm1_pm above
   60 deg.

Slow common-mode settling after the resize
   With a quarter of the tail under common-mode control the output common mode still
   undershot by 125 mV at 60 us at ss, and start-up judged on a held 20 mV band took
   73 us. A 5:1 mirror from the sense branch brings it to 56 us with cm1_pm at least
   60 deg.

Larger input pair against its own noise share
   A 1000 um2 pair lowered sigma Vos to about 0.49 mV, but its own 1/f noise fell as fast
   as its offset and its share of the noise power dropped to 31 to 34 %. The pair stays at
   500 um2, and sigma Vos misses the plan's 0.5 mV (stretch row ota1_sigma_vos).

Noise bench blind to the drawn block
   The first noise bench read the input pair, its gm and each device's spectrum by their
   schematic names, which the extracted integ1 does not have: the pair is 20 fingers a
   side there, drain and source come in either order, and each poly resistor is a chain of
   segments. noise1 now finds the pair and ota1's devices by their nets in the netlist that
   signoff gives it. Counting every device of integ1 as ota1's would have let the 1 Mohm
   input resistors in (8 % each at 1 Hz), so ota1's devices are those on ota1's own nets.

Offset bench stopped on a time step too small
   The offset bench held CM_IN at CM_REF for its operating point, which put ota1's output
   common mode anywhere from 0.13 to 1.8 V depending on the sample. In the transient the
   virtual grounds followed the common mode through Cint down to about -0.1 V, and two of
   40 samples stopped with a time step too small at a P1 edge, so sigma Vos was not
   measured in CI. A first operating point now closes CM_IN on the refresh capacitors'
   charge balance (limited to VDD/4 either side), the final CM_IN comes from one
   operating point that closes it on the settled common mode, and the step limit is
   50 ns. All 40 samples run, in 5.2 CPU-minutes instead of 12.8, and 21 samples that ran
   both ways moved by at most 0.45 uV.

Offset bench settled in a false state
   With the bench's DC feedback referred to VCMI, which sits behind 191 kohm, one mismatch
   sample settled with the virtual grounds at -0.83 V. The feedback is now referred to the
   ideal source, and 1 kH inductors replace 1 MH ones, which stopped the transient of
   three of 40 samples at its start.

Phase margin on the corrected extraction
   With the MIM overlap removed and at the new operating point (VCMI 0.50 V, chopper gate
   1.4 V), loop1 had 55.8 deg at ss, 125 C and integ1_loop 55.5 deg at ss, -40 C with a
   common-mode margin of 50.0 deg, against 62 and 50 deg. Larger Miller capacitors and a
   longer zero resistor won the margin back without current. Each trial ran on the
   extracted netlist with the changed devices (signoff sim):

   ===================  =================  =======================  =================
   Miller unit, zero    loop1 ss, 125 C    integ1_loop ss, 125 C    loop1 ff, -40 C
   ===================  =================  =======================  =================
   25 um, 2.5 kohm      55.8 deg           not run                  82.3 deg
   25 um, 4.0 kohm      62.3 deg           not run                  not run
   29 um, 2.5 kohm      69.0 deg           61.5 deg                 96.6 deg
   29 um, 3.0 kohm      not run            64.8 deg                 80.2 deg
   29 um, 3.5 kohm      75.6 deg           67.6 deg                 65.3 deg
   29 um, 3.2 kohm      74.2 deg           66.4 deg                 72.2 deg
   ===================  =================  =======================  =================

   The zero gains phase at the slow corner, but past about 3.2 kohm it lifts the loop gain
   round the crossover at ff, -40 C, where the crossover moved from 28 to 47 MHz. The last
   row is drawn: two 29 um units (3.4 pF) and 3.2 kohm a side. On its extraction every
   corner at both temperature ends gives loop1 at least 72.2 deg, integ1_loop at least
   66.4 deg, both common-mode loops at least 60.1 deg and a unity-gain frequency of at
   least 14.0 MHz. Start-up takes 46 us at ss, and headroom over 40 samples at ss is
   155 mV.

Offset bench stopped on IB at a clock edge
   After the Miller capacitors, the MIM correction and the new VCMI, three to four of 40
   samples of offset1 stopped on a time step too small at IB at a CMFB_P1 edge, under the
   ngspice settings that signoff uses (ngbehavior hsa). Other samples failed with the old
   ota1 and with the uncorrected netlist, so the bench, not the block, was at fault. offset1
   now integrates by gear. Two samples that ran both ways moved by under 0.1 uV, and all 40
   run: sigma Vos is 0.567 mV at tt (offset1, integ1 extracted).

First integrator at the rail's VCMI
   loop1, startup_integ1, headroom and offset1 take VCMI, the chopper's gate, IB1, IB2 and
   VCM2 from the bias and rail blocks, fed by an ideal 5 uA IBIAS, in place of VCMI at
   0.50 V behind 191 kohm and the gate at 1.4 V. The bridge's drives stay at 0.7 V. The
   rows were run with signoff sim on integ1 extracted and the other blocks' schematics,
   loop1 at both temperature ends:

   ===============  ====================  =======================  ========================
   Bench            Row                   Least figure             Corner
   ===============  ====================  =======================  ========================
   loop1            pm, pm_drawn          68.9 deg                 ff, -40 C
   loop1            cm1_pm, cm1_pm_drawn  60.1 deg                 ss, 125 C
   loop1            ugb, ugb_budget       15.4 MHz                 ss, 125 C
   startup_integ1   startup               36 us                    ss
   headroom         headroom              131.0 mV of 40 samples   ss, -40 C
   headroom         test_swing            424.9 mV of 40 samples   ss, -40 C
   offset1          ota1_sigma_vos        0.618 mV sigma of 40     tt
   ===============  ====================  =======================  ========================

   In loop1 VCMI is 0.364 V at ss, -40 C, 0.433 V at ss, 125 C, 0.466 and 0.544 V at tt and
   0.578 and 0.645 V at ff, with ota1's output common mode between 0.560 and 0.976 V.
   Headroom fell from 155 mV with the ideal VCMI, and the offset's sigma rose from 0.567 mV,
   which still misses the 0.5 mV stretch row. Mismatch in the bias and rail blocks spreads VCMI
   over 0.465 to 0.534 V at tt in offset1.

Offset bench settled in a false state at the rail's VCMI
   With the bench's DC feedback referred to a buffered copy of the rail's VCMI, sample 24 at
   tt closed its last operating point with VCMI at -0.75 V and VDRV at 0.66 V, and read an
   offset of 241.6 mV. The feedback is now referred to an ideal source set to VCMI, first
   from an operating point and then from the settled transient, and a run fails where VCMI
   in the last operating point misses that value by more than 5 mV. Sample 24 then reads
   0.12 mV with VCMI at 0.508 V, and all 40 samples run.

Front end
---------

Chopper and drive followed the supply
   The chopper conducted through its NMOS alone, with a gate drive of about 0.69 VDD,
   and the drive's output devices saw the full supply, so the front end moved the phase
   by 0.016 to 0.025 deg between 1.62 and 1.98 V. The chopper is now four 120 um
   nfet_01v8_lvt switches and the drive about five times wider, which leaves 0.0017 to
   0.0041 deg (supply_shift).

Chopper PMOS halves did nothing
   At VCMI a 24 um pfet_01v8 half measured 8 kohm to 700 Mohm over the corners, and an lvt
   half 1.2 kohm to 8 Mohm, well under 1 % of the NMOS current. With and without them the
   supply shift agreed within 0.0003 deg, and each output already has one NMOS on REF and
   one on REF_B, so the feedthrough cancels without them. They were removed.

Drive leakage at ff, 125 C
   The wider drive's plain pfet_01v8 devices at L = 0.15 um leaked 0.17 uA/um there, and a
   conversion at ff, 125 C took 490 uW. The leakage also made single-point resistance
   readings rise with VDD. The PMOS devices are hvt now, and resistances are taken as the
   difference of two points.

Balanced drive edges raised the supply shift
   Balancing the drive's rise and fall raised the shift at ss, 125 C from 0.0036 to
   0.0052 deg, because the first sizing's timing partly cancelled the resistance term.
   The sizing is judged by the supply_shift bench, not by skew alone.

Bridge without substrate capacitance
   The kit's models give the bridge resistors no capacitance to the substrate. With about
   0.27 pF along each resistor the bridge's phase moves by -1.8 to -2.7 deg, and the ideal
   decoder erred by up to 0.15 deg against x and by 0.16 deg over the capacitor corners.
   The cell now has segmented lines and the decoder models the same shares.

A sign check broke the decoder's search
   A check that the two demodulated charges have opposite signs, placed in the balance
   function, stopped the decoder's bisection outside the range. It now applies only to
   measured charges.

First integrator followed the supply
   The front_end_supply bench takes the drive chains, the rail, the bridge and the chopper
   through a transient into virtual grounds held at VCMI, and integ1 in place by the bend
   bench's AC method, at 1.62 and 1.98 V. Before the rail, with VCMI at 0.306 VDD and the
   chopper's gate on VDD, it gave 0.0073 deg at tt, -40 C and 0.0147 deg at tt, 125 C, of
   which integ1's input impedance carried 0.0056 and 0.0111 deg. VCMI held at 0.50 V took
   the impedance part at 125 C to 0.0044 deg and left it at 0.0056 deg at -40 C. An ideal
   5 uA in place of the bias block's mirror took it further to 0.0041 and 0.0033 deg, since
   the mirror's drain on IB1 sits a gate-source voltage below VDD. The rest is ota1's tail.
   Between the supply ends at tt, -40 C, IB1 rises by 1.7 % and the tail's fixed part by
   5.6 %, and the pair's gm rises by 5.4 %. The phase error falls by 0.0009 deg
   for each percent of bias, which accounts for the move. cmfb1 refers ota1's output
   common mode to VDD, so it moves from 0.62 to 0.80 V, but holding it at its 1.62 V level
   raised the impedance part to 0.0079 deg, so the common mode's move partly cancels the
   tail's. A repeat at tt, -40 C with a 24 us settling run, six drive periods and
   half the time step moved the figure by 0.00008 deg.

   A trial with an nfet_01v8 cascode of 8/1 um on IB1, its gate on VDRV, took the impedance
   part at tt from 0.0058 to 0.0045 deg at -40 C and from 0.0056 to 0.0047 deg at 125 C
   (bias.spice unchanged). A pfet_01v8 cascode of 216/0.5 um on the tail's fixed part, its
   gate on VCMI, added nothing (0.0045 deg): the common-mode loop sets the tail's total,
   which still rose by 4.3 % between the supply ends, now through its common-mode part.

   With the rail and ota1's 29 um Miller units (integ1 extracted), the row is not met at
   any of its six points: 0.0077 and 0.0041 deg at tt, 0.0054 and 0.0176 deg at ss, 0.0167
   and 0.0043 deg at ff, at -40 and 125 C. The impedance part is 0.0037 to 0.0144 deg, and
   the drive part reaches -0.021 deg at ss, 125 C and -0.019 deg at ff, 125 C, where the
   rail's VCMI and VDRV move with VDD. The phase per percent of IBIAS is 0.0009 to 0.0021
   deg over the same points, more at 125 C, where VCMI follows IBIAS as well.

Input pair's noise share at a low VCMI
   With VCMI held at 0.50 V the input pair carried 46.4 % of ota1's noise power at 1 Hz at
   ff, 1.98 V, 125 C (noise1), against 54.4 % at 0.55 V and 58.1 % at 0.605 V. The push
   sense device of the output stage, 2.6/0.5 um, rose from 2.0 % to 10.7 % of the power.
   The in-place decks now take VCMI from the rail, which gives 0.648 V there and a pair
   share of 60.3 %, so a rail that lowers VCMI at ff, 125 C is checked against noise1.

Bias of ota1 from a constant-gm cell, a trial
   integ1 was biased from a constant-gm cell in place of the bias block's mirror: a
   pfet_01v8_lvt of 130/1 um and four more in parallel at the input pair's current
   density, the four degenerated by 14.8 kohm of res_generic_po, with an nfet_01v8 mirror
   of 8/4 um below them. The pair's gm then follows 1/R of the bridge. The cell gives 4.7
   to 5.2 uA at tt from -40 to 125 C, 5.0 to 5.7 uA at ss and 4.3 to 4.9 uA at ff. In bend,
   with VCMI held at 0.50 V, the departure fell from 0.0018 to 0.0014 deg at tt, from 0.0014
   to 0.0004 deg at ss and from 0.0062 to 0.0046 deg at ff. In front_end_supply at tt the
   phase per percent of IBIAS fell from 0.0009 to 0.00002 deg at -40 C and from 0.0014 to
   0.0003 deg at 125 C, where VCMI still follows IBIAS. The supply move of the impedance
   part rose from 0.0058 to 0.0147 deg at -40 C and from 0.0056 to 0.0120 deg at 125 C,
   because the cell's current moves by 12 % between 1.62 and 1.98 V at -40 C, against
   1.7 % for the mirror. Cascoded nmos mirrors left 9.5 %, since the drain voltage of the
   degenerated pmos still follows VDD. The cell is not used.

Drive rail from IBIAS and one resistor overran the supply
   A first reference of 1.4 V as IBIAS times a res_high_po string would reach 1.67 V with
   slow transistors, high resistors and 125 C, above a 1.62 V supply: the resistor spreads by
   +14 and -15 % over its corners and by +4.9 and -3.6 % over temperature. VDRV is now VCMI,
   plus 0.35 V across the top of the string, plus the vsg of the follower's lvt sense device.
   At the locked corners it lies between 1.18 V (ss, 125 C) and 1.55 V (ff, -40 C) and
   moves by at most 7.8 mV between 1.62 and 1.98 V (rail_startup).

Chopper gate drive at 125 C
   With 0.25 V across the top of the string the chopper measured 247 ohm at tt, 125 C
   (supply_shift), against 22 ohm at -40 C: the sense device's vsg falls by about 0.2 V
   from -40 to 125 C while VCMI rises by 0.08 V. 0.35 V gives 73 ohm at tt and 97 ohm at ss,
   125 C, but the rail then reaches 1.57 V with slow transistors and high resistors at
   1.62 V and -40 C, where it has no dropout left. A rail whose distance above VCMI does not
   fall with temperature, for example from a replica of the sense device, would meet both.

Reference mirror on VDD moved the rail
   With the string's PMOS mirror on VDD, channel-length modulation moved VDRV by 40 mV and
   VCMI by 22 mV between 1.62 and 1.98 V at tt, and supply_shift rose to 0.0080 deg at tt,
   125 C, with the chopper moving from 42.3 to 37.5 ohm. The mirror now runs from the rail
   itself, and an lvt diode lets it conduct as soon as the follower lifts VDRV at start-up.

Pass gate above the rail at 1.98 V
   The pass device's gate sits a vsg below VDD. With the sense device's drain on that gate,
   it left saturation at 1.98 V and 125 C, and VDRV rose by 100 mV between the supply ends at
   ss, 125 C. The pass device is hvt now, and a 0.2 V shift, 320 kohm carrying 0.63 uA from
   VDD, lies between the sense drain and the pass gate.

Decoupling gate on VSS
   The first bulk decoupling device had its gate and drain swapped in the netlist, so the
   rail had 10 pF alone and rang by 100 mV after each edge. The supply_shift bench then read
   phases that jumped by 0.4 deg from period to period.

No lvt PMOS at 0.15 um
   The kit has no pfet_01v8_lvt model at L = 0.15 um. The drive's output device needs lvt to
   turn on hard from the rail at ss, -40 C, so it is at L = 0.35 um. At 480 um its gate
   took the power at tt, 1.8 V, 27 C from 301.9 to 320.4 uW (conversion, build/rail/conv2),
   and its slow gate edges from the input stage on VDD made the supply shift at ss, -40 C
   0.0129 deg. At 240 um the shift there is 0.0106 deg, and a half or a quarter of the
   width left the rail load unchanged. At ff, 125 C the 240 um devices leak 5.7 uA from the
   rail when idle at 1.62 V.

The bridge's own current on the rail
   With 500 pF behind 150 ohm and a 3.75 uA sense device, the chains on the rail moved the
   phase by 0.022 deg against an ideal rail at tt, -40 C, and by 0.042 deg at tt, 125 C
   (rail bench). With the reference chains on an ideal rail the move stayed at 0.014 deg;
   with the drive chains on one it fell to 0.0003 deg, and a drive output device of a half
   or a quarter of its width changed nothing. The bridge's own current, drawn through the
   follower's output impedance at 1 to 3 MHz, sets it, and doubling the bulk capacitance
   took it only from 0.022 to 0.021 deg. The sense device now carries 5 uA in weak
   inversion above a long sink, and the reference currents run through the pass device,
   which keeps its gm up at light load. The follower's output is inductive above about
   1 MHz, so the move then depends on the bulk decoupling and its damping, with opposite
   signs at the hot and cold corners: at ff, 125 C it went from -0.014 to +0.019 deg
   between 105 and 84 pF. The bulk capacitance and the damping resistor were set with the
   rail bench at all six points; with the final rail the largest move is 0.0091 deg at ff,
   -40 C (rail bench runs under build/rail).

Ripple at 4 MHz at ff, 125 C
   With a 30 um pass device, 1 mV of ripple at 4 MHz moved the phase by 0.00101 deg at ff,
   125 C. 0.2 pF from the pass gate to VDD took that to 0.00002 deg but made the rail ring,
   with 0.19 deg of rail load, and 5 pF more of MIM on the rail left it unchanged. A 36 um
   pass device gave 0.00097 deg, and the final rail 0.00084 deg. The bench uses 5 mV of
   ripple: at tt, -40 C the phase per mV at 2 MHz is 0.00036, 0.00039 and 0.00044 deg with
   2.5, 5 and 10 mV, so 10 mV is no longer linear, and 2.5 mV brings the move within a few
   times the run-to-run scatter of about 0.0004 deg.

Supply shift at ss with the rail
   With the rail, the chopper's and drive's resistances move by at most 5 and 1.4 ohm
   between 1.62 and 1.98 V, yet supply_shift gives 0.0106 deg at ss, -40 C and 0.026 deg at
   ss, 125 C, against 0.0044 to 0.0092 deg at tt and ff. At ss, 125 C the chopper sits at
   97 ohm, where its few millivolts of gate drive that still follow VDD matter. At -40 C the
   rest comes from the output stage's gate, which the input stage swings from VDD: the output
   devices turn on and off at levels fixed by the rail, so the fall of the gate from VDD
   reaches them later at 1.98 V. The input stage moved onto the rail, with an lvt PMOS of
   L = 0.35 um, gave 0.0175 and 0.0060 deg at ss and was not kept.

What moves the phase at ss with the rail
   The supply_shift deck was run with ngspice under build/rail2/exp, schematic, at ss. With
   VDRV and VCMI from ideal sources at the same level at both supplies the move is 0.0038 deg
   at -40 C and 0.0015 deg at 125 C. With the rail and the bias block on a fixed 1.8 V and
   only the chains' input stages at 1.62 and 1.98 V it is 0.0060 deg at -40 C. The rest is
   the rail. In an operating point VDRV rises by 3.7 mV at -40 C and 6.1 mV at 125 C between
   the supply ends: the sense device's drain follows the pass gate, and so VDD, by 0.36 V,
   and its drain-induced barrier lowering moves its vsg. At 125 C the chopper's gate drive
   takes this to about 0.004 deg per mV of VDRV.

Supply shift at ss, trials on the rail
   Each trial below is a supply_shift deck at ss, schematic, at -40 and 125 C; none was kept.

   ===============================================================  ========  ========
   Trial                                                            -40 C     125 C
   ===============================================================  ========  ========
   rail as committed                                                0.0106    0.026
   lvt cascode of 30/1 um on the sense drain, gate 0.1 V over VCMI  0.026     0.0062
   the same cascode with a 0.2 V shift                              0.0162    0.059
   the same cascode with a 0.25 V shift                             0.0144    0.025
   the same cascode with a 0.35 V shift                             0.0154    0.018
   cascode gate on VCMI, 0.3 V shift                                0.0229
   cascode gate node decoupled by one MIM unit                      0.0262
   cascode, input stage on the rail (lvt, L = 0.35 um)              0.0214    0.0249
   sense device 120/4 um, no cascode                                0.019     0.032
   sense device 240/8 um, no cascode                                0.39      0.51
   ===============================================================  ========  ========

   The cascode's first trial had a 0.3 V shift and ran through signoff (build/rail2/ssh1_ss_m40
   and ssh1_ss_125). It takes VDRV's line move at ss, 125 C from 6.1 to 2.6 mV, but at -40 C it
   raised the move that the rail's response to the chains' edges makes at the two supplies,
   and at 125 C it leaves saturation at 1.98 V unless the shift reaches 0.3 V. The 240/8 um
   sense device couples the reference node to the rail through its gate and the follower
   rings. The move with the rail depends on the follower's dynamics more than on its level,
   so the row stays missed at ss. With the rail current's change below it gives 0.0105 deg at
   -40 C and 0.025 deg at 125 C (build/rail2/ssh_ss), 0.0092 and 0.0044 deg at tt and 0.0002
   and 0.0037 deg at ff (ssh_tt, ssh_ff).

Rail current over 10 uA
   The rail drew 9.80 to 10.19 uA. The shift's PMOS mirror now takes half its reference,
   0.31 uA, and gives 0.63 uA to the shift as before through a second device in parallel.
   The rail then draws 9.60 to 9.95 uA, the most at ff, 125 C (rail_startup, schematic, runs
   under build/rail2/start_tt, start_ss and start_ff), and start-up takes at most 33.4 us.
   The rail bench gives at most 0.00086 deg/mV of ripple and 0.0084 deg of rail load, both at
   ff (runs under build/rail2/railk_tt, railk_ss and railk_ff), within 0.0007 deg of the
   figures before the change. A conversion at tt, 1.8 V, 27 C takes 317.8 uW, with a phase
   error of 0.164 deg and 0.00035 deg of agreement with the model (conversion, integ1
   extracted, build/rail2/conv).

Shorter rail bench runs, trials
   The rail bench takes 18 copies of the path through 5.5 drive periods and an ideal-rail deck
   of two, about 100 to 120 CPU-s a point. The trials below were run with the rail of the note
   above (schematic, runs under build/rail2) and none was kept.

   ==========================================================  =========================================
   Trial                                                        Result
   ==========================================================  =========================================
   every deck settled two periods instead of four               tt, -40 C: 71 against 101 CPU-s, figures
                                                                within 0.00001 deg/mV and 0.00001 deg;
                                                                ff, 125 C: the load still moved
                                                                0.00056 deg a period
   ripple deck at two periods, the quiet and ideal copies       76 to 85 CPU-s a point; ff, -40 C: the
   together in a load deck at four                              1 MHz move still changed by 0.00021 deg
                                                                a period
   ripple deck at three periods and a 10 ns step                ff, -40 C: 0.00033 deg a period
   every deck at a 10 ns step, two periods                      tt, -40 C: 51 CPU-s, but the rail load
                                                                moved from 0.0063 to 0.0055 deg
   every deck at one period                                     tt, -40 C: the 1 MHz move still changed
                                                                by 0.0006 deg a period
   ==========================================================  =========================================

   At ff, -40 C the quiet copies' phase still falls from -8.98 to -9.51 deg over the first four
   periods, as VCMI settles behind 200 kohm and 10 pF, and each move is a small difference of
   two such drifting phases, so the bench keeps four periods. Starting every copy from the node
   voltages of a settled quiet pair would remove that drift and is the way to a shorter run.

Rail start-up deck without the corner's supply
   The rail_startup deck ramped two copies to 1.62 and 1.98 V and never used the corner's
   supply, so signoff refused its three rows as an error and the whole configuration
   failed in CI. A third copy now ramps to the corner's supply, and the start-up and the
   rail's current are taken over all three copies; the line move stays between 1.62 and
   1.98 V.

The former rail's loop, measured
   The rail_loop bench opens the rail's loop at the pass gate by Tian's method, with the
   bias block, the four chains idle, the bridge and the chopper on the rail, once idle and
   once with a 20 uA draw for the chains' average, and takes the output impedance with the
   loop closed and a 1 pC edge (2 mA for 0.5 ns). The rail's core is its own subcircuit,
   rail_core, with the pass gate on a port, and the rail joins the two ends. For the
   follower with 10 pF on VDRV and 92 pF behind 210 ohm (schematic, runs under
   build/h1/o_loop_tt, o_loop_ss and o_loop_ff) the figures at the six points were:

   ===========================  ================
   Figure                       -40 and 125 C
   ===========================  ================
   phase margin, 20 uA draw     16.8 to 19.2 deg
   phase margin, idle           20.6 to 24.7 deg
   loop crossing                6.2 to 8.6 MHz
   impedance at 1 MHz           109 to 202 ohm
   impedance at 3 MHz           342 to 888 ohm
   peak above 1 MHz over 1 MHz  15.2 to 23.7
   droop from a 1 pC edge       69 to 82 mV
   ===========================  ================

   The chopper measures 13.6, 15.7 and 11.4 ohm at -40 C and 73.4, 96.9 and 56.8 ohm at
   125 C at tt, ss and ff, the larger of the two supply ends (supply_shift, runs under
   build/h1/o_shift_tt, o_shift_ss and o_shift_ff). The rail_pm, rail_peak_ratio and
   chopper_ohm rows were missed with that rail.

A replica gate drive on a slow rail, a trial
   A rail was built in which a differential pair holds a node a res_high_po drop below
   VDRV on the gate of a diode-connected nfet_01v8_lvt of L = 0.15 um whose source is on
   VCMI, so that VDRV - VCMI is the drop plus the replica's vgs. VCMI's 2 uA comes from a
   PMOS mirror on VDRV, 4000 units of 10 x 10 um nfet_01v8 gate (about 2.7 nF) sit on VDRV
   as the dominant pole, the pass gate has 450 kohm and 5 pF in series to VDD, and the
   chopper's switches are 200 um. The candidate netlist is build/h1/rail_candidate.spice,
   whose 5 pF is still an ideal capacitor in place of four MIM units, and the chopper
   change build/h1/chopper_200um.diff (schematic). With 24 um of plain pfet_01v8 as the
   pass device, 3 uA in the pair and no VCMI capacitor (runs under build/h1/v25_start_*
   and v25_loop_*), the rail_loop bench gave 46.8 to 76.5 deg of margin (the least idle at
   ss, 125 C, 69 to 76.5 deg with the draw), a peak ratio of 0.89 to 0.90, 54 to 57 ohm at
   1 MHz, 18 ohm at 3 MHz and 0.32 mV of droop, and rail_startup gave 17.8 to 25.2 us, 7.8
   to 9.8 uA and at most 14.5 mV of line move. VDRV - VCMI lay between 0.86 and 0.93 V,
   and an earlier variant with 0.88 V there measured the chopper at 19.9 ohm at ss, 125 C
   (build/h1/v23_shift_ss125). VCMI read 0.33 to 0.67 V against 0.36 to 0.63 V before,
   lower at -40 C, where the mirror has only the resistor drop of headroom, and higher at
   ff, 125 C.

   The rail was not kept: the rail and supply_shift benches, which start the chains from
   the operating point of an idle rail, do not settle within their four periods. At ss,
   -40 C the rail load still changed by 0.0042 to 0.0059 deg a period
   (build/h1/v29a_rail_ss, v29b_rail_ss) and, in variants without VCMI's capacitor, the
   move of a 1 MHz ripple case by 0.0003 to 0.001 deg (v25_rail_ss, v26a_rail_ss); the
   supply_shift bench's per-copy phase still moved by 0.005 to 0.016 deg a period
   (build/h1/ssx). When the chains start, the pass gate must move by the vsg that the
   average draw needs, 60 mV in weak inversion, and it does so through the series
   capacitor's time constant and through VCMI's 200 kohm, both of microseconds, while the
   loop crosses at only 0.05 to 0.6 MHz with the 3 uA that the current budget leaves for
   it. These runs were made while the chains' input stages sat on the rail (note below),
   when the four chains drew 466 uA from the rail idle at ff, 125 C, so the pass device was
   sized for a pass current from 5 uA idle at ss to 470 uA at ff, 125 C.

   Two changes brought the rail load's drift at ss, -40 C down without reaching the bench's
   0.0001 deg: 1000 units of bulk gate (about 0.7 nF, 218 to 238 ohm at 1 MHz) took it to
   0.00071 deg a period (build/h1/v30_rail_ss), and 0.25 V of drop with a 4 um replica,
   which gives VCMI's mirror more headroom, to 0.00011 deg (build/h1/p31_ss40, a private
   netlist in the rail bench). A longer mirror, 0.35 nF, 1.2 pF of compensation or an 8 um
   replica read 0.00016 to 0.00069 deg (p32_ss40 to p35_ss40). The other five points were
   not run with these variants.

Rail trials that failed
   Each was a schematic run at the points named, none kept; the netlists and runs are under
   build/h1.

   ================================================  =============================================
   Trial                                             Result
   ================================================  =============================================
   the replica itself as the error amplifier,        VCMI's 200 kohm degenerates it below 100 kHz:
   its current mirrored onto the pass gate (t1, v1)  0.4 to 1.4 kohm at 10 kHz, and supply_shift
                                                     at ss, -40 C did not settle
   a cascode on the pass gate's sink, its gate on    no start-up at any corner
   the replica cascode's source (v2, v3)
   start-up device holding the pass gate low         VDRV overshot to 1.76 V at ff, -40 C and was
   until the replica's node rises (v9)               still at 1.69 V after 50 us
   VCMI's current through a copy of the              VCMI moved by 15 mV between the supply ends
   overdrive resistor (op)                           at ff, 125 C, the pair's offset scaled by
                                                     200 kohm over 75 kohm
   compensation resistor from the pass gate to       VDRV moved by 32 mV between idle and a 20 uA
   the pair's diode node, no capacitor (t20)         draw, and no operating point at ff, 125 C
   200 pF in series with the compensation            per-copy phase drift in supply_shift
   resistor (ssx/e200)                               unchanged
   ================================================  =============================================

What moved the phase at ss with the former rail
   The supply_shift deck was rerun with its chains' edges and VDRV saved (schematic, ss, runs
   under build/me/exp). Between 1.62 and 1.98 V at 125 C every chain's falling edge came 80 to
   88 ps earlier and its rising edge 17 to 19 ps earlier, the drive's and the chopper's alike,
   so the skew between the two paths moved by 2 to 8 ps, about 0.001 deg. VDRV rose by 4.6 mV
   on average and dipped by 51 to 53 mV at each edge. With VDRV and VCMI from ideal sources
   at the rail's own levels the same chains moved the phase by 0.0015 deg at 125 C and
   0.0041 deg at -40 C, against 0.025 and 0.0105 deg on the rail, and a chopper of 200 um on
   the same rail left 0.026 and 0.011 deg. The rail's response to the chains' edges, which
   differs between the supply ends, carried the rest, and the chopper's resistance alone
   did not. The supply_shift bench now prints the edge moves, the skew move and VDRV's level
   and dip at each supply end.

Input stages on the rail
   With the chains' input stages on VDRV and ideal sources for VDRV and VCMI, the chains
   moved the phase by 0.0017 instead of 0.0041 deg at ss, -40 C and by 0.0005 instead of
   0.0032 deg at ss, 125 C (build/me/exp). On the rail itself the output stage's 240 um lvt
   PMOS then had its gate only at its source when off, and the four chains drew 466 uA from
   the rail idle at ff, 125 C (rail_startup, build/h1/v18_start_ff), where a gate at VDD
   holds them to 5.7 uA. The input stages stay on VDD.

Rail with its decoupling as the dominant pole
   The follower now has about 4 nF of nfet_01v8 gate (4800 units of 10 x 10 um) on VDRV
   itself, beside the 10 pF of MIM, and 1.3 Mohm of res_high_po from the sense drain to VDD,
   which sets the impedance there and so the loop's crossing. The damping resistor and its
   92 pF are gone. The trials on the way, each with the rail_loop bench at every point and
   the rail bench where named (schematic, runs under build/me):

   ==========================================================  ==========================================
   Trial                                                        Result
   ==========================================================  ==========================================
   differential pair on a replica, 2.7 nF on VDRV, 450 kohm     crossing at 2.6 to 3.3 MHz with a 20 uA
   from the pass gate to VDD, no capacitor (v1)                 draw at -40 C, margin -8.6 and -14.1 deg
   the same with 20 pF of MIM behind the 450 kohm (v2)          margin 58.6 to 85 deg, 54 to 56 ohm at
                                                                1 MHz, but VDRV wandered from 1271 to
                                                                1278 mV over 12 periods at ss, 125 C, and
                                                                supply_shift's copies did not settle
   the follower, 2.7 nF on VDRV, 0.6, 0.9 or 1.3 Mohm from      no loop crossing at ss, -40 C with 0.6
   the pass gate to VDD (v3)                                    and 0.9 Mohm: the resistor's current added
                                                                to the 0.2 V shift and left the sink at
                                                                0.128 V against 0.114 V of vdsat; with
                                                                1.3 Mohm, margin 45 to 88 deg and 65 to
                                                                94 ohm at 1 MHz, but rail_load 0.0103 deg
                                                                at ff, -40 C
   the same, 4 nF (v4)                                          rail_load 0.0047 to 0.0070 deg, but the
                                                                rail bench at ss, -40 C did not settle
                                                                (crossing 0.047 MHz)
   the same, the 1.3 Mohm from the sense drain instead (kept)   the figures below
   ==========================================================  ==========================================

   With the kept rail (runs under build/me/f1_loop, f1_start, f1_shift and v5_rail, at tt, ss
   and ff, -40 and 125 C) the loop's margin is 47.0 to 62.6 deg, least with the draw at ff,
   -40 C, the impedance from 1.05 to 100 MHz stays under 0.92 times its 1 MHz value of 57
   to 64 ohm, supply_shift reads 0.00008 to 0.0043 deg, ripple 0.00011 to 0.00021 deg/mV,
   rail_load 0.0047 to 0.0085 deg, start-up 22.5 to 39.1 us, the rail's current 9.60 to
   9.89 uA and its line move 3.8 to 8.2 mV. The chopper is unchanged and still measures 57 to
   107 ohm at 125 C.

   supply_shift keeps six periods of settling instead of four: with the stiff rail the shift
   at ss, 125 C still changed by 0.00013 deg between the fourth and fifth period. The
   rail_startup deck now takes its final values at 95 to 100 us and the current at 90 to
   100 us. With 4 nF on VDRV the rail follows VCMI, which settles behind 200 kohm, 10 pF and
   the bridge's capacitors with a time constant of about 9 us at ff, 125 C, and at 40 to
   50 us the rail was still charging its decoupling with 2.9 uA, which read as 12.7 uA of
   current; at 140 to 150 us the same run reads 9.88 uA (build/me/v5_start_ff).

Replica gate drive on the follower, trials
   Each trial held VDRV at VCMI plus the vgs of a diode-connected nfet_01v8_lvt of 0.42/0.15
   um with its source on VCMI plus a res_high_po drop, with the sense device's vsg cancelled
   by a diode-connected pfet_01v8_lvt at its current density hanging below the string's top.
   That top sits at the rail's own level, so its current came from VDD through the shift's
   mirror. Schematic, all six points, runs under build/me; none was kept.

   ==========================================================  ==========================================
   Trial                                                        Result
   ==========================================================  ==========================================
   mirrors of 1 um wide devices for 0.63 uA, 200 um chopper     5.9 to 14.7 ohm at 0.8 Mohm of drop
   (v6)                                                         resistor, but the narrow mirrors gave 60 %
                                                                of their ratios: VCMI 0.287 V at ss,
                                                                -40 C, and VDRV 1.58 V at ff, 125 C with
                                                                0.33 Mohm
   the string's current as the difference of two matched       7.0 to 20.0 ohm, but VDRV 1.34 to 1.73 V,
   legs, 1.2 Mohm, 200 um chopper (v7)                          with no dropout at 1.62 V at ff
   the same, 0.75 Mohm, 240 um chopper (v7c)                    7.4 to 25.2 ohm and VDRV 1.26 to 1.54 V,
                                                                but rail_line 18 to 86 mV and the rail's
                                                                current 10.2 to 10.7 uA: the string's
                                                                current followed VDD through the
                                                                mirrors' channel-length modulation
   ==========================================================  ==========================================

   The chopper's resistance over temperature no longer sets supply_shift on the stiff rail
   (0.0011 deg at ss, 125 C with 107 ohm), so chopper_ohm stands in signoff/pending. A
   string whose current does not come from VDD, or a drop in the sense branch that gives the
   string's mirror on VDRV its headroom, is the next step.

Layout of the first integrator
------------------------------

Tap rings at full contact coverage
   Generated tap rings with contacts on all four sides at full coverage failed contact
   spacing at the corners. They are drawn at 80 % and covered in first metal.

Trial instances left their wires
   Deleting a trial resistor instance left its painted wires behind, which shorted OTA_P
   and CM_IN to VSS. Ring sizes are now probed by procedures that paint nothing.

Clash check missed a narrow spine
   Clash checks by centre distance missed a 300 nm spine beside a riser, which shorted
   comp_p to first_mean. The check now uses the widest wire's spacing.

Via on a MIM top plate
   Magic refuses a via on a MIM top plate over its own contact. Fourth-metal tabs reach
   into the gaps between rows, alternating between the P and N plates.

Via stack on a dummy's plate
   The VSS via stack of the dummy ring landed on a dummy's plate contact (KLayout via3.1)
   and was moved above the ring.

Port label off its track
   The VG_P label sat off its track, so LVS split VG_P. Labels now sit at the start of
   their tracks.

Planted fault became a short
   With the follower's output pin at the height of the well strap, the planted fault gave
   a BUF_N to VDD short rather than a body error. The pin sits 1.5 um above the strap.

Quads tied to VSS through the substrate
   The upper rows of the crossed quads reached VSS only through the substrate, which LVS
   rejects. Both rows' rings are joined in first metal.

Clock track beside CM_IN
   A CMFB_P1 track ran beside CM_IN for about 300 um (26 fF). Each P1 edge kicked the
   follower outputs, the common-mode ripple rose to 32 to 34 mV and headroom fell to
   98.7 mV, under its 100 mV row. Clock and reset tracks now run above VDD, and the ripple
   is 10 to 13 mV.

Bottom-plate lines side by side
   Bottom-plate lines of both sides running next to each other gave 288 fF between INT_P
   and INT_N. One line a gap brings it to 106 fF and gains about 2 deg of margin at ss,
   125 C.

Fifth-metal columns too close
   Two fifth-metal columns 1.475 um apart broke the 1.6 um rule and were respaced.

Phase margin lost to the drawn block
   The extracted loop has about 20 deg less margin than the schematic (57.7 deg at ss,
   125 C against 73.6 deg). About half is Cint's bottom plates on INT, 0.55 pF to the
   substrate a side, and the rest the first-stage nodes' wiring. The row is met; more
   compensation in ota1 or Cint's bottom plates on the virtual grounds would win it back.

MIM overlap counted by the extraction
   The kit's Magic tech file orders the MIM plane after every metal, so Magic counts the
   top plate's fourth metal over the third-metal bottom plate of each cap_mim_m3_1, where
   the MIM lies between the two in silicon. One 29.73 um unit extracted alone had 77.6 fF
   between its plates beside the device, and 3.6 fF with a copy of the tech file that puts
   the MIM plane between the two metals. In integ1 this put 2.07 pF across each Cint and
   105 fF across each side's Miller capacitors, about 4 % of every MIM, and hid about 2 deg
   of phase margin. make extract now removes it (nosphase.extraction) by the tech file's own
   rules: 84.03 aF/um2 over the top plate's fourth metal, which the generator draws 0.195 um
   inside the MIM on every side, and 14.22 aF/um of that metal's edge, the share of the
   70.52 aF/um fringe rule that Magic's arctangent fringe model gives the 0.195 um band out
   to the MIM's edge. The unit's coupling then falls to 3.6 fF, as with the corrected plane
   order, and a 10 um unit agrees with that extraction within 1 aF. Both configurations
   simulate the corrected netlist, which keeps 52 % of Magic's capacitance.
   signoff extract checks the netlist that a configuration names for a cell, which does not
   exist before the extraction, so make extract extracts through layout/extract.toml, which
   names none.

Bend bench lost its balance search on the drawn block
   The bend bench started each temperature from a charge-balance search that read the
   replica follower's output as xdut.xcmfb.low_ref, a name that the flat extracted integ1
   does not have (xcmfb_low_ref). The search ran blind, and the common mode still moved
   by 66 mV over the last 2 us of a settling run. The bench now finds the net under either
   name in the netlist, and the drift is 0.1 mV again.

CM_IN searches took most of the bend bench's time
   Each temperature of bend bisected CM_IN over the whole supply twice, 60 operating
   points that took about 90 % of the run, against 8 % for the 16 us transient and 1.5 %
   for the AC. The bisection kept CM_IN in a shell variable, which holds six digits, so
   halvings past about the twentieth changed nothing, and noise1's operating point missed
   the settled common mode by 68 uV. The search now keeps its state in vectors, steps out
   from the previous temperature's CM_IN until the miss changes sign and closes on a
   10 uV miss by regula falsi, in about eight operating points a temperature. It quits
   ngspice with an error when it does not converge in 40. At tt (integ1 extracted) bend
   fell from 454 to 131 CPU-s with no figure moved by more than 1e-6 deg, and noise1
   from 35 to 27 CPU-s with its pair share unchanged at 60.926 %.

Start-up band broken by the switching ripple
   On the extracted integ1 at ff, 125 C the common-mode feedback's ripple carries the
   outputs' common mode more than 20 mV from its mean at every P1 edge, so the start-up
   bench never saw the band held. Start-up is now judged on the mean common mode of each
   2 us period, which leaves out the ripple but still catches any slower limit cycle.

Start-up too slow at the slow, high-capacitance crossing
   At slow transistors with high resistors and capacitors, 1.62 V and -40 C, the first
   integrator's common mode settles 72 us after release, against 64 us for the locked
   corners' row (48 us at ss). The larger Cint and cmfb1's refresh capacitors, an eighth
   of its sense capacitors, slow the common-mode loop. It is listed in signoff/pending and
   not mended yet.

Start-up at the slow crossing held by the virtual grounds
   A waveform of startup_integ1 at the slow crossing (ss, high resistors and capacitors,
   1.62 V, -40 C, integ1 extracted with the 29 um Miller units) shows the cause. Reset ends
   with the virtual grounds still at 1.44 V, since VCMI pulls them through its 191 kohm
   while the outputs hold Cint's other plate at VDD. ota1's PMOS pair is off there, so the
   outputs stay at VDD until the 1 Mohm input resistors bring the virtual grounds to about
   0.96 V, 64 us after release, and the common mode then settles within 6 us. That time
   constant is Rb times Cint, which the high resistors and capacitors both lengthen, whereas
   the refresh and sense capacitors of cmfb1 scale together. Three trials, each on the
   extracted netlist with the changed devices:

   =======================================================  =====================  =======
   Trial                                                    slow crossing          ss
   =======================================================  =====================  =======
   as drawn                                                 70 us                  46 us
   cmfb1 refresh capacitors of 11 um (0.25 pF)              68 us                  not run
   NMOS of 0.42/1 um pulling each output to VSS in reset    at VDD after 90 us     62 us
   PMOS of 4/0.35 um cutting each output source in reset    0.86 V after 90 us     52 us
   =======================================================  =====================  =======

   None reaches 64 us, and none was kept. With VCMI from the rail in place of the ideal
   0.50 V, the same bench at the slow crossing holds the outputs at VDD for 80 us and settles
   near 82 us, so its 90 us run ends before the band has held for five periods. A reset long enough for VCMI to bring the virtual
   grounds down, such as the wake-up count that the power-down mode adds, or a VCMI of
   lower impedance during reset, removes the cause.

Conversion CPU on the extracted block
   Magic writes each finger as a device, 166 transistors in integ1 against 73 in its
   schematic, and a conversion took 1,284 s of CPU on a loaded machine. Merging the
   parallel fingers (nosphase.extraction, make extract) gives 65 devices and halved the
   time of a 60 us trial, with loop1 within 0.15 deg of the unmerged netlist. A whole
   conversion still takes about 12 minutes of CPU when CI runs eight at once, against
   about 6.5 minutes for the schematic under the same load. KLU, a looser reltol and at
   most six simulations at once brought the whole CI back under 180 CPU-minutes; the
   README keeps the one record of CI's CPU, bench by bench.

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

Loop gain under mismatch measured at a railed output
   integ2's network has no DC feedback, so under mismatch the operating point of loop2
   put the outputs 1.1 V apart and every sample failed its check. loop2 now searches a
   source in series with one input for a balanced output before it measures. The search
   steps a source of its own near zero, because a value printed near 1.2 V keeps too few
   digits for the amplifier's gain of about 1600, and each AC plot is named as it is made
   rather than counted.

Output common mode beyond 10 mV under mismatch
   Over 40 samples at ss the output common mode of integ2 lies up to 18.5 mV from its
   reference, from the offset of the sensing pair. The 10 mV bound is now a row of its own
   (cm2_error, nominal) and the bench's own check stops only a wrong operating point
   (30 mV). The spread under mismatch is recorded in runs/mismatch_ss.txt.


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

Reset switches off near mid-supply
   integ2's reset switches were a plain nfet_01v8 and pfet_01v8 of 1/0.5 um. With the
   virtual grounds near 1 V at 1.62 V neither device had gate drive left, and at ss,
   -40 C they measured 3 to 10 Mohm, so C2 (5 pF) took tens of microseconds to
   discharge. In the integ2_reset bench at ss, 1.62 V, -40 C the old switches left C2
   short of its reset level after 6 us. They are now lvt devices, an nfet of 2/0.15 um
   and a pfet of 4/0.35 um, which measure 6.3 kohm at most at ss, -40 C, and C2 comes
   within 1 % in 16 to 126 ns over the three corners and both temperature ends
   (integ2_reset, schematic). loop2 keeps 62.6 deg of phase margin at ss, -40 C.

Loop2 could not find integ2_amplifier
   signoff only brings in subcircuits of listed cells, so integ2_amplifier and
   integ2_network are listed as cells of their own for the loop2 bench.

Comparator and bias
-------------------

Comparator hysteresis
   A slow ramp on the comparator's input shows it deciding high only above +1.07 mV and
   low only below -1.07 mV at tt (comparator_offset bench), a memory of about 2 mV from
   one decision to the next. The alternating +-1 mV steps of comparator_dev did not show
   it. The second-order loop takes it as a small error at the second integrator's
   output, and it is left as it is.


Comparator missed +-1 mV
   The NAND latch loaded the decision nodes directly, and its state-dependent gate
   capacitance gave several millivolts of hysteresis. Two inverters now sit between
   each decision node and the latch.

Comparator idle current of 1.8 uA at ff, 125 C
   Each 0.15 um pfet_01v8 leaked about 0.2 uA. Every PMOS, the tail and the latch NMOS
   are now 0.3 um long, which leaves about 5 nA.

Bias mirror 7 % high
   At a 1.6 V drain with L = 2 um the mirrors ran 7 % high. L = 4 um gives 3.4 %.

Model
-----

Offset charge lost at a change of reference
   The model first took ota1's offset current from the steady-state square wave of the
   chopper's present reference. Where the reference changed, a low phase longer than the
   old wave was cut short, and a 2 mV offset moved the phase 16 % less than a hand
   calculation of the same steady state. A low phase that outlasts its wave is now
   counted at the next rising edge with the next wave, and the model meets the hand
   calculation within 3 %.

Offset carried through the switched admittance alone
   With only the Cp arms, a 2 mV offset moved the model's phase by 0.122 deg at x = 1,
   against 0.151 deg in the transistor record (runs/offset_2mv.txt). The 1 Mohm input
   resistors sit after the chopper and carry the offset into the integrator as a steady
   current. The model now has them too and gives 0.137 deg.

Odd harmonics in the resolution estimate
   The plan added ota1's white noise at the odd harmonics through Cp, weighted 1/k^2. The
   chopper acts on ota1's noise twice, once at the virtual ground and once through Cp's
   current, so noise at an odd harmonic never reaches DC, and the sum grew with the
   number of harmonics taken because Re Y rises with k. The estimate takes the even
   harmonics instead, each folded with its own weight.

Time step of the conversion
   A 20 ns limit on the conversion's time step, against 10 ns, moved the state-corrected
   phase by 0.015 deg at tt, a third of the agreement row. The limit stays at 10 ns. A
   relative tolerance of 2e-3 instead of 1e-3 moved it by 0.0001 deg and saves a tenth of
   the time points. KLU took 13 % less CPU than the default solver in two runs made side
   by side at tt. The conversion uses both.

Model apart from the transistors since the rail
   With the drive chains and the chopper's gates on the rail, the agreement row's worst
   rose from 0.0084 to 0.0185 deg (ff, 125 C), and tt, 125 C read 0.0158 deg. The model's
   drive was a square wave through a static resistance measured against an ideal buffered
   VDRV, its chopper a static resistance, and its delays came from the first transient
   period, so what the rail does to the drive under the bridge's own current and to the
   chopper's gates at the edges was in neither. The block simulations now also run the
   bias, the rail, the four chains, the bridge and the chopper as in the modulator, into
   virtual grounds held at VCMI, with phi0 and phi1 side by side. The share of periods on
   phi1 that balances their charges is compared with the share that the model's own
   equations give with the static parameters, and the difference becomes ``drive_lag``,
   a delay of the drive against the references on top of the static delays. A delay keeps
   the model's bridge equations as they are and may take either sign, where a drive
   resistance could not fall below zero. The model bench runs it at each supply and at
   -40, 27, 105 and 125 C and takes the cubic through them at its other temperatures; the
   conversion runs it at its own point.

   Agreement against the same transistor runs (integ1 extracted, the other blocks
   schematic), with the model's parameters from that run's own netlist:

   =========  ==========  =======  ==========  ==========  ==================
   Point      Rail        Lag      Static      With lag    Run in build/h2
   =========  ==========  =======  ==========  ==========  ==================
   ff, 125 C  first       43.6 ps  0.0185 deg  0.0097 deg  conv_ff125_final
   tt, 125 C  first       37.3 ps  0.0158 deg  0.0097 deg  conv_tt125_final
   ff, -40 C  first       41.4 ps  0.0153 deg  0.0080 deg  conv_ffm40_final
   ff, 125 C  trial       84.4 ps  0.0260 deg  0.0094 deg  conv_ff125
   tt, 125 C  trial       65.6 ps  0.0169 deg  0.0061 deg  conv_tt125
   ss, 125 C  trial       130 ps   0.0225 deg  0.0050 deg  conv_ss125_final
   =========  ==========  =======  ==========  ==========  ==================

   The first rail's runs have the chains' input stages on VDD. The trial rails are two
   states of the rail's redesign, with the input stages on the rail, each kept in its run
   folder's netlist. The static column is the same model with ``drive_lag`` at zero, run
   beside it under build/h2/trial, and equals the agreement row before this change. All
   six remaining differences have one sign: the model reads 0.005 to 0.0097 deg above
   the transistors. A trial conversion at ff, 125 C on the first rail with a 5 ns step in
   place of 10 ns moved the transistors' corrected phase by -0.0031 deg, away from the
   model (build/h2/conv_ff125_step5), so the conversion's own step does not account for
   that rest; the virtual grounds, held ideally in the rail runs, are the next suspect.

   The lag also carries the rail's supply dependence into the model bench. On
   the first rail at tt it runs from -4.6 ps at 1.62 V to 58.4 ps at 1.98 V (-40 C),
   0.011 deg across the supply, and trim_error_c rose from 0.125 to 0.295 C
   (model_tt_norail and model_tt_final, model). On the stiff rail the lag at tt runs from
   36.4 ps at 1.62 V to 54.9 ps at 1.98 V at -40 C and from 65.0 to 71.9 ps at 125 C, and
   trim_error_c is 0.147 C (build/me/final/model_tt).

Settled start of the rail runs
   From an operating point with the drive static, the front end's phase settled by a
   factor of about 0.18 a period and needed six periods for 0.0001 deg. Each run now
   starts from the bridge's periodic steady state, worked out from its element values at
   every odd harmonic and set by .ic on the operating point's own VDRV and VCMI
   (alterparam, then reset). Levels taken from the cheap deck instead missed VCMI by 3 mV
   at ff, 125 C, where the chopper's junctions leak 5 nA into each held ground, and the
   held nets pulled VCMI's 200 kohm to them, which left a tail of about 6 us. The rail
   also carries the chains' mean current from the cheap deck's period until their first
   edge, since one trial rail otherwise drooped over a dozen periods and moved the phase
   by 0.035 deg on the way. Two windows then agree within 0.0002 to 0.001 deg on the
   first rail and the second is taken.

Time step of the rail runs
   At the cheap deck's 5 ns step and relative tolerance of 1e-3 the front end's phase sat
   0.0017 to 0.0027 deg above a run at 0.5 ns and 1e-4 (11 ps of lag at ff, 125 C). A
   2.5 ns step at 2e-4 comes within 0.0004 deg. Gear integration settled more smoothly
   but sat 0.006 deg off at 2.5 ns and 0.02 deg off at 5 ns. At tt, 1.8 V, 105 C the
   chopper's charge into the held grounds jumped once in the first periods at 2.5 ns
   (0.006 deg in the second window, none at 2 or 0.5 ns), so a run whose two windows
   differ by more than 0.001 deg is repeated with six and judged on the last two.

Slow or unsettled rails
   With the chains' input stages on the first rail (d959a54, since reverted), the front
   end at tt, 1.62 V, -40 C had no periodic state: VDRV rang by 113 mV in the quiet half
   periods and the phase moved by up to 0.01 deg from one period to the next. The model
   bench stops there with an error rather than fit a lag to one period. A later trial rail
   settles, but with a slow mode of about 10 us that the mean load does not remove: four
   of the twelve tt runs needed six windows, and the model bench took 203 CPU-s
   (build/h2/model_tt). On the first rail it took 143 CPU-s (model_tt_final) against
   72 CPU-s without the rail runs (model_tt_norail), both on a machine shared with other
   runs; timed alone, the twelve rail runs at tt, one of them repeated, take about
   46 CPU-s. Over its three corners the model bench makes 28 rail runs of about 3 CPU-s
   each (ss and ff simulate two supplies), about 1.5 CPU-minutes with a repeat or two, and
   a conversion spends about 3 CPU-s on its one rail run.

Rail runs under mismatch
   The rail runs first held phi0 and phi1 as two copies of the front end side by side, each
   started from the first copy's VDRV and VCMI. Under mismatch the two copies are separate
   draws, so in CI's five mismatch conversions at tt the second copy settled from the
   first's levels and the run still moved by 0.093 deg a period after six periods, and
   convert_mismatch gave no value. With each copy on its own levels the run settled, but
   the phase of two different circuits asked for 4.7 ns of drive lag. One copy now runs on
   phi0 and then, after alterparam and reset, on phi1: sample 1 then gives 91.6 ps and the
   nominal tt run 57.50 ps, against 57.49 ps from the two copies (build/me/mm1, nom1).

Replay of the transistors' selection
   The conversion bench also drives the model with the transistors' own selection from
   reset (``+replay`` in model_tb.sv, ``replay`` in ``nosphase.model.run``) and compares
   the change of charge on Cint over the same 128 counted periods. Each run's change is
   divided by its own charge per period, as the state-corrected estimate does, and mapped
   through the decoder. At tt (build/h3/conv_tt, integ1 extracted, the other blocks
   schematic, the model from block simulations, made while the chains' input stages sat on
   the rail) agreement_replay_deg read 0.0034, 0.0038 and 0.0437 deg at -40, 27 and 125 C,
   equal to agreement_deg in every printed digit, and so it does on the committed circuit:
   0.0083 deg at tt, 27 C, 0.0188 at tt, 125 C, 0.0062 and 0.0081 at ss, 0.0114 and 0.0258
   at ff, -40 and 125 C (runs under build/me/final).

   That follows from the estimate itself. With the steps fitted as class means, the
   state-corrected average equals the mean step with bit 0 over the difference of the two
   mean steps, whatever the sequence. The model's steps are the same in every period of
   a selection (a spread of 3e-14 V), so its estimate is the same for its own sequence
   and for the replayed one. The spread lies in the transistors' steps (0.7 to 1.1 mV a
   period), which the replay leaves as they are.

   Taking the charge difference through the decoder's local slope with the model's charge
   per period reads -0.049, 0.008 and -0.027 deg instead. The model's steps are 25 to 41 %
   larger than the transistors' (its drive swings over vdd), and that scale enters with
   the window's net change of state, which the phase does not see. The bench keeps the
   decoder's map.

   The 0.044 deg at 125 C in that run was not scatter. The transistors' 64-period
   estimates fell steadily from -6.3135 deg (periods 16 to 79) to -6.2514 deg (periods 96
   to 159), so that circuit, whose idle chains drew hundreds of microamperes from the rail
   at 125 C, was still settling in the counted window. At -40 and 27 C the same estimates
   stayed within 0.015 deg of each other with no trend.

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
