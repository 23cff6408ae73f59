pod_leg_pu and pod_leg_pd design failures
=========================================

- The first cut sized each finger gate driver at a fanout of eight. The legs
  bench at typical gave a 20 to 80 % pad edge of 9 ps rise and 9.4 ps fall
  for seven legs each way, against an aim of 20 to 30 ps. The fingers
  conduct over only the middle of the gate swing, so the pad edge is about
  half the gate edge. Every drive device was cut to one fin.

- With one-fin drive devices but two-fin devices in the turn-on stacks of
  the base and largest trim gates, the legs bench gave 15 ps rise and 17 ps
  fall at typical and 13 ps and 16 ps at fast. The stacks were cut to one
  fin, which turns the fingers on more slowly than off. The bench then gave
  20 ps both ways at typical, 25 ps and 27 ps at slow and 19 ps and 18 ps at
  fast.

- A step of 3 % near 240 ohm at every corner is out of reach with 32
  linear trim codes that must bracket 240 ohm by 10 % at both ends. The fast
  corner needs code 0 above 264 ohm with the resistor at 0.8 of nominal, and
  the slow corner needs code 31 below 216 ohm with the resistor at 1.2 and
  fingers about 1.7 (nmos) and 2.0 (pmos) times weaker. Even ideal linear
  fingers leave a step of about 3.3 % near 240 ohm at fast. A sizing sweep
  of the device curves at the three corners gave, as the least reachable, a
  largest step of about 4.3 % (nmos) and 5.5 % (pmos) among the codes within
  10 % of 240 ohm at fast. With 95 ohm of resistor and a unit of 2 fins, the
  pull-down on the legs bench at fast steps 4.5 % across 240 ohm and 5.8 %
  at most within 10 % of it.

- The first pull-up sizing from that sweep took 90 ohm of resistor and a
  unit of 3 fins, for better linearity. The sweep gave a step across 240 ohm
  of 5.3 to 5.9 % at fast, so the step row of 5 % would fail. A unit of 2
  fins brackets 240 ohm only with the resistor cut to about 45 ohm. The legs
  bench at fast then gives 4.8 % across 240 ohm and 6.0 % at most within
  10 % of it. At typical the leg reads 1.13 times its VDDQ/2 value with the
  pad at 250 mV and 0.78 times at 600 mV.
