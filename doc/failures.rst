.. ----------------------------------------------------------------------------
.. failures.rst : design failures met while building fridtc
.. ----------------------------------------------------------------------------

Design failures
===============

Each failure met while the blocks and the loop were brought up is kept here
with its cause and fix, grouped by block. Every run named was a schematic run.

1. Oscillator
-------------

1.1 Operating point failed at ff, -40 C
   A wide nfet_01v8 at l = 0.15 with vgs = vdd and vds = 0 (an on bank switch)
   made the first Newton pass fail, and dynamic gmin stepping reported a
   failure before source stepping recovered. A single device reproduced it
   (w = 48 at vgs = 1.89 V fails, w = 24 or l = 0.18 passes). Fix: bank
   switches at l = 0.25.

1.2 Tail in triode at ss, 125 C
   The tail node sat at 0.07 V and band 7 drooped to half amplitude. Fix: lvt
   NMOS cross pair and a MIM capacitor on the tail mirror node.

1.3 Varactor centred near vctrl = 0.4 V
   DC-coupled to the tank, the MOS varactor's capacitance step sat at the low
   end of the control range. Fix: AC coupling through MIM capacitors with the
   gates biased near 0.9 vdd.

1.4 Batch run went on past the control block
   Without a final quit, batch ngspice ran an extra operating point after the
   control block, which repeated the warnings of 1.1. The sweep scripts end
   with quit; the sign-off deck does not need it.

2. Output buffer
----------------

2.1 Tank kick collapsed the time step
   An initial condition of 0.2 V across the tank drove 131 mA through the coil
   model, and the run made no progress. Fix: a 1 mA, 100 ps current pulse
   across the tank, which starts the oscillator within about 4 ns.

2.2 Duty offset from the self-bias
   The feedback resistor biases the gate at the mean of the distorted output,
   not at its switching point. With a 2:1 p/n ratio in every stage duty was
   48.2% at tt, and with only the first stage at 3:1 it reached 52.6% at ss and
   lost cycles at 0.2 V swing. Fix: the same 8:3 ratio in every stage.

2.3 Keepers latched
   Keepers of 3/6 um on the first stage outputs latched and cycles were lost.
   Fix: one weak 1/2 um cross-coupled pair on the pre-driver outputs.

3. DTC
------

3.1 Delay depended on the previous code
   Bottom plates of capacitors switched off were left below ground, which gave
   28 ps of delay that depended on the previous code. Fix: bottom-plate clear
   devices driven while the reference is low.

3.2 Charge sharing into the code latch
   A code change while the reference was high shared charge onto the latch
   storage node, and the 255 to 256 step came out 10 ps large. Fix: the clock
   devices placed next to the storage node.

3.3 Light low bits from code-dependent clock load
   The latch clock load on the input depended on the code, so bits 0 to 4 lost
   about 0.6 units each. Fix: separate clock buffers for the latches.

3.4 Bit weights not proportional
   Clear devices and minimum wire loads did not scale with the bit, so bits 0
   and 1 stayed light. Fix: clear devices and wire loads scaled with 2^bit.

3.5 Crossing times written as equal
   The default print precision wrote crossing times closer than 10 fs as equal
   values. Fix: numdgt = 14 in the DTC decks.

3.6 Delay noise from the time step
   The default truncation tolerance gave +/- 0.5 ps scatter on the delays.
   Fix: trtol = 1 in the DTC sweep, which gives about +/- 0.07 ps.

4. PFD and charge pump
----------------------

4.1 Dump node shared with the replica
   The first pump steered its idle current into the replica node, and with up
   held on the servo drove the down current to 1.2 mA. Fix: a separate dump
   node held at the output voltage by its own buffer.

4.2 Lock offset of 44 ps
   A window in which both steering switches were off at each edge, and unequal
   up and down paths, left a 44 ps static offset. Fix: pass-gate-balanced
   output paths, strong drivers and lvt switches; the offset is now within
   +/- 6 ps at the lock voltage at every corner.

4.3 PFD stuck set without a reset delay
   With the AND reset fed straight back, the kit flip-flops stayed set at tt
   and ff. Fix: two inverters in the reset path.

4.4 False pump charge from resampled currents
   Resampling a capacitor current from a trapezoidal run aliased its
   step-to-step ripple into a 4 fC false charge. Fix: integrate on the
   simulator's own time points.

4.5 Pump current twice its design value
   In the reduced pump a narrow trim unit (w = 0.77) was mirrored from a wide
   diode (w = 7.7), and the narrow pfet carries about twice the current per
   width, so the pump gave 411 uA for 200. Fix: the diode is built from the
   same narrow unit (m = 20).

4.6 Binary preset divider came out with equal weights
   m and mult are ignored by the kit's res_high_po subcircuits (mult only
   scales mismatch), so the binary groups of the preset divider were equal.
   Fix: twenty separate unit resistors.

4.7 Servo latched at the top of the range
   Two single-stage servo halves summing onto the up-source gate gave 2.3%
   mismatch at code 15 with the output at 1.4 V, and an lvt up source latched
   the servo. Fix: one lvt input pair with lvt loads and a push-pull output.

5. Divider and bang-bang flop
----------------------------

5.1 CML latches did not latch
   At the first sizes the three-level CML stack had too little headroom for
   the kit's threshold and body effect. Fix: wide lvt devices above the tail.

5.2 Divide-by-two loop at its symmetric point
   A perfectly balanced CML loop sat at its metastable DC point in a noiseless
   simulation. Fix: one load resistor made 4% long.

5.3 TSPC cell divided by two instead of three
   At tt and a low input frequency, charge sharing in the PMOS stack when the
   modulus input fell during the clock-high phase lost the extra count. Fix:
   the clock PMOS placed next to the output node and the modulus output
   buffered twice.

5.4 Wrong counts from a slow converter
   The CML-to-CMOS converter saw only 0.45 V of gate drive, and p0 added 3 to 5
   counts. Fix: 0.8 V swing on the CML slave and wider lvt PMOS devices.

5.5 Step from 23 to 24 gave 16
   The word latch opened at N - 2 input periods, but the last cell uses its
   bit for the next cycle at N - 4. Fix: the latch is open while c3 is low and
   mo3 is high (N - 8 to N - 4), checked on a discrete chain model over 300
   random words.

5.6 Odd moduli one short at ss
   The modulus return delay was about two input periods, where both possible
   sample edges of the CML cell are marginal. Fix: the CML cell samples its
   modulus input while q is high and swallows by holding q low, which puts the
   return delay (1.4 to 2.1 periods) clear of the marginal points.

5.7 Output delay moved 3.7 ps with the word
   Word-dependent capacitance on the first TSPC cell's modulus node and on the
   CML master outputs moved the output edge. Fix: separate modulus copies and
   narrow word switches away from the master outputs; the spread is about 1 ps.

5.8 Bang-bang threshold outside the skew trim at ss and ff (open)
   The kit flip-flop's setup time and the MOS-capacitor trim both move with the
   corner, so the decision threshold sits at -11 ps at ss and +6.2 ps at ff,
   beyond the +/- 8 ps trim. A replica data load made it worse (about -30 ps at
   ss). Not fixed; a symmetric sampler or a wider trim is the next attempt.

6. Loop logic in the simulator
------------------------------

6.1 d_cosim hangs with more than 32 output bits
   A d_cosim instance with 33 output bits never left the first time point.
   The logic wrapper keeps exactly 32 output bits, and the bring-up divider
   (bench only) borrows the vco_en bit.

6.2 One Icarus instance a run
   A second d_cosim instance on Icarus reports that the VVP simulation has
   already run. Bench-only logic (the counting divider of the behavioural
   bring-up) is compiled into the same top as the loop logic.

6.3 Outputs are zero at the operating point
   Every d_cosim output is 0 until its delay has passed, whatever the reset
   values. The loop deck starts with the logic in reset and the pump off, so
   the zero outputs at time 0 do not reach the filter.

7. Closed loop
--------------

7.1 Behavioural filter preset discharged
   The bring-up filter placed C1 and R1 in the opposite order to the kit
   filter, so the preset of the inner node drove 92 uA through R1 and the
   control voltage fell before the pump was enabled. Fix: the bring-up filter
   follows the kit filter's order (R1 from the pump node, C1 to ground).

7.2 Divider word applied one cycle late
   The first transistor lock run at tt showed a 330 ps error every third
   reference cycle at R = 30.3. The divider latches its program word one cycle
   after it arrives (the fix of case 3 of the second plan review), but the
   logic sent the word for the cycle in progress. Fix: the logic sends the
   carry of the next accumulation, one cycle ahead of the residue that sets
   the DTC code.

7.3 Port buffers dominated the loop run time
   Thirty-seven buf_4 port cells made the behavioural bring-up eight times
   slower than without them. Outputs that the logic holds constant are now
   driven by the tie cell (conb_1) that synthesis maps constants to, the two
   bench-driven inputs go through 1 kOhm, and the run uses device bypass.

7.4 Divider count in the loop deck depends on the time step (open)
   In the closed loop on transistors a 31 was counted as 32 at R = 30.3 with a
   10 ps longest step, and at 6.5 ps in a 0.7 us step run at R = 29.7 about a
   third of the 29s were counted as 30. The same run at 5 ps counted right,
   and the divider bench counts the same word sequences right with a sine
   source at 8.4 ps. The ten transistor cycles of the loop bench count right at
   tt, but at ss they counted every interval as 30, losing both 31s. Not fixed: whether the divider has too little timing margin with the
   oscillator's own tank waveform, or the count is a numerical artefact of the
   step, is not settled yet.

7.5 Fitted divider applied the word one cycle early
   The bench-only counting divider raised its output in the middle of the
   count and loaded its modulus eight cycles later, so a word that changed
   after an output edge set the cycle in progress, one cycle earlier than the
   transistor divider. The settling run then showed a 330 ps error after every
   31. Fix: the fitted divider's output rises at the reload, which gives the
   transistor divider's one-cycle latency.

7.6 Logic not loaded in a run folder with capitals in its path
   ngspice lowers the case of a whole netlist line, the d_cosim model's
   sim_args string too, so in a folder such as /tmp/ci.RLN5 the compiled logic
   was not found and the cosimulation ran with no inputs or outputs. Fix: the
   loop deck names the compiled logic by a lower-case path relative to its run
   folder, and the deck generator refuses a path that ngspice would change.
