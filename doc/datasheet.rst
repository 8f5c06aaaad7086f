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

@@REST@@
