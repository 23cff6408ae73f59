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
     - Bench ``lane`` prints the strobe offset at code 0
       (read_offset_code0_ps). Logic bench with the model's insertion
       delay swept over 2 UI (not built yet, pending).
   * - 12
     - Slices of one byte can start their serialiser dividers on
       opposite phases, 2 UI apart, and their deserialisers one strobe
       cycle apart. PRBS passes on each lane at any fixed shift.
     - serious
     - ser4 holds its divider while rst_b is low and retimes the release
       on ck. The byte-wide synchronised release and 16-bit word framing
       with a marked pattern belong to the logic.
     - Bench ``ser4``: txclk latency after release. Logic bench with
       random divider phases and whole-byte compare (not built yet,
       pending).
   * - 13
     - After a read burst, or before the DRAM drives at a turnaround,
       the termination pulls both strobe lines to VDDQ. dqs_rx sees no
       input and a false edge advances the des4 divider, shifting the
       next burst by 2 bits.
     - serious
     - A strobe gate, trained to open in the read preamble and close
       after the last edge, must hold the divider in a known state.
     - Bench ``dqs_rx`` shows the idle output. Read, idle, write, read
       sequence (not built yet, pending).
   * - 14
     - Centring needs one UI plus the eye width of delay range. A 100 ps
       eye at fast with code 0 inside it leaves no window with failing
       codes on both sides within 200 ps.
     - serious
     - The delay line is held to 250 ps (2 UI) of range at the fast
       corner, which covers any eye width.
     - Bench ``dqs_delay``: project row dqs_range_fast. Centring on the
       model with the starting phase swept over a UI (not built yet,
       pending).
   * - 15
     - The IBIS bench compares only a driver eye on a file it has just
       written, so a termination model that behaves as 30 ohm, or a
       committed file that no longer matches the legs, still passes.
     - serious
     - The bench must load the committed file's column for its corner,
       and compare both drive settings at the DRAM pad and both
       termination settings at the controller pad, reporting the worst.
     - IBIS bench (not built yet, pending).
