Logic
=====

The trim and training logic, ``lodq_ctrl``, serves one byte lane: eight DQ
slices and the strobe. It is synthesisable SystemVerilog in ``rtl/``, one
module a file. It calibrates the POD legs against the external ZQ resistor,
trains the strobe gate, VrefDQ, the strobe delay and the word framing of every
lane, and then keeps the legs and the sampling points where they belong with a
periodic timer. It ends bring-up in ``done`` or in ``fail`` with a cause code.

========= ===============================================================
Module    Function
========= ===============================================================
lodq_ctrl top: commands to the DRAM, strobe gates, termination and
          driver enables, host port, traffic, lane alignment
lodq_seq  bring-up sequence, training reads, lane searches, periodic
          loops, time-outs and cause codes
lodq_zq   successive approximation on ``zq_out``, plain and swapped,
          averaged, and the stepping of the live codes
lodq_prbs PRBS7 generator, word checker and ring-entry checker a lane,
          error counts
lodq_regs register block
lodq_gear write FIFO and 16-to-4 gearbox on ``txclk``, ring snapshots on
          ``clk_capture``, word assembly
========= ===============================================================

Clocks
------

``clk`` is the 500 MHz word clock and runs every module but the two fast
halves of the gearbox. ``clk_capture`` is a 1 GHz clock from the same source
whose rising edges include those of ``clk``. ``txclk`` is the 2 GHz clock of
the slices' serialisers, which runs only while ``rst_b`` is high. The ZQ
comparator and the VrefDQ pump run on the word clock (the slices'
``zq_clk``). Every flip-flop takes the asynchronous ``rst_n``, and each clock
domain releases it through its own two-stage synchroniser, so every output is
known while ``rst_n`` is low whether the clocks run or not.

================ ========== =================================================
Crossing         Scheme     Note
================ ========== =================================================
clk to txclk     8-entry    one 128-bit word for all lanes, gray-coded
                 FIFO       pointers, two-stage synchronisers
clk_capture to   same       the snapshots of one word clock are taken
clk              source     together on its rising edge, the last falling-edge
                            snapshot 500 ps after it was taken
strobe to        snapshot   every ring entry is sampled on both edges of
clk_capture                 ``clk_capture``, see the capture hazard below
zq_out to clk    two stages a decision counts only when it repeats
txclk to clk     divider    bit 3 of a free-running count, two stages
================ ========== =================================================

Ports
-----

Vectors of lane signals hold lane ``i`` at ``[W*i +: W]``.

=================== ====== ===================================================
Port                Dir    Meaning
=================== ====== ===================================================
clk, clk_capture    in     500 MHz word clock, 1 GHz capture clock
rst_n               in     asynchronous reset, active low
reg_addr[7:0]       in     register address (one 32-bit register each)
reg_wdata[31:0]     in     register write data
reg_write           in     write strobe, one ``clk`` cycle
reg_rdata[31:0]     out    register addressed in the previous cycle
done, fail          out    bring-up ended well, or with ``cause``
cause[4:0]          out    cause code, 0 while none
host_write          in     one 16-bit word a lane to write this cycle
host_write_data     in     ``[16*8-1:0]``, bit 0 first on the wire
host_read           in     read one BL16 burst
host_ready          out    a host command given in this cycle is taken
read_data           out    ``[16*8-1:0]``, the burst, bit 0 first on the wire
read_valid          out    one cycle a burst, a fixed latency after the
                           cycle that took ``host_read``
txclk               in     2 GHz serialiser clock
rst_b               out    divider release of every ser4 and des4, on ``clk``
txd[31:0]           out    4 bits a lane on ``txclk``, bit 0 first on the wire
wr_en, drv48        out    driver on, at 48 ohm while ``drv48`` is high
odt_en, odt120      out    termination on, at 120 ohm while ``odt120`` is high
rx_en               out    receiver and VrefDQ pump bias
pu_code, pd_code    out    ``[4:0]`` live leg codes
zq_pu_try,          out    ``[4:0]`` trial codes, replicas only
zq_pd_try
zq_en, zq_sel,      out    replica enable, pull-down step, comparator swap
zq_swap
zq_out              in     comparator decision
vref_code[55:0]     out    VrefDQ code a lane
dly_code[55:0]      out    strobe delay code a lane
gate_en[7:0]        out    strobe gate request a lane
rxd_even[31:0],     in     des4 ring entries a lane, entry ``j`` at bit
rxd_odd[31:0]              ``4*i+j``
dram_command[1:0]   out    to the DRAM model: 0 none, 1 read, 2 write
dram_pattern[1:0]   out    read pattern with each read command: 0 PRBS7,
                           1 zeros, 2 marker word, 3 ones
=================== ====== ===================================================

The DRAM command and pattern ports stand for the command bus of a memory
controller, which is outside LODQ. The DRAM model answers each read command a
fixed number of word clocks later with a BL16 burst on every lane and an
edge-aligned strobe, with a one-clock preamble and a half-clock postamble.
Read commands on consecutive cycles give one seamless burst train, and each
burst of a train takes the pattern given with its own command.

Write path
----------

A host or traffic write puts one 128-bit word into the FIFO and sends
``dram_command`` 2 in the next cycle. On the ``txclk`` side a two-bit counter
makes a word slot of four ``txclk`` cycles, and ``txd`` carries bits 0 to 3
of the present word in the first cycle of the slot. A stream waits one slot
after the FIFO is first seen holding a word, so every later word of it has
crossed before its own slot and consecutive writes leave without a gap. All
lanes share the FIFO and therefore leave on the same slot. Between words
``txd`` is all ones, the released level of a POD line. ``wr_en`` is high from
the cycle after the write for seven word clocks, which covers the crossing.

The FIFO holds eight words. Writes in every word clock drain at the rate they
arrive, since ``txclk`` and ``clk`` come from one source, and the word clock
then sees at most four words in the FIFO, because its copy of the read pointer
lags by the synchronisers and the first slot's wait. ``host_ready`` and the
traffic loop still stop while the FIFO is full, so that no write is dropped
should the clocks ever drift apart. A run of host writes may therefore be of
any length. With the former four entries, runs of 5, 9 and 16 writes one
word clock apart lost words at 10 of the 20 ``txclk`` phases of the
``write_runs`` case below, while every DRAM write command was still sent.

Read path
---------

Each slice's des4 stores every slicer decision in one of four entries chosen
by a ring pointer that the even and odd halves share. The even entry ``p`` is
written on the rising edge of the delayed strobe and the odd entry ``p`` on
the falling edge after it, when the pointer advances. Taken in write order,
the ring is the eight positions e0, o0, e1, o1, e2, o2, e3, o3, and one lap of
it lasts 1 ns.

``lodq_gear`` samples the eight entries of every lane on each rising and each
falling edge of ``clk_capture``. The last two rising-edge snapshots pass to the
word clock together, so 16 bits a lane arrive each word clock. A snapshot holds
positions written in two laps, because the capture edge falls somewhere in
the ring. The trained ``rotation`` (0 to 7) is the position written first
after the previous capture. Each snapshot is turned by it, so that the 16 bits
of a word clock lie in time order. The trained ``start`` (0 to 15) is the bit
of the 32 bits of two word clocks at which a word begins. Bit 3 of ``start``
is the word phase, and a word's first bit came from the odd slicer when
``rotation + start`` is odd, which is the one-bit slip between the slicers.

The strobe reaches the slicers 320 to 590 ps, two to five unit intervals,
after its own edge at the pad, while the data path has no such delay. The
sixteen strobe edges of a burst therefore sample its bits from bit ``m`` on,
with ``m`` the whole number of unit intervals in that delay, and the last
``m`` edges sample what follows it. An isolated burst loses its first ``m``
bits. For this reason every host read is issued as two seamless reads, a
lead-in and the burst, and back-to-back host reads share one lead-in. A host
burst's word is taken ``latency`` word clocks after its own read command, each
lane's word is delayed to the slowest lane (at most two word clocks), and
``read_valid`` comes ``read_latency + 2`` word clocks after the cycle that
took ``host_read``. Register 0x08 gives that figure.

The host read latency is set where word framing ends, at bring-up and again
at the end of any tracking run whose framing check failed. Framing again
measures every lane's ``latency`` anew, and the drift that made the check
fail can move a lane's words by one word clock, so the latency can then rise
or fall by one. It changes at no other time. No host read is in flight when
it changes, because ``host_ready`` is low from the start of a tracking run
(status step 11) to its end. A host must therefore take read data on
``read_valid``, or read register 0x08 again after every tracking run before
its next read. With ``tracking_en`` clear the latency stays fixed from
``done`` on.

The eight entry writes of a lap are 125 ps apart, so a capture edge always
lies within 62.5 ps of some write, and an entry that is still settling there
is taken as either value. Host and traffic words therefore take each entry on
the edge of ``clk_capture`` farther from its write. The entries ``rotation``
and ``rotation + 1``, written first after a rising edge, are taken on the
falling edge 500 ps before it, and ``rotation + 6`` and ``rotation + 7``,
written last, on the falling edge 500 ps after it. The other four are taken on
the rising edge. Every entry is then taken 250 ps or more after its write and
before its next one, and with settled entries the words are the same as those
of the rising edge alone. Control bit 9 (``near_edge``) takes every entry on
the rising edge, for comparison.

Training, the ring-entry checker, the framing and the framing check after each
tracking run still use the rising-edge snapshots, because the farther edge
follows from the trained ``rotation``. The des4 must therefore hold its entries
around the rising edge during training. When drift moves a write across the
rising edge, the framing check after the next tracking run frames the lane
again. Host words stay right meanwhile, because a write that moves by up to
250 ps still lands in the same lap of the farther-edge snapshot.

Training reads
--------------

Every search step reads bursts in trains, 16 seamless reads by default
(``train_bursts``), and judges a lane by whether its checked bits were free of
errors. The first burst of a train is all zeros and the last all ones, and
the bursts between carry the pattern of the step. Each train thus finds the
ring full of ones and its first strobe edge writes the first zero. The
word clock in which that zero shows and the number of zeros in its two
snapshots place the first strobe edge to within 125 ps.

The strobe gate takes ``gate_en`` only while the delayed strobe is low and a
whole burst of eight falling edges has passed since it opened, and the rising
edge that ends such a low phase samples it. It then closes after the last
falling edge of a train, whichever way ``dqs_rx`` idles, provided that
``gate_en`` falls inside the last burst and stays low until the released
strobe has tripped, about 420 ps after the last falling edge in the model. A
gate that opens after a train's first rising edge keeps a count of eight that
is out of step with the bursts, and while the strobe idles low only ``rst_b``
can clear it, so ``gate_en`` must also rise before the first edge.

``gate_en`` is launched on both edges of ``clk_capture``, so it moves in
quarters of a word clock (500 ps). Each lane keeps its first strobe edge,
``first_edge`` (lane register +5), in steps of 125 ps from the start of the
word clock of the train's first read command. The first zero shows in word
clock ``c``. When the older snapshot of that word clock, taken on the rising
edge of ``clk`` 2 ns before word clock ``c``, holds ``n`` zeros, the first
entry was written less than ``n`` and at least ``n - 1`` steps before it, so
``first_edge = 16 (c - 1) - n`` and the edge lies in the 125 ps after
``first_edge`` steps. Otherwise the newer snapshot, taken 1 ns later, holds
``n`` zeros and ``first_edge = 16 (c - 1) + 8 - n``. Where the first burst
leaves fewer zeros than a snapshot's writes (``m`` of 9 or more, slow at high
codes), a one from the next burst can make the edge read up to 250 ps late. A read
command given in word clock ``j`` holds ``gate_en`` high over the quarters
from ``4 j + (first_edge - 8) / 4`` up to, but not including,
``4 j + (first_edge + 11) / 4``, the divisions rounding down. With the 125 ps
of the measurement this gives the timing below, and a train of seamless reads
holds ``gate_en`` from before its first edge into its last burst.

================================================ ==================
Edge of ``gate_en``                              Time
================================================ ==================
rise, before the train's first rising edge       about 980 to 1610 ps
fall, after the first rising edge of last burst  about 760 to 1390 ps
================================================ ==================

The fall's window runs from that rising edge to the trip at 2295 ps. Each
word clock's plan is made two word clocks ahead from the read commands
already given, and ``gate_en`` is the exclusive-or of one flip-flop on each
edge of ``clk_capture``, so it changes only on the edge that launches it.

A point of the VrefDQ sweep that lies outside the eye can read the leading
zeros burst as ones and show its first zero word clocks late, which would
raise ``gate_en`` after the next train's first edges. The sweep therefore
takes ``first_edge`` only from trains that passed its check. Every other step
takes it from every train as soon as the first zero shows, so it follows each
change of ``dly_code`` and the train's own close uses it. ``arrival`` (lane
register +1) is the word clock ``c`` itself and places the checks.

A gap of exactly one word clock between two trains leaves about 100 ps
between the released strobe's trip after the first train and the rise of
``gate_en`` for the second, so the logic never makes one. A host read that
would start a train one cycle after another ended waits a cycle with
``host_ready`` low, and the gap becomes two word clocks. Reads in consecutive
cycles form one seamless train and keep the gate open.
``odt_en`` is high from the first read command until four cycles after the
last burst arrives, and low whenever ``wr_en`` is high, so that a write close
behind a read leaves without the read's termination and keeps its swing.

Two checkers judge the bits. The ring-entry checker compares every ring
position with its own value six and seven laps before. PRBS7 decimated by
eight is PRBS7 again, so each position carries the sequence whatever the
capture cut, the word parity or the phase of the strobe. This checker needs
no framing and is used for the VrefDQ and delay searches and the tracking
probes. The word checker compares each bit of the assembled words with the
bits six and seven before it and is used where framing matters. Both count a
checked chunk with no one as an error, since all zeros satisfy the
recurrence. The checks of a lane start six word clocks after the one in which
its first strobe edge shows (four for words) and end four before its train
does, so they see only pattern bits.

Bring-up
--------

A write of 1 to ``start`` runs the steps below in order. Every step has its
own time-out in ``clk`` cycles and its own cause code. The present step is in
the status register.

1. **Reset.** Codes and results go to their reset values.
2. **Clocks.** ``rst_b`` is released so that the dividers run, and ``txclk``
   must toggle four times. ``rst_b`` is then held low for 16 cycles and
   released on one ``clk`` edge for every slice of the byte. ``rx_en`` rises
   with it.
3. **ZQ pull-up.** With ``zq_sel`` low, a 5-bit successive approximation on
   ``zq_pu_try`` finds the largest code that the comparator does not call too
   strong (``zq_out`` high), once plain and once with ``zq_swap`` high. The
   result is the rounded mean, ``(plain + swapped + 1) / 2``. Each decision
   is taken ``zq_settle`` cycles after the trial code changes and must
   repeat on the next cycle. Both searches at code 31 mean that even the
   strongest leg is weaker than the resistor, and end in ``zq_pu_weak``. When
   both end at code 0, code 0 itself is tried, once plain and once swapped.
   The legs hold code 0 weaker than 240 ohm at every corner, so with the
   resistor in place the pad lies below VDDQ/2 there. A pad above VDDQ/2 in
   both trials is an open resistor and ends in ``zq_open`` with the open
   flag set. Otherwise code 1 is already stronger than the resistor, and the
   step ends in ``zq_pu_strong``.
4. **ZQ pull-down.** The same with ``zq_sel`` high, the pull-up result on
   ``zq_pu_try``, and ``zq_out`` low meaning too strong. Both searches at code
   31 end in ``zq_pd_weak``, and both at code 0 in ``zq_pd_strong``. The live
   codes then step one code a cycle to the results.
5. **Strobe gate.** A train of ones with the gate held open for the gate
   time-out fills the ring with ones. A train of zeros follows, its gate held
   open until each lane shows its first zero, which gives the lane's arrival
   cycle. A lane that sees no ones or no zero within the time-out ends in
   ``gate``.
6. **VrefDQ search.** At ``dly_code`` 0 and every ``vref_dly_spacing`` codes
   above it, ``vref_code`` is swept from 0 in steps of ``vref_step`` to 127.
   The widest passing run of points over all delay codes wins. Its lower and
   upper edges are then found to one code by bisection at its delay code, and
   ``vref_code`` goes to the middle. Before centring the insertion delay alone
   sets the sampling point, which can sit on a data transition, so one delay
   code is not enough.
7. **Read centring.** ``dly_code`` is swept from 0 upwards, one code a train.
   The first passing window with failing codes on both sides whose centre
   lies at least ``drift_room`` codes from either end of the range wins, and
   ``dly_code`` goes to its centre. The first window is taken, not the
   widest, because the checker passes one unit interval later as well.
8. **Word framing.** PRBS7 trains at each ``rotation`` from 0 find the one
   that makes the word stream pass the word checker. A train of the marker
   word then finds ``start`` as the rotation of the marker that the words
   show, so the marker's sixteen rotations must differ. The first zero of the
   same train, in its lead-in burst, gives ``latency``. Lanes whose latencies
   differ by more than two word clocks end in ``frame``.

Every lane trains at once and keeps its own codes, sharing the sweep of the
common steps. After each train the lane results pass one lane a cycle through
one shared update. A VrefDQ window that touches code 0 or 127 ends in
``vref_range``, because its centre is then unknown.

VrefDQ has a decoupling capacitor and settles for some time after each code
step. A VrefDQ or centring train that follows a change of any lane's
``vref_code`` therefore gives its first read ``vref_dwell`` word clocks later
than other trains (register 0x06, reset 32, which is 64 ns), and its checks
move with its reads. Trains without a code change, such as most centring
trains and every tracking probe, do not wait. The model's ``vref_dac`` follows
its code at once, so on the model the dwell only costs time. With the
defaults the nominal bring-up of the unit testbench, with an eight-cycle DRAM
latency, took 25,282 word clocks (51 us), against 16,354 without the dwell,
and its nearest search read came 36 word clocks after a code change.

Periodic loops
--------------

After ``done`` and while ``periodic_en`` is set, a timer of ``timer_period``
word clocks restarts ZQ calibration on the replicas, which take only the
trial codes. The live codes move one code a cycle toward the new results,
and only in cycles where no command goes out and ``wr_en`` and ``odt_en`` are
low, so no burst sees a leg change. Host and traffic reads go on meanwhile.

When ``tracking_en`` is also set, the sequencer then takes the bus. A short
train of ones refills the ring, and each lane is probed with one PRBS7 train
at ``dly_code`` minus its probe offset and one at ``dly_code`` plus it. The
probe offset of a lane is half its trained delay window, ``(high - low) / 2``
(at least 1), so the probes sit on the outermost passing codes of the window.
A non-zero ``track_offset`` replaces it on every lane. If one probe fails and
the other passes, the live ``dly_code`` moves one step toward the passing
side, between bursts. A probe that would leave the code range is taken at its
end (code 0 or 127), and a move that reaches code 0 or 127 ends in
``track_range``. A PRBS7 train through the framed words follows, and a lane
that fails it is framed again, because drift can move a ring write across the
capture edge.

The tracking period follows from the drift of the strobe path. The strobe
delay moves about 1.1 ps per mV of VDD and 0.47 ps per degree at a middle
code (the ``dqs_delay`` bench prints both at every corner), and the drift
rates that a DDR ZQ interval assumes are 15 mV and 1 degree a second, so the
strobe can move about 17 ps a second. A period of 200 ms keeps the drift
between two trackings to about 4 ps.

Traffic and host port
---------------------

With ``traffic`` set after ``done``, the logic runs its own loop of 64 word
clocks, with one PRBS7 write on every lane and, 32 cycles later, a lead-in
read and two PRBS7 reads. The writes come from the generator of each lane,
which starts from ``127 - i`` for lane ``i`` and continues from write to
write. The read words are checked once aligned, and their errors count in the
lane's traffic counter. The loop stops while the sequencer holds the bus.
In traffic mode ``read_valid`` marks the logic's own read bursts.

The logic takes a host command only in a cycle with ``host_ready`` high, and
the host must hold or repeat any command given while it is low.
``host_ready`` is low before ``done``, after ``fail``, in traffic mode, while
the sequencer holds the bus (bring-up and every tracking run, from the wait
for a quiet bus to the framing check), while a host write is held, in the
one cycle after a one-cycle gap in the read commands (see the strobe gate
above), while the write FIFO is full, and in the word clocks after a write in
which a read would open a gate on the write strobe (below). It stays high during periodic ZQ, which moves the live codes only
between commands.

A host write is held while a read command goes out in the same cycle (a host
read given with it, or the burst read that follows a host read by one cycle)
and until the last read burst has passed the pads, which is taken as one word
clock less than the latest lane's arrival cycle after the last read command.
Otherwise its driver enable would turn the read's termination off and drive
the line under the burst. ``host_ready`` is low while it is held.

A host read given soon after a write can meet a DRAM that answers before the
controller's own write strobe has left the gates. ``wr_en`` falls eight word
clocks after the write command, and the delayed copy of the write strobe
reaches the gate up to 1.3 ns after the pads stop (``dly_code`` 127 at slow).
The strobe path delay is the same for both strobes, so the hazard depends
only on the DRAM's read latency ``L`` (register 0x0a, in word clocks from the
clock edge at which the DRAM takes the command, the one after
``dram_command`` shows it, to the start of its preamble) and on when the
read's ``gate_en`` rises. In steps of 125 ps from the write command, a read
given ``a`` word clocks after the write is taken when, on every lane,

``16 a + 4 ((first_edge - 8) / 4) + 16 (L + 2) + 2 >= 16 * 8 + first_edge + 5``

so that ``gate_en`` rises 625 ps or more after the last edge of the delayed
write strobe. The 625 ps cover the released strobe's trip, the gate's setup
time and the 125 ps of the measurement. With the rise as above a read is
taken ``7 - L`` word clocks after the write at the earliest, so at ``L = 5`` a
read given in the word clock after a write waits one cycle and from ``L = 6``
on none waits. ``host_ready`` is low in those cycles, so a host write waits
too. ``L`` must be the DRAM's own setting, since a larger value shortens the
wait.

Registers
---------

Reads return the value in use. A write to a lane register sets override
values and their enables, and an enabled override replaces the trained value
outside the step that trains it. The lane registers of lane ``i`` are at
``0x40 + 8*i``.

======= =========== ========================================================= ============
Address Name        Fields                                                    Reset
======= =========== ========================================================= ============
0x00    control     [0] start (write 1), [1] periodic_en, [2] tracking_en,    0
                    [3] traffic, [4] drv48, [5] odt120, [8] clear traffic
                    counts (write 1), [9] near_edge
0x01    status      [0] busy, [1] done, [2] fail, [11:8] step, [12] ZQ open,  0
                    [23:16] lanes that failed, [28:24] cause
0x02    zq_live     [4:0] pu_code, [12:8] pd_code, [20:16] pull-up target,    0x10101010
                    [28:24] pull-down target
0x03    zq_found    [4:0] pull-up plain, [12:8] pull-up swapped,              0
                    [20:16] pull-down plain, [28:24] pull-down swapped
0x04    period      [31:0] timer_period in word clocks (200 ms)               100000000
0x05    training    [6:0] track_offset (0 for each lane's own), [14:8]        0x08080800
                    drift_room, [22:16] vref_dly_spacing, [30:24] vref_step
0x06    reads       [7:0] zq_settle, [13:8] train_bursts (12 or more),        0x201008
                    [23:16] vref_dwell
0x07    marker      [15:0] marker word, bit 0 first                           0x0f35
0x08    latency     [5:0] host_read to read_valid in word clocks              2
0x09    traffic     [15:0] traffic writes, [31:16] traffic read bursts        0
0x0a    dram        [5:0] dram_latency, the DRAM's read latency ``L``         8
0x10    t_clock     [19:0] time-out of the clock step                         1024
0x11    t_zq        [19:0] time-out of each ZQ step                           4096
0x12    t_gate      [19:0] gate window, at most 200                           64
0x13    t_vref      [19:0] time-out of the VrefDQ search                      200000
0x14    t_centre    [19:0] time-out of read centring                          40000
0x15    t_frame     [19:0] time-out of word framing                           8000
0x16    t_track     [19:0] time-out of one tracking run                       4000
+0      codes       [6:0] vref_code, [7] its override, [14:8] dly_code,       0x0040
                    [15] its override
+1      framing     [2:0] rotation, [7] override, [11:8] start,               0
                    [15] override, [21:16] latency, [23] override,
                    [29:24] arrival, [31] override
+2      vref window [6:0] lowest and [14:8] highest passing code,             0
                    [22:16] dly_code of the window (read only)
+3      dly window  [6:0] lowest and [14:8] highest passing code, [22:16]     0
                    probe offset in use (read only)
+4      errors      [15:0] traffic errors, saturating, [16] the last          0
                    training train failed (read only)
+5      first edge  [9:0] ``first_edge`` in steps of 125 ps, [15] its         0
                    override
======= =========== ========================================================= ============

Against the previous map, register 0x0a (``dram_latency``, reset 8) is new,
bit 30 of lane register +1, which held whether the first strobe
edge came early in its word clock, reads 0, and lane register +5 is new. An
enabled override of ``first_edge`` places the gate outside the gate step, as
the override of ``arrival`` places the checks.

Counts in the time-outs are word clocks. The gate window is the number of
word clocks that the gate step waits for burst bits after its first read. The
VrefDQ, centring and framing time-outs cover the whole step. The traffic
counters and errors clear with control bit 8.

Step and cause codes
--------------------

==== ==================== ====
Step Name                 Time-out cause
==== ==================== ====
0    idle
1    reset
2    clocks               1
3    ZQ pull-up           2
4    ZQ pull-down         2
5    strobe gate          5
6    VrefDQ search        12
7    read centring        13
8    word framing         14
9    ready
10   periodic ZQ          2
11   tracking             15
15   failed
==== ==================== ====

==== ============== ==========================================================
Code Name           Meaning
==== ============== ==========================================================
0    none
1    clock          ``txclk`` did not toggle within its time-out
2    zq_timeout     a ZQ step, at bring-up or periodic, ran past its time-out
3    zq_open        both pull-up searches ended at code 0 and the pad stayed
                    above VDDQ/2 at code 0, plain and swapped (an open ZQ
                    resistor)
4    zq_pu_weak     both pull-up searches ended at code 31
5    gate           no ones or no burst bits within the gate window
6    vref_none      no passing VrefDQ point at any delay code
7    vref_range     the widest VrefDQ window touches code 0 or 127
8    centre_none    no delay window with failing codes on both sides
9    centre_range   no such window leaves ``drift_room`` to both ends
10   frame          no rotation passes, the marker or the first zero is
                    missing, or the lane latencies spread by more than two
11   track_range    read tracking reached an end of the delay range
12   vref_timeout   the VrefDQ search ran past its time-out
13   centre_timeout read centring ran past its time-out
14   frame_timeout  word framing ran past its time-out
15   track_timeout  a tracking run, with its framing check, ran past its
                    time-out
16   zq_pu_strong   both pull-up searches ended at code 0 with the pad below
                    VDDQ/2 at code 0 in either trial
17   zq_pd_weak     both pull-down searches ended at code 31
18   zq_pd_strong   both pull-down searches ended at code 0
==== ============== ==========================================================

The cause field is five bits wide, in the status register and on the
``cause`` port. Against the previous map, the cause moved from bits 7:4 of
the status register to bits 28:24, code 4 no longer stands for a pull-down at
either end (``zq_range``), and codes 16 to 18 are new. A pull-up leg out of
trim range at either end was formerly reported as ``zq_open``.

A comparator decision that never repeats leaves the ZQ search running until
the ZQ time-out, so it ends in ``zq_timeout``. The search is stopped when the
sequencer fails, and every start begins a new search from its first trial,
so a later bring-up never takes the result of a search that timed out. A
``txclk`` that never starts ends in ``clock``.

Checks
------

``make lint`` runs ``verilator --lint-only -Wall`` on ``lodq_ctrl`` and a
generic Yosys synthesis of it through ``read_slang``, which stops on any
error, latch or second driver (``check -assert``). The one waiver, in
``lodq_seq``, stands beside its reason. Yosys reports 31,731 generic cells,
of which 5,617 are flip-flops (200 of them on the falling edge of
``clk_capture``). The largest parts are the sequencer with its lane state, the
PRBS checkers with seven laps of ring history a lane, the write FIFO and the
register block.

``make unit`` runs the Icarus testbenches in ``tb/unit``. Each prints
``failures = N``.

============ =================================================================
Testbench    Cases
============ =================================================================
lodq_prbs    the generator against the first four words from 7'h7f, one
             flipped bit giving three errors, paired bits swapped, a zero
             stream, the ring-entry check at every capture cut and with one
             flipped bit, and traffic counts kept apart from training
lodq_zq      known codes with offsets of 0, 3 and 5 that the swap cancels,
             four searches whose plain and swapped codes have an odd sum,
             which the mean must round half up, live codes held during a
             burst and stepping by one, an open resistor, each leg at
             either end of its range, a comparator that never repeats, a
             search ended by ``stop`` and one started again while busy
lodq_gear    three words back to back on ``txd`` with bit 0 first and idle
             ones after them, runs of 16 words at 20 ``txclk`` phases with
             none lost and the FIFO never full, word assembly for all eight cuts and sixteen
             starts with host words equal to training words, a wrong cut
             breaking the stream, and entries unknown for 40 ps after writes
             20 ps before each rising edge, which the rising edge takes
             unknown and host words take known on the farther edge
lodq_ctrl    bring-up on a digital stand-in of the byte (pass/fail eye in
             time and VrefDQ, ring, gate, DRAM and comparator) with three
             lanes idling high, giving codes and windows equal to the
             expected ones and host reads equal to the bits sent, then
             periodic ZQ under traffic, tracking through 40 ps of drift and
             to the range end, every cause code, and a skewed byte with every
             receiver idling high, host reads given only with ``host_ready``,
             and every VrefDQ or centring read 32 word clocks or more after
             a ``vref_code`` change
============ =================================================================

The stand-in has ideal timing and no noise, so these benches test the
sequences and searches, not margins. The gate cannot reject a chattering idle
strobe, because ``gate_en`` rises about 1 to 1.6 ns before the first edge and
a chattering receiver would need it to rise inside the 250 ps preamble. The logic
testbench's ``read_spacing_chatter`` case shows this on the model and is a
listed miss.

Testbench
---------

``tb/logic/lodq_logic_tb.sv`` closes the logic's loops around the real-number
model of the byte (``lodq_byte_model``, see the model reference) in Icarus.
It drives the clocks and the registers, keeps a scoreboard of host reads and
writes, and judges each case by itself. One simulation runs one case, named
by ``+case=NAME``. ``tb/logic/cases.txt`` gives each case its parameter set
and its model plusargs, and supply and temperature start at the set's corner
values. A case prints ``case NAME passed`` or ``case NAME failed: reason``
and ends.

A bring-up is judged against what its parameter set implies:

- each live ZQ code must be the code whose leg lies nearest 240 ohm at the
  bench's VDDQ and temperature, from the set's leg tables and coefficients
  (the hand sets put 240 ohm on one code, where the plain and swapped
  searches straddle it);
- each lane's ``vref_code`` must lie within two ladder codes of the middle of
  the read levels at the pad, the DRAM's 34 ohm legs against 60 ohm of the
  live pull-up legs;
- each lane's ``dly_code`` must lie within one delay step of the centre of
  the sampling window at its slicers. The window is measured on a train of 24
  seamless PRBS7 host reads. Around every slicer clock the bench finds, with
  the amplifier's own answer over the aperture and the slicer's offset, the
  nearest change of decision on either side, leaving out 40 edges at each
  end of the train so that the released line does not enter. The centre lies
  half the difference of the smallest margins after and before the clock.

The bench gives a host command only in a cycle with ``host_ready`` high. Each
host read must return, on every lane, the burst that the DRAM sent for its
command, with ``read_valid`` exactly the latency register's count of word
clocks after the cycle that took it. Host writes carry words that begin and
end with a zero, and every lane must show its word at the same bit of the
DRAM's sampled stream, with idle ones around it. Cases that test something other than the
searches train with ``vref_step`` and ``vref_dly_spacing`` at 16 and 12
bursts a train to save time.

==================== ================ ==========================================================
Case                 Parameter set    Checks
==================== ================ ==========================================================
bringup_typical      typical          done, ZQ, VrefDQ and delay codes as above
bringup_slow         slow-like        the same
bringup_fast         fast-like        the same
open_zq              typical, no      fail with ``zq_open`` and the open flag in the status
                     resistor         register
zq_timeout           typical, no      fail with ``zq_timeout``
                     decision repeats
zq_pu_weak           typical, pull-up fail with ``zq_pu_weak``, the open flag clear and the cause in
                     legs 1.7 times   the status register
                     weaker
zq_pu_strong         typical, pull-up fail with ``zq_pu_strong``, the same
                     legs at 0.6768
zq_pd_weak           typical, pull-   fail with ``zq_pd_weak``, the same
                     down legs 1.7
                     times weaker
zq_pd_strong         typical, pull-   fail with ``zq_pd_strong``, the same
                     down legs at 0.7
zq_restart           typical          the comparator stops repeating once the pull-down search
                                      begins, so ZQ times out with the pull-up found at 25
                                      degC; a second bring-up at 100 degC with a settled
                                      comparator must leave both live codes bracketing their
                                      targets at 100 degC, which the stale pull-up code does not
clock                typical, no ck_i fail with ``clock``
vref_low             ladder bottom    fail with ``vref_range``, every lane's window at code 0
                     inside the eye
vref_high            ladder top       fail with ``vref_range``, every lane's window at code 127
                     inside the eye
insertion_sweep      fast-like        done, and the delay code within a step of the eye centre on
                                      every lane, with 0 to 219 ps of extra insertion delay in
                                      steps of 31.25 ps (two unit intervals over the lanes)
phase_sweep          fast-like        the same with 0 to 109 ps in steps of 15.6 ps (the phase of
                                      the first window over one unit interval)
byte_phases          typical          dividers started on mixed phases (``+ser_phase``) and
                                      three-stage des4 releases on four lanes: host reads as
                                      whole bytes, single and paired host writes aligned on all
                                      lanes
turnaround           typical, four    read, idle (0 to 40 word clocks), write, read, with the
                     lanes idling low strobe released under termination between them
periodic_zq          typical          periodic ZQ every 1000 word clocks under traffic while the
                                      temperature rises 75 degC in 16 us: live codes move only
                                      while ``wr_en`` and ``odt_en`` are low and by one code,
                                      pu_code moves two codes or more, and both end on a code
                                      next to their target
tracking             typical, first   tracking every 100 word clocks while VDD sags 5 % and the
                     window at codes  temperature rises 75 degC: no fail, ``dly_code`` falls two
                     1 to 32          codes or more, and a host read after every tracking run
                                      is right; then VDD falls on until the run ends in
                                      ``track_range``
bl16                 typical, four    five BL16 reads after 1 to 64 idle word clocks, each with a
                     lanes idling low write issued 11 word clocks after it: all 16 bits at the
                                      same latency, and every write aligned
insertion_sweep_slow slow-like        as insertion_sweep, with steps of about 7 ps
phase_sweep_slow     slow-like        as phase_sweep, with steps of about 7 ps
read_spacing         typical, four    two host reads given 1, 2, 3 and 4 word clocks apart and back
                     lanes idling     again, the lanes 0 to 1.3 ns apart in strobe phase: both
                     low              bursts right, the second read taken at once or one cycle
                                      late, and eight deserialiser clocks a lane for every burst
read_spacing_chatter the same, two    the same, with the chatter let loose after bring-up
                     lanes chattering
capture_far          typical          every des4 entry random for 60 ps after its write once
                                      trained, the lanes over one unit interval of phase: 32 host
                                      reads right
capture_near         the same         the same on the rising edge alone (control bit 9): passes
                                      when some host read comes back wrong
collision            typical, four    a host write one cycle before, with and one cycle after a
                     lanes idling low host read: the read right, one read and one write command at
                                      the DRAM, and the word written aligned
host_ready           typical          ``host_ready`` low until ``done``, never high while the
                                      sequencer holds the bus, and 60 host reads and writes
                                      right with tracking every 100 word clocks, four runs or
                                      more among them
track_centre         typical, first   tracking every 100 word clocks while the temperature rises
                     window at codes  75 degC: no fail, and every lane's delay code within a step
                     1 to 32          of the eye centre afterwards
write_read_5         typical, DRAM    a host write and a host read given 1, 2 or 3 word clocks
                     read latency 5,  after it (five pairs), the lanes 0 to 1.3 ns apart in strobe
                     four lanes       phase: the read right and taken ``7 - L`` word clocks after
                     idling low       the write at the earliest, exactly, the write aligned, and
                                      eight deserialiser clocks a lane for every burst
write_read_6         the same, read   the same
                     latency 6
launch_sweep         typical, four    four bring-ups with the DRAM's launch delayed by 0, 0.5, 1
                     lanes idling low and 1.5 ns and the lanes' strobes 62.5 ps apart, so that the
                                      first edges cover a word clock in 62.5 ps steps: after each,
                                      16 host reads right, single and in trains of three, and a
                                      write and a read after it
write_runs           typical          runs of 1, 5, 9 and 16 host writes one word clock apart at
                                      20 ``txclk`` phases 100 ps apart (ck held once between
                                      them): every run taken without waiting, one DRAM write
                                      command a word, and every word aligned at the DRAM
==================== ================ ==========================================================

``tests/cases/logic_vref_low.txt`` and ``logic_vref_high.txt`` are the typical
hand set with the ladder's ratio table moved, to 0.55 to 0.959 and to 0.20 to
0.62 of its top. The four ``logic_zq_*.txt`` sets are the typical hand set
with one leg table scaled: the pull-up legs 1.7 times weaker (code 31 at 259
ohm) and at 0.6768 of their resistance (code 0 at 246.5 ohm, code 1 at 233.6
ohm), and the pull-down legs 1.7 times weaker (code 31 at 288 ohm) and at 0.7
(code 0 at 232 ohm, stronger than the 240 ohm pull-up). The pull-up set with
strong legs still holds code 0 weaker than 240 ohm, as the legs do at every
corner, which is what tells it apart from an open resistor.

The reset test, ``tb/logic/lodq_reset_tb.sv``, holds two copies of
``lodq_ctrl`` with every input unknown from power-up, one with its clocks
running and one with them stopped. It asserts ``rst_n`` and counts the output
bits of both copies that are X or Z as ``unknown_outputs``.

``make logic`` (``python3 -m lodq.logic``) compiles both benches once, into
``$SIGNOFF_DIR`` under ``signoff`` and into ``build/logic`` otherwise, runs the
cases and the reset test four at a time (``LODQ_JOBS`` at a time when it is
set) and prints the figures below with the
name and reason of every failed case. A case that fails and cannot be made to
pass is listed in ``tb/logic/misses.txt`` with its reason, and is then printed
and counted in ``misses`` instead of ``failures``. A case that cannot run (a
build error, a crash, a missing file, a log without its verdict) makes the
command exit non-zero. The ``logic`` bench in ``signoff/blocks/logic.toml``
runs it once, with no corner.

=============== ==========================================================
Figure          Meaning
=============== ==========================================================
failures        cases that failed, listed misses aside
cases           cases run
misses          listed misses that failed
open_zq_flagged 1 when the open_zq case passed with the open flag set
unknown_outputs output bits unknown in reset, both copies
cpu_seconds     CPU time of the whole bench, compiles included
=============== ==========================================================

The planted fault ``tests/faults/logic_zq_rounding.patch`` averages the plain
and swapped searches by truncation. It is judged by the ``lodq_zq`` unit
testbench alone (``make unit UNIT=lodq_zq``), whose searches include four with
an odd sum of plain and swapped codes, where truncation gives a code one lower.
On a patched copy of this branch the command failed those four searches and
printed "the rounded mean of plain and swapped" for each. On a clean copy it
passed without that text. Run against the whole logic bench before, the slip
failed the ten cases that end in done, with pu_code 9 for 10 at typical and 23
for 24 at slow.

Results
~~~~~~~

``LODQ_JOBS=2 python3 -m lodq.logic`` on this branch, on the model with the
hand-written sets and with two cases running at a time, failed no case:
failures 0, cases 33, misses 1, open_zq_flagged 1, unknown_outputs 0, in 805
CPU seconds and about 11 minutes. The slowest cases were launch_sweep (77
CPU s), phase_sweep (59), insertion_sweep (58), bringup_fast (53) and
bringup_typical (50). The same command on commit 63f0445, before the eight-word
FIFO, the ZQ causes and the VrefDQ dwell, ran 27 cases in 722 CPU seconds.
The dwell took the typical bring-up from 16,925 to 25,832 word clocks, and
every case that ran before passed again with the same codes, windows and eye
figures. The listed miss is read_spacing_chatter, whose two chattering lanes
read wrong at every spacing.

============ ======= ====== ====== ======== ============== ================
Set          pu, pd  vref   dly    window   eye centre     step at the code
============ ======= ====== ====== ======== ============== ================
typical      10, 9   57     37     22..53   +2.4 ps        3.59 ps
slow-like    24, 21  58     15     6..25    +2.9 ps        6.90 ps
fast-like    2, 1    57     48     24..73   +1.1 ps        2.90 ps
============ ======= ====== ====== ======== ============== ================

The eye centre is given against the sampling point at the chosen code. Over
the two fast-like sweeps it lay between -0.6 and +2.1 ps of it, with steps of
2.16 to 2.90 ps, and over the two slow-like sweeps between -2.1 and +4.3 ps,
with steps of 5.47 to 6.90 ps. The chosen code sits early of the centre on
most lanes, because the centre of a window with an even number of passing
codes is truncated. The worst lanes were in phase_sweep (window 3..52, 2.1 ps
before the centre, a step of 2.22 ps) and phase_sweep_slow (window 3..22,
4.3 ps before the centre, a step of 5.82 ps).

In the tracking case the first window was 1..32 and ``dly_code`` went from 16
to 0 over the sag to 0.665 V and 100 degC, with 32 reads right after tracking
runs, and the run ended in ``track_range`` at 0.661 V. With its probes on the
window edges the sampling point followed the whole drift of 16 codes and
reached code 0 at that corner, so a ``drift_room`` of 8 codes does not cover
the specification's range for a window this low. In track_centre the
temperature rise alone took ``dly_code`` from 16 to 9, and the eye centre lay
+1.9 ps from it with a step of 3.68 ps. Periodic ZQ moved the live codes from
10, 9 to 12, 10 in three single steps, none under a burst, with 157 traffic
writes and 312 read bursts.

In read_spacing the second read was taken at once when given 1, 2 or 4 word
clocks after the first, and one cycle late when given 3 after it, and every
lane was clocked eight times a burst. With des4 entries settling for 60 ps,
capture_far read all 32 host bursts right on every lane, and capture_near, on
the rising edge alone, read 194 of the 256 lane words wrong, some on every
lane. In host_ready 60 host commands were served beside six tracking runs.

In write_read_5 each read given in the word clock after a write was taken one
cycle late, and reads given two or three word clocks after it at once. In
write_read_6 every read was taken at once. Both cases read every burst right
with eight deserialiser clocks a lane for each. The same case run in Icarus
on the word-clock gate timing (``rtl/`` of commit f5cb887, with this state's
bench and model) read up to six lanes wrong after each read given in the word clock after a write, and lanes 6
and 7 were clocked 24 times for two bursts. In launch_sweep the lanes'
measured first edges lay 0, 125, 250 and so on up to 1875 ps into their word
clocks, two lanes at each, and all 68 host reads were right.
