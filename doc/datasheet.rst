.. ----------------------------------------------------------------------------
.. datasheet.rst : fridtc fractional-N LO synthesizer datasheet
.. ----------------------------------------------------------------------------

fridtc datasheet
================

1. Design
---------

fridtc makes a 2.96 to 3.10 GHz LO from a 100 MHz reference on SKY130 at 1.8 V. The reference
passes through a 9-bit variable-slope DTC before the PFD. A first-order modulator in the logic
chooses the divider modulus each reference cycle (29 or 30 below R = 30, 30 or 31 above it), and
the DTC delays the reference by (1 - r) oscillator periods for the residue r, so the divider
edge and the delayed reference edge arrive together. A bang-bang flop compares the same two
edges. Its sign, correlated with the residue, drives a sign-sign LMS loop that trims the DTC gain
word, and its mean drives a skew loop that centres the flop on the pump's lock point.

Start-up is digital. The sequencer presets the control voltage, picks the nearest oscillator band
by counting divider edges, sets the pump current from counts at two preset levels so that
Icp * Kvco / N is the same on every channel, releases the pump, and calibrates the gain word and
the flop skew once the edge counts show lock. The logic, its states and its registers are
described in doc/logic.rst, and the edge-by-edge model that judges the loop rows in
doc/model.rst.

The analog figures in this datasheet are schematic figures (no block is drawn yet), and the loop
figures are from the model fitted to schematic block runs; each table names its run.

2. Ports
--------

The analog top ``fridtc`` has the ports in the next table. Digital levels are 0 and vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V plus or minus 5%
   * - iref
     - input
     - 20 uA bandgap current into the pin
   * - ref_in
     - input
     - 100 MHz CMOS reference
   * - lo_p, lo_n
     - output
     - complementary CMOS LO, each driving sky130_fd_sc_hd__inv_8 and 20 fF
   * - clk_ref, clk_div
     - output
     - buffered reference and divider output for the logic
   * - bb_early
     - output
     - retimed bang-bang sign, high when the divider edge came first
   * - dtc_code0..8, div_p0..3
     - input
     - DTC code, divider modulus minus 16
   * - band0..2, icp_trim0..3, bb_trim0..5
     - input
     - oscillator band (band 0 is the highest), pump current, flop skew (code 32 centred)
   * - preset_en, preset_sel0..3, cp_en, vco_en
     - input
     - filter preset, preset level (0.25 + 0.05 sel) vdd, pump and oscillator enables

3. Timing
---------

The logic updates on the rising edge of clk_div, about 0.7 ns after the divider edge in the
loop deck. The events of one cycle are given in the next table.

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge
     - Note
   * - acc and dtc_code for cycle k+1
     - clk_div rising edge k
     - the code delays reference edge k+1
   * - div_p for cycle k+2
     - clk_div rising edge k
     - the divider latches its word while c3 is low and mo3 is high, so a word that changes up
       to N - 9 input periods after an output edge sets the cycle after next; the logic sends
       the carry of the next accumulation
   * - dtc_code enters the DTC
     - reference low phase
     - the code latch holds through the ramp of the next edge
   * - bang-bang decision for edge k
     - ref_d rising edge k
     - sampling flop
   * - bb_early for edge k
     - ref_d falling edge k
     - retiming flop
   * - LMS and skew update with sign k and r[k]
     - clk_div rising edge k+1
     - r[k] held one extra stage
   * - pump enable
     - clk_ref falling edge
     - after two rising edges of clk_ref out of reset, so the first charge is a whole comparison

4. Blocks
---------

Each block is one file in spice/. The next table gives the MOS instance count (kit standard
cells counted by their transistors) and the figures at tt from the block benches (schematic).
The pfd, cp, mmd and bbpd rows come from the clean-clone sign-off run of this release; the other
cells are unchanged since the first cut, and their rows come from its runs.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOS
     - Figures at tt (schematic)
     - Bench
   * - vco, coil
     - 20
     - 2.798 to 3.271 GHz over 8 bands, step 1.62% or more, 109 MHz/V at mid-band, 5.2 mW,
       1.33 V smallest differential swing
     - vco
   * - outbuf
     - 16
     - duty 50.4 to 51.0% over 8 samples, 2.6 mW
     - outbuf
   * - dtc
     - 91
     - 662.5 ps range, 1.296 ps step, INL 1.01 to 1.22 ps over 8 samples, 754 fs edge jitter
       estimate at code 511
     - dtc
   * - pfd
     - 88
     - reset pulse 292 ps (not shortened: the kit flip-flop's reset-to-output delay sets most of
       it, and the model carries the measured width of each corner)
     - pfdcp
   * - cp
     - 52
     - 199.1 uA up, 199.5 uA down at code 8 and the lock voltage; up and down within 1.1% of
       each other 20 ns after cp_en rises, because the servo and the dump buffer stay biased
       while the pump is disabled
     - pfdcp
   * - lf
     - 0
     - C1 81 pF, R1 9.8 kOhm, C2 2.8 pF, R3 5.7 kOhm, C3 1.4 pF (kit MIM and res_high_po)
     - pfdcp
   * - bias
     - 21
     - mirrors 20.06 uA, preset within 1.9 mV of (0.25 + 0.05 sel) vdd
     - pfdcp
   * - mmd (div23_cml, cml2cmos, 3 x div23_tspc)
     - 190
     - counts 40 intervals of the 29/30 and 30/31 sequences right when driven by the
       oscillator's tank; modulus return margin 301.7 ps, word latch margin 1.8 ns or more
     - mmd
   * - bbpd
     - 176
     - arbiter on two equal kit capture flops, 6-bit skew trim, largest threshold step 0.43 ps,
       threshold -9.9 to +12.9 ps over the trim, 9.1 ps of trim left once centred on the pump's
       lock point
     - pfdcp

5. Results over corners
-----------------------

The rows of the specification that have a bench are given in the next table, from the
sign-off runs named in the last column.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lowest frequency (GHz)
     - at most 2.96
     - 2.798
     - 2.666
     - 2.943
     - vco bench
   * - Highest frequency (GHz)
     - at least 3.10
     - 3.271
     - 3.120
     - 3.431
     - vco bench
   * - Band overlap (% of a step)
     - at least 20
     - 63.6
     - 39.8
     - 87.4
     - vco bench
   * - Reference spur (dBc)
     - at most -42
     - -101.7
     - -94.9
     - -94.3
     - pfdcp bench
   * - DTC range (ps)
     - at least 360
     - 662.5
     - 1094.9
     - 396.7
     - dtc bench
   * - DTC INL, 8 mismatch samples (ps)
     - at most 1.5
     - 1.01 to 1.22
     -
     -
     - dtc bench
   * - Duty cycle, 8 mismatch samples (%)
     - 45 to 55
     - 50.4 to 51.0
     - 50.5 to 51.3
     - 48.7 to 49.1
     - outbuf bench
   * - Lock error (ps)
     - at most 20
     - 6.27
     - 2.95
     - 6.15
     - loop bench, settling run
   * - Power (mW)
     - at most 90
     - 13.3
     -
     -
     - loop bench, transistor cycles

The oscillator, pump, DTC and duty figures are from one sign-off run of those four benches on
the committed cells (signoff run with the loop bench left out). The loop figures are from
``make loop-tt`` and the same bench at ss and ff.

6. Closed loop
--------------

The loop bench (fridtc/benches/loop.py) makes three runs a corner on R = 30.3, each preset to
the lock values of the corner: the band and control voltage from the oscillator's tuning sweep
at the bench's own time step, and the DTC gain word from a two-code DTC run.

A lock run with every block as transistors does not fit in 30 CPU-minutes. At tt the deck
holds 548 MOS instances in the IP and 214 in the bench's kit cells (logic port buffers, the LO
loads and the reference drivers), and one time point costs about 11 ms, so 1.9 us at 50 points
an oscillator cycle takes about an hour. The settling run therefore uses an oscillator and a
divider fitted to their benches at the corner: a digital oscillator whose frequency follows the
measured tuning curve of the lock band, and a counting divider with the transistor divider's
one-cycle word latency. Every other block is transistors. Ten reference cycles with every block
as transistors, started in lock with a 60 ps error, show the divider count and the sign of the
correction. The results at tt are given in the next table.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Value
   * - settling run, fitted oscillator and divider, 1.9 us
     - start error at pump enable
     - 650 ps
   * -
     - lock error (peak over the last 20 cycles, phase fitted over 40)
     - 6.27 ps
   * -
     - mean divider-minus-reference error over the last 20 cycles
     - +40.9 ps
   * -
     - CPU time, time points, MOS instances
     - 23.9 min, 198 596, 556
   * - step run, fitted oscillator and divider, 30.3 to 30.32 after 50 ns, 0.7 us
     - ratio over the last 100 ns
     - 30.3233
   * -
     - peak phase error
     - 245 ps
   * - ten transistor cycles, started 60 ps late
     - divider intervals counted wrong
     - 0
   * -
     - control voltage change
     - -50.3 mV (the right sign)
   * -
     - analog supply power over the last five cycles
     - 13.3 mW

The same bench at every corner gives the results in the next table. At ss the ten transistor
cycles counted every interval as 30 where the modulator asked for two 31s, so the bench fails
there and the lock row at every corner stays on the pending list (failure 7.4).

.. list-table::
   :header-rows: 1

   * - Corner
     - Start error (ps)
     - Lock error (ps)
     - Count errors in ten cycles
     - Control voltage change (mV)
     - Power (mW)
     - Lock run, bench (CPU min)
   * - tt
     - 650
     - 6.27
     - 0
     - -50.3
     - 13.3
     - 23.9, 40.3
   * - ss
     - 654
     - 2.95
     - 2
     - -102.7
     - 11.3
     - 22.2, 36.5
   * - ff
     - 648
     - 6.15
     - 0
     - -59.9
     - 15.8
     - 27.3, 44.2

These runs were made with the bench's bandgap resistor at 64 kOhm (iref 18.7 uA at tt). The
fixture now uses the pump bench's 60 kOhm resistor, and the signoff run of CI's test command on
a clean clone gave, at 20 uA: lock error 6.84, 2.54 and 5.65 ps at tt, ss and ff; power 13.7
mW at tt; two count errors at ss again; lock runs of 26.6, 24.1 and 30.0 CPU-minutes with
eight runs sharing the machine.

The lock transient at tt is plotted in doc/plots/lock_tt.png. The runs outside CI are given
in the next table.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``make loop-full`` (lock run, every block as transistors)
     - lock error 17.4 ps (limit 20), start error 752 ps, 185 divider intervals counted right;
       the lock run took 52.0 CPU-minutes for 295 061 time points with 762 MOS instances, over
       the 30-minute budget (schematic, iref 18.7 uA). A first attempt stopped at a 45-minute
       wall-clock time-out
   * - ``make loop-cp-off`` (pump held off)
     - lock error 23.5 ps, over the 20 ps limit, so the row fails as it must; the mean
       divider-minus-reference error of the last 20 cycles had drifted to -785 ps (fitted
       settling run, schematic, iref 18.7 uA). The margin over the limit is small because the
       preset frequency is close to the channel and the phase is fitted over 40 cycles
   * - ``make loop-step-29`` (transistors, 29.70 to 29.72)
     - the divider counted 30 where the modulator asked for 29 in 22 of 65 intervals, so the
       mean modulus was 29.81 and the ratio over the last 100 ns 29.775; the divider bench counts
       the same word sequence right with a sine source (failure 7.4, open)

7. Run time
-----------

The time of each bench at one corner is given in the next table. CI prints the same table for
its own run. Command benches report the CPU time of their ngspice runs; decks report the
elapsed time of their single-thread run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at one corner
     - Minutes
   * - loop
     - 1
     - 40.3 at tt (lock run 23.9, step run 9.9, transistor cycles 4.6, block measurements and
       pre-runs 1.9)
   * - dtc
     - 1 nominal and 8 samples at tt
     - about 1.5 a run, 18 for the bench
   * - pfdcp
     - 1
     - about 1
   * - vco
     - 1
     - 0.2
   * - outbuf
     - 1 nominal and 8 samples a corner
     - about 0.2 a run

8. Open items
-------------

Rows and parts not met or not built are kept in signoff/pending. The first-cut targets that the
blocks miss are listed in the next table; none of them is a row of the specification.

.. list-table::
   :header-rows: 1

   * - Block
     - Target
     - Figure
   * - pfd
     - reset pulse 150 to 250 ps at every corner
     - 235 ps at ff, 294 ps at tt, 381 ps at ss; the kit flip-flop's reset-to-output delay alone
       spreads by 1.86 from ff to ss, more than the window allows
   * - bbpd
     - trim range plus or minus 8 ps at every corner
     - the decision threshold is -11 ps at ss and +6.2 ps at ff, so the trim cannot centre it at
       ss (failure 5.8)
   * - dtc
     - design INL 0.8 ps, edge jitter below 0.5 ps rms, 0.7 mW
     - 1.05 ps, 754 fs (estimate), 1.3 to 1.7 mW
   * - vco
     - 7 mW, gain within 15% over 0.6 step of mid-rail
     - 5.2 mW; the gain falls to about 56 MHz/V between 0.4 and 0.65 V
