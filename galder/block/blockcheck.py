"""A routed block against its hand-written netlist.

Both sides are dumps written by block/dump.tcl: the netlist as OpenROAD links it, and the final
database. Every logical instance, master, port and signal connection must be the same, supply pins
must sit on their rails, the only added instances are physical ones (taps, fill), and every row
holds a TAP at each end and at the template's spacing between.
"""

import argparse
import sys
from dataclasses import dataclass, field

from ..template import load

SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
SUPPLY_TYPES = {"power", "ground"}


class DumpError(Exception):
    pass


@dataclass
class Instance:
    master: str
    status: str
    x0: float
    y0: float
    x1: float
    pins: dict = field(default_factory=dict)


@dataclass
class Dump:
    ports: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)


def read_dump(path):
    dump = Dump()
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DumpError(f"{path}: {error.strerror}") from None
    if not lines or lines[-1] != "end":
        raise DumpError(f"{path}: no end line, so the dump is cut short")
    for number, line in enumerate(lines[:-1], 1):
        words = line.split()
        try:
            kind = words[0]
            if kind == "port" and len(words) == 4:
                dump.ports[words[1]] = (words[2], words[3])
            elif kind == "row" and len(words) == 7:
                dump.rows[words[1]] = (float(words[2]), float(words[3]), float(words[4]),
                                       int(words[5]), float(words[6]))
            elif kind == "inst" and len(words) == 7:
                if words[1] in dump.instances:
                    raise ValueError("instance listed twice")
                dump.instances[words[1]] = Instance(words[2], words[3], *map(float, words[4:]))
            elif kind == "pin" and len(words) == 5:
                instance = dump.instances[words[1]]
                instance.pins[words[2]] = (words[3], words[4])
            else:
                raise ValueError("unknown line")
        except (IndexError, KeyError, ValueError) as error:
            raise DumpError(f"{path}:{number}: cannot read '{line}' ({error})") from None
    return dump


def supply_faults(name, instance):
    faults = []
    for pin, (kind, net) in sorted(instance.pins.items()):
        if kind not in SUPPLY_TYPES:
            continue
        want = SUPPLIES.get(pin)
        if want is None:
            faults.append(f"{name}/{pin}: supply pin of no known rail")
        elif net != want:
            faults.append(f"{name}/{pin}: on {net}, not {want}")
    return faults


def compare(hand, final, physical):
    """Differences between the hand netlist and the final database, one line each."""
    faults = []
    for port in sorted(set(hand.ports) | set(final.ports)):
        if port not in final.ports:
            faults.append(f"port {port}: missing from the database")
        elif port not in hand.ports:
            if port not in SUPPLIES:
                faults.append(f"port {port}: added by the flow")
        elif hand.ports[port][0] != final.ports[port][0]:
            faults.append(f"port {port}: {hand.ports[port][0]} in the netlist, {final.ports[port][0]} in the database")

    for name in sorted(set(hand.instances) | set(final.instances)):
        want, got = hand.instances.get(name), final.instances.get(name)
        if got is None:
            faults.append(f"{name}: missing from the database")
            continue
        if got.status not in ("placed", "firm", "locked", "fixed"):
            faults.append(f"{name}: not placed ({got.status})")
        if want is None:
            if got.master not in physical:
                faults.append(f"{name}: {got.master} added by the flow")
            elif any(kind not in SUPPLY_TYPES and net != "-" for kind, net in got.pins.values()):
                faults.append(f"{name}: physical {got.master} has a signal connection")
            faults += supply_faults(name, got)
            continue
        if want.master != got.master:
            faults.append(f"{name}: {want.master} in the netlist, {got.master} in the database")
            continue
        for pin in sorted(set(want.pins) | set(got.pins)):
            kind, net = want.pins.get(pin, ("signal", "-"))
            if kind in SUPPLY_TYPES:
                continue
            final_net = got.pins.get(pin, (kind, "-"))[1]
            if final_net != net:
                faults.append(f"{name}/{pin}: on {net} in the netlist, on {final_net} in the database")
        faults += supply_faults(name, got)
    return faults


def tap_faults(final, tap, every, site_width, slack=0.0005):
    """Rows without a tap at each end, or with taps further apart than every sites."""
    faults = []
    if not final.rows:
        faults.append("the database has no rows")
    pitch = every * site_width
    for row, (x0, y0, x1, _, _) in sorted(final.rows.items()):
        starts = sorted(inst.x0 for inst in final.instances.values()
                        if inst.master == tap and abs(inst.y0 - y0) < slack and x0 - slack <= inst.x0 < x1)
        ends = [inst.x1 for inst in final.instances.values()
                if inst.master == tap and abs(inst.y0 - y0) < slack and abs(inst.x1 - x1) < slack]
        if not starts or abs(starts[0] - x0) > slack:
            faults.append(f"{row}: no {tap} at its left end")
        if not ends:
            faults.append(f"{row}: no {tap} at its right end")
        for left, right in zip(starts, starts[1:]):
            if right - left > pitch + slack:
                faults.append(f"{row}: {tap} at {left:.3f} and {right:.3f} um, "
                              f"{(right - left) / site_width:.0f} sites apart (at most {every})")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="galder blockcheck")
    parser.add_argument("hand", help="dump of the hand netlist")
    parser.add_argument("final", help="dump of the final database")
    parser.add_argument("--physical", action="append", default=[], help="a master that the flow may add")
    args = parser.parse_args(argv)
    template = load()
    try:
        hand, final = read_dump(args.hand), read_dump(args.final)
    except DumpError as error:
        print(f"galder: {error}", file=sys.stderr)
        return 1
    physical = set(args.physical) | {"TAP"}
    faults = compare(hand, final, physical)
    faults += tap_faults(final, "TAP", template.rule["tap_every_sites"], template.site_width / 1000)
    for fault in faults:
        print(f"differs: {fault}")
    logical = sum(1 for inst in final.instances.values() if inst.master not in physical)
    print(f"blockcheck: {logical} instances, {len(final.instances) - logical} physical, "
          f"{len(final.rows)} rows; {len(faults)} differences")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
