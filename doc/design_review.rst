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
     - vref_boost, a charge pump on zq_clk, lifts the ladder's top about
       3.5 % over VDDQ (0.682 V at slow), and the ladder's highest tap
       sits at 0.995 of it (finding 57).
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

Findings on the training, wire-load and strobe-gate landings
------------------------------------------------------------

The landed design was read as netlists, benches, logic and model, with short
runs at one corner, and the plan's IBIS and flow sections were checked
against IBIS rules and the stock ASAP7 flow's scripts. Findings 53 to 56 and
58 to 61 belong to the IBIS bench and the logic's flow, which are not built
yet, and stand in ``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 42
     - The gate bench bounded its CPU seconds at 900. The same deck took
       426 s on a quiet machine and 888 s in CI, so the row followed the
       machine's load.
     - serious
     - The row bounds the deck's Newton iterations at 41000, 2.11 times
       the 19442 of the quiet run at fast, the headroom the seconds row
       had. CPU seconds are printed without a row.
     - Bench ``dqs_gate`` at every corner, row gate_iterations. Tests of
       the count's parsing on a known log and on a missing, garbled or
       repeated line.
   * - 43
     - The gate bench ran at delay codes 50, 48 and 64, where it passed.
       At the codes the logic trains (46, 45 and 60) the released strobe
       sat between the rails at typical and the bench stopped.
     - serious
     - The designed chain runs at the trained code, the two shifted
       chains at both ends of the codes that centring can choose with its
       drift room. A strobe off its rail is a failing row with its
       figure, never a stop. The mend belongs to dqs_rx, not the gate.
     - Bench ``dqs_gate``, rows gate_idle_off_rail at every corner. Missed
       at typical (26.0 % against 20 %) and pending as
       gate_idle_off_rail_designed.
   * - 44
     - The lane fitted des4's word latency apart for the even and the odd
       half of every deck, so an odd des4 framed one word off from the
       even one still gave no error, while the logic pairs both words on
       one rclk edge.
     - serious
     - One word latency, counted on each slicer's own edges, for both
       halves and every read deck, printed as des4_word_latency. The lane
       stops with a measurement error where they disagree.
     - Bench ``lane`` at every corner (7 edges). Tests in
       tests/test_lane.py with either half framed one word late, which
       must fail, and with decks that disagree, in both orders.
   * - 45
     - VrefDQ ran from the tap tree to rx_amp's input gates undecoupled
       and moved by 11 to 24 mV with PRBS at the pad at slow, about 20 mV
       off each half-eye, while every bench drove the reference from a
       low impedance.
     - serious
     - 40 fF of decoupling on VrefDQ, with the tree's switches widened so
       that a full-range code step still settles well inside the logic's
       new 64 ns dwell (vref_dwell, reset 32 word clocks) after every
       VrefDQ code change. The model leaves the residual out, a third of
       a step or less.
     - Bench ``vref_data`` at every corner: VrefDQ's largest deviation at
       rx_amp's input under PRBS7 from the DRAM through the channel, held
       below the smallest DAC step (vref_data_deviation), and the settling
       time after code steps 127 to 0 to 127 (vref_settle).
   * - 46
     - vref_boost's flying and refill nodes reached 1.20 V at fast, so
       several pump devices saw 1.2 V between two terminals and junctions
       forward-biased by 0.4 to 0.5 V.
     - serious
     - An unregulated pump whose flying capacitor lifts the reservoir
       through a capacitive divider by about 3.5 % of VDDQ, so no node
       reaches more than about 0.77 V.
     - Bench ``vref_dac`` at every corner: the worst terminal-pair voltage
       and the worst forward bias over all pump and DAC devices
       (vref_rating_pair, vref_rating_forward).
   * - 47
     - lodq_gear's four-entry write FIFO dropped a push when full, and
       host_ready ignored full. Five or more writes one word clock apart
       lost one word in 7 of 20 txclk phases, with the DRAM command still
       sent.
     - serious
     - The FIFO holds eight words with 4-bit gray pointers, and host_ready
       falls while it is full.
     - Logic bench case write_runs: runs of 1, 5, 9 and 16 writes at 20
       txclk phases, compared word by word at the DRAM. The old logic lost
       words at 10 of the 20 phases in that case.
   * - 48
     - read_latency and arrival_max were rebuilt every word clock through
       106 logic levels (4.5 ns against 2 ns at SS before layout), and
       txclk's slot counter drove about 260 loads.
     - serious
     - Values that change only during training registered before they
       fan out, the slot enable duplicated or registered, plain flops
       where no reset value is needed. Not done yet.
     - The flow's slack rows. Pending as review_logic_timing.
   * - 49
     - A pull-up search that ended at code 0 or 31 in both phases read as
       an open ZQ resistor, so a leg out of trim range read as a board
       fault.
     - serious
     - An open resistor is told apart by a trial at code 0, plain and
       swapped. Each end of each leg has its own cause code (zq_pu_weak,
       zq_pu_strong, zq_pd_weak, zq_pd_strong), in a 5-bit cause field. A
       ZQ search stops when it fails, so a later bring-up never takes its
       stale result.
     - Logic bench cases open_zq, zq_pu_weak, zq_pu_strong, zq_pd_weak,
       zq_pd_strong and zq_restart.
   * - 50
     - vref_dac counted a reversal only with both levels inside 0.42 to
       0.67 V, and the measurements behind the locked DAC and delay rows
       had no known-answer test. ngspice keeps a failed meas's old value.
     - serious
     - The vref_dac bench counts every reversal whose levels reach into
       the range. The delay sweep's measurement is one script that the
       bench and its tests source, every edge starts at -1, and no figure
       is printed unless every code has its delays.
     - tests/test_dqs_delay.py and the vref_dac measurement tests on small
       ngspice decks: staircases with known range and step, reversals at
       each end of the range, steps in both orders, missing inputs.
   * - 51
     - The pending row crossed_passives_decks said that the sign-off
       command could not run the deck benches at the passives crossings.
       A configuration with extra corners runs them.
     - minor
     - crossed/lodq_crossed.toml adds six crossings as corners outside
       signoff/, and ``make crossed`` runs every deck bench, zq and
       vref_dac there. The 'tool:' row is gone.
     - ``make crossed`` (doc/crossed_corners.rst).
   * - 52
     - CI took 4301 to 6487 s on 8 cores before IBIS and the flow exist.
       Write decks simulated the idle receive path, read decks the idle
       serialisers, the logic fault reran the whole logic bench, and
       several block benches capped their step far below what their
       figures need.
     - serious
     - Lane decks hold the blocks of their direction, and the blocks that
       leave run in one idle deck a direction whose draw joins the
       energy. The logic fault is judged by the lodq_zq unit bench alone.
       The zq, des4, des4_reset, ser4, pod_predrv and slicer benches take
       a longer step or a shorter schedule, each measured side by side
       with its figures unchanged. The target of two thirds is not
       reached yet.
     - Each bench prints its CPU, and CI prints its wall time. The README
       gives the figures before and after. Pending as lane_cpu and
       ci_cpu.
   * - 53
     - C_comp's typ, min and max columns held typical, slow and fast, so
       min held the largest value, against IBIS's order by value.
     - serious
     - C_comp by value under [Model] and each corner's own value under
       [C Comp Corner]. Not built yet.
     - IBIS bench and parser test. Pending as review_ibis_ccomp_order.
   * - 54
     - As I/O models, odt60 and odt120 would keep their termination clamps
       on while they drive, and a parser rejects an I/O model without
       pull-up and pull-down tables.
     - serious
     - odt60 and odt120 are Input models with the termination in the POWER
       clamp. Not built yet.
     - Parser test and the IBIS bench at the controller pad. Pending as
       review_ibis_odt_input.
   * - 55
     - PyIBIS-AMI's parser skips the waveform tables and returns an error
       string, so a test that only calls it passes on broken waveforms.
     - serious
     - The test requires the success string, and the project's reader
       checks time order, fixture pairing and waveform ends. Not built
       yet.
     - Reader tests on every garbled case. Pending as review_ibis_parser.
   * - 56
     - The stock flow reports the worst slack over both corners, while the
       locked rows want slow and fast apart.
     - minor
     - Each slack row from timing at its own corner. Not built yet.
     - Flow bench. Pending as review_flow_corner_slack.
   * - 57
     - The pump held the ladder's top at 1.072 VDDQ and the highest tap
       sat at 0.959 of it, so dac_top needed 0.772 V at fast, above the
       rating, whatever the pump's lift.
     - serious
     - The ladder spans 0.361 to 0.995 of its top, so a top of 0.682 V at
       slow and 0.754 V at fast reaches 0.67 V and 0.28 V in steps under
       4 mV. The project row on the pump's top follows (at least 0.674 V,
       at most 0.77 V).
     - Bench ``vref_dac`` at every corner: the DAC's rows and the two
       rating rows.
   * - 58
     - The logic has no rclk: clk_capture samples the ring entries on both
       edges, and values cross between it and the word clock on shared
       edges. Declared asynchronous, those paths would go unchecked.
     - serious
     - The word clock and clk_capture are related clocks from one source,
       the ring inputs get input delays from des4's write window, txd and
       gate_en output delays, and only the FIFO's gray pointers cross as
       asynchronous. Not built yet.
     - Flow bench. Pending as review_flow_constraints.
   * - 59
     - The plan's CPU table dated from the first lane and undercounted
       CI by about a factor of four.
     - serious
     - The plan's table holds the measured CPU of every bench in the CI
       run of commit 63f0445 and the budget each must keep.
     - CI prints its wall time, and the README gives each bench's CPU.
   * - 60
     - The 200 fF of pad and ESD capacitance sits in the channel model,
       so C_comp from the pad's sweep alone makes the pin four times
       lighter, and adding it while the channel keeps it counts it twice.
     - serious
     - C_comp holds the die's whole capacitance, and the IBIS driver runs
       on the channel without its near-end capacitance. Not built yet.
     - IBIS bench. Pending as review_ibis_ccomp_pad.
   * - 61
     - POD thresholds in [Model Spec] would time drv34 and drv48 into a
       load tied to about 0.47 V, and Vinl and Vinh would be missing.
     - serious
     - Vinl and Vinh under [Model], the thresholds that follow VrefDQ
       under [Receiver Thresholds], [Model Spec] for the test load only.
       Not built yet.
     - Parser test and the reader's checks. Pending as
       review_ibis_thresholds.
