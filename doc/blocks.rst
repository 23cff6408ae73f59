Blocks
======

Every leaf block of the slice is one hand-written SPICE subcircuit in its own
file under ``circuits/``. The files ``pod_drv.sp``, ``pod_odt.sp``,
``zq_cal.sp`` and ``lodq_slice.sp`` only instantiate leaves and are included
by the benches.

Netlist conventions
-------------------

Devices are ASAP7 ``nmos_lvt`` and ``pmos_lvt`` at L = 20 nm. Their instance
names start with ``n``, because ngspice reaches the kit's BSIM-CMG model
through OSDI, whose instance letter is N. Every device carries the junction
geometry of ``circuits/estimates.spice``::

    nmn_in y a vss vss nmos_lvt l=20n nfin=4 asej={asd(4)} adej={asd(4)} psej={psd(4)} pdej={psd(4)} $ reason for the size

The reason for each size stands beside the device after ``$``. The body of
an n device is ``vss`` and the body of a p device is the supply of its
block.

Every net that a block drives (internal nets and outputs) carries one wire
load, ``c<name> <net> vss {cwire*cscale}``. The parameter ``cwire`` is
0.15 fF and is doubled in the wire-load rerun. Inputs are loaded by the
block that drives them.

Resistors and capacitors are ideal elements scaled by the corner,
``{240*rscale}`` and ``{10f*cscale}``. VDDQ is the corner parameter
``vddq``. No B source, switch, XSPICE gate, ideal delay or controlled source
stands in a block or between blocks.

A device of a matched pair takes its threshold shift from a subcircuit
parameter, ``delvtrand={dvt_<device>}`` with a default of 0, so that a bench
can plant a fixed shift or a mismatch sample on that device alone.

Supplies
--------

========= ===============================================================
Supply    Blocks
========= ===============================================================
vdd       ser4, rx_amp, vref_dac logic, slicer, des4 (DQ path)
vddq      pod_predrv, pod_leg_pu, pod_leg_pd, zq_cmp divider, vref_boost
vdds      ser4, dqs_rx, dqs_dly and dqs_gate of the strobe path
vddqs     pod_predrv and legs of the strobe path
vss       common ground
========= ===============================================================

VDD and VDDQ are equal at every corner (0.665, 0.700 and 0.735 V), so a
VDD-domain signal drives a VDDQ-domain gate without a level shifter.

Timing
------

The unit interval is 125 ps. ``ck_i`` and ``ck_q`` are 4 GHz CMOS clocks
with Q lagging I by 62.5 ps, and each of their edges carries one bit. Write
data leaves on ``ck_i`` and the write strobe on ``ck_q``, so the strobe
edges at the DRAM sit in the middle of the data eye. Read data and strobe
arrive edge-aligned. The delayed strobe clocks the even slicer on its
rising edge and the odd slicer on its falling edge. ``zq_clk`` is the
500 MHz clock of the logic.

Ports
-----

Port order is that of the ``.subckt`` line. Codes are binary with bit 0 the
least significant.

============== ===================================================================
Block          Ports
============== ===================================================================
ser4           ck rst_b d0 d1 d2 d3 txclk dout vdd vss
pod_predrv     din wr_en drv48 pu_a pu_b pd_a pd_b vddq vss
pod_leg_pu     on c0 c1 c2 c3 c4 pad vddq vss
pod_leg_pd     on c0 c1 c2 c3 c4 pad vddq vss
zq_cmp         zq zqi sel swap clk out vdd vddq vss
rx_amp         inp inn en outp outn vdd vss
dqs_rx         inp inn en out vdd vss
vref_boost     clk en top vddq vss
vref_dac       top c0 c1 c2 c3 c4 c5 c6 vref vdd vss
slicer         inp inn clk q qb vdd vss
des4           clk din rst_b wck_in wck_out q0 q1 q2 q3 vdd vss
dqs_dly        in c0 c1 c2 c3 c4 c5 c6 out outb vdd vss
dqs_gate       in inb gate_en rst_b strobe strobe_b closed vdd vss
============== ===================================================================

The levels above carry these ports.

============== ===================================================================
Level          Ports
============== ===================================================================
pod_drv        din wr_en drv48 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vddq vss
pod_odt        en odt120 pu0 pu1 pu2 pu3 pu4 pad vddq vss
zq_cal         en clk sel swap out pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 zq vdd vddq vss
============== ===================================================================

pod_drv is one pod_predrv with seven pull-up and seven pull-down legs on one
pad. pod_odt is one pod_predrv with ``din`` held high and four pull-up legs,
two on ``pu_a`` and two on ``pu_b``, so that ``odt120`` (on ``drv48``)
leaves two legs for 120 ohm. zq_cal holds a pull-up replica leg on the
``zq`` pad, a second pull-up replica and a pull-down replica meeting at the
internal node ``zqi``, and zq_cmp. Its replicas conduct only while ``en``
is high and take the trial codes, never the live ones.

ser4
    Divides ``ck`` by two into ``txclk`` (2 GHz). The logic launches
    ``d0`` to ``d3`` on the rising edge of ``txclk`` and ``d0`` leaves
    first on ``dout``, one bit on each edge of ``ck``. While ``rst_b`` is
    low the divider is held, and its release is retimed on ``ck``, so
    every slice of a byte that sees the same release starts on the same
    edge.

pod_predrv
    With ``wr_en`` high, ``pu_a`` and ``pu_b`` follow ``din`` and
    ``pd_a`` and ``pd_b`` follow its complement. ``pu_a`` and ``pd_a``
    drive five legs each and ``pu_b`` and ``pd_b`` two, and the ``_b``
    outputs stay low while ``drv48`` is high. All outputs are low while
    ``wr_en`` is low.

pod_leg_pu, pod_leg_pd
    One 240 ohm leg to ``vddq`` or ``vss``: an ideal resistor in series
    with FinFET fingers that conduct while ``on`` is high, trimmed by the
    5-bit code ``c``. A higher code gives a lower resistance.

zq_cmp
    A clocked comparator of the selected node (``zq`` while ``sel`` is low,
    ``zqi`` while it is high) against a resistive VDDQ/2 divider. ``swap``
    exchanges the comparator inputs through transistor switches and undoes
    the exchange at the output, so ``out`` is high when the selected node
    is above VDDQ/2 in both settings, and the comparator offset enters the
    two results with opposite signs. ``out`` is valid after a rising edge
    of ``clk`` and holds until the next.

rx_amp
    Differential amplifier of the DQ pad (``inp``) against VrefDQ
    (``inn``), enabled by ``en``. ``outp`` is above ``outn`` when
    ``inp`` is above ``inn``. It drives both slicers.

dqs_rx
    A copy of the input stage of rx_amp with a CMOS output, ``out`` high
    when ``inp`` (DQS_t) is above ``inn`` (DQS_c).

vref_boost
    A charge pump clocked by ``clk`` that lifts ``top`` about 3 % above
    VDDQ while ``en`` is high, and holds it at VDDQ while ``en`` is low.
    Two halves in antiphase each swing a flying capacitor's plate by VDDQ,
    and a divider capacitor lets the flying node follow by only about
    3.5 % of it. No node of the pump can therefore rise more than about
    3.5 % above VDDQ, which keeps every device within its 0.77 V rating at
    fast.
    The lift is not regulated and follows VDDQ.

vref_dac
    A resistor ladder from ``top`` to ``vss`` whose tap, chosen by the
    7-bit code ``c``, drives ``vref``. A higher code gives a higher
    ``vref``. Tap k sits at (72.4 + k)/200.48 of ``top``, and ``vref``
    carries 40 fF of decoupling, so that the data at rx_amp's input moves
    it by well under a step and a code step from 0 to 127 or back settles
    to half a step within the VrefDQ search's dwell of 64 ns.

slicer
    StrongARM comparator with a set-reset latch. At a rising edge of
    ``clk`` it decides ``q`` high when ``inp`` is above ``inn``, and
    holds ``q`` and ``qb`` until the next decision.

des4
    1:4 deserialiser of ``din``, shifted on the rising edge of ``clk``.
    Its divider makes the 1 GHz word clock ``wck_out``, and the word
    ``q0`` (earliest bit) to ``q3`` is loaded on ``wck_in``. The even
    instance runs its divider, released by ``rst_b`` through a
    synchroniser on ``clk``, and feeds its own ``wck_in``. The odd
    instance holds ``rst_b`` low and takes its word clock from the even
    one, so even and odd words always pair the same way.

dqs_dly
    A buffer chain with thermometer-switched capacitive loads. The code
    ``c`` adds delay from ``in`` to ``out``, and ``outb`` is the
    complement of ``out`` with the same delay.

dqs_gate
    Strobe gate between dqs_dly and the slicer clocks. It passes whole
    bursts of eight strobe periods while ``gate_en`` is taken, and holds
    ``strobe`` low and ``strobe_b`` high while closed. Strobe gate,
    section Rule, gives its rule.

Bench models
------------

The channel and the DRAM model are board parts in ``benches/``. The
channel's elements follow no corner. The DRAM model's leg and termination
resistors are fixed, but its transistors take the corner's process and
temperature, its supplies sit at the corner's VDDQ and its wire loads follow
cscale, so the DRAM end moves with the controller's corner. A real DRAM
would not, and no run here crosses the two.

============== ===================================================================
Model          Ports
============== ===================================================================
channel        near far vss
dram           dq dqs_t dqs_c d s_t s_c oe odt vddq_dram vddqs_dram vss
============== ===================================================================

channel
    One DQ or DQS line from the controller pad (``near``) to the DRAM pad
    (``far``), with 200 fF at each end. Its loss is 5.0 dB at 4 GHz
    between 50 ohm ports and its delay about 210 ps.

dram
    Three identical lines. A high CMOS level on ``d``, ``s_t`` or ``s_c``
    drives its pad high through a 34 ohm leg while ``oe`` is high (reads),
    and ``odt`` switches a 60 ohm termination on each pad (writes). The DQ
    line hangs on ``vddq_dram`` and the strobe lines on ``vddqs_dram``, so
    that the strobe share is charged apart. Each pad edge is about 30 ps.
