Offset bench
============

The ``offset`` bench measures the input-referred offset of rx_amp and the
slicer together, before trim, with a threshold mismatch drawn on every device
of each matched pair. It is a command bench (``python3 -m lodq.offset``) on
the cells rx_amp and slicer, and it runs at every corner. It takes the corner
header and the cells from signoff, like the other command benches, and works
in the run folder.

Circuit
-------

Each seed gets the read path of the slice as its own instance. rx_amp takes
DQ on ``inp`` and VrefDQ on ``inn``, each behind 200 ohm, with ``rx_en`` high.
Its outputs drive the even slicer, which is measured, and the odd slicer,
which carries no mismatch and is present as the load. Both slicers and rx_amp
run from ``vdd``. The strobe pair is a 4 GHz clock with 18 ps edges, as in the
block benches, behind 200 ohm at each slicer. ``strobe_b`` is held low until
the first falling edge of ``strobe``, so that both slicers are in reset at the
operating point. After that the two are complementary.

The input common level is the lane's VrefDQ, the centre of the read eye of
the DRAM's 34 ohm driver against the 60 ohm termination to VDDQ:

.. math::

   V_\mathrm{ref} = \frac{V_\mathrm{DDQ}}{2} \left(1 + \frac{34}{94}\right)

This gives 0.4766 V at typical, 0.4528 V at slow and 0.5005 V at fast. DQ is
held at VrefDQ plus the differential input under test.

Mismatch
--------

The specification gives 12 mV sigma of threshold offset per matched pair.
Every device of a pair therefore gets its own ``delvtrand`` from a normal
distribution of 8.5 mV sigma. Seeds 1 to 100 are used. For each seed,
``numpy.random.default_rng(seed)`` draws 16 values in the order of the table below, rx_amp first. The values
reach the devices through the ``dvt_*`` parameters of the two subcircuits, and
the bench stops if the netlist declares any other set of them.

======== ================ ======================== ==============================
Block    Pair             Devices                  Parameters
======== ================ ======================== ==============================
rx_amp   n-path input     ``na_p``, ``na_n``       ``dvt_na_p``, ``dvt_na_n``
rx_amp   p-path input     ``npa_p``, ``npa_n``     ``dvt_npa_p``, ``dvt_npa_n``
rx_amp   n-path second    ``nbn_p``, ``nbn_n``     ``dvt_nbn_p``, ``dvt_nbn_n``
rx_amp   p-path second    ``nbp_p``, ``nbp_n``     ``dvt_nbp_p``, ``dvt_nbp_n``
rx_amp   output           ``nc_p``, ``nc_n``       ``dvt_nc_p``, ``dvt_nc_n``
slicer   input            ``nin_p``, ``nin_n``     ``dvt_nin_p``, ``dvt_nin_n``
slicer   n cross pair     ``nxn_p``, ``nxn_n``     ``dvt_nxn_p``, ``dvt_nxn_n``
slicer   p cross pair     ``nxp_p``, ``nxp_n``     ``dvt_nxp_p``, ``dvt_nxp_n``
======== ================ ======================== ==============================

Measurement
-----------

The offset of a seed is the differential input (DQ minus VrefDQ) at which the
measured slicer's ``q`` turns from low to high. It is found by bisection
between -100 and +100 mV in 9 steps, which leaves an interval of 0.39 mV, and
the middle of the last interval is reported. A step is one short transient
with the input held. The strobe rises at 30 ps and 280 ps, and ``q - qb`` is
read 220 ps after each edge. Every read must be beyond 0.8 VDD in magnitude,
and the last one is the decision.

The 100 seeds are split into two decks of 50 instances that run side by side,
one ngspice process each, and every step writes both decks again with the
new levels. The bench fails, and prints no figure, when an ngspice run stops
with an error or without its end marker, when a saved output is missing or
garbled, when a decision has not settled, or when a seed keeps one decision
over the whole search, which puts its offset outside the bounds.

The bench prints these figures. The offset of each seed and its 16 draws go
to ``offset.csv`` in the run folder.

===================== ========================================================
Figure                Meaning
===================== ========================================================
``offset_3sigma_mv``  magnitude of the mean plus three sample sigmas, the row
``offset_mean_mv``    mean offset of the seeds
``offset_sigma_mv``   sample sigma of the seeds
``seeds``             seeds measured, 100
``cpu_seconds``       CPU time of the bench and its ngspice runs
===================== ========================================================

The sigma of 100 seeds has a standard error of about 7 %, and the figure of a
fixed seed set can differ from the population's by a few millivolts.

Results
-------

Every figure below is from the schematics, by ``signoff sim
signoff/lodq.toml offset --corner X`` at the named corner, one corner at a
time on a machine of 8 cores shared with other work. The row is met at
every corner.

=========================== ======== ======== ======== ========
Figure                      Limit    Typical  Slow     Fast
=========================== ======== ======== ======== ========
Offset at 3 sigma           45 mV    36.03 mV 36.30 mV 35.77 mV
Mean offset                          0.94 mV  1.15 mV  0.91 mV
Sigma                                11.70 mV 11.72 mV 11.62 mV
Most negative seed                   -43.2 mV -40.8 mV -43.2 mV
Most positive seed                   25.6 mV  26.8 mV  24.8 mV
CPU seconds                          614      596      624
=========================== ======== ======== ======== ========

The offset is linear in the draws. A least-squares fit of the 100 offsets in
each run's ``offset.csv`` on their 16 draws leaves a residual of 0.12 mV (typical), 0.25 mV
(slow) and 0.11 mV (fast), inside the bisection step, and an intercept below
0.1 mV. The circuit adds no systematic offset of its own. The fitted
sensitivities give each pair's share of the sigma at 8.5 mV per device:

==================== ======== ======== ========
Pair                 Typical  Slow     Fast
==================== ======== ======== ========
rx_amp n-path input  11.97 mV 11.70 mV 12.02 mV
rx_amp n-path second 3.98 mV  4.86 mV  3.55 mV
rx_amp output        1.16 mV  1.76 mV  0.94 mV
slicer input         0.31 mV  0.59 mV  0.23 mV
every other pair     0.12 mV  0.34 mV  0.12 mV
sum in quadrature    12.67 mV 12.81 mV 12.57 mV
==================== ======== ======== ========

The n-path input pair of rx_amp carries the offset almost alone, because at
VrefDQ near 0.48 V the p path is off and the amplifier's gain divides every
later pair. The slicer adds less than 1 mV of sigma. The seeds' sample sigma
lies about 8 % below the fitted sum at every corner. The same 100 draws serve
every corner, and for the dominant pair their difference has a sample sigma of
11.40 mV against the 12.02 mV of the distribution.
