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

The analog figures in this datasheet are schematic figures, except the DTC's, which come from its
extracted layout (section 4.2), and the loop figures are from the model fitted to these block
runs; each table names its run.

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
     - 20 uA at typical into the pin, from the bandgap voltage across a res_high_po resistor, so
       that it follows the corner of the loop filter's resistors; the loop bandwidth and margin
       figures assume such a source (section 4)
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
cells counted by their transistors) and the figures at tt from the block benches (schematic, the
dtc on its extraction). The dtc, pfd, cp and bbpd rows come from the clean-clone sign-off run of
this release (commit 4d3de09, the same figures as that of 8ec0f67), the vco row from vco bench
design runs on this release's band bank (section 4.1), and the mmd row from a design run of the divider bench at tt on this release's
netlists (``signoff sim signoff/fridtc.toml mmd --corner tt``). The outbuf and bias cells are unchanged since the first cut, and their rows come from
its runs; the lf row gives the cell's element values.

.. list-table::
   :header-rows: 1

   * - Cell
     - MOS
     - Figures at tt (schematic)
     - Bench
   * - vco, coil
     - 20
     - 2.788 to 3.302 GHz over 8 bands, step 1.76% or more, 121 MHz/V at mid-band, settled
       within 20 kHz 41.3 ns after start, 1.20 V smallest differential swing (section 4.1)
     - vco
   * - outbuf
     - 16
     - duty 50.4 to 51.0% over 8 samples, 2.6 mW
     - outbuf
   * - dtc
     - 2,118
     - drawn (section 4.2), figures on its extraction: 719.9 ps range, 1.409 ps step, INL 0.37
       to 0.82 ps over 8 samples, 754 fs edge jitter estimate at code 511; 1,023 unit cells of
       MIM, switch and clear device; output inverter 1.5 times the divider's output stage
     - dtc
   * - pfd
     - 88
     - reset pulse 300 ps (not shortened: the kit flip-flop's reset-to-output delay sets most of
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
     - C1 81 pF, R1 9.8 kOhm, C2 2.8 pF, R3 5.7 kOhm, C3 0.7 pF (kit MIM and res_high_po);
       the varactors add about 0.6 pF to C3 at the lock voltage (section 5)
     - pfdcp
   * - bias
     - 21
     - mirrors 20.06 uA, preset within 1.9 mV of (0.25 + 0.05 sel) vdd
     - pfdcp
   * - mmd (div23_cml, cml2cmos, 3 x div23_tspc)
     - 194
     - counts 40 intervals of the 29/30 and 30/31 sequences right when driven by the
       oscillator's tank; modulus return margin 316.1 ps, word latch margin 1.85 ns or more
     - mmd
   * - bbpd
     - 176
     - arbiter on two equal kit capture flops, 6-bit skew trim, largest threshold step 0.34 ps,
       threshold -6.6 to +11.6 ps over the trim, 7.28 ps of trim left at the worst end of the
       lock range once centred on the pump's lock point, both on the chip's drivers at the PFD
       pins (section 4.3)
     - pfdcp

The bias cell takes iref as the chip must give it. Every bench feeds the pin from 1.2 V, which
stands for the bandgap voltage, across a res_high_po_1p41 resistor of l = 259.3 um (60 kOhm at
typical), through a mirror of gain 1. The current then follows the corner of the loop filter's
res_high_po resistors: lower at ss with res high, higher at ff with res low. GAIN_CAL measures
only the oscillator's gain, so the pump current after calibration, and with it the loop
bandwidth, follows iref, and this source cancels the spread of the filter's R. The loop
bandwidth and phase margin figures (section 5) assume such a source. The next table gives the
current into the pin (ngspice operating point of the benches' source, bandgap_lines in
fridtc/blockruns.py, design runs at each corner's models).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - iref (uA)
   * - tt
     - 27
     - 20.00
   * - ss, res high
     - 125
     - 16.68
   * - ss, res high
     - -40
     - 18.22
   * - ff, res low
     - -40
     - 23.96
   * - ff, res low
     - 125
     - 21.94

Both PFD inputs leave their blocks with one edge shape: div through the divider's output stage
(2 um NMOS and 4 um PMOS) and ref_d through the DTC's output inverter, 3 and 6 um because its
drawn out wire carries 7.9 fF. Each receiver switches at its own point on an edge, so inputs with
different edges move the pump's lock point and the flop's threshold apart; with the DTC's
inverter at half the divider's size the lock point sat beyond the reach of the skew trim at tt
(doc/failures.rst 4.14), and at its size on the extracted DTC it sat 5 ps later (11.10). The pump bench and the model's
fit read both on these drivers, in one skew measured at the PFD pins. The flop's divider branch
carries a trim replica at code 15, which puts the middle of the trim about 2 ps late, where the
pump's lock point sits over the channels' lock voltages (section 4.3).

4.1 Oscillator
~~~~~~~~~~~~~~

The vco bench (fridtc/benches/vco.py) loads the tank as the loop deck does: the first divider
cell dividing by two, the output buffer with its wire and a capacitor for its inv_8 load, and
the bias cell fed by the bandgap current. The loop filter hangs on the control node, whose
impedance at the tank's second harmonic moves the frequency, and a 200 Ohm path from the
control source lets each step settle in 0.4 ns. One transient a band walks the control voltage from
0.4 V to VDD - 0.4 V in five steps. The first point is held 40 ns and each later one 30 ns, and
each is read over the last 8 ns of its hold. A held run on band 3 at VDD / 2 gives the settling
time (every later 10 ns window within 20 kHz of the final frequency), and a 20 mV step up at
150 ns and back down at 230 ns gives the step response. The slow part of a step is the change
from one reference cycle after the step (a 10 ns window from 10 ns on) to the end of the hold,
as a share of the whole change. The bench fails unless every point keeps its swing through its
window (within 0.5%) above the divider's smallest drive, 0.30 V differential peak, on which the
divider counted right at ss and 2.69 GHz (``mmd_sine`` design run with 0.15 V a side). The
next table gives the figures of vco bench design runs on this release's code (schematic). The
coil's Q is that of the coil alone at 3.03 GHz (AC design runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lowest and highest frequency of the staircase (GHz)
     - 2.788, 3.302
     - 2.640, 3.156
     - 2.924, 3.451
   * - band overlap (% of a step), smallest step (%)
     - 60.7, 1.76
     - 42.8, 1.92
     - 78.2, 1.68
   * - gain at mid-band, band 3 (MHz/V)
     - 121.1
     - 135.1
     - 114.0
   * - settling time, band 3 at VDD / 2 (ns)
     - 41.3
     - 41.0
     - 30.0
   * - 20 mV step up and down (MHz)
     - 2.542, -2.544
     - 3.107, -3.107
     - 2.339, -2.339
   * - slow part of the step, up and down (%, own check below 2)
     - 0.90, 0.91
     - 1.29, 1.30
     - 0.61, 0.64
   * - smallest swing over all points, and band 3 at VDD / 2 (V, differential peak)
     - 1.198, 1.346
     - 0.374, 0.689
     - 1.685, 1.748
   * - staircase against the held run, band 3 at VDD / 2 (kHz)
     - -75
     - -178
     - -29
   * - coil Q at 3.03 GHz
     - 10.99
     - 8.18
     - 14.53
   * - supply power with divider cell, buffer and bias (mW)
     - 11.5
     - 9.2
     - 13.8
   * - bench CPU time, with the low end on the top's loads (s)
     - 341
     - 310
     - 403

The smallest swing is that of band 7, at 0.4 V at tt and ss and at mid-rail at ff. The staircase reads a little
low because the slow part of each 0.25 V step has not quite ended in its window.

The lowest frequency, band 7 at 0.4 V, is read again on the loads of the analog top
(benches/vco_top.spice: the whole divider at word 13, the LO buffer into two inv_8 and 20 fF
each, and the top's wire loads) at time steps of 2.5 and 1.25 ps. The bench prints the reading
at 1.25 ps as the lowest frequency and the change between the two steps, which the own row
vco_half_step holds to at most 1 MHz. The next table gives these figures from vco bench design
runs on this release's code (schematic), with ff at 1.71 V from ``signoff sim
signoff/fridtc.toml vco --corner ff --at vdd=1.71 --at temp=-40,125``. The top's loads move the
frequency by about 0.05 MHz; the 6 ps step reads it 2.2 to 3.0 MHz slow, and the model's tuning
table, which takes the staircase, reads it the same way (doc/failures.rst 1.10).

.. list-table::
   :header-rows: 1

   * - Condition
     - Lowest frequency at 1.25 ps (GHz)
     - Change from 2.5 ps (MHz)
     - Staircase at 6 ps (GHz)
   * - tt
     - 2.79028
     - 0.343
     - 2.78777
   * - ss
     - 2.64198
     - 0.284
     - 2.63985
   * - ff, 1.89 V, -40 C
     - 2.92674
     - 0.401
     - 2.92385
   * - ff, 1.71 V, -40 C
     - 2.93783
     - 0.395
     - 2.9349
   * - ff, 1.71 V, 125 C
     - 2.93414
     - 0.388
     - 2.9312

At the band search's preset (0.55 VDD) band 7 runs 5.4 to 11.0 counts above R = 29.6 at ff, of
the 16 that the search allows: 2.98032 GHz at 1.89 V and -40 C and 2.99191 GHz at 1.71 V and
-40 C on the top's loads at 1.25 ps (design runs; doc/failures.rst 1.10 gives the four). The
logic bench's crossing case cold_ff_band7_29.6 raises the ff model's band 7 by the 3.03 MHz
between the first reading and the staircase, and locks on band 7.

4.2 DTC layout
~~~~~~~~~~~~~~

The DTC is the one drawn block of this release. layout/dtc.py draws it with gdstk (``make
layout``) as an array of unit cells and a periphery of plain rows. Each unit cell holds one
1.5 um cap_mim_m3_1, its two-finger 2 um switch under the plate and its 0.42 um clear device, so
every unit has its own bottom node. The eleven gate tracks (bits 0 to 8, the offset bank's vdd
and clear) and a vss rail run through every cell at a 3.3 x 6.5 um pitch, and each cell taps
only its own track, so every unit sees the same bottom-node load. The 1,023 units fill 33 x 31
cells inside a ring of 132 dummy cells. Bit 0 sits on the centre and every group is
point-symmetric about it; the offset bank takes one colour of a checkerboard and bit 8 the odd
columns of the even rows, so a linear gradient moves every bit alike. The code latches and gate
drivers sit in nine rows left of the array, and the clock buffers, ramp driver, res_high_po
resistor, comparator and output inverter in one row under it.

The unit's bottom node carries 0.93 fF in the array (0.683 to 0.698 fF to fixed nets over all
units, the rest to the neighbouring bottom nodes, mostly those of the always-on offset bank), and
Magic adds 0.31 fF from ramp to each bottom node beside the MIM device (doc/failures.rst 11.1,
11.5). Every gate track runs the length of the array and carries 1.0 to 1.3 pF, 0.9 pF of it to
the tracks beside it, so every gate driver has bit 8's 13.44 um pull-up (11.7).

.. image:: plots/dtc_layout.png
   :width: 45%

The checks and figures of the drawn cell are given in the next table, from the clean-clone
sign-off run of commit 4d3de09, in the DTC's own configuration (signoff/dtc.toml). The drawing of
commit 98f5562 adds psdm past both ends of each tap row and nothing else; ``signoff run
signoff/dtc.toml`` on a clean clone of it gave SIGNOFF PASS with the same DRC, LVS, area and
ranges (719.8, 1239.6 and 410.6 ps), and pytest ran the implant check on it (doc/failures.rst
11.12).

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, kit KLayout deck and Magic's full rules
     - no violation in either
   * - psd.5a and nsd.5a, implant around diffusion and tap by 0.125 um; the kit's deck has
       no such rule, so the own check tests/test_layout_implant.py stands in
     - no violation (pytest in the same run)
   * - LVS, Magic extraction and netgen
     - unique match, 3,155 devices a side once netgen has merged parallel fingers, 13 ports
   * - drawn area
     - 39,880 um2 (168.2 x 237.1 um)
   * - devices, flat extraction
     - 3,142 after the two fingers of each switch are joined and the dummies dropped
       (1,023 MIM), 15,650 capacitors
   * - devices, merged by bit for the benches that run the DTC many times
     - 103, with 508 capacitors; merged against flat 0.0092 ps at tt (own check below 0.1)

The benches simulate the extraction (C only). The range rows run the flat netlist; the code
sweep, the noise run, the model's DTC table and the loop runs take the units merged by bit, which
is exact while the units of one bit switch together (fridtc/dtcmerge.py, doc/failures.rst 11.8,
11.9). The next table sets the extracted figures beside those of the schematic without wire
loads. The extracted figures come from the clean-clone run of commit 4d3de09; the schematic
figures from ``signoff sim signoff/fridtc.toml dtc --schematic`` and ``signoff sim
signoff/fridtc.toml model --schematic`` design runs at commit c289c9e, whose schematic differs
from the drawn one only in its 2 and 4 um output inverter, which moves the delay and not the
range. The gain word is one oscillator period at R = 30.3 in DTC steps, as the loop bench sets
it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic tt / ss / ff
     - Extracted tt / ss / ff
   * - range (ps)
     - 819.2 / 1362.5 / 486.1
     - 719.9 / 1239.6 / 410.6
   * - step (ps)
     - 1.603 / 2.666 / 0.951
     - 1.409 / 2.426 / 0.804
   * - gain word at R = 30.3
     - 206 / 124 / 347
     - 234 / 136 / 411
   * - INL, 8 mismatch samples at tt (ps)
     - 0.62 to 0.85
     - 0.37 to 0.82
   * - edge jitter at code 511 (fs, estimate)
     - 802 / 1399 / 511
     - 754 / 1337 / 475
   * - fractional spur, worst near-integer channel (dBc, model estimate)
     - -48.99 / -42.87 / not run
     - -49.91 / -44.80 / -50.77

Extraction takes 12% off the range at tt and 16% at ff, because an off unit loads the ramp
through its bottom node, so the gain word rises from 206 to 234 at tt. The INL and the edge
jitter fall a little with the step. The extracted spur figures come from the model bench at
commit 710600b and again, the same, in the clean-clone run of 4d3de09, with every channel started from the reset gain word through the whole
calibration, as the chip starts (doc/model.rst section 4). In the run of 8ec0f67 the worst
channels gave -22.82 and -23.13 dBc at tt and ss, because the near-integer search was taken as
settled with its step still at 32 codes (doc/failures.rst 9.11). The schematic figures are those
of the run of c289c9e, from the table's gain word with the old settling rules.


One unit drawn alone and extracted by the same tool holds 283.2 aF from the ramp to its bottom
node, against 259.2 aF by hand from its drawn overlaps, and 69% of it lies where the capm covers
the plate, which the kit's MIM model already holds (``make unit-cap``, tests/test_unitcap.py,
doc/failures.rst 11.5). With that share taken out of every unit the range is 681.5, 1188.8 and
381.8 ps at tt, ss and ff (``make dtc-range-strap`` at commit 05d2e28, extracted design run),
still 6% over 360 ps at ff but short of the 10% that design review R-30 asks. A longer ramp
resistor would buy it back at ff only by pushing code 511 at ss past the reference's fall, so the
resistor is unchanged and R-30 stays open (doc/failures.rst 11.11).

4.3 Lock point over the lock range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's lock point, the skew of zero net charge per cycle, falls as the control voltage rises,
so the skew trim and the reference spur are read at both ends of each corner's lock range. The
pfdcp bench takes its own tuning table, runs the logic's band search and gain calibration over
R = 29.6 to 31.0 in steps of 0.001 in the model, and reads the lock point, the trim left once
the flop is centred and the reference spur at the lowest and highest lock voltage. The next
table gives the figures of pfdcp bench design runs (``python3 -m fridtc.benches.pfdcp --corner
tt``, ``ss`` and ``ff``) on this release's code, schematic on the chip's drivers with the DTC
extracted. The rows are judged on the worse end of each corner.

.. list-table::
   :header-rows: 1

   * - Corner, end
     - Lock voltage (V)
     - R (band)
     - Lock point (ps)
     - Trim left (ps)
     - Centre code
     - Reference spur (dBc)
   * - tt, low
     - 0.743
     - 30.889 (2)
     - +4.71
     - 6.92
     - 36
     - -94.39
   * - tt, high
     - 1.244
     - 30.888 (3)
     - +1.78
     - 8.41
     - 26
     - -92.66
   * - ss, low
     - 0.709
     - 30.735 (0)
     - +4.14
     - 8.27
     - 26
     - -93.64
   * - ss, high
     - 1.188
     - 30.734 (1)
     - +3.54
     - 7.67
     - 24
     - -91.39
   * - ff, low
     - 0.727
     - 29.600 (7)
     - +3.05
     - 6.68
     - 26
     - -95.16
   * - ff, high
     - 1.301
     - 30.655 (6)
     - +0.78
     - 4.40
     - 17
     - -91.03

The flop replica stays at code 15, since every end of the three corners keeps more than 4 ps.
The model takes the
lock point at the lowest, middle and highest lock voltage of its own fit and follows the control
voltage between them (doc/model.rst section 1), and the loop bench's fit reads it at the
voltages of its two channels.

At the hot and cold crossings of the ranges the skew trim can't reach the lock point, so the
skew loop runs the trim to its end and calibration ends in cal_fail. The next table gives the
figures of the pfdcp bench's design runs (``python3 -m fridtc.benches.pfdcp --corner ff --temp
125`` and ``--corner ss --temp -40``) on the code of commit 5bb307b, schematic on the chip's
drivers with the DTC extracted. They are the own rows bb_trim_margin_hot and
bb_trim_margin_cold, not met and on the pending list (doc/failures.rst 4.16); the clean-clone
sign-off run of 5bb307b gave the same worst ends, -11.29 and -27.49 ps.

.. list-table::
   :header-rows: 1

   * - Crossing, end
     - Lock voltage (V)
     - R (band)
     - Lock point (ps)
     - Flop at codes 0 and 63 (ps)
     - Trim left (ps)
   * - ff, 1.89 V, 125 C, low
     - 0.705
     - 29.624 (7)
     - -13.87
     - -3.13 and +15.38
     - -10.75
   * - ff, 1.89 V, 125 C, high
     - 1.214
     - 30.719 (6)
     - -14.42
     - -3.13 and +15.38
     - -11.29
   * - ss, 1.71 V, -40 C, low
     - 0.673
     - 30.892 (0)
     - +26.65
     - -15.88 and +5.13
     - -21.53
   * - ss, 1.71 V, -40 C, high
     - 1.199
     - 30.837 (1)
     - +32.61
     - -15.88 and +5.13
     - -27.49

The logic bench's crossing case cold_ff_125C_30.3 runs a cold start on R = 30.3 with the ff
model and the lock point and flop ends of the first two lines: it ends in cal_fail with bb_trim
at 0 (own row logic_crossing, pending).

5. Results over corners
-----------------------

The rows of the specification are given in the next table at every corner, from the clean-clone
sign-off run of commit e206c82 (``make check``), the release with the wider band bank
(doc/failures.rst 1.10) and the loop bench's model comparisons started from the runs' own
filter state (doc/failures.rst 7.18). Block and loop rows are schematic figures with the DTC extracted
from its layout; the model rows are model figures with parameters fitted to those block runs at
the same corner, and
the fractional spur is an estimate.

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
     - 2.790
     - 2.642
     - 2.927
     - vco bench, band 7 at 0.4 V on the top's loads at 1.25 ps (section 4.1)
   * - Lowest frequency at ff and 1.71 V, -40 and 125 C (GHz)
     - at most 2.96
     -
     -
     - 2.9378; 2.9341
     - vco bench, own row vco_low_end_low_supply (section 4.1)
   * - Change of the lowest frequency from 2.5 to 1.25 ps (MHz)
     - at most 1
     - 0.343
     - 0.284
     - 0.401
     - vco bench, own row vco_half_step (section 4.1)
   * - Highest frequency (GHz)
     - at least 3.10
     - 3.302
     - 3.156
     - 3.451
     - vco bench
   * - Band overlap (% of a step)
     - at least 20
     - 60.7
     - 42.8
     - 78.2
     - vco bench
   * - Divider count errors, 40 intervals of 29/30 and 30/31
     - 0
     - 0
     - 0
     - 0
     - mmd bench (doc/failures.rst 5.16)
   * - Divider count errors at 1.71 V and -40 C, nominal and two mismatch samples
     - 0
     -
     - 0, 0 and 23, not met
     -
     - mmd bench, own row divider_count_cold (doc/failures.rst 5.16)
   * - Reference spur, worse end of the lock range (dBc)
     - at most -42
     - -92.52
     - -91.36
     - -91.57
     - pfdcp bench (section 4.3)
   * - Skew trim left once centred, worse end of the lock range (ps)
     - at least 4
     - 6.91
     - 7.62
     - 4.34
     - pfdcp bench, PFD driven as in the chip (sections 4 and 4.3; doc/failures.rst 4.14, 4.15)
   * - Skew trim left once centred, ff at 125 C and ss at -40 C (ps)
     - at least 4
     -
     - -27.49, not met
     - -11.30, not met
     - pfdcp bench, own rows bb_trim_margin_hot and bb_trim_margin_cold (section 4.3)
   * - DTC range (ps)
     - at least 360
     - 719.9
     - 1239.6
     - 410.6
     - dtc bench, extracted, flat; 719.8, 1239.6 and 410.6 in the DTC's own configuration
       (section 4.2)
   * - DTC INL, 8 mismatch samples (ps)
     - at most 1.5
     - 0.37 to 0.82
     -
     -
     - dtc bench, extracted, units merged by bit
   * - Duty cycle, 8 mismatch samples (%)
     - 45 to 55
     - 50.17 to 50.78
     - 50.22 to 51.39
     - 48.88 to 49.18
     - outbuf bench
   * - Loop bandwidth, worst channel (MHz)
     - 0.8 to 1.2
     - 0.901
     - 0.903
     - 0.921
     - model bench, with the filter's node loads and C3 = 0.7 pF (doc/failures.rst 9.8, 9.9)
   * - Phase margin, worst channel (degrees)
     - at least 55
     - 60.02
     - 56.40
     - 59.79
     - model bench, as the bandwidth
   * - Fractional spur, worst near-integer channel (dBc, estimate)
     - at most -36
     - -50.29
     - -44.74
     - -51.64
     - model bench, extracted DTC table, lock point following the control voltage, every
       channel from the reset gain word through the whole calibration (doc/model.rst section 4)
   * - Integrated jitter (ps, estimate)
     - at most 1.5
     - not built
     -
     -
     -
   * - Lock error, settling run (ps)
     - at most 20
     - 4.70
     - 3.52
     - 4.29
     - loop bench, fitted oscillator and divider
   * - Power, transistor cycles (mW)
     - at most 90
     - 15.94
     -
     -
     - loop bench, every block on transistors, held start
   * - Model against transistors, phase step (%)
     - at most 20
     - 4.81
     - 5.20
     - 9.45
     - loop bench against the model, started from the run's filter state (section 6;
       doc/failures.rst 7.13 to 7.15, 7.18)
   * - Model against transistors, frequency step (%)
     - at most 20
     - 16.02
     - 21.70, not met
     - 17.36
     - loop bench against the model, step 11 comparisons after the pump's enable, the model
       started from the run's filter state (doc/failures.rst 7.12, 7.18; signoff/pending)
   * - Logic bench failures
     - 0
     - 0 of 53
     -
     -
     - logic bench (Icarus and cocotb against the model of each corner)
   * - Logic bench crossing cases failed
     - 0
     - 1 of 2, not met
     -
     -
     - logic_crossing bench, own row (sections 4.1 and 4.3)
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - reset bench (Icarus)
   * - Router violations of the routed logic
     - 0
     - 0
     -
     -
     - flow bench (section 7)
   * - Setup slack of the routed logic, slow and fast corners (ns)
     - at least 0
     - -1.113 and +1.554, not met
     -
     -
     - flow bench, 5% derate (signoff/pending, flow_setup)
   * - Hold slack of the routed logic, slow and fast corners (ns)
     - at least 0
     - +0.274 and +0.092
     -
     -
     - flow bench, 5% derate

The bandwidth and margin are judged with the pump's output and the oscillator's control input
loading the filter's two nodes. Their capacitance comes from an AC run at 1 MHz in the model's
block runs (``modelfit.filter_loads``, schematic, on the lock band at the nine control voltages
of the tuning table), and the loads of the next table are those at the lock voltage of R = 30.3,
top wires included, read between the table's voltages from the model cases of ``make
model-cases`` at commit 3e864d7, the wider band bank. C3 is 0.7 pF, so that C3 and
the varactors together stayed near the 1.4 pF of the design at the lock voltages of the earlier
band bank; with C3 at 1.4 pF and the loads, the worst margin at ss was 52.74 degrees. On the
wider bank ff locks R = 30.3 at 1.056 V, where the varactors add only 0.35 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock band and voltage of R = 30.3 (V)
     - 3, 0.809
     - 1, 0.903
     - 6, 1.056
   * - control node load at the lock voltage (pF)
     - 0.69
     - 0.54
     - 0.35
   * - control node load from 0.3 V to VDD - 0.3 V (pF)
     - 0.91 to 0.17
     - 0.92 to 0.19
     - 0.90 to 0.15
   * - pump node load at the lock voltage (fF)
     - 113
     - 128
     - 125
   * - C3 at the corner (pF)
     - 0.70
     - 0.79
     - 0.62

The reference spur is read on the pump at its lock point, the skew of zero net charge per cycle,
at the lowest and highest lock voltage of the corner, and the worse end is judged (section 4.3).
When no skew within 1.5 ns balances the pump, the loop has no lock point and the pfdcp bench
prints no spur, so the row fails. The three planted faults of the next table are applied by
sign-off to a copy of the project, and each must make its row fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it breaks
     - Row that must fail
   * - lf_c1_c2_swap
     - C1 and C2 of the loop filter swapped
     - loop_bandwidth
   * - cp_servo_swap
     - inputs of the pump's servo amplifier swapped
     - ref_spur
   * - bb_sign_late
     - bang-bang sign taken one divider cycle late in the logic
     - logic_bench

6. Closed loop
--------------

The loop bench (fridtc/benches/loop.py) first runs the model's block measurements at the corner,
then the transistor runs, and compares the two. Every run is preset to the lock values of the
corner: the band and control voltage from the oscillator's tuning sweep at the bench's own time
step, and the DTC gain word from a two-code DTC run. A short check run with the logic released
and the pump held off finds the divider edge of the pump's first comparison and the code that
edge latches, and every run places its reference against that edge.

A lock run with every block as transistors does not fit in 30 CPU-minutes (``make loop-full``
took 52 CPU-minutes at tt), so the two-run form of the specification serves. The settling run
(1.9 us) and the step run (30.3 to 30.32, 0.8 us) use an oscillator and a divider fitted to
their benches at the corner: a digital oscillator whose frequency follows the model's smooth
curve through the measured tuning points of the lock band drives the logic's counting divider
directly, with the transistor divider's one-cycle word latency, and every other block is
transistors. The fitted oscillator's control input carries the capacitance that the oscillator
cell puts there at the lock voltage (an AC run of the bench), and the fitted divider drives div
through a copy of the transistor divider's output stage, so that the PFD and the flop see the
divider's own edge (doc/failures.rst 7.13 and 7.14). The tank is at rest and
the output buffer is left out of these runs, so the lock error is read at the fitted
oscillator's edges. The LO load inverters and the port buffers of the modulus word (div_p) are
left out too, because nothing in these runs reads them. The transistor cycle runs keep both.
Ten reference cycles with every block as transistors, lo_p through the output buffer, run at R = 30.3 and at R = 29.7 (where the 29/30 toggle changes two divider
bits), each with the reference 60 ps late and again 60 ps early. These transistor runs take
their control voltage from a fine sweep of the lock band, three points 50 mV apart about the
table's lock point, because the table is linear between points 0.25 V apart where the band
bends. They release the reference and the logic only after 45 ns (OSC_SETTLE), the longest
settling time of the vco bench (section 4.1). Until the pump turns on, the filter is held on the
preset path with preset_en asserted, as the sequencer's PRESET state holds it, and released as
the pump's enable rises. The hold level is the fine sweep's lock voltage, corrected from the
check run and set by a bench source on the preset ladder's output: the ladder's own levels are
0.05 VDD apart, so the held level is one the chip can't choose, and the bench prints the ladder
code nearest it beside the figures. The transistor runs go without ngspice's device bypass,
which drew about 2.7 uA from the control node through the varactors at ss and moved it by -17 to
-21 mV before the first comparison (design review R-28, doc/failures.rst 7.16). The check run prints the loop deck's oscillator
over the cycle before the pump's first comparison against the channel and against the table at
the control voltage of that cycle (own check within 200 ppm), and reads the code that each
comparison latches. The divider's count state comes out of the oscillator's start-up, so a
check run whose comparison finds no divider edge within 2 ns runs once more, paired on its own
divider (doc/failures.rst 7.17). The cycle runs are placed on the first comparison that takes the
modulator's running code, and their pump turns on one comparison later, so that the PFD has
paired that one first (Design failures, 7.11). The bench fails when a run can't be read, when
the start error is below 300 ps, when the mean divider-to-ref_d error over the last 20 cycles is above 15% of the start error, when the
divider miscounts, when the control voltage does not fall for the late reference, rise for the
early one, or fall further for the late reference than for the early one, and when up and down pump currents
differ by more than 5% 20 ns after cp_en rises. The results are given in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - start error at the pump's first live comparison (ps)
     - 835.6
     - 833.5
     - 841.2
   * - lock error, last 20 cycles, phase fitted over 40 (ps)
     - 6.04
     - 4.70
     - 3.64
   * - mean divider error over the last 20 cycles, share of the start error (%)
     - 7.3
     - 10.5
     - 3.5
   * - divider count errors in the eight cycle runs
     - 0
     - 0
     - 0
   * - control voltage change, 30.3 late and early (mV)
     - -93.8, -77.7
     - -81.4, -67.2
     - -85.6, -73.5
   * - control voltage change, 29.7 late and early (mV)
     - -67.1, -51.2
     - -58.1, -44.0
     - -48.2, -30.1
   * - up and down mismatch 20 ns after enable (%)
     - 1.08
     - 0.66
     - 0.66
   * - power over the last five cycles (mW)
     - 13.66
     - 11.41
     - 16.40
   * - loop gain fitted to the lock run, share of the model's
     - 0.873
     - 0.964
     - 0.862
   * - end offset, transistors and model (ps)
     - 60.9, 21.0
     - 87.1, 25.0
     - 29.3, 9.7
   * - bench CPU and wall time (min)
     - 106.2, 48.2
     - 96.3, 41.4
     - 106.1, 48.0

That table comes from the clean-clone run of commit 54a2b61, before the fitted cells were
repaired, and its loop gain and end offsets carry two faults of the bench: the fitted divider
drove div with an ideal ramp, which moved the PFD's lock point by 21 to 66 ps, and the fitted
oscillator ran on straight lines between five tuning points (doc/failures.rst 7.13, 7.14). The settling and step runs after the repairs, on the
merged oscillator with C3 = 0.7 pF (design runs with ``--no-cycles``, the model's lock point
searched with the settling run's PFD drivers, doc/failures.rst 7.15), are given in the next
table; their ss and ff figures were compared again on the same runs after that last change, and
the tt run was repeated on the final code with the same transistor figures. The ss and ff benches
ran side by side on three cores, which their wall times show.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - control node load of the fitted oscillator at the lock voltage (fF)
     - 777.5
     - 550.4
     - 698.3
   * - start error at the pump's first live comparison (ps)
     - 833.5
     - 832.5
     - 840.1
   * - lock error, last 20 cycles (ps)
     - 7.78
     - 4.01
     - 4.23
   * - mean divider error over the last 20 cycles, share of the start error (%)
     - 6.1
     - 6.0
     - 2.5
   * - model's lock point, PFD driven as in the settling run (ps)
     - 24.05
     - 31.76
     - 11.72
   * - loop gain fitted to the lock run, share of the model's
     - 0.9639
     - 0.9774
     - 0.9355
   * - end offset, transistors and model (ps)
     - 50.49, 52.64
     - 49.84, 52.11
     - 20.79, 21.90
   * - creep at the end, transistors and model (ps/us)
     - -45.1, -53.7
     - -19.7, -22.9
     - -26.7, -38.2
   * - model against transistors, phase step (%)
     - 3.63
     - 4.76
     - 5.90
   * - model against transistors, frequency step (%)
     - 14.12
     - 26.65
     - 14.38
   * - bench CPU and wall time without the transistor cycles (min)
     - 23.3, 17.2
     - 27.4, 19.8
     - 29.2, 21.0

With the DTC's output inverter at the divider's output-stage size (section 4), the lock point
sits within a few ps of zero skew at the PFD pins, and the end offsets of both loops are 18 to
19 ps smaller at tt, 30 ps at ss and 9 to 10 ps at ff than in the design runs of the table
before. The clean-clone sign-off run of commit a87c93e gave the figures of the next table
(schematic loop against the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - control node load of the fitted oscillator at the lock voltage (fF)
     - 789.3
     - 574.2
     - 729.1
   * - start error at the pump's first live comparison (ps)
     - 832.8
     - 832.8
     - 837.3
   * - lock error, last 20 cycles (ps)
     - 7.57
     - 3.52
     - 4.63
   * - mean divider error over the last 20 cycles, share of the start error (%)
     - 3.9
     - 2.4
     - 1.4
   * - loop gain fitted to the lock run, share of the model's
     - 0.9600
     - 0.9778
     - 0.9358
   * - end offset, transistors and model (ps)
     - 32.33, 33.31
     - 20.14, 21.78
     - 12.00, 11.64
   * - creep at the end, transistors and model (ps/us)
     - -44.3, -52.3
     - -17.8, -21.2
     - -28.9, -38.0
   * - model against transistors, phase step (%)
     - 3.58
     - 4.52
     - 5.23
   * - step run's start error, and model against transistors, frequency step (ps, %)
     - -3.39, 12.71
     - -5.68, 23.75
     - -7.70, 11.67
   * - bench CPU and wall time, transistor cycles included (min)
     - 46.9, 32.3
     - 45.2, 32.0
     - 48.8, 32.7

The start error is about 835 ps where the plan asks for 400, because the pump's first comparison
still takes the modulator's reset code and the running code then moves the reference by one
oscillator period; the comparison with the model starts at the first live comparison, and the
model is fitted at the corner on the bench's own five-point tuning table (doc/failures.rst
7.12). The transistor cycles end after their ten comparisons, so their control voltage changes
are smaller than those of earlier runs, which went on for about two cycles more.

With the held start every cycle run begins in lock and moves the right way at every corner. The
next table gives the cycle runs of cycles-only design runs (``python3 -m fridtc.benches.loop
--cycles-only``, schematic with the DTC extracted, tt at commit 67535f3, ss at 497abc3 and ff
at b215956); the whole ss run at commit 05d2e28 and a whole tt run at commit 4ece983 gave the
same cycle figures. Before the hold, at commit 51e27a2, the ss early runs' errors grew from
+68.1 and +73.0 ps to +167.0 and +209.8 ps as the control node drifted.

.. list-table::
   :header-rows: 1

   * - Figure, 30.3 and 29.7
     - tt
     - ss
     - ff
   * - late run, first and last error (ps)
     - -68.4 to -46.0, -63.3 to -26.5
     - -66.8 to -25.4, -66.8 to -17.0
     - -70.7 to -49.8, -65.2 to -37.8
   * - early run, first and last error (ps)
     - +51.6 to +26.4, +56.7 to +43.6
     - +53.2 to +26.6, +53.1 to +34.8
     - +49.2 to +20.9, +54.7 to +37.3
   * - control voltage change, late runs (mV)
     - -12.7, -8.0
     - -8.8, -8.4
     - -12.4, -13.4
   * - control voltage change, early runs (mV)
     - +5.9, +10.7
     - +8.1, +8.9
     - +7.2, +5.7
   * - oscillator against the channel at the check (ppm)
     - +39.3, +35.8
     - +73.9, +52.9
     - +61.0, +53.1
   * - divider count errors in the four runs
     - 0
     - 0
     - 0
   * - power over the last five cycles, 30.3 late (mW)
     - 15.88
     - 12.81
     - 18.44

Without device bypass the cycle runs take about 7.7 CPU-minutes more a corner (cycles-only run
at ss, 2141.8 CPU-s against 1679.4 with bypass).

The step run starts on the running code: the bench's logic wrapper turns the pump on only
after the PFD has paired the first comparison on the running code, which is placed in lock
(doc/failures.rst 7.12). The step comes 11 comparisons after the pump's enable, once the charge
that the first pulses after the enable carry has settled (doc/failures.rst 7.18).

The lock run is the phase step of the comparison with the model, and the step run its
frequency step. The model starts from the transistor run's filter node voltages (pump, zero and
control node) and its measured phase error: for the phase step at the pump's first comparison
on the running code, for the frequency step two comparisons before the step. The loop gain is fitted to the transistor lock transient
as a scale on the model's pump current (own check 0.9 to 1.1), and the end offset and creep of
both are printed. Of the +41 ps at the end of the first cut's lock run, the model attributes
2.5 ps at tt to static offset (pump mismatch and flop) and the rest to the tail of the filter's
slow pole-zero doublet (9.9 ps left after 1.9 us in the model, creeping at -20 ps/us); the
transistor run ends higher than the model, as the table shows. The settling run of the
clean-clone run at tt is plotted beside the model in doc/plots/lock_model_tt.png.

The clean-clone run of commit e206c82, with the model started from the runs' own filter state
and the step 11 comparisons after the pump's enable, gave the figures of the next table
(schematic loop against the model). The plot above still starts the model at the preset.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - control node load of the fitted oscillator at the lock voltage (fF)
     - 690.4
     - 526.0
     - 301.0
   * - start error at the pump's first live comparison (ps)
     - 834.33
     - 831.85
     - 842.21
   * - control node against the lock voltage there, where the model starts (mV)
     - -11.85
     - -9.88
     - -8.59
   * - lock error, last 20 cycles (ps)
     - 4.70
     - 3.52
     - 4.29
   * - loop gain fitted to the lock run, share of the model's
     - 0.9419
     - 0.9412
     - 0.8763, below the own check's 0.9
   * - end offset, transistors and model (ps)
     - 22.84, 22.08
     - 19.70, 21.20
     - 8.53, 10.30
   * - creep at the end, transistors and model (ps/us)
     - -27.2, -35.7
     - -19.5, -20.4
     - -26.9, -32.4
   * - model against transistors, phase step (%)
     - 4.81
     - 5.20
     - 9.45
   * - step comparison's start error and control node against the lock voltage (ps, mV)
     - 14.97, 0.35
     - 3.25, -0.69
     - -29.76, -3.51
   * - model against transistors, frequency step (%)
     - 16.02
     - 21.70
     - 17.36

The runs outside CI are given in the next table.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``make loop-full`` (first cut, lock run with every block as transistors)
     - lock error 17.4 ps, start error 752 ps, 185 divider intervals counted right; 52.0
       CPU-minutes for 295 061 time points with 762 MOS instances (schematic, iref 18.7 uA).
       Not repeated with this release's blocks
   * - ``make loop-cp-off`` at tt, ss and ff (pump held off), after the pump's enable repair
     - fails the R-8 check as it must: the mean divider-minus-reference error of the last 20
       cycles stays at -836.4, -836.2 and -853.9 ps, 99.7, 99.9 and 101.2% of the 839.2, 837.4
       and 844.1 ps start errors (at most 15%). With the pump off the fitted settling run holds
       its phase, and the lock error reads 0.16, 0.45 and 1.65 ps, inside the lock rows: the R-8
       check is what fails an open loop. These runs then crashed in the model comparison, which
       has no lock transient to compare with the pump off; the bench now skips it there (not
       rerun after the fix). 1520 to 1600 CPU-s for the lock run a corner
   * - ``make mmd-half CORNER=tt`` (divider bench at a 3.25 ps step)
     - 0 count errors, return margins 325.2 and 307.6 ps, agreeing with the 6.5 ps step within
       6 ps (schematic)

7. Model and logic
------------------

The model (doc/model.rst) steps the loop edge by edge from parameters fitted to block runs at
the corner: the tuning curves of all eight bands, pump currents against output voltage and
trim, the PFD reset pulse and the pump's lock point, the DTC table (bit weights and a bow
fitted to 40 measured codes, within 0.19 ps of all 512 codes at tt), the flop's thresholds over
its trim, and R and C read from the netlist. It runs the logic's own calibration and tracking
algorithms (fridtc/logicref.py follows rtl/fridtc_tracking.sv). The measured PFD reset pulse is
carried into the pump charge rather than shortened.

The logic (doc/logic.rst) passes its reset test with no unknown output, and its self-checking
cocotb bench closes every loop of the logic around the model of tt, ss and ff in 53 cases with
no failure (clean-clone run of 4d3de09): cold starts at R = 29.6, 30.0, 30.3 and 31.0 at every
corner, the band cases of the first review, the near-integer channels with the gain word started
25% high and low, the sign cases of the first review, channels on both sides of the near-integer
limit (a wrap every 60, 70 and 127 edges) started 25% high and low and read within 1% at LOCKED,
30 + 2^-9 from the reset word at tt, ss and ff (236.50, 137.50 and 415.00 codes against
236.59, 137.33 and 414.84) and from the right gain with the step at half a code at LOCKED, a
channel change from 29.6 to 31.0, a keep_band step from 30.30 to 30.32 (85.0 ps peak phase
error), the oscillator railed 2 MHz, 0.5 MHz and 0.25 MHz short (acquire_fail), a DTC too short
for one period (cal_fail), a cycle slip while locked (lock_lost, then relock) and two slips in a
row (band kept).
Its crossing case, a cold start on R = 30.3 with the ff model and the lock point and flop ends
that the pump bench reads at 125 C, ends in cal_fail and is not met (section 4.3).

The logic is placed and routed by the stock OpenROAD flow for sky130hd (``flow/run.sh``, the
flow bench, doc/logic.rst section 7) at the slow and fast corners with a 5% derate, clk_ref at
10 ns and clk_div at 8.9 ns. The next table gives the routed figures of the flow bench
in the clean-clone run of commit 5fe26ec (routed, with the flow's extracted parasitics, on the RTL
of the third setup attempt and with bb_early constrained from its measured arrival, doc/logic.rst
section 7). Setup fails at the slow corner on the gain and settling paths of the tracking loops
after three attempts (signoff/pending, flow_setup; doc/failures.rst 8.13 and 8.15 to 8.18). The routed netlist
passes the reset test with no unknown output and locks in the logic bench's case cold_tt_30.3 at
gate level in Icarus, with the same gain word as the RTL.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - setup slack (ns, at least 0)
     - -1.113, not met
     - +1.554
   * - hold slack (ns, at least 0)
     - +0.274
     - +0.092
   * - router violations (0)
     - 0
     -
   * - cells, as the flow bench counts them
     - 11,351
     -
   * - cell area and core area (um2)
     - 97,894 and 260,180
     -

8. Run time
-----------

The clean-clone run of commit 864371e (``.ci/run`` with an empty HOME on 8 cores, this machine)
took 121.9 minutes (7313 s), past CI's limit of 120 minutes, and its sign-off gave SIGNOFF OPEN
with every miss on the pending list. Sign-off's specification checks took 99.1 minutes (5945
s), the three fault checks of the synthesizer 22.7 minutes (1364 s), and the package install
and the layout the rest; pytest (430 s) ran beside sign-off. This machine runs each simulation
slower than the one that ran 5fe26ec in 64.4 minutes (doc/failures.rst 10.5): the flow bench,
which this release did not change, took 60.7 CPU-minutes against 30.2. The clean-clone run of
commit fb53552, run the same way with nothing else on the machine, took 75.3 minutes (4518 s):
the specification checks 64.8 minutes (3886 s) and the fault checks 10.5 minutes (630 s), with
484.1 CPU-minutes of benches, the flow bench 29.7 of them. The clean-clone run of commit
1d1183d, the wider band bank with a second check run at ss in the loop bench, took 87.7 minutes
(5260 s): the specification checks 75.6 minutes (4534 s) and the fault checks 12.0 minutes
(722 s), with 584.0 CPU-minutes of benches (loop 294.4, flow 34.7) and short design runs beside
it at nice 19. The clean-clone run of commit e206c82, the model comparisons started from the
runs' own filter state and a step run 0.1 us longer, took 85.6 minutes (5136 s) with nothing
beside it: the specification checks 75.1 minutes (4505 s) and the fault checks 10.4 minutes
(626 s), with 580.1 CPU-minutes of benches (loop 281.2, flow 41.1). The figures of the next
paragraphs and table are those of 864371e.

Sign-off starts at most eight commands at once in the order of the locked rows, so the loop
bench's three corners start first. In each, the settling chain (pre-run, check run and lock
run) runs at full priority, and the other runs go beside it, at most three at a time at nice 5.
The block benches run at nice 5, the flow bench on two threads. The load average stayed at 18
to 28 on 8 cores, read about every ten minutes, until the loop corners ended 81 to 87 minutes after
they started. The divider's two samples
at -40 C and the oscillator bench started only then, when the loop's places among the eight
commands came free, and ran for the last 12 minutes of the specification checks on a load of 4
to 10. The fault checks run two corners of a bench at a time: the filter fault's model bench at
ss and tt took about 14 minutes beside the pump-servo and logic faults, and at ff 8 minutes
after them.

Every transient deck keeps only the vectors that it reads (a .save line, fridtc.ngspice.run),
and the tuning table that the pump and model benches both take is a shared run: it is
simulated once for each key of its deck and of the cells that it reaches, and the other bench
takes its files from build/runs. In that run the pump benches took every band of the table
from the model benches (``tuning`` 0.00 below). The release after that run also shares the lock
and trim decks of the flop and the chip's drivers, which the pump and model benches run alike,
and runs the model and pump benches six runs at a time against three; it has not been run
whole.

The CPU time of each bench in the run of 864371e is given in the next table, in CPU-minutes.
Command benches report the CPU time of their ngspice runs and child processes, with no time
for a shared run that they take from another bench, and the outbuf decks the elapsed time of
their single-thread run. The flow and logic benches run once and are given under tt, and the
DTC bench's tt figure holds its eight mismatch samples. The DTC's own configuration took 5.96
CPU-minutes more.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - All
   * - loop
     - 122.49
     - 113.75
     - 124.14
     - 360.38
   * - model
     - 29.34
     - 28.52
     - 32.88
     - 90.74
   * - mmd
     - 21.86
     - 20.61, and 32.88 in the two samples at -40 C
     - 22.14
     - 97.49
   * - flow
     - 60.73
     - -
     - -
     - 60.73
   * - dtc
     - 9.92 and 24.97 in the samples
     - 4.80
     - 6.89
     - 46.58
   * - pfdcp
     - 12.48
     - 12.56
     - 14.25
     - 39.30
   * - logic
     - 25.42
     - -
     - -
     - 25.42
   * - vco
     - 6.19
     - 5.50
     - 6.65
     - 18.33
   * - outbuf
     - 1.30 (8 decks)
     - 1.36 (8 decks)
     - 1.26 (8 decks)
     - 3.92
   * - reset
     - 0.01
     - -
     - -
     - 0.01
   * - all benches
     -
     -
     -
     - 742.90

Each bench prints the CPU time of every group of its runs (``run_cpu`` and ``run_end`` lines, which
``python3 -m fridtc.cputime`` collects). The next table gives them for the same run, as
CPU-minutes with the minutes after the bench started at which the group's last run ended in
parentheses. In the loop bench the fitted settling run (``lock_fitted``) ends 36.5 to 36.9
minutes in, and the twelve transistor cycle runs, 157.5 of the bench's 360.4 CPU-minutes, set
the end of every corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - ``Run``
     - tt
     - ss
     - ff
   * - dtc
     - ``flat``
     - -
     - 1.77 (4.8)
     - 1.95 (4.8)
   * - dtc
     - ``noise``
     - 2.10 (6.3)
     - 0.30 (0.9)
     - 1.26 (3.4)
   * - dtc
     - ``sweep``
     - 26.59 (10.6)
     - 2.73 (7.2)
     - 3.67 (8.6)
   * - dtc
     - ``check``
     - 6.18 (17.4)
     - -
     - -
   * - flow
     - ``1_1_yosys_canonicalize``
     - 0.02 (0.1)
     - -
     - -
   * - flow
     - ``1_2_yosys``
     - 1.11 (2.6)
     - -
     - -
   * - flow
     - ``1_synth``
     - 0.04 (2.8)
     - -
     - -
   * - flow
     - ``2_1_floorplan``
     - 0.57 (4.0)
     - -
     - -
   * - flow
     - ``2_2_floorplan_macro``
     - 0.04 (4.2)
     - -
     - -
   * - flow
     - ``2_3_floorplan_tapcell``
     - 0.04 (4.3)
     - -
     - -
   * - flow
     - ``2_4_floorplan_pdn``
     - 0.06 (4.4)
     - -
     - -
   * - flow
     - ``3_1_place_gp_skip_io``
     - 0.27 (4.8)
     - -
     - -
   * - flow
     - ``3_2_place_iop``
     - 0.05 (5.0)
     - -
     - -
   * - flow
     - ``3_3_place_gp``
     - 3.32 (9.2)
     - -
     - -
   * - flow
     - ``3_4_place_resized``
     - 0.56 (10.2)
     - -
     - -
   * - flow
     - ``3_5_place_dp``
     - 0.62 (11.4)
     - -
     - -
   * - flow
     - ``4_1_cts``
     - 3.66 (18.3)
     - -
     - -
   * - flow
     - ``5_1_grt``
     - 15.21 (36.0)
     - -
     - -
   * - flow
     - ``5_2_route``
     - 31.69 (53.5)
     - -
     - -
   * - flow
     - ``5_3_fillcell``
     - 0.04 (53.6)
     - -
     - -
   * - flow
     - ``6_1_fill``
     - 0.03 (53.7)
     - -
     - -
   * - flow
     - ``6_1_merge``
     - 0.08 (54.7)
     - -
     - -
   * - flow
     - ``6_report``
     - 0.90 (54.5)
     - -
     - -
   * - flow
     - ``corners``
     - 0.13 (54.8)
     - -
     - -
   * - flow
     - ``gate_cold``
     - 1.72 (56.7)
     - -
     - -
   * - flow
     - ``gate_reset``
     - 0.06 (54.9)
     - -
     - -
   * - logic
     - ``band``
     - 2.69 (12.8)
     - -
     - -
   * - logic
     - ``change``
     - 0.85 (11.3)
     - -
     - -
   * - logic
     - ``cold``
     - 5.73 (6.1)
     - -
     - -
   * - logic
     - ``dtc_short``
     - 0.14 (10.8)
     - -
     - -
   * - logic
     - ``gain_limit``
     - 1.32 (9.5)
     - -
     - -
   * - logic
     - ``gain_near``
     - 9.22 (8.7)
     - -
     - -
   * - logic
     - ``gain_reset``
     - 0.78 (10.0)
     - -
     - -
   * - logic
     - ``gain_sign``
     - 1.88 (9.0)
     - -
     - -
   * - logic
     - ``keep_band``
     - 0.42 (10.5)
     - -
     - -
   * - logic
     - ``last_step``
     - 0.28 (9.9)
     - -
     - -
   * - logic
     - ``railed``
     - 0.94 (11.0)
     - -
     - -
   * - logic
     - ``slip``
     - 0.52 (11.6)
     - -
     - -
   * - logic
     - ``slip_twice``
     - 0.66 (12.0)
     - -
     - -
   * - loop
     - ``check_fitted``
     - 0.61 (6.2)
     - 0.60 (6.0)
     - 0.67 (6.7)
   * - loop
     - ``check_running_transistor_29p70``
     - 8.27 (55.2)
     - 7.28 (50.1)
     - 7.96 (54.4)
   * - loop
     - ``check_running_transistor_30p30``
     - 8.10 (53.8)
     - 6.94 (49.1)
     - 7.94 (53.8)
   * - loop
     - ``cycles_early_transistor_29p70``
     - 13.41 (86.9)
     - 12.42 (82.6)
     - 13.50 (86.5)
   * - loop
     - ``cycles_early_transistor_30p30``
     - 13.40 (86.0)
     - 12.13 (81.9)
     - 13.71 (86.6)
   * - loop
     - ``cycles_late_transistor_29p70``
     - 13.46 (86.8)
     - 12.41 (82.6)
     - 13.71 (86.8)
   * - loop
     - ``cycles_late_transistor_30p30``
     - 13.70 (86.5)
     - 12.01 (81.4)
     - 13.63 (86.6)
   * - loop
     - ``dtc``
     - 1.01 (2.8)
     - 0.90 (2.4)
     - 1.02 (2.8)
   * - loop
     - ``enable``
     - 0.14 (39.2)
     - 0.12 (39.7)
     - 0.12 (41.4)
   * - loop
     - ``fine_29p70``
     - 0.48 (7.0)
     - 0.45 (6.6)
     - 0.47 (7.2)
   * - loop
     - ``fine_30p30``
     - 0.49 (7.0)
     - 0.43 (6.5)
     - 0.52 (7.5)
   * - loop
     - ``fit_filter``
     - 0.01 (37.0)
     - 0.01 (37.0)
     - 0.01 (36.9)
   * - loop
     - ``fit_loads``
     - 0.03 (39.0)
     - 0.03 (39.3)
     - 0.03 (39.8)
   * - loop
     - ``fit_lock``
     - 3.06 (47.9)
     - 3.19 (48.5)
     - 4.00 (50.5)
   * - loop
     - ``fit_pins``
     - 0.54 (38.9)
     - 0.55 (39.2)
     - 0.66 (39.4)
   * - loop
     - ``fit_pump``
     - 0.14 (38.7)
     - 0.14 (37.0)
     - 0.18 (41.0)
   * - loop
     - ``loads``
     - 0.02 (4.2)
     - 0.02 (4.0)
     - 0.02 (4.4)
   * - loop
     - ``lock_fitted``
     - 21.18 (36.6)
     - 21.38 (36.5)
     - 20.99 (36.9)
   * - loop
     - ``pre_fitted``
     - 0.45 (5.0)
     - 0.45 (4.8)
     - 0.51 (5.4)
   * - loop
     - ``pre_transistor_29p70``
     - 5.71 (30.2)
     - 4.91 (26.3)
     - 5.67 (30.4)
   * - loop
     - ``pre_transistor_30p30``
     - 5.62 (29.1)
     - 5.01 (26.5)
     - 5.63 (30.0)
   * - loop
     - ``step_fitted``
     - 8.15 (38.6)
     - 8.29 (39.2)
     - 8.54 (40.8)
   * - loop
     - ``tuning``
     - 4.50 (4.1)
     - 4.08 (4.0)
     - 4.62 (4.3)
   * - mmd
     - ``coarse``
     - 3.60 (13.6)
     - 3.38 (8.5); 5.37 (4.0) at -40 C
     - 3.79 (9.5)
   * - mmd
     - ``r297_sequence``
     - 8.58 (41.4)
     - 8.42 (32.9); 13.00 (11.1) at -40 C
     - 8.61 (34.4)
   * - mmd
     - ``r297_tuning``
     - 0.44 (15.4)
     - 0.39 (9.5); 0.62 (4.3) at -40 C
     - 0.38 (10.5)
   * - mmd
     - ``r303_sequence``
     - 8.80 (41.6)
     - 8.07 (31.8); 13.26 (11.0) at -40 C
     - 8.97 (35.4)
   * - mmd
     - ``r303_tuning``
     - 0.43 (15.3)
     - 0.35 (9.5); 0.63 (4.3) at -40 C
     - 0.39 (10.6)
   * - model
     - ``fit_dtc``
     - 1.09 (7.4)
     - 1.00 (6.9)
     - 1.17 (7.8)
   * - model
     - ``fit_filter``
     - 0.01 (0.1)
     - 0.01 (0.1)
     - 0.01 (0.1)
   * - model
     - ``fit_flop``
     - 6.81 (36.2)
     - 6.89 (34.8)
     - 7.77 (41.0)
   * - model
     - ``fit_loads``
     - 0.03 (21.6)
     - 0.03 (20.2)
     - 0.04 (24.0)
   * - model
     - ``fit_lock``
     - 4.09 (34.3)
     - 4.24 (33.1)
     - 5.10 (38.4)
   * - model
     - ``fit_pins``
     - 0.61 (21.5)
     - 0.60 (20.1)
     - 0.61 (23.8)
   * - model
     - ``fit_pump``
     - 0.14 (9.1)
     - 0.12 (8.4)
     - 0.17 (1.4)
   * - model
     - ``fit_tuning``
     - 10.06 (19.3)
     - 8.89 (17.8)
     - 10.82 (21.6)
   * - model
     - ``loop_rows``
     - 0.00 (36.3)
     - 0.00 (34.8)
     - 0.00 (41.0)
   * - model
     - ``settling``
     - 0.00 (36.3)
     - 0.00 (34.8)
     - 0.00 (41.0)
   * - model
     - ``spur``
     - 6.45 (43.6)
     - 6.70 (42.8)
     - 7.14 (47.8)
   * - pfdcp
     - ``enable``
     - 0.12 (1.6)
     - 0.13 (2.0)
     - 0.15 (2.5)
   * - pfdcp
     - ``flop``
     - 6.86 (12.7)
     - 6.94 (14.5)
     - 7.50 (14.4)
   * - pfdcp
     - ``lock_high``
     - 2.40 (9.8)
     - 2.40 (11.7)
     - 2.76 (17.0)
   * - pfdcp
     - ``lock_low``
     - 2.46 (12.3)
     - 2.49 (13.6)
     - 3.07 (14.7)
   * - pfdcp
     - ``pins``
     - 0.56 (1.3)
     - 0.54 (1.6)
     - 0.67 (2.0)
   * - pfdcp
     - ``pump``
     - 0.07 (0.2)
     - 0.05 (0.1)
     - 0.10 (0.3)
   * - pfdcp
     - ``tuning``
     - 0.00 (0.1)
     - 0.00 (0.0)
     - 0.00 (0.1)
   * - vco
     - ``band0``
     - 0.59 (1.0)
     - 0.57 (1.0)
     - 0.64 (1.1)
   * - vco
     - ``band1``
     - 0.61 (1.0)
     - 0.52 (0.9)
     - 0.62 (1.0)
   * - vco
     - ``band2``
     - 0.55 (2.0)
     - 0.51 (1.8)
     - 0.60 (2.0)
   * - vco
     - ``band3``
     - 0.54 (1.8)
     - 0.48 (1.8)
     - 0.62 (2.1)
   * - vco
     - ``band4``
     - 0.75 (3.1)
     - 0.61 (2.8)
     - 0.79 (3.1)
   * - vco
     - ``band5``
     - 0.70 (2.9)
     - 0.60 (2.8)
     - 0.77 (3.2)
   * - vco
     - ``band6``
     - 0.73 (3.1)
     - 0.65 (3.0)
     - 0.72 (3.2)
   * - vco
     - ``band7``
     - 0.61 (3.6)
     - 0.59 (3.4)
     - 0.58 (3.7)
   * - vco
     - ``held``
     - 1.11 (1.9)
     - 0.97 (1.9)
     - 1.29 (2.3)

The target of this release, 45 minutes and 300 CPU-minutes of benches, is missed by 77 minutes
and 443 CPU-minutes (signoff/pending, ci_time and ci_cpu). The fault checks took 22.7 minutes
against the 8 asked: the loop-filter fault reruns the whole model bench and the pump-servo fault
the whole pump bench at every corner, because the locked figures that they fail are read from
those benches by name.

9. Open items
-------------

Rows and parts not met or not built are kept in signoff/pending with their reasons. The
first-cut targets that the blocks still miss are listed in the next table; none of them is a
row of the specification.

.. list-table::
   :header-rows: 1

   * - Block
     - Target
     - Figure
   * - pfd
     - reset pulse 150 to 250 ps at every corner
     - 242 ps at ff, 300 ps at tt, 389 ps at ss; the kit flip-flop's reset-to-output delay alone
       spreads by 1.86 from ff to ss, more than the window allows
   * - dtc
     - design INL 0.8 ps, edge jitter below 0.5 ps rms, 0.7 mW
     - 0.54 ps at tt and 1.20 ps at ss (extracted), 754 fs (estimate); power not measured on
       the drawn cell, whose gate tracks carry 1.0 to 1.3 pF each
   * - vco
     - 7 mW, gain within 15% over 0.6 step of mid-rail
     - 5.2 mW; the gain falls to about 56 MHz/V between 0.4 and 0.65 V, so the band search
       counts at 0.55 VDD, which keeps every ss channel's lock voltage at 0.66 V or above
       (``make model-cal-sweep``; doc/failures.rst 9.8)
