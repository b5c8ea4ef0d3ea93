import queue
import re
import subprocess
import threading
from dataclasses import dataclass, field

import numpy as np

from flashadc import array, spice
from flashadc.array import BITS, EDGES, SLICES

PERIODS = 1  # own edges a step holds its probe, at the least
TRIM_HOLD = 3  # own edges a step with new trim codes holds, at the least
SWITCH_DELAY = 0.1e-9  # s, after the midpoint between the other kind's edge and the own edge
RAMP = 50e-12  # s, input level change
READ_LEAD = 20e-12  # s, read ahead of the switch that ends the hold
TRIM_LEAD = 0.15e-9  # s, trim change ahead of the other kind's edge, which resets the comparator
FIRST_HALT = 1.5  # sub-clock periods of start-up before the edges are measured
SWITCH_MARGIN = 20e-12  # s, least time from the start-up halt to the first switch
EDGE_TOLERANCE = 5e-12  # s
TIME_TOLERANCE = 1e-14  # s, a halt lands on its own breakpoint
RUN_LIMIT = 250e-9  # s, about twice the longest search, so a stop that is never met ends the run within minutes


# SCHEDULE
@dataclass(frozen=True)
class Schedule:
    """Sub-clock edges of the run and the switch, read and trim times around them.

    A comparator's own edge is the rising edge of its leaf, clk_r's for the rising comparators and
    clk_f's for the falling ones. Edge 0 of each kind is the first one whose input switch comes after
    the start-up halt. The inputs change at each own edge's switch, as edge_levels places it, and a
    decision is read just before the switch that follows it, when the comparator's hold latch has shut.
    """
    rise: float  # s, clk_r leaf rising edge 0
    fall: float  # s, clk_f leaf rising edge 0
    period: float  # s, sub-clock period

    @classmethod
    def after(cls, start, last_rise, last_fall, period):
        if not 0 < last_rise < start or not 0 < last_fall < start or abs(last_rise - last_fall) > period:
            raise spice.SimulationError(f"sub-clock edges at {last_rise:.4e} s (clk_r) and {last_fall:.4e} s "
                                        f"(clk_f) do not fit a start-up halt at {start:.4e} s")
        rise, fall = last_rise, last_fall
        draft = cls(rise, fall, period)
        while draft.switch("rise", 0) < start + SWITCH_MARGIN:
            rise += period
            draft = cls(rise, fall, period)
        while draft.switch("fall", 0) < start + SWITCH_MARGIN:
            fall += period
            draft = cls(rise, fall, period)
        return draft

    def edge(self, kind, index):
        return (self.rise if kind == "rise" else self.fall) + index * self.period

    def other(self, kind, index, after):
        """The other kind's edge just after (or just before) edge `index`."""
        edge = self.edge(kind, index)
        other = self.fall if kind == "rise" else self.rise
        count = np.ceil((edge - other) / self.period) if after else np.floor((edge - other) / self.period)
        return other + self.period * count

    def switch(self, kind, index):
        return 0.5 * (self.other(kind, index, after=False) + self.edge(kind, index)) + SWITCH_DELAY

    def read(self, kind, index):
        """Where the decision of edge `index` is read."""
        return self.switch(kind, index + 1) - READ_LEAD

    def trim(self, kind, index):
        """Where new trim codes go on during the evaluation that edge `index` starts.

        The tap nodes are low there. A trim bit switched off while its tap node is high keeps its
        bottom plate at ground, the next falling tap pulls that plate below ground until the switch's
        junction clamps it, and the bit then loads the tap as if partly on (one code low at tt).
        """
        return self.other(kind, index, after=True) - TRIM_LEAD


def level_points(switch, edge, current, level):
    """Absolute PWL points for one slice's differential input from its switch on.

    A level is a voltage, or (time after the edge, voltage) points such as a ramp through the threshold.
    """
    if isinstance(level, (int, float, np.floating)):
        return [(switch, current), (switch + RAMP, float(level))]
    relative = [(float(offset), float(value)) for offset, value in level]
    if not relative:
        raise ValueError("a level needs one point at least")
    points = [(switch, current), (switch + RAMP, relative[0][1])] + [(edge + offset, value) for offset, value in relative]
    times = [time for time, _ in points]
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"level points {relative} start before the switch at {switch + RAMP:.4e} s")
    return points


def decisions_at(time, waves, when, half):
    """Levels read from a record at the given times; waves holds one column a comparator."""
    if time.size < 2 or not time[0] <= np.min(when) or not np.max(when) <= time[-1]:
        raise spice.SimulationError(f"record from {time[0]:.4e} to {time[-1]:.4e} s does not cover the reads")
    return [int(np.interp(moment, time, waves[:, column]) > half) for column, moment in enumerate(when)]


# NGSPICE SESSION
FAILURES = re.compile(r"(?i)(^\s*error\b|\berror:|timestep too small|singular matrix|aborted|could not find|"
                      r"unknown subckt|no such (command|device|vector|parameter)|\bfailed!|out of interval)")


MET = re.compile(r"(?m)^\s*(\d+)\s*: condition met")


def check_reply(text, where):
    for line in text.splitlines():
        if FAILURES.search(line):
            raise spice.SimulationError(f"{where}: {line.strip()}")
    return text


class Session:
    """An interactive ngspice on a pipe. Each batch of commands ends with an echoed marker, so a reply
    is complete when its marker line arrives; a reply cut short or carrying an error raises."""

    def __init__(self, setup, name, body, program=("stdbuf", "-oL", "ngspice", "-p")):
        folder = setup.folder
        spice.write_spiceinit(folder)
        deck = folder / f"{name}.sp"
        deck.write_text(f"{name}\n{setup.header}\n.include {setup.netlist}\n{body}\n.end\n")
        self.where = folder / f"{name}.log"
        self.log = self.where.open("w")
        self.count = 0
        self.met = []
        self.process = subprocess.Popen([*program, deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, commands):
        self.count += 1
        marker = f"@@reply {self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise spice.SimulationError(f"ngspice took no commands ({error}); see {self.where}") from error
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.rstrip("\n") == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise spice.SimulationError(f"ngspice ended without a reply to {commands[0] if commands else 'echo'!r}; "
                                        f"see {self.where}")
        return check_reply("\n".join(lines), self.where)

    def values(self, commands, names):
        return spice.values(self.send(commands), names, self.where)

    def advance(self, stops, first=False):
        """Run on through each stop in turn; every halt must land on its stop.

        A stop stays in ngspice's list after it is met and is tested again at every time point, which
        made a run of a hundred halts half as slow again, so each one is deleted once met.
        """
        for stop in stops:
            commands = [f"delete {number}" for number in self.met]
            commands += [f"stop when time={stop:.9e}", "run" if first else "resume",
                         "let now = time[length(time)-1]", "print now"]
            reply = self.send(commands)
            found = spice.values(reply, ["now"], self.where)
            self.met = MET.findall(reply)
            first = False
            if len(self.met) != 1 or abs(found["now"] - stop) > TIME_TOLERANCE:
                raise spice.SimulationError(f"ngspice halted at {found['now']:.6e} s on {len(self.met)} stops, "
                                            f"not at {stop:.6e} s; see {self.where}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()


# LANES
class Lane:
    """One edge kind's searches, run in their own thread; decide() hands a probe to the controller and
    waits for its decisions. A probe is 15 (level, trim code) pairs."""

    def __init__(self, kind, program):
        self.kind = kind
        self.requests = queue.Queue(maxsize=1)
        self.replies = queue.Queue(maxsize=1)
        self.result = None
        self.error = None
        self.done = False
        self.probe = None
        self.thread = threading.Thread(target=self.work, args=(program,), daemon=True)

    def work(self, program):
        try:
            self.result = program(self)
        except BaseException as error:  # handed to the controller's thread
            self.error = error
        self.requests.put(None)

    def decide(self, probe):
        probe = [(level, int(code)) for level, code in probe]
        if len(probe) != len(SLICES):
            raise ValueError(f"a probe holds {len(SLICES)} comparators, not {len(probe)}")
        for _, code in probe:
            array.trim_nodes(code)
        self.requests.put(probe)
        reply = self.replies.get()
        if isinstance(reply, BaseException):
            raise reply
        return reply

    def start(self):
        self.thread.start()
        return self.next_probe()

    def answer(self, decisions):
        self.replies.put(decisions)
        return self.next_probe()

    def next_probe(self):
        probe = self.requests.get()
        if probe is None:
            self.done = True
            if self.error is not None:
                raise self.error
            return None
        self.probe = probe
        return probe

    def abandon(self, error):
        if not self.done and self.thread.is_alive():
            self.replies.put(error)


# CONTROLLED RUN
@dataclass
class Step:
    kind: str
    index: int  # own edge whose decision was used
    probe: list
    decisions: list
    repeat: bool  # the own edge before held the same probe and codes


@dataclass
class Outcome:
    rise: object
    fall: object
    schedule: Schedule
    steps: list = field(default_factory=list)
    record: object = None

    def reads(self, entry):
        """Times at which a step's decisions are read again from the record: before the hold latch
        shuts, just before the next own edge, and the own edge before when it held the same probe."""
        schedule, kind, index = self.schedule, entry.kind, entry.index
        times = {"open": schedule.other(kind, index, after=True) - TRIM_LEAD - READ_LEAD,
                 "late": schedule.edge(kind, index + 1) - array.SAMPLE_LEAD}
        if entry.repeat:
            times["repeat"] = schedule.read(kind, index - 1)
        return times

    def comparison(self, setup):
        """Count of comparator decisions, of repeated ones, and of reads from the record that differ
        from the decision used."""
        time, waves = spice.read_table(self.record, len(array.saved_vectors()))
        half = setup.corner.half
        counts = {"decisions": 0, "repeated": 0, "open": 0, "late": 0, "repeat": 0}
        for entry in self.steps:
            columns = waves[:, 2:17] if entry.kind == "rise" else waves[:, 17:32]
            counts["decisions"] += len(entry.decisions)
            counts["repeated"] += len(entry.decisions) * entry.repeat
            for label, moment in self.reads(entry).items():
                again = decisions_at(time, columns, [moment] * len(SLICES), half)
                counts[label] += sum(a != b for a, b in zip(again, entry.decisions))
        return counts


def bit_source(edge, k, bit):
    return f"vtrim_{edge}_{k}_{bit}"


def deck(corner, levels, codes):
    """The slice array with every trim bit from its own source and every input from a PWL source."""
    lines = array.array_circuit(corner, [[(0.0, level), (1e-9, level)] for level in levels], None, RUN_LIMIT,
                                bit_nodes=True)
    for edge in EDGES:
        for k in SLICES:
            for bit, node in zip(BITS, array.trim_nodes(codes[edge][k - 1], "high")):
                value = corner.vdd if node == "high" else 0.0
                lines.append(f"{bit_source(edge, k, bit)} {array.bit_node(edge, k, bit)} 0 {value}")
    lines += [array.spice_continued(".save", array.saved_vectors(), ""), array.OPTIONS,
              f".tran {array.STEP} {RUN_LIMIT:.4e} uic"]
    return "\n".join(lines)


def first_level(level):
    return float(level) if isinstance(level, (int, float, np.floating)) else float(level[0][1])


class Inputs:
    """The PWL of every slice's input and the code on every trim source, as last programmed."""

    def __init__(self, corner, levels, codes):
        self.corner = corner
        self.points = {k: [(0.0, levels[k - 1])] for k in SLICES}
        self.codes = {edge: list(codes[edge]) for edge in EDGES}

    def level_commands(self, now, switch, edge, levels):
        """Commands that add a switch to each slice's level for the coming edge, and the PWL corners
        still ahead."""
        commands, corners = [], set()
        for k in SLICES:
            held = self.points[k][-1][1]
            if isinstance(levels[k - 1], (int, float, np.floating)) and abs(levels[k - 1] - held) < 1e-9:
                continue
            points = self.points[k] + level_points(switch, edge, held, levels[k - 1])
            if np.any(np.diff([time for time, _ in points]) <= 0) or switch < now:
                raise ValueError(f"slice {k}: a switch at {switch:.4e} s falls inside the level already programmed")
            self.points[k] = points
            times, values = zip(*points)
            ahead = [(now, float(np.interp(now, times, values)))] + [point for point in points if point[0] > now]
            corners.update(time for time, _ in ahead[1:])
            for side, sign in (("p", 1), ("n", -1)):
                words = " ".join(f"{time:.9e} {array.COMMON_MODE + sign * value / 2:.6f}" for time, value in ahead)
                commands.append(f"alter @v{side}{k}[pwl] = [ {words} ]")
        return commands, sorted(corners)

    def trim_commands(self, edge, codes):
        commands = []
        for k in SLICES:
            old = array.trim_nodes(self.codes[edge][k - 1], "high")
            new = array.trim_nodes(codes[k - 1], "high")
            for bit, before, after in zip(BITS, old, new):
                if before != after:
                    value = self.corner.vdd if after == "high" else 0.0
                    commands.append(f"alter {bit_source(edge, k, bit)} dc={value}")
        self.codes[edge] = list(codes)
        return commands


def run(setup, name, programs, periods=PERIODS):
    """One ngspice run that steps every lane's probes between sub-clock periods until all lanes end.

    programs maps "rise" and "fall" to a callable that takes its Lane and returns that lane's result.
    A step holds its probe over `periods` own edges and uses the decision of the last. A step with
    new trim codes holds TRIM_HOLD edges, because the codes go on late in the first one's evaluation,
    and at ss_cold the SAR ended a code away from fresh runs at four more comparators when the
    decision of the second edge was used.
    """
    if periods not in (1, 2):
        raise ValueError(f"a step holds one or two own edges, not {periods}")
    lanes = {edge: Lane(edge, programs[edge]) for edge in EDGES}
    session = None
    try:
        probes = {edge: lanes[edge].start() for edge in EDGES}
        if all(probe is None for probe in probes.values()):
            return Outcome(lanes["rise"].result, lanes["fall"].result, None)
        levels = [first_level((probes["rise"] or probes["fall"])[k - 1][0]) for k in SLICES]
        codes = {edge: [code for _, code in probes[edge]] if probes[edge] else [16] * 15 for edge in EDGES}
        corner = setup.corner
        session = Session(setup, name, deck(corner, levels, codes))
        inputs = Inputs(corner, levels, codes)
        for lane in lanes.values():
            lane.probe = lane.probe or [(level, 16) for level in levels]

        # Start-up, then the sub-clock edges
        period = 2.0 / corner.fclk
        start = FIRST_HALT * period
        session.advance([start], first=True)
        found = session.values([f"meas tran last_{edge} when v({array.LEAVES[edge]})={corner.half} rise=last"
                                for edge in EDGES], ["last_rise", "last_fall"])
        schedule = Schedule.after(start, found["last_rise"], found["last_fall"], period)
        outcome = Outcome(None, None, schedule)

        # Events: input switches of both kinds, trim changes, and PWL corners that only need a breakpoint
        events = [(schedule.switch(edge, 0), "switch", edge, 0) for edge in EDGES]
        decision = {edge: periods - 1 for edge in EDGES}  # own edge whose decision ends the step
        repeat = {edge: periods > 1 for edge in EDGES}
        corners = set()
        while True:
            events.sort(key=lambda event: event[0])
            now, action, edge, value = events.pop(0)
            session.advance([time for time in sorted(corners) if time < now - TIME_TOLERANCE] + [now])
            corners = {time for time in corners if time > now + TIME_TOLERANCE}
            lane = lanes[edge]
            if action == "trim":
                session.send(inputs.trim_commands(edge, value))
                continue

            index = value
            if index - 1 == decision[edge] and not lane.done:
                decisions = read_step(session, schedule, edge, index - 1, corner.half)
                outcome.steps.append(Step(edge, index - 1, lane.probe, decisions, repeat[edge]))
                old = [code for _, code in lane.probe]
                if lane.answer(decisions) is not None:
                    new = [code for _, code in lane.probe]
                    hold = periods
                    if new != old:
                        events.append((schedule.trim(edge, index), "trim", edge, new))
                        hold = max(hold, TRIM_HOLD)
                    decision[edge] = index + hold - 1
                    repeat[edge] = hold > 1 and new == old
            if all(item.done for item in lanes.values()):
                break
            commands, ahead = inputs.level_commands(now, now, schedule.edge(edge, index),
                                                    [level for level, _ in lane.probe])
            session.send(commands)
            corners |= set(ahead)
            events.append((schedule.switch(edge, index + 1), "switch", edge, index + 1))

        # Run on until the record holds every read of the comparison
        last = max(max(outcome.reads(entry).values()) for entry in outcome.steps) + RAMP
        session.advance([time for time in sorted(corners) if time < last - TIME_TOLERANCE] + [last])
        outcome.record = setup.folder / f"{name}_record.txt"
        session.send([f"wrdata {outcome.record.name} " + " ".join(array.saved_vectors())])
        outcome.rise, outcome.fall = lanes["rise"].result, lanes["fall"].result
        return outcome
    finally:
        for lane in lanes.values():
            lane.abandon(spice.SimulationError(f"{name}: the controlled run stopped"))
        if session is not None:
            session.close()


def read_step(session, schedule, edge, index, half):
    """Decisions of edge `index`, read in the halted run, after a check that the edge is where the
    schedule put it."""
    expected = schedule.edge(edge, index)
    names = ["last_edge"] + [f"d_{k}" for k in SLICES]
    commands = [f"meas tran last_edge when v({array.LEAVES[edge]})={half} rise=last"]
    commands += [f"meas tran d_{k} find v(q_{edge}_{k}) at={schedule.read(edge, index):.9e}" for k in SLICES]
    found = session.values(commands, names)
    if abs(found["last_edge"] - expected) > EDGE_TOLERANCE:
        raise spice.SimulationError(f"{edge} leaf edge at {found['last_edge']:.6e} s, expected {expected:.6e} s")
    return [int(found[f"d_{k}"] > half) for k in SLICES]
