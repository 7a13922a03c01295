Behavioural model
=================

The model (``model/stage.py``) is the tank calculation of ``model/tank.py`` with a power stage
built from block simulations. The TX, the link and the receive tank are integrated exactly
between switching events (matrix exponential, 1024 steps a period), the sequencer is the
calculation's twin of ``rtl/sequencer.sv``, and each switch, comparator and output comparator
takes its figures from decks that the model bench (``benches/model.py``) runs at the same
corner through the project's header and netlist. Nothing in the model is typed in from an
earlier run.

Power stage
-----------

Each of MP1, MP2, MN1, MN2 and MOX is a resistance while its gate is on, in both directions:

.. math::

   i_k = \frac{V_{AC} - V_{OUT,k}}{R_{on,k}(V_{GS,k})}

with the gate drive that the circuit gives it. Every driver swings between VOUTN1 and VOUTP1,
so the drive is 4.4 V for MP1 and MN1, 3.3 V for MP2 (source on VOUTP2), 4.0 V for MN2
(source on VSTO) and 2.2 V for MOX (source on GND). The passive paths (the PMOS channels
with their gates on VOUTP1, the NMOS bodies and MN2's channel) are those of the tank
calculation (Phase sequencer and tank rules, Tank calculation), with their fixed clamp
voltages and 2 ohm.

An armed comparator decides from its input :math:`u`, the voltage across its switch in the
direction of the edge (VAC past the output to turn on, back through it to turn off). It
integrates the input past a threshold and acts a fixed time after the integral reaches a
charge:

.. math::

   \int_{t_\theta}^{t} \left(u(\tau) - \theta\right) d\tau = Q_c,
   \qquad t_{edge} = t + t_0

where :math:`t_\theta` is the last time :math:`u` rose through :math:`\theta`. For a step of
overdrive :math:`u` this is the usual delay against overdrive,
:math:`t_d = t_0 + Q_c / (u - \theta)`, and for a ramp :math:`u = a t` through zero it is

.. math::

   t_d = \frac{\theta}{a} + \sqrt{\frac{2 Q_c}{a}} + t_0 .

The turn-on law is one per comparator. The turn-off law is one per comparator and
compensation branch, the branch being the action of the preceding half of the other
polarity, as the sequencer selects it. A negative turn-off threshold is an early offset: the
switch is released while its current still flows forward. Whatever current flows backward
between the reversal and the gate edge is reverse charge and is counted, with its loss,
apart from the forward conduction. A comparator turns its switch on once a half.

MOX closes at the crossing that starts a freewheel half, late by the crossing detector's delay,
and opens at the crossing that ends it, as in the tank calculation.

Controller power
----------------

.. math::

   P_{ctrl} = P_{standing} + \frac{1}{T}\left(\sum_{k \ne MOX} n_k E_{cycle,k}
              + n_{MOX} Q_{g,MOX} (V_{OUTP1} - V_{OUTN1})\right)

:math:`P_{standing}` is the rectifier's own draw from its outputs, VDD, VREF and IBIAS with every
switch off and VAC swinging 1 V either side of GND at the carrier, so that the zero-crossing
detector switches as in operation. :math:`E_{cycle,k}` is the energy that comparator
:math:`k`'s own rails give for one turn-on and turn-off of its switch (driver, gate charge and
shoot-through), :math:`n_k` the turn-ons in the window :math:`T`, and MOX, whose driver is not
characterised here, costs its gate charge across the driver rails. The extra draw of an armed
comparator over a disarmed one is not separated and is left out. Efficiency is taken as in the
steady bench, output power over the power into the tank plus the controller's power, each
corrected for the energy stored in the coil, the tank capacitor and the output capacitors.

Regulation
----------

Each output's request is set below its BELOW threshold and cleared above its ABOVE threshold,
both taken from the output comparators and dividers on a slow ramp (the mismatch bench's
deck), and the output starts at the mean of ``model/regulation.py``.

Parameters
----------

=====================================  ===========================================================
parameter                              block simulation (deck written by ``benches/model.py``)
=====================================  ===========================================================
R_on of MP1, MP2, MN1, MN2, MOX        switches: five pstage copies, each with one gate ramped
                                       from 2.3 V below its source to 4.6 V past it in 690 ns,
                                       drain held 50 mV past its output; R = 50 mV / I
Q_g of each switch                     switches: gate current integrated from the off level to
                                       the on level
turn-on law (t0, theta, Q_c)           cmp_brN: adiode_p on MP1 and MP2, adiode_n on MN1 and MN2,
                                       each with its switch, gate bus and output rail; VAC ramps
                                       through the output at 0.03 to 0.24 V/ns
turn-off law, each branch              cmp_brN: VAC ramps back through the output at 5 to 40 mV/ns
                                       with branch N selected; four runs a branch
comparator noise                       noise: ``.noise`` of adiode_p and adiode_n armed, input at
                                       the output rail, at the sensing pair's drain (node x)
BELOW and ABOVE thresholds             mismatch: every ocmp and odiv ramped through its window
P_standing                             idle: the rectifier with its outputs, VDD, VREF and IBIAS
                                       from sources, VAC a 1 V sine at the carrier and the
                                       sequencer's outputs low
E_cycle of each comparator             cmp_brN: energy from the comparator's own rails over the
                                       ramps, less their resting draw, median of 16 runs
TX amplitude                           ``benches/tx.inc``, as in the whole-circuit benches
=====================================  ===========================================================

The delay laws are fitted by least squares on the ramp form above, which is linear in
:math:`\theta`, :math:`\sqrt{2Q_c}` and :math:`t_0`. The bench prints the worst distance of a
measured delay from its law (``law_miss_ns``).

The comparator noise is an estimate. ngspice's devices are silent in transient, so the noise
comes from ``.noise`` at a DC point, and it is referred to the input through the gain at the
lowest frequency while the output noise is integrated from 1 kHz to 10 GHz. The enable foot and
the branch switches of each comparator are fully-on nfet_g5v0d10v5, which the kit gives a
negative thermal noise, so the figure can read low. The switches are left out of the noise
deck for the same reason, and KLU is not used, since it breaks ``.noise``. The model turns the
noise into a turn-off jitter (noise over the input slope) for reference only, and efficiency
does not depend on it.

The dwell parameter (``Parameters.dwell``) belongs to the tank calculation's dwell rule. The
circuit has no dwell one-shot, since the sequencer keeps whole freewheel runs, so the parameter
is unused.

Output comparators and the crossing detector
--------------------------------------------

The sequencer sees each output through its output comparator, which takes about 50 ns for
10 mV of overdrive, two thirds of a half period. The model therefore decides each crossing on
the outputs as they were one comparator delay earlier. MOX closes one crossing-detector delay
after the crossing (zero-crossing detector and oxdrv, about 3 ns) and opens at the crossing
that ends its run.

================================  ===============================================================
parameter                         block simulation
================================  ===============================================================
output comparator delay           ocmp: two ocmp on 100 kohm taps stepped 10 mV past the other
                                  input at the common modes of VREF and GND, mean of four edges
crossing-to-MOX delay             zcd: zcd and two oxdrv, VAC a 2.5 V sine through 50 ohm, MOX's
                                  gate edge after the second crossing of each kind, mean of two
================================  ===============================================================

Comparison with the transistors
-------------------------------

The model bench runs the steady deck itself, through the same header and netlist and with the
extracted adiode_p, and takes its efficiency with the steady bench's own functions on the steady
bench's window. The model is compared on the same conditions: the deck's precharge, its 9 us
and the same window rule (``eff_model_pct``, also printed as ``model_window_eff_pct``). It also
prints its average over 60 us after 5 us of settling at the corner's TX drive
(``model_longrun_eff_pct``), the figure that a long record reads.

A window of about 5 us holds one or two regulation cycles of each output, so where it falls
decides how many freewheel runs it holds. On the model the efficiency of 5 us windows spread
with a standard deviation of 2 to 3 points about the long-run figure (60 us at slow_cold,
fast_cold and slow_hot).

The figures below are from the CI run of this release (``.ci/run`` in a clean clone; extracted
adiode_p, the rest schematic). The agreement row compares the window columns.

=========  ===========  ==============  ============  ==================  ================
corner     transistors  model, window   model, 60 us  window error, pts   60 us error, pts
=========  ===========  ==============  ============  ==================  ================
tt         74.35        76.30           75.54         1.95                1.19
slow_cold  78.15        79.55           78.18         1.40                0.03
slow_hot   71.51        72.38           71.89         0.87                0.38
fast_cold  71.64        75.46           74.38         3.82                2.74
=========  ===========  ==============  ============  ==================  ================

At fast_cold the model reads 3.8 points above the transistors on the window, which misses the
agreement row (open items). Over 60 us the model puts 3.74 mW into MOX at fast_cold against the
4.46 mW of the transistors' window; the rest of the difference is not traced.

The model's reverse charge over 60 us (11.8 % at tt, 104.8 % at slow_cold, 2.5 % at slow_hot,
4.4 % at fast_cold) is far above the steady deck's on transistors (2.61, 3.10, 1.57 and
0.88 %, each turn-off from its current's first reversal, same CI run). Its worst shares are
halves with little forward charge. The turn-off laws are fitted on VAC ramps of 5 to 40 mV/ns
through the output, while near turn-off the model's overdrive is the switch current times its
on-resistance, which falls at about 4 to 11 mV/ns, at or under the slowest fitted ramp: the
law's square-root term is extrapolated there and grows. A half that turns on near its peak is
outside the fitted ramps altogether. The model therefore overstates the reverse charge, but not its loss,
which is 0.005 to 0.015 mW against 8 to 14 mW of conduction over 60 us, so the loss split that
steers the efficiency attempts is not moved by it. Fitting the turn-off laws on the tank's own
current shape is the next step.

The bench took 438 to 607 s of CPU a corner in the last CI run (337 to 504 s of it the steady deck),
within the plan's 10 CPU-minutes.

Planted fault
-------------

The fault ``driver_pull_up_width`` (``tests/faults/driver_pull_up_width.patch``, a [[fault]] of
``signoff/rectifier.toml`` on the turn_on_n row) draws the pull-up of adiode_n's output stage at
a tenth of its width. On the adiode_n bench at tt it moves MN1's turn-on from 2.25 to 3.97 ns
(``signoff sim signoff/rectifier.toml adiode_n --corner tt`` on a patched copy, schematic). In
the model it moves the fixed part of the turn-on laws, with the turn-off laws and the switches
unchanged. The figures below are from one run of the model's characterisation by hand
(``benches/model.py --no-transistors`` with the tt header and the bench's netlist, adiode_n
patched, extracted adiode_p) against the model bench's own run at tt.

=================================  ============  ============
model parameter at tt              as drawn      fault
=================================  ============  ============
MN1 turn-on, fixed part            1.09 ns       2.79 ns
MN2 turn-on, fixed part            1.05 ns       2.35 ns
MN1 turn-on threshold              13.7 mV       6.5 mV
MN1 turn-off, branch 0, fixed      2.85 ns       2.73 ns
MN1 switching cycle energy         0.273 nJ      0.255 nJ
model efficiency                   62.96 %       64.68 %
=================================  ============  ============
