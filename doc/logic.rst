.. ----------------------------------------------------------------------------
.. logic.rst : loop logic of the fridtc synthesizer
.. ----------------------------------------------------------------------------

=========================
fridtc loop logic
=========================

1. Design
=========

The loop logic ``fridtc_ctrl`` starts the synthesizer, calibrates it and keeps
it calibrated. It has two clock domains. The reference domain (``clk_ref``)
holds the APB registers, the sequencer, the band search, the gain calibration
and lock detection. The divider domain (``clk_div``) holds the modulator
(``fridtc_modulator``), the DTC gain LMS and the skew loop
(``fridtc_tracking``). Words cross from the reference domain with a toggle and
an acknowledge, flags through two-flop synchronisers (``fridtc_sync``), and the
divider edge count as Gray code. Every flop has an asynchronous reset, released
in each domain through its own two-flop synchroniser.

The DTC code is ``round(G * (1 - r))`` with G an unsigned 9.6 fixed-point word,
and no multiply lies between two divider edges. The modulator keeps its sum two
edges ahead of the accumulator (``lead``). The product ``G * (2^16 - lead)`` is
taken as the rows of ``G * ~lead``, one more G and the rounding half, and is
formed over the next two edges. The first edge reduces the rows to a sum word
and a carry word (carry-save), and the second adds the two, rounds and
saturates. The same look-ahead addition gives the carry for the divider word,
so a new channel word always enters the carry one edge before the residue.

1.1 Divider-edge latency
------------------------

The words written at divider edge k are listed in the next table. G_j and F_j
are the gain word and the channel fraction held before edge j, and s_k is the
accumulator written at edge k, so ``s_k = s_(k-1) + F_(k-2)`` modulo 2^16.

==========================  ==================================================
Word written at edge k      Formed from
==========================  ==================================================
acc                         s_k, the look-ahead sum written at edge k-2
div_p                       N_int - 16 plus the carry of ``s_k + F_(k-1)``, the
                            modulus of cycle k+2
sum and carry words         G_k and the look-ahead sum s_(k+1)
dtc_code                    ``min(511, round(G_(k-1) * (2^16 - s_k) / 2^16))``
gain and bb_trim            the flop's sign of reference edge k-1 (bb_early
                            read at edge k) and s_(k-2), whose code delayed
                            that reference edge
==========================  ==================================================

The code written at edge k therefore takes the gain word of edge k-1, one edge
more than a multiply inside the cycle would, and the first code after reset
takes the reset gain (234.0). A new gain word, from an LMS step or from a
DTC_GAIN load, reaches the code two edges after it is written into the gain
register. A load is multiplied like a step, so no loop has to stop for it and
every code from the second edge on is exact for the new word. A channel word
that reaches the divider domain before edge k enters the carry of div_p at
edge k+1 and the accumulator at edge k+2.

2. Ports
========

The logic has the ports in the next table. The skew trim width is the
parameter ``BB_TRIM_BITS`` (6 by default, to match the flop's trim ports
t0 to t5). The trim leaves reset at its centre code, 32 for 6 bits.

===========================  =========  =============================================
Port                         Direction  Description
===========================  =========  =============================================
clk_ref                      input      buffered reference, also the APB clock
clk_div                      input      divider output
rst_n                        input      asynchronous reset, active low
bb_early                     input      retimed bang-bang sign, high when the divider
                                        edge came first
psel, penable, pwrite        input      APB control
paddr[4:0], pwdata[31:0]     input      APB address and write data
prdata[31:0]                 output     APB read data
pready, pslverr              output     always 1 and 0
dtc_code[8:0]                output     DTC code
div_p[3:0]                   output     divider modulus minus 16
band[2:0]                    output     oscillator band, 0 is the fastest
icp_trim[3:0]                output     pump current, 0.6 to 1.35 times in 0.05
                                        steps at typical; narrower at slow, cold,
                                        low supply (below)
bb_trim[BB_TRIM_BITS-1:0]    output     flop skew trim
preset_en, preset_sel[3:0]   output     filter preset and its level, 0.25 to 0.75 VDD
cp_en, vco_en                output     pump and oscillator enables
locked                       output     sequencer in LOCKED
===========================  =========  =============================================

The span of icp_trim holds at typical and narrows at slow, cold, low supply.
Read 100 ns after the pump's enable with its output at VDD / 2 (the pump
bench's enable deck, ``fridtc.benches.pfdcp.enable_currents``, design runs,
schematic), code 15 gave 2.19 times the up current of code 0 at tt (266.1
against 121.3 uA) and 1.91 times at ss, 1.71 V and -40 C (199.8 against
104.7 uA), against 2.25 by design.

3. Sequencer
============

The sequencer runs the states in the next table. A failure flag stops it in
RESET with the oscillator off until CTRL.restart, a new CTRL.enable or a
CHANNEL write.

============  =================================================  =====================================
State         Action                                             Exit
============  =================================================  =====================================
RESET         oscillator and pump off, filter preset 0.55 VDD    CTRL.enable set
PRESET        oscillator on, preset held for 256 cycles          to BAND_SEARCH
BAND_SEARCH   binary search with 256-cycle counts, then          nearest band, band_fail beyond
              1024-cycle counts of the band and both neighbours   16 counts of 1024
GAIN_CAL      16384-cycle counts at the two preset levels that   icp_trim set, trim_fail outside
              bracket the estimated lock voltage                 0 to 15
ACQUIRE       preset released, pump on                           edge-count difference constant for
                                                                 8192 cycles; after 12000 cycles one
                                                                 retry on the neighbour band, then
                                                                 acquire_fail
CALIBRATE     gain LMS and skew loop run                         G and skew settled; cal_fail at a
                                                                 gain or trim limit
LOCKED        gain LMS and skew loop keep tracking               a change of the count difference
                                                                 sets lock_lost, to ACQUIRE
============  =================================================  =====================================

The band search counts at the preset 0.55 VDD (SEARCH_LEVEL), not at mid-rail:
the tuning curves are steepest near 1.0 to 1.1 V, so the band nearest at that
level locks where the oscillator gain is high. Searched at 0.50 VDD, three ss
channels chose a band that locks them at 0.53 to 0.59 V, where the gain (68 to
81 MHz/V) is beyond the pump trim (doc/failures.rst 9.8).

A lock_lost sends the sequencer back to ACQUIRE on the same band. The
neighbour band is retried only when the control voltage has reached the end of
its range (design review R-23). The logic has no voltage sensor and judges this
from the edge-count difference, because a railed oscillator slips again and
again in the same direction, while a glitch slips once or twice and the loop
relocks. A loss counts as railed when it falls within one lock window of the
relock and the loss before it did too, with the count difference moving the
same way both times. The neighbour band is then retried, or acquire_fail is
raised if it was retried already. An oscillator railed more than 0.37 MHz
short of the channel never holds the count for a whole window, so the ACQUIRE
timeout catches it instead.

A CHANNEL write while enabled restarts from PRESET. With CTRL.keep_band set, a
write in ACQUIRE, CALIBRATE or LOCKED goes to ACQUIRE with band, trims and G
kept. BAND.force skips the search and TRIM.force skips the gain calibration.

4. Calibration loops
====================

The loops of this section are built in ``fridtc_tracking`` and held against
the logic reference (``fridtc.logicref.DividerLogic``) edge for edge
(section 6).

The gain LMS adds ``mu * s * sign(r - 1/2)`` to G at every divider edge, with
the sign of edge k and its residue taken at edge k+1. On an integer channel G
is held. Near an integer (a residue wrap every 64 edges or more, a fraction
within 1024/65536 of an integer) only the 16 edges before and the 16 edges
after each wrap are used. Each wrap then gives one sign, that of the two
windows' net when it is at least 4 (two more ones than balance, of 32), which
moves G by a step that starts at 4 codes. The step halves on every reversal,
and on every wrap whose net falls inside the dead band without being flat,
down to half a code. The first dead band of 8 hid the gain error whenever the
flop's offset filled one window, and none at all let single decisions step G
on an ideal DTC (doc/failures.rst 9.7).

G counts as settled when it has moved by less than one code over the last 64
decisions. Near an integer it must also have held over the last four wraps
seen with the skew settled, and the step must be down to half a code. Without
the last rule a channel started at the right gain saw four wraps inside the
dead band, was declared settled with the step still at its first size, and
the next wrap outside the dead band moved G by the whole step (doc/failures.rst
9.11). With a wrap every 65 to 128 edges the edge-by-edge LMS balances its
signs away from the right gain, because the loop follows the slow residue ramp
and leaves sign information only near the wraps (doc/failures.rst 9.12), so
the near-integer search starts at a wrap every 64 edges.

The first gain run after a gain load begins with a coarse step. A gain load is
the reset, a start from RESET and a DTC_GAIN write. For 4096 divider edges the
modulator adds a word 1/32 off the channel's fraction (2048 added below one
half, taken off from one half up, so that the integer part stays), and the
residue wraps every 32 edges. The LMS runs edge by edge on that word with a
quarter-code step while the skew loop is held. The channel's own word then
returns, and after 512 quiet edges the counts restart and both loops run as
above. The coarse step takes 4608 divider edges (46 us) and moves the LO by
3.125 MHz for 41 us, about 30 mV on the control node. Lock detection counts
edges, not phase, so the excursion does not set lock_lost. The step brings G
within 2.7% of one period from any start between 0.5 and 1.8 times it, so the
reset word (234.0, one period at tt) serves the 136, 234 and 411 codes of one
period at ss, tt and ff (section 6). A run stopped during the coarse
step, or an edge with lms_run low during it, returns the channel word at
once and takes the step again at the next run. On an integer channel the step
waits for a fractional one. ``fridtc_tracking`` gives the modulator its word
(modulator_frac), the channel's fraction or the coarse word, and the word
chosen at an edge enters the look-ahead sum at that edge, as a channel word
that reached the divider domain before it. The integer and near-integer tests
stay on the channel's own fraction.

A wrap whose windows show the flop reading the same on every edge, before and
after the wrap, is flat. Because the residue sign flips at the wrap, a flat
wrap sums to zero and would pass for a settled G, although it only shows that
the phase sits beyond the flop's reach. A flat wrap therefore restarts the
settling count and moves the skew trim one step against the flop's reading,
so that the threshold comes back inside the phase excursion of the wraps.

The skew loop moves the trim one step against the share of early decisions
when that share leaves 3/8 to 5/8 over 256 edges. Near an integer the 48
edges after each wrap are left out, and once the trim has settled it is
decided once a wrap, from the early share of the 16 edges before the wrap
(outside 6 to 10 of 16). Those edges take codes near zero, and the DTC table
can put them picoseconds off the mean of the other edges; centred on the mean,
the flop read them all one way and the wraps lost the sign of the gain error
(doc/failures.rst 9.7). A step back against the previous one counts as
settled, because the sign in the model carries little noise.

5. Registers
============

The registers are listed in the next table. Sticky flags are cleared by
writing 1.

========  =======  ===================================================================
Register  Address  Fields
========  =======  ===================================================================
CTRL      0x00     enable [0], keep_band [1], lms_en [2], skew_en [3],
                   mu [6:4] (step 2^(mu-6) code, 0 to 4), restart [8]
CHANNEL   0x04     frac [15:0], n_int [20:16]
BAND      0x08     band [2:0], force [8]
DTC_GAIN  0x0C     gain [14:0] (9.6 fixed point, reset 234.0, start of the coarse step), force [16]
TRIM      0x10     icp_trim [3:0], bb_trim [8 + BB_TRIM_BITS - 1:8], force [16]
STATUS    0x14     state [2:0], locked [8], lock_lost [9], band_fail [10],
                   trim_fail [11], acquire_fail [12], cal_fail [13]
COUNT     0x18     chosen band 1024-cycle count [15:0], gain-calibration count step [31:16]
LOCKCFG   0x1C     lock window log2 [3:0] (13), timeout [19:4] (12000),
                   settling decisions [27:20] (64), settling wraps [31:28] (4)
========  =======  ===================================================================

6. Verification
===============

The reset bench (``reset``) runs the logic in Icarus through reset, 400
reference cycles after an enable and a second reset, and counts the outputs
that are X or Z. The logic bench (``logic``) runs the RTL in Icarus under
cocotb against the edge-by-edge model of a corner and closes every loop of the
logic around it. Its cases are listed in ``fridtc/benches/logic.py``. The
bench builds the logic with the trim width of the model's flop table, which
must be the same in every corner, and prints it as ``bb_trim_bits``. Each case
runs in its own process, four at a time with the two cases of a cycle limit
of their own (the 2^-16 channel, over a million cycles each) started first,
and ``bench_cpu_s`` sums the CPU time of all of them. A case
that fails stays in the list and counts in ``failures``. The crossing cases,
which take a pump bench run's lock point and flop ends at a crossing of the
ranges, or a band's tuning curve as a finer oscillator run reads it, in place
of the corner's own, run apart as the bench ``logic_crossing``
(``--crossings``) under their own row. A cold start at ff with the pump's
figures of 125 C ends in cal_fail (doc/failures.rst 4.16), and a cold start at
ff on R = 29.6 with band 7 3.03 MHz faster, as a finer oscillator run reads
it, locks on band 7 (doc/failures.rst 1.10). At commit a39af5d
(``make logic``) all 53 cases passed in 864.7 CPU-seconds. Among them the
channels that wrap every 60, 70 and 127 edges, started 25% high and low, read
within 0.3% of one period at LOCKED, 30 + 2^-9 from the reset word read
137.50, 236.50 and 415.00 codes against 137.33, 236.59 and 414.84 at ss, tt
and ff, and 30 + 2^-9 from the right gain rose to LOCKED with the step at half
a code. The gain sweep (``make model-gain-sweep``, the logic reference around the
model on the committed corner parameters, 80 CPU-seconds) starts the loop in
lock on ten channels with a wrap every 34 to 200 edges and on five ordinary
channels, with the gain word at its reset value and at 0.5, 0.75, 1.25 and 1.8
times one period, and runs it until G and the skew are settled. At commit
c16e8f1 every one of its 197 runs settled (28 starts lie beyond the gain
word at ff), the coarse step ended within 2.65% of one period (the worst at ss,
R = 29.7) with at most 284 ps of phase error on the way, and the settled G was
within 0.59, 0.60 and 0.33% at tt, ss and ff. The logic fault
``tests/faults/bb_sign_late.patch`` delays the sign one divider cycle and must
fail the bench.

The divider domain is also held against its reference edge for edge
(``tests/test_tracking_rtl.py``). A bench of ``fridtc_modulator`` and
``fridtc_tracking`` and the reference ``DividerLogic`` take the same seeded
flop signs, run bits and a gain load for 16000 edges on R = 30.3 (with a
step to 30.32 during a coarse step), 29.7, 30 + 2^-7, 30 + 2^-9, 31 - 2^-9 and
31.0, with stops in and out of the coarse step, and div_p, dtc_code, the gain
word, the skew trim, gain_settled and the near-integer step must agree at
every edge. A second test asks the stimulus to move the trim over more than
three codes. On 31 - 2^-9 it moves it over three (32 to 34), so that case of
the second test is a listed miss, while every edge of the channel agrees in
the first. The planted ``tests/faults/code_gain_late.patch``, which
multiplies the gain word one edge late, must make the comparison fail.

6.1 Timing
----------

The divider domain was synthesised with Yosys (``synth -top fridtc_ctrl``,
then dfflibmap and abc on sky130_fd_sc_hd__ss_100C_1v60) and timed in OpenSTA
with clk_div at 8.9 ns, a 5% derate and no wire load (``make logic-timing``).
The run is not part of CI and has no buffering or sizing, so every carry chain
is mapped as a ripple of maj3 cells. The worst setup path into each register
group is given in the next table, before and after the code's multiply was
split over two edges (design review R-17).

=========================  ==================  ==================
Registers                  Before (ns)         After (ns)
                           arrival, slack      arrival, slack
=========================  ==================  ==================
dtc_code                   15.98, -7.43        8.29, +0.28
sum and carry words        none                7.60, +0.99
span (removed)             11.75, -3.15        none
ahead (before), lead       11.14, -2.57        6.98, +1.62
div_p                      12.12, -3.38        1.74, +6.99
gain word (LMS)            17.47, -8.72        18.46, -9.71
settling count (LMS)       21.59, -12.99       23.49, -14.88
worst clk_ref path         18.98, -9.16        21.76, -12.07
=========================  ==================  ==================

Before the change the worst path into dtc_code started at the gain word and
ran through the whole multiply. After it the path starts at the carry word.
The look-ahead and code adders are split into carry-select halves, because a
16-bit ripple of maj3 cells takes 11 ns at ss. The cell area went from 55,372
to 56,697 um2. abc maps the whole netlist afresh on every change, so paths
move that were not touched: with the same modulator, the path into dtc_code
took 7.50 ns before the sequencer change of section 3 and 8.29 ns after it.
The LMS paths of ``fridtc_tracking`` and the band search of the sequencer
(the worst clk_ref path, from the synchronised divider count) are beyond their
cycles in both runs, and the flow, with buffering and sizing, is their check.

The coarse word's mux puts an adder of the channel fraction in front of the
look-ahead sum. ``make logic-timing`` at commit 6345d89, with the mux and the
new gain search, gives dtc_code +0.16 ns, the look-ahead sum +0.92 ns and the
sum and carry words +1.17 and +1.30 ns of slack at 8.9 ns. The gain word and
the settling count stay beyond the cycle at -7.77 and -11.07 ns. Section 7
gives the flow's figures after the RTL changes of section 7.3.

7. Physical implementation
==========================

The logic is put through the stock OpenROAD flow for sky130hd by
``flow/run.sh``, which ``make flow`` and the sign-off bench ``flow`` call. Yosys
reads the RTL with its built-in read_slang. The bench then runs the routed
netlist at gate level (section 7.4).

7.1 Flow settings
-----------------

The settings that differ from the platform's defaults are listed in the next
table (``flow/config.mk``).

===============================  ==============================  ==============================================
Setting                          Value                           Reason
===============================  ==============================  ==============================================
CORNERS                          slow fast                       repair and reports at both corners
SLOW_LIB_FILES                   sky130_fd_sc_hd__ss_100C_1v60   slow corner
FAST_LIB_FILES                   sky130_fd_sc_hd__ff_n40C_1v95   fast corner
LIB_FILES                        the slow Liberty                synthesis maps at the corner that limits setup
SYNTH_ARGS                       -noabc                          Yosys's own mapping left to the flow's abc
ADDER_MAP_FILE                   empty                           the kit's full adders made every carry a ripple
CORE_UTILIZATION, PLACE_DENSITY  30 %, 0.45                      at 40 % and 0.60 the router left 2,400 shorts
CELL_PAD_IN_SITES_*_PLACEMENT    1 site, global and detailed     room for met1 pin access between small cells
FASTROUTE_TCL                    flow/fastroute.tcl              met1 adjustment 0.9, the other layers 0.2
SETUP_SLACK_MARGIN               0.10 ns                         repair target
HOLD_SLACK_MARGIN                0.10 ns                         repair target
SKIP_CTS_REPAIR_TIMING           1                               repair after the tree is ``flow/post_cts.tcl``
POST_CTS_TCL                     flow/post_cts.tcl               SDC read again with the tree built, then repair
OR_SEED                          7                               the flow's only seed, fixed
NUM_CORES                        2                               beside the loop bench in CI
===============================  ==============================  ==============================================

7.2 Constraints
---------------

The constraints (``flow/fridtc_ctrl.sdc``) name ports only. They are given in
the next table. Every check carries a derate of 0.95 early and 1.05 late.

====================================  ===============================================================
Constraint                            Value and reason
====================================  ===============================================================
clk_ref                               10 ns, the reference and APB clock
clk_div                               8.9 ns, 29 cycles of the fastest oscillator
uncertainty                           0.20 ns setup, 0.05 ns hold
APB inputs                            2.0 ns max and 0.2 ns min after clk_ref
reference-domain outputs              2.0 ns max and 0.0 ns min before clk_ref
bb_early                              4.6 ns max (slow corner) and 0.2 ns min after clk_div;
                                      5.8 ns max at the fast corner (``flow/corners.tcl``)
dtc_code, div_p, bb_trim              1.5 ns max and 0.0 ns min before clk_div
drive and load                        sky130_fd_sc_hd__buf_2 on every input, 10 fF on every output
rst_n                                 5.0 ns max, no hold check: asserted asynchronously and
                                      released through each domain's two-flop synchroniser
clk_ref to clk_div, and back          8.9 ns max without clock latency, no hold check
====================================  ===============================================================

The two domains cross in the places of section 1. From clk_ref to clk_div the
channel, gain and trim toggles and the run requests enter ``fridtc_sync``, and
the words they announce are held for the two synchroniser edges before the
divider domain takes them. Mu and the settling counts are taken only while the
loops are stopped. From clk_div to clk_ref the Gray edge count, the loop
flags, the snapshot toggle and the acknowledges enter ``fridtc_sync``, and the
gain and trim snapshots are held for 64 divider edges after their toggle. Every
crossing is therefore bounded by one clk_div period rather than timed between
the clocks, and has no hold check.

The flop retimes bb_early on the falling edge of ref_d, so it arrives part of
a reference period after the divider edge and is not timed by clk_div at all
outside the logic. Its arrival was measured on transistors and is
constrained from that figure, rather than retimed on clk_div at the logic's
input, because a register there would add one divider edge to the LMS
latency of section 1.1. The run (``python3 flow/bb_early.py``, generated
figures in ``flow/bb_early.json``) drives the schematic DTC from the loop
deck's reference inverters, the flop and the detector from a divider edge
placed alternately ahead of and behind ref_d, and loads bb_early and clk_div
with an input buffer and 10 fF each. The arrival is the flop's output edge
less the ref_d edge and the clock buffer's delay, which is where clk_div
rises at lock. The next table gives the figures.

==========  ==================  ==================  ==========================
Corner      Latest arrival      Earliest arrival    Constraint (max)
==========  ==================  ==================  ==========================
ss          2.99 ns             2.93 ns             4.6 ns
ff          4.24 ns             4.19 ns             5.8 ns
==========  ==================  ==================  ==========================

The latest arrival comes at DTC code 0, because the DTC delays the rising
edge of ref_d by its code and the falling edge hardly at all. The run holds
the reference at the loop deck's duty cycle (4.9 ns high). The constraints
leave 1.6 ns of margin over the measured arrival at both corners, which
covers a 55 % reference duty cycle and the wire and port cell of the drawn
top level. The minimum of 0.2 ns stays far below the earliest arrival, so
the hold check is not eased.

7.3 Timing changes to the RTL
-----------------------------

The first flow run, on the RTL of commit 32655b6, ended the tree's repair at
-8.0 ns of setup slack at the slow corner (doc/failures.rst 8.11 to 8.14). The
logic was changed as in the next table. The divider domain keeps every edge of
its latency and is held against the logic reference by
``tests/test_tracking_rtl.py``. The reference domain takes some of its
decisions one or two cycles later, which the sequencer's windows of 256 cycles
and more do not notice.

=============================  ===========================================================  ==================
Path                           Change                                                       Latency
=============================  ===========================================================  ==================
divider count into the         Gray decode into a register of its own, a third stage        one clk_ref cycle
sequencer                      after the synchroniser
count over a window            registered; the window starts from the count one cycle       none on the count
                               before its first edge, so its length is unchanged
lock detection                 edge-count difference registered                             one clk_ref cycle
level estimate                 registered from count_chosen; the band search's release      one clk_ref cycle
                               waits one cycle
pump trim search               slope registered; the product grows by the slope a code      two clk_ref cycles
                               in place of a 16 x 5 multiply
channel class                  near-integer and integer tests registered with the           none
                               channel word in the divider domain
gain step and settling test    words and drifts of every step size formed ahead of the      none
                               flop's sign, carry-save rows and carry-select adders
bb_early into the gain loop    every result that needs the sign formed for both values of   none
                               bb_early, which selects between them at the registers
skew decision                  8 x ones less 5 and 3 x edges kept as registers beside        none
                               the counts
modulator adders               4-bit carry-select blocks for the look-ahead sum and the     none
                               code's sum
mu                             clamped to 4 where it crosses into the divider domain        none
=============================  ===========================================================  ==================

7.4 Results
-----------

The routed logic gives the figures in the next table (``python3 -m
fridtc.benches.flow --folder build/work/flow``, the sign-off bench's command,
on the RTL of commit 795c473 with the flow settings of section 7.1 and the
constraints of section 7.2). Slack is read from the flow's final reports with
the extracted parasitics. The bench prints the CPU time of every flow stage
and of its own timing and gate-level runs (run_cpu and run_end lines).

===============================  ==================================
Figure                           Value
===============================  ==================================
cells, less fill and tap         11,351
cell area                        97,894 um2
core area                        260,180 um2 (die 264,258 um2)
setup slack, slow corner         -1.113 ns
setup slack, fast corner         +1.554 ns
hold slack, slow corner          +0.274 ns
hold slack, fast corner          +0.092 ns
router violations                0
global routing CPU time          533 s
detailed routing CPU time        878 s
flow wall time, CPU time         17 min, 30.3 CPU-min (2 cores)
bench wall time, CPU time        18 min, 31.6 CPU-min
===============================  ==================================

Setup fails at the slow corner by 1.11 ns. The worst paths run from
gain_mark through the step's sum and the drift comparison into the settling
count of ``fridtc_tracking``. After the change of section 7.3 no path from
bb_early is among them (Design failures, sections 8.13 and 8.16 to 8.18). Every other register group has
positive slack after the tree's repair.

The routed netlist (6_final.v) is run in Icarus with the kit's functional cell
models and a flop delay of 1 ps. The reset test gives 432 cycles with no
unknown output, and the logic bench's case cold_tt_30.3 locks after 52,133
reference cycles with G 234.38, band 4, pump trim 6 and flop trim 27.
