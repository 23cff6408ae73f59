Model
=====

The real-number model in ``model/`` stands in for the slices, the channel and
the DRAM when the logic trains, tracks and runs long. Each block is one
SystemVerilog module that reads as its equations, with ``real`` signals
between blocks, and ``lodq_byte_model`` composes eight DQ slices, the strobe
slice, their channels, the ZQ calibration and the DRAM. The parameters come
from block simulations on transistors at the same corner
(``lodq/characterise.py``), written into the run folder as a parameter file,
never into the tree. Hand-written sets in ``tests/cases`` serve the logic
bench and the model's own testbenches and describe no run. The model adds no
noise and no jitter.

The supply and temperature of the model are ``real`` inputs (``vdd``,
``vddq``, ``temp``) that a bench may ramp during a run. The corner's values at
characterisation are ``corner_vdd``, ``corner_vddq`` and ``corner_temp`` in
the parameter file, and every coefficient below is taken about them.

Every file carries ``timescale 1ps/1fs``. Edges carry real times, and an
analog node is worked out only at the times a receiver, a slicer or a dump
asks for, never on a fixed grid. The model runs in Icarus
(``iverilog -g2012``), and the package ``lodq_model_pkg`` must be compiled
first.

Blocks
------

Legs (``pod_leg_model``, ``pod_drv_model``, ``pod_odt_model``)
    A leg at VDDQ/2 is ``R = leg_pu_ohm[code] * (1 + leg_pu_tc * (temp -
    corner_temp)) * (1 + leg_pu_vc * (vddq - corner_vddq))``, and the same
    for the pull-down. At a pad voltage ``v`` its resistance is ``R *
    shape(v / vddq)``, where ``shape`` interpolates ``leg_pu_shape`` (or
    ``leg_pd_shape``) at 0.1, 0.3, 0.5, 0.7 and 0.9 of VDDQ and is held
    beyond them. The 34 ohm driver is seven legs each way, the 48 ohm driver
    five, and the 60 and 120 ohm terminations four and two pull-up legs. With
    ``wr_en`` low the driver conducts nothing.

Node levels
    A node's level is the voltage at which the current of its pull-ups to
    VDDQ equals that of its pull-downs, with the controller's legs shaped and
    the DRAM's legs and the external resistor linear. It is found by 36
    halvings. A node that nothing pulls down sits at VDDQ, so a released line
    sits at VDDQ.

ZQ calibration (``zq_cal_model``, ``zq_cmp_model``)
    While ``zq_en`` is high the pull-up replica on the trial code meets the
    external 240 ohm on ``zq``, and a second pull-up replica meets the
    pull-down replica at ``zqi``; both nodes are 0 V otherwise. On each rising
    ``zq_clk`` the comparator decides ``out = v_selected - vddq/2 + s *
    offset > 0``, with ``s`` = +1 plain and -1 swapped, because the swap moves
    the offset to the other input and undoes the exchange at the output. The
    offset is ``zq_offset_mv`` plus any planted by the bench, and ``out``
    follows 50 ps after the clock.

VrefDQ (``vref_boost_model``, ``vref_dac_model``)
    While ``rx_en`` is high the pump holds its node at ``vref_pump_v`` and
    the ladder's top at ``vref_top_v``, both scaled by ``vddq /
    corner_vddq``, because the pump lifts them by a fixed share of VDDQ; with
    ``rx_en`` low both sit at VDDQ. ``vref = top * vref_ratio[code]``, and
    it takes a new code at once. The pump's start-up and its ripple are not
    modelled, and its clock is not needed.

    Two transistor effects are left out. After a code step from 0 to 127 or
    back, VrefDQ settles to within half a step in 16.0 ns at slow, 10.8 ns
    at typical and 7.4 ns at fast, well inside the 64 ns that the search
    waits after each code change. Under PRBS7 at the pad, rx_amp's input
    pair moves the decoupled VrefDQ by at most 0.96, 0.96 and 1.24 mV at
    slow, typical and fast, which is a third of a DAC step or less and
    moves the search's window edges by less than one code. The lane's read
    decks carry the transistor DAC, so their eye figures include it. Both
    sets of figures come from the ``vref_data`` bench on the schematics
    (``signoff sim signoff/lodq.toml vref_data``, this branch).

Channel (``channel_model``)
    Each line solves one level from the legs at both ends. The controller's
    pad moves to it through ``read_step`` and the DRAM's pad through
    ``write_step``, whichever end changed: ``v(t) = v0 + sum over edges k of
    (v_k - v_(k-1)) * step(t - t_k)``, where ``t_k`` is the time the level
    changed and ``v_k`` the level after it. A step table is sampled every
    ``step_ps``, interpolated linearly, zero before its first nonzero entry
    and one from its last entry on. The line's DC resistance is left out.
    Each receiver keeps its own sum of edges (``step_sum_model``) and folds
    an edge into its start level once the edge is 4 ns past the table's end,
    so a receiver may look back up to 4 ns.

rx_amp (``rx_amp_model``)
    ``out(t) = rx_limit_v * tanh(gain * (y(t) - vref + rx_offset) /
    rx_limit_v)``, where ``y`` is the pad voltage ``rx_delay_ps`` earlier
    through one pole of time constant ``rx_tau_ps``, and ``gain``
    interpolates ``rx_gain`` over ``rx_gain_vref`` at the present VrefDQ and
    is held beyond its ends. Channel and pole are linear, so the pole is
    applied to ``read_step`` once at time zero (exactly, between table
    points) and the pad's edges are summed through the filtered table.
    VrefDQ enters as a settled level. With ``rx_en`` low ``out`` is zero.

Slicer (``slicer_model``)
    At a rising clock the slicer decides ``q = mean(out) + slicer_offset >
    0``, with the mean of ``out`` over ``slicer_aperture_ps`` centred
    ``slicer_delay_ps`` after the clock. ``q`` changes at the end of the
    aperture and ``decided`` toggles right after it. The slicer asks rx_amp
    for the mean through a port pair (``ask``, answered on ``answer`` in the
    same time step). rx_amp takes the mean before its limit, from a second
    table that holds the filtered step averaged over the aperture. The two
    means differ in sign only when the input crosses zero inside the
    aperture, at the very edge of the eye.

Strobe receivers (``dqs_rx_model``)
    Every lane has its own receiver on the byte's strobe pads, with an offset
    of ``+dqs_idle_mv`` whose sign the bench sets. A receiver is high while
    ``v(dqs_t) - v(dqs_c) > -offset``, so with the strobe released under
    termination (0 V of input) it sits at its idle level: high for a positive
    offset, low for a negative one. While the input lies within the offset of
    zero a lane the bench names chatters instead, flipping or not at random
    gaps of 0.5 to 1.5 times ``+dqs_chatter_ps``. The pads are searched once
    for the byte, at the offsets in use. A crossing is tried where an edge
    alone would cross and where it has done 90 % of its step, then refined
    by Newton's method to 1 fs, so two crossings closer than one edge's rise
    are not seen. With ``rx_en`` low every receiver is low.

Strobe path delay (``dqs_rx_model``, ``dqs_dly_model``)
    A receiver edge follows its pad crossing by ``dqs_rx_delay_ps * k``, and
    the slicer clock follows that by ``dly_ps[code] * k``, plus
    ``dly_fall_ps`` on a falling edge, plus the bench's extra insertion delay
    and drift. The factor ``k = 1 + (strobe_vdd_ps_per_pct * 100 * (vdd -
    corner_vdd) / corner_vdd + strobe_temp_ps_per_10c * (temp - corner_temp)
    / 10) / d_mid`` stretches the whole path with it, where ``d_mid =
    dqs_rx_delay_ps + dly_ps[64]``. The two coefficients are the change of
    the path at code 64 for one percent more VDD and for 10 degC more, so the
    first is negative on the built line. The even slicer clocks on the rising
    delayed strobe and the odd one on the falling edge. An input that changes
    twice in one time step is taken once.

dqs_gate (``dqs_gate_model``)
    The gate is a latch on ``gate_en`` that is transparent only while the
    delayed strobe is low and a whole burst (eight passed falling edges) has
    gone by since it opened. It therefore opens in the preamble, or at once
    on a lane that idles low, and closes right after the last falling edge of
    the burst during which ``gate_en`` fell, before the release can make an
    edge. While closed it holds the even clock low and the odd clock high,
    and it adds no delay. With a chattering receiver it can only open while
    the strobe is driven low, which is the preamble.

    The rising edge that ends a transparent low phase samples ``gate_en``,
    with a setup and a hold time of 20 ps. A change of ``gate_en`` less than
    20 ps before that edge makes the gate open or stay closed at random, and a
    change less than 20 ps after it makes the edge take the new value at
    random, which then gives a late rising clock edge (the gate opens) or a
    runt (the gate closes after passing the edge, and the odd clock rises
    with the even clock's fall). The draws come from a seed of ``101 + i`` on
    lane ``i``, so a run repeats. A change outside the band is taken as
    before.

des4 (``des4_model``)
    Each half has four entries on a ring pointer that both share: the even
    entry at the pointer takes the decision clocked by a rising edge, the odd
    entry the one clocked by the falling edge that follows, and the pointer
    then moves on. An entry is written when its slicer's ``decided`` toggles,
    so the last bit of a burst is stored without a later edge. ``rst_b`` holds
    the pointer at 0 and is released through a synchroniser on the rising
    gated strobe, two stages long (three on lanes the bench names), so the
    first cycles of the first burst after a release all land in entry 0.
    ``rclk`` is high while the pointer is on entry 0 or 1, and entry ``j`` of
    lane ``i`` is ``rxd_even[4*i+j]`` and ``rxd_odd[4*i+j]``. The flip-flops
    are ideal unless ``settle_ps`` is set (``+des4_settle_ps`` or the bench),
    and then an entry shows a random bit for that long after each write, as a
    capture flip-flop would that meets it changing.

ser4 (``ser4_model``)
    ``txclk`` is ``ck_i`` divided by two, held low while ``rst_b``, retimed on
    rising ``ck_i``, is low, and rising on the second rising ``ck_i`` edge
    after the release. The word on ``txd`` just before a rising ``txclk``
    leaves bit 0 first, one bit on each ``ck_i`` edge, each ``tx_delay_ps``
    after its edge. The strobe slice's serialiser gives the byte's ``txclk``.
    The DQ slices' serialisers follow it: each keeps only its phase against
    it (set by the bench at power-up and cleared when both are held by
    ``rst_b``), which is exact because every slice sees the same ``ck_i`` and
    ``rst_b``. The write strobe comes from two more serialisers on ``ck_q``
    with the pattern 1010 and its complement.

DRAM (``dram_model``, ``dram_line_model``)
    Each DRAM pad has a 34 ohm driver (``dram_pu_ohm``, ``dram_pd_ohm``) and
    a 60 ohm termination to VDDQ (``dram_odt_ohm``) that is on whenever it
    does not drive. A read command seen on a rising ``clk`` starts a burst
    ``+dram_read_latency`` clk cycles later. At that edge the DRAM drives
    DQS_t low and DQS_c high (one clock of preamble), and 250 ps later
    launches sixteen bits a lane at 125 ps each with DQS_t high on the even
    bits. If no burst starts at the next edge, DQ is released 250 ps after it
    and the strobe 125 ps later (half a clock of postamble); if one does, it
    follows seamlessly with no preamble. ``+dram_launch_ps`` (``launch_ps``
    in ``dram_model``, which a bench may change while no read is due) delays
    the strobe and the data of every read burst, as a longer board or a later
    DRAM would. The pattern is taken with the
    command: PRBS7 (``x^7 + x^6 + 1``, the new bit ``state[6] ^ state[5]``
    shifted in at the bottom and sent), zeros, the marker word (bit 0 first)
    or ones. Each lane's PRBS7 starts from its own state (7F, 1E, 5B, 33, 6A,
    0D, 47 and 72 hex for lanes 0 to 7) and continues from burst to burst.
    On writes the DRAM samples its DQ pads at every zero crossing of its
    differential strobe that goes from 50 mV beyond zero on one side to 50 mV
    beyond it on the other within 40 ps, so a write strobe's start and end
    and a released strobe give no sample. A DQ pad is compared with the
    middle of the last high and low levels it was driven to.

Logs kept for a bench (read hierarchically, lane ``i`` of ``dut``):

========================================== ====================================================
Name                                       Holds
========================================== ====================================================
``dut.u_dram.sent[i][n]``                  16-bit word of burst ``n`` on lane ``i``, bit 0 first
``dut.u_dram.sent_count``                  bursts sent
``dut.u_dram.reads``, ``writes``           read and write commands taken
``dut.lane[i].u_dram_dq.received[n]``      bit ``n`` sampled on writes
``dut.lane[i].u_dram_dq.received_count``   bits sampled
========================================== ====================================================

The logs wrap after 16384 bursts and 65536 bits.

Read timing
-----------

The strobe path carries ``dqs_dly``'s insertion delay (``dly_ps[0]``, 323 to
585 ps in the first lane) that the data path does not share, so a strobe edge
samples data several bits after the one it was launched with. With the
typical hand set at ``dly_code`` 38, strobe edge ``k`` of a burst samples bit
``k + 4``, with the slow-like set at code 32 bit ``k + 6``, and with the
fast-like set at code 36 bit ``k + 3`` (``reads_tb`` at each set's corner,
model). A burst's sixteen strobe edges therefore
sample its bits 4 to 15 (at typical) and then the line being released or the
next seamless burst, and its first bits are never sampled. The logic must
allow for this, for example by reading in seamless streams.

Ports of lodq_byte_model
------------------------

Vectors of lane signals hold lane ``i`` at ``[W*i +: W]``; ``LANES`` is 8.

=================== ====== ==========================================================
Port                Dir    Meaning
=================== ====== ==========================================================
clk                 in     500 MHz word clock, also the comparator's and pump's clock
ck_i, ck_q          in     4 GHz clocks, Q lagging I by 62.5 ps
txclk               out    2 GHz, from the strobe slice's serialiser
rst_b               in     divider release of every ser4 and des4
txd[31:0]           in     4 bits a lane, bit 0 first on the wire
wr_en, drv48        in     driver on (data and strobe), at 48 ohm with drv48
odt_en, odt120      in     termination on, at 120 ohm with odt120
rx_en               in     receivers, amplifiers and VrefDQ pump on
pu_code, pd_code    in     ``[4:0]`` live leg codes of every slice
zq_pu_try,          in     ``[4:0]`` trial codes of the replicas
zq_pd_try
zq_en, zq_sel,      in     replicas on, pull-down step, comparator swap
zq_swap
zq_out              out    comparator decision, 50 ps after ``clk``
vref_code[55:0]     in     VrefDQ code a lane
dly_code[55:0]      in     strobe delay code a lane
gate_en[7:0]        in     strobe gate request a lane
rxd_even[31:0],     out    des4 ring entries, entry ``j`` of lane ``i`` at ``4*i+j``
rxd_odd[31:0]
rclk[7:0]           out    high while a lane's ring pointer is on entry 0 or 1
dram_command[1:0]   in     0 none, 1 read, 2 write (counted only)
dram_pattern[1:0]   in     0 PRBS7, 1 zeros, 2 marker word, 3 ones
vdd, vddq, temp     in     ``real``, V and degC
=================== ====== ==========================================================

Parameter file
--------------

The file is named by ``+params=FILE`` and read at time zero. It holds one
parameter a line, as ``name value``, or ``name index value`` for a table.
``#`` starts a comment. Every parameter and every entry of a table must be
given exactly once, and a missing, repeated or unknown name, an index out of
range or a value that is not a number stops the simulation with ``$fatal``,
the file's name and the line (the last line for a missing name). A step table
is as long as its highest index plus one, at most 1024 entries, and must end
within 2 % of one; the model divides it by its last entry.

======================= ====== ==========================================================
Name                    Unit   Meaning
======================= ====== ==========================================================
corner_vdd, corner_vddq V      supplies at characterisation
corner_temp             degC   temperature at characterisation
leg_pu_ohm[0..31]       ohm    pull-up leg at VDDQ/2 against code
leg_pd_ohm[0..31]       ohm    pull-down leg at VDDQ/2 against code
leg_pu_shape[0..4]      1      R at 0.1, 0.3, 0.5, 0.7, 0.9 VDDQ over R at 0.5, code 16
leg_pd_shape[0..4]      1      as leg_pu_shape
leg_pu_tc, leg_pd_tc    1/degC relative change of R, code 16
leg_pu_vc, leg_pd_vc    1/V    relative change of R with VDDQ, code 16
dram_pu_ohm,            ohm    DRAM driver legs at VDDQ/2
dram_pd_ohm
dram_odt_ohm            ohm    DRAM termination at VDDQ/2
zq_offset_mv            mV     comparator offset, plain
vref_pump_v             V      settled pump node at corner_vddq
vref_top_v              V      ladder top at corner_vddq
vref_ratio[0..127]      1      VrefDQ over the ladder top against code
step_ps                 ps     spacing of both step tables
read_step[0..N-1]       1      DRAM launch to controller pad, 0 to 1
write_step[0..M-1]      1      controller launch to DRAM pad, 0 to 1
tx_delay_ps             ps     ck edge to launch at the driver
rx_gain_vref[0..4]      V      VrefDQ points of the gain table, rising
rx_gain[0..4]           1      rx_amp differential gain
rx_tau_ps               ps     rx_amp pole
rx_delay_ps             ps     rx_amp delay beyond its pole
rx_limit_v              V      rx_amp differential output limit
rx_offset_mv            mV     rx_amp input offset
slicer_delay_ps         ps     clock crossing to the middle of the aperture
slicer_aperture_ps      ps     width of the aperture
slicer_offset_mv        mV     slicer offset, referred to its input
dqs_rx_delay_ps         ps     strobe pad crossing to dqs_rx output
dly_ps[0..127]          ps     dqs_dly rising edge delay against code
dly_fall_ps             ps     falling edge delay less rising
strobe_vdd_ps_per_pct   ps/%   strobe path at code 64, one percent more VDD
strobe_temp_ps_per_10c  ps     strobe path at code 64, 10 degC more
======================= ====== ==========================================================

Bench settings
--------------

Settings that are not characterisation results come from plusargs. A mask
holds lane ``i`` at bit ``i``; a list takes one value for every lane or a
comma-separated value a lane.

========================== =========== ============================================================
Plusarg                    Default     Meaning
========================== =========== ============================================================
+zq_open=1                 0           no resistor on ``zq``, so the replica node sits at VDDQ
+zq_unsettled=1            0           the comparator flips on every clock and no decision repeats
+zq_plant_mv=X             0           offset added to ``zq_offset_mv`` (plain sense)
+ser_phase=MASK            0           divider phase at power-up, bit 8 the strobe slice
+des4_extra=MASK           0           lanes whose des4 release takes a third synchroniser stage
+des4_settle_ps=X          0           every des4 entry shows a random bit for X ps after its write
+dqs_idle_low=MASK         0           lanes whose dqs_rx has a negative offset and idles low
+dqs_idle_mv=X             8           size of every dqs_rx offset, above zero
+dqs_chatter=MASK          0           lanes whose dqs_rx chatters while the strobe is released
+dqs_chatter_ps=X          100         mean gap between chatter edges
+dqs_chatter_held=1        0           no chatter until the bench clears ``chatter_held`` in ``dqs_rx_model``
+seed=N                    1           seed of the chatter
+dqs_extra_ps=LIST         0           extra strobe insertion delay a lane
+dqs_drift_ps_per_us=LIST  0           strobe delay drift a lane, ps a us of simulated time
+dram_read_latency=N       8           clk cycles from a read command to its preamble, 1 to 63
+dram_launch_ps=X          0           delay of the strobe and data of every read burst, 0 or more
+marker=HEX                0F35        marker word, bit 0 first; its 16 rotations all differ
========================== =========== ============================================================

Replay bench
------------

``tb/model/lodq_replay_tb.sv`` builds the byte with one lane and replays a
stream of bits for the lane bench's comparison with the transistors, at the
parameter file's corner supplies and temperature.

=================================== ==================================================================
Plusarg                             Meaning
=================================== ==================================================================
+params=FILE                        parameter file
+bits=FILE                          one 0 or 1 a line
+direction=read or write            read (default): the DRAM sends the bits with a running
                                    edge-aligned strobe; write: the controller sends them
+start_ps=T                         read: launch of the first bit at the DRAM; write: the first
                                    word leaves the gearbox on the first rising txclk at or after T
+window_start_ps, +window_stop_ps   the window written, which must hold the compared bits
+wave=FILE, +edges=FILE             output files
+vref_code, +dly_code, +pu_code,    the lane's codes (64, 0, 16, pu_code); the strobe gate is open
+pd_code                            throughout
+odt=60 or 120, +drv=34 or 48       termination on reads, driver on writes
=================================== ==================================================================

On reads the wave file holds ``time_ps pad_v rx_v`` every ps over the
window (the DQ pad and the differential rx_amp output, the slicer input),
and the edges file ``time_ps slicer decision`` for every slicer clock edge in
the window (``even`` or ``odd``, the clock edge at the slicer). On writes
they hold ``time_ps dram_pad_v dram_strobe_v`` and ``time_ps dram decision``
at the DRAM's strobe crossings.

Testbenches
-----------

``make model-test`` builds every testbench in ``tb/model`` and runs it; each
prints ``failures = N`` and exits non-zero when N is above zero. The known
answers are worked by hand from ``tests/cases/params_bench.txt``, a set of
round figures, except for the reads and the replay, which use the typical
hand set. The parameter reader's bench runs on five garbled copies of the
bench set in ``tests/cases``, each of which must stop with its file, line and
fault.

.. list-table::
   :header-rows: 1
   :widths: 14 62 24

   * - Bench
     - Checks
     - Runs with
   * - params_tb
     - A missing, repeated and unknown name, an index out of range, a non-number, an absent file and no ``+params`` all stop with the file and line; the four hand sets load.
     -
   * - legs_tb
     - Legs against code, temperature and VDDQ; replica dividers, one with a shaped leg; 34 and 48 ohm drivers and 60 and 120 ohm termination.
     -
   * - zq_tb
     - Plain and swapped thresholds 5 mV either side of VDDQ/2 with their mean at VDDQ/2; both searches average to code 16; the open resistor; the unsettled comparator.
     - ``+zq_open``, ``+zq_unsettled``
   * - vref_tb
     - VrefDQ against code and VDDQ, the pump node, the pump off.
     -
   * - channel_tb
     - One edge each way: still before the onset, the middle of the levels at the table's t50, the level the legs give at the end.
     -
   * - rx_amp_tb
     - Gain 10 from a 5 mV step, pole 20 ps from the tail, zero crossing of a filtered ramp, limit, gain against VrefDQ, mean over the aperture.
     -
   * - slicer_tb
     - Decisions with and against a 3 mV offset, the time of the ask and of the decision.
     -
   * - dqs_delay_tb
     - Path delay at codes 0, 64 and 100, falling edges, the sign of both drift coefficients, an extra insertion delay.
     - ``+dqs_extra_ps``
   * - gate_tb
     - No edge while closed, with the strobe released, chattering or bursting; exactly eight cycles through when opened in a preamble; lanes idling high and low.
     - ``+dqs_idle_low``, ``+dqs_chatter``
   * - des4_tb
     - Entry order, rotation after a two- and three-stage release, a BL16 burst leaving the pointer where it began, rclk.
     - ``+des4_extra``
   * - ser4_tb
     - Phases before a reset, dividers held and released on the second rising edge, 120 bits in order and on time.
     - ``+ser_phase``
   * - reads_tb
     - BL16 reads on eight lanes against the bits sent: 2000 spaced, 100 seamless and 50 of the marker word with the typical set, and 200 with each of the slow-like and fast-like sets; optional ramps of temperature and VDDQ.
     -
   * - lodq_replay_tb
     - Read and write files written with the window full, and the 127 compared bits of the lane's stream received without error both ways (typical hand set, ``dly_code`` 38).
     -

``reads_tb`` takes ``+reads`` (2000), ``+gap`` (idle clk cycles between
reads, 3), ``+pattern`` (0), ``+vref_code`` (58), ``+dly_code`` (38),
``+pu_code`` (10), ``+pd_code`` (9), ``+temp_per_us`` and
``+vddq_ramp_mv_per_us`` (ramps, 0).

All passed in ``make model-test`` on this machine. The run of 2000 spaced
BL16 reads on eight lanes (16 us of simulated time, 192000 decisions
checked) took 15.4 to 16.9 CPU seconds in Icarus, and an idle byte costs
about 0.08 CPU seconds a simulated us, most of it in the serialisers at
4 GHz (model, typical hand set). Ramps of supply and temperature add to this,
because every change of them moves every leg and level. With 500 reads under
a ramp of 12 degC and -4 mV a us every lane still read without error, and the
run took 5.5 CPU seconds.

Hand-written parameter sets
---------------------------

``params_typical.txt``, ``params_slow.txt`` and ``params_fast.txt`` are the
logic bench's own typical, slow-like and fast-like sets. They are typed from
the first lane's published figures and are not the results of any run. Their
legs are linear in code and put 240 ohm near the codes the first lane found
(pull-up 10, 24 and 2, pull-down 9, 21 and 1). Their step tables are an
analytic rise with a slow tail and a 1.6 % reflection 420 ps later, placed
near the channel's 210 ps of delay and made as slow as the transistor read
eye needs. The replay bench gives a read eye of 268 mV at the pad with the
typical set (model), against 262.9 mV on transistors at typical. Their
insertion delays are 420, 585 and 323 ps, with steps of about 2.2 to 6.9 ps.

Model bench
-----------

The ``model`` bench of the sign-off (``python3 -m lodq.model``, a command
bench with every leaf block in its cell list) brings the byte up on the model
and runs the periodic loops against drift, at each corner. It first
characterises the corner's blocks on transistors (``lodq.characterise``),
which writes the parameter file into the run folder. It then compiles
``tb/bench/model_bench.sv`` with the model and the logic and runs it three
times side by side, one Icarus process each (at most ``LODQ_JOBS`` at once
when it is set). Every run brings the byte up at
the corner's supplies and temperature with the logic's reset settings, and
the two runs at 60 ohm must end with the same codes and windows on every lane.

======== =========== ==========================================================
Run      Termination After bring-up
======== =========== ==========================================================
tracking 60 ohm      warm-up, temperature ramp and supply sweep, with periodic
                     ZQ and read tracking
fixed    60 ohm      the same with periodic ZQ alone
odt120   120 ohm     nothing
======== =========== ==========================================================

Only two parts of the model drift over the ramps: the strobe path's delay
(dqs_rx and dqs_dly, through their supply and temperature coefficients) and
the legs' resistance. The amplifier, the slicers, the VrefDQ ladder, the
channel and the DRAM end keep the values characterised at the corner, so the
ramps show how far the sampling point and the legs move, and nothing of how
the eye itself changes with temperature or supply.

When bring-up at 60 ohm ends in fail, the bench prints the bring-up figures
and the cause, skips the ramps and ends normally, so that
``bringup_failures`` reads 1. The rows over the ramps then have no figure
and fail.

Periodic loops and compression
    The bench sets the timer to 100 word clocks and turns the periodic loops
    on. For the tracking run it first sets ``track_offset`` to half the
    narrowest trained delay window, rounded down, so that the probes sit at
    the window's edges and tracking has the dead band of one step that the
    read timing budget assumes. The logic's own offset, half of each
    lane's window, is the same on the narrowest lane and larger on the
    others. With ``track_offset`` at 4 codes a probe fails only after the
    strobe has drifted by most of half the eye: at slow
    the tracking run then lost 32.8 ps over the temperature ramp and 34.9 ps
    over the supply sweep, against 7.2 and 10.8 ps with the probes at the
    window's edges (the same run with ``+track_offset=4``, model). Two
    periodic runs at constant
    temperature and supply (the warm-up) give the interval between the ends
    of two runs, the timer's period plus the run itself. That interval
    stands for the real 200 ms, so the compression factor is 200 ms over it
    and the supply moves at 15 mV a second times the factor, 3 mV between
    two runs. The temperature ramp goes from the corner's temperature up to
    100 degC, down to 0 degC and back, 200 degC in all, which at 1 degC a
    second spans 1000 runs. The fixed run keeps the factor. A run with read
    tracking reads 50 bursts and costs one to two CPU seconds, so the
    tracking run ramps the temperature ten times faster (100 runs, 2 degC
    between two trackings), and its figures over the ramp are upper bounds.
    The supply sweep follows at the corner's temperature, with VDD and VDDQ
    together from the corner's value up to 0.735 V and down to 0.665 V. The
    downward part slows the strobe path. The model's supplies and
    temperature move every 100 word clocks.

Leg error
    From the warm-up on, every value that a live leg takes is read from the
    model's own leg instances (the pull-ups and pull-downs of every data and
    strobe driver, and every termination leg), which covers its value at
    every word clock. The resistance is the model's leg at VDDQ/2. The leg
    error is the worst distance of any of them from 240 ohm, in percent.
    ``zq_drift_pct`` is taken over the temperature ramp of the fixed run,
    which keeps the real ratio of drift to calibration period.

Sampling margin and its loss
    A measurement is one train of nine host reads at the live codes (ten
    seamless BL16 bursts, the first an opening burst), each given with ``host_ready``
    high, and issued as a periodic run ends:
    once after bring-up, every 10 runs of the tracking run's ramp, every 100
    of the fixed run's, and every 2 runs of either supply sweep. On every
    lane the bench finds the data crossings at the slicer input, the zero
    crossings of rx_amp's differential output (``out_at``), between each two
    neighbouring slicer clock edges, to 0.03 ps. The first 16 edges (the
    opening burst, whose first strobe edges follow the preamble) and the
    last 8 (which sample the released line) are left out, so 136 edges cover
    one PRBS7 period. Each crossing is taken against the edges on both sides
    of it, and these times, folded into one unit interval, leave one widest
    gap, the eye, of width W. The edge's shift s is its distance from the
    middle of that gap (positive when late), continued across half a UI from
    one measurement to the next. The sampling margin is ``W/2 - |s|``, which
    is the smaller of the two times that define it (from the latest crossing
    before an edge to the edge, and from the edge to the earliest crossing
    after it) while the edge lies in its eye. The loss of sampling margin
    over a ramp is the largest drop of a lane's margin from its measurement
    at the end of bring-up to any measurement during the ramp, worst over
    the lanes, and zero when it never drops. The trained margin is the
    smallest margin over the lanes at the end of bring-up.

The bench prints the figures below, and the rows in
``signoff/blocks/model.toml`` hold the loss with tracking on to 12 ps (one
8 ps delay step and 4 ps of drift between trackings, from the read timing
budget) over either ramp, and the 120 ohm VrefDQ windows clear of both code
ends at slow and fast. The locked rows judge ``bringup_failures`` and, as a
stretch, ``zq_drift_pct``. The loss with tracking off gates nothing.

================================== =================================================================
Figure                             Meaning
================================== =================================================================
bringup_failures, cause            0 when bring-up ended in done, 1 in fail, and the cause code
pu_code, pd_code                   live leg codes after bring-up
laneN_vref_code, _dly_code         each lane's trained codes
laneN_parity                       word parity, ``(rotation + start) mod 2``
laneN_vref_low, _high              VrefDQ window found, at its delay code
laneN_dly_low, _high               delay window found
odt120_laneN_vref_low, _high       the same VrefDQ window from the bring-up at 120 ohm
odt120_window_ends                 its edges at code 0 or 127, over all lanes
RUN_compression                    200 ms over the warm-up interval of run RUN
RUN_temp_c_per_run,                drift between two periodic runs (0.2 degC and 3 mV in real time)
RUN_supply_mv_per_run
zq_drift_pct                       leg error over the fixed run's temperature ramp
trained_margin_ps                  smallest sampling margin at the end of bring-up
margin_loss_PHASE_RUN_ps           loss of sampling margin over a ramp (temp or supply) of a run
RUN_cpu_seconds, cpu_seconds       CPU time of each Icarus run and of the whole bench
================================== =================================================================

Results
~~~~~~~

From ``signoff sim signoff/lodq.toml model`` at each corner (model, with
parameters characterised from the schematics at that corner). Lanes trained
alike except where noted.

================================== ============= ============= =============
Figure                             Typical       Slow          Fast
================================== ============= ============= =============
Bring-up failures, cause           0, 0          0, 0          0, 0
Bring-up, word clocks              17433         15923         18481
Live pull-up and pull-down codes   10, 9         24, 21        2, 1
VrefDQ code                        57 (56 on     57            56
                                   lanes 3, 4)
Delay code, word parity            50, 0         25, 1         64, 1
VrefDQ window                      31 to 82 (30  32 to 82      23 to 88
                                   on lanes 3,
                                   4)
Delay window                       35 to 65      16 to 34      41 to 88
Tracking offset set                15            9             23
VrefDQ window at 120 ohm           7 to 77       12 to 73 (74  2 to 81
                                                 on lanes 3,
                                                 4, 7)
Window edges at code 0 or 127      0             0             0
Compression, tracking and fixed    199601,       199601,       200000,
                                   310559        310559        310559
Leg error over the ramp, fixed     5.97 %        4.09 %        8.95 %
The same, tracking run (ten times  6.12 %        4.22 %        9.01 %
faster)
Leg error over the supply sweep    5.57 %        4.50 %        8.57 %
Trained sampling margin            45.35 ps      42.78 ps      45.21 ps
Loss over the ramp, tracking on    3.62 ps       7.17 ps       0.55 ps
Loss over the supply sweep,        6.05 ps       10.83 ps      0.00 ps
tracking on
Loss over the ramp, tracking off   19.48 ps      32.88 ps      25.67 ps
Loss over the supply sweep,        36.04 ps      93.51 ps      24.52 ps
tracking off
CPU seconds: characterisation,     238, 315,     253, 333,     290, 305,
tracking, fixed, odt120 runs       260, 131      256, 122      263, 126
CPU seconds in all                 945           965           985
================================== ============= ============= =============

The leg error misses the 5 % stretch row at typical and fast. It is set by
the code steps near 240 ohm (about 3 % at typical and 5 % at fast) and by
the search, which keeps the largest code that is not too strong. The
pull-up therefore sits up to one step above 240 ohm, and the pull-down,
trimmed against the pull-up replica, up to one more step above that (at fast
and 22 degC, codes 2 and 1 give 252 and 261 ohm). Drift between two runs
adds little: the tracking run, with ten times the drift per run, reads
0.06 to 0.15 % more.

Every clock edge trained lies 8 to 9 ps ahead of the middle of its eye,
because the slicer decides ``slicer_delay_ps`` after its clock and
centring places the decision, not the edge, in the middle. The trained
margin at slow agrees with one counted independently on the replay bench's
1 ps wave at the same codes (42.78 ps, with the edge 8.87 ps early). With
tracking off the strobe path drifts by up to 94 ps over the supply sweep at
slow, most of a unit interval.

The bench took 945 to 1016 CPU seconds a corner in four runs (a second run
at typical gave the same figures in 1016 s), against the 6 CPU minutes a
corner of the CPU budget (LODQ architecture, Budgets). The three Icarus runs
side by side took 338 s of wall time at slow. The machine was shared, and
its load also raised characterisation from 141 to 165 CPU seconds in earlier
runs to 238 to 291 here. One bring-up on the model costs 90 to 140 CPU
seconds, so the three bring-ups alone exceed what the target leaves after
characterisation. A profile of vvp during bring-up put about 40 % of its
time in the type checks and string comparisons of its VPI layer, reached
from loads of real variables.
