# daedal-rectifier

daedal-rectifier is a 6.78 MHz single-stage bipolar quad-output regulating rectifier for a wirelessly powered neural-recording and stimulation implant SoC, on SKY130 g5v0d10v5 MOS. One receive tank feeds four outputs (+2.2, +1.1, -2.2 and -1.8 V) through four active diodes, and a fifth switch freewheels the coil when no output needs charge. Each active-diode comparator enables exactly one of four compensation branches, picked by the rectifier's state in the preceding half period, so each switch opens early by the delay that the previous half's current slope calls for.

    make sim      # the whole rectifier at typical in ngspice, and its figures
    make check    # builds everything from source, runs the tests and signoff on every configuration

`make check` needs `signoff`, the machine's sign-off command (`signoff help`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which `make check` prints.

## Block diagram

```
             TX link (bench)                       VOUTP1  VOUTP2  VOUTN1  VSTO
                  |                                  |       |       |      |
   coil + tank ---+--- VAC ---+------ pstage: MP1, MP2, MN1, MN2, MOX ------+
                              |           ^    ^     ^    ^    ^
                              |        adiode_p x2  adiode_n x2  oxdrv <-- ovp
                              |           ^ EN, BR0..3  ^            ^
                              +--> zcd ---+-------------|------------+
                                    | ZS (down-shifted)   lshift x14
                                    v                     ^
   odiv x4 --> ocmp x8 --> BELOW/ABOVE --> sequencer (SystemVerilog) --> sky130_fd_sc_hd buffers
```

| block | file | function |
|---|---|---|
| pstage | cells/pstage.spice | MP1, MP2 (dynamic body bias), MN1, MN2, MOX, off-level holders |
| adiode_p, adiode_n | cells/adiode_p.spice, cells/adiode_n.spice | common-gate comparator, four compensation branches, minimum-overdrive threshold, one turn-on a half, tapered gate driver |
| zcd | cells/zcd.spice | VAC zero-crossing detector in the driver domain, with a copy on VDD for the sequencer, and resistor loads that keep it running without IBIAS |
| oxdrv | cells/oxdrv.spice | closes MOX at an armed crossing, or on overvoltage |
| ovp | cells/ovp.spice | overvoltage detector powered from the outputs alone |
| por | cells/por.spice | power-on reset: holds the level shifters and the sequencer until the rails span enough and VDD is valid |
| lshift | cells/lshift.spice | logic to driver domain, no static current, off without VDD, held by OFF and HOLD |
| ocmp | cells/ocmp.spice | continuous-time output comparator, about 2 uA |
| odiv | cells/odiv.spice | poly dividers with two taps an output, and VREF/2 |
| bias | cells/bias.spice | 10 uA reference mirrored into every block |
| atest | cells/atest.spice | divider taps (transmission gates) and comparator levels (tri-state driver) onto ATEST in test mode |
| sequencer | rtl/sequencer.sv | request latches, action table, branch selection, test-mode decode |
| top level | cells/rectifier.spice | the IP with its wire loads (doc/floorplan.rst), included by the benches |
| layout | layout/adiode_p.py | gdstk drawing of adiode_p (`make layout`), picture in doc/adiode_p_layout.png |

## Ports

| port | direction | meaning |
|---|---|---|
| VAC | inout | tank hot node |
| GND | inout | tank cold end, output mid-node, substrate |
| VOUTP1, VOUTP2, VOUTN1, VSTO | inout | outputs, each with an external 1 uF |
| VDRVP, VDRVN | supply | driver and comparator rails, tied to VOUTP1 and VOUTN1 |
| VDD | supply | logic rail, 1.62 to 1.98 V |
| VREF | input | 1.2 V reference |
| IBIAS | input | 10 uA bias current, sunk to VOUTN1 |
| ATEST | output | analog test pin |
| EN_*, BRP*, BRN*, OXP, OXN | input | sequencer outputs, on VDD |
| ZS, BELOW_*, ABOVE_* | output | zero crossing and comparator outputs to the sequencer, on VDD |
| POR_N | output | power-on reset to the sequencer, on VDD, low until VDD and the rails are valid |
| TSEL0 to TSEL7, ATDRIVE, ATLEVEL | input | test mode from the sequencer, on VDD: tap select, ATEST drive and the comparator level |

## Results

Every whole-circuit figure below is from the last CI run (`.ci/run` in a clean clone, `signoff run signoff/rectifier.toml`), simulated in ngspice with the extracted adiode_p (both positive active-diode comparators from the drawn layout) and every other block from its schematic, with the wire loads of the floorplan sketch. The TX amplitude is 2.6 V peak at tx_gain 1.0 (0.9 at slow_cold, 1.1 at slow_hot and fast_cold). Steady runs 9 us and is measured over whole periods from a start between 3 and 4 us to where the output capacitors' stored energy returns nearest its start, at least 4.5 us later.

| figure, extracted adiode_p (limit) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| outputs regulated, steady.outputs_ok (4) | 4 | 4 | 4 | 4 |
| efficiency, % (75 min) | 69.7 | 66.7 | 60.0 | 61.6 |
| ripple VOUTP1, mV (80 max) | 52.2 | 50.8 | 55.2 | 58.5 |
| ripple VOUTP2, mV (80 max) | 64.1 | 50.4 | 65.9 | 73.4 |
| ripple VOUTN1, mV (80 max) | 49.1 | 61.0 | 68.0 | 66.4 |
| ripple VSTO, mV (80 max) | 9.1 | 48.9 | 8.9 | 5.5 |
| regulation VOUTP1, % (3 max) | 0.12 | 0.27 | 0.10 | 0.10 |
| regulation VOUTP2, % (3 max) | 1.03 | 0.12 | 0.96 | 1.53 |
| regulation VOUTN1, % (3 max) | 0.28 | 0.09 | 0.01 | 0.11 |
| regulation VSTO, % (3 max) | 0.80 | 1.80 | 0.99 | 1.27 |
| reverse charge at driven turn-offs, % (5 max) | 0.15 | 0.22 | 0.07 | 0.12 |
| conduction through the NMOS bodies, nC/us (1 max) | 0.07 | 0.12 | 0.22 | 0.16 |
| cross-regulation, xreg.excursion_mv (30 max) | 13.4 | 11.3 | 13.1 | 11.7 |
| controller and gate-drive power, mW (12 max at tt) | 3.39 | 4.22 | 2.92 | 3.20 |
| output capacitors' energy term, % of the load power (2 max) | 1.32 | 0.18 | 0.38 | 0.93 |
| unexplained loss, mW (3 max) | 1.37 | 0.22 | 1.15 | 1.14 |
| largest gate stress in steady state, V (5.5 max) | 4.81 | 5.01 | 5.13 | 5.42 |
| largest rail span in steady state, V (5.5 max) | 4.44 | 4.43 | 4.46 | 4.46 |
| start-up into 10 nF, outputs in their windows (4) | 0 | 0 | 2 | 2 |
| start-up into 10 nF, power-on reset released | yes | yes | yes | yes |
| start-up into 10 nF, largest rail span, V (5.5 max) | 5.72 | 5.40 | 5.67 | 5.85 |
| start-up into 10 nF, largest gate stress, V (5.5 max) | 6.23 | 5.45 | 5.89 | 5.89 |

Function, ripple, regulation, reverse charge, body conduction, cross-regulation, controller power, the energy term, the unexplained loss and the steady gate stress are met at every corner. VSTO's cycle (about 14 us at 1.8 mA) is longer than the 9 us run, so VSTO is judged on its one charge after reset, which may end before the window, and on its mean and ripple in the window. Efficiency misses 75 % at every corner: the surplus that 2.6 V brings at tt and +10 % drive is refused by freewheel runs, which cost 14.1 mW in MOX at tt and 27.0 to 32.2 mW at slow_hot and fast_cold (Design failures, Efficiency). The start-up into 10 nF releases at every corner but holds at most two outputs in their windows, and its rails pass 5.5 V at all corners but slow_cold. With VDD and IBIAS 20 us late (startup_late, fast_cold only) the rails reach 6.30 V and no output regulates by 30 us. Each miss is in `signoff/pending` with its best figure.

Losses at tt (steady, same run, extracted adiode_p): coil 22.4 mW, MP1 6.4, MP2 2.8, MN1 4.4, MN2 0.0 (no VSTO charge in the window), MOX 14.1, gate drive 3.0, comparators 0.4. MOX closes 0.20 times a microsecond and traps 9.8 nJ each time.

The block benches of the same run measure the plan's budgets at the four corners (schematic, except adiode_p, whose bench is in `signoff/adiode_p.toml` and simulates its extraction):

| figure (budget) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| adiode_p turn-on after the clamp, ns (3 max), extracted | 3.32 | 3.24 | 3.85 | 2.88 |
| adiode_p reverse charge, % (5 max), extracted | 0.28 | 0.25 | 0.79 | 0.32 |
| adiode_n turn-on, ns (3 max) | 2.25 | 2.16 | 2.61 | 1.94 |
| level-shifter delay, ns (20 max) | 1.55 | 1.69 | 2.14 | 1.17 |
| output comparator delay, ns (74 max) | 51.6 | 50.4 | 54.7 | 48.6 |
| zero crossing to MOX on, ns (5 max) | 3.46 | 3.38 | 3.81 | 3.18 |
| overvoltage to MOX after the crossing, ns, with IBIAS / without | 2.11 / 2.61 | 2.06 / 2.70 | 2.40 / 3.07 | 1.87 / 2.21 |
| power-on reset, span at release, V (2.5 max) | 2.16 | 2.38 | 2.06 | 2.22 |
| power-on reset, VDD at release, V (1.55 max) | 1.34 | 1.43 | 1.31 | 1.35 |
| overvoltage trip, rail span, V (4.65 to 4.9) | 5.02 | 5.45 | 4.84 | 5.13 |

adiode_p's turn-on (MP2, 24 mm, is the slowest) and the overvoltage level are missed and stay open.

### Regulation under mismatch

The mismatch bench (`benches/mismatch.py`) holds every output comparator and divider of the rectifier as its own instance, with the bias block, the test mux on the taps and a sky130_fd_sc_hd buffer on each comparator. Each output ramps slowly from 5 % under its target to 5 % over it and back. The bench takes the output voltage at which ABOVE rises on the way up and at which BELOW rises on the way down, the two edges that clear and set the request. The model (`model/regulation.py`) places the output's mean midway between them, or on the ABOVE threshold where the window is inverted, because the sequencer clears a request whenever ABOVE is asserted.

The figures below are from `signoff sim signoff/rectifier.toml mismatch --corner tt --samples 30` (30 seeds, schematic). Each sample took 6.3 to 12.0 s of ngspice CPU time with two samples in parallel. The last CI run's mismatch rows gave the same worst figures (-0.88, 1.46, 1.16 and 1.34 %), inside the specification's 3 %.

| output | nominal error, % | mean error of 30 samples, % | sigma, % | mean - 3 sigma, % | mean + 3 sigma, % | window sigma, mV |
|---|---|---|---|---|---|---|
| VOUTP1 | -0.011 | -0.071 | 0.270 | -0.88 | 0.74 | 10.5 |
| VOUTP2 | -0.013 | 0.037 | 0.473 | -1.38 | 1.46 | 9.9 |
| VOUTN1 | -0.014 | 0.004 | 0.385 | -1.15 | 1.16 | 17.4 |
| VSTO | -0.013 | 0.040 | 0.433 | -1.26 | 1.34 | 13.7 |

The comparators dominate. In hand runs of the same bench on 30 seeds with the comparators' mismatch switched off in a copy of the cells, the error sigma is 0.04 to 0.09 %. Five of the 120 windows are inverted (three of VOUTP2, two of VSTO), which `signoff/pending` lists under ocmp_offset.

### Model

The model bench (`benches/model.py`, bench `model`) characterises the switches, both active-diode comparators with each compensation branch, the output comparators and dividers, the crossing detector and the controller's standing draw at the corner, runs the behavioural model (`model/stage.py`, doc/model.rst) at the corner's drive, and runs the steady deck itself for the transistor figure. The figures below are from `signoff sim signoff/rectifier.toml model --corner X` at each corner (extracted adiode_p, the rest schematic). The model's figure is its 60 us average.

| corner | model, % | transistors, % | error, points (3 max) | bench CPU, s (steady part) |
|---|---|---|---|---|
MODEL_ROWS

The agreement row is met at slow_hot and slow_cold and missed at tt and fast_cold, where the transistors' 5 us window holds fewer freewheel runs than the model's average (doc/model.rst). Long records on the model are in doc/longruns.rst.

## Simulation time

Every whole-circuit deck prints its own `cpu_s`. With the extracted comparator and the wire loads, a run takes 18 to 32 CPU-minutes, over the budget of 12 (open in `signoff/pending`): steady at 12 us took 1366 to 1599 s at slow_hot and fast_cold and passed 30 minutes at tt and slow_cold, and steady at 9 us took 1331 to 1669 s at slow_cold (hand runs of the signoff decks, five in parallel). Steady therefore runs 9 us (3 to 4 us settling, then a window of at least 4.5 us), xreg 8 us, startup 10 us and the late-supply start-up 30 us at fast_cold only, and `patience = 2` doubles signoff's 30-minute watchdog of a run. The last CI run took 56 minutes on 8 cores (`signoff run signoff/rectifier.toml` 3220 s of it), over the 35 minutes it aims at; its whole-circuit runs took 1057 to 1239 s of CPU for xreg, 1081 to 1448 s for steady, 1250 to 1362 s for startup and 1906 s for startup_late.

The decks keep ngspice's trtol at 1, to which it falls in a deck with XSPICE devices, and their tolerances (reltol 2e-3, vntol 10 uV, abstol 0.1 nA). A full steady run with trtol 3 or 7, or with vntol 0.1 mV and abstol 1 nA, was 30 to 60 % faster and changed the circuit's behaviour: efficiency at tt went from 68.6 to 66.1 and 61.6 %, and at fast_cold from 65.5 to 51.0 % (Design failures, Simulation).

## Running

`make sim` runs the steady bench at typical through `signoff sim`, prints every row's verdict, and exits 0 when the run gave its figures, whatever the verdicts. `make corners` does the same at the four corners and adds the 30-seed mismatch bench. `make check` is the gate. `make test` runs the tests of the measurement scripts, the tank calculation and the regulation model. `make layout` draws adiode_p into build/gds and `make layout-plot` remakes its picture. `make tables` remakes the gm/ID and delay tables under `tables/`. `make logic` runs the sequencer's testbench against its reference model, with the reset test, and `make flow` takes the sequencer through the stock OpenROAD flow and prints its slacks and route violations. `make model` runs the model bench at typical (block characterisation, the model and its own transistor run) and exits 0 when it gave its figures; `make model-corners` does so at the four corners and keeps each corner's parameters in build/model, and `make longruns` runs it, the transistors' start-up alone into 10 nF at fast_cold, and writes doc/longruns.rst and doc/efficiency_load.png from them. `make testmode TM=3` runs the tester procedure in one test mode on the whole rectifier at typical, with VAC driven from a source through 5 ohm and the coil removed. `make datasheet` runs the steady and start-up benches at typical and remakes the datasheet's waveform and layout pictures. The targets outside `make check` build the project's virtual environment in build/venv (numpy, pytest, gdstk and matplotlib) when they need it.

CI (`.ci/run`) installs what it uses (Debian's make, patch and python3-venv where missing, and numpy, pytest and gdstk from PyPI into a virtual environment), checks that the machine's ngspice, Icarus Verilog, Yosys, signoff and the sky130A kit are present, and runs `make check`.

## Documents

- doc/datasheet.rst: the reference manual: pins, operating conditions, results at the four corners, test mode and tester procedure, known limitations.
- doc/design_review.rst: the findings of the design review and the test or run that covers each.
- doc/tank_rules.rst: the phase sequencer's rules and the tank calculation that settled them.
- doc/logic.rst: the sequencer's testbench, its reference model, the reset test and the planted fault.
- doc/flow.rst: the sequencer's flow, its constraints and its timing and route figures.
- doc/failures.rst: design failures met, with cause and fix, and the efficiency attempts.
- doc/floorplan.rst: the floorplan sketch and the wire loads that the schematic carries.
- doc/model.rst: the behavioural model, where each parameter comes from, and its agreement with the transistors.
- doc/longruns.rst: efficiency against load, load steps, start-up into 1 uF and the ripple spectrum, on the model.
- tables/README.md: the gm/ID and delay tables the blocks were sized from.
