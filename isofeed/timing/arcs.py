"""What a cell does, for characterisation: its free inputs, the changes that move an output, and its arcs."""

import itertools
from dataclasses import dataclass


@dataclass(frozen=True)
class Spec:
    cell: object
    inputs: tuple
    outputs: tuple
    functions: dict
    fixed: dict
    quiet: tuple
    when: str

    @property
    def levels(self):
        return self.cell.levels

    def full(self, state):
        return self.cell.settle({**state, **self.fixed})

    def evaluate(self, state):
        values = self.full(state)
        return {pin: self.functions[pin](values) for pin in self.outputs}

    def function_text(self):
        return {pin: self.functions[pin].text for pin in self.outputs}


def spec(cell, vref):
    """The cell as a library at vref describes it. At Vref = VDD/2 the reset level is no logic value,
    so an FTL cell's clock is held low, leaves the function, and the arcs hold only while it is low."""
    quiet = (cell.ftl.complement,) if cell.ftl else ()
    free = tuple(pin for pin in cell.inputs if pin not in cell.follows)
    if vref == "half" and cell.ftl:
        clock = cell.ftl.clock
        return Spec(cell, tuple(pin for pin in free if pin != clock), cell.outputs, cell.functions["half"],
                    {clock: 0}, quiet + (clock,), f"!{clock}")
    return Spec(cell, free, cell.outputs, cell.functions.get("zero", {}), {}, quiet, "")


def level(spec, pin, bit, vdd):
    """Volts for a logic level. A stated level is (low, high offset from VDD)."""
    low, high = spec.levels.get(pin, (0.0, 0.0))
    return low if bit == 0 else vdd + high


def swing(spec, pin, vdd):
    return level(spec, pin, 0, vdd), level(spec, pin, 1, vdd)


@dataclass(frozen=True)
class Change:
    output: str
    edge: str
    moved: tuple
    before: tuple
    after: tuple

    def state(self, which):
        return dict(self.before if which == "before" else self.after)


def changes(spec):
    """Every single-input change that moves an output, with the pins that follow it."""
    found = []
    for values in itertools.product((0, 1), repeat=len(spec.inputs)):
        before = dict(zip(spec.inputs, values))
        for pin in spec.inputs:
            if before[pin]:
                continue
            for start, end in ((before, {**before, pin: 1}), ({**before, pin: 1}, before)):
                full_start, full_end = spec.full(start), spec.full(end)
                moved = tuple(name for name in full_start if full_start[name] != full_end[name])
                out_start, out_end = spec.evaluate(start), spec.evaluate(end)
                for output in spec.outputs:
                    if out_start[output] != out_end[output]:
                        found.append(Change(output, "rise" if out_end[output] else "fall", moved,
                                            tuple(sorted(full_start.items())), tuple(sorted(full_end.items()))))
    return found


def arcs(spec):
    """(related pin, output) -> its changes. A pin in quiet moves only with another and has no arcs."""
    table = {}
    for change in changes(spec):
        for pin in change.moved:
            if pin not in spec.quiet:
                table.setdefault((pin, change.output), []).append(change)
    return table


def sense(changes_of_arc, pin):
    same = {(dict(c.after)[pin] == 1) == (c.edge == "rise") for c in changes_of_arc}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


def euler_walk(count):
    """A closed walk over the cube of count inputs that takes every single-input change once in
    each direction, from all inputs low."""
    out = {state: [state ^ (1 << bit) for bit in range(count)] for state in range(1 << count)}
    stack, walk = [0], []
    while stack:
        here = stack[-1]
        if out[here]:
            stack.append(out[here].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [tuple((state >> (count - 1 - bit)) & 1 for bit in range(count)) for state in walk]


def walk_vectors(cell):
    """The sign-off vectors of an FTL cell at Vref = VDD/2: one reset and one evaluation, then the walk."""
    evaluating = spec(cell, "half")
    clocks = (cell.ftl.clock, cell.ftl.complement)
    shown = lambda state: " ".join(f"{pin}={value}" for pin, value in state.items() if pin not in clocks)
    first = evaluating.full(dict.fromkeys(evaluating.inputs, 0))
    lines = [f"? {clocks[0]}=1 {clocks[1]}=0 {shown(first)}", f"{clocks[0]}=0 {clocks[1]}=1"]
    for values in euler_walk(len(evaluating.inputs))[1:]:
        lines.append(shown(evaluating.full(dict(zip(evaluating.inputs, values)))))
    return lines
