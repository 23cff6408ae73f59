Characterisation
================

- With the wire loads doubled (circuits/estimates_wires.spice), the model and
  lane benches at slow stopped in characterisation with "a txd change at
  1300 ps is not clear of the txclk falls". The transmit deck changed txd at
  fixed times, 1.3 and 1.8 ns, and needs each change at least 60 ps from a
  txclk fall, where the serialiser captures its word. The extra load moved
  the first fall after 1.3 ns from 1219 ps to 1245.5 ps, 54.5 ps before the
  change (char_transmit of the CI run of commit dc92210 and of the wire-load
  run, schematics). The deck now runs once more with both changes half a
  txclk period later whenever a fall lies within the guard. A change then
  sits at least 190 ps from every fall. Where the first run is clear, the
  figures are those of the one run as before.
