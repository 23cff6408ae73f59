Channel and DRAM model failures
===============================

- In the first channel cut each cell was a plain lossless line with the skin
  and dielectric networks hung on it. At typical in the channel bench set-up,
  1.7 dB of dielectric loss moved the group delay at 4 GHz from 225.6 to
  236.6 ps, because the branch capacitors add to the line's own capacitance.
  At the final loss setting such a board cell has a Bloch impedance of
  37.7 ohm at 4 GHz instead of 40 ohm. Each cell's line now gives up the
  inductance and capacitance that the two networks add at 4 GHz, which puts
  the board cell at 40.1 ohm and 21.7 ps at 4 GHz.

- The first DRAM predriver had 40 fins in each device of its last stage. The
  dram bench at typical gave pad edges of 9.5 ps rising and 13.5 ps falling.
  With a single size for both devices, no size gave 30 ps on both edges,
  because the rising pad edge follows the last stage's nmos and the falling
  edge its pmos. The last stage is now 14 nmos fins and 30 pmos fins.

- The first DRAM legs used 1300 pmos and 960 nmos fins with a 27 ohm
  resistor. The dram bench gave a pull-up of 32.7 ohm at typical, 35.8 ohm at
  slow and 31.2 ohm at fast, so the transistor share of about 6 ohm moved the
  leg by 14 % over corners. The legs now have 1800 and 1300 fins, about
  4 ohm, and 29.6 ohm resistors, which give 33.7, 35.8 and 32.6 ohm.
