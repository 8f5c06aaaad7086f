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

1.5 Varactor gates settled for hundreds of nanoseconds
   Each varactor gate was AC coupled through 1.8 pF and biased through
   28 kOhm from a divider of about 10 kOhm. The tank's swing through the
   varactor moves the gate's mean, and a control step first divides across
   the coupling capacitor, so both settled through those resistors: held at
   0.9 V (band 3, tt, on the real loads of 1.7) the frequency still rose
   2.8 MHz from 7 to 142 ns after start. Fix: 1 kOhm gate resistors from a
   0.28 kOhm divider with a 3.2 pF MIM capacitor on its tap. A 20 mV step
   now leaves at most 0.98, 1.34 and 0.63% of its answer for after the
   first reference cycle at tt, ss and ff (vco bench design runs at commit
   4e8d095).

1.6 Slow drift from the band-switch bias
   With the gates fixed, the held frequency still fell about 60 kHz between
   45 and 150 ns at tt and ff, with a time constant near 50 ns. The tank's
   swing moves the mean of each band-switch node through its junctions, and
   that node settled through its 93 kOhm bias resistor. Fix: 20 kOhm, which
   costs 0.3% of swing. The oscillator now settles within 20 kHz in 41.3,
   42.3 and 31.0 ns at tt, ss and ff (vco bench), against 102 ns before.
   The tail mirror's diode was also given four times its current, so that
   its node follows the swing in about 3 ns. That change alone left the
   settling time unchanged.

1.7 Tuning read from a dying start-up kick
   The bench read every point 5 to 10 ns after a fresh start, so with the
   tail mirror off it still read 3.067 and 2.686 GHz from the decaying kick.
   Fix: one transient a band walks the control voltage up a staircase (40 ns
   for the first point, 30 ns for each later one) and reads each point over
   the last 8 ns of its hold. The bench fails unless the swing at the end of
   that window is within 0.5% of, or above, the swing at its start and above
   the divider's smallest drive (0.30 V differential peak, a ``mmd_sine``
   design run at ss and 2.69 GHz with 0.15 V a side, every interval counted
   right). With the tail mirror off (en low) a design run of the bench now
   fails at every point, with 0.2 mV of swing. With 20 ns holds the
   staircase read band 3 at mid-rail 300 kHz below the settled held run at
   tt, and 70 kHz below with 30 ns.

1.8 Tuning table on stand-in loads
   The bench loaded the tank with capacitors for the divider and the buffer,
   and at the table's lock voltage the loop deck's oscillator ran 2518, 922
   and 3548 ppm fast at tt, ss and ff. Fix: the bench hangs the first
   divider cell, the output buffer and the bias cell with its bandgap
   current on the tank, as the loop deck does. The buffer's inv_8 loads stay
   capacitors, which moved the frequency by 14 ppm in a design run.
   The loop bench's check runs then still found its oscillator 249 and 299
   ppm fast at R = 30.3 and 29.7 (tt). Three causes were found in held
   design runs at 0.7157 V: the loop filter's C3 on the control node, which
   the varactors drive at the tank's second harmonic (100 ppm), the loop
   deck's device bypass (30 ppm) and the divider's level converter on the
   CML cell's outputs (14 ppm). The 5-point table's straight lines between
   points 0.25 V apart had also put the presets 250 to 410 ppm off before a
   fine sweep of the lock band replaced them. Fix: the bench hangs the lf
   cell on the control node, with a 200 Ohm source path so that a step
   settles in 0.4 ns, and the loop bench sweeps its tables with its own
   solver options.

1.9 Coil Q the same at every temperature
   The coil's resistances had no temperature coefficient. They now carry
   the +0.38 %/K of the winding's metal about 27 C, which gives the coil
   alone a Q of 10.99, 8.18 and 14.53 at 3.03 GHz at tt, ss and ff (AC
   design runs). The smallest swing, band 7 at ss, is 0.418 V differential
   peak (vco bench), and the divider bench counts right at ss on that tank.

1.10 Band 7 too fast for R = 29.6 at the fast corners
   The bench read every band at a 6 ps time step, which reads the tank
   slow, on the first divider cell and capacitors in place of the whole
   divider and the inv_8 loads, and ran ff at 1.89 V only. Band 7 at 0.4 V
   is now read again on the top's loads (benches/vco_top.spice: the whole
   divider at word 13, the LO buffer into two inv_8 and 20 fF, the top's
   wire loads) at 2.5 and 1.25 ps. The next table gives the design runs of
   band 7 on the bank as it was (7.6, 10.75 and 15.2 um plates), with the
   bandgap current across res_high_po, as in the bench.

   .. list-table::
      :header-rows: 1

      * - Condition, control voltage
        - 6 ps, bench loads (GHz)
        - 6 ps, top loads (GHz)
        - 2.5 ps, top loads (GHz)
        - 1.25 ps, top loads (GHz)
      * - ff, 1.89 V, -40 C, 0.4 V
        - 2.94876
        - 2.94881
        - 2.95130
        - 2.95172
      * - ff, 1.89 V, -40 C, 1.0395 V (band search preset)
        - 3.00344
        - 3.00346
        - 3.00609
        - 3.00653
      * - ff, 1.71 V, -40 C, 0.4 V
        - 2.96020
        - 2.96025
        - 2.96280
        - 2.96321
      * - ff, 1.71 V, 125 C, 0.4 V
        - 2.95658
        - 2.95665
        - 2.95918
        - 2.95958

   The top's loads move the frequency by 0.05 MHz and the step by about
   3 MHz, of which 0.4 MHz lies between 2.5 and 1.25 ps. At ff, 1.71 V and
   -40 C band 7 stays above 2.96 GHz at 0.4 V, now the own row
   vco_low_end_low_supply (``signoff sim signoff/fridtc.toml vco --corner
   ff --at vdd=1.71 --at temp=-40,125``: 2.96321 GHz at -40 C, 2.95958 GHz
   at 125 C). The model's ff table, read at 6 ps, puts band 7 at 3.00344 GHz
   at the preset, 15.0 counts of the 16 that the band search allows at
   R = 29.6; 3.09 MHz more gives 16.1. The logic bench's crossing case
   cold_ff_band7_29.6, the ff model with band 7 raised by those 3.09 MHz,
   ended in band_fail (``python3 -m fridtc.benches.logic --crossings``).

   Fix: the bank's plates are 3.4% wider (7.86, 11.12 and 15.72 um), 7%
   more bank capacitance. Band 7, every bank switch on, falls by about
   25 MHz at ff, and band 0, every switch off, keeps the top end. Plates
   1.7% wider were tried first: band 7 then ran at 3.00531 GHz at the
   preset at ff, 1.71 V and -40 C on the top's loads at 1.25 ps, 15.7
   counts of 16, no margin. Design runs of the vco bench on the wider bank
   give band 7 at 0.4 V 2.79028, 2.64198 and 2.92674 GHz at tt, ss and ff,
   2.93783 and 2.93414 GHz at ff and 1.71 V at -40 and 125 C (``signoff
   sim``), with the top end at 3.30204, 3.15636 and 3.45091 GHz, the
   smallest overlap 60.7, 42.8 and 78.2%, and the smallest swing 0.374 V
   (band 7 at ss). The next table gives band 7 at the band search's preset
   (0.55 VDD) on the top's loads at 1.25 ps and its counts above R = 29.6,
   of the 16 that the search allows (design runs).

   .. list-table::
      :header-rows: 1

      * - Condition
        - Band 7 at the preset (GHz)
        - Counts
      * - ff, 1.89 V, -40 C
        - 2.98032
        - 7.0
      * - ff, 1.89 V, 125 C
        - 2.97552
        - 5.4
      * - ff, 1.71 V, -40 C
        - 2.99191
        - 11.0
      * - ff, 1.71 V, 125 C
        - 2.98249
        - 7.8

   The model cases were made again (``make model-cases``); ff now locks
   R = 29.6 on band 7. The crossing case takes the 3.03 MHz between the 6 ps
   staircase and the 1.25 ps reading at the preset at ff, 1.89 V and -40 C,
   and locks on band 7. The model's tuning table is still read at 6 ps,
   about 3 MHz slow at band 7. On this bank the loop bench at ss first
   stopped in the check run of its transistor cycles at R = 30.3, whose
   divider came out of start-up apart from the pre-run's (7.17), and at ff
   the model comparisons came apart from the runs at the new lock voltage
   (7.18).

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

3.7 Unit instances carried one unit each
   ngspice applies m on a subcircuit instance by rewriting the netlist text.
   It appends m to the lines inside the called subcircuit, but passes it on
   only into calls that carry an m of their own. With plain kit calls in
   dtc_unit every bit came out as one unit, and the range at ff was 3.9 ps
   (dtc bench, range mode) with dtc_unit ahead of dtc, the order in which
   signoff writes its cells. Placed after dtc it was right (414.7 ps). Fix:
   m=1 on each kit call in dtc_unit, which ngspice multiplies by the
   instance's m in either order.

3.8 Declared m hid the units from the layout comparison
   Declaring m=1 on the dtc_unit line also made ngspice right in either
   order, but signoff's layout comparison then reads each instance as one
   unit m times as wide, with a single bottom node, so it can't match the
   drawn units. netgen alone expanded the instances and matched. Fix: m
   left undeclared as in 3.7. signoff's comparison, and netgen with the
   estimated bottom capacitor left out, then match test netlists of 15
   separate units, flat and hierarchical, and reject one with an offset
   unit moved to bit 2.

3.9 Clear still on when the ramp starts
   The offset bank's clear devices doubled the load on clear, which now
   reaches 10% of vdd about 180 ps after inb falls at tt, against 44 ps
   before. With 0.3 fF of bottom load a unit the range at ff was 385.6 ps,
   against 393.8 ps with xm1 and xm2 twice as wide, but the INL at tt was
   0.63 ps against 1.04 ps, because off units follow the first part of the
   ramp and offset part of the slope-dependent bow. Fix: xm1 and xm2 kept,
   and the range taken back through xr1 (3.10).

3.10 Range at ff below 396 ps with the drawn bottom node
   The drawn unit's bottom node is 0.99 fF in the array (Magic, C only), and
   its switch has two fingers on one drain, half the junction area that the
   schematic had given it (0.29 against 0.58 um2). With both, the range at
   ff was 364.8 ps at xr1 l = 5.8. Fix: xr1 at l = 7.2 (481 ohm at tt),
   414.7 ps at ff, and 402.1 ps with 1.2 fF a unit.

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

4.8 Up source off for over 100 ns after enable
   cp_en forced the servo output to the rail, so after enable the servo
   slewed the up source on over more than 100 ns at ss while the idle down
   current pulled dump to ground. 20 ns after enable the up current was 3.0 uA
   against 201 uA down at tt, and -0.1 uA against 170 uA at ss. The first lock
   transient at ss undershot the control voltage by 280 mV. Fix: the servo and
   the dump buffer stay biased while the pump is disabled, and cp_en opens
   series switches in the output path only. Up and down are now within 1.1% of
   each other 20 ns after enable at every corner.

4.9 Enable switches moved the pump's lock point
   The series enable switches added a drop in the output path that the
   replica did not see, and a lock-point search without the oscillator gave
   +20 ps at tt. Fix: always-on copies of the enable switches in the dump
   paths and scaled copies in the replica (+6.4 ps by the same search).

4.10 No model bin for an lvt pfet switch at l = 0.15
   ngspice found no valid model for the first lvt enable switch. Fix: w = 24,
   l = 0.35.

4.11 Up source in triode while disabled
   With only the series switches open, the up source fell into triode while
   disabled and came back 2.0% low 20 ns after enable at tt (195.5 against
   199.5 uA). Fix: each source has a path into dump while the pump is
   disabled.

4.12 Lock-point search scattered by charge noise
   A search that moved the divider edge within one run scattered the charge
   of single cycles by about 1 fC, and at ff two points less than 1 ps apart
   gave the slope the wrong sign. Fix: each search run holds one skew, and the
   search keeps its last slope unless two runs are more than 1 ps apart.

4.13 Pump servo fault leaves the reference spur inside its limit
   With its servo inputs swapped (tests/faults/cp_servo_swap.patch) the
   pump's up source is off above 0.55 V and gives 1.2 mA below it, so no skew
   within 1.5 ns balances the pump at the 0.90 V lock voltage (about -158 fC a
   cycle). At the skew of least charge the control line falls about 13 mV a
   cycle, and after the straight-line fit is removed the 100 MHz ripple is
   2.5 mV (-56.9 dBc), inside the -42 dBc limit. The bench had read a spur
   from a state that no loop can hold. Fix: with no balance in the search
   span the pfdcp bench prints no ref_spur_est_dbc and says why, so the row
   fails. Under the fault, tt gives no figure (-158.0 fC a cycle) and ss
   balances at a skew of about 1.1 ns (-63.9 dBc); design runs of the
   patched copy with `signoff sim`.

4.14 Pump bench's lock point taken on edges unlike the chip's
   The pump bench drove both PFD inputs through equal kit inverters, whose
   edges rise in about 200 ps (20 to 80%) under the PFD and flop loads. In
   the chip ref_d comes from the DTC's output inverter and div from the
   divider's output stage (about 100 ps). Lock-point searches with the
   pump bench's deck and those drivers in its place (design runs at DTC
   code 100, edges read at the PFD pins) put the skew of zero net charge at
   +26.5, +27.6 and +5.3 ps at tt, ss and ff, against +2.2, +2.1 and +3.1 ps
   on the bench's inverters, and the flop's threshold at trim 32 at +14.9,
   +20.4 and +6.1 ps against +2.6, +1.9 and +3.6 ps. The lock point then
   sat 11.6 and 7.2 ps above the flop's mid-trim threshold at tt and ss,
   where the trim reached 10.0 and 9.1 ps above it, so at tt the skew loop
   could not have centred the flop.
   Cause: the DTC's output inverter (1 and 2 um) was half the divider's
   output stage (2 and 4 um), so the two inputs reached the PFD and the
   flop with different edges, and each receiver switches at its own point
   on an edge.
   Fix: the DTC's output inverter is the divider's output stage's size, and
   the pump bench, the model's fit and the loop bench's model all read the
   lock point and the flop's thresholds on the chip's drivers
   (``fridtc.benches.pfdcp.chip_drivers``), in one skew measured at the PFD
   pins. Design runs at a control voltage of 0.9 V with the pump bench's
   functions: with the divider's size the lock point and the mid-trim
   threshold came out at +1.5 and +1.1 ps at tt, +2.6 and +2.1 at ss and
   +1.0 and +1.9 at ff (+5.4 and +4.1 at tt with the DTC at code 511). An
   output inverter twice that size gave -7.3 and -5.4 ps at tt, and a dummy
   clock buffer on ref_d, to match the one on div, +2.2 and +1.6 ps; neither
   was kept.
   The pump bench then gave 3.58 ps of bb_trim_margin at tt (design run),
   because at the bench's lock voltage of 0.69 V the lock point sits at
   +6.3 ps. Searched on the chip's drivers from 0.4 to 1.3 V (design runs),
   the lock point falls from +14.4 to +1.3 ps at tt, from +12.9 to +1.3 ps
   at ss and from +9.1 to +0.6 ps at ff, most of it below 0.85 V. Fix: the
   trim replica on the flop's divider branch went from code 22 to code 15,
   which moves the trim's middle about 2 ps later: 5.15 ps of margin at tt
   (pump bench, design run), and 8.14 and 5.63 ps at ss and ff at their
   lock voltages (design runs with the bench's functions). The clean-clone
   sign-off run of commit a87c93e gave 5.15, 8.05 and 5.63 ps at tt, ss
   and ff, with the lock point at +6.2, +2.9 and +1.5 ps.

4.15 Lock point and trim margin read where no channel locks
   The pump bench and the model's fit read the lock point at the lock
   voltage of the band whose crossing of 3.03 GHz lies nearest the middle
   of its table (0.69 V at tt). The logic's band search puts the channels
   elsewhere: over R = 29.6 to 31.0 in steps of 0.001 it locks them from
   0.755 to 1.238 V at tt, 0.720 to 1.178 V at ss and 0.582 to 1.284 V at
   ff (calibration on the corners' tuning tables). The lock point falls
   steeply below 0.85 V, so the margins of 5.39, 7.51 and 5.51 ps, the
   reference spur and the flop replica's code came from a state that no
   channel reaches.
   Cause: the lock voltage was taken from the tuning table alone
   (``tuning.lock_point``), not from the calibration that chooses the band.
   Fix: the pump bench runs the logic's band search and gain calibration
   on its own nine-point tuning table, the model's, and reads the lock
   point, the trim margin and the reference spur at the lowest and the
   highest lock voltage, printing the worst of each. The model's fit reads
   the lock point at both ends and the middle, and the model follows it
   with the control voltage. The flop thresholds are read once, at the
   middle of the range. The pump bench gave the figures of the next table
   (``signoff sim signoff/fridtc.toml pfdcp --corner C``, tt and ff on the
   code committed as f4ead0d, ss at commit eabe0c7, schematic with the DTC
   extracted).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Lock voltage (V)
        - R (band)
        - Lock point (ps)
        - Trim margin (ps)
        - Centre code
        - Reference spur (dBc)
      * - tt
        - 0.755
        - 30.952 (2)
        - +4.35
        - 7.28
        - 35
        - -93.35
      * - tt
        - 1.238
        - 30.951 (3)
        - +1.85
        - 8.48
        - 26
        - -92.64
      * - ss
        - 0.720
        - 30.753 (0)
        - +3.97
        - 8.09
        - 26
        - -90.81
      * - ss
        - 1.178
        - 30.752 (1)
        - +3.58
        - 7.70
        - 24
        - -91.42
      * - ff
        - 0.582
        - 29.600 (7)
        - +4.46
        - 6.17
        - 33
        - -96.51
      * - ff
        - 1.284
        - 30.759 (6)
        - +0.90
        - 4.52
        - 17
        - -90.91

   The worst margin is 4.52 ps, at ff's highest lock voltage, where the lock
   point lies 4.52 ps above the threshold at trim code 0 (-3.63 ps). The
   flop's trim replica stays at code 15. Moving the trim's middle about
   0.8 ps earlier (about three replica codes, from the 2 ps that seven
   codes gave) would bring both ff ends to about 5.3 ps, but would take the
   same 0.8 ps from tt's lowest lock voltage, and every end meets 4 ps.
   Under the fault cp_servo_swap the pump finds no balance at either end at
   tt (-138.5 fC a cycle at 0.755 V and -200.3 fC at 1.238 V), so the bench
   prints no ref_spur_est_dbc and the row fails (``signoff sim`` of the
   patched copy at commit 94bbb43).

4.16 Lock point beyond the flop's trim at the hot and cold crossings (open)
   At ff, 1.89 V and 125 C the pump's lock point lies below the flop's
   threshold at trim code 0, and at ss, 1.71 V and -40 C above it at
   code 63, so the skew loop runs bb_trim to its end and calibration ends
   in cal_fail. The pump bench ran only at tt, ss (125 C) and ff (-40 C).
   Its first design run at ss and -40 C stopped in the flop's trim deck,
   whose code 63 edge came after the deck's 0.45 ns; the deck now runs
   0.8 ns, which gave the same table to the last digit at tt, ss and ff.
   The next table gives the design runs (``python3 -m
   fridtc.benches.pfdcp --corner ff --temp 125`` and ``--corner ss --temp
   -40``, schematic, DTC extracted), now the own rows
   bb_trim_margin_hot and bb_trim_margin_cold.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Lock points, low and high end (ps)
        - Flop at codes 0 and 63 (ps)
        - Trim left (ps)
      * - ff, 1.89 V, 125 C
        - -13.87 and -14.42
        - -3.13 and +15.38
        - -11.29
      * - ss, 1.71 V, -40 C
        - +26.65 and +32.61
        - -15.88 and +5.13
        - -27.49

   The logic bench's crossing case cold_ff_125C_30.3 takes the first
   line into the ff model and ends in cal_fail with bb_trim at 0 (own
   row logic_crossing). It runs as a bench of its own so that the fault
   bb_sign_late still turns a passing logic bench into a failing one.

   Cause, as far as measured. Design runs of the lock deck at 0.5 VDD and
   zero skew at the pins split the charge. With ideal 40 ps edges on all
   four switch gates in place of the PFD, the pump alone leaves +2.54 fC
   a cycle at ff and 125 C, +0.84 at ff and -40 C, +0.30 at tt, +0.03 at
   ss and 125 C and -1.01 at ss and -40 C: the down switch (lvt nfet,
   l = 0.15) turns on and off ahead of the up switch (lvt pfet, l = 0.35)
   and leaves -6 to -9 fC at the leading edge that the trailing edge and
   a tail of 0.5 ns return, less or more with the corner. On the PFD's
   drivers the charge is +4.7 fC at ff and 125 C and -4.9 fC at ss and
   -40 C. Read at mid-rail, the drivers widen the up switch's drive by
   40.6 ps and the down switch's by 31.1 ps at ff and 125 C, and by 69.1
   and 87.0 ps at ss and -40 C; the down path's pass gate alone adds
   47.4 ps there against 17.3 ps at ff and 125 C. The flop's own centre
   moves the other way, from +6.1 ps at ff and 125 C to -5.4 ps at ss and
   -40 C. Lock point minus flop centre spans -20.0 to +31.9 ps over the
   five conditions (ff at both temperatures, tt, ss at both), against
   about plus or minus 3 to 6 ps that the trim's 14 to 21 ps leave with
   4 ps at each end. Leakage is not the cause: at zero skew the pump carries
   less than 10 nA between pulses at ff and 125 C.

   Trials, lock point alone at 0.5 VDD at the five conditions, set against the flop
   centres of the present flop (design runs of the lock-point search on
   edited copies of spice/pfd.spice and spice/cp.spice, schematic, made
   while working on commit 5bb307b; the edited netlists are not
   committed). The next table gives the span of lock point minus flop
   centre and its mean.

   .. list-table::
      :header-rows: 1

      * - Change
        - Span (ps)
        - Mean (ps)
      * - none
        - 51.9
        - +1.6
      * - every p device of the x4 and x8 driver stages at 1.6 um
        - 67.1
        - +13.9
      * - pass gates' nfet at 2.0 um
        - 27.1
        - -41.3
      * - pass gates' pfet at 2.0 and 8.0 um
        - 59.2 and 56.9
        - +18.3 and -9.1
      * - up steering switches as 8 um pfet_01v8 at l = 0.15
        - 58.5
        - +6.3
      * - pass gates on lvt devices, nfet 0.6 um, pfet 3, 6 and 12 um at
          l = 0.35
        - 19.3, 17.0 and 42.9
        - -18.8, -39.9 and -54.9
      * - the same, nfet 0.42 um, pfet 4, 6 and 8 um
        - 12.0, 6.2 and 11.3
        - -14.4, -29.4 and -38.4
      * - the lvt pass gates at 0.42 and 6 um, and the x8 upb pull-up at
          1.6 um
        - 6.4
        - -27.0
      * - the same pass gates, and the x8 upb pull-down at 0.42 um
        - 8.3
        - -20.5
      * - the same pass gates, and the x8 dn pull-down at 0.42 um
        - 15.2
        - -18.8
      * - the same pass gates, and the upb and dn pull-ups at 1.6 um
        - 11.4
        - -14.4
      * - the same pass gates, the upb pull-down at 0.42 um and the upb and
          dn pull-ups at 1.6 um
        - 11.2 (16.1 with the upb pull-down at m = 5)
        - -8.6 (-1.6)
      * - the same pass gates, and one more in the up switch's drive
        - 69.9
        - +44.2

   Pass gates on lvt devices take most of the temperature out of the down
   path's widening: with a 0.42 um nfet and a 6 um pfet the span falls to
   6.2 ps at 0.5 VDD and 9.5 ps at 0.38 and 0.66 VDD, but every lock point
   sits about 30 ps below the flop's centre. Every shift by driver sizes
   widened the span, and a shift of the flop's centre by fixed replica
   capacitance would too, since a trim code moves the threshold by 0.23 ps
   at ff and -40 C and 0.33 ps at ss and -40 C. A mend still needs a shift
   of the lock point or of the flop's centre that holds over the corners,
   probably a trim of more reach at steps of at most 0.5 ps, and
   then the whole check of the pump, model, logic and loop rows.

   Three attempts are recorded: the driver and switch sizes of the first
   rows of the table (1), the lvt pass gates (2) and the driver shifts on
   them (3). Before a shift of the flop's centre and a wider trim were sized,
   the lvt pass gates were read at 0.38, 0.5 and 0.66 VDD at the five
   conditions (design runs of the lock-point search and of the flop's
   thresholds at codes 0 and 63 on an edited copy of spice/pfd.spice,
   schematic, DTC extracted). The next table gives the lock points.

   .. list-table::
      :header-rows: 1

      * - Condition
        - Lock point at 0.38, 0.5 and 0.66 VDD (ps)
        - Flop at codes 0 and 63 (ps)
      * - ff, 1.89 V, 125 C
        - -17.83, -23.30, -24.50
        - -3.38 and +15.12 (-3.12 and +15.37 at 0.38 VDD)
      * - ff, 1.89 V, -40 C
        - -19.24, -27.90, -26.50
        - -2.87 and +10.38
      * - tt
        - -21.88, -25.63, -20.91
        - -6.62 and +11.62
      * - ss, 1.71 V, 125 C
        - -20.18, -23.12, -19.50
        - -4.12 and +13.37
      * - ss, 1.71 V, -40 C
        - -31.10, -30.10, -24.17
        - -15.88 and +5.12

   Within one condition the lock point moves by up to 8.7 ps over the
   lock range (ff, -40 C), where the trim spans 13.25 ps. Centred exactly,
   that condition needs at least 8.7 + 2 x 4 = 16.7 ps of trim, 1.26 times
   what it has, and the same scale takes the largest step at ss and -40 C
   to about 0.49 ps against 0.5; the centre would also have to follow the
   middle of the lock points from -21.2 to -27.6 ps over the conditions while the
   flop's own centre moves from +6.1 to -5.4 ps. So the lvt pass gates
   with a fixed replica shift and a wider trim leave no margin at ff and
   -40 C, and the mend needs a pump whose lock point moves less with the
   control voltage, not only with temperature. No change to the circuits
   is committed, so the pump and flop keep their figures at tt, ss and ff.

5. Divider and bang-bang flop
-----------------------------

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

5.8 Bang-bang threshold outside the skew trim at ss and ff
   The kit flip-flop's setup time moves with the corner, and only the clock
   branch carried the trim load, so the decision threshold sat at -11 ps at ss
   and +6.2 ps at ff, beyond the +/- 8 ps trim. A replica data load made it
   worse (about -30 ps at ss). Fix: two equal capture flops, one clocked by
   each edge, feed a cross-coupled NAND2 arbiter, the divider branch carries a
   copy of the trim array fixed at code 22, and the trim grows to 6 bits. 9.3,
   9.2 and 8.9 ps of trim are left at tt, ss and ff once the flop is centred on
   the pump's lock point (pfdcp bench, schematic).

5.9 Arbiter read before it had settled
   Read three gates after both edges, an arbiter that had not resolved close
   edges kept its rest state, which reads as "reference first", and the
   threshold sat at -4.1 ps at tt. Fix: the arbiter is read nine inverters
   after both edges (-1.1 ps at tt, -1.6 ps at ss).

5.10 Trim delay did not predict the threshold
   The threshold moved 0.93 to 1.30 times the sampling clock's delay,
   depending on the corner. Fix: the thresholds are measured at codes 0 and
   63, and the trim's delay table is scaled between them.

5.11 Trim step 0.553 ps at ff
   With 12/6 um input inverters one trim step moved the threshold 0.553 ps at
   ff. Fix: 14/7 um, which gives at most 0.46 ps at every corner.

5.12 Swallow of the first cell lost at ss on the oscillator's tank
   Driven by the oscillator's own tank (1.17 V differential at ss), the CML
   cell lost every swallow at ss, so 29 was counted as 28 and 31 as 30 (24 of
   80 intervals, 6.5 ps step). The tail node of the q master sat near 0.5 V,
   so the devices that mo steers worked in triode, and the 0.4 V swing of mo,
   which sagged to about 0.27 V as the mo slave entered hold, left the normal
   path on. The master closed only 16 mV towards the swallow. Fix: the mo
   slave loads are about 1.8 kOhm (l = 2.7, 0.65 V swing), and the master now
   closes at least 274 mV towards the swallow at every corner.

5.13 Modulus return 69 ps after its sample at ff
   Once the swallow held, mi0 reached the CML cell only 69 ps after the sample
   before it at ff, short of the 80 ps target. Fix: two inverters of 0.35 um
   devices delay the return to the CML cell alone, and out is driven from the
   node ahead of them. On the tank the return margin is at least 149 ps at
   every corner.

5.14 Flop threshold moved with the time step and the period
   A 100 ps longest step moved the code-0 threshold by about 2.5 ps, and a
   5 ns reference period moved code 63 by 0.25 ps. Fix: the flop runs keep
   20 ps steps and the 10 ns reference period.

5.15 Interval counts moved by one with the output edge on a tank crossing
   On the tank of 1.5 to 1.9 at ss the divider's output edge fell within
   about 1% of a tank period of a tank crossing, on either side from one
   edge to the next, so the bench counted 30 30 29 29 31 for 29 30 30 29
   30 at R = 29.7: 8 errors in 40 intervals with the right total. Fix: the
   bench counts between the output edges moved by one common shift to
   halfway between tank crossings (divcount.between_clock_edges). The same
   run's waveforms then count every interval right at 29.7 and 30.3, and so
   does a rerun of the divider bench at ss at commit b447580 (return margins
   167.4 and 152.2 ps, 716 CPU-s).

5.16 First TSPC clock short of the rail at ss and -40 C
   At ss, 1.71 V and -40 C the divider bench got one output edge after the
   warm-up, and four and one in its two mismatch samples (``signoff sim
   signoff/fridtc.toml mmd --corner ss --at temp=-40`` at commit ab98dcb).
   The converter's lvt PMOS give 47 uA there at 0.81 V of drive, against
   113 uA at tt, and node b also carried the 3 um inverter that clocks the
   first TSPC cell, so b swung only 0.35 to 1.24 V and c1 rose to 0.84 V
   (static word 14, band 0 at 0.9 V). Fix: b drives a 1 um inverter, and
   two more stages taper up to the TSPC clock. c1 then swings from rail to
   rail at every corner and at the crossings run (ss and tt at 1.71 V and
   -40 C, ss at 1.89 V and -40 C, ff at 1.71 V and 125 C, ss with res and
   cap low at -40 C, ff with res and cap high at 125 C). The taper delays
   the modulus return as well, which left 16.8 ps before the next sample
   at ss and -40 C. Shortening the two slow return inverters from 0.35 to
   0.15 um gave 107.0 ps there, but it unloaded mibe, which also drives
   out, and the faster div edge took the flop's trim margin at ff from
   4.52 to 2.78 ps (clean-clone run of commit 2cd6af2). The slow pair is
   kept, and the mi0 inverter, which drives a 6 um CML gate and 30 um of
   wire, is doubled instead. The return margins are then 316.1 ps at tt,
   105.7 ps at ss, 158.8 ps at ff, 282.3 ps at ff with 1.71 V and 125 C
   and 53.0 ps at ss and -40 C, with 0 errors in each (design runs of the
   divider bench, schematic), and the output stage that the pump bench
   copies is the same as before.

   Open: in the second mismatch sample at ss and -40 C every odd modulus
   is counted 2 high (23 errors in 80 intervals). After each swallow, b
   has charged to the rail during q's long low phase, and the mirror's
   next pull-down does not take it below the first inverter's threshold
   within half a q period, so c1 loses a pulse. The same sample counts
   right with an ideal comparator on q in place of the converter, so the
   CML cell is not the cause. The same loss adds 2 to odd moduli at ss
   and -40 C with res and cap low on bands 0 and 1 at 0.9 V (3.42 and
   3.36 GHz, above the channels), where the earlier converter gave no
   output. Input devices of 12 and 18 um, a mirror 1.5 and 2 times
   stronger or 0.67 times weaker, a discharge of node a gated by qn, a
   keeper on b and the first inverter's threshold moved either way were
   each run on that sample (the added devices shift the sample's later
   draws). None counted it right and most stopped the divider there, so
   none is kept.

6. Loop logic in the simulator
------------------------------

6.1 d_cosim hangs with more than 32 output bits
   A d_cosim instance with 33 output bits never left the first time point.
   Band, trims, preset and oscillator enable are constant in the loop runs and
   are tied off in the deck by the kit tie cell, so the wrapper drives only
   cp_en, div_p and dtc_code (14 bits), plus the fitted divider's output in
   the settling run.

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

7.4 Divider count in the loop deck depended on the time step
   In the closed loop on transistors a 31 was counted as 32 at R = 30.3 with a
   10 ps longest step, and at 6.5 ps in a 0.7 us step run at R = 29.7 about a
   third of the 29s were counted as 30; at ss the ten transistor cycles lost
   both 31s. The cause was the marginal swallow decision of the CML cell
   (5.12), which the tank-driven mmd bench showed at ss; at tt a decision that
   close is the likely reason the count moved with the step. The mmd bench now
   counts both sequences right at every corner, at 6.5 ps and at 3.25 ps (tt),
   and the loop bench's transistor cycles count right at 29.7 and 30.3.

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

7.7 Fitted settling run stepped at the tank's rate
   The fitted oscillator drove the analog tank through a dac_bridge, and the
   divider read it back through a B-source and an adc_bridge, so its 3 GHz
   square wave set a 9.6 ps mean step for the whole settling run. Fix: the
   oscillator's event output feeds the counting divider directly, the tank is
   at rest, the output buffer is left out of the settling run, and its lock
   error is read at the oscillator's events. The tt lock run fell from 198 596
   to 99 192 time points, and KLU saved a further 29% in a 0.1 us trial.

7.8 Transistor cycles did not start in lock
   The cycle runs paired the reference with a divider edge from a pre-run held
   in reset. After release the divider keeps its reset word for two or three
   intervals, each 0.3 (R = 30.3) or 0.7 (R = 29.7) of an oscillator period
   short of the channel, so the pump's first comparison saw the reference 241
   to 644 ps late in every run. Fix: a check run with the logic released and
   the pump off finds the divider edge of the first comparison and the code it
   latches, and the reference is placed on that edge.

7.9 Preset oscillator runs fast in the transistor cycles
   At the preset control voltage the oscillator in the loop deck ran at 3.0366
   to 3.0388 GHz against 3.030 GHz at tt, because its loads and start-up differ
   from the oscillator bench whose table sets the preset. The divider drifted
   25 to 40 ps a cycle, so a run started 60 ps early turned late within two
   cycles and the control voltage fell in the early runs too. Fix: the check
   run measures the oscillator's frequency before the first comparison, and
   the preset moves by that error over the table's gain until the error is
   below 200 ppm (at most two corrections).
   These corrections are gone. The table now comes from the tank's own
   loads (1.8), the transistor runs take their control voltage from a fine
   sweep of the lock band, and their reference is released once the
   oscillator has settled (OSC_SETTLE, 45 ns). With the pump held off the
   control node still drifts from its preset as the oscillator's start moves
   the varactors' charge (-5.4 and -3.4 mV at R = 30.3 and 29.7 at tt over
   the checked cycle), so the check run reads -217.0 and -101.6 ppm against
   the channel, and -4.7 and +30.5 ppm against the table at the control
   voltage it has (cycles-only design run at commit 4e8d095 at tt, the
   second figure recomputed from its check runs with the bench's method of
   commit 39eaf29). At ss the drift was -12.6 and -20.2 mV, the error
   against the channel -810.0 and -1176.9 ppm and against the table -151.3
   and -119.0 ppm; at ff +20.6 and +180.0 ppm against the channel and +32.8
   and +27.9 ppm against the table (design runs at commit 39eaf29).

7.10 Modulator reset word changed the run placement
   The rewritten modulator resets div_p to 14 (divide by 30) and the code to
   0, where the first one reset to N_int and the gain word. The settling and
   step runs took the DTC delay from a pre-run held in reset, so their start
   error moved by up to the code's whole span. Fix: every run is placed by the
   check run of 7.8, and the count check takes the reset word's modulus. The
   mmd bench's check that the words follow the modulator's sequence stopped
   the bench at tt and ss in the first clean-clone sign-off run, because its
   first counted interval ran on the reset word; it now allows up to four
   intervals on the reset word ahead of the sequence.


7.11 Control voltage falls in the early-reference cycle runs
   With the preset corrected to within 66 ppm at the first comparison (7.9)
   and the first error placed at -60.1 and +59.8 ps, the control voltage
   still fell in both 30.3 runs at tt (-101.5 mV late, -85.5 mV early), and
   the early run's error ran from +59.8 to -413.6 ps in ten cycles. The
   first explanation, an oscillator still settling from its start-up, was
   wrong: the pump's first comparison takes the modulator's reset code and
   the next one the running code, whose DTC delay moves the reference about
   440 ps late (7.12), so both runs see a late reference from the second
   comparison on. The late run falls 15 to 17 mV more than the early one, so
   the bench gates on the late run's direction and on that difference and
   prints the early run's direction.
   Attempt with the cycle runs started on the running code (the step run's
   placement of 7.12, design runs): at 30.3 the first errors were -70.4 and
   +49.1 ps at tt and -70.4 and +48.9 ps at ff, and the control voltage moved
   -32.4 and -14.9 mV at tt, -23.0 and -3.9 mV at ff, so the early run still
   fell, by much less. At 29.7 at ff the comparison taken as the first on the
   running code still latched code 0, and the runs started at -312.0 and
   -191.2 ps. The cycle runs were put back on the first placement, which the
   sign-off runs have passed at every corner; the placement on the running
   code needs the index of that comparison read from the check run's codes.
   Counts stayed right (0 errors) and power unchanged (13.69 mW at tt).
   Third attempt, kept: the check run reads the code that each comparison
   latches, the cycle runs are placed on the first that takes the running
   code, and their pump turns on one comparison later (PUMP_WAIT of the
   bench wrapper, now three bits wide), so that the PFD has paired the
   placed comparison before the pump acts, as in the step run of 7.12. With
   the settled oscillator of 7.9 the first running-code comparison was the
   second after release at both channels at tt, the runs started at -63.3
   and +56.7 ps (30.3) and -61.5 and +58.5 ps (29.7), and the control
   voltage moved -18.4 and +1.6 mV at 30.3 and -11.7 and +7.4 mV at 29.7
   (late and early), so the early runs rise. Counts stayed right and the
   power was 14.34 mW (cycles-only design run at commit 4e8d095). At ss and
   ff (design runs at commit 39eaf29) the early runs rose too: +0.9 and
   +0.6 mV at ss, +4.9 and +3.1 mV at ff (30.3 and 29.7), against -18.2
   and -18.6 mV and -14.4 and -17.3 mV for the late runs, with no count
   error. At ss the control node had drifted -12.6 and -20.2 mV from its
   preset by the first comparison (7.9), so the oscillator started 810 and
   1177 ppm slow and the divider error grew to +108 to +239 ps over the
   ten cycles.

7.12 Frequency-step comparison took the reset code's kick (open)
   The step run's pump first compared on the modulator's reset code, whose
   DTC delay differs from the running code's by about one oscillator period,
   so the transistor step started with a kick of about -440 ps that the
   model, started in lock, did not have: 366.7, 403.1 and 361.8% at tt, ss
   and ff in the first clean-clone sign-off run. A 440 ps kick moves the LO
   by about 7 MHz against a 2 MHz step, so a model that misses the kick's
   answer by a tenth already fails the 20% limit.
   Second attempt: the comparison starts at the first comparison on the
   running code, with the model started from the phase error measured there,
   as the phase-step comparison does. Recomputed with
   ``fridtc.benches.loop.compare_step`` on that run's step runs and the
   committed corner cases: 56.5, 86.7 and 48.1%.
   Third attempt: the bench's logic wrapper waited one more reference cycle
   (PUMP_WAIT = 2) before the pump's first comparison, which then took the
   running code, and the reference was placed on it. The tt and ss step runs
   (``--step-only`` design runs) started at -9.7 and -7.7 ps with no kick but
   gave 57.2 and 83.7%. At ff the divider lagged the reference by 430 ps at
   the comparison before the pump's (the reset code's), the PFD's reset
   pulse (236 ps) ended before that late edge, which set DN again, and the
   pump turned on into a DN held for 6 ns: the control voltage fell 220 mV.
   Fix kept: the pump waits until the PFD has paired the first comparison on
   the running code, which is placed in lock (PUMP_WAIT = 3, the step run
   only; the lock run keeps its reset-code start and its R-8 check), and
   the model in the bench's comparisons follows the five-point tuning table
   that drives the fitted oscillator, where its own nine-point table ran
   0.5 MHz fast at the preset voltage. The step runs of that state
   (``--step-only`` design runs at tt, ss and ff, compared by a script
   outside the project with ``compare_step`` and the committed corner cases
   on the bench's table) start at -6.1, -5.9 and -10.8 ps and give 30.5,
   57.7 and 18.3%; the clean-clone sign-off run of commit 8e6d880 gave
   30.32, 57.82 and 18.17% with the bench's own fits, and that of commit
   54a2b61 30.33, 57.87 and 17.05%. What is left is a slow fall of the
   transistor frequency over the first six cycles (0.7 MHz at tt, 1.2 MHz at ss) that the model
   does not show, the same sign as the transistor loop's larger end offset
   (R-3). Listed as model_freq_step.
   After the fitted-cell repairs (7.13, 7.14), the runs of 7.14 gave 10.26,
   32.27 and 6.86%, and with the model's lock point of 7.15 14.12, 26.65
   and 14.38%. At ss the transistor frequency at the first live comparison
   is already 0.59 MHz below the channel where the model's is 0.28 MHz
   below, and both fall for about four cycles, because the run is placed at
   zero error, about 30 ps short of the lock point of both. The largest
   difference, 0.53 MHz, comes 17 cycles in. The clean-clone sign-off run
   of commit 90916b5 gave 13.77, 26.33 and 12.60%. With the DTC's output
   inverter at the divider's size (4.14) the lock point sits within a few
   ps of zero skew at the PFD pins, where the step run is placed: the ss
   loop bench (design run) started the step 5.7 ps off and gave 23.75%,
   and the clean-clone sign-off run of commit a87c93e 12.71, 23.75 and
   11.67% at tt, ss and ff. With the comparison started from the run's own
   filter state well after the pump's enable (7.18), design runs gave
   21.70% at ss. Open at ss.

7.13 Fitted divider's ideal edge moved the loop's lock point
   The fitted divider drove div from the logic's bridge, an 80 ps ramp
   through 10 ohm, where the transistor divider has its output stage. The
   PFD's flops switch well away from mid-rail on these edges, and the pump
   bench's lock search with that ramp in place of its divider inverters put
   the skew of zero net charge 43.4, 66.1 and 21.2 ps late at tt, ss and ff
   against 2.2, 2.1 and 3.1 ps (design runs). This was most of the lock
   run's end offset beyond the model's (60.9 against 21.0 ps at tt, 87.1
   against 25.0 at ss, 29.3 against 9.7 at ff, R-25). Fix: the fitted
   divider drives div through a copy of the divider's output stage, taken
   from cml2cmos by device name.

7.14 Fitted loop gain 0.87 of the model's at tt
   The lock run's fitted loop gain was 0.873, 0.964 and 0.862 of the
   model's at tt, ss and ff. Short lock runs at tt (0.6 us, ``--no-cycles
   --no-step --lock-run 6e-7``, design runs) were compared with the model
   cycle by cycle. As found: 0.9414, end offsets 151.1 and 122.9 ps. With
   the control-node load on both sides, C3 at 0.7 pF and the divider's
   output stage (7.13): 0.9086, end offsets 145.3 and 141.2 ps. The model
   run on straight lines between the bench's five tuning points, as the
   fitted oscillator has them, fitted the same transient at 0.9749. Cause:
   the lock voltage at tt lies 10 mV above a tuning point, so the fitted
   oscillator ran on 105 MHz/V below it and 114 MHz/V above it, where the
   model's smooth curve gives about 110. Fix: the fitted oscillator follows
   the model's smooth curve in 20 mV steps. Then 0.9847 at tt (end offsets
   130.9 and 123.1 ps, phase step 2.44%) and 1.0092 at ss (118.6 and 108.6
   ps, 3.07%), both on the oscillator before the merge.
   The pump's dump node was the first suspect. The pump bench's lock deck
   driven with the tt lock run's error sequence (design run) held dump
   within 0.89 to 0.93 V, 0.1 V or less from the pump output, and gave a
   charge per cycle of 186, 193 and 196 uA times the skew from lock at
   -837, -400 and +157 ps, against 198 uA in the model's table. The pump
   delivers up to 6% less than its table early in the step, which is left
   in the fitted gain.
   The loop bench's settling and step runs on the merged branch (commit
   d5fd355 with the oscillator of tag vco-settled, ``--no-cycles``, design
   runs) fitted 0.9342, 0.9667 and 0.9253 at tt, ss and ff, with end
   offsets of 50.5 against 32.7, 49.8 against 21.2 and 20.8 against 11.4 ps.
   A fit with a static offset beside the gain put the tt run at 0.943 and
   12.8 ps (3.9 ps rms against 13.3 without the offset), the part left by
   the chip's own PFD edges (4.14, 7.15).

7.15 Model's lock point taken on the pump bench's edges
   With the fitted divider's edge repaired (7.13), the lock runs still
   ended 17.8, 28.6 and 9.4 ps further from lock than the model at tt, ss
   and ff, near the lock point that the settling run's drivers give on the
   pump bench (4.14). Fix: the loop bench's model searches the pump's lock
   point with the PFD driven as in the settling run, the reference through
   the DTC at code 0 and div through the divider's output stage, with the
   top's wires and clock buffers, and the skew read at the PFD pins. On the
   runs of 7.14 (compared again with the bench's own functions and the new
   fit) the model's lock point is 24.1, 31.8 and 11.7 ps, the end offsets
   50.5 against 52.6, 49.8 against 52.1 and 20.8 against 21.9 ps, the
   fitted loop gain 0.9639, 0.9774 and 0.9355, and the phase step 3.63,
   4.76 and 5.90%.

7.16 Transistor cycles started on a drifting control node
   In the clean-clone run of commit 87b5154 the ss cycle runs reached their
   first comparison with the control node -16.8 and -20.9 mV from its preset
   at R = 30.3 and 29.7, so the oscillator ran 975 and 1228 ppm slow and the
   early runs' divider error grew from 67.5 and 72.9 to 165.1 and 209.4 ps
   (design review R-28). The drift was taken for the varactors' start-up
   charge. First attempt: the filter held on the preset path, at the fine
   sweep's lock voltage, until the reference started (cycles-only design
   run at ss, commit 51e27a2). The check runs still read -17.3 and -20.3 mV
   and -1004.8 and -1193.6 ppm, and the early runs went from +68.1 and +73.0
   to +167.0 and +209.8 ps. Held design runs of the same deck found the
   cause (the check run's deck of 51e27a2 edited to hold the preset all
   through): the control node settled 25 mV
   below the preset level with 2.9 uA flowing through the filter's series
   resistor into the varactors, and none with the oscillator off. Device
   bypass (``bypass=1``) made that current: without it the current fell to
   0.03 uA and the node stayed within 0.5 mV of the preset, and gear
   integration with bypass left 2.1 uA. Fix: the transistor runs and the
   fine sweep that sets their lock voltage go without device bypass; the
   filter is held on the preset path, as the sequencer's PRESET state holds
   it, until the pump turns on, at a level read from the pre-run so that
   the node sits at the lock voltage; and the early run's direction gates
   like the late run's. The preset ladder's own levels are 0.05 VDD apart,
   so a bench source sets the ladder's output, and the bench says so beside
   the cycles' figures. The check runs then read +39.3 and +35.8 ppm at
   tt, +73.9 and +52.9 ppm at ss and +61.0 and +53.1 ppm at ff against the
   channel (R = 30.3 and 29.7), with the control node within 1.04 mV of the
   lock voltage, and every table check was met. The cycle runs are given in
   the next table, from cycles-only design runs (``python3 -m
   fridtc.benches.loop --corner CORNER --jobs 4 --cycles-only``, ss at
   commit 497abc3, tt at 67535f3, ff at b215956, which differ in comments
   and in files the runs do not read). Every run counted no divider error
   and moved the control voltage the right way.

   .. list-table::
      :header-rows: 1

      * - Corner, R
        - Late: first to last error (ps)
        - Late: control change (mV)
        - Early: first to last error (ps)
        - Early: control change (mV)
      * - tt, 30.3
        - -68.4 to -46.0
        - -12.7
        - +51.6 to +26.4
        - +5.9
      * - tt, 29.7
        - -63.3 to -26.5
        - -8.0
        - +56.7 to +43.6
        - +10.7
      * - ss, 30.3
        - -66.8 to -25.4
        - -8.8
        - +53.2 to +26.6
        - +8.1
      * - ss, 29.7
        - -66.8 to -17.0
        - -8.4
        - +53.1 to +34.8
        - +8.9
      * - ff, 30.3
        - -70.7 to -49.8
        - -12.4
        - +49.2 to +20.9
        - +7.2
      * - ff, 29.7
        - -65.2 to -37.8
        - -13.4
        - +54.7 to +37.3
        - +5.7

   Without device bypass the cycles-only run at ss took 2141.8 CPU-s
   against 1679.4 s with it (commit 51e27a2), and an 80 ns held run of the
   same deck 329.3 against 287.6 s side by side. The tt and ff cycles-only
   runs took 2929.6 and 3693.1 CPU-s on a fully loaded machine. A whole ss
   run at commit 05d2e28 (``--jobs 3``, 3941.2 CPU-s, 23.7 minutes) gave the
   same cycle figures, and its fitted runs, which keep device bypass and
   the filter floating, the same lock error (3.444 ps), phase step (4.55%)
   and frequency step (23.25%) as before; power read 12.81 mW.

7.17 Check run's divider apart from the pre-run's at ss
   On the wider band bank (1.10) a clean-clone run of commit 3e864d7
   stopped the loop bench at ss with "no divider edge within 2 ns of the
   comparison at 71.350 ns in the check run" of its transistor cycles at
   R = 30.3 (band 1, 0.9059 V). A cycles-only design run at ss gave the
   same stop. The check run's divider edges came 2.303 ns, seven
   oscillator periods, after the pre-run's, while the tank's phase at
   30 ns agreed within 7 ps: the divider's count state comes out of the
   oscillator's start-up, and the pre-run differs from the check run
   before the divider settles, by its reference from 3 ns on and its
   preset at the lock voltage rather than the level read from it. The
   reference was placed on the pre-run's divider, so the check run's
   comparisons fell 2.05 ns from its divider edges. Fix: a check run
   whose comparison has no divider edge within 2 ns is run once more,
   paired on its own divider. Its reference, like the first check run's
   and the cycle runs', starts after the oscillator has settled, so the
   runs agree until the divider's state is set. The cycles-only design run
   at ss (``python3 -m fridtc.benches.loop --corner ss --jobs 4
   --cycles-only``, 3615.8 CPU-s, 23.8 minutes) moved the divider by the
   same 2.303 ns, paired every comparison of the second check run, and
   gave the cycle runs in the next table, with no divider count error and
   the control voltage moved the right way in each.

   .. list-table::
      :header-rows: 1

      * - Corner, R
        - Late: first to last error (ps)
        - Late: control change (mV)
        - Early: first to last error (ps)
        - Early: control change (mV)
      * - ss, 30.3
        - -63.9 to -27.0
        - -8.5
        - +56.1 to +33.4
        - +9.1
      * - ss, 29.7
        - -66.6 to -15.0
        - -7.8
        - +58.3 to +42.9
        - +9.8

7.18 Model comparisons started off the runs' own state (loop gain at ff open)
   On the wider band bank (1.10) R = 30.3 locks at ff on band 6 at
   1.066 V, against 0.856 V before. The clean-clone run of commit 1d1183d
   missed the frequency step by 34.71% at ff (15.07 and 25.52% at tt and
   ss) and fitted 0.8846 of the model's loop gain at ff (0.9694 and
   0.9810). Design runs on copies of its ff folder found two causes.

   - The step run's filter was not where the model started. Its start
     from the lock values (``.ic``) moved the pump node by +10 mV within
     0.1 ns, as the pump's floating switch nodes (ou at 1.72 V, od at
     0.09 V in the operating point) settled. The step came 14 ns after the
     pump's enable. With the pump disabled, the PFD held DN for the 40 ns
     before the first reference edge, and the dump node, whose buffer
     gives or takes 10 uA, ran to 1.46 V with the up source's node pu
     behind it. The first two comparisons after the enable then carried
     +22 and +8.5 fC where their -12 ps asked for -3 fC, which lifted the
     control node by about 4.5 mV (0.45 MHz) just before the 2 MHz step.
     The model, started at the preset, had neither.
   - The pump's charge per comparison is not its DC current times the
     pulse. With the output held by a source at ff and 1.066 V, a pulse of
     800 ps gives 0.89 to 0.91 of it and 1200 ps 0.85 to 0.86: dump rises
     at about 0.2 V/ns while one source is steered out, and pu's charge
     goes to the output when the other side turns on. Within 100 ps of
     zero skew the charge slope is 1.1 to 1.2 times the current. tt at
     0.809 V gives the same shares, but the ff loop on band 6 (100 MHz/V)
     is slower and more of its comparisons are long.

   Fix: the model starts from the run's own pump, zero and control node
   voltages, read 0.5 ns before the raw reference edge of its first
   compared cycle, and the step comes 150 ns into a 0.8 us step run, 11
   comparisons after the pump's enable, with the comparison started two
   comparisons before it. Design runs of this change (``python3 -m
   fridtc.benches.loop --corner X --no-cycles --jobs 3``, schematic with
   the DTC extracted) gave the frequency step 16.02, 21.70 and 17.36% at
   tt, ss and ff, the phase step 4.81, 5.20 and 9.45%, and loop gains of
   0.9419, 0.9412 and 0.8763; at the lock run's first live comparison the
   control node sits 11.9, 9.9 and 8.6 mV below the lock voltage after the
   reset code's comparisons. The clean-clone run of commit e206c82 gave
   the same figures.
   Attempt on the model's pump (design experiment, not adopted): the
   charge of each comparison from a table of held-output runs at 21 skews
   from -1200 to +1200 ps gave loop gains of 0.9845 at tt and 0.9205 at
   ff, the phase step 1.68 and 5.53%, and the frequency step 10.53 and
   20.19%. A table at each fit's lock voltages costs about 25 CPU-minutes
   a fit, and it was not built.
   Open: loop_gain_ratio at ff and model_freq_step at ss, where the
   transistor frequency runs ahead of the model's by up to 0.43 MHz 15
   cycles after the step, as the near-lock charge slope above would give.
   The pump's enable is not mended either: the first pulses after cp_en
   rises carry the dump node's offset from the disabled time.

8. Loop logic
-------------

Every run named here is the logic in Icarus against the edge-by-edge model,
except in 8.11 to 8.14, which are runs of the stock OpenROAD flow.

8.1 Channel and gain words lost while the divider clock was stopped
   Words written before enable crossed to the divider domain as a toggle, and
   toggled twice (the write, then the start) while the oscillator was off. The
   toggles cancelled, so the modulator ran at 30 + 0 and G never loaded, and
   the band search counted 1036 where 1024 was right. Fix: a request and
   acknowledge handshake, in which a held request carries the newest word.

8.2 Count windows one cycle short
   The window counter was loaded with N - 1, so every 256-, 1024- and
   16384-cycle count ran one reference cycle short and read low. Fix: windows
   of exactly N cycles.

8.3 Near-integer LMS stalled 9.7% off
   At 30 - 2^-7 the transients after each residue wrap dragged the 256-edge
   skew mean, so the flop sat saturated on the same side before and after each
   wrap. Fix: the 48 edges after each wrap are left out of the skew mean, and
   once settled the skew is decided once a wrap.

8.4 LOCKED declared 9.3% off at 30 + 2^-10
   64 LMS decisions equalled one wrap, so one quiet wrap passed the settling
   test. Fix: G must also hold within one code over four consecutive wraps,
   counted only once the skew has settled.

8.5 Integer channels never left CALIBRATE
   With no noise on the flop's sign, the skew trim dithered between two codes
   for ever. Fix: a step back against the last one counts as settled.

8.6 Railed oscillator ended in band_fail, not acquire_fail
   The retried neighbour band is 1.8% off at mid-rail, beyond the band check.
   Fix: the retry skips the band check.

8.7 Near-integer gain limit-cycled about 60 codes at 2^-16
   32-edge windows took in the loop's overshoot lobe after a wrap, and a fixed
   wide step swung G past its target. Fix: 16-edge windows and one step a wrap
   that starts at 32 codes and halves on each reversal, down to half a code.

8.8 LOCKED with G unchanged at 30 + 2^-16
   Wraps seen while the skew was still moving counted toward settling, so a
   gain word started 25% high was declared settled. Fix: those wraps no longer
   count (the change of 8.4).

8.9 Bench cases that tested the wrong event
   A slip of one oscillator cycle is not a count slip, so the slip case now
   slips one reference cycle, and coincident divider edges are kicked 1 ns
   apart. A DTC scaled to 0.5 still spans a period at tt, so the short-DTC case
   scales it to 0.8 of one period.

8.10 Near-integer G settled 12% low from a low start
   At 30 - 2^-7 and 31 - 2^-7 with G started 25% low, one wrong-sign wrap
   step was followed by wraps on which the flop read the same on every edge
   before and after the wrap. The residue's sign flips at the wrap, so such a
   window sums to zero, and four of them passed the settling test (G 224.91
   against 257.22). Fix: a flat wrap restarts the settling count and steps the
   skew trim one code against the flop's reading; both cases now lock within
   0.5% of the true G.

8.11 Flow setup slack -8.0 ns at the slow corner
   The first run of the stock flow on the RTL of commit 32655b6 (flow/run.sh,
   40% utilisation) ended the repair after the clock tree at -8.0 ns with 310
   endpoints failing, and its repair after global routing made no progress.
   Every carry in the netlist was a ripple of the kit's fa cells, because the
   platform maps full adders before abc, and abc mapped onto the typical
   library. Fix: no full-adder map and the slow Liberty for synthesis, which
   took 3 to 4 ns off the worst paths; the remaining causes are 8.12 to 8.14.

8.12 Sequencer decisions took two reference cycles of logic
   The Gray count was decoded by a chain of 15 XOR gates (5.5 ns at ss) in
   front of every count comparison, and the pump trim search formed
   (12 + code) x slope, its distance from the target and the comparison with
   the best in one cycle behind the count subtraction. Fix: the decoded count,
   the count over a window, the edge-count difference, the slope and the level
   estimate are registered, and the trim product grows by the slope a code.
   The windows keep their lengths (doc/logic.rst section 7.3).

8.13 Gain LMS and skew paths 4 to 5 ns long at ss
   Each path began with the channel's near-integer test (4 ns of or4 cells
   from the fraction), then chose the step size, added it to G, subtracted the
   mark and compared the drift, all behind the flop's sign; the skew decision
   multiplied both counts and compared them after the sign. Fix: the channel's
   class is registered with its word, the words and drifts of every step size
   are formed from registers in carry-save rows and 4-bit carry-select adders
   while the sign only selects among them, and the skew sums 8 x ones less 5
   and 3 x edges are kept as registers. The edge-for-edge test holds the RTL to
   the logic reference. Open: the routed logic still misses setup by 0.52 ns
   at the slow corner on these paths (doc/logic.rst section 7.4).

8.14 Look-ahead sum and code adders ripple carries
   abc mapped the carry-select halves of the modulator into ripples of maj3
   cells, 0.9 ns a bit at ss, 0.5 to 1 ns beyond the cycle after placement.
   Fix: 4-bit carry-select blocks for the look-ahead sum and the code's sum.

8.15 Detailed routing took 56 CPU-minutes over nine passes
   In the clean-clone run of 49709ef the flow used 88 CPU-minutes, and its
   detailed router 3,369 CPU-s, while its violations fell from 4,964 to 0
   with met1 and met2 only 29 and 35% used. The violations were met1 shorts
   at the pins of small cells packed side by side in the rows, not
   congestion. Fix: one site of padding each side of every cell in global
   and detailed placement, and a global-routing adjustment of 0.9 on met1
   (flow/fastroute.tcl), which leaves met1 to pin access. The flow bench on
   the RTL of e968fc2 with the constraint of 8.16 then gave 0
   violations, detailed routing 1,092 CPU-s, global routing 517 CPU-s, the
   whole bench 34.3 CPU-minutes in 20 minutes.

8.16 bb_early constrained 1.5 ns after clk_div
   The SDC took bb_early as retimed on clk_div, but the flop retimes it on
   the falling edge of ref_d. Measured on transistors (flow/bb_early.py), it
   arrives 2.99 ns after clk_div at ss and 4.24 ns at ff. Fix: 4.6 ns at the
   slow corner and 5.8 ns at the fast corner. With it the routed logic's
   setup slack at the slow corner fell from -0.517 to -1.222 ns in the run
   of 8.15, with paths from bb_early into gain_mark at -0.79 ns beside the worst
   paths of 8.13.

8.17 Step exponent decoded in front of the gain sums (attempt 2)
   After 8.16 the worst paths (-1.22 ns) ran from the clamped mu register
   through its 1 << mu decoder into the sums and drifts of the edge-by-edge
   step, then into the settling count. The skew counts added bb_early's
   8-code step to early_base and late_base through a 24-bit carry. Tried:
   the step size registered one-hot where mu enters the divider domain, and
   both outcomes of the skew counts summed from registers with bb_early
   selecting between them, which keeps the divider domain's behaviour edge
   for edge. The flow bench on that RTL with the settings of 8.15
   stopped in global routing: the repair after global routing ended at
   -1.264 ns with 202 endpoints failing, and the incremental route after it
   reported congestion, met1 being 88% used of the tenth of its tracks that
   8.15 leaves. With the met1 adjustment at 0.8 the same RTL routed with 0
   violations (detailed routing 905 CPU-s, the bench 31.2 CPU-minutes in 18
   minutes) and missed setup by 1.196 ns at the slow corner (+1.322 ns
   fast, hold +0.266 and +0.088 ns), 0.03 ns better than without the change.
   The change was taken out again. Open: the decision and the settling
   count still run behind the sign, and a met1 adjustment of 0.9 leaves
   little room for the repair's buffers.

8.18 Gain results selected by bb_early ahead of the registers (attempt 3)
   The bb_early paths of 8.16 ran through the decision, the wrap sign and the
   step choice before the words were picked, so the sign passed some ten
   gates on its way to gain_mark. Fix: the gain word, its saturation, the mark,
   the restart of the settling and wrap counts, the wrap sign and the step
   size's halving are formed for both values of bb_early from registers,
   and bb_early selects between the two sets at the registers. The divider
   domain keeps its behaviour edge for edge (logic bench 53 cases, 0
   failures). The flow bench on that RTL (commit 795c473) with the settings
   of 8.15 routed with 0 violations (detailed routing 878 CPU-s, the bench 31.6 CPU-minutes
   in 18 minutes) and missed setup by 1.113 ns at the slow corner (+1.554 ns
   fast, hold +0.274 and +0.092 ns), 0.11 ns better than before, so the
   change was kept. Open: the worst paths now start at gain_mark and run
   through the drift comparison into the settling count, with no bb_early
   path among them.

9. Loop model
-------------

9.1 Flop threshold deck took 7 CPU-minutes
   Trim transients at a 1 ps step ran in a deck that also held nine flops.
   Fix: the trim runs have their own single-flop deck with three narrowing
   sweeps of seven points.

9.2 Flop sweep found no flip at ss
   Each sweep was narrowed on the skew measured at the pins, which is offset
   from the source skew. Fix: the sweeps narrow in source skew.

9.3 Near-integer LMS never settled in a noiseless model
   Every decision in a wrap window agreed, so the gain word sat in a limit
   cycle. Fix: 0.3 ps rms of decision noise on the flop, taken from the
   jitter budget (not measured).

9.4 Bandwidth at R = 29.6 read 0.816 MHz
   Straight lines between tuning points 0.15 V apart stepped the local gain.
   Fix: a monotone cubic (PCHIP) fit of each band, which gives 0.898 MHz.

9.5 Phase margin read +358 degrees
   The phase of the swapped-filter fault wrapped. Fix: the phase is unwrapped
   from 1 kHz.

9.6 A failed channel voided every figure of the bench
   A channel that could not calibrate made the bench exit 1, and sign-off
   discarded all its figures. Fix: such a channel leaves its row without a
   figure, so the row fails, and the bench exits non-zero only when a block run
   or the fit fails.

9.7 Near-integer gain LMS settled on a wrong gain word
   The flop sits a fraction of a picosecond off the pump's lock point with
   0.3 ps of decision noise, so the 16 edges before a wrap read nearly all one
   side, while the gain error's phase step fills the 16 edges after it. At
   R = 31 - 2^-13 (tt) the two windows read 3 of 16 and 16 of 16, a net of 6
   that fell inside the tracking block's dead band of 8, so G settled from
   248.85 to 232.84 and the spur estimate was -28.06 dBc (-28.69 dBc at ff,
   R = 31 - 2^-16). Spur runs of the bench's 30 channels on the committed
   corner cases (``fridtc.modelsim.spur_run`` called by a short script
   outside the project, not committed; two processes a corner) with a
   dead band of 4 gave -47.40 dBc at tt and -48.83 dBc at ff, every channel
   settled; with none (any net but zero) -46.52 and -48.73 dBc. At ss
   R = 30 - 2^-15 settled with neither. Traced wrap by wrap, its 16 edges
   before a wrap sat 1.6 ps earlier than the mean of the other edges, on
   which the skew loop centred the flop. Their codes are near 0 while the
   others spread over the range, so the DTC table's bow is the likely cause
   (not separated further). The before window read late on every edge; the
   first wrap (G right, the after window 3.5 ps late) gave a net of -30 and a
   32-code step, after which every wrap was flat and G never moved.
   Fix: a dead band of 4 (WRAP_DEAD), and near an integer a settled skew trim
   decided once a wrap from the early share of the 16 edges before it (RTL
   and logic reference). With no dead band the same runs settled every
   channel at every corner too (-46.52, -41.51 and -49.55 dBc), but on the
   unit test's ideal DTC a single excess decision stepped G half a code off
   and the spur rose from -80.3 to -59.7 dBc, so the dead band stays at 4.
   The model bench's design runs (``signoff sim``, its own block fits) with
   both parts of the fix: -41.28 dBc at ss (R = 31 - 2^-15) and -49.27 dBc at
   ff (R = 30 + 2^-7), every channel settled; at tt R = 30 + 2^-16 did not
   settle in 2 829 632 cycles, so the corner has no figure (the other 29
   channels reach -46.52 dBc at worst), and the logic bench passed its 41
   cases. Open at tt; listed under frac_spur.

   A trace of that channel, wrap by wrap, on the parameters that the
   clean-clone run's model bench fitted at tt (model, ``modelsim.spur_run``)
   showed the step halve down to half a code by the 15th wrap, after which G
   walked between 255.14 and 256.64 codes. Every walk to a full code from the
   settling mark restarted the count, flat wraps restarted it too, and the
   settled skew trim moved between 31 and 32 on nearly every wrap, so four
   quiet wraps in a row never came. On tests/cases/model_tt.json, whose lock
   skew differs by 0.014 ps, the same channel settled after 1 048 592 cycles
   (-56.10 dBc). With the model of this release (the settled oscillator, the
   filter's node loads and C3 at 0.7 pF) every tt channel settled in the
   clean-clone sign-off run of commit 90916b5, which gave -47.64, -39.01 and
   -48.86 dBc at tt, ss and ff, so the row is met at every corner. Nothing in
   the LMS changed, so the settling test's fragility stays as described.

9.8 Gain calibration failed on three ss channels
   R = 29.755, 30.364 and 30.400 locked at 0.55 to 0.59 V at ss, where the
   oscillator gain is 68 to 81 MHz/V. Their count slope of 32 to 34 was below
   the calibration's floor of 35.4, because the pump trim ended about 3 codes
   short of the target Icp * Kvco / N, and trim_fail was raised. Cause: the
   band search counted at mid-rail (0.50 VDD), while the tuning curves are
   steepest near 1.0 to 1.1 V, so the nearest band at mid-rail could lock in
   the flat foot of a curve. Fix: the search counts at 0.55 VDD
   (SEARCH_LEVEL, RTL and logic reference). ``make model-cal-sweep`` over
   141 channels calibrates every one at tt, ss and ff, where the search at
   0.50 VDD failed ten ss channels.

9.9 Phase margin 52.7 degrees at ss with the control node's load
   The model's filter was the lf cell alone. AC runs of the oscillator's
   control input at 1 MHz give 0.57 to 0.78 pF at the lock voltage of
   R = 30.3 and 0.16 to 0.92 pF over the control range, beside C3 = 1.4 pF,
   and the idle pump puts 43 to 139 fF on the pump node beside C2 = 2.8 pF.
   On the corner cases of the earlier oscillator, both loads in the model
   gave a worst margin of 56.69, 53.54 and 57.21 degrees at tt, ss and ff;
   on the regenerated cases of the merged oscillator 56.80, 52.74 and 57.14.
   Fix: the model's filter carries both loads, measured at each corner over
   the tuning table's control voltages and taken at each channel's lock
   voltage, and C3 is halved to 0.7 pF, so that C3 and the varactors
   together stay near the 1.4 pF of the design at the lock voltage. With
   the new C3: 59.80, 57.32 and 59.49 degrees on the earlier cases, and
   59.88, 56.66 and 59.38 degrees on the regenerated ones (model bench,
   ``--loop-only``). The pump bench at tt with the new C3 and the merged
   oscillator (design run) gave a reference spur of -94.36 dBc and 7.96 ps
   of trim left.

9.10 Model fit's design run failed on the oscillator's new bench
   The oscillator bench now loads the tank with the first divider cell and
   the output buffer, and ``make model-cases`` stopped at ngspice's unknown
   div23_cml. Fix: the design runs of the model fit and the pump bench take
   div23_cml and outbuf with their cells (sign-off's netlist holds them
   already).

9.11 Fractional spur near -20 dBc on channels that settle early
   With the extracted DTC the clean-clone run of commit b086638 gave -22.22
   dBc at tt (R = 31 - 2^-11) and -18.02 dBc at ss (R = 30 + 2^-11) against
   -36. The DTC's output wire had moved the pump's lock point 5 ps later
   (11.10); with the output inverter at 3 and 6 um it is back at +6.2 ps at
   tt, and the logic bench passes again, but the model bench on the new
   cases still gives -22.82 dBc at tt (R = 30 + 2^-12) and -23.13 dBc at ss
   (R = 30 - 2^-11). In every failing channel the LMS and skew loop are
   taken as settled after 16,401 to 24,592 cycles, against 45,000 or more on
   the neighbouring channels, and the tone stays with the gain word at its
   right value. A straight DTC table with the same end points gives -22.98
   and -17.64 dBc on the two ss channels, and scaling the table's span at ss
   to 800, 1000 and 1095 ps gives -56.6, -19.8 and -58.4 dBc, so the DTC's
   shape is not the cause. Cause (design review R-26): the first four wraps
   fell inside the dead band, so the near-integer step stayed at 32 codes
   and the settling test passed, and the next wrap just outside the dead
   band moved G by 32 codes for a whole residue period. Fix: a wrap inside
   the dead band halves the step as a reversal does, and near an integer G
   counts as settled only at the last step of half a code. The model bench
   at commit 710600b gives -49.91, -44.80 and -50.77 dBc at tt, ss and ff,
   with every channel started from the reset gain word (doc/model.rst
   section 4).

9.12 Edge-by-edge LMS settled 2% off at a wrap every 127 edges
   With the near-integer limit at a wrap every 128 edges, channels just
   outside it ran the edge-by-edge LMS, which moves G about 0.002 code an
   edge there, and the 64-decision settling test passed before G had come
   in (design review R-22). Runs of ``gainsweep.settle`` at tt with the
   limit patched back to 512 (commit 710600b, started 25% low and high)
   settled -0.00 and -0.16% off at a wrap every 65 edges, -0.53 and -0.26%
   at 70, -0.48 and -0.21% at 100 and -2.01 and -1.74% at 127. Fix: the
   near-integer search, with its wrap windows, now covers every channel
   that wraps every 64 edges or more. ``make model-gain-sweep`` at commit
   11850a9 settled within 0.59, 0.60 and 0.33% at tt, ss and ff on both
   sides of the new limit (doc/logic.rst section 6).

9.13 Reset gain word 129% high at ss
   The gain word reset to 312 codes, one period of the first-cut DTC's
   1.06 ps step. One period is 234, 136 and 411 codes of the drawn DTC at
   tt, ss and ff, and the spur runs and logic bench wrote the table's own
   gain before the LMS started, so no run made the start that the chip
   makes (design review R-29). Near an integer a start 129% high leaves up
   to 427 ps uncancelled for many wraps. Fix: the reset word is 234.0, and
   the first gain run after reset or a gain load begins with a coarse step
   of 4096 edges at a quarter code an edge on a word 1/32 off the channel,
   which wraps every 32 edges, then 512 quiet edges on the channel word
   (doc/logic.rst section 4). The DTC spans only about 1.2 periods at ff,
   so a code step on top of the running code, the other way to find the
   span, does not fit. In ``make model-gain-sweep`` at commit 11850a9 the
   coarse step ended within 2.65% from every start at every corner.

10. Sign-off run time
---------------------

10.1 Clean-clone CI took 107 minutes (open)
   The landed stop 9 ran for 6461 s against the hard limit of 120 minutes
   and the 60-minute target. Sign-off starts the benches in the order of the
   limit rows with eight at a time, so the loop bench began only after the
   model, divider, pump, DTC and buffer benches had used about 240
   CPU-minutes, 33 minutes in, and ran for 57 minutes. The fault checks then
   added 16 minutes, two rounds of the model bench and the pump bench at
   about 8 minutes each. Fix, in part: the loop bench's model is fitted on
   the bench's own tuning table without the flop runs, which its
   comparisons never read (390 CPU-s a corner); the transistor cycle runs
   end after their ten comparisons (14% shorter); the divider bench solves
   with KLU as the loop deck does (1206 CPU-s at tt, counts and margins
   unchanged to 0.4 ps); the flop thresholds at both ends of the trim and
   the trim table run side by side in the pump and model benches, and the
   model's DTC and pump tables beside its tuning, lock and flop chain (model
   fit 228 s of wall time at tt against about 540 s); the logic bench runs
   four cases at a time (7.5 minutes, 18 CPU-minutes); the model's plant
   was reworked for speed with every result unchanged bit for bit (a spur
   run at tt, R = 30 + 2^-9, 17 424 cycles: 62 us a cycle against 75 to 87
   before). A 40 ps longest step
   in the settling run halved its time points, but moved ref_d edges by up
   to 4.7 ps and the per-cycle frequency by up to 277 kHz, so it stays at
   20 ps. The clean-clone run of commit 54a2b61 on this machine took 85
   minutes (5084 s): the loop bench began 26 minutes in and ran 41 to 48
   minutes, the fault checks took 10, and the benches used 515 CPU-minutes
   against 605; that of commit 13df65c took 81 minutes (4858 s). Still over
   60 minutes, so ci_time stays pending.


   Second attempt. The landed stop 10 took 4357 s (73 minutes) in CI. In
   the clean-clone run of commit 13df65c the loop bench started 23 minutes
   in and its corners then ran for 38 to 45 minutes, though its 275
   CPU-minutes would fit in about 35 on eight cores: with three runs side
   by side, the R = 29.7 placement waited for the step run, so at tt the
   last cycle run ended 14 minutes after the settling run. In the fault
   checks sign-off ran two
   corners of a fault's bench at a time, so the model bench's third corner
   started 7.5 minutes in. Changes, each held against that run:

   - the loop bench runs four at a time: the settling run first, at normal
     priority, and every other run at nice 5, so the longest run keeps its
     core; both transistor placements and the step run beside it; a
     channel's cycle runs as soon as its placement is done. A check run ends
     2 ns past the divider edge it pairs (17% shorter). Two design runs at
     tt, before and after the priorities were set, printed every figure of
     that run unchanged; the second took 29 minutes of wall time, with the
     settling run (1549 CPU-s) the longest chain;
   - the model fit runs the pump's lock point beside the flop runs (184 s
     of wall time at tt against 228), the pump bench its enable transient
     beside its flop runs, and the logic bench its two cases of over a
     million cycles first; the model's fitted values and the pump bench's
     figures at tt are unchanged to the last digit;
   - the DTC's own configuration measures its one row, the range, on codes
     0 and 511 alone (8 s a corner against 4 to 6 minutes).

   Tried and dropped: a longest step of 100 or 200 ps in the settling run
   with the truncation tolerance at 1 (6520 and 6071 time points for 150 ns
   against 7869) moved ref_d edges by 4.8 to 5.2 ps from a 5 ps reference
   run, against 1.2 ps at 20 ps. Gear integration and no device bypass left
   the divider bench's 3.7 Newton iterations a time point unchanged and ran
   longer.

   The clean-clone run of commit 1491b5e took 71 minutes (4271 s) against
   81, with every row figure unchanged: 62 minutes of specification checks
   and 8 of fault checks (488 s against 763). The loop bench began 24
   minutes in, a minute later than in the run of 13df65c, and ran 37 to 39
   minutes against 38 to 45. Its
   settling runs took 25 to 27 minutes of wall time at full priority, but
   the runs at nice 5 got about a third of a core while they shared the
   machine with them (the pre-runs took about 320 s of wall time for 105
   to 116 CPU-s), and each corner's fourth cycle run found no free slot
   until its settling run ended, 51 to 53 minutes into CI, so the bench
   ended 10 to 11 minutes after its settling runs. A fifth slot, and
   priority for the transistor chains until their cycle runs have started,
   are the next step; the benches before the loop bench (about 170
   CPU-minutes) set its start. Still over 60 minutes, so ci_time stays
   pending.
   With the rows longest bench first (10.2), the clean-clone run of commit
   90916b5 took 61 minutes and that of commit a87c93e 44.5 minutes (2670
   s): the loop bench ran 32 to 33 minutes from the start, the
   specification checks ended after 33 minutes and the fault checks took
   11. That run's benches used 258 CPU-minutes against 367 in the run of
   90916b5; where the 109 CPU-minutes went was not examined. Under the 60
   minutes of the calibrated loop, over the specification's aim of 30, so
   ci_time stays pending with that figure.
   The clean-clone run of commit 4d3de09 took 43.6 minutes (2615 s) here,
   with 258 CPU-minutes of benches, but CI's own run of the same commit
   took 106 minutes (6346 s) when it landed, against 52 minutes for the
   landing of the DTC, whose run here took 52.8. No log of CI's run is
   kept, so where its time went was not read; a machine with fewer cores
   would stretch the loop bench's 142 CPU-minutes most. The clean-clone run
   of 02517fd here, with the same benches and every figure the same, took
   63.9 minutes and 371 CPU-minutes: each ngspice run took about 45% more
   CPU time than in the run before it (the settling run at tt 903 CPU-s
   against 617), so the machine ran slower, and the run time follows the
   machine as much as the benches. ci_time and ci_cpu stay pending.

10.2 Loop bench's transistor pre-runs stopped by a wall-clock limit
   With the locked rows now in the order of the longest bench first,
   sign-off started the loop bench at every corner at once, beside the
   model, divider and DTC benches, and the machine carried 15 to 18 runnable
   processes on its eight cores. The transistor pre-runs of both channels
   ran at nice 5 and reached only 43 of their 75 ns in ten minutes of wall
   time, the limit that fridtc.ngspice.run put on them, so they were killed
   and the loop bench failed at every corner while its settling and step
   runs went on (clean-clone run of commit 474976f, ended there 25
   minutes in). Fix: no simulator run has a wall-clock limit. A run's length
   is set by its deck's stop time, and a loaded machine only stretches it;
   the sign-off bench's own time-out still bounds each bench.

10.3 Loop bench passed its 100-minute limit at every corner (open)
   In the clean-clone run of commit 49709ef on eight cores, with every
   bench started at once and 15 to 25 runnable processes, the loop bench's
   settling run at tt got about half a core and ended 60 minutes in, and
   the twelve cycle runs of the three corners were cut off at 100 minutes,
   so the lock, power and step rows gave no value. The bench repeated work
   and simulated devices that can't move. Changes:

   - every run and fit prints its CPU seconds and its end after the bench
     started (run_cpu and run_end lines, labelled by run folder), beside
     bench_cpu_s;
   - the settling chain (its pre-run, check run and lock run) starts first
     at full priority, and until it ends at most jobs - 1 other runs go
     beside it, at nice 5, the model fit's own runs included;
   - one DTC run at the model fit's 40 codes gives the bench its DTC step
     (codes 0 and 511) and the fit its table, which ran twice before;
   - one check run places both the settling run and the step run, which
     ran two check runs of the same deck, one 10 ns longer;
   - the merged DTC check is left to the DTC bench, which keeps it, and
     no row of the loop bench reads it;
   - the fitted runs leave out the LO load inverters, whose inputs sit at
     ground there, and the port buffers of the modulus word (div_p), which
     the fitted divider does not read. The transistor cycle runs keep both.

   Design runs at tt on this machine, beside other work, with
   ``signoff sim signoff/fridtc.toml loop --corner tt`` (schematic, DTC
   extracted) gave 4641 CPU-s and 22.9 minutes at commit e968fc2, and 3507
   CPU-s and 17.2 minutes after these changes (commit 25e5709). The
   settling run took 547 CPU-s against 818 and ended 10.8 minutes in. Each
   transistor chain (fine sweep, pre-run, check run, cycle runs) now sets
   the bench's end, at 15.4 to 17.1 minutes, and its decks, the same as
   before, took 2 to 24% less CPU time, so the machine's load accounts for
   part of every difference. The DTC step moved from 1.40866 to 1.40861 ps
   in the longer DTC run, where code 511 follows code 480 and not code 0,
   and the gain word stayed 234. That moved the
   reference of every run by 0.002 to 0.02 ps, and the time steps with
   it, so the cycle runs' figures moved by at most 0.1 ps and 0.022 mV. In
   the settling and step runs, where the devices above were also left
   out, the lock error moved from 7.799 to 7.789 ps, the end offset from
   32.64 to 32.79 ps, the creep from -45.36 to -45.92 ps/us, the loop gain
   ratio from 0.9590 to 0.9598, the phase step from 3.87 to 3.84% and the
   frequency step from 13.95 to 13.91%. Nothing left out is coupled to the
   loop except through the ideal supply, so these are moves of the time
   steps, within the 1.2 ps that the 20 ps longest step leaves on ref_d
   edges (10.1). The transistor cycles still re-simulate the oscillator's
   start and the pre-run from t = 0 in every run, which is the next cut.

   The clean-clone run of commit 5fe26ec (8 cores, empty HOME, every bench
   at once) ended every loop corner, 42.9, 38.6 and 44.7 minutes in at tt,
   ss and ff, at 68.7, 62.0 and 71.4 CPU-minutes. The settling runs ended
   13.2 to 14.1 minutes in, and the transistor cycle runs, which are side
   runs at nice 5 and compete with the other benches' runs at the same
   priority, set each corner's end. So the 35 minutes asked of each chain
   is missed by 4 to 10 minutes; raising the cycle runs to full priority
   once the settling chain has ended is the next step. At ss and ff the
   same changes moved the lock error from 3.44 to 3.85 ps and from 4.59
   to 4.56 ps, the phase step from 4.55 to 4.63% and from 5.34 to 5.57%,
   and the frequency step from 23.25 to 23.53% and from 11.58 to 10.85%,
   against the run of commit 4d3de09; these too are moves of the time
   steps, within the 1.2 ps that the longest step leaves.

10.4 Loop bench's transistor runs continued from a saved state (open)
   The check run and the two cycle runs of a channel share their deck up to
   the reference's first edge, about 55 ns in at tt, and each simulates the
   oscillator's start on its own. One start run per channel, the check
   run's deck stopped at OSC_SETTLE (45 ns), wrote every node voltage and
   the coil current at its end. A continuation deck took them back with an
   ``.ic`` on every node, the coil current set by ``alter`` before the run
   and ``uic``, and its sources' times 45 ns earlier. The start run took
   69 CPU-s and the continuation 58 CPU-s for the next 17 ns.

   Against the check run of the 30.3 channel at tt in the design run of
   commit b614887 (schematic), the tank's edges stayed within 0.075 ps
   over those 17 ns, and the second divider edge within 0.055 ps. The
   first divider edge, 3.3 ns after the restart, came 0.53 ps early, and
   the control node, held through the preset path, moved by up to 0.38 mV
   in the first 0.1 ns and came back within 0.05 mV after 0.5 ns.

   The bench was then run with the check and cycle runs continued this way
   (``signoff sim signoff/fridtc.toml loop --corner tt``, schematic, on
   commit b087a6e with the change not committed) and compared with the run
   of commit b614887. The start runs took 102 and 103 CPU-s, the check runs
   140 and 142 CPU-s against 248 and 254, and the cycle runs 277 to 319
   CPU-s against 381 to 409. The bench took 3016 CPU-s and 15.2 minutes
   against 3507 CPU-s and 17.2 minutes. The lock and step figures and the
   cycle runs' first and last errors did not move, the power moved from
   15.874 to 15.875 mW and the check runs' shifts by 0.1 ps. The check
   runs' frequency error moved by -0.7 and -0.9 ppm and the drift at 29.7
   from 0.19 to 0.17 mV. The cycle runs' control voltage change moved by
   +0.021 and +0.002 mV at
   30.3 and by -0.035 and -0.072 mV at 29.7 (late, early), over the
   0.05 mV allowed, so the change was not committed and the bench keeps
   its runs from t = 0.

   Two states are not restored. ngspice ignores an ``.ic`` on the 2643
   internal body nodes of the kit's transistors (rbodymod = 1), which then
   start at 0 V, and the logic's outputs leave d_cosim only after its
   300 ps delay and 80 ps edge, so the modulus word's port buffers fell
   from 1.8 V to 0 V for that time. Neither accounts for the move. With
   rbodymod = 0 in a copy of the kit's model file (a diagnostic only), and
   with the modulus word held at its reset value for the first 0.4 ns by a
   B source, the first divider edge still came 0.54 to 0.59 ps early. The
   missing state is still to be found, for example by comparing every node
   0.1 ns after the restart with the run from t = 0. The snapshot commands
   of ngspice 45 (snsave, snload) were not tried.

10.5 CI's run of 29ba3aa stopped at its 120-minute limit (open)
   CI's own run of commit 29ba3aa had printed every specification check
   and was in the fault checks when its 7200 s ran out, and the
   clean-clone run of 2cd6af2 here was stopped at about 120 minutes with
   the model bench at ff cut off at its 90 minutes. This machine runs each
   simulation slower than the one that ran 5fe26ec in 64.4 minutes: the
   oscillator bench at tt took 5.24 CPU-minutes alone on an idle machine
   against 3.19 in that run under full load, and pytest 217 s against
   113 s. The benches are bound by CPU time on the eight cores, so the
   run time follows the machine. Changes:

   - each transient deck that fridtc.ngspice.run starts keeps only the
     vectors that it writes, prints or measures (one .save line), where
     ngspice kept every node and branch. The results are the same to the
     last digit. 15 ns of the transistor pre-run at R = 30.3, four copies
     with and four without side by side, took 74.7 CPU-s against 78.6 on
     average, with 60 MB less memory; a band run of the oscillator bench,
     three of each side by side, 42.0 CPU-s against 42.3, within the
     spread of single runs here (36 to 49 CPU-s). The pump, model and
     oscillator benches at tt gave every figure as before (signoff sim,
     schematic; the pump bench -92.64 dBc and 7.28 ps, the model bench
     0.912 MHz, 59.87 degrees and -48.98 dBc), and the divider bench at tt
     no count error and the 316.1 ps return margin of the design run of
     29ba3aa;
   - the tuning table that the pump and model benches both take at each
     corner (blockruns.tuning_table, eight bands at nine control voltages)
     is a shared run: it is simulated once for each key of its deck and
     of the cells that the deck reaches, by the bench that reaches it
     first, and the other bench takes its files (build/runs). At tt the
     two benches' band decks have the same keys. The pump-servo fault
     leaves the oscillator's cells as they are, so in the run below its
     pump benches took the table from sign-off's copy of the build, and
     the filter fault, whose filter the band decks reach, ran it again;
   - pytest runs beside sign-off, and its log is printed after it;
   - the model bench runs at nice 5, as the other block benches.

   The clean-clone run of commit 864371e, with these changes, took 121.9
   minutes (7313 s), still past the limit: 99.1 minutes of specification
   checks and 22.7 of fault checks, 742.9 CPU-minutes of benches, every
   miss on the pending list. The loop corners ended 81 to 87 minutes
   after they started. The divider's two samples at -40 C and the
   oscillator bench started only when the loop's places among sign-off's
   eight commands came free, and ran for the last 12 minutes on a load of
   4 to 10. The fault checks run two corners of a bench at a time: the
   filter fault's model bench took about 14 minutes at ss and tt, beside
   the other two faults, and 8 minutes at ff after them.

   Second attempt, not run whole before this release: the lock decks
   (the flop's thresholds, the chip's drivers and the pump's lock points)
   and the flop's trim deck are shared runs too. At tt the pump and model
   benches of that run had the same keys for the flop's decks at both ends
   of the trim and for the trim deck, so one bench takes them from the
   other. The model and pump benches run six runs at once against three,
   which changes no deck, so that their chains are shorter in the fault
   checks, when the machine is not full. Design runs of both benches at
   tt and ff side by side (signoff sim) gave the figures of that run to
   the last digit: at ff -90.91 dBc and 4.52 ps, the pump bench's
   tuning taken whole from the model bench and its bench CPU time 7.2
   minutes against 14.25, and the model bench at ff 0.888 MHz, 59.39
   degrees and -51.75 dBc, in 6.9 minutes of wall time beside the pump
   bench. In a clean-clone run of commit 2f6f0e2, read until 61 minutes
   in, the model benches ended 34 to 39 minutes after they started
   (43 to 48 in the run of 864371e), and the pump benches took the
   tuning table and the flop's decks whole from them and gave the same
   figures at every corner in 2.7 to 2.9 CPU-minutes against 12.5 to
   14.3. That run was not read to its end, so its time is not known
   and ci_time stays pending.


11. DTC layout
--------------

Capacitances here are Magic's C-only extraction, of the unit cell alone or of
the whole cell by ``signoff extract signoff/dtc.toml``. DRC and LVS are those
of ``signoff run signoff/dtc.toml --only drc,lvs``.

11.1 Unit bottom node at 0.98 fF on the first drawing
   The first unit cell took its bottom node from a via stack at the left end
   of a three-contact drain row, through 1.85 um of li to a clear device
   beside the upper finger, with 0.35 um pads on met1 and met2. The cell alone
   extracted 0.98 fF from the bottom node to everything but ramp, 0.80 fF of
   it to vss and substrate, mostly the fringe along the edges of the plate and
   the li. Fix: the stack sits between the two drains with pads at their least
   legal area (0.87 fF), and the clear device lies in line with the drain row
   with the MIM over the switch, so 1.25 um of li is left (0.85 fF alone, 0.93
   fF in the array). A 4 um column pitch against 3.3 um gained only 0.04 fF in
   a block of 3 x 3 cells, so the pitch stayed.

11.2 Source pin via short of its met1 enclosure
   KLayout reported via.5a 72 times and Magic via.4a-via.5a 304 times on the
   latch, clock and driver devices. The via1 of each source pin sat 0.07 um
   from the end of the source bar and 0.065 um from its sides, under 0.085 um
   on two adjacent edges. Fix: the pin moved 0.015 um in along the bar.

11.3 Latch row tracks within capm.2b_a of the first column
   Once the MIM moved to the left of its cell, the plates of the first column
   came within 0.86 um of the met3 gate tracks of the latch rows, which end at
   their buses (KLayout capm.2b_a, 1.2 um, and Magic capm.11, 1.34 um from the
   capm). Fix: the first bus is 2 um left of the array.

11.4 Offset bank gathered in two octants and their mirrors
   The first unit map took the mirrored pairs in order of distance and, within
   a ring of equal distance, of angle from zero, and gave pair i to the group
   of its lowest set bit. Most rings on this grid hold four pairs and start on
   an odd index, so the offset bank held 66, 35, 63 and 36% of the units in
   the four octants of the upper half: centroids exact, spread poor. Turning
   the start angle by the golden ratio from ring to ring still left 57 to 60%
   in four octants and 40 to 42% in the other four. Fix: the offset bank
   takes one colour of the checkerboard and bit 8 the odd columns of the even
   rows, and only bits 0 to 7 come from the ring order.

11.5 Ramp coupling beside the MIM device
   The extracted unit holds 0.28 fF (alone) to 0.31 fF (in the array) from
   ramp to its bottom node besides the cap_mim_m3_1 device, and a plate, capm
   and strap alone gave 0.27 fF. Magic keeps the capm on a plane of its own,
   after metal5 in its plane order, so the capm is no shield between the met4
   strap and the plate. It is 0.31 fF on 899 units and 0.34 to 0.42 fF on the
   124 next to the dummy ring, whose plates sit on ramp. It adds to the unit
   capacitance, not to its bottom node, so the bottom-node figures leave it
   out.
   Traced by ``make unit-cap`` (fridtc/unitcap.py, run by
   tests/test_unitcap.py), which extracts the unit alone with signoff's
   commands and sets the ramp's couplings beside a calculation from the drawn
   boxes with the kit's values for Magic (area 84.03 aF/um2 from met4 to
   met3, fringe 70.52 aF/um down from a met4 edge and 42.64 aF/um up from a
   met3 edge, falling off as 0.6366 atan(0.02 C d) up to the 8 um halo). The
   result at commit 497abc3 is given in the next table, in aF.

   .. list-table::
      :header-rows: 1

      * - Part
        - By hand
        - Extracted
      * - strap over plate, over the capm (1.095 um2)
        - 92.0
        -
      * - strap over plate, beside the capm (0.398 um2)
        - 33.4
        -
      * - strap edges onto the plate, over the capm
        - 85.8
        -
      * - strap edges onto the plate, beside the capm
        - 31.2
        -
      * - plate edges onto the strap
        - 16.7
        -
      * - ramp to bottom node
        - 259.2
        - 283.2
      * - ramp to vss (strap over substrate, rail and its edges)
        - 268.9
        - 274.7

   The hand calculation falls 8.5% short of Magic on the ramp to the bottom
   node and 2.1% on the ramp to vss, within the check's 15%. Of the ramp's
   coupling to the bottom node, 177.9 aF (69%) lies where the capm, on the
   ramp, covers the plate, and the kit's MIM model already holds that field,
   so it is counted twice. The rest, beside the capm, is real. The other
   capacitances of the unit alone are bottom to vss 703.7, bottom to clear
   58.5, bottom to gate 48.2, clear to ramp 10.2 and gate to ramp 3.5 aF,
   which were not calculated by hand (the bottom node's were sized in 11.1).

11.6 Schematic on unit cells simulated one unit a bit
   With the bank written as instances of dtc_unit with m = 2^k, the DTC bench
   on the schematic gave a range of 11.0 ps at ff (``signoff sim
   signoff/dtc.toml dtc --corner ff --schematic``) against 355.95 ps on the
   extracted layout. ngspice applies the m of a subcircuit instance to the
   elements inside it but not to the kit's subcircuits: four 10 um MIM units
   behind m = 4 gave 0.206 pF in an AC run, as one unit does, and a plain
   capacitor in their place was multiplied. A parameter of the unit passed to
   the MIM's mult and m gave 0.824 pF; it was not tried in LVS, which expands
   m on the instances and matches as the schematic stands. The extracted
   netlist is flat, so the drawn rows are not affected. Fix: m=1 on each kit
   call in dtc_unit (3.7), which LVS still matches.

11.7 Low bits light on the extracted layout
   On the first extraction the weights of bits 0 to 4 at tt came out 2.0,
   1.26, 0.54, 0.27 and 0.10 units a unit, and at ss a code repeated three
   times gave 1.06, 2.26 and 8.53 ps for code 1. Every gate track runs through
   all 1,155 cells, so each carries 1.0 to 1.3 pF, 0.9 pF of it to the tracks
   beside it, and the drivers of bits 0 to 4 (0.42 to 1.68 um) were sized for
   their own few switch gates. The gate of a bit just switched on was still
   at 1.54 V when the ramp started at ss. Fix: the pull-up of every gate
   driver at 13.44 um, bit 8's, and the pull-down of bits 0 to 6 at 6.72 um;
   weights then 0.97 to 1.12 units a unit at tt, ss and ff (bit 0 at tt
   the heaviest, 0.17 ps), and a repeated code within 0.1 ps at ss (design
   runs on the merged extraction at a 10 ps step).

11.8 Flat extracted DTC ran out of memory
   The first sign-off design run of the dtc bench on the flat extraction was
   killed by the kernel: each ngspice run of the flat DTC held 2.9 GB, and
   eight mismatch samples ran side by side. The kit's MOS subcircuits carry
   their binned model cards inside them, so every instance holds its own
   copy, and the flat DTC has 4,100 of them. Fix: the flat netlist joins the
   two fingers of each switch (exact, with their junction areas) and drops
   the dummies, whose terminals sit on one net (1.7 GB, 3,142 devices); a
   mismatch sample reads no range, so only the corner runs simulate it.

11.9 Merged against flat scattered by the time step
   The first comparison of merged and flat DTC at tt gave up to 0.19 ps at
   code 255, against the 0.1 ps own check, at the sweep's 50 ps largest
   step. At 10 ps the same netlists agreed within 0.015 ps, so the scatter was
   the time step's. Fix: the check runs both at 10 ps.

11.10 Lock point moved by the DTC's output wire
   With the extracted DTC the pump bench put the lock point at +12.5 ps at
   the PFD pins at tt, against +6.2 ps on the schematic of the release
   before, and left 4.16 ps of skew trim against the 4 ps row
   (``signoff sim`` of the pfdcp bench at tt). The out track ran from the
   output inverter to a port at the cell's right edge and carried 11.5 fF,
   and cmp 13.4 fF, against the 2 and 1 fF that the schematic had assumed,
   so ref_d's edge was slower than the divider's (4.14). Fix: out labelled
   over the inverter, 7.9 fF; the lock point then sat at +11.2, +11.1 and
   +4.5 ps and the trim left 4.46, 7.55 and 7.83 ps at tt, ss and ff. The
   rest of the load comes from the row's tracks that pass over the inverter.
   The model's fractional spur and two logic bench cases at R = 30.5 failed
   with the lock point there (9.11). Second fix: the output inverter at 3
   and 6 um, 1.5 times the divider's output stage, which put the lock point
   at +6.2 ps at tt with 5.39 ps of trim left (4 and 8 um gave +3.2 ps and
   5.90 ps; pump bench design runs at tt on the extraction).

11.11 Ramp resistor can't buy back the ff range (open)
   Design review R-30 asks for 10% over the 360 ps range at ff with the
   coupling of 11.5 that the MIM model already holds taken out. The design
   runs of ``make dtc-range-strap`` (fridtc/unitcap.py, codes 0 and 511 on
   the flat extraction, commit 05d2e28) take the hand calculation's share
   over the capm (68.6%, 219.8 fF on 1,023 units) out of every
   ramp-to-bottom capacitor. The ranges are given in the next table (ps).

   .. list-table::
      :header-rows: 1

      * - Extraction
        - tt
        - ss
        - ff
      * - as drawn (the sign-off figure)
        - 719.8
        - 1239.6
        - 410.6
      * - double count taken out
        - 681.5
        - 1188.8
        - 381.8

   Taking the whole strap coupling out (320.3 fF) gave 368.6 ps at ff, a
   lower bound. A working copy with the ramp resistor at l = 8 (527 Ohm at
   tt, not committed) gave 443.5 ps at ff as drawn and 398.4 ps with the
   whole coupling out, but at ss the DTC bench found no output edge for code
   511 (``signoff run signoff/dtc.toml``, whose DRC, LVS and fault passed).
   At l = 7.2 the ss delay is 3.420 ns at code 0 and 4.659 ns at code 511,
   and the output must come before the reference falls 5 ns after its rise,
   so the resistor can rise by about 5% at most. Scaled from these runs,
   that leaves about 393 ps at ff with the double count out, so the
   resistor stays at l = 7.2. The ff range needs a smaller spread between
   ss and ff, or a shorter base delay at ss.

11.12 Tap rows flush with their psdm at the array's ends
   A clean-checkout run of the sign-off command found no fault, but a
   KLayout deck with rule psd.5a (diffusion or tap enclosed by psdm by
   0.125 um) found 66: both ends of each of the 33 unit rows. Each unit's
   ptap runs from edge to edge under its own psdm, so abutted units make one
   tap row whose psdm stops where the tap stops, at x = 0 and x = 115.5 um.
   The kit's KLayout deck that sign-off runs has no psd.5a or nsd.5a rule.
   Fix: psdm 0.125 um past both ends of every row, and of the unit drawn
   alone (layout/dtc.py, tap_ends). The own check tests/test_layout_implant.py
   grows each diffusion and tap by 0.125 um and finds no part outside its
   implant in the DTC or the unit; on the earlier drawing it finds the 66.
