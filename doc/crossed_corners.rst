Crossed corners
===============

The three sign-off corners tie each process to one end of every other range.
The slow corner is ss at 0.665 V, 100 C, rscale 1.2 and cscale 1.1, and the
fast corner is ff at 0.735 V, 0 C, rscale 0.8 and cscale 0.9. The
specification allows any supply from 0.665 to 0.735 V, any temperature from
0 to 100 C and passives within 20 % (R) and 10 % (C), so the pairings below,
which no corner covers, are simulated once outside CI with the block
benches. Each crossing keeps the process and model file of its locked
corner and moves the rest.

==================== ======= ======= ======= =========== ====== ======
Crossing             Process VDD     VDDQ    Temperature rscale cscale
==================== ======= ======= ======= =========== ====== ======
slow_cold            ss      0.665 V 0.665 V 0 C         1.2    1.1
fast_hot_low         ff      0.665 V 0.665 V 100 C       0.8    0.9
slow_fast_passives   ss      0.665 V 0.665 V 100 C       0.8    0.9
fast_slow_passives   ff      0.735 V 0.735 V 0 C         1.2    1.1
vdd_low_vddq_high    tt      0.665 V 0.735 V 25 C        1.0    1.0
vdd_high_vddq_low    tt      0.735 V 0.665 V 25 C        1.0    1.0
==================== ======= ======= ======= =========== ====== ======

The crossings are corners of their own in ``crossed/lodq_crossed.toml``. That
configuration includes the project's configuration (``signoff/lodq.toml``)
whole, so its limits, cells, benches and locked corners are those of the
sign-off, and it adds the six corners above. It is kept outside ``signoff/``
because CI runs every configuration there. The locked corners are unchanged.

Every figure on this page comes from the schematics, the hand-written
subcircuits of ``circuits/`` with their junction areas and 0.15 fF wire
loads, simulated in ngspice 45 with the kit's BSIM-CMG models. No layout was
extracted and no figure comes from the model. ``signoff sim`` prints every row
as met or missed at the corner it runs, but gives no verdict, so nothing here
is a sign-off. Rows that the specification restricts to one corner are read
at every crossing all the same and marked with that corner. The channel
follows no corner at all, and the resistors of the DRAM model follow no
rscale (its wire loads follow cscale).

Running the crossings
---------------------

``make crossed`` checks the configuration with ``signoff validate`` and then
runs every deck bench, and the zq and vref_dac command benches, at every
crossing. Each bench at each crossing is one run of ``signoff sim`` on one
core, in its own folder, with two runs at a time::

    signoff sim crossed/lodq_crossed.toml BENCH --corner CROSSING -j 1 --out build/crossed/CROSSING/BENCH

The printed lines of a run go to ``build/crossed/CROSSING/BENCH.log``, and
the user and system CPU seconds of the whole run, as ``/usr/bin/time`` reports
them, to ``BENCH.cpu``. ``CROSSED_RUNS`` takes a list of ``CROSSING:BENCH``
pairs in place of every pairing, and ``CROSSED_JOBS`` sets how many run at
once. A run that misses a row exits non-zero, and ``make crossed`` names it
without stopping the others.

The lane, model, logic and offset benches are not run at the crossings,
because each takes far longer than a block bench. The lane and the model
characterise and simulate the whole slice, the logic bench runs on the model
with no transistor corner, and the offset bench runs 100 seeds. The dqs_gate
bench is left out too, because it runs at the delay codes that the logic
trains at each locked corner and has none for a crossing, and so is the
strobe drift bench (dqs_drift).

Runs and earlier records
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in the tables below was run through ``make crossed`` on main at commit
63f0445, with the configuration and the make target added and nothing under
``circuits/``, ``benches/`` or ``signoff/`` changed. Each run is the command
above with its bench and crossing, and its CPU seconds (user and system) are
given with its figures. The machine was shared with other runs throughout,
and the CPU seconds of one deck follow its load.

The first version of this page (commit c928727) was run before the
configuration existed, on the project's configuration with the crossing given
through ``--at``. ``--at`` takes one name per option, and ``signoff sim``
refuses a name that the bench's own deck never uses, even where its cells use
it ("the deck of bench rx_amp never uses {vddq}"). Each deck bench was
therefore given only the supplies that its deck uses, and no deck bench could
take ``rscale`` or ``cscale`` ("the deck of bench legs never uses
{rscale}"). The deck benches at slow_fast_passives and fast_slow_passives
were run instead as copies of the slow_cold and fast_hot_low decks with the
header edited, in ngspice directly. The corners of the crossed configuration
carry every supply, rscale and cscale as the locked corners do, so each bench
gets the whole crossing in its header. The runs on this page replace those
records, and where both ran a bench they gave the same figures, except for
dqs_delay at slow_cold (see Misses).

Results
-------

Each table gives every row of the benches run at a pair of crossings, its
limit, the figure at each crossing and the result. Where a bench prints one
value for each input common mode or edge, the worse one is given. A bench
that stopped gives no figure, and its rows count as missed.

Slow and cold, fast and hot at low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Row
     - Limit
     - slow_cold
     - fast_hot_low
     - Result
   * - ser4
     - ser4
     - ``ser4_errors``
     - at most 0 bits
     - 0
     - 0
     - pass
   * - ser4
     - ser4
     - ``ser4_bits``
     - at least 64 bits
     - 64
     - 64
     - pass
   * - ser4
     - ser4
     - ``ser4_energy``
     - at most 0.15 pJ (typical)
     - 0.0082
     - 0.0094
     - pass
   * - ser4
     - ser4
     - ``ser4_dcd``
     - at most 2 ps
     - 0.0371
     - 0.118
     - pass
   * - ser4
     - ser4
     - ``ser4_rise_fall``
     - at most 2 ps
     - 0.614
     - 0.314
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_nonoverlap``
     - at least 1 ps
     - 5.05
     - 4.01
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_skew``
     - at most 2 ps
     - 0.755
     - 0.327
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_modes``
     - at most 0 outputs
     - 0
     - 0
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_energy``
     - at most 0.1 pJ (typical)
     - 0.0115
     - 0.0154
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_code0``
     - at least 264 ohm
     - 479.8
     - 331.0
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_code31``
     - at most 216 ohm
     - 186.4
     - 130.0
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_code0``
     - at least 264 ohm
     - 437.6
     - 309.5
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_code31``
     - at most 216 ohm
     - 197.0
     - 140.1
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_step``
     - at most 5 %
     - 2.50
     - 4.02
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_step``
     - at most 5 %
     - 2.00
     - 3.83
     - pass
   * - pod_leg_pu, pod_leg_pd
     - legs
     - ``legs_edge_rise``
     - at most 30 ps
     - 25.96
     - 20.50
     - pass
   * - pod_leg_pu, pod_leg_pd
     - legs
     - ``legs_edge_fall``
     - at most 30 ps
     - 24.46
     - 22.29
     - pass
   * - zq_cmp
     - zq_cmp
     - ``zq_cmp_decisions``
     - at most 0 decisions
     - 0
     - 0
     - pass
   * - zq_cmp, legs
     - zq
     - ``leg_error``
     - at most 10 %
     - no figure
     - 6.03
     - stopped at slow_cold
   * - zq_cmp, legs
     - zq
     - ``leg_error_offset``
     - at most 10 %
     - no figure
     - 2.05
     - stopped at slow_cold
   * - zq_cmp, legs
     - zq
     - ``zq_range_ends``
     - at most 0 searches
     - no figure
     - 0
     - stopped at slow_cold
   * - rx_amp
     - rx_amp
     - ``rx_amp_gain_low``
     - at least 4
     - 31.67
     - 20.72
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_gain_high``
     - at least 4
     - 24.02
     - 5.04
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_bw_low``
     - at least 4 GHz
     - 5.25
     - 9.06
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_bw_high``
     - at least 4 GHz
     - 5.84
     - 10.26
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_low``
     - 0.4 to 0.55 V
     - 0.473
     - 0.462
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_mid``
     - 0.4 to 0.55 V
     - 0.468
     - 0.446
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_high``
     - 0.4 to 0.55 V
     - 0.468
     - 0.446
     - pass
   * - dqs_rx
     - dqs_rx
     - ``dqs_rx_skew``
     - at most 5 ps
     - 0.531
     - 1.47
     - pass
   * - dqs_rx
     - dqs_rx
     - ``dqs_rx_duty``
     - at most 1 %
     - 0.492
     - 0.235
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_bottom``
     - at most 0.42 V
     - 0.248
     - 0.249
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_top``
     - at least 0.67 V
     - 0.682
     - 0.685
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_step``
     - at most 5 mV
     - 3.74
     - 3.55
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_reversals``
     - at most 0 steps
     - 0
     - 0
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_bottom``
     - at most 0.28 V
     - 0.248
     - 0.249
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_step_full``
     - at most 4 mV
     - 3.80
     - 3.55
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_ripple``
     - at most 1 mV
     - 0.342
     - 0.466
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_boost_top``
     - 0.7 to 0.8 V
     - 0.711
     - 0.715
     - pass
   * - slicer
     - slicer
     - ``slicer_errors``
     - at most 0 decisions
     - 0
     - 0
     - pass
   * - slicer
     - slicer
     - ``slicer_decisions``
     - at least 32 decisions
     - 32
     - 32
     - pass
   * - slicer
     - slicer
     - ``slicer_clk_to_q``
     - at most 125 ps
     - 61.36
     - 43.51
     - pass
   * - des4
     - des4
     - ``des4_word_errors``
     - at most 0 words
     - 0
     - 0
     - pass
   * - des4
     - des4
     - ``des4_bits``
     - at least 32 bits
     - 48
     - 48
     - pass
   * - des4
     - des4
     - ``des4_wck_setup``
     - at least 40 ps
     - 62
     - 79
     - pass
   * - des4
     - des4
     - ``des4_din_setup``
     - at least 100 ps
     - 198
     - 215
     - pass
   * - des4
     - des4
     - ``des4_din_hold``
     - at least 10 ps
     - 39
     - 24
     - pass
   * - des4
     - des4
     - ``des4_word_clearance``
     - at least 100 ps
     - 111
     - 114
     - pass
   * - des4
     - des4_reset
     - ``pairing_changes``
     - at most 0 releases
     - 0
     - 0
     - pass
   * - des4
     - des4_reset
     - ``pairing_releases``
     - at least 10 releases
     - 10
     - 10
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_range``
     - at least 125 ps
     - no figure
     - 349.6
     - stopped at slow_cold
   * - dqs_dly
     - dqs_delay
     - ``dqs_step``
     - at most 8 ps
     - no figure
     - 3.56
     - stopped at slow_cold
   * - dqs_dly
     - dqs_delay
     - ``dqs_reversals``
     - at most 0 steps
     - no figure
     - 0
     - stopped at slow_cold
   * - dqs_dly
     - dqs_delay
     - ``dqs_range_fast``
     - at least 250 ps (fast)
     - no figure
     - 349.6
     - stopped at slow_cold
   * - dqs_dly
     - dqs_delay
     - ``dqs_skew``
     - at most 3 ps
     - no figure
     - 1.32
     - stopped at slow_cold
   * - dqs_dly
     - dqs_delay
     - ``dqs_duty``
     - at most 2 %
     - no figure
     - 0.315
     - stopped at slow_cold
   * - channel
     - channel
     - ``channel_loss``
     - 4.9 to 5.1 dB (typical)
     - 5.00
     - 5.00
     - pass
   * - dram model
     - dram
     - ``dram_pu``
     - 30.6 to 37.4 ohm
     - 34.69
     - 33.43
     - pass
   * - dram model
     - dram
     - ``dram_pd``
     - 30.6 to 37.4 ohm
     - 34.60
     - 33.59
     - pass
   * - dram model
     - dram
     - ``dram_odt``
     - 54 to 66 ohm
     - 61.18
     - 59.28
     - pass
   * - dram model
     - dram
     - ``dram_rise``
     - 20 to 40 ps
     - 27.21
     - 37.68
     - pass
   * - dram model
     - dram
     - ``dram_fall``
     - 20 to 40 ps
     - 25.17
     - 34.55
     - pass

The CPU seconds of each run were:

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot_low
   * - ser4
     - 94
     - 77
   * - pod_predrv
     - 52
     - 43
   * - legs
     - 54
     - 28
   * - zq_cmp
     - 9
     - 8
   * - zq
     - 15
     - 227
   * - rx_amp
     - 11
     - 9
   * - dqs_rx
     - 24
     - 21
   * - vref_dac
     - 306
     - 358
   * - slicer
     - 90
     - 88
   * - des4
     - 121
     - 110
   * - des4_reset
     - 363
     - 405
   * - dqs_delay
     - 241
     - 234
   * - channel
     - 1
     - 1
   * - dram
     - 19
     - 17

Every row is met at fast_hot_low. At slow_cold the zq and dqs_delay benches
stop (see Misses), and every other row is met. The rows nearest their limits
are ``vref_boost_top`` (0.711 V against 0.70 V) and ``dac_top`` (0.682 V
against 0.67 V) at slow_cold, and ``rx_amp_gain_high`` at fast_hot_low (5.04
against 4).

Passives against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Row
     - Limit
     - slow_fast_passives
     - fast_slow_passives
     - Result
   * - ser4
     - ser4
     - ``ser4_errors``
     - at most 0 bits
     - 0
     - 0
     - pass
   * - ser4
     - ser4
     - ``ser4_bits``
     - at least 64 bits
     - 64
     - 64
     - pass
   * - ser4
     - ser4
     - ``ser4_energy``
     - at most 0.15 pJ (typical)
     - 0.0082
     - 0.0117
     - pass
   * - ser4
     - ser4
     - ``ser4_dcd``
     - at most 2 ps
     - 0.566
     - 0.330
     - pass
   * - ser4
     - ser4
     - ``ser4_rise_fall``
     - at most 2 ps
     - 1.01
     - 0.0785
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_nonoverlap``
     - at least 1 ps
     - 5.99
     - 3.05
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_skew``
     - at most 2 ps
     - 1.23
     - 0.401
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_modes``
     - at most 0 outputs
     - 0
     - 0
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_energy``
     - at most 0.1 pJ (typical)
     - 0.0124
     - 0.0183
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_code0``
     - at least 264 ohm
     - 536.8
     - 282.9
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_code31``
     - at most 216 ohm
     - 199.3
     - 123.5
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_code0``
     - at least 264 ohm
     - 454.0
     - 296.8
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_code31``
     - at most 216 ohm
     - 178.8
     - 164.0
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_step``
     - at most 5 %
     - 2.33
     - 4.27
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_step``
     - at most 5 %
     - 2.53
     - 3.03
     - pass
   * - pod_leg_pu, pod_leg_pd
     - legs
     - ``legs_edge_rise``
     - at most 30 ps
     - 26.55
     - 18.35
     - pass
   * - pod_leg_pu, pod_leg_pd
     - legs
     - ``legs_edge_fall``
     - at most 30 ps
     - 30.44
     - 16.56
     - miss at slow_fast_passives
   * - zq_cmp
     - zq_cmp
     - ``zq_cmp_decisions``
     - at most 0 decisions
     - 0
     - 0
     - pass
   * - zq_cmp, legs
     - zq
     - ``leg_error``
     - at most 10 %
     - 3.00
     - 5.17
     - pass
   * - zq_cmp, legs
     - zq
     - ``leg_error_offset``
     - at most 10 %
     - 2.23
     - 6.43
     - pass
   * - zq_cmp, legs
     - zq
     - ``zq_range_ends``
     - at most 0 searches
     - 0
     - 4
     - miss at fast_slow_passives
   * - rx_amp
     - rx_amp
     - ``rx_amp_gain_low``
     - at least 4
     - 11.06
     - 60.67
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_gain_high``
     - at least 4
     - 5.82
     - 60.95
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_bw_low``
     - at least 4 GHz
     - 8.97
     - 6.01
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_bw_high``
     - at least 4 GHz
     - 10.31
     - 5.01
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_low``
     - 0.4 to 0.55 V
     - 0.482
     - 0.493
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_mid``
     - 0.4 to 0.55 V
     - 0.475
     - 0.474
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_high``
     - 0.4 to 0.55 V
     - 0.475
     - 0.474
     - pass
   * - dqs_rx
     - dqs_rx
     - ``dqs_rx_skew``
     - at most 5 ps
     - 5.39
     - 4.14
     - miss at slow_fast_passives
   * - dqs_rx
     - dqs_rx
     - ``dqs_rx_duty``
     - at most 1 %
     - 2.44
     - 2.18
     - miss
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_bottom``
     - at most 0.42 V
     - 0.248
     - 0.275
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_top``
     - at least 0.67 V
     - 0.682
     - 0.757
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_step``
     - at most 5 mV
     - 3.50
     - 4.14
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_reversals``
     - at most 0 steps
     - 0
     - 0
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_bottom``
     - at most 0.28 V
     - 0.248
     - 0.275
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_step_full``
     - at most 4 mV
     - 3.51
     - 4.14
     - miss at fast_slow_passives
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_ripple``
     - at most 1 mV
     - 0.804
     - 0.524
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_boost_top``
     - 0.7 to 0.8 V
     - 0.712
     - 0.789
     - pass
   * - slicer
     - slicer
     - ``slicer_errors``
     - at most 0 decisions
     - 0
     - 0
     - pass
   * - slicer
     - slicer
     - ``slicer_decisions``
     - at least 32 decisions
     - 32
     - 32
     - pass
   * - slicer
     - slicer
     - ``slicer_clk_to_q``
     - at most 125 ps
     - 62.34
     - 38.60
     - pass
   * - des4
     - des4
     - ``des4_word_errors``
     - at most 0 words
     - 0
     - 0
     - pass
   * - des4
     - des4
     - ``des4_bits``
     - at least 32 bits
     - 48
     - 48
     - pass
   * - des4
     - des4
     - ``des4_wck_setup``
     - at least 40 ps
     - 59
     - 86
     - pass
   * - des4
     - des4
     - ``des4_din_setup``
     - at least 100 ps
     - 198
     - 220
     - pass
   * - des4
     - des4
     - ``des4_din_hold``
     - at least 10 ps
     - 39
     - 22
     - pass
   * - des4
     - des4
     - ``des4_word_clearance``
     - at least 100 ps
     - 109
     - 117
     - pass
   * - des4
     - des4_reset
     - ``pairing_changes``
     - at most 0 releases
     - 0
     - 0
     - pass
   * - des4
     - des4_reset
     - ``pairing_releases``
     - at least 10 releases
     - 10
     - 10
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_range``
     - at least 125 ps
     - 577.0
     - 355.8
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_step``
     - at most 8 ps
     - 5.66
     - 3.62
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_reversals``
     - at most 0 steps
     - 0
     - 0
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_range_fast``
     - at least 250 ps (fast)
     - 577.0
     - 355.8
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_skew``
     - at most 3 ps
     - 2.01
     - 1.02
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_duty``
     - at most 2 %
     - 0.800
     - 0.120
     - pass
   * - channel
     - channel
     - ``channel_loss``
     - 4.9 to 5.1 dB (typical)
     - 5.00
     - 5.00
     - pass
   * - dram model
     - dram
     - ``dram_pu``
     - 30.6 to 37.4 ohm
     - 35.80
     - 32.62
     - pass
   * - dram model
     - dram
     - ``dram_pd``
     - 30.6 to 37.4 ohm
     - 35.37
     - 32.89
     - pass
   * - dram model
     - dram
     - ``dram_odt``
     - 54 to 66 ohm
     - 62.79
     - 58.11
     - pass
   * - dram model
     - dram
     - ``dram_rise``
     - 20 to 40 ps
     - 35.00
     - 34.45
     - pass
   * - dram model
     - dram
     - ``dram_fall``
     - 20 to 40 ps
     - 34.85
     - 28.06
     - pass

The CPU seconds of each run were:

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_fast_passives
     - fast_slow_passives
   * - ser4
     - 98
     - 92
   * - pod_predrv
     - 42
     - 45
   * - legs
     - 25
     - 33
   * - zq_cmp
     - 9
     - 8
   * - zq
     - 231
     - 256
   * - rx_amp
     - 9
     - 9
   * - dqs_rx
     - 21
     - 21
   * - vref_dac
     - 335
     - 348
   * - slicer
     - 99
     - 92
   * - des4
     - 121
     - 120
   * - des4_reset
     - 383
     - 407
   * - dqs_delay
     - 272
     - 287
   * - channel
     - 1
     - 1
   * - dram
     - 16
     - 21

slow_fast_passives misses ``legs_edge_fall``, ``dqs_rx_skew`` and
``dqs_rx_duty``, and fast_slow_passives misses ``zq_range_ends``,
``dqs_rx_duty`` and ``vref_step_full`` (see Misses). Every other row is met at
both, among them those of des4_reset and dqs_delay.

VDD against VDDQ
~~~~~~~~~~~~~~~~

The core supply (``vdd``) and the I/O supply (``vddq``) are crossed at the
typical process, 25 C, rscale 1.0 and cscale 1.0, at the two ends that the
specification allows. Both supplies stand in the header of every run, but
several decks use only one. legs and pod_predrv hang on ``vddq`` alone.
rx_amp, slicer, des4 and des4_reset hang on ``vdd`` alone, because their
inputs are fixed voltages (VrefDQ from 0.28 to 0.75 V, data around 0.45 and
0.55 V) rather than fractions of VDDQ, and dqs_delay feeds ``vdds`` from
``vdd``. Those runs show one supply at its end, not a crossing. The dqs_rx
bench feeds ``vdds`` from ``vdd`` and terminates its idle strobe to ``vddq``.
The channel and the DRAM model are board parts with no ``vdd`` node and were
not run here.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Row
     - Limit
     - vdd_low_vddq_high
     - vdd_high_vddq_low
     - Result
   * - ser4
     - ser4
     - ``ser4_errors``
     - at most 0 bits
     - 0
     - 0
     - pass
   * - ser4
     - ser4
     - ``ser4_bits``
     - at least 64 bits
     - 64
     - 64
     - pass
   * - ser4
     - ser4
     - ``ser4_energy``
     - at most 0.15 pJ (typical)
     - 0.0086
     - 0.0107
     - pass
   * - ser4
     - ser4
     - ``ser4_dcd``
     - at most 2 ps
     - 0.0250
     - 0.259
     - pass
   * - ser4
     - ser4
     - ``ser4_rise_fall``
     - at most 2 ps
     - 0.443
     - 0.359
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_nonoverlap``
     - at least 1 ps
     - 3.88
     - 4.31
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_skew``
     - at most 2 ps
     - 0.140
     - 0.542
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_modes``
     - at most 0 outputs
     - 0
     - 0
     - pass
   * - pod_predrv
     - pod_predrv
     - ``predrv_energy``
     - at most 0.1 pJ (typical)
     - 0.0166
     - 0.0126
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_code0``
     - at least 264 ohm
     - 359.1
     - 391.6
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_code31``
     - at most 216 ohm
     - 142.6
     - 153.5
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_code0``
     - at least 264 ohm
     - 343.4
     - 361.9
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_code31``
     - at most 216 ohm
     - 160.6
     - 165.3
     - pass
   * - pod_leg_pu
     - legs
     - ``pu_leg_step``
     - at most 5 %
     - 3.38
     - 3.20
     - pass
   * - pod_leg_pd
     - legs
     - ``pd_leg_step``
     - at most 5 %
     - 3.10
     - 2.80
     - pass
   * - pod_leg_pu, pod_leg_pd
     - legs
     - ``legs_edge_rise``
     - at most 30 ps
     - 19.44
     - 20.76
     - pass
   * - pod_leg_pu, pod_leg_pd
     - legs
     - ``legs_edge_fall``
     - at most 30 ps
     - 18.99
     - 20.97
     - pass
   * - zq_cmp
     - zq_cmp
     - ``zq_cmp_decisions``
     - at most 0 decisions
     - 0
     - 0
     - pass
   * - zq_cmp, legs
     - zq
     - ``leg_error``
     - at most 10 %
     - 2.05
     - 3.45
     - pass
   * - zq_cmp, legs
     - zq
     - ``leg_error_offset``
     - at most 10 %
     - 3.89
     - 2.39
     - pass
   * - zq_cmp, legs
     - zq
     - ``zq_range_ends``
     - at most 0 searches
     - 0
     - 0
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_gain_low``
     - at least 4
     - 34.38
     - 36.57
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_gain_high``
     - at least 4
     - 16.19
     - 33.61
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_bw_low``
     - at least 4 GHz
     - 6.34
     - 7.26
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_bw_high``
     - at least 4 GHz
     - 7.36
     - 6.55
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_low``
     - 0.4 to 0.55 V
     - 0.468
     - 0.506
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_mid``
     - 0.4 to 0.55 V
     - 0.459
     - 0.490
     - pass
   * - rx_amp
     - rx_amp
     - ``rx_amp_cm_high``
     - 0.4 to 0.55 V
     - 0.459
     - 0.489
     - pass
   * - dqs_rx
     - dqs_rx
     - ``dqs_rx_skew``
     - at most 5 ps
     - 0.253
     - 1.17
     - pass
   * - dqs_rx
     - dqs_rx
     - ``dqs_rx_duty``
     - at most 1 %
     - 0.456
     - 0.927
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_bottom``
     - at most 0.42 V
     - 0.275
     - 0.248
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_top``
     - at least 0.67 V
     - 0.756
     - 0.683
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_step``
     - at most 5 mV
     - 3.95
     - 3.63
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``dac_reversals``
     - at most 0 steps
     - 0
     - 0
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_bottom``
     - at most 0.28 V
     - 0.275
     - 0.248
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_step_full``
     - at most 4 mV
     - 3.95
     - 3.63
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_ripple``
     - at most 1 mV
     - 0.355
     - 0.434
     - pass
   * - vref_dac, vref_boost
     - vref_dac
     - ``vref_boost_top``
     - 0.7 to 0.8 V
     - 0.788
     - 0.712
     - pass
   * - slicer
     - slicer
     - ``slicer_errors``
     - at most 0 decisions
     - 0
     - 0
     - pass
   * - slicer
     - slicer
     - ``slicer_decisions``
     - at least 32 decisions
     - 32
     - 32
     - pass
   * - slicer
     - slicer
     - ``slicer_clk_to_q``
     - at most 125 ps
     - 50.58
     - 45.86
     - pass
   * - des4
     - des4
     - ``des4_word_errors``
     - at most 0 words
     - 0
     - 0
     - pass
   * - des4
     - des4
     - ``des4_bits``
     - at least 32 bits
     - 48
     - 48
     - pass
   * - des4
     - des4
     - ``des4_wck_setup``
     - at least 40 ps
     - 73
     - 79
     - pass
   * - des4
     - des4
     - ``des4_din_setup``
     - at least 100 ps
     - 209
     - 213
     - pass
   * - des4
     - des4
     - ``des4_din_hold``
     - at least 10 ps
     - 31
     - 27
     - pass
   * - des4
     - des4
     - ``des4_word_clearance``
     - at least 100 ps
     - 114
     - 115
     - pass
   * - des4
     - des4_reset
     - ``pairing_changes``
     - at most 0 releases
     - 0
     - 0
     - pass
   * - des4
     - des4_reset
     - ``pairing_releases``
     - at least 10 releases
     - 10
     - 10
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_range``
     - at least 125 ps
     - 485.4
     - 420.3
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_step``
     - at most 8 ps
     - 4.87
     - 4.41
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_reversals``
     - at most 0 steps
     - 0
     - 0
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_range_fast``
     - at least 250 ps (fast)
     - 485.4
     - 420.3
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_skew``
     - at most 3 ps
     - 1.36
     - 1.34
     - pass
   * - dqs_dly
     - dqs_delay
     - ``dqs_duty``
     - at most 2 %
     - 0.400
     - 0.239
     - pass

The CPU seconds of each run were:

.. list-table::
   :header-rows: 1

   * - Bench
     - vdd_low_vddq_high
     - vdd_high_vddq_low
   * - ser4
     - 86
     - 98
   * - pod_predrv
     - 46
     - 42
   * - legs
     - 34
     - 50
   * - zq_cmp
     - 8
     - 8
   * - zq
     - 227
     - 235
   * - rx_amp
     - 10
     - 10
   * - dqs_rx
     - 22
     - 22
   * - vref_dac
     - 318
     - 297
   * - slicer
     - 88
     - 89
   * - des4
     - 109
     - 121
   * - des4_reset
     - 346
     - 350
   * - dqs_delay
     - 256
     - 285

No row is missed at either end. The rows closest to their limits are these:

- ``vref_step_full`` at vdd_low_vddq_high is 3.95 mV against 4 mV, and
  ``vref_boost_top`` is 0.788 V against 0.80 V. The ladder top follows VDDQ
  (0.788 V at VDDQ 0.735 V, 0.712 V at 0.665 V) rather than holding a fixed
  level, and every tap step scales with the top, so these two rows leave the
  least room when VDDQ is high.
- ``dac_top`` at vdd_high_vddq_low is 0.683 V against 0.67 V, and
  ``vref_boost_top`` is 0.712 V against 0.70 V, for the same reason at the
  other end.
- ``dqs_rx_duty`` at vdd_high_vddq_low is 0.927 % against 1 %. It grows with
  VDD (0.456 % at 0.665 V), and VDDQ only sets the idle termination in this
  bench.
- ``vref_bottom`` at vdd_low_vddq_high is 0.275 V against 0.28 V, because
  the bottom tap also scales with the higher ladder top.

The delay line spans 485.4 ps at VDD 0.665 V and 420.3 ps at 0.735 V, with
its largest step 4.87 and 4.41 ps.

VrefDQ on the divider pump
--------------------------

The tables above hold vref_dac on the regulated pump and the 0.348 to 0.959
ladder of commit 63f0445. The divider pump and the 0.361 to 0.995 ladder with
its decoupled output replaced them, so vref_dac and vref_data were run again
at every crossing on commit 942cb21 by ``make crossed`` with
``CROSSED_RUNS`` naming the twelve runs (schematics).

==================== ======== ======== ========= ========= ========= ========= ========== ========= ========
Crossing             bottom_v top_v    step_mv   step_full reversals rating_v  forward_v  deviation settle
==================== ======== ======== ========= ========= ========= ========= ========== ========= ========
limit                0.42 V   0.67 V   5 mV      4 mV      0         0.77 V    0.1 V      3.3 mV    64 ns
slow_cold            0.247    0.680    3.59      **4.13**  0         0.692     0.010      0.71      15.6
fast_hot_low         0.246    0.678    3.43      3.45      0         0.688     0.011      1.27      8.6
slow_fast_passives   0.246    0.677    3.47      3.64      0         0.689     0.009      1.00      11.8
fast_slow_passives   0.274    0.754    3.86      3.86      0         0.766     0.015      1.00      10.7
vdd_low_vddq_high    0.273    0.752    3.86      3.86      0         0.763     0.013      0.73      10.2
vdd_high_vddq_low    0.247    0.681    3.46      3.64      0         0.744     0.010      1.30      11.5
==================== ======== ======== ========= ========= ========= ========= ========== ========= ========

The ladder's largest step over all 128 codes misses the project's 4 mV at
slow_cold (4.13 mV), where the resistors sit 20 % high and the cold devices
make the tree's switches stronger than at the slow corner. The
specification's 5 mV step over 0.42 to 0.67 V holds everywhere, and the step
that missed at fast_slow_passives on the old ladder now holds (3.86 mV). No
pump or DAC device comes within 4 mV of the 0.77 V rating, the nearest being
fast_slow_passives at 0.766 V. Each vref_dac run took 564 to 715 CPU s and
each vref_data run 93 to 135 CPU s, four at a time.

Misses
------

zq at slow_cold
    The bench stops at its sixth comparator run (``decision05``, the first
    swapped trial of the pull-up search at code 16), whose transient operating
    point does not converge at ss and 0 C. Gmin and source stepping both fail.
    With ``clk`` low at time zero the comparator's set and reset inputs are
    both inactive, so its set-reset latch has two stable states and no input
    that picks one. In the first version of this page the same deck
    converged at 100 C, and at 0 C once ``q`` and ``qb`` were given a nodeset
    (either way round), with the same ``out`` at both read times. The bench
    has not been run with that nodeset.

dqs_delay at slow_cold
    Two of the deck's ten transients find no operating point at ss and 0 C:
    the burst at code 127 and the run of coarse row 7 (codes 112 to 127), both
    with ``c4``, ``c5`` and ``c6`` high. In the code 127 burst, gmin stepping
    reports a singular matrix at the foot of a coarse-row load, and source
    stepping fails too. That burst sets the pitch of the row runs, so rows 0
    to 6 step their code while a pulse is still on the fine taps (the deck
    prints that error 11 to 16 times a row), and ``signoff sim`` voids the run
    with no figure. The first version of this page, on an older version of
    the deck, found rows 5 and 7 without an operating point.

legs at slow_fast_passives
    The pad falls in 30.44 ps against the 30 ps of ``legs_edge_fall``. With
    the leg resistors 20 % low, the FinFET fingers carry a larger share of
    each leg's 240 ohm, and the pull-down leg is 341.6 ohm with the pad at
    0.6 V against 220.3 ohm at 0.25 V. The fall starts where the leg is
    weakest, so it is slower.

zq at fast_slow_passives
    The nominal search trims the pull-up to code 3 and the pull-down to
    code 4, near the bottom of the 5-bit range as at the fast corner. A
    planted 36 mV shift on either comparator device moves one of the two
    pull-up searches down by three codes, so four of the eight shifted
    pull-up searches end at code 0 (``zq_range_ends``). The same row is open
    at the locked slow and fast corners, where the legs need more trim range.

vref_dac at fast_slow_passives
    The largest VrefDQ step is 4.14 mV against the 4 mV of
    ``vref_step_full``. The ladder spans 0.275 to 0.757 V, as wide as at the
    fast corner, so the mean step is 3.79 mV and the largest lies 9 % above
    it. The unevenness follows rscale and the span follows the supply, and
    only this crossing combines the wide span with the high resistors.

dqs_rx at slow_fast_passives and fast_slow_passives
    The duty-cycle balance of dqs_rx rests on the offset of its ``conv`` node
    cancelling the slower rise of ``conv`` through the mirror, and that
    difference follows the bias current, which scales as 1/rscale. In a copy
    of the dqs_rx deck with one transient at a common mode of 0.45 V (first
    version of this page), ``conv`` rises (0.2 to 0.45 V) in 21.3 ps and
    falls in 16.9 ps at ss, 100 C and rscale 1.2, but falls in 14.1 ps at
    rscale 0.8, where the receiver draws 80 uA instead of 60 uA. At ff, 0 C
    and rscale 1.2 the rise and fall are 19.0 and 18.7 ps against 16.9 and
    12.2 ps at rscale 0.8, so the same offset overcorrects. In the runs of
    this page the output runs at 52.4 % duty at slow_fast_passives and at
    47.8 % at fast_slow_passives. At slow_fast_passives the data path, whose
    resistor loads shrink with rscale, also speeds up more than the strobe
    path (20.6 against 25.8 ps), which misses ``dqs_rx_skew``. At
    fast_slow_passives the idle strobe output sits at 0.216 V instead of near
    VDD (0.638 V at slow_fast_passives), which no row bounds.
