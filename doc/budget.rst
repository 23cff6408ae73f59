Energy and timing budget
========================

``python3 -m lodq.budget RUNFOLDER`` adds up the energy per bit at typical
and the read timing at slow from the figures that a sign-off run prints,
and sets each line beside its budget in the LODQ architecture (section
Budgets). ``RUNFOLDER`` is a signoff spec folder such as
``build/signoff/lodq/spec``. Every line names the file and figure that it
came from, and is marked as one of the following:

=========== ===============================================================
Kind        Meaning
=========== ===============================================================
measured    a figure printed by the lane on transistors
block bench a figure printed by a block bench on transistors
derived     a difference or sum of printed figures, as its source shows
stated      a constant of the architecture's budget, not simulated here
=========== ===============================================================

A missing run folder, file or figure, a figure printed twice and a line that
does not parse all end the script with an error and exit code 1.

Inputs
------

================================ ==========================================
File in the run folder           Figures
================================ ==========================================
``lane/typical/command.log``     ``write_energy_pj``, ``read_energy_pj`` and
                                 each supply's share
                                 (``write_energy_vddq_pj``,
                                 ``read_energy_vdd_pj`` and so on)
``ser4/typical/run.log``         ``energy_pj``
``pod_predrv/typical/run.log``   ``energy_pj``
``lane/slow/command.log``        ``pad_eye_width_ui``, ``read_margin_ps``
``lane/slow/lodq_model.params``  ``corner_vdd``,
                                 ``strobe_vdd_ps_per_pct``,
                                 ``strobe_temp_ps_per_10c``
``dqs_delay/slow/run.log``       ``step_ps`` (largest step)
================================ ==========================================

The tracking period and the drift rates come from ``lodq/model.py``
(``REAL_PERIOD_S``, ``SUPPLY_RATE_V_PER_S``, ``TEMP_RATE_C_PER_S``).

The lane prints each supply's energy per bit over the 127 compared bits,
with ``vdds``, ``vddqs`` and ``vddqs_dram`` at one eighth. These shares must
add up to the printed total within 1e-5 pJ, or the script fails.

Energy per bit
--------------

On writes, the serialiser and the predriver with its leg gates come from
their block benches, because the lane draws both from supplies that other
blocks share. The termination line is then the DRAM's DQ termination supply
plus the controller's ``vddq`` share, less the pod_predrv figure. The rest
of ``vdd`` is the lane's ``vdd`` share less the ser4 figure, and holds the
idle receive blocks and the register loads. Note that the pod_predrv bench
drives its own leg code and pad load, not the lane's codes and channel, so
the split between switching and termination is an estimate, while the
total is exact.

On reads, ``vddq`` feeds the termination legs and also the vref_boost pump
and the ladder above vref_dac, so the termination line holds vref_boost.
The ``vdd`` line holds rx_amp, the vref_dac decoder, both slicers, both
des4 and the DQ serialiser, whose clocks keep running during reads.

The figures below come from the schematics. They are what the script
printed at the end of the CI run of commit 7d0e910 (``.ci/run`` on a fresh
clone, ``build/signoff/lodq/spec``), where the lane printed each supply's
share itself. Every figure is the one that the shares recomputed from the
saved waveforms of the CI run of commit dc92210 had given.

========================================= ====== ====== ===========
Write, typical                            pJ     Budget Kind
========================================= ====== ====== ===========
serialiser (ser4)                         0.0096        block bench
predriver and leg gates (pod_predrv)      0.0144        block bench
rest of ``vdd``                           0.0003        derived
serialiser, predriver and leg gates       0.0243 0.25   derived
termination current, 34 ohm into 60 ohm   0.3329 0.32   derived
one eighth of the strobe path             0.0781 0.17   measured
total                                     0.4352 0.74   measured
========================================= ====== ====== ===========

========================================= ====== ====== ===========
Read, typical                             pJ     Budget Kind
========================================= ====== ====== ===========
termination current, with vref_boost      0.3566 0.32   measured
rx_amp, vref_dac, slicers, des4           0.0300 0.15   measured
one eighth of the strobe path             0.1503 0.17   measured
total                                     0.5368 0.64   measured
========================================= ====== ====== ===========

Both totals are within the specification's 1.2 pJ and its 0.9 pJ stretch.
The termination lines exceed their 0.32 pJ budget by 0.013 pJ (write) and
0.037 pJ (read), and the receive blocks and the strobe path stay below
theirs.

================ ====== ====== ================================
Supply           Write  Read   Share
================ ====== ====== ================================
``vdd``          0.0099 0.0300 whole
``vddq``         0.0567 0.3566 whole
``vddq_dram``    0.2906        whole
``vdds``         0.0019 0.0083 one eighth
``vddqs``        0.0102 0.0991 one eighth
``vddqs_dram``   0.0659 0.0429 one eighth
total            0.4352 0.5368
================ ====== ====== ================================

Read timing
-----------

The timing budget is kept per side of the sampling point at the slow
corner. The pad eye, less the amplifier's closure and the slicer aperture,
is halved. One whole delay step is then taken for tracking's dead band,
with the strobe receiver's offset and the strobe's drift between two
trackings. The drift is worked out with the supply falling and the
temperature rising at once, at the rates in ``lodq/model.py`` over one
tracking period, and with the coefficients' magnitudes, because both
directions slow the strobe.

The lane's sampling margin at the slicer input already contains the pad
eye, the amplifier and the trained delay code. It contains no mismatch and
no drift, so the last line takes half the aperture, a whole step, the
offset and the drift from it.

The figures below come from the same CI run of commit 7d0e910
(schematics), the drift coefficients from the slow lane's characterisation.

=================================================== ====== ====== ========
Term at slow, ps a side                             Run    Budget Kind
=================================================== ====== ====== ========
pad eye width (0.744 UI, lane)                      93.00  75.0   measured
amplifier                                           -15.00 -15.0  stated
slicer aperture                                     -10.00 -10.0  stated
each side, half the above                           34.00  25.0   derived
one delay step (dqs_delay)                          -6.99  -8.0   measured
strobe offset, 36 mV at 7.6 mV/ps                   -4.74  -4.7   stated
strobe drift between trackings                      -5.44  -4.0   derived
left each side                                      16.83  8.3    derived
sampling margin at the slicer input (lane)          42.06         measured
the margin less aperture, step, offset and drift    19.88         derived
=================================================== ====== ====== ========

The drift at slow exceeds its 4 ps budget. The slow lane's parameters give
-11.9 ps per percent of VDD and 4.3 ps per 10 C, and 3 mV in 0.2 s is 0.45 %
of 0.665 V, so the supply alone moves the strobe by 5.4 ps. The wider pad
eye and the smaller step leave 16.8 ps a side all the same.
