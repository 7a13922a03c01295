#!/usr/bin/env python3
"""Production test of the rectifier in its test modes, as a tester runs it: coil removed, TX off,
VAC and the outputs forced from bench sources, RST_N held low and TM stepped."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import mismatch
from mismatch import BadRun, switching

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.regulation import TARGETS  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = ("p1", "p2", "n1", "sto")
NODES = {"p1": "voutp1", "p2": "voutp2", "n1": "voutn1", "sto": "vsto"}

# tester's source impedances and meter
VAC_RESISTANCE = 5.0
OUTPUT_RESISTANCE = 0.1
ATEST_LOAD = "10meg"

# The first slot waits for the power-on reset; a threshold slot ramps its output 2.5 % either side
# of the target, up then down, at under 1 mV/us so that the output comparator's 50 ns are negligible.
SETTLE = 20e-6
SPAN = 0.025
HOLD = 5e-6
RAMP = 25e-6
DRIVE = 25e-6
TAP = 10e-6
STEP = 0.5e-6
EDGE = 10e-9

# on-resistance: VAC source stepped past the output, then ramped back, read at two currents
# An active diode arms only while VAC is far behind its output, as in the half before it conducts,
# so each slot starts 2.4 V behind it.
# It turns on once a half and off where its current falls under its branch's threshold, so the
# source steps to the highest current and ramps down from there. A body diode above 0.4 V marks a
# switch that has turned off.
CURRENTS = (0.42, 0.28)
STEP_CURRENT = 0.5
END_CURRENT = 0.2
ARMING = 2.4
BODY_DROP = 0.4
# series resistance that the source sees beside its own: output line, straps and switch, about
LOOP_RESISTANCE = 0.7
SWITCHES = (
    # name, TM, output it conducts into, direction of the VAC ramp
    ("mp1", 1, "p1", +1),
    ("mp2", 2, "p2", +1),
    ("mn1", 3, "n1", -1),
    ("mn2", 4, "sto", -1),
    ("mox", 5, None, +1),
)

# TM 8 to 15 and 16 to 23: BELOW then ABOVE, low then high tap, of each output in turn
TAPS = ("tp1l", "tp1h", "tp2l", "tp2h", "tn1l", "tn1h", "tstl", "tsth")


@dataclass(frozen=True)
class Slot:
    tm: int
    start: float
    stop: float
    kind: str
    output: str = None
    switch: str = None
    direction: int = 1


def schedule():
    """The test program: one slot per test mode, in order."""
    slots, time = [], SETTLE
    for name, tm, output, direction in SWITCHES:
        slots.append(Slot(tm, time, time + HOLD + DRIVE, "switch", output, name, direction))
        time = slots[-1].stop
    for index in range(8):
        output = OUTPUTS[index // 2]
        kind = "below" if index % 2 == 0 else "above"
        slots.append(Slot(8 + index, time, time + HOLD + 2 * RAMP, kind, output))
        time = slots[-1].stop
    for index in range(8):
        slots.append(Slot(16 + index, time, time + TAP, "tap", OUTPUTS[index // 2]))
        time = slots[-1].stop
    return slots


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6f}" for time, value in points) + ")"


class Track(list):
    """PWL points in time order; a point at the time of the last one replaces it."""

    def __iadd__(self, points):
        for time, value in points:
            if self and time < self[-1][0]:
                raise ValueError(f"PWL point at {time:g} s is before {self[-1][0]:g} s")
            if self and time == self[-1][0]:
                self[-1] = (time, value)
            else:
                self.append((time, value))
        return self


def sources(slots, vdd):
    """PWL text of the TM bits, VAC and the four outputs over the test program."""
    end = slots[-1].stop
    edge = EDGE
    bits = {bit: Track([(0.0, 0.0)]) for bit in range(5)}
    vac = Track([(0.0, 0.0)])
    outputs = {name: Track([(0.0, TARGETS[name])]) for name in OUTPUTS}
    for slot in slots:
        for bit in range(5):
            level = vdd if slot.tm >> bit & 1 else 0.0
            bits[bit] += [(slot.start, bits[bit][-1][1]), (slot.start + edge, level)]
        if slot.kind == "switch":
            base = TARGETS[slot.output] if slot.output else 0.0
            behind = base - slot.direction * ARMING if slot.output else base
            first = base + slot.direction * (VAC_RESISTANCE + LOOP_RESISTANCE) * STEP_CURRENT
            last = base + slot.direction * (VAC_RESISTANCE + LOOP_RESISTANCE) * END_CURRENT
            vac += [(slot.start, vac[-1][1]), (slot.start + edge, behind), (slot.start + HOLD, behind),
                    (slot.start + HOLD + edge, first), (slot.stop - edge, last), (slot.stop, 0.0)]
        if slot.kind in ("below", "above"):
            target = TARGETS[slot.output]
            low, high = target * (1 - SPAN), target * (1 + SPAN)
            track = outputs[slot.output]
            track += [(slot.start, track[-1][1]), (slot.start + edge, low), (slot.start + HOLD, low),
                      (slot.start + HOLD + RAMP, high), (slot.stop - edge, low), (slot.stop, target)]
    for track in [*bits.values(), vac, *outputs.values()]:
        track += [(end, track[-1][1])]
    return bits, vac, outputs


DECK = """\
* tester: test modes of the rectifier from bench sources, coil removed
.include {header}
.include {netlist}
.include {stdcells}
.include {rectifier}
.options klu reltol=1e-4 num_threads=1

* supplies, reference and bias
Vvdd vdd 0 {{vdd}}
Vref ref 0 1.2
Ibias 0 bias 10u

* forced pins
Vvac vacsrc 0 {vac}
Rvac vacsrc vac {vac_resistance}
{outputs}
Rrst rst_n 0 1k
{bits}
Ratest atest 0 {atest_load}
Catest atest 0 10p

Xdut vac 0 voutp1 voutp2 voutn1 vsto voutp1 voutn1 vdd ref bias atest
+ en_p1 en_p2 en_n1 en_n2 brp0 brp1 brp2 brp3 brn0 brn1 brn2 brn3 oxp oxn
+ zs below_p1 below_p2 below_n1 below_sto above_p1 above_p2 above_n1 above_sto por_n
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 atdrive atlevel rectifier

{sequencer}

.control
set wr_singlescale
set wr_vecnames
save {saves}
tran {step} {stop} 0 {step}
wrdata tester.dat {saves}
quit
.endc
.end
"""

SAVES = ["v(vacsrc)", "v(vac)"] + [f"v({NODES[name]})" for name in OUTPUTS] + ["v(atest)"] + \
        [f"v(xdut.{tap})" for tap in TAPS]


def sequencer_text():
    """The bench's sequencer include, with the co-simulation module named inside the run folder."""
    text = (ROOT / "benches" / "sequencer.inc").read_text()
    if '"$ROOT/build/sequencer_cosim.vvp"' not in text:
        raise BadRun("benches/sequencer.inc does not name $ROOT/build/sequencer_cosim.vvp")
    return text.replace('"$ROOT/build/sequencer_cosim.vvp"', '"sequencer_cosim.vvp"')


def deck(header, netlist, stdcells, vdd, slots):
    bits, vac, outputs = sources(slots, vdd)
    output_lines = "\n".join(f"V{name} {name}src 0 {pwl(outputs[name])}\n"
                             f"R{name} {name}src {NODES[name]} {OUTPUT_RESISTANCE:g}" for name in OUTPUTS)
    bit_lines = "\n".join(f"Vtm{bit} tm{bit} 0 {pwl(bits[bit])}" for bit in range(5))
    return DECK.format(header=header, netlist=netlist, stdcells=stdcells, rectifier=ROOT / "cells" / "rectifier.spice",
                       vac=pwl(vac),
                       vac_resistance=f"{VAC_RESISTANCE:g}", outputs=output_lines, bits=bit_lines,
                       atest_load=ATEST_LOAD, sequencer=sequencer_text(), saves=" ".join(SAVES),
                       step=f"{STEP:g}", stop=f"{slots[-1].stop:g}")


def inside(columns, start, stop):
    time = columns["time"]
    return [index for index, instant in enumerate(time) if start <= instant <= stop]


def on_resistance(columns, slot):
    """Switch resistance from the pin voltages at two source currents, so that any fixed drop cancels."""
    time = columns["time"]
    current = [(source - pin) / VAC_RESISTANCE for source, pin in zip(columns["v(vacsrc)"], columns["v(vac)"])]
    if slot.output:
        output = columns[f"v({NODES[slot.output]})"]
        drop = [pin - out for pin, out in zip(columns["v(vac)"], output)]
    else:
        drop = list(columns["v(vac)"])
    start, stop = slot.start + HOLD + 2 * EDGE, slot.stop - EDGE
    wanted = slot.direction < 0
    readings = []
    for level in CURRENTS:
        signed = slot.direction * level
        found = [(instant, rising) for instant, rising in mismatch.edges(time, current, signed)
                 if start <= instant < stop]
        if len(found) != 1 or found[0][1] != wanted:
            raise BadRun(f"{slot.switch}: expected the current to pass {signed * 1e3:g} mA once "
                         f"{'rising' if wanted else 'falling'} in TM {slot.tm}, found {len(found)} crossings")
        readings.append(switching(time, drop, current, signed, wanted, start, stop))
    if max(abs(reading) for reading in readings) > BODY_DROP:
        raise BadRun(f"{slot.switch}: {max(abs(reading) for reading in readings):.3f} V across the switch "
                     f"in TM {slot.tm}, so it is off and its body diode conducts")
    resistance = (readings[0] - readings[1]) / (slot.direction * (CURRENTS[0] - CURRENTS[1]))
    if not resistance > 0:
        raise BadRun(f"{slot.switch}: on-resistance {resistance:g} ohm is not positive")
    return resistance


def threshold(columns, slot, vdd):
    """Output voltage at which ATEST rises: ABOVE on the ramp away from zero, BELOW on the way back."""
    time = columns["time"]
    output = columns[f"v({NODES[slot.output]})"]
    atest = columns["v(atest)"]
    turn = slot.start + HOLD + RAMP
    first, second = (slot.start + HOLD, turn), (turn, slot.stop)
    if slot.kind == "above":
        switching(time, output, atest, vdd / 2, False, *second)
        return switching(time, output, atest, vdd / 2, True, *first)
    switching(time, output, atest, vdd / 2, False, *first)
    return switching(time, output, atest, vdd / 2, True, *second)


def tap_error(columns, slot, index):
    """The largest difference of ATEST from the tap it selects over the second half of the slot."""
    middle = (slot.start + slot.stop) / 2
    points = inside(columns, middle, slot.stop)
    if not points:
        raise BadRun(f"TM {slot.tm}: no samples")
    tap = columns[f"v(xdut.{TAPS[index]})"]
    atest = columns["v(atest)"]
    return max(abs(atest[point] - tap[point]) for point in points)


def worst(errors):
    """Largest magnitude and its name; errors is a list of (name, value)."""
    if not errors:
        raise BadRun("no errors to compare")
    return max(errors, key=lambda item: abs(item[1]))


def measure(columns, reference, slots, vdd):
    """Figures of one tester run; reference holds each output's (below, above) from the divider bench."""
    figures, errors, tap_errors = [], [], []
    for slot in slots:
        if slot.kind == "switch":
            figures.append((f"ron_{slot.switch}_mohm", 1e3 * on_resistance(columns, slot)))
        elif slot.kind in ("below", "above"):
            value = threshold(columns, slot, vdd)
            expected = reference[slot.output][0 if slot.kind == "below" else 1]
            figures.append((f"{slot.kind}_{slot.output}_v", value))
            errors.append((f"{slot.kind}_{slot.output}", 1e3 * (value - expected)))
        else:
            tap_errors.append(tap_error(columns, slot, slot.tm - 16))
    name = None
    if errors:
        name, error = worst(errors)
        figures.append(("threshold_error_mv", abs(error)))
    if tap_errors:
        figures.append(("atest_tap_error_mv", 1e3 * max(tap_errors)))
    return figures, name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tm", type=int, default=os.environ.get("TESTER_TM") or None,
                        help="run one test mode alone (default: TESTER_TM, else the whole program)")
    arguments = parser.parse_args()
    try:
        folder, header, netlist, stdcells, vdd = mismatch.environment()
        slots = schedule()
        if arguments.tm is not None:
            chosen = [slot for slot in slots if slot.tm == arguments.tm]
            if not chosen:
                raise BadRun(f"TM {arguments.tm} has no test in the program")
            offset = chosen[0].start - SETTLE
            slots = [Slot(slot.tm, slot.start - offset, slot.stop - offset, slot.kind, slot.output,
                          slot.switch, slot.direction) for slot in chosen]
        module = folder / "sequencer_cosim.vvp"
        module.unlink(missing_ok=True)
        module.symlink_to(ROOT / "build" / "sequencer_cosim.vvp")
        cpu = mismatch.simulate(folder, deck(header, netlist, stdcells, vdd, slots), "tester")
        columns = mismatch.read(folder / "tester.dat", [name.lower() for name in SAVES])

        reference = {}
        if any(slot.kind in ("below", "above") for slot in slots):
            cpu += mismatch.simulate(folder, mismatch.deck(header, netlist, stdcells))
            divider = mismatch.read(folder / "mismatch.dat",
                                    [key for name in TARGETS for key in mismatch.columns_of(name)])
            reference = {name: mismatch.thresholds(divider, name, vdd) for name in TARGETS}
        figures, name = measure(columns, reference, slots, vdd)
    except (BadRun, ValueError, KeyError) as problem:
        print(f"tester: {problem}", file=sys.stderr)
        return 1
    for label, value in figures:
        print(f"{label} = {value:.6f}")
    if name:
        print(f"# worst threshold: {name}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
