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
| model | model/stage.py, model/fits.py, benches/model.py | behavioural model of the whole rectifier with its parameters characterised at the corner (doc/model.rst) |
| tester | benches/tester.py | production test procedure: on-resistances, thresholds and taps through ATEST |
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

The datasheet (doc/datasheet.rst, Results) gives every figure at the four corners with the run that made it, from the last CI run: whole-circuit benches with the extracted adiode_p and the other blocks from their schematics, block benches, regulation under 30 seeds of mismatch, the model's agreement with the transistors, the sequencer's testbench and flow, and the tester. In that run the spec check of `signoff/rectifier.toml` passed 40 of its 47 items, and the rows still missed are efficiency (60.0 to 69.7 % against 75), start-up into 10 nF (no output in its window by 10 us, rails up to 5.73 V and gates up to 6.29 V), the late-supply start-up at fast_cold (6.95 V), the overvoltage level (4.84 to 5.45 V against 4.9) and, in `signoff/adiode_p.toml`, adiode_p's turn-on (2.88 to 3.85 ns against 3). Each is in `signoff/pending` with its best figure. Long records on the model are in doc/longruns.rst.

## Simulation time

Every whole-circuit deck and every command bench prints its own `cpu_s`; the block decks run for seconds and print none. With the extracted comparator and the wire loads, a whole-circuit run exceeds the plan's 12 CPU-minutes at most corners (open in `signoff/pending`), so steady runs 9 us (3 to 4 us settling, then a window of at least 4.5 us), xreg 8 us, startup 10 us and the late-supply start-up 30 us at fast_cold only, and `patience = 2` doubles signoff's 30-minute watchdog of a run.

The last CI run (`.ci/run` in a clean clone, 8 cores) took 57 minutes of wall time, over the 40 it aims at; `signoff run signoff/rectifier.toml` took 2991 s of it for its rows and 356 s for its planted faults. The run before it, on an earlier commit with the same circuit, gave the same figures with CPU times up to 17 % different either way. Its runs took, in CPU seconds at tt, slow_cold, slow_hot and fast_cold:

| deck | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| steady | 730 | 855 | 644 | 649 |
| xreg | 652 | 722 | 602 | 622 |
| startup | 813 | 769 | 786 | 824 |
| startup_late | | | | 1153 |
| model (its own steady run) | 1103 (828) | 1317 (1030) | 1097 (778) | 1098 (778) |
| tester | 424 | 410 | 408 | 470 |
| testmode_driven | 252 | | | |

The mismatch bench took 4.4 to 8.0 s a seed (30 seeds at tt), the logic bench 1.3 s and the flow 177 s.

The decks keep ngspice's trtol at 1, to which it falls in a deck with XSPICE devices, and their tolerances (reltol 2e-3, vntol 10 uV, abstol 0.1 nA). A full steady run with trtol 3 or 7, or with vntol 0.1 mV and abstol 1 nA, was 30 to 60 % faster and changed the circuit's behaviour: efficiency at tt went from 68.6 to 66.1 and 61.6 %, and at fast_cold from 65.5 to 51.0 % (Design failures, Simulation).

## Running

`make sim` runs the steady bench at typical through `signoff sim`, prints every row's verdict, and exits 0 when the run gave its figures, whatever the verdicts. `make corners` does the same at the four corners and adds the 30-seed mismatch bench. `make check` is the gate. `make test` runs the tests of the measurement scripts, the tank calculation, the regulation and behavioural models, the tester, the sequencer's reference model and the flow's report reader. `make layout` draws adiode_p into build/gds and `make layout-plot` remakes its picture. `make tables` remakes the gm/ID and delay tables under `tables/`. `make logic` runs the sequencer's testbench against its reference model, with the reset test, and `make flow` takes the sequencer through the stock OpenROAD flow and prints its slacks and route violations. `make model` runs the model bench at typical (block characterisation, the model and its own transistor run) and exits 0 when it gave its figures; `make model-corners` does so at the four corners and keeps each corner's parameters in build/model, and `make longruns` runs it, the transistors' start-up alone into 10 nF at fast_cold, and writes doc/longruns.rst and doc/efficiency_load.png from them. `make testmode TM=3` runs the tester procedure in one test mode on the whole rectifier at typical, with VAC driven from a source through 5 ohm and the coil removed. `make datasheet` runs the steady and start-up benches at typical and remakes the datasheet's waveform and layout pictures. The targets outside `make check` build the project's virtual environment in build/venv (numpy, pytest, gdstk and matplotlib) when they need it.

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
