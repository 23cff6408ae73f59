Design review
=============

The plan was reviewed before any circuit was designed, and again after the
first blocks were drawn. Each finding below was shown by a failing case, and
the plan or the design was changed as stated. No limit of the specification
was eased. A finding whose test belongs to a part that is not built yet
stands in ``signoff/pending`` until that part exists.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A ladder fed from VDDQ cannot exceed VDDQ, which is 0.665 V at
       the slow corner, so the top DAC output misses 0.67 V by at least
       5 mV.
     - serious
     - vref_boost, a charge pump on zq_clk, holds the ladder's top
       between 0.70 and 0.80 V.
     - Bench ``vref_dac`` at every corner, pump in the deck: top_v,
       boost_top_v and ripple_mv at the selected tap.
   * - 2
     - A comparator offset of 17.5 mV moves the calibrated pull-up by
       10 %, and 36 mV (3 sigma of a 12 mV pair) to 195 or 295 ohm.
     - serious
     - zq_cmp swaps its inputs through transistor switches, and each
       search runs plain and swapped and averages the two codes.
     - Bench ``zq`` with 36 mV of threshold shift on either input device
       at every corner: leg_error_offset_pct.
   * - 3
     - Trial codes of a periodic search reached the live legs, moving
       the driver and termination by 20 % during traffic.
     - serious
     - Trial codes reach only the replicas in zq_cal (zq_pu_try,
       zq_pd_try). Live codes move one step at a time between bursts.
     - Logic bench case on the model (not built yet, pending).
   * - 4
     - Two deserialiser dividers on opposite strobe edges, released by
       an asynchronous reset, pair the odd word of one fall with the
       even word of the next rise in half of the release phases.
     - serious
     - The even des4 holds the only running divider and gives the odd
       one its word clock, and rst_b is released through a synchroniser
       on the strobe.
     - Bench ``des4_reset`` at every corner: releases at eight phases
       31.25 ps apart and with the strobe idle, pairing_changes.
   * - 5
     - A delay line of 125 ps range cannot reach an eye centre from
       every insertion delay, and a PRBS checker also passes one UI late
       with even and odd swapped.
     - serious
     - dqs_dly has a 7-bit code and 8 ps steps at most. Read centring
       trains a parity bit and takes the first window with failing
       codes on both sides.
     - Bench ``dqs_delay``: range_ps at fast and step_ps at slow. Logic
       bench cases with stepped insertion delay (not built yet,
       pending).
   * - 6
     - One strobe line is always low on writes, so the DRAM's strobe
       termination draws 5.2 mW, which reads as 0.65 pJ a bit if charged
       in full to one DQ.
     - serious
     - The DRAM model's DQ and strobe terminations hang on separate
       supplies, and the strobe supplies are charged at one eighth.
     - Bench ``lane`` at typical prints the power of each supply.
       Known-answer energy test with DQ held high on writes.
   * - 7
     - With 120 ohm termination the eye centre is 0.61 VDDQ, 0.406 V at
       slow, below a ladder that starts at 0.42 V.
     - serious
     - The ladder spans 0.28 V or less to 0.67 V or more, and rx_amp
       works from 0.28 to 0.75 V of Vref. A window that touches a code
       range end fails with its own cause code.
     - Bench ``rx_amp``: gain and bandwidth at Vref of 0.28 and 0.75 V.
       Model bench with odt120 and logic range-end case (not built yet,
       pending).
   * - 8
     - The strobe receiver's 36 mV offset on a 7.6 mV/ps edge and half a
       delay step leave 16 ps a side, not 23 ps.
     - minor
     - Read timing budget corrected to 16 ps a side.
     - Budget script and sampling margin at slow (not built yet,
       pending).
   * - 9
     - The CI run needs about 150 CPU minutes, not 27.
     - minor
     - Every bench and fault is counted. Sweeps that do not fit the
       30-minute aim are make targets with recorded results.
     - Each bench prints its CPU time.
   * - 10
     - With an amplifier gain of 3 the offset is 39 to 42 mV at
       3 sigma, close to the 45 mV row with a 7 % standard error on
       100 seeds.
     - minor
     - rx_amp gain of 4 or more.
     - Bench ``rx_amp`` rows on gain. Offset bench (not built yet,
       pending).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The VrefDQ search runs while dly_code is at reset and the parity
       bit untrained. The insertion delay alone sets the sampling point,
       so near half a UI every vref_code fails, and between 62 and 187 ps
       the eye is open with even and odd swapped.
     - serious
     - The search repeats at several delay codes, spaced closer than an
       eye, and at both parities, and keeps the widest window.
     - Logic bench cases insertion_sweep (eight insertion delays over
       2 UI) and phase_sweep (eight phases over a UI), each ending in
       done within a step of the eye centre, at the fast step size, and
       insertion_sweep_slow and phase_sweep_slow, the same sweeps at the
       slow step size.
   * - 12
     - Slices of one byte can start their serialiser dividers on
       opposite phases, 2 UI apart, and their deserialisers one strobe
       cycle apart. PRBS passes on each lane at any fixed shift.
     - serious
     - ser4 holds its divider while rst_b is low and retimes the release
       on ck. The byte-wide synchronised release and 16-bit word framing
       with a marked pattern belong to the logic.
     - Bench ``ser4``: txclk latency after release. Logic bench case
       byte_phases: mixed divider phases and des4 release slips on the
       eight lanes, framing on the marker word, whole bytes compared.
   * - 13
     - After a read burst, or before the DRAM drives at a turnaround,
       the termination pulls both strobe lines to VDDQ. dqs_rx sees no
       input and a false edge advances the des4 divider, shifting the
       next burst by 2 bits.
     - serious
     - A strobe gate, trained to open in the read preamble and close
       after the last edge, must hold the divider in a known state.
     - Logic bench cases turnaround (read, idle, write, read, lanes
       idling high and low) and bl16, on the model's gate. Bench
       ``dqs_gate`` runs read, released strobe, write and read on the
       transistor gate in the slice at every corner: no slicer clock
       edge or divider step while closed.
   * - 14
     - Centring needs one UI plus the eye width of delay range. A 100 ps
       eye at fast with code 0 inside it leaves no window with failing
       codes on both sides within 200 ps.
     - serious
     - The delay line is held to 250 ps (2 UI) of range at the fast
       corner, which covers any eye width.
     - Bench ``dqs_delay``: project row dqs_range_fast (285.5 ps at
       fast). Logic bench case phase_sweep.
   * - 15
     - The IBIS bench compares only a driver eye on a file it has just
       written, so a termination model that behaves as 30 ohm, or a
       committed file that no longer matches the legs, still passes.
     - serious
     - The bench must load the committed file's column for its corner,
       and compare both drive settings at the DRAM pad and both
       termination settings at the controller pad, reporting the worst.
     - IBIS bench (not built yet, pending as
       review_ibis_committed).

Findings on the first lane
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The strobe passes 320 to 590 ps of dqs_dly that the data does not
       share, and moves by about 8 ps for each percent of VDD and 5 ps
       for each 10 degC, against 16 ps of margin a side. A code trained
       once does not hold through drift.
     - serious
     - Read tracking on the periodic timer moves the live dly_code one
       step between bursts. vdds is a quiet supply.
     - Bench ``dqs_drift`` prints the drift per percent and per 10 degC.
       Model bench rows tracking_loss_temp and tracking_loss_supply with
       tracking on and off. Logic bench case tracking.
   * - 17
     - The lane took 45 to 56 CPU minutes a corner.
     - serious
     - Decks split side by side, reads at 2.5 ps and writes at 5 ps,
       no characterisation decks in the lane, and the identical legs of
       each driver and termination folded into one multiplied leg (71 to
       88 CPU minutes a corner in CI). The 15 CPU minute target is
       missed, see the lane's CPU figures in the README.
     - Bench ``lane`` prints cpu_seconds and each deck's CPU time.
   * - 18
     - With 36 mV on a comparator device, 8 ZQ searches at slow and 8 at
       fast end at code 0 or 31, where the swap average is no longer
       exact.
     - serious
     - Wider trim range at both ends. Not done yet.
     - Bench ``zq``: row zq_range_ends, unmet and pending.
   * - 19
     - The lane's read comparison picked the better of the two word
       parities, which would hide a parity trained wrongly.
     - serious
     - The lane takes the parity from the logic's bring-up on the
       model and aligns the stream only at lags of that parity.
     - Bench ``lane`` at every corner. Unit tests of the parity
       alignment in both orders.
   * - 20
     - dqs_dly repeats one stage and its loads 64 times in a flat
       netlist.
     - minor
     - One stage subcircuit along the line.
     - Bench ``dqs_delay`` figures unchanged.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - des4 holds a decision two to three strobe edges before it reaches
       its word, so once the gate closes after a BL16 read, 7 to 13 bits
       stay inside it until the next read.
     - serious
     - des4 stores each decision within its own strobe cycle in an
       entry chosen by a ring pointer, and the logic reads the entries
       at a trained latency. Built in the model and the logic. The
       transistor des4 is still a shift register.
     - Logic bench case bl16 on the model. The transistor ring is
       pending (review_des4_ring).
   * - 22
     - A gate that looks for the preamble itself sees nothing on a part
       whose dqs_rx idles low, and a quarter of parts do.
     - serious
     - The gate opens only at a trained time, while the delayed strobe
       is low, for either idle polarity.
     - Bench ``dqs_gate`` at every corner, with 36 mV planted either way
       on dqs_rx's input pair so that the released strobe idles high in
       one chain and low in another: no slicer clock edge or divider step
       while closed, 16 edges a burst. Logic bench cases turnaround and
       bl16 with lanes idling high and low on the model.
   * - 23
     - Centring took the first window, which can sit at the bottom of
       the code range, and a supply sag after training then drives
       tracking into code 0. At fast, 250 ps leaves no room for drift.
     - serious
     - The window's centre leaves D + k s to both ends, with D and s
       from the corner's characterisation (drift_room). Tracking has a
       range-end cause code.
     - Logic bench case tracking. Bench ``dqs_drift``: row
       dqs_range_drift at fast, unmet and pending.
   * - 24
     - Tracking by pass and fail can leave the sampling point a step
       plus the drift off centre, not half a step.
     - minor
     - The read budget takes a full step of dqs_delay at slow, with the
       strobe's drift between trackings beside it.
     - ``python3 -m lodq.budget``, run by CI on the sign-off run's
       figures (doc/budget.rst), and the lane's sampling margin at slow.
   * - 25
     - The CPU table undercounted the lane, the characterisation that
       the model bench repeats, and the temperature ramp.
     - minor
     - Characterisation without pump settling, ramps compressed with the
       timer period scaled alike, every bench counted.
     - Each bench prints its CPU time, and CI prints its wall time.

Findings on the logic and the model
-----------------------------------

The logic, the model and their benches were reviewed against the revised plan
before the lane took their codes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - Two host reads three word clocks apart leave no word clock edge in
       which the gate is reliably closed, so the released strobe between
       the bursts can clock des4 and the second burst reads wrong on lanes
       that idle high.
     - serious
     - A read that would start one cycle after another ends is held for a
       cycle, with host_ready low.
     - Logic bench case read_spacing (reads 1 to 4 word clocks apart).
   * - 27
     - The logic's reset drift_room of 8 codes is far less than D + k s
       at every corner, so a window near a code end passes centring and
       tracking later runs into the end.
     - serious
     - The lane and model benches program drift_room from the corner's
       characterised drift and step before bring-up (42, 33 and 46 codes
       at typical, slow and fast).
     - Benches ``lane`` and ``model`` print drift_room and check that the
       logic took it.
   * - 28
     - The logic samples a des4 ring entry on the clock edge that can fall
       next to the entry being written.
     - serious
     - Each entry is taken on whichever clk_capture edge lies farther from
       its write, following the trained rotation.
     - Logic bench cases capture_far and capture_near, with a settling
       window on the model's entries.
   * - 29
     - A chattering idle strobe under termination can open the gate early
       or clock des4 between bursts, because gate_en moves only on word
       clock edges.
     - serious
     - dqs_rx needs hysteresis or a squelch, which belongs to the
       transistor gate stage. Not done yet.
     - Logic bench case read_spacing_chatter, a listed miss. Pending as
       review_strobe_chatter.
   * - 30
     - The average of the plain and swapped ZQ codes rounds toward the
       weaker leg, up to 10.25 % at fast with the periodic drift.
     - serious
     - Finer trim near 240 ohm and rounding to the nearer code, with the
       wider trim range. Not done yet.
     - Model bench stretch row zq_drift (8.95 % at fast). Pending as
       review_zq_rounding.
   * - 31
     - With 120 ohm termination at fast and a planted receiver offset, the
       VrefDQ window reaches two codes below the ladder's bottom.
     - serious
     - The ladder must reach further down. Not done yet.
     - Model bench row odt120_window_ends, which holds without offsets.
       Pending as review_odt120_offset.
   * - 32
     - track_offset resets to 4 codes whatever the window, so probes on a
       wide window fail only after most of half the eye has drifted.
     - minor
     - It resets to 0, which means half of each lane's trained window.
     - Logic bench case track_centre.
   * - 33
     - A host write in the same cycle as a read, or the next, loses its
       DRAM command.
     - minor
     - The write is held until the read's burst has passed the pads.
     - Logic bench case collision.
   * - 34
     - The host cannot tell when the controller takes a command.
     - minor
     - New output host_ready.
     - Logic bench case host_ready, and the model bench issues its reads
       only while it is high.
   * - 35
     - The CPU table did not count the model bench, which repeats the
       characterisation.
     - minor
     - Every bench's CPU seconds are in the README.
     - Each bench prints its CPU time.

Findings on the strobe gate plan
--------------------------------

The plan for the transistor strobe gate and the ring-pointer des4 was read
against the circuits, the model and the logic before the gate was designed.
Each failing case was recomputed by hand from the netlists, the model's
parameter sets and the dqs_delay figures, and nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 36
     - The plan lets the gate take gate_en whenever the delayed strobe is
       low. The logic lowers gate_en on the one word-clock edge inside the
       last burst, up to 2.1 ns after its first rising edge, which only the
       model's rule (gate_en taken after eight falling edges) tolerates. A
       gate built to the plan and told 1000 ps into the burst closes at its
       fifth falling edge, and the last 6 of 16 decisions are never clocked.
       A count that runs only while the gate is open can also power up
       closed with a count other than zero and never open.
     - serious
     - dqs_gate follows the model's rule: gate_en is taken only while the
       delayed strobe is low and the count of falling edges since opening is
       zero, and the count wraps at eight. rst_b clears the count and closes
       the gate. Built so, with the enable taken from the count in the high
       phase before each falling edge.
     - dqs_gate bench with the fall of gate_en early, in the middle and late
       in the last burst, and a start with the count preset to 5: 16
       decisions a burst and the gate open at the first read (pending,
       review_gate_count).
   * - 37
     - gate_en moves on 2 ns word-clock edges, and its fall must land
       between the last burst's first rising edge and the released strobe's
       trip about 420 ps after the last falling edge, a window of 2295 ps
       that leaves 147 ps a side at best. A first delayed rising edge 0 to
       111 ps after a word-clock edge is classed early, so gate_en falls
       before the host burst and the burst is never clocked, and an edge up
       to 14 ps before one falls in the latch's hold time. The model's
       channel keeps every lane 809 to 1791 ps after a word-clock edge, so
       no bench reaches the band; a longer board does.
     - serious
     - gate_en is launched on both edges of the 1 GHz capture clock and its
       fall placed about 1.1 ns after the last burst's first rising edge,
       from the measured first zero. The gate's setup and hold enter the
       model's gate. Built in the logic and the model.
     - Logic bench case launch_sweep (the DRAM's launch delayed by 0 to 1.5 ns
       and the lanes' strobes 62.5 ps apart, every host read right); dqs_gate
       bench printing the setup, hold and release crossing at slow and fast
       (pending, review_gate_window).
   * - 38
     - Finding 29 stays open with the plan as written. With dqs_rx's trip at
       -8 mV at slow and 12 mV sigma, 2.7 % of parts have their trip within
       each millivolt of 0 V, where the released strobe sits. Hysteresis of
       8 mV moves the problem rather than removing it, and ngspice's silent
       devices cannot show chatter in the planned bench.
     - serious
     - dqs_rx gets an idle bias of about 50 mV toward idle high while the
       gate is closed, removed when it opens, so that every part within 4.5
       sigma idles high; a fixed bias would cost 6.6 ps of each strobe edge.
       Not built yet.
     - dqs_gate bench with the trip planted at 0 V and 1 mV either side and a
       seeded 2 mV noise source on the input pair, no false edge; logic bench
       case read_spacing_chatter passes on the model with the bias (pending,
       review_strobe_chatter).
   * - 39
     - A host read in the word clock after a write can open the gate on the
       controller's own write strobe, whose delayed copy reaches the gate
       up to 1.3 ns after the pads stop (dly_code 127 at slow), when the
       DRAM's read latency is 5 word clocks, or 6 with less than 500 ps of
       insertion.
     - minor
     - The logic holds a read that follows a write until the delayed write
       strobe has ended, from the DRAM's read latency (a new register field)
       and the lane's first edge. Built.
     - Logic bench cases write_read_5 and write_read_6, with read latencies
       of 5 and 6 word clocks and reads 1 to 3 word clocks after a write.
   * - 40
     - The planned bench reads isolated bursts, but strobe edge k samples
       bit k + m with m from about 3 (fast, code 0) to 10 (slow, code 127),
       so the first bits of an isolated burst are never sampled whatever the
       gate does.
     - minor
     - Each bench read is a lead-in and a burst, seamless as the logic issues
       them, and the bench judges the second burst.
     - dqs_gate bench: 16 of 16 bits of the second burst at the fixed latency
       at every corner and offset (part of review_strobe_gate).
   * - 41
     - Three decks a corner of read, idle, write and read, each 13 to 30 ns,
       would cost 40 to 90 CPU minutes over the three corners, against 30
       for all block benches together.
     - minor
     - One deck a corner carries three receive chains on the same pads, one
       for each planted offset, and its write lasts one burst.
     - The dqs_gate bench prints its CPU time (part of
       review_strobe_gate).
