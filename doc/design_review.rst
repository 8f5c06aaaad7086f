.. ----------------------------------------------------------------------------
.. design_review.rst : faults found in the plan and what covers them
.. ----------------------------------------------------------------------------

Design review
=============

The plan was reviewed twice by reading and calculation before design work,
each time by reviewers who had no part in it. Their faults are kept here with
the failing case, its severity, the fix taken, and the test or run that covers
it. "Not yet run" means that the part which the test needs is not built.

1. First review
---------------

The ten faults of the first review are listed in the next table. All ten were
judged serious.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Fault
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - A binary band search keeps the band next to the target, which a 1.3-step
       band cannot reach (R = 30.25 between mid-rails 3.080 and 3.013 GHz).
     - Both neighbours counted over 1024 cycles and the nearest kept; bands
       reach 0.6 step either side of mid-rail; ACQUIRE retries the neighbour.
     - vco bench prints reach_steps_min (0.74 step at tt, 0.62 at ss, 0.80 at
       ff, schematic); logic bench cases band_{tt,ss,ff}_{0.6,0.8,0.95} lock on
       the nearest band (all pass, model of each corner).
   * - DR-2
     - Gain measured at mid-rail leaves the bandwidth at 0.63 to 0.72 MHz on a
       tapered tuning curve.
     - Slope measured between the two preset levels that bracket the lock
       voltage, with 16384-cycle counts and a 4-bit pump trim.
     - model bench on a grid of channels across the range and across one band
       at every corner, with the logic's calibration; after the band search
       moved to 0.55 VDD (doc/failures.rst 9.8) the design runs give a worst
       channel of 0.910, 0.909 and 0.884 MHz at tt, ss and ff, and
       ``make model-cal-sweep`` calibrates all 141 channels of a 0.01 grid.
   * - DR-3
     - Band overlap falls to 7 to 14% at ss.
     - Each band at least 1.6 steps wide at tt, tuning 2.82 to 3.26 GHz.
     - vco bench at every corner: overlap 63.6% at tt, 39.8% at ss, 87.4% at
       ff; slow-cold crossing (ss, 1.71 V, -40 C) 51.0% (schematic).
   * - DR-4
     - DTC range 291 to 340 ps at ff, below one oscillator period.
     - At least 540 ps at tt with the drawn unit capacitor, sized from the
       kit's corner expressions.
     - dtc bench at ff: 396.7 ps and 435 codes a period; tt 662.5 ps
       (schematic). The drawn unit is not yet drawn.
   * - DR-5
     - 256-cycle lock windows pass a loop that slips one cycle in 1024.
     - Lock on a constant edge-count difference over 1024 cycles, loss on any
       change, ACQUIRE timeout with one neighbour retry.
     - Superseded by R-5 (8192-cycle window); logic bench cases with the
       oscillator railed short and a slip while locked.
   * - DR-6
     - The loop run could not settle, and a 20-cycle fit passed an open loop.
     - Preset to the lock values, 400 ps start, 40-cycle phase fit, peak over
       the last 20 cycles, start error below 300 ps fails the bench.
     - loop bench (start error printed, bench exits non-zero below 300 ps);
       lock_error is measured by fridtc/lockmeas.py, whose tests include a
       200 ppm frequency error that must read above 20 ps. The one-off run with
       cp_en held low is recorded in section 3.
   * - DR-7
     - CI needed 450 CPU-minutes against 240.
     - One lock run that is also the phase step, a 0.8 us step run, short block
       measurements.
     - CI prints the time of every bench (fridtc/cputime.py); section 3 gives
       the measured lock run.
   * - DR-8
     - The bang-bang sign reached the logic one cycle early or late by a race.
     - Sign retimed on the falling edge of ref_d, read at divider edge k+1 with
       r[k] held one stage; one latency table.
     - The retiming flop is in the bbpd cell; tests/test_rtl.py checks the
       pairing of the RTL; logic bench cases sign_{30.3,30.5,29.7,30+2^-10}
       with G started 20% high and low pass, and the logic fault (sign one cycle
       late) is a [[fault]] of the logic bench.
   * - DR-9
     - Ideal, unloaded bridges between the logic and the blocks.
     - Kit cells at every logic port, explicit bridge delays and edges.
     - The loop deck; the bridges are listed in section 4.
   * - DR-10
     - Coherent spur terms were summed in quadrature.
     - Tone-by-tone linear budget with the loop peaking.
     - model spur runs over the near-integer channels at every corner; the
       synthetic INL bow of the review is not injected (not run).

2. Second review
----------------

The four cases of the second review are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - On an integer channel the residue is constant, so the LMS sign carries
       no information about the gain word, which drifts to its limit and ends
       in cal_fail.
     - Hold the gain word and skip its settling test when F = 0; near
       integers, update only on equal numbers of cycles either side of a wrap.
     - Built: the gain word is held on an integer channel (cold starts at 30.0
       and 31.0 keep G), and near an integer the windows either side of each wrap
       are equal (logic bench).
   * - 2
     - A channel change while LOCKED never repeats the band search and can end
       in acquire_fail (29.6 to 31.0 is 2.3 band steps).
     - A CHANNEL write while enabled restarts from PRESET, with a control bit
       that keeps the band for small steps.
     - Built: logic bench case change_29.6_31.0 moves from band 4 to band 2 and
       locks.
   * - 3
     - Toggling 29/30 changes two divider bits, and a word arriving between
       the two cells' sampling moments divides by 28 or 31.
     - The divider latches its word while c3 is low and mo3 is high (N - 8 to
       N - 4 input periods), so a word that changes up to N - 9 periods after
       an output edge sets the next full cycle; the logic sends the word one
       accumulation ahead.
     - Closed with R-1: the tank-driven mmd bench counts both sequences right at
       every corner, and the loop bench's transistor cycles at 29.7 count right.
       The transistor step run 29.70 to 29.72 (make loop-step-29) was not rerun.
   * - 4
     - The drawn DTC has no configuration that requires DRC and LVS.
     - A second configuration of kind analog for the dtc cell, with layout,
       schematic and extracted benches.
     - signoff/dtc.toml of kind analog lists the DTC with its layout
       (layout/dtc.py) and C extraction; DRC and LVS pass, and its drawn
       range row is pending.

3. Reviews of the first closed loop and of the calibrated-loop plan
-------------------------------------------------------------------

The first closed loop and the plan for the calibrated loop were reviewed in
the same way. Their findings are listed in the next table, all judged
serious. R-18 and R-25 came from a later review of the model against the
transistor runs. R-12 to R-14 and R-20 were taken up with the drawn DTC.
R-17, R-22 and R-23 were taken up with the logic repairs of the spur review
(section 6). R-21 is beyond the specification and stands in signoff/pending
under review_r21.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Fault
     - Failing case
     - Fix
     - Covered by
   * - R-1
     - The divider counted 30 for 29 in 22 of 65 intervals in the closed loop
       (R = 29.70 to 29.72, tt) and 30 for 31 at ss.
     - The cause was the CML cell's swallow decision on the real tank
       (doc/failures.rst 5.12); wider mo swing, and the modulus return
       delayed to the CML cell alone (5.13).
     - mmd bench at every corner (row divider_count), 40 intervals of each
       sequence at 6.5 ps, margins printed; a 3.25 ps design run at tt
       (``make mmd-half``); the loop bench's transistor cycles at 29.7 and
       30.3.
   * - R-2
     - The flop's threshold sat outside the +/- 8 ps skew trim at ss and ff.
     - Arbiter on two equal capture flops, a trim replica on the divider
       branch and a 6-bit trim (5.8).
     - pfdcp bench at every corner (row bb_trim_margin, with the largest trim
       step printed); the model's calibration at every corner.
   * - R-3
     - The lock run ended on the filter's slow tail, and its +41 ps was not
       split into offset and tail.
     - The model gives the static offset apart from the tail; CALIBRATE starts
       only after the lock count.
     - model bench (lock_offset_ps, lock_tail_ps, creep); loop bench (end
       offset and creep of model and transistors).
   * - R-4
     - The PFD reset pulse is 294 ps at tt and 381 ps at ss against 150 to
       250 ps.
     - Not shortened: the kit flip-flop's reset-to-output delay sets most of
       it. The measured width is carried into the model's pump charge.
     - pfdcp bench prints pfd_reset_ps at every corner; the model reads the
       width from its own block run. Listed as pfd_reset_pulse.
   * - R-5
     - A 1024-cycle lock window passes a loop slipping every 1515 cycles.
     - Lock window of 8192 cycles, ACQUIRE timeout above it, a lock_lost
       within one window counting toward the retry.
     - logic bench cases with the oscillator railed 2 MHz and 0.5 MHz short
       (acquire_fail).
   * - R-6
     - CALIBRATE ended before the first residue wrap near an integer.
     - Settling counted in LMS decisions, with four consecutive wraps near an
       integer (doc/failures.rst 8.4, 8.8).
     - logic bench cases at 30 + 2^-16, 30 - 2^-7 and 31 - 2^-7 with G started
       25% high and low, checked when LOCKED is asserted; the model's spur
       taken from that moment.
   * - R-7
     - The model comparison could not see a wrong loop gain.
     - The loop gain is fitted to the transistor lock transient and compared
       with the model's (own check 0.9 to 1.1); end offset and creep of both;
       the model's run of each transistor cycle run beside it.
     - loop bench at every corner (loop_gain_ratio and the figures beside it).
   * - R-8
     - The lock rows passed an open loop once the preset was exact.
     - The loop bench fails when the mean divider-to-ref_d error over the last
       20 cycles is above 15% of the start error.
     - loop bench; ``make loop-cp-off`` (section 4).
   * - R-9
     - A keep_band channel write could put the divider one count off the
       residue.
     - The channel word is pipelined one stage in the modulator.
     - logic bench case 30.30 to 30.32 with keep_band; tests/test_rtl.py.
   * - R-10
     - The pump's up source was off for over 100 ns after enable.
     - Servo and dump buffer biased while disabled; cp_en gates the output
       path only (doc/failures.rst 4.8).
     - pfdcp bench prints enable_mismatch_pct at every corner; the loop bench
       fails above 5%; transistor cycles with the reference late and early.
   * - R-11
     - CI took 107 minutes on a slower machine.
     - Settling run off the analog tank, KLU, a corner's runs side by side;
       the loop's model fitted without flop runs, transistor cycles ending
       after ten comparisons, block runs side by side in the pump and model
       benches; then the loop bench's runs four at a time in the order of
       their chains, check runs ending after their comparison, the model's
       lock point beside its flop runs and the DTC's own configuration on
       its range alone (doc/failures.rst 10.1). Still over 60 minutes
       (pending).
     - fridtc.cputime in CI's log and the README's total.
   * - R-12
     - Units of one bit on one bottom node need a strap across the array,
       four times longer a unit for a scattered small group, which breaks the
       binary weights.
     - One unit cell (MIM, switch, clear device) with its own bottom node,
       stepped 2^k times for bit k and 512 times for the offset bank; the
       gate tracks, vdd and clear run through every cell alike
       (spice/dtc.spice, layout/dtc.py). Bottom node 0.93 fF a unit in the
       array, 0.683 to 0.698 fF to fixed nets over all units (doc/failures.rst
       11.1). The gate drivers were resized for the tracks (11.7).
     - dtc bench on the extracted layout at every corner (dtc_range,
       dtc_inl over 8 mismatch samples); lvs of both configurations.
   * - R-13
     - A flat extracted DTC has about 1,600 MOS and 1,023 MIM devices, which
       multiplies the loop's run time.
     - fridtc.dtcmerge joins every bit's units into one node with a
       multiplier, joins parallel fingers and drops the dummies; the merged
       DTC has 103 devices. The range rows run the flat netlist (fingers
       joined, 3,142 devices; doc/failures.rst 11.8).
     - merge_error_ps, printed at tt by the dtc and loop benches
       (own check below 0.1 ps, run at a 10 ps step, 11.9);
       tests/test_dtcmerge.py.
   * - R-14
     - LVS's size tolerance passes one offset unit wired to bit 8.
     - The layout script's unit map is one function that the drawing and a
       test both read.
     - tests/test_layout_map.py: exact counts of every bit and the offset
       bank, centroids at the array centre, point symmetry, and the resistor
       length against xr1.
   * - R-20
     - The range at ff had no room for the drawn bottom node: 0.6 fF more a
       unit would take it under 360 ps.
     - Bottom node estimated from the drawn unit first (0.99 fF in a 3 x 3
       block), then xr1 from l = 5.8 to 7.2 (doc/failures.rst 3.10).
     - dtc_range_drawn (signoff/dtc.toml) and dtc_range on the extracted
       layout at every corner.
   * - R-15
     - The DTC code's multiply could not close in one divider cycle at the
       slow corner once G is a register.
     - The span 2^16 - lead is registered one edge early, so only the multiply
       and rounding stay in the cycle.
     - rtl/fridtc_modulator.sv and tests/test_rtl.py; the flow bench's
       flow_setup row at the slow and fast corners with the 5% derate
       (doc/logic.rst section 7).
   * - R-18
     - The model's filter left out the 0.6 to 0.9 pF that the varactors put on
       the control node; with it the worst ss margin fell to 53.5 degrees.
     - The model's filter carries the measured loads of the pump and the
       oscillator on its two nodes at each channel's lock voltage, C3 is
       halved to 0.7 pF, and the fitted oscillator of the settling and step
       runs carries its measured load (doc/failures.rst 9.9).
     - model bench at every corner (loop_bandwidth, phase_margin and
       vctrl_load_ff); the loop bench's vctrl_load_ff; tests/test_model.py
       (the loads add to C2 and C3, the margin falls with the load).
   * - R-25
     - The transistor lock runs ended 40 to 60 ps further from lock than the
       model, with 0.86 to 0.96 of its loop gain.
     - Two causes in the bench, both removed: the fitted divider's ideal
       edge moved the PFD's lock point by 21 to 66 ps (doc/failures.rst
       7.13), and the fitted oscillator's straight segments gave the loop
       105 and 114 MHz/V where the model's curve gives 110 (7.14). The
       DTC's output inverter, half the divider's output stage, gave the two
       PFD inputs different edges, which moved the lock point 25 ps from the
       pump bench's and the flop's threshold by less. The inverter is now the
       divider's size, the flop's trim replica moved to code 15, and the pump
       bench, the model's fit and the loop bench's model read the lock point
       and the flop on the chip's drivers (4.14, 7.15).
     - loop bench at every corner (loop_gain_ratio, lock_end_offset_ps
       against model_end_offset_ps); pfdcp bench at every corner
       (bb_trim_margin on the chip's drivers); tests/test_loop.py and
       tests/test_pfdcp.py (chip_drivers).
   * - R-17
     - The DTC code's multiply took 13.5 ns from the span register to
       dtc_code on the slow library, slack -4.75 ns at 8.9 ns.
     - The multiply is split over two divider edges, carry-save rows of G
       times the look-ahead residue on the first and the sum, rounding and
       saturation on the second, with the look-ahead sum two edges out. The
       code takes the gain word of the edge before (doc/logic.rst section 5).
     - tests/test_tracking_rtl.py (the divider-domain RTL against the
       logic's reference model edge for edge, and the planted fault
       code_gain_late caught); ``make logic-timing`` (Yosys and OpenSTA at
       ss, 100 C, 1.60 V, dtc_code +0.28 ns at 8.9 ns); the logic bench; the
       flow bench's flow_setup row on the routed logic (doc/logic.rst
       section 7).
   * - R-22
     - Just outside the near-integer limit the edge-by-edge LMS moved G about
       0.002 code an edge, and LOCKED rose with G about 3% off.
     - The near-integer search covers every channel that wraps every 64
       edges or more (doc/failures.rst 9.12).
     - The logic bench's cases limit_wrap60, limit_wrap70 and
       limit_wrap127, each started 25% high and low and read within 1% at
       LOCKED; ``make model-gain-sweep`` (logic reference), which settled
       within 0.60% at every corner on wraps every 34 to 200 edges.
   * - R-23
     - A second slip soon after a relock moved the loop to the neighbour
       band, which locks further from the middle of its range.
     - A lock loss returns to ACQUIRE on the same band. The neighbour is
       retried only when two losses in a row, each within a lock window of
       the relock, move the count the same way, as a railed oscillator does
       (doc/logic.rst section 3).
     - The logic bench's cases slip_twice (band kept), railed_0.25MHz,
       railed_0.5MHz and railed_2MHz (acquire_fail).

The review of the calibrated loop ran the oscillator alone and read its
netlists and benches. Its findings on the oscillator and its bench are
listed in the next table; the others are taken up with the loop model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Fault
     - Failing case
     - Fix
     - Covered by
   * - R-16
     - Held at 0.9 V the frequency still fell 1.16 MHz from 20 to 230 ns,
       and a 20 mV step rose a further 11% over 200 ns: the varactor gates
       settled through 28 kOhm and a 10 kOhm divider.
     - 1 kOhm gate resistors from a 0.28 kOhm divider with a MIM
       decoupling capacitor, band-switch bias at 20 kOhm
       (Design failures, 1.5 and 1.6); tuning read once settled; transistor
       loop runs released after OSC_SETTLE.
     - vco bench: settling_ns and the control step's slow part
       (step_slow_pct, own check below 2%) at every corner; the loop
       bench's check runs (frequency error at the first comparison).
   * - R-19
     - The bench read a dead oscillator's start-up kick, and the coil had no
       temperature coefficient.
     - Staircase tuning read after settling; the bench fails unless every
       point keeps its swing through its window and stays above the
       divider's smallest drive; coil resistances at +0.38 %/K
       (Design failures, 1.7 and 1.9).
     - vco bench at every corner (swing_v, swing_start_v, divider_drive_v,
       exit status); tests/test_tuning.py on a dying synthetic tank; mmd
       bench at ss on the new tank (divider_count).
   * - R-24
     - The bench's stand-in load capacitors put the loop deck's oscillator
       2518, 922 and 3548 ppm off the table at tt, ss and ff.
     - The first divider cell, the output buffer and the bias cell on the
       bench's tank and the loop filter on its control node
       (Design failures, 1.8); the transistor runs' presets from a fine
       sweep of the lock band at the loop deck's solver options; the preset
       corrections dropped (7.9).
     - vco rows at every corner; the loop bench's check runs
       (check_*_table_difference_ppm with its own check within 200 ppm,
       beside the frequency error against the channel).

4. Runs outside CI
------------------

The runs in the next table were made once outside CI on the schematic, at tt unless the
row names its corners.

.. list-table::
   :header-rows: 1

   * - Run
     - Covers
     - Result
   * - ``python3 flow/bb_early.py``
     - the bb_early input constraint of the logic (ss and ff, schematic DTC, flop and detector)
     - bb_early arrives at most 2.99 ns after clk_div at ss and 4.24 ns at ff, at DTC code 0,
       with the loop deck's reference duty cycle; the SDC takes 4.6 ns at the slow corner and
       the corner timing 5.8 ns at the fast corner. Figures in flow/bb_early.json
       (1.9 CPU-minutes a corner)
   * - ``signoff sim signoff/fridtc.toml mmd --corner ss --at temp=-40``
     - the divider at the slow and cold crossing
     - no output before the tapered TSPC clock; now 0 errors, 23 in one of two mismatch
       samples (divider_count_cold, pending; doc/failures.rst 5.16)
   * - ``python3 -m fridtc.benches.pfdcp --corner ff --temp 125`` and ``--corner ss --temp -40``
     - the pump's lock point against the flop's trim at the hot and cold crossings
     - trim left -11.29 and -27.49 ps; the crossing case ends in cal_fail (bb_trim_margin_hot,
       bb_trim_margin_cold and logic_crossing, pending; doc/failures.rst 4.16)
   * - ``signoff sim signoff/fridtc.toml vco --corner ff --at vdd=1.71 --at temp=-40,125``
     - band 7's low end on the low supply
     - 2.9632 GHz at -40 C on the old bank; 2.9378 GHz with the wider bank, and the R = 29.6
       crossing case locks (doc/failures.rst 1.10)
   * - ``make loop-cp-off``
     - DR-6 and R-8, an open loop must fail the lock rows
     - after the pump's enable repair, at tt, ss and ff, the R-8 check fails as it must: the
       mean divider-minus-reference error of the last 20 cycles stays at 99.7, 99.9 and 101.2%
       of the 839 to 844 ps start errors against at most 15%, while the lock error reads 0.16,
       0.45 and 1.65 ps (fitted settling run, schematic; 1520 to 1600 CPU-s a lock run). The
       runs crashed after these figures in the model comparison, which the bench now skips
       with the pump held off; not rerun after that fix (datasheet, section 6)
   * - ``make loop-full``
     - DR-7, lock run with every block as transistors
     - lock error 17.4 ps (limit 20), start error 752 ps, 185 divider intervals counted right;
       the lock run took 52.0 CPU-minutes for 295 061 time points with 762 MOS instances, over
       the 30-minute budget (schematic, iref 18.7 uA). A first attempt stopped at a 45-minute
       wall-clock time-out
   * - ``make loop-step-29``
     - second review, case 3, transistor step from R = 29.70 to 29.72
     - the divider counted 30 for 29 in 22 of 65 intervals (mean modulus 29.81), so the case
       stays open; the divider bench counts the same word sequence right with a sine source
   * - operating point of the bandgap source in fridtc/blockruns.py at tt, ss and ff
     - the iref source that the bandwidth figures assume
     - 20.00, 16.68 and 23.96 uA (18.22 uA at ss, -40 C; 21.94 uA at ff, 125 C)

5. Logic bridges in the loop deck
---------------------------------

Every bridge between the logic's cosimulation and the analog blocks is listed
in the next table (fridtc/cosim.py).

.. list-table::
   :header-rows: 1

   * - Signal
     - Driver
     - Load
   * - clk_div, clk_ref, bb_early
     - sky130_fd_sc_hd__buf_2 in the analog top (clk_div, clk_ref) or the bbpd
       retiming flop (bb_early), then 10 fF of wire
     - sky130_fd_sc_hd__buf_4 port cell, then adc_bridge at vdd/2 with 10 ps
       delay
   * - dtc_code[8:0], div_p[3:0], cp_en
     - d_cosim output (300 ps clock-to-output), dac_bridge with 80 ps edges,
       sky130_fd_sc_hd__buf_4 port cell, 10 fF of wire
     - the DTC code latch, the divider word latch, the pump enable
   * - band, icp_trim, bb_trim (6 bits), preset_sel, preset_en, vco_en
     - constant in the runs started in lock, so tied off in the deck by the kit
       tie cell sky130_fd_sc_hd__conb_1 outside the logic wrapper (the wrapper
       carries only cp_en, div_p and dtc_code), 10 fF of wire
     - the oscillator bank, pump trim, flop trim, preset ladder, enables
   * - rst_n, frac_step
     - bench sources through 1 kOhm
     - adc_bridge (bench controls, not block signals)
   * - div in the settling and step runs
     - the fitted divider inside the logic's cosimulation, dac_bridge with
       80 ps edges, then a copy of the divider's output stage (cml2cmos)
     - the PFD, the flop and the clk_div buffer

6. Review of the fractional spur on the drawn DTC
-------------------------------------------------

The spur's failure on the drawn DTC was reviewed by reading the logic, the
model and the benches and by runs of the model. Its findings are listed in the
next table, all judged serious. R-28 and R-31 are repaired. R-30's unit
check is built, but its range at ff with the double count taken out is still
short of the 10% it asks, so it stands in signoff/pending under review_r30.

.. list-table::
   :header-rows: 1
   :widths: 6 30 26 38

   * - Fault
     - Failing case
     - Fix
     - Covered by
   * - R-26
     - On R = 30 + 2^-12 at tt the first four wraps fell inside the dead
       band, so the settling test passed with the near-integer step at 32
       codes, and the next wrap moved G by 32 codes (-22.8 dBc).
     - A wrap inside the dead band halves the step as a reversal does, and
       near an integer G counts as settled only at the last step of half a
       code (doc/failures.rst 9.11).
     - The frac_spur row at every corner (model bench, -49.91, -44.80 and
       -50.77 dBc at tt, ss and ff at commit 710600b, logic reference);
       the logic bench's case last_step_30+2^-9, checked for the step at
       half a code at LOCKED; tests/test_logicref.py and
       tests/test_tracking_rtl.py.
   * - R-27
     - The spur estimate read three multiples of the offset, so the tone at
       half the offset and the code-rounding tone were never read.
     - The largest tone of the LO phase spectrum outside the carrier's main
       lobe, over eight residue periods after LOCKED, and a tone at half the
       reference rate fails the record (doc/model.rst section 4).
     - tests/test_spur.py (a tone at half the offset at its level, two
       tones in both orders, the record that is too short, the tone at half
       the sampling rate); the frac_spur row.
   * - R-28
     - The ss cycle runs reached their first comparison with the control
       node -16.8 and -20.9 mV from its preset, so the oscillator ran 975
       and 1228 ppm slow, the early runs' error grew from 67.5 and 72.9 to
       165.1 and 209.4 ps, and the 200 ppm check read the table at the
       drifted voltage.
     - The drift was device bypass, which drew 2.7 to 2.9 uA from the
       control node through the varactors at ss. The transistor runs and
       their fine sweep run without it; the filter is held on the preset
       path until the pump turns on, at a level set by a bench source (the
       ladder's codes are 0.05 VDD apart); the early run's direction gates
       (doc/failures.rst 7.16).
     - lock_corners through the loop bench, whose cycle runs now fail on a
       wrong direction early or late; their first and last errors at every
       corner are in doc/failures.rst 7.16 (cycles-only design runs at
       commits 497abc3, 67535f3 and b215956, all four directions right at
       tt, ss and ff); the check runs' own table check.
   * - R-29
     - The gain word reset to 312 codes, 129% high at ss on the drawn DTC,
       and no run started from it.
     - Reset word 234.0 and a coarse step of 4096 edges on a word 1/32 off
       the channel before the channel's own search (doc/logic.rst section 4,
       doc/failures.rst 9.13).
     - The frac_spur row, whose channels start from the reset word through
       the whole calibration (logic reference); the logic bench's cases
       reset_tt, reset_ss and reset_ff on 30 + 2^-9 from the reset word,
       read within 1% at LOCKED; ``make model-gain-sweep``.
   * - R-31
     - The pump bench and the model's fit took the lock point at the band
       whose crossing lies nearest the middle of its table (0.69 V at tt),
       while the logic's band search locks every tt channel between 0.76
       and 1.24 V. The lock point falls from +14.4 to +1.3 ps over 0.4 to
       1.3 V at tt, so the trim margin, the flop replica's code and the
       reference spur came from a state that no channel reaches.
     - The pump bench runs the logic's calibration on its own tuning table
       over R = 29.6 to 31.0 and reads the lock point, trim margin and
       reference spur at the lowest and highest lock voltage, printing the
       worst of each. The model's lock point follows the control voltage,
       fitted at both ends and the middle of that range (doc/failures.rst
       4.15, doc/model.rst section 1).
     - The bb_trim_margin and ref_spur rows at both ends of every corner's
       lock range (pfdcp bench, schematic, ``bb_trim_margin_low_ps`` and
       ``bb_trim_margin_high_ps`` beside the worst; worst 7.28, 7.70 and
       4.52 ps and -92.64, -90.81 and -90.91 dBc at tt, ss and ff,
       doc/failures.rst 4.15); the fault
       cp_servo_swap on ref_spur; tests/test_model.py (the static offset
       follows the lock point at two control voltages in both orders) and
       tests/test_pfdcp.py (the worst end in both orders).
   * - R-30
     - The extraction adds 0.31 fF from the ramp to each unit's bottom node,
       mostly where the capm lies between the met4 strap and the met3 plate,
       which the kit's MIM model already holds; without it the ff range was
       estimated at 385 ps, 7% over 360 ps.
     - The unit extracted alone and set beside a calculation from its drawn
       boxes (doc/failures.rst 11.5): 69% of the coupling lies over the capm
       and is counted twice. Sizing the ramp resistor for 10% at ff is open,
       because ss loses code 511 first (doc/failures.rst 11.11).
     - ``make unit-cap`` and tests/test_unitcap.py (259.2 aF by hand against
       283.2 aF extracted, ramp to bottom node; 268.9 against 274.7 aF, ramp
       to vss); dtc_range_drawn, 410.6 ps at ff; ``make dtc-range-strap``,
       381.8 ps at ff with the double count out (design run), short of
       396 ps.

