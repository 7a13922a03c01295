"""Reference model of the phase sequencer and the vectors of its testbench."""

import argparse
import collections
import random
import sys

OUTPUTS = ("P1", "P2", "N1", "STO")
POSITIVE = ("P1", "P2")

# a charging half is named by its output
FREE = "FREE"
FREEWHEEL = "FW"

# compensation branch armed after each action of the preceding half
BRANCH = {"P1": 0, "N1": 0, "P2": 1, "STO": 1, FREE: 2, FREEWHEEL: 3}

# a freewheel run lasts this many crossings once MOX has closed, unless two outputs request
RUN_HOLD = 8

# rules of the action table, each to be exercised at both polarities
RULES = ("run_held_idle", "run_held_lone_request", "run_ended_by_two_requests", "two_requests",
         "two_requests_second_choice", "own_unreachable", "one_request", "fill_both", "fill_second_choice",
         "fill_one", "fill_unreachable", "run_start", "run_continued_idle", "run_refused",
         "run_refused_after_run")
PRECEDING = {"positive": ("N1", "STO", "FREE", "FW"), "negative": ("P1", "P2", "FREE", "FW")}

# test-mode codes
FORCED = {1: ("en_p1",), 2: ("en_p2",), 3: ("en_n1",), 4: ("en_n2",), 5: ("oxp", "oxn")}
LEVEL_ORDER = [(name, side) for name in OUTPUTS for side in ("below", "above")]


def polarity(output):
    return "positive" if output in POSITIVE else "negative"


class Sequencer:
    """One half at a time, as the tank rules describe it.

    The state is kept as histories (the comparator samples since reset and every half decided)
    rather than as registers, so that it shares no structure with the RTL.
    """

    def __init__(self):
        self.rst_n = 0
        self.por_n = 0
        self.zcd = 0
        self.below = set()
        self.above = set()
        self.tm = 0
        self.coverage = collections.Counter()
        self.hold_reset()

    # state
    def hold_reset(self):
        self.samples = []
        self.requests = set(OUTPUTS)
        self.halves = [("negative", FREE), ("positive", FREE)]
        self.last_positive_output = "P1"
        self.decided = {"positive": FREE, "negative": FREE}
        self.armed = {"positive": BRANCH[FREE], "negative": BRANCH[FREE]}

    def in_reset(self):
        return not (self.rst_n and self.por_n)

    # pins
    def apply(self, rst_n, por_n, zcd, below, above, tm):
        self.rst_n, self.por_n, self.tm = rst_n, por_n, tm
        self.below, self.above = set(below), set(above)
        if self.in_reset():
            self.hold_reset()
        if zcd != self.zcd:
            self.zcd = zcd
            if not self.in_reset():
                self.crossing(rising=bool(zcd))

    # request latch
    def sample(self, back):
        if len(self.samples) >= back:
            return self.samples[-back]
        return (set(), set())

    def crossing(self, rising):
        # a BELOW sets the request two crossings later, an ABOVE clears it one crossing later, and the fill
        # rule reads that same ABOVE sample
        below_two_back = self.sample(2)[0]
        above_one_back = self.sample(1)[1]
        self.requests = (self.requests | below_two_back) - above_one_back
        self.samples.append((set(self.below), set(self.above)))

        coming = "negative" if rising else "positive"
        preceding = self.halves[-1][1]
        action, rule = self.plan(coming, frozenset(self.requests), frozenset(above_one_back))
        self.coverage[rule + ":" + coming] += 1
        self.coverage["branch:%s:after_%s" % (coming, preceding)] += 1
        self.halves.append((coming, action))
        self.decided[coming] = action
        self.armed[coming] = BRANCH[preceding]
        if action in POSITIVE:
            self.last_positive_output = action

    # action table and freewheel runs
    def run_length(self):
        """Freewheel halves at the end of the history: the run that the preceding half belongs to."""
        count = 0
        for _, action in reversed(self.halves):
            if action != FREEWHEEL:
                break
            count += 1
        return count

    def plan(self, coming, requests, above):
        """The action of the coming half, and the rule that gave it."""
        mine = [output for output in OUTPUTS if polarity(output) == coming]
        own = [output for output in mine if output in requests]
        preceding = self.halves[-1][1]
        run = self.run_length()
        empty_tank = run > 0

        def chargeable(output):
            return not empty_tank or output == "P2"

        def first_in_order():
            if coming == "positive":
                return "P1" if self.last_positive_output == "P2" else "P2"
            return "STO" if preceding == "P2" else "N1"

        # run hold, counted from the crossing where MOX closed
        if 0 < run < RUN_HOLD:
            if not requests:
                return FREEWHEEL, "run_held_idle"
            if len(requests) == 1:
                return FREEWHEEL, "run_held_lone_request"
        ended = "run_ended_by_two_requests" if 0 < run < RUN_HOLD else None

        if len(own) == 2:
            first = first_in_order()
            second = own[0] if own[1] == first else own[1]
            if chargeable(first):
                return first, ended or "two_requests"
            if chargeable(second):
                return second, ended or "two_requests_second_choice"
            return FREE, ended or "own_unreachable"
        if len(own) == 1:
            if chargeable(own[0]):
                return own[0], ended or "one_request"
            return FREE, ended or "own_unreachable"

        # fill
        fillable = [output for output in mine if output not in above]
        if len(fillable) == 2:
            first = first_in_order()
            second = fillable[0] if fillable[1] == first else fillable[1]
            if chargeable(first):
                return first, ended or "fill_both"
            if chargeable(second):
                return second, ended or "fill_second_choice"
            return FREE, ended or "fill_unreachable"
        if len(fillable) == 1:
            if chargeable(fillable[0]):
                return fillable[0], ended or "fill_one"
            return FREE, ended or "fill_unreachable"

        # both above: a run only while nothing is requested, otherwise a free half
        if not requests:
            return FREEWHEEL, "run_continued_idle" if empty_tank else "run_start"
        return FREE, ended or ("run_refused_after_run" if empty_tank else "run_refused")

    # outputs
    def outputs(self):
        positive, negative = self.decided["positive"], self.decided["negative"]
        pins = {
            "en_p1": int(positive == "P1"),
            "en_p2": int(positive == "P2"),
            "en_n1": int(negative == "N1"),
            "en_n2": int(negative == "STO"),
            "oxp": int(positive == FREEWHEEL),
            "oxn": int(negative == FREEWHEEL),
            "brp": 1 << self.armed["positive"],
            "brn": 1 << self.armed["negative"],
            "tap_select": 0,
            "atest_drive": 0,
            "atest_level": 0,
        }
        if not self.rst_n and self.por_n:
            for name in FORCED.get(self.tm, ()):
                pins[name] = 1
            if 8 <= self.tm <= 15:
                output, side = LEVEL_ORDER[self.tm - 8]
                pins["atest_drive"] = 1
                pins["atest_level"] = int(output in (self.below if side == "below" else self.above))
            if 16 <= self.tm <= 23:
                pins["tap_select"] = 1 << (self.tm - 16)
        return pins


# packing in the bit order of benches/sequencer_cosim.v
def pack_inputs(rst_n, por_n, zcd, below, above, tm):
    word = rst_n | zcd << 1 | tm << 10 | por_n << 15
    for bit, output in enumerate(OUTPUTS):
        word |= (output in below) << (2 + bit)
        word |= (output in above) << (6 + bit)
    return word


def pack_outputs(pins):
    return (pins["en_p1"] | pins["en_p2"] << 1 | pins["en_n1"] << 2 | pins["en_n2"] << 3
            | pins["brp"] << 4 | pins["brn"] << 8 | pins["oxp"] << 12 | pins["oxn"] << 13
            | pins["tap_select"] << 14 | pins["atest_drive"] << 22 | pins["atest_level"] << 23)


def summary(pins):
    """The decided halves and armed branches in the notation of the directed cases."""
    positive = ("P1" if pins["en_p1"] else "P2" if pins["en_p2"] else
                FREEWHEEL if pins["oxp"] else FREE)
    negative = ("N1" if pins["en_n1"] else "STO" if pins["en_n2"] else
                FREEWHEEL if pins["oxn"] else FREE)
    return "%s/%d %s/%d" % (positive, pins["brp"].bit_length() - 1,
                            negative, pins["brn"].bit_length() - 1)


# directed cases worked by hand from the tank rules: the comparator levels at each crossing after
# reset, and the expected "positive/brp negative/brn" after it (first crossing rising)
INSIDE = ({}, {})
ALL_ABOVE = ((), OUTPUTS)

ABOVE_BUT = {name: ((), tuple(other for other in OUTPUTS if other != name)) for name in OUTPUTS}
DIRECTED = {
    "every_output_requesting": (
        [INSIDE] * 8,
        ["FREE/2 N1/2", "P2/0 N1/2", "P2/0 STO/1", "P1/1 STO/1",
         "P1/1 N1/0", "P2/0 N1/0", "P2/0 STO/1", "P1/1 STO/1"],
    ),
    "branch_after_a_cleared_request": (
        [((), ("STO",))] + [INSIDE] * 6 + [((), ("P1",))] + [INSIDE] * 4,
        ["FREE/2 N1/2", "P2/0 N1/2", "P2/0 N1/1", "P1/0 N1/1", "P1/0 N1/0", "P2/0 N1/0",
         "P2/0 N1/1", "P1/0 N1/1", "P1/0 N1/0", "P2/0 N1/0", "P2/0 N1/1", "P2/0 N1/1"],
    ),
    # positives cleared, the negatives requesting: a positive spare half with both above is free, then
    # VOUTP2 alone not above is filled, then both are filled in turn
    "fill_positive": (
        [((), ("P1", "P2"))] + [((), ("P1",))] * 4 + [INSIDE] * 5,
        ["FREE/2 N1/2", "FREE/0 N1/2", "FREE/0 N1/2", "P2/0 N1/2", "P2/0 STO/1",
         "P2/1 STO/1", "P2/1 STO/1", "P1/1 STO/1", "P1/1 N1/0", "P2/0 N1/0"],
    ),
    # negatives cleared, the positives requesting: VSTO alone not above is filled, then both by pairing
    "fill_negative": (
        [((), ("N1", "STO"))] + [((), ("N1",))] * 3 + [INSIDE] * 5,
        ["FREE/2 N1/2", "P2/0 N1/2", "P2/0 STO/1", "P1/1 STO/1", "P1/1 STO/0",
         "P2/1 STO/0", "P2/1 STO/1", "P1/1 STO/1", "P1/1 N1/0"],
    ),
    # a run entered on a positive half, VOUTN1 alone requesting from its second crossing: the run is held
    # to 8 crossings, the positive half that ends it is free, and VOUTN1 charges in the next half
    "lone_n1_during_run": (
        [ALL_ABOVE, (("N1",), ABOVE_BUT["N1"][1])] + [ABOVE_BUT["N1"]] * 9 + [ALL_ABOVE] * 3,
        ["FREE/2 N1/2", "FW/0 N1/2", "FW/0 FW/3"] + ["FW/3 FW/3"] * 6
        + ["FREE/3 FW/3", "FREE/3 N1/2", "FREE/0 N1/2", "FREE/0 FW/2", "FW/3 FW/2"],
    ),
    # VSTO alone holds the run, VOUTP2 as the second request ends it
    "two_requests_end_run": (
        [ALL_ABOVE] * 3 + [(("STO",), ("P1", "P2", "N1")), ((), ("P1", "P2", "N1")),
                           (("P2",), ("P1", "N1"))] + [((), ("P1", "N1"))] * 4,
        ["FREE/2 N1/2", "FW/0 N1/2", "FW/0 FW/3", "FW/3 FW/3", "FW/3 FW/3", "FW/3 FW/3", "FW/3 FW/3",
         "P2/3 FW/3", "P2/3 STO/1", "P2/1 STO/1"],
    ),
    # VOUTP1 alone through a run: the restart half cannot reach it, the negative spare half with both
    # negatives above is free instead of a new run, and VOUTP1 charges next; once it clears, a run starts
    "reentry_refused": (
        [ALL_ABOVE, (("P1",), ABOVE_BUT["P1"][1])] + [ABOVE_BUT["P1"]] * 9 + [ALL_ABOVE] * 3,
        ["FREE/2 N1/2", "FW/0 N1/2", "FW/0 FW/3"] + ["FW/3 FW/3"] * 6
        + ["FREE/3 FW/3", "FREE/3 FREE/2", "P1/2 FREE/2", "P1/2 FW/0", "FW/3 FW/0"],
    ),
}

# test-mode cases worked by hand: (tm, rst_n, por_n, below, above) and the outputs that differ
# from reset (enables and ox low, both branches 2, test outputs low)
DIRECTED_TEST_MODE = [
    ((1, 0, 1, (), ()), {"en_p1": 1}),
    ((2, 0, 1, (), ()), {"en_p2": 1}),
    ((3, 0, 1, (), ()), {"en_n1": 1}),
    ((4, 0, 1, (), ()), {"en_n2": 1}),
    ((5, 0, 1, (), ()), {"oxp": 1, "oxn": 1}),
    ((9, 0, 1, (), ("P1",)), {"atest_drive": 1, "atest_level": 1}),
    ((8, 0, 1, (), ("P1",)), {"atest_drive": 1}),
    ((14, 0, 1, ("STO",), ()), {"atest_drive": 1, "atest_level": 1}),
    ((15, 0, 1, ("STO",), ()), {"atest_drive": 1}),
    ((12, 0, 1, ("N1",), ("P2",)), {"atest_drive": 1, "atest_level": 1}),
    ((16, 0, 1, (), ()), {"tap_select": 0x01}),
    ((21, 0, 1, (), ()), {"tap_select": 0x20}),
    ((23, 0, 1, (), ()), {"tap_select": 0x80}),
    ((6, 0, 1, ("P1",), ("P1",)), {}),
    ((24, 0, 1, (), ()), {}),
    ((3, 0, 0, (), ()), {}),
    ((21, 0, 0, (), ()), {}),
    ((5, 1, 1, (), ()), {}),
    ((9, 1, 1, (), ("P1",)), {}),
]

RESET_PINS = {"en_p1": 0, "en_p2": 0, "en_n1": 0, "en_n2": 0, "oxp": 0, "oxn": 0,
              "brp": 0b0100, "brn": 0b0100, "tap_select": 0, "atest_drive": 0, "atest_level": 0}


class Vectors:
    """Steps for the testbench: the pins to apply and the outputs expected after them."""

    def __init__(self):
        self.model = Sequencer()
        self.lines = []
        self.disagreements = []

    def step(self, tag, rst_n, por_n, zcd, below=(), above=(), tm=0, expected=None):
        self.model.apply(rst_n, por_n, zcd, below, above, tm)
        pins = self.model.outputs()
        if expected is not None and expected != pins:
            self.disagreements.append("%s model %06x hand %06x"
                                      % (tag, pack_outputs(pins), pack_outputs(expected)))
        pins = expected if expected is not None else pins
        word = pack_inputs(rst_n, por_n, zcd, below, above, tm)
        self.lines.append("%04x %06x %s" % (word, pack_outputs(pins), tag))
        return pins

    def restart(self, tag, zcd=0):
        self.step(tag + ":reset", 0, 1, zcd)
        self.step(tag + ":release", 1, 1, zcd)

    # hand-worked sequences
    def directed(self):
        for name, (levels, expected) in DIRECTED.items():
            self.restart(name)
            zcd = 0
            for index, ((below, above), want) in enumerate(zip(levels, expected)):
                zcd ^= 1
                self.step("%s:%d" % (name, index + 1), 1, 1, zcd, below, above,
                          expected=expected_from_summary(want, self.model.outputs()))
        for index, ((tm, rst_n, por_n, below, above), differs) in enumerate(DIRECTED_TEST_MODE):
            self.step("test_mode_reset:%d" % index, 0, 1, 0)
            self.step("test_mode:%d" % index, rst_n, por_n, 0, below, above, tm,
                      expected=dict(RESET_PINS, **differs))

    # every test-mode code, in and out of reset, with zcd moving under it
    def test_mode_sweep(self, rng):
        for tm in range(32):
            for rst_n, por_n in ((0, 1), (1, 1), (0, 0), (1, 0)):
                self.restart("tm%d" % tm, self.model.zcd)
                for _ in range(rng.randrange(2, 9)):
                    self.step("tm%d:run" % tm, 1, 1, self.model.zcd ^ 1, *random_levels(rng))
                for index in range(3):
                    below, above = random_levels(rng)
                    self.step("tm%d:rst%d_por%d:%d" % (tm, rst_n, por_n, index), rst_n, por_n,
                              self.model.zcd ^ (index == 2), below, above, tm)

    # comparator levels from a walk of each output about its window, resets at random
    def random_run(self, rng, crossings, tag):
        state = {output: 0 for output in OUTPUTS}
        self.restart(tag, rng.randrange(2))
        for index in range(crossings):
            for output in OUTPUTS:
                if rng.random() < 0.3:
                    state[output] = max(-1, min(1, state[output] + rng.choice((-1, 1))))
            below = {output for output in OUTPUTS if state[output] < 0}
            above = {output for output in OUTPUTS if state[output] > 0}
            if rng.random() < 0.02:
                inverted = rng.choice(OUTPUTS)
                below.add(inverted)
                above.add(inverted)
            tm = rng.randrange(32) if rng.random() < 0.05 else 0
            label = "%s:%d" % (tag, index)
            if rng.random() < 0.004:
                self.step(label + ":reset", 0, rng.randrange(2), self.model.zcd, below, above, tm)
                self.step(label + ":release", 1, 1, self.model.zcd, below, above, tm)
            if rng.random() < 0.05:
                self.step(label + ":between", 1, 1, self.model.zcd, *random_levels(rng), tm)
            self.step(label, 1, 1, self.model.zcd ^ 1, below, above, tm)

    def random_bits(self, rng, crossings, tag):
        self.restart(tag, rng.randrange(2))
        for index in range(crossings):
            self.step("%s:%d" % (tag, index), 1, 1, self.model.zcd ^ 1, *random_levels(rng))


def uncovered(coverage):
    """Rules of the action table and armed branches that no crossing exercised."""
    wanted = ["%s:%s" % (rule, side) for rule in RULES for side in ("positive", "negative")]
    # no negative output can be charged from an empty tank
    wanted.remove("two_requests_second_choice:negative")
    wanted.remove("fill_second_choice:negative")
    wanted += ["branch:%s:after_%s" % (side, action) for side in PRECEDING for action in PRECEDING[side]]
    return [name for name in wanted if coverage[name] == 0]


def random_levels(rng):
    below = {output for output in OUTPUTS if rng.random() < 0.5}
    above = {output for output in OUTPUTS if rng.random() < 0.5}
    return below, above


def expected_from_summary(text, current):
    """Pins from the "positive/brp negative/brn" notation of the directed cases."""
    pins = dict(current)
    for half, side in zip(text.split(), ("positive", "negative")):
        action, branch = half.split("/")
        one, two, ox = ("en_p1", "en_p2", "oxp") if side == "positive" else ("en_n1", "en_n2", "oxn")
        pins[one] = int(action in ("P1", "N1"))
        pins[two] = int(action in ("P2", "STO"))
        pins[ox] = int(action == FREEWHEEL)
        pins["brp" if side == "positive" else "brn"] = 1 << int(branch)
    return pins


def build(seed=678, crossings=20000):
    rng = random.Random(seed)
    vectors = Vectors()
    vectors.directed()
    vectors.test_mode_sweep(rng)
    vectors.random_run(rng, crossings, "walk")
    vectors.random_bits(rng, crossings // 4, "bits")
    return vectors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="vector file to write")
    parser.add_argument("--seed", type=int, default=678)
    parser.add_argument("--crossings", type=int, default=20000)
    args = parser.parse_args(argv)

    vectors = build(args.seed, args.crossings)
    with open(args.out, "w") as handle:
        handle.write("\n".join(vectors.lines) + "\n")
    for line in vectors.disagreements:
        print("reference miss " + line)
    print("reference_misses = %d" % len(vectors.disagreements))
    print("steps = %d" % len(vectors.lines))


if __name__ == "__main__":
    sys.exit(main())
