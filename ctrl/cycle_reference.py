"""Cycle model of dincap_ctrl, the reference that the logic bench holds the RTL to."""

from dataclasses import dataclass, field

CHARGE_CYCLES = 16
READY_CYCLES = 32
TRIM_RESET = 4
OUTPUTS = ("EN", "TEST", "CHG", "TRIM0", "TRIM1", "TRIM2", "READY")


@dataclass
class Controller:
    reset_sync: list = field(default_factory=lambda: [0, 0])
    en_sync: list = field(default_factory=lambda: [0, 0])
    test_sync: list = field(default_factory=lambda: [0, 0])
    trim_meta: int = TRIM_RESET
    trim_sync: int = TRIM_RESET
    en: int = 0
    test: int = 0
    chg: int = 0
    ready: int = 0
    trim: int = TRIM_RESET
    count: int = 0

    def reset(self):
        """rst_n low: every register takes its reset value at once."""
        self.__init__()

    def edge(self, en_req, test_req, trim_in):
        """One rising clock edge with rst_n high."""
        if not self.reset_sync[1]:
            self.reset_sync = [1, self.reset_sync[0]]
            return
        en_sync, test_sync, trim_sync = self.en_sync[1], self.test_sync[1], self.trim_sync
        self.en_sync = [en_req, self.en_sync[0]]
        self.test_sync = [test_req, self.test_sync[0]]
        self.trim_sync, self.trim_meta = self.trim_meta, trim_in

        test_change = self.en and test_sync != self.test
        trim_load = self.test and trim_sync != self.trim
        if not en_sync:
            self.en = self.test = self.chg = self.ready = self.count = 0
            self.trim = trim_sync
        elif not self.en:
            self.en, self.chg, self.count = 1, 1, 0
        elif test_change and not self.chg:
            self.chg, self.ready, self.count = 1, 0, 0
        elif test_change or trim_load:
            if test_change:
                self.test = test_sync
            if trim_load:
                self.trim = trim_sync
            self.chg, self.ready, self.count = 1, 0, 0
        else:
            self.count = min(self.count + 1, READY_CYCLES)
            self.chg = int(self.count < CHARGE_CYCLES)
            self.ready = int(self.count == READY_CYCLES)

    def outputs(self):
        bits = [(self.trim >> bit) & 1 for bit in range(3)]
        return dict(zip(OUTPUTS, (self.en, self.test, self.chg, *bits, self.ready)))


def level_at(events, name, time):
    """The level of an input at a time, from a time-ordered list of (time, name, level)."""
    level = None
    for event_time, event_name, event_level in events:
        if event_time > time:
            break
        if event_name == name:
            level = event_level
    if level is None:
        raise ValueError(f"the stimulus gives {name} no level at {time:g} s")
    return level


def transitions(events, edges):
    """Expected output changes as {output: [(time, level), ...]}, the first entry at time 0.

    events are the input changes (time, name, level) for rst_n, en_req, test_req and trim_in,
    and edges the rising clock edges. A fall of rst_n resets at once; everything else moves at an edge.
    """
    events = sorted(events)
    if any(time < 0 for time, _, _ in events):
        raise ValueError("event times must not be negative")
    resets = [time for time, name, level in events if name == "rst_n" and level == 0 and time > 0]
    controller = Controller()
    if level_at(events, "rst_n", 0) != 0:
        raise ValueError("the stimulus must start in reset, so that the model starts known")
    current = controller.outputs()
    changes = {name: [(0.0, level)] for name, level in current.items()}

    def record(time):
        nonlocal current
        new = controller.outputs()
        for name in OUTPUTS:
            if new[name] != current[name]:
                changes[name].append((time, new[name]))
        current = new

    previous = 0.0
    for edge in sorted(edges):
        for time in resets:
            if previous < time <= edge:
                controller.reset()
                record(time)
        if level_at(events, "rst_n", edge):
            controller.edge(level_at(events, "en_req", edge), level_at(events, "test_req", edge), level_at(events, "trim_in", edge))
        record(edge)
        previous = edge
    return changes


def level_between(changes, time):
    """The expected level at a time, from one output's list of changes."""
    level = changes[0][1]
    for change_time, change_level in changes:
        if change_time > time:
            break
        level = change_level
    return level
