"""Where INVX1's supply charge goes over one output cycle at the characteriser's fastest input, at the smallest and the
sixth load of its grid, set beside the own capacitance of the energy hand check."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from galder.views import characterise
from galder.views.characterise import Corner, Steps

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))
import test_hand_figures as hand  # noqa: E402

CELL = "INVX1"
CORNER = "tt_025C_1v80"
# the smallest and the sixth load of the grid
LOADS = (0, 5)
FINE_STEP = 0.2e-12
EPSILON_0 = 8.854e-12
TYPES = {"sky130_fd_pr__pfet_01v8": -1, "sky130_fd_pr__nfet_01v8": 1}
KINDS = {-1: "pfet", 1: "nfet"}
RAILS = {"pfet": "VPWR", "nfet": "VGND"}
PROBES = ("id", "vds", "vgs", "vbs", "vth", "qg", "qs", "qd", "capbs", "capbd", "cgso", "cgdo")
TOPS = {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
SUPPLY = re.compile(r"^energy_cycle run=(\d+) step=(\w+) rise=(\S+) fall=(\S+) cycle=(\S+)\s*$", re.M)
MODEL = re.compile(r"^energy_cycle model (\w+)\n(.*?)^energy_cycle end", re.M | re.S)
FEMTO = 1e15


class BenchError(Exception):
    pass


class Device:
    def __init__(self, words):
        self.name, self.model = words[0], words[5]
        self.type = TYPES[self.model]
        self.kind = KINDS[self.type]
        self.side = "s" if hand.net(words[3]) == "Y" else "d"
        values = dict(word.split("=") for word in words[6:])
        self.width, self.length = float(values["w"]) * 1e-6, float(values["l"]) * 1e-6

    def probe(self, parameter):
        return f"@m.xdut.{self.name.lower()}.m{self.model}[{parameter}]"


def circuit(text):
    """The ports, the pfet and nfet on Y and the capacitors with one plate on Y of the extracted cell."""
    ports, lines, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            ports, inside = words[2:], True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.startswith("*"):
            if line.startswith("+"):
                raise BenchError(f"continuation lines in .subckt {CELL} are not read")
            lines.append(words)
    if not lines:
        raise BenchError(f"no .subckt {CELL} with elements")
    devices, capacitors = {}, []
    for words in lines:
        if words[0][0] in "Xx":
            drain, gate, source = map(hand.net, words[1:4])
            if "Y" not in (drain, source):
                continue
            if words[5] not in TYPES or gate != "A" or {drain, source} - {"Y"} != {RAILS[KINDS[TYPES[words[5]]]]}:
                raise BenchError(f"{words[0]} on Y is a {words[5]} from {drain} to {source} gated by {gate}")
            device = Device(words)
            if device.kind in devices:
                raise BenchError(f"two {device.kind}s on Y")
            devices[device.kind] = device
        elif words[0][0] in "Cc":
            ends = [hand.net(node) for node in words[1:3]]
            if ends.count("Y") == 1:
                inner, outer = (words[1], words[2]) if ends[0] == "Y" else (words[2], words[1])
                if hand.net(outer) != "A" and hand.net(outer) not in hand.SUPPLIES:
                    raise BenchError(f"{words[0]} couples Y to {outer}, an internal net")
                capacitors.append((inner, outer, float(words[3])))
    if set(devices) != {"pfet", "nfet"}:
        raise BenchError(f"the devices on Y are {sorted(devices)}, not one pfet and one nfet")
    return ports, devices, capacitors


def vector(node, ports):
    """The ngspice node of a subcircuit node, or None for ground."""
    top = TOPS[node] if node in ports else f"xdut.{node.lower()}"
    return None if top == "0" else top


def timeline(transition, load, drive):
    """Times of the cycle in s: the rise window, then the fall window, each followed by the load's settle."""
    ramp = transition / 0.6
    settle = characterise.SETTLE + characterise.SETTLE_PER_FARAD / drive * load
    window = ramp + characterise.WINDOW + characterise.WINDOW_PER_FARAD / drive * load
    rise = characterise.SETTLE
    fall = rise + window + settle
    return {"ramp": ramp, "window": window, "rise": rise, "fall": fall, "end": fall + window + settle,
            "step": characterise.largest_step(transition, load, drive, Steps())}


def deck(models, corner, netlist, ports, devices, saves, columns, runs):
    vdd = corner.vdd
    lines = [f"* {CELL} energy cycle at {corner.name}",
             f".lib {models} {corner.process}",
             f".include {netlist}",
             f".temp {corner.temperature:g}",
             ".options klu",
             f"vpwr vpwr 0 {vdd:g}",
             "v_a a 0 pwl(0 0 1 0)",
             f"xdut {' '.join(TOPS[port] for port in ports)} {CELL}",
             "c_y y 0 1f",
             "v_force_y force_y 0 0",
             f"r_force_y y force_y {characterise.OPEN_OHMS:g}",
             ".control",
             "set num_threads=1",
             "set noaskquit",
             "set wr_singlescale",
             "set wr_vecnames",
             "save " + " ".join(saves)]
    for number, (load, times) in enumerate(runs):
        window = {edge: (times[edge], times[edge] + times["window"]) for edge in ("rise", "fall")}
        lines += ["",
                  f"alter @v_a[pwl] = [ 0 {vdd:g} {times['rise']:g} {vdd:g} {times['rise'] + times['ramp']:g} 0 "
                  f"{times['fall']:g} 0 {times['fall'] + times['ramp']:g} {vdd:g} ]",
                  f"alter c_y {load:g}"]
        for label, step in (("table", times["step"]), ("fine", FINE_STEP)):
            lines += [f"tran {step:g} {times['end']:g} 0 {step:g}",
                      *(f"meas tran {edge} integ i(vpwr) from={start:g} to={stop:g}"
                        for edge, (start, stop) in window.items()),
                      f"meas tran cycle integ i(vpwr) from={times['rise']:g} to={times['end']:g}",
                      f'echo "energy_cycle run={number} step={label} rise=$&rise fall=$&fall cycle=$&cycle"']
            if label == "table":
                lines.append(f"wrdata cycle{number}.txt {' '.join(columns[1:])}")
                if number == 0:
                    for kind, device in devices.items():
                        lines += [f'echo "energy_cycle model {kind}"',
                                  f"showmod m.xdut.{device.name.lower()}.m{device.model} : toxe epsrox",
                                  'echo "energy_cycle end"']
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def model_figures(log, devices):
    """Each device's toxe and epsrox as ngspice's showmod prints them."""
    found = {}
    for match in MODEL.finditer(log):
        values = dict(re.findall(r"^\s*(toxe|epsrox)\s+(\S+)\s*$", match[2], re.M))
        if set(values) != {"toxe", "epsrox"}:
            raise BenchError(f"showmod of the {match[1]} printed no toxe and epsrox")
        found[match[1]] = {name: float(value) for name, value in values.items()}
    if set(found) != set(devices):
        raise BenchError(f"showmod printed the models of {sorted(found)} only")
    return found


def waves(path, columns):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    text = path.read_text().splitlines()
    if not text or text[0].split() != columns:
        raise BenchError(f"{path} does not hold the columns {columns}")
    data = {name: [] for name in columns}
    for number, line in enumerate(text[1:], start=2):
        words = line.split()
        if len(words) != len(columns):
            raise BenchError(f"{path} line {number} has {len(words)} columns, not {len(columns)}")
        for name, word in zip(columns, words):
            data[name].append(float(word))
    if len(data["time"]) < 100:
        raise BenchError(f"{path} has {len(data['time'])} time points")
    return data


def at(times, values, moment):
    for k in range(1, len(times)):
        if times[k] >= moment:
            share = (moment - times[k - 1]) / (times[k] - times[k - 1]) if times[k] > times[k - 1] else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def integral(times, values, start, stop, part=lambda value: value):
    """The trapezoid integral of part(values) from start to stop: the simulator's own rule, with which the charges
    of its capacitances balance."""
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right > left:
            first = values[k - 1] if left == times[k - 1] else at(times, values, left)
            last = values[k] if right == times[k] else at(times, values, right)
            total += (part(first) + part(last)) / 2 * (right - left)
    return total


def swing(times, capacitance, voltage, start, stop):
    """The charge, the sum of C dV, of a capacitance that varies with its voltage, from start to stop."""
    total = 0.0
    for k in range(1, len(times)):
        if times[k - 1] >= start and times[k] <= stop:
            total += (capacitance[k - 1] + capacitance[k]) / 2 * (voltage[k] - voltage[k - 1])
    return total


def channel(data, device):
    """The current through the channel from the device's rail into Y at each time point. ngspice's [id] is the
    channel current in the model's own direction: its drain is the terminal that [vds] puts higher in n-type sign."""
    side = 1 if device.side == "s" else -1
    return [side * device.type * (1 if vds >= 0 else -1) * current
            for vds, current in zip(data[device.probe("vds")], data[device.probe("id")])]


def charges(data, device, moment):
    """The device's gate charge and channel charge at Y and at its rail, in physical sign. ngspice's [qs] and [qd] are
    in n-type sign and on the model's own source and drain, which swap with the sign of [vds]."""
    value = {name: at(data["time"], data[device.probe(name)], moment) for name in ("qg", "qs", "qd", "vds")}
    at_source, at_drain = (value["qs"], value["qd"]) if value["vds"] >= 0 else (value["qd"], value["qs"])
    y, rail = (at_source, at_drain) if device.side == "s" else (at_drain, at_source)
    return {"gate": device.type * value["qg"], "Y": device.type * y, "rail": device.type * rail}


def junction(data, device, start, stop):
    """The physical charge change of the junction at Y, over the model's bias-dependent junction capacitance; ngspice
    gives no junction charge of this model."""
    times = data["time"]
    if device.side == "s":
        return -device.type * swing(times, data[device.probe("capbs")], data[device.probe("vbs")], start, stop)
    vbd = [vbs - vds for vbs, vds in zip(data[device.probe("vbs")], data[device.probe("vds")])]
    return -device.type * swing(times, data[device.probe("capbd")], vbd, start, stop)


def overlap(data, device, start, stop):
    """The physical charge change of the gate overlap at Y, over the model's bias-dependent overlap capacitance."""
    times = data["time"]
    if device.side == "s":
        return -device.type * swing(times, data[device.probe("cgso")], data[device.probe("vgs")], start, stop)
    vgd = [vgs - vds for vgs, vds in zip(data[device.probe("vgs")], data[device.probe("vds")])]
    return -device.type * swing(times, data[device.probe("cgdo")], vgd, start, stop)


def wiring(data, capacitors, ports, start, stop):
    """The charge change on the Y plates of the extracted capacitors to A and to the supplies."""
    found = {"A": 0.0, "supplies": 0.0}
    for inner, outer, value in capacitors:
        delta = 0.0
        for node, sign in ((inner, 1), (outer, -1)):
            name = vector(node, ports)
            if name is not None:
                values = data[f"v({name})"]
                delta += sign * (at(data["time"], values, stop) - at(data["time"], values, start))
        found["A" if hand.net(outer) == "A" else "supplies"] += value * delta
    return found


def fc(value, width=7):
    return f"{value * FEMTO:{width}.3f}"


def main():
    parser = argparse.ArgumentParser(prog="benches/characterise/energy_cycle.py")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    parser.add_argument("--liberty", default=f"build/lib/galder_{CORNER}.lib", help="the characterised Liberty")
    parser.add_argument("--run", default="build/energy_cycle", help="the run folder, emptied first")
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("energy_cycle: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        bench(args, pdk)
    except (BenchError, characterise.CharacteriseError, hand.LibertyError, OSError, ValueError, KeyError) as error:
        print(f"energy_cycle: {error}", file=sys.stderr)
        return 1
    return 0


def bench(args, pdk):
    corner = Corner.parse(CORNER)
    vdd = corner.vdd
    netlist = Path(args.extracted).resolve() / f"{CELL}.spice"
    text = netlist.read_text()
    liberty = Path(args.liberty).read_text()
    ports, devices, capacitors = circuit(text)
    drive = characterise.drive_of(CELL)
    transitions, loads = characterise.grid(CELL)
    transition = transitions[0] * 1e-9
    runs = [(loads[index] * 1e-12, timeline(transition, loads[index] * 1e-12, drive)) for index in LOADS]

    nodes = {vector(node, ports) for inner, outer, _ in capacitors for node in (inner, outer)} | {"a", "y"}
    nodes = sorted(nodes - {None})
    probes = [device.probe(name) for device in devices.values() for name in PROBES]
    saves = ["vpwr#branch", *nodes, *probes]
    columns = ["time", "i(vpwr)", *(f"v({node})" for node in nodes), *probes]

    folder = Path(args.run)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    models = characterise.models_section(pdk, corner)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    (folder / "deck.sp").write_text(deck(models, corner, netlist, ports, devices, saves, columns, runs))
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    log = (folder / "ngspice.log").read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status}; see {folder / 'ngspice.log'}")
    supplies = {(int(match[1]), match[2]): [-float(word) for word in match.groups()[2:]]
                for match in SUPPLY.finditer(log)}
    wanted = {(number, step) for number in range(len(runs)) for step in ("table", "fine")}
    if set(supplies) != wanted:
        raise BenchError(f"ngspice printed the supply charge of {sorted(supplies)}, not of {sorted(wanted)}; "
                         f"see {folder / 'ngspice.log'}")
    oxides = model_figures(log, devices)

    hand_capacitors, hand_devices = hand.netlist_parts(text, CELL, "Y", "A")
    parts = hand.own_capacitance(hand_capacitors, hand_devices, "A", vdd)
    print(f"energy_cycle: {CELL} at {corner.name} on {args.extracted}/{CELL}.spice, input {transitions[0]:g} ns "
          f"(ramp {transition / 0.6 * 1e12:.2f} ps); charges in fC")
    print("hand C_own: " + ", ".join(f"{name} {value * FEMTO:.3f} fF" for name, value in parts.items())
          + f"; sum {sum(parts.values()) * FEMTO:.3f} fF, C_own V {fc(sum(parts.values()) * vdd, 0)} fC")

    cycle = Cycle(devices, capacitors, ports, vdd)
    summary = []
    for number, (load, times) in enumerate(runs):
        data = waves(folder / f"cycle{number}.txt", columns)
        summary.append(cycle.report(load, times, supplies[(number, "table")], supplies[(number, "fine")], data,
                                    parts, oxides, liberty, transitions[0]))

    print("\nsummary" + "".join(f"{f'{load * FEMTO:g} fF':>14}" for load, _ in runs))
    for label, key, scale in (("own charge, fC", "own", 1), ("own energy, fJ", "own", vdd),
                              ("hand C_own V, fC", "hand", 1), ("hand C_own V^2, fJ", "hand", vdd),
                              ("own / hand", "ratio", 1), ("Liberty own / hand", "liberty ratio", 1),
                              ("channel charge at Y, fC", "channel", 1), ("reverse conduction, fC", "reverse", 1),
                              ("hand with channel, fC", "hand channel", 1),
                              ("own / hand with channel", "channel ratio", 1),
                              ("own / that less reverse", "reverse ratio", 1)):
        print(f"  {label:28}" + "".join(f"{row[key] * scale:14.3f}" for row in summary))


class Cycle:
    def __init__(self, devices, capacitors, ports, vdd):
        self.devices, self.capacitors, self.ports, self.vdd = devices, capacitors, ports, vdd

    def stored(self, data, load, start, stop):
        """The charge change at Y from start to stop, by part."""
        t = data["time"]
        wires = wiring(data, self.capacitors, self.ports, start, stop)
        return {"load": load * (at(t, data["v(y)"], stop) - at(t, data["v(y)"], start)),
                "supplies": wires["supplies"], "A": wires["A"],
                "junctions": sum(junction(data, device, start, stop) for device in self.devices.values()),
                "overlaps": sum(overlap(data, device, start, stop) for device in self.devices.values()),
                "channel": sum(charges(data, device, stop)["Y"] - charges(data, device, start)["Y"]
                               for device in self.devices.values())}

    def report(self, load, times, supply, fine, data, parts, oxides, liberty, transition_ns):
        vdd, t = self.vdd, data["time"]
        before, between, after = times["rise"], times["fall"], times["end"]
        halves = {"rise": (before, between), "fall": (between, after)}
        for moment, level in ((before, 0.0), (between, vdd), (after, 0.0)):
            found = at(t, data["v(y)"], moment)
            if abs(found - level) > characterise.RAIL_SHARE * vdd:
                raise BenchError(f"at {load * FEMTO:g} fF Y is at {found:.3g} V at {moment * 1e9:.3f} ns, "
                                 f"not near {level:g} V")

        # supply
        own = supply[2] - load * vdd
        supplied = [-value for value in data["i(vpwr)"]]
        trapezoid = [integral(t, supplied, start, start + times["window"]) for start in (before, between)]
        trapezoid.append(integral(t, supplied, before, after))
        print(f"\nload {load * FEMTO:g} fF: C_load V {fc(load * vdd, 0)}, largest step {times['step'] * 1e12:g} ps, "
              f"windows {times['window'] * 1e12:.1f} ps")
        # the characteriser's meas integ takes Simpson's rules over runs of equal steps, so it parts from the
        # trapezoid, with which the simulator's charges balance, by an amount that a finer step shrinks
        print("  VPWR supplies          rise window  fall window        cycle  own (cycle less C_load V)")
        for label, figures in (("ngspice integ", supply), ("trapezoid", trapezoid),
                               (f"{FINE_STEP * 1e12:g} ps step, integ", fine)):
            print(f"    {label:20}" + "".join(fc(value, 13) for value in figures)
                  + f"{fc(figures[2] - load * vdd, 9)} fC = {(figures[2] - load * vdd) * vdd * FEMTO:.3f} fJ")
        print(f"    outside the windows {fc(trapezoid[2] - trapezoid[0] - trapezoid[1], 0)}")
        rise, fall = (hand.energy(liberty, CELL, "Y", "A", edge, transition_ns, load * 1e12) * 1e-12
                      for edge in ("rise", "fall"))
        leakage = hand.leakages(liberty, CELL)
        leaked = (leakage["!A"] + leakage["A"]) * 1e-9 * times["window"]
        print(f"  Liberty: rise {rise * FEMTO:.3f} fJ + fall {fall * FEMTO:.3f} fJ = {(rise + fall) * FEMTO:.3f} fJ, "
              f"own {fc((rise + fall) / vdd, 0)} fC; leakage taken off over both windows {leaked * FEMTO:.4f} fJ")

        # conduction
        flows = {kind: channel(data, device) for kind, device in self.devices.items()}
        conduction = {}
        lowest = min(value for time, value in zip(t, data["v(y)"]) if before <= time <= between)
        highest = max(value for time, value in zip(t, data["v(y)"]) if between <= time <= after)
        print(f"  Y past the rail: on the rise down to {lowest * 1e3:.1f} mV, on the fall up to VDD + "
              f"{(highest - vdd) * 1e3:.1f} mV")
        print("  channel conduction       rise: forward  reverse   fall: forward  reverse")
        for kind, flow in flows.items():
            sign = 1 if kind == "pfet" else -1
            for edge, (start, stop) in halves.items():
                conduction[(kind, edge)] = (integral(t, flow, start, stop, lambda value: max(sign * value, 0.0)),
                                            integral(t, flow, start, stop, lambda value: max(-sign * value, 0.0)))
            direction = f"{kind} {'VPWR to Y' if kind == 'pfet' else 'Y to VGND'}"
            print(f"    {direction:20}" + "".join(fc(conduction[(kind, edge)][0], 15)
                                              + fc(conduction[(kind, edge)][1], 9) for edge in halves))

        # device charges
        moments = {"before the rise": before, "after the rise": between, "after the fall": after}
        print("  device charges           " + "".join(f"{label:>17}" for label in moments))
        estimate = {}
        for kind, device in self.devices.items():
            snapshots = [charges(data, device, moment) for moment in moments.values()]
            for part, label in (("gate", "gate"), ("Y", "channel at Y"), ("rail", f"channel at {RAILS[kind]}")):
                print(f"    {kind} {label:20}" + "".join(fc(snapshot[part], 17) for snapshot in snapshots))
            threshold = abs(at(t, data[device.probe("vth")], between if kind == "pfet" else before))
            oxide = oxides[kind]["epsrox"] * EPSILON_0 / oxides[kind]["toxe"] * device.width * device.length
            estimate[kind] = oxide * (vdd - threshold) / 2
            print(f"    {kind} hand channel charge at Y: C_ox W L {oxide * FEMTO:.3f} fF (toxe "
                  f"{oxides[kind]['toxe'] * 1e9:.3f} nm) x ({vdd:g} - {threshold:.3f} V threshold when on) / 2 "
                  f"= {fc(estimate[kind], 0)}")

        # own charge by part
        rising = self.stored(data, load, *halves["rise"])
        reverse = conduction[("nfet", "rise")][1] + conduction[("pfet", "fall")][1]
        found = {"wiring to the supplies": (rising["supplies"], parts["supplies"] * vdd),
                 "wiring to A": (rising["A"], parts["miller"] * vdd),
                 "junctions": (rising["junctions"], parts["junction"] * vdd),
                 "overlaps": (rising["overlaps"], parts["overlap"] * vdd),
                 "channel charge at Y": (rising["channel"], 0.0),
                 "off-going device, forward": (conduction[("nfet", "rise")][0] + conduction[("pfet", "fall")][0], 0.0),
                 "off-going device, reverse": (-reverse, 0.0),
                 "load beyond C_load V": (rising["load"] - load * vdd, 0.0)}
        hand_own = sum(drawn for _, drawn in found.values())
        print("  own charge by part, at Y over the rise and through the off-going devices")
        print(f"    {'':32}{'simulated':>11}{'hand':>10}")
        for name, (value, drawn) in found.items():
            print(f"    {name:32}{fc(value, 11)}{fc(drawn, 10)}")
        print(f"    {'rest':32}{fc(own - sum(value for value, _ in found.values()), 11)}")
        print(f"    {'own':32}{fc(own, 11)}{fc(hand_own, 10)}")
        balance = {edge: sum(integral(t, flow, *window) for flow in flows.values())
                   - sum(self.stored(data, load, *window).values()) for edge, window in halves.items()}
        unbalanced = trapezoid[2] - integral(t, flows["pfet"], before, after)
        print(f"    rest from: KCL at Y over the rise {fc(balance['rise'], 0)} (over the fall "
              f"{fc(balance['fall'], 0)}), integ less trapezoid {fc(supply[2] - trapezoid[2], 0)},")
        print(f"      VPWR less the pfet channel over the cycle {fc(unbalanced, 0)}")
        with_channel = hand_own + sum(estimate.values())
        print(f"  own / hand {own / hand_own:.3f}; hand with the hand channel charge at Y {fc(with_channel, 0)} fC, "
              f"own / that {own / with_channel:.3f}")
        return {"own": own * FEMTO, "hand": hand_own * FEMTO, "ratio": own / hand_own,
                "liberty ratio": (rise + fall) / vdd / hand_own, "channel": rising["channel"] * FEMTO,
                "reverse": reverse * FEMTO, "hand channel": with_channel * FEMTO, "channel ratio": own / with_channel,
                "reverse ratio": own / (with_channel - reverse)}


if __name__ == "__main__":
    sys.exit(main())
