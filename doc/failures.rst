Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that showed them; all are schematic simulations unless stated.

Power stage
-----------

MP2 well stalled the simulator
  The first power stage gave MP2 its own well at max(VAC, VOUTP2) through cross-coupled
  PMOS. Between VOUTP2 - |Vth| and VOUTP2 + |Vth| neither body device conducts, so the well
  floated through every MP2 turn-on and the whole-rectifier run stopped with a timestep too
  small on MP2's body node (steady, tt, 0.6 us). MP2 now shares MP1's well, max(VAC, VOUTP1),
  which never forward-biases MP2's junctions. The body effect costs MP2 about 15 % of its
  on-resistance at 3.3 V of drive.

Floating well before the junction capacitance was drawn
  The dynamic well node had no capacitance to the substrate and stalled the first run at
  0.9 us. The n-well to substrate junction (kit diode ps2dn, 42000 um2) is now in the power
  stage, as it is in silicon.

Freewheel path
--------------

Zero-crossing detector too slow on its rising edge
  The first zcd (20 um input pair at L = 1 um, 40 uA tail, 10 um mirror at L = 1 um) took
  4.1 to 4.5 ns from a rising VAC crossing to ZP (zcd_ramp, ss -20 C to ss 85 C), because
  the mirror pole slowed the first stage. With 80 uA, L = 0.5 um inputs and a 6 um mirror it
  takes 2.5 to 2.9 ns.

Overvoltage detector at the wrong level
  Four diode-connected PMOS at w = 1, l = 2 never tripped below 6.2 V. Three at w = 4, l = 1
  tripped at 4.38 V at ss 85 C, under the 4.44 V that the rails reach at their high taps, so
  MOX would have closed in normal operation. Three at w = 1, l = 1 trip between 4.94 and
  5.54 V over the four corners (ovp_dc).

Simulation
----------

SPARSE solver doubled the run time
  A 2 us slice of steady took 126 s with ngspice's default SPARSE solver, 26 s of it in
  factorisation. With KLU (``.options klu``) the same slice took 53 s.

Co-simulation module not found
  A hand run of the deck loaded no Icarus module (mismatched input counts 15/0) because
  ngspice lowers the case of a ``sim_args`` path and cannot open an absolute one here. The
  compiled module is linked into the run folder and named relative to it.
