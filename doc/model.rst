..
   ----------------------------------------------------------------------------
   model.rst : the edge-by-edge loop model and its bench
   ----------------------------------------------------------------------------

fridtc loop model
=================

1. Design
---------

The model steps the loop from one clock edge to the next. The reference edge is delayed by the
DTC code-to-delay table, the oscillator phase is integrated through the measured tuning curve of
the selected band, and the pump charges the filter with the measured up and down currents for as
long as the PFD holds them on. The third-order filter is solved in modal form, so each interval of
constant pump current is stepped exactly, and the oscillator phase over an interval uses the exact
integral of the control voltage with the local tuning slope. The pump's output loads the filter's
input node and the oscillator's control input loads its output node, so the node capacitances are
C2 plus the pump's load and C3 plus the oscillator's, both taken at the control voltage where a run
starts. The divider counts oscillator cycles
and takes its word N - 6 input periods into a cycle for the next one. The flop decides at ref_d
plus its measured threshold for the trim code, and its decision is retimed on the falling edge of
ref_d.

The parameters of a corner come from schematic block runs at that corner
(``python3 -m fridtc.modelfit tt ss ff``), which write ``tests/cases/model_<corner>.json``. The
parameters are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - R1, C1, C2, R3, C3
     - AC admittance of each device of the lf subcircuit at 1 MHz, read from the netlist
   * - Filter node loads
     - AC current at 1 MHz into the idle, enabled pump's output and into the oscillator's control
       input on the lock band, at the nine control voltages of the tuning table
       (``modelfit.filter_loads``), plus the top's wire loads on both nodes (cw_cp_out, cw_vctrl)
   * - Tuning curves
     - oscillator bench, every band, 9 control voltages from 0.3 V to VDD - 0.3 V, joined by a
       monotone cubic
   * - Pump currents
     - DC sweep of up and down currents at trim 8 from 0.2 V to VDD - 0.2 V
       (``blockruns.pump_iv``), and every trim code at VDD / 2
   * - Lock point and reset pulse
     - ``blockruns.lock_point`` at the lowest and highest lock voltage of the channel range and
       midway between them (``blockruns.lock_range``), and ``blockruns.reset_width`` over four
       cycles at the middle one
   * - DTC table
     - bit weights and a cubic bow fitted to 40 codes (both sides of every carry and every 32nd
       code), measured in one transient with the code changed each reference cycle
   * - Flop threshold and trim
     - ``blockruns.flop_threshold`` at trim codes 0 and 63, and the sampling clock delay of all
       64 codes (``blockruns.trim_delays``) scaled between the two thresholds
       (``bbsign.trim_scale``), at the middle lock voltage
   * - Divider delay
     - not measured, taken as zero for every modulus
   * - Flop noise
     - 0.3 ps rms from the jitter budget of the DTC, reference and PFD, not measured

The pump table holds no charge injection or sharing, so the model adds a charge during the
reset overlap that puts zero net charge at the lock point measured on transistors. The lock point
follows the control voltage. It is measured at three voltages, taken straight between them and
held beyond the ends, and each reset overlap takes the pump currents and the lock point at the
pump node's voltage of that moment. Read on transistors it falls from +14.4 to +1.3 ps over 0.4
to 1.3 V at tt, most of it below 0.85 V. The single lock point that the fit read before, at one
band's middle crossing where no channel locks (+6.19 ps at 0.693 V at tt), lay 1.8 to 4.3 ps
above the lock points at the ends of the tt lock range, +4.37 ps at 0.755 V and +1.87 ps at
1.238 V (``make model-cases`` at commit f4ead0d, schematic with the DTC extracted;
doc/failures.rst 4.15).

The lock range is found by the logic's band search and gain calibration (``modelsim.calibrate``)
on the corner's tuning table over R = 29.6 to 31.0 in steps of 0.001. The ends of the range lie
where the search changes band, which the model bench's 25 channels can miss by up to 50 mV. The
pump bench runs the same search on its own nine-point tuning table, so it reads the lock point,
the trim margin and the reference spur at the same two voltages as the model.

2. Logic reference
------------------

``fridtc.logicref`` holds the algorithms of the logic: the band search with its neighbour
compare, the gain calibration from 16384-cycle counts at the two preset levels that bracket the
lock voltage, the preset level released into ACQUIRE, the modulator and code pipeline, the sign-sign LMS of the gain word, the settling
test, the skew loop and the lock detector. The LMS and skew loop follow ``rtl/fridtc_tracking.sv``
edge for edge, and the model runs them with the register reset values (mu = 2, trim code 32,
64 settling decisions, 4 settling wraps).

Near an integer the gain word moves once a residue wrap, from 16 decisions either side of it.
The step starts at 32 codes and is halved after each reversal of the wrap sign, down to half a
code. A wrap whose decisions all read the same side of the flop restarts the settling count and
moves the trim one code toward the flop's reading. The skew trim is decided every 256 edges
until it has settled, then once a wrap.

3. Bench
--------

The command bench ``model`` runs the block runs of its corner, fits the model and prints the
figures of the next table. ``make model-tt`` repeats the model part on the committed tt
parameters without block runs, and ``--loop-only`` stops after the bandwidth and margin rows. ``make model-dtc-check`` measures the DTC at tt on every code and
on the 40 fitted codes, and prints the largest difference of the two tables and the spur
estimate from each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bandwidth_mhz``
     - open-loop unity-gain frequency after the gain calibration, on the channel farthest outside
       or nearest the 0.8 to 1.2 MHz limits, over 15 channels across the range and 11 across the
       band of R = 30.3
   * - ``bandwidth_low_mhz``, ``bandwidth_high_mhz``
     - lowest and highest bandwidth over the same channels
   * - ``phase_margin_deg``
     - lowest phase margin over the same channels
   * - ``lock_vctrl_v``, ``vctrl_load_ff``, ``pump_node_load_ff``
     - lock voltage of R = 30.3 after the calibration, and the loads on the control node and on
       the pump node there, top wires included
   * - ``frac_spur_est_dbc``
     - largest tone of the LO phase spectrum over R = 30 + a, 31 - a and 30 - a with a from
       2^-16 to 2^-7, each started as the chip starts and read over eight residue periods after
       LOCKED is asserted (section 4, estimate)
   * - ``lock_offset_ps``
     - divider minus ref_d at the end of a 20 us lock run (static offset of pump and PFD)
   * - ``lock_tail_ps``, ``lock_creep_ps_per_us``
     - what is left of a 400 ps phase step after 1.9 us beyond the static offset, and its slope
   * - ``flop_offset_ps``
     - flop threshold at the trim the skew loop settled on, minus the pump's lock point

A channel that fails the gain calibration leaves the corner without ``bandwidth_mhz`` and
``phase_margin_deg``, and a spur channel that never reaches LOCKED leaves it without
``frac_spur_est_dbc``, so those rows fail there. The calibrated channels are then printed as
``calibrated_bandwidth_low_mhz``, ``calibrated_bandwidth_high_mhz`` and
``calibrated_phase_margin_deg``. The bench exits non-zero only when a block run or the fit fails.

The open-loop gain is Icp * Kvco * Z(s) / (N * s), with the mean of the measured up and down
currents at the calibrated trim, the slope of the smoothed tuning curve at the lock voltage and
the transimpedance of the filter with both node loads at that voltage. The PFD's sampling is taken as a delay of half a reference period.
The phase margin falls by 1.8 degrees at 1 MHz from that delay.

4. Fractional spur runs
-----------------------

Every spur channel starts as the chip starts. The band search and the gain calibration run on
counts from the tuning curves, and the loop then steps through the sequencer's last states as
listed in the next table. The gain word starts at its reset value of 234.0 and the skew trim at
code 32, and the oscillator's phase at the start is drawn from the run's fixed seed.

.. list-table::
   :header-rows: 1

   * - State
     - Model
     - End, or no figure
   * - GAIN_CAL, release
     - every filter node starts at the preset level of the last count, then the preset holds
       the level of the pair nearer the lock point (``logicref.release_level``, as the RELEASE
       step of rtl/fridtc_ctrl.sv) for 256 cycles with the pump off
     - after 256 reference cycles
   * - ACQUIRE
     - preset released, pump on, lock detector counting
     - 8192 quiet cycles; no figure if that takes over 12,000 cycles (the timeout's reset value),
       because the model does not run the retry on a neighbour band
   * - CALIBRATE
     - LMS and skew loop started (``DividerLogic.start``), first the coarse gain step on a word
       1/32 off the channel and its quiet spell (doc/logic.rst section 4), then the channel's own
       search
     - LOCKED, once the logic's settling test passes; no figure on a limit flag, a lost lock, or
       after 655,360 cycles (ten residue periods of a = 2^-16) plus 40 of the channel's own
   * - Record
     - LO phase at every reference edge from LOCKED on
     - after eight residue periods of the channel, and at least 2048 cycles

The level is read from the LO phase in cycles at the reference edges, less the channel's ramp of
R cycles a reference period. A straight line fitted to the record is removed, and the record is
Hann windowed and zero padded to four times its length. The spectrum is scaled so that a tone of
peak amplitude A cycles reads A, within 0.09 dB between bins. Frequencies below two bins of the
unpadded record lie in the window's main lobe about the carrier and are left out. Above them the
largest bin is the channel's tone wherever it lies, for example at a multiple of the offset, at
half the offset (the settled LMS moving G by half a code at every wrap) or near G times the
offset (the rounding of the DTC code). A tone of A cycles is a sideband of pi * A, so the level
is 20 log10(pi * A) dBc. The record holds four periods of half the offset, so the main lobe of
that tone lies clear of the carrier's. Slow wander of the phase after LOCKED shows in the lowest
bins that are read, and it is counted as a tone.

A tone at exactly half the reference rate, as a channel R = N + 0.5 makes, can't be read from
samples at the reference edges, because they hold its amplitude times the cosine of its phase.
When the largest bin lies within two bins of half the rate, the record fails with that reason and
the channel has no figure.

A noise floor is read as its largest bin. White phase noise of s cycles rms puts each bin of an
N-sample record at 2 s sqrt(1.5 / N) rms, and the largest of its N / 2 bins lies 9 to 11 dB above
that. The floor's figure falls by 3 dB for each doubling of the record while a tone's stays, so a
figure within a few dB of the floor is an upper bound on the tones.

The spur lines of the model bench at commit 710600b (model, with the parameters of
tests/cases/model_tt.json from the block runs on the extracted DTC, ``make model-tt``) are given
in the next table. Each cell holds the level in dBc, the tone's frequency in kHz, the gain word at
LOCKED and the cycle after the release at which LOCKED rose.

.. list-table::
   :header-rows: 1

   * - a
     - R = 30 + a
     - R = 31 - a
     - R = 30 - a
   * - 2^-16
     - -50.67 at 362, 237.0, 657,168
     - -50.46 at 349, 229.5, 657,169
     - -49.91 at 362, 236.5, 526,097
   * - 2^-15
     - -51.54 at 723, 237.0, 328,464
     - -50.16 at 699, 229.0, 328,465
     - -51.32 at 722, 236.5, 262,929
   * - 2^-14
     - -52.05 at 3.05, 236.5, 131,344
     - -51.71 at 3.05, 229.0, 131,345
     - -51.98 at 3.05, 236.5, 131,345
   * - 2^-13
     - -54.04 at 12.2, 236.0, 73,744
     - -51.70 at 6.1, 229.0, 90,129
     - -52.95 at 12.2, 235.5, 73,745
   * - 2^-12
     - -59.09 at 6.1, 236.5, 44,944
     - -53.37 at 24.4, 229.5, 44,945
     - -54.24 at 8.39, 237.0, 44,945
   * - 2^-11
     - -59.57 at 12.2, 236.5, 36,688
     - -55.88 at 13.7, 228.5, 30,545
     - -54.13 at 19.8, 236.5, 36,689
   * - 2^-10
     - -55.45 at 48.8, 237.0, 20,272
     - -53.69 at 33.6, 229.0, 21,297
     - -56.30 at 39.7, 237.0, 22,321
   * - 2^-9
     - -52.62 at 97.7, 236.5, 17,696
     - -51.20 at 97.7, 229.0, 17,697
     - -53.64 at 85.4, 236.0, 18,721
   * - 2^-8
     - -61.39 at 110, 236.0, 16,920
     - -58.42 at 391, 229.0, 16,665
     - -56.79 at 146, 236.5, 17,945
   * - 2^-7
     - -60.55 at 232, 236.5, 16,788
     - -55.40 at 391, 229.0, 17,609
     - -57.17 at 378, 236.5, 15,381

Every channel reached LOCKED, and the worst is -49.91 dBc at R = 30 - 2^-16. The coarse step
brings the gain word from 234.0 to within a few codes in its 4096 edges, and the near-integer
search then starts at 4 codes and halves on every reversal and on every wrap inside the dead band,
so at LOCKED the step is at its last size of half a code. On the six channels nearest an integer
the largest tone lies at G times the offset, the rounding of the code. Nearer the limit it lies at
or next to half the offset or the offset, and elsewhere it is the wander in the lowest bins read.
R = 30 + 2^-12, which gave -22.82 dBc from the table's gain word with the early settling of
Design failures 9.11, gives -59.09 dBc.

The same bench at ss and ff (commit 710600b, parameters of tests/cases/model_ss.json and
model_ff.json) gives the worst figures of the next table. At ss the gain word at LOCKED is 132 to
137 codes and at ff 401 to 416, so the coarse step covers a start 71% high and 43% low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst tone (dBc)
     - Channel
     - Failures
     - Bench CPU time (s)
   * - tt
     - -49.91
     - 30 - 2^-16
     - 0
     - 306.7
   * - ss
     - -44.80
     - 30 + 2^-13
     - 0
     - 364.6
   * - ff
     - -50.77
     - 30 - 2^-9
     - 0
     - 389.8

The bench takes longer than the 221.2 CPU-s at tt of commit e24d7db, which read the three multiples
of the offset over four residue periods from a start at the table's gain word in lock, because
each channel now runs the whole calibration and a record of eight residue periods.

5. Loop bench functions
-----------------------

``fridtc.modelsim`` gives the loop bench the model's side of the comparison with transistors,
from the same corner parameters and the preset state of the transistor run (band, icp_trim,
vctrl, gain word in DTC steps per period, bb_trim). With ``nodes``, the transistor run's pump,
zero and control node voltages read 0.5 ns (``NODES_LEAD``) before the raw reference edge of
its first compared cycle, the model's run starts from them that long before its own first edge,
in place of the settled preset. The loop bench fits those parameters on its
own five-point tuning table, and reads the pump's lock point at the lock voltages of its own
channels (R = 30.3 and 29.7) alone. Every fit, here and in the model bench, reads the pump's lock point
and the flop's thresholds with the PFD driven as in the chip (the DTC on the reference, the
divider's output stage on div), in one skew measured at the PFD pins, because other drivers
moved the lock point by up to 66 ps (doc/failures.rst 4.14, 7.13).

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``lock_run(corner, preset)``
     - ref_d times, divider minus ref_d and LO frequency averaged over each reference cycle, after
       a phase step (R = 30.3, divider 400 ps ahead of ref_d)
   * - ``step_run(corner, preset)``
     - the same for a channel step from 30.3 to 30.32 started in lock, 50 ns into the run
   * - ``fit_loop_gain(corner, preset, measured)``
     - pump scale that best fits the model's phase transient to a measured one
   * - ``end_offset(errors)``, ``creep_rate(times, errors)``
     - mean of the last 20 cycles, slope over the last 40
   * - ``step_error_pct(model, measured, step)``
     - largest difference of two trajectories as a percentage of the step

6. Results
----------

The bandwidth and margin with the filter's node loads and C3 = 0.7 pF are given in the next
table, from the model bench with ``--loop-only`` on the corner cases of commit 4b3b4d9 (block
runs on the merged oscillator). With C3 at 1.4 pF and the loads the same cases give 56.80, 52.74
and 57.14 degrees, and without the loads 60.12, 56.64 and 60.42 (doc/failures.rst 9.9).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bandwidth, worst channel (MHz)
     - 0.926
     - 1.076
     - 0.883
   * - Bandwidth, lowest to highest (MHz)
     - 0.926 to 1.032
     - 0.945 to 1.076
     - 0.883 to 1.017
   * - Phase margin, lowest (deg)
     - 59.88
     - 56.66
     - 59.38
   * - Lock voltage of R = 30.3 after calibration (V)
     - 1.160
     - 0.885
     - 0.857
   * - Control node load there (fF)
     - 239.2
     - 565.0
     - 681.9
   * - Pump node load there (fF)
     - 130.7
     - 127.1
     - 115.7

The other model figures of the three corners are given in the next table. Each column is one
``signoff sim`` run of the model bench at its corner, with the model fitted to schematic block
runs, after the band search moved to 0.55 VDD and the near-integer tracking changed
(doc/failures.rst 9.7 and 9.8), on the earlier oscillator with C3 = 1.4 pF and no node loads;
they were not run again after the loads. The spur runs use the logic's own near-integer
algorithm with the RTL's reset values.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Channels that fail the calibration
     - 0
     - 0
     - 0
   * - Fractional spur, worst (dBc, estimate)
     - none; -46.52 at R = 30 + 2^-8 on the 29 settled channels
     - -41.28 at R = 31 - 2^-15
     - -49.27 at R = 30 + 2^-7
   * - Spur channels that did not settle
     - 1 of 30 (R = 30 + 2^-16)
     - 0 of 30
     - 0 of 30
   * - Static lock offset (ps)
     - 2.49
     - 2.10
     - 3.13
   * - Tail of a 400 ps step after 1.9 us (ps)
     - 9.87
     - 12.38
     - 4.10
   * - Creep at 1.9 us (ps/us)
     - -20.2
     - -15.5
     - -16.6
   * - Flop threshold at the worst spur channel's trim minus lock point (ps)
     - none
     - 0.40
     - 0.39
   * - Block runs (CPU s)
     - 462
     - 438
     - 477
   * - Whole bench (CPU s)
     - 1386
     - 1217
     - 1358

The whole model bench was run again at ss and ff on the regenerated cases (``--parameters``,
design runs, merged oscillator, node loads and C3 = 0.7 pF), but not at tt. Every spur channel
settled, with a worst spur of -42.82 dBc at ss (R = 30 - 2^-15) and -49.35 dBc at ff
(R = 30 + 2^-7), static lock offsets of 1.53 and 1.05 ps, tails of 12.93 and 4.15 ps, creep of
-16.1 and -17.8 ps/us, and flop offsets of -0.78 and 0.36 ps.

The block runs take 438 to 477 CPU-s a corner (on a loaded machine), of which the two flop
thresholds take 255 to 272. The spur runs take the rest, because near an integer the LMS needs
8 to 23 wraps to settle with the halving wrap step.

Since these runs the fit and the plant were made faster:

- the flop thresholds and the DTC and pump tables run side by side (model fit in 228 s of
  wall time at tt);
- the pump's lock point runs beside the flop runs, since both need only the lock voltage of
  the tuning table (184 s at tt, with a loop bench running beside it); the fitted values at
  tt, the one corner compared, equal those of the clean-clone run of commit 13df65c to the
  last digit;
- the plant was reworked: a spur run at tt (R = 30 + 2^-9, 17 424 cycles, on
  tests/cases/model_tt.json) takes 62 us a cycle against 75 to 87 before, with every figure
  of a recorded set of runs at tt, ss and ff unchanged to the last digit.

The fitted DTC table was checked at tt with ``make model-dtc-check`` run as
``python3 -m fridtc.dtccheck --smallest-offset 10``. Both tables come from schematic runs at tt.
The fit misses its 40 measured codes by at most 0.128 ps and the full 512-code table by at most
0.186 ps (code 322). Over the spur channels with a from 2^-10 to 2^-7, the worst spur estimate
is -47.27 dBc on the full table and -45.08 dBc on the fitted one, both at R = 30 + 2^-7, and
single channels differ by up to 3.6 dB.

In the first sign-off run the search counted at mid-rail, and at ss three channels (R = 29.755,
30.364 and 30.400) chose a band that locks them at 0.53 to 0.59 V, where the oscillator gain is
68 to 81 MHz/V. Their count slope of 32 to 34 lay below the calibration's floor of 35.4, so
GAIN_CAL raised trim_fail (doc/failures.rst 9.8). The logic now searches at 0.55 VDD, near the
steepest part of the tuning curves, in the RTL and the logic reference alike. In
``make model-cal-sweep`` (141 channels, 29.60 to 31.00 in 0.01 steps, on the committed corner
cases) the search at 0.55 VDD calibrated every channel at tt, ss and ff, with 0.892 to 1.029,
0.909 to 1.068 and 0.881 to 1.012 MHz and at least 60.0, 56.7 and 60.4 degrees; searched at
0.50 VDD the same sweep failed ten ss channels (R = 29.73 to 29.77 and 30.36 to 30.40).

In the first sign-off run the near-integer LMS settled 8 and 16 codes below the DTC's table gain
at tt on R = 31 - 2^-14 and 31 - 2^-13, which gave the worst spur of the corner (-28.06 dBc). A
run at R = 31 - 2^-13 traced wrap by wrap showed the flop 0.4 ps off the pump's lock point with
0.3 ps of noise, so the 16 edges before a wrap read nearly all on one side while the gain error's
phase step fills the 16 after it. The window net was then 6, inside the dead band of 8, so G never
stepped back. The dead band is now 4 (WRAP_DEAD in the RTL and the logic reference), and near an
integer the settled skew trim centres the flop on the edges before a wrap (doc/failures.rst 9.7).

The fault ``tests/faults/lf_c1_c2_swap.patch`` was run once at tt on a patched copy with
``signoff sim``. The model bench printed a bandwidth of 0.425 MHz and a phase margin of -1.97
degrees, and 14 of the 30 spur channels lost lock during calibration.
