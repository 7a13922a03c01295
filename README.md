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
| atest | cells/atest.spice | divider taps onto ATEST |
| sequencer | rtl/sequencer.sv | request latches, action table, branch selection |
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

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice by `signoff run signoff/rectifier.toml` in the last three CI runs (clean clones, `.ci/run`; all gave the same figures), with the steady window from 3 to 12 us. The TX amplitude is 2.3 V peak at tx_gain 1.0.

| figure (specification limit) | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| outputs regulated, steady.outputs_ok (4) | 4 | 3 | 4 | 4 |
| efficiency, % (75 min) | 71.1 | 77.3 | 62.2 | 66.6 |
| ripple VOUTP1, mV (80 max) | 53.2 | 39.2 | 58.9 | 49.3 |
| ripple VOUTP2, mV (80 max) | 57.8 | 38.8 | 64.8 | 71.7 |
| ripple VOUTN1, mV (80 max) | 63.9 | 53.2 | 68.2 | 63.0 |
| ripple VSTO, mV (80 max) | 45.6 | 45.7 | 48.1 | 40.4 |
| regulation VOUTP1, % (3 max) | 0.01 | 0.99 | 0.12 | 0.10 |
| regulation VOUTP2, % (3 max) | 0.26 | 0.04 | 0.81 | 0.80 |
| regulation VOUTN1, % (3 max) | 0.06 | 0.40 | 0.10 | 0.12 |
| regulation VSTO, % (3 max) | 0.64 | 0.27 | 1.28 | 0.80 |
| reverse charge, % (5 max) | 0.50 | 0.52 | 9.00 | 3.47 |
| cross-regulation, xreg.excursion_mv (30 max) | 22.7 | 1.5 | 15.2 | 19.1 |
| controller and gate-drive power, mW (12 max at tt) | 4.21 | 4.67 | 3.64 | 3.65 |
| start-up, outputs in their windows (4) | 0 | 1 | 0 | 0 |
| start-up, time to VOUTP1 - VOUTN1 = 3 V, us | 2.16 | 2.54 | 2.16 | 2.10 |
| start-up, largest VOUTP1 - VOUTN1, V | 5.43 | 5.33 | 5.40 | 5.55 |

At slow_cold VOUTP1 is short of charge: its mean stays 0.99 % low, inside its 3 % window but under its low tap, so its request never clears and it does not count as regulated. The start-up into 10 nF completes at every corner but holds at most one output in its window, and at fast_cold the rails pass the 5.5 V rating of the devices. Efficiency, reverse charge at slow_hot, start-up into 10 nF and the rows that need the model, the tester, the logic bench and the flow are open; `signoff/pending` lists each with its reason.

Losses at tt (steady, same run): coil 24.9 mW, MP1 4.3, MP2 7.6, MN1 3.8, MN2 0.9, drivers and comparators from the outputs 4.1, freewheel and the rest 11.7. MOX closes 1.1 times a microsecond and traps 20.7 nJ each time.

### Regulation under mismatch

The mismatch bench (`benches/mismatch.py`) holds every output comparator and divider of the rectifier as its own instance, with the bias block, the test mux on the taps and a sky130_fd_sc_hd buffer on each comparator. Each output ramps slowly from 5 % under its target to 5 % over it and back. The bench takes the output voltage at which ABOVE rises on the way up and at which BELOW rises on the way down, the two edges that clear and set the request. The model (`model/regulation.py`) places the output's mean midway between them, or on the ABOVE threshold where the window is inverted, because the sequencer clears a request whenever ABOVE is asserted.

The figures below are from `signoff sim signoff/rectifier.toml mismatch --corner tt --samples 30` (30 seeds, schematic). Each sample took 6.3 to 12.0 s of ngspice CPU time with two samples in parallel.

| output | nominal error, % | mean error of 30 samples, % | sigma, % | mean - 3 sigma, % | mean + 3 sigma, % | window sigma, mV |
|---|---|---|---|---|---|---|
| VOUTP1 | -0.011 | -0.071 | 0.270 | -0.88 | 0.74 | 10.5 |
| VOUTP2 | -0.013 | 0.037 | 0.473 | -1.38 | 1.46 | 9.9 |
| VOUTN1 | -0.014 | 0.004 | 0.385 | -1.15 | 1.16 | 17.4 |
| VSTO | -0.013 | 0.040 | 0.433 | -1.26 | 1.34 | 13.7 |

The comparators dominate. In hand runs of the same bench on 30 seeds with the comparators' mismatch switched off in a copy of the cells, the error sigma is 0.04 to 0.09 %. Five of the 120 windows are inverted (three of VOUTP2, two of VSTO), which `signoff/pending` lists under ocmp_offset.

## Simulation time

Every whole-circuit deck prints its own `cpu_s`. With the extracted comparator and the wire loads, a run takes 20 to 30 CPU-minutes, over the budget of 12 (open in `signoff/pending`): steady at 12 us took 1366 to 1599 s at slow_hot and fast_cold and passed 30 minutes at tt and slow_cold, and steady at 9 us took 1331 to 1669 s at slow_cold (hand runs of the signoff decks, five in parallel). Steady therefore runs 9 us (3 us settling, then a window of at least 4.5 us), xreg 8 us, startup 10 us and the late-supply start-up 30 us at fast_cold only, and `patience = 2` doubles signoff's 30-minute watchdog of a run. {{CI_TIME}}

The decks keep ngspice's trtol at 1, to which it falls in a deck with XSPICE devices, and their tolerances (reltol 2e-3, vntol 10 uV, abstol 0.1 nA). A full steady run with trtol 3 or 7, or with vntol 0.1 mV and abstol 1 nA, was 30 to 60 % faster and changed the circuit's behaviour: efficiency at tt went from 68.6 to 66.1 and 61.6 %, and at fast_cold from 65.5 to 51.0 % (Design failures, Simulation).

## Running

`make sim` runs the steady bench at typical through `signoff sim`, prints every row's verdict, and exits 0 when the run gave its figures, whatever the verdicts. `make corners` does the same at the four corners and adds the 30-seed mismatch bench. `make check` is the gate. `make test` runs the tests of the measurement scripts, the tank calculation and the regulation model. `make layout` draws adiode_p into build/gds and `make layout-plot` remakes its picture. `make tables` remakes the gm/ID and delay tables under `tables/`. The targets `model`, `longruns`, `datasheet` and `testmode` are not built yet and fail with a message.

CI (`.ci/run`) installs what it uses (Debian's make, patch and python3-venv where missing, and numpy, pytest and gdstk from PyPI into a virtual environment), checks that the machine's ngspice, Icarus Verilog, Yosys, signoff and the sky130A kit are present, and runs `make check`.

## Documents

- doc/design_review.rst: the findings of the design review and the test or run that covers each.
- doc/tank_rules.rst: the phase sequencer's rules and the tank calculation that settled them.
- doc/failures.rst: design failures met, with cause and fix, and the efficiency attempts.
- doc/floorplan.rst: the floorplan sketch and the wire loads that the schematic carries.
- tables/README.md: the gm/ID and delay tables the blocks were sized from.
