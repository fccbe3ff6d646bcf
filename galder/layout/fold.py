from dataclasses import dataclass
from functools import cache

from ..template import largest_finger, load, threshold


class Infeasible(Exception):
    """An attempt that cannot be laid out; where holds the x (nm) of the trouble, if it has a place."""

    def __init__(self, message, where=()):
        super().__init__(message)
        self.where = tuple(where)


@dataclass(frozen=True)
class Finger:
    device: str
    kind: str
    model: str
    gate: str
    drain: str
    source: str
    width: int
    length: int
    index: int

    @property
    def name(self):
        return f"{self.device}#{self.index}"

    @property
    def vt(self):
        return threshold(self.model)

    @property
    def span(self):
        return gate_span(self.length)


@cache
def gate_span(length):
    """Gate columns that a gate of this length takes, keeping each edge as far from its contact as a 0.15 gate does."""
    template, rules = load(), load().rule
    clearance = (template.site_width - rules["poly_width"]) // 2
    return max(1, -(-(length + 2 * clearance) // template.site_width))


def finger_count(width, largest, floor=None, grid=None):
    """(n, finger width) with width / n <= largest and >= floor, snapped to the grid within 1% of the total."""
    rules = load().rule
    floor = rules["width_floor"] if floor is None else floor
    grid = rules["grid"] if grid is None else grid
    count = -(-width // largest)
    finger = width / count
    if finger < floor:
        raise Infeasible(f"W {width / 1000:g} um against a {largest / 1000:g} um finger needs {count} fingers "
                         f"of {finger / 1000:.3f} um, under the {floor / 1000:g} um floor")
    snapped = int(round(finger / grid)) * grid
    if snapped > largest:
        snapped -= grid
    if snapped < floor:
        snapped += grid
    if abs(snapped * count - width) > 0.01 * width:
        raise Infeasible(f"W {width / 1000:g} um does not split into {count} fingers on the {grid} nm grid within 1%")
    return count, snapped


def finger_limit(kind, model, largest):
    """The largest finger of a device in a row whose tallest finger is largest."""
    return largest_finger(kind, bool(threshold(model)), largest)


def fold(devices, largest_n, largest_p):
    fingers = []
    for device in devices:
        largest = finger_limit(device.kind, device.model, largest_n if device.kind == "n" else largest_p)
        try:
            count, width = finger_count(device.width, largest)
        except Infeasible as error:
            raise Infeasible(f"{device.name}: {error}") from None
        for index in range(count):
            fingers.append(Finger(device.name, device.kind, device.model, device.gate, device.drain,
                                  device.source, width, device.length, index))
    return fingers


def legal_widths(devices, kind, largest):
    """Tallest-finger values of a row, tallest first, under which every device of the row folds legally."""
    grid, floor = load().rule["grid"], load().rule["width_floor"]
    row = [device for device in devices if device.kind == kind]
    candidates = {largest}
    for device in row:
        inset = largest - finger_limit(kind, device.model, largest)
        for count in range(1, device.width // floor + 1):
            finger = -(-device.width // (count * grid)) * grid
            if floor <= finger <= largest - inset:
                candidates.add(finger + inset)
    legal = []
    for candidate in sorted(candidates, reverse=True):
        try:
            for device in row:
                finger_count(device.width, finger_limit(kind, device.model, candidate))
        except Infeasible:
            continue
        legal.append(candidate)
    return legal
