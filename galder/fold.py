from dataclasses import dataclass

from .template import load


class Infeasible(Exception):
    pass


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


def fold(devices, largest_n, largest_p):
    fingers = []
    for device in devices:
        largest = largest_n if device.kind == "n" else largest_p
        try:
            count, width = finger_count(device.width, largest)
        except Infeasible as error:
            raise Infeasible(f"{device.name}: {error}") from None
        for index in range(count):
            fingers.append(Finger(device.name, device.kind, device.model, device.gate, device.drain,
                                  device.source, width, device.length, index))
    return fingers


def legal_widths(devices, kind, largest):
    """Largest-finger values, tallest first, under which every device of the row folds legally."""
    grid, floor = load().rule["grid"], load().rule["width_floor"]
    candidates = {largest}
    for device in devices:
        if device.kind != kind:
            continue
        for count in range(1, device.width // floor + 1):
            finger = -(-device.width // (count * grid)) * grid
            if floor <= finger <= largest:
                candidates.add(finger)
    legal = []
    for candidate in sorted(candidates, reverse=True):
        try:
            for device in devices:
                if device.kind == kind:
                    finger_count(device.width, candidate)
        except Infeasible:
            continue
        legal.append(candidate)
    return legal
