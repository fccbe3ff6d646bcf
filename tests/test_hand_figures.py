import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "build" / "lib" / "galder_tt_025C_1v80.lib"
EXTRACTED = ROOT / "build" / "extracted" / "INVX1.spice"
VDD = 1.8
FASTEST_NS = 0.01
SMALLEST_PF = 0.0005
LARGE_PF = 0.0678882
SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}

# a doubled energy lands at 2.0 times and a halved one at 0.67 times the hand figure, so 25% fails both
# while leaving room for the device charges that the hand figure leaves out
ENERGY_TOLERANCE = 0.25
# at a large load the output sits at its rail through the fast input edge, so no charge runs back through the
# device that turns off and the capacitor and channel parts are all of the cell's own; 10 % still fails a factor of
# 2 and an energy booked on the wrong edge
LARGE_LOAD_TOLERANCE = 0.10
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12

# the Liberty leakage is a settled state of the same circuit, so it agrees with op to well under 1%; 5% still
# fails a factor of 2, and the two input states are over a hundred times apart, so a swap fails too
LEAKAGE_TOLERANCE = 0.05


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    density: float      # zero-bias capacitance, F/m2 or F/m
    grading: float      # mj
    potential: float    # pb, V


@dataclass(frozen=True)
class Device:
    area: Junction
    sidewall: Junction
    gate_edge: Junction
    overlap: float      # gate to drain, F/m of width
    oxide: float        # toxe, m
    threshold: float    # V when on, as ngspice's vth gives it in make energy-cycle


# typical-corner figures of the kit's models. Each junction and overlap value is taken from
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, where every bin of the nfet_01v8 and pfet_01v8
# subckts carries the same one. Their scale factors come from parameters_fet_tt.spice, with sw_nsd_pw_cj =
# 1.35e-3, sw_psd_nw_cj = 7.408e-4 and sw_tox_lv_corner equal to its nominal 4.148e-9, and from models_global.spice,
# where sw_func_nsd_pw_cj = sw_nsd_pw_cj / 1.35e-3 = 1 and sw_func_psd_nw_cj = sw_psd_nw_cj / 7.3802e-4.
# The models give them at tnom = 30 C, and their tcj and tpb terms move them by under 1% at 25 C, so those are left out.
PSD_SCALE = 7.408e-4 / 7.3802e-4
KIT = {
    "sky130_fd_pr__nfet_01v8": Device(
        area=Junction(1.35e-3, 0.44, 0.729),                            # cjs = sw_nsd_pw_cj, mjs, pbs
        sidewall=Junction(3.67354204e-11, 9e-4, 0.2),                   # cjsws, mjsws, pbsws
        gate_edge=Junction(2.38232788e-10, 0.8, 0.95578),               # cjswgs, mjswgs, pbswgs
        overlap=2.449068e-10 + 1.4067e-12,                              # cgdo + cf, cgdl = 0
        oxide=4.148e-9, threshold=0.766),
    "sky130_fd_pr__pfet_01v8": Device(
        area=Junction(7.408e-4, 0.34629, 0.6587),                       # cjs = sw_psd_nw_cj, mjs, pbs
        sidewall=Junction(9.888892e-11 * PSD_SCALE, 0.29781, 0.7418),   # cjsws, mjsws, pbsws
        gate_edge=Junction(2.39155046e-10 * PSD_SCALE, 0.9274, 1.4338),  # cjswgs, mjswgs, pbswgs
        overlap=5.248925e-11 + 9.54827175e-12 + 1.2e-11,                # cgdo + cgdl (taken whole) + cf
        oxide=4.23e-9, threshold=0.751),
}


def built(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run `make characterise` to build it")
    return path.read_text()


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


# liberty reading

def groups(text, kind):
    """(argument, body) of each `kind (argument) { ... }` group in text."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^)\"]*?)\"?\s*\)\s*\{{", text):
        depth = 1
        for brace in re.finditer(r"[{}]", text[match.end():]):
            depth += 1 if brace[0] == "{" else -1
            if depth == 0:
                found.append((match[1], text[match.end():match.end() + brace.start()]))
                break
        else:
            raise LibertyError(f"the {kind} ({match[1]}) group is never closed")
    return found


def group(text, kind, argument):
    found = [body for name, body in groups(text, kind) if name == argument]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} groups {kind} ({argument}), not 1")
    return found[0]


def numbers(text, what):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what} holds '{text.strip()}', which is not a list of numbers") from None
    return values


def table(body, kind):
    """index_1, index_2 and the rows of values of the one `kind` table in body."""
    found = groups(body, kind)
    if len(found) != 1:
        raise LibertyError(f"{len(found)} {kind} tables, not 1")
    inner = found[0][1]
    indices = []
    for name in ("index_1", "index_2"):
        match = re.search(rf'\b{name}\s*\(\s*"([^"]*)"\s*\)', inner)
        if not match:
            raise LibertyError(f"the {kind} table has no {name}")
        indices.append(numbers(match[1], f"{kind} {name}"))
    match = re.search(r"\bvalues\s*\((.*?)\)\s*;", inner, re.S)
    if not match:
        raise LibertyError(f"the {kind} table has no values")
    rows = [numbers(row, f"{kind} values") for row in re.findall(r'"([^"]*)"', match[1])]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"the {kind} values are not {len(indices[0])} by {len(indices[1])}")
    return indices[0], indices[1], rows


def position(index, wanted, what):
    for number, value in enumerate(index):
        if math.isclose(value, wanted, rel_tol=1e-4):
            return number
    raise LibertyError(f"{what} has no point at {wanted:g}")


def energy(text, cell, output, pin, edge, transition, load):
    """The internal energy of one arc at one table point, in pJ."""
    body = group(group(text, "cell", cell), "pin", output)
    powers = [inner for _, inner in groups(body, "internal_power")
              if re.search(rf'\brelated_pin\s*:\s*"{pin}"\s*;', inner)]
    if len(powers) != 1:
        raise LibertyError(f"{cell} has {len(powers)} internal_power groups of {pin} to {output}, not 1")
    transitions, loads, rows = table(powers[0], f"{edge}_power")
    return rows[position(transitions, transition, "index_1")][position(loads, load, "index_2")]


def leakages(text, cell):
    """{when: nW} of the cell's leakage_power groups."""
    found = {}
    for _, inner in groups(group(text, "cell", cell), "leakage_power"):
        when = re.search(r'\bwhen\s*:\s*"([^"]*)"\s*;', inner)
        value = re.search(r"\bvalue\s*:\s*([^;\s]+)\s*;", inner)
        if not when or not value:
            raise LibertyError(f"a leakage_power group of {cell} lacks its when or value")
        found[when[1]] = numbers(value[1], f"leakage when {when[1]}")[0]
    if not found:
        raise LibertyError(f"{cell} has no leakage_power groups")
    return found


# hand calculation

def junction_charge(junction, reverse):
    """Charge per unit area or length that the junction takes up from zero to `reverse` volts."""
    exponent = 1 - junction.grading
    return junction.density * junction.potential / exponent * ((1 + reverse / junction.potential) ** exponent - 1)


def netlist_parts(text, cell, output, pin):
    """The capacitors and devices on the output of the extracted cell."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and not line.startswith("*"):
            if line.startswith("+"):
                raise ValueError(f"continuation lines in .subckt {cell} are not read")
            lines.append(words)
    if not lines:
        raise ValueError(f"no .subckt {cell} with elements")
    capacitors, devices = [], []
    for words in lines:
        if words[0][0] in "Cc" and output in map(net, words[1:3]):
            other = net(words[2]) if net(words[1]) == output else net(words[1])
            if other != output:
                capacitors.append((other, float(words[3])))
        elif words[0][0] in "Xx" and output in (net(words[1]), net(words[3])):
            values = dict(word.split("=") for word in words[6:])
            side = "d" if net(words[1]) == output else "s"
            if net(words[2]) != pin:
                raise ValueError(f"{words[0]} on {output} is gated by {words[2]}, not {pin}")
            devices.append((words[5], float(values["w"]), float(values[f"a{side}"]), float(values[f"p{side}"]),
                            float(values["l"])))
    return capacitors, devices


def net(node):
    """The net of a node: an RC extraction names the pieces of net Y as Y__ and more."""
    return node.split("__", 1)[0]


def own_capacitance(capacitors, devices, pin, volts):
    """Parts of the output's switched capacitance, in F.

    Over one rise and one fall VPWR supplies the whole charge swing of every capacitor on the output, whichever
    rail its other plate sits on, so the sum of both edges is set by (C_load + C_own) VDD^2. A capacitor to the
    input sees A and Y move in opposite directions, a swing of 2 VDD per edge, so it is counted twice.
    """
    parts = {"supplies": 0.0, "miller": 0.0, "junction": 0.0, "overlap": 0.0, "channel": 0.0}
    for other, value in capacitors:
        if other == pin:
            parts["miller"] += 2 * value
        elif other in SUPPLIES:
            parts["supplies"] += value
        else:
            raise ValueError(f"the output couples to {other}, an internal net")

    # the diffusion perimeter pd includes its gate edge (permod = 1), which takes cjswgs instead of cjsws.
    # each junction reverse-biases from 0 to VDD once per cycle, so it is taken at its charge over that
    # swing divided by VDD, not at its larger zero-bias value.
    # an on device holds half its channel charge at the output, with the output at its rail; the half at the rail
    # is drawn from it and given back to it, so only the output's half is charge of the cycle
    for model, width, area, perimeter, length in devices:
        device = KIT[model]
        charge = (junction_charge(device.area, volts) * area * 1e-12
                  + junction_charge(device.sidewall, volts) * (perimeter - width) * 1e-6
                  + junction_charge(device.gate_edge, volts) * width * 1e-6)
        parts["junction"] += charge / volts
        parts["overlap"] += 2 * device.overlap * width * 1e-6
        oxide = OXIDE_PERMITTIVITY / device.oxide * width * length * 1e-12
        parts["channel"] += oxide * (volts - device.threshold) / 2 / volts
    return parts


def test_inverter_energy_matches_switched_capacitance():
    text = built(TYPICAL)
    capacitors, devices = netlist_parts(built(EXTRACTED), "INVX1", "Y", "A")

    # at this small load the fast input edge drives Y past its rail, and the device turning off carries part of
    # the charge back from its own rail, which the hand figure leaves out
    parts = own_capacitance(capacitors, devices, "A", VDD)
    load = SMALLEST_PF * 1e-12
    expected = (load + sum(parts.values())) * VDD ** 2 * 1e12
    rise = energy(text, "INVX1", "Y", "A", "rise", FASTEST_NS, SMALLEST_PF)
    fall = energy(text, "INVX1", "Y", "A", "fall", FASTEST_NS, SMALLEST_PF)
    found = rise + fall + load * VDD ** 2 * 1e12
    spelled = ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in parts.items())
    assert abs(found / expected - 1) <= ENERGY_TOLERANCE, (
        f"rise {rise:.6f} pJ + fall {fall:.6f} pJ + C_load V^2 = {found:.6f} pJ against (C_load + C_own) V^2 = "
        f"{expected:.6f} pJ, with C_own from {spelled}")


def test_inverter_energy_at_a_large_load_matches_switched_capacitance():
    text = built(TYPICAL)
    capacitors, devices = netlist_parts(built(EXTRACTED), "INVX1", "Y", "A")
    parts = own_capacitance(capacitors, devices, "A", VDD)
    expected = sum(parts.values()) * VDD ** 2 * 1e12
    rise = energy(text, "INVX1", "Y", "A", "rise", FASTEST_NS, LARGE_PF)
    fall = energy(text, "INVX1", "Y", "A", "fall", FASTEST_NS, LARGE_PF)
    spelled = ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in parts.items())
    assert abs((rise + fall) / expected - 1) <= LARGE_LOAD_TOLERANCE, (
        f"rise {rise:.6f} pJ + fall {fall:.6f} pJ against C_own V^2 = {expected:.6f} pJ, with C_own from {spelled}")


def test_channel_charge_of_an_inverter_by_hand():
    # the figures that make energy-cycle prints for INVX1: 0.719 fC of the pfet and 0.478 fC of the nfet at Y
    parts = own_capacitance([], [("sky130_fd_pr__pfet_01v8", 1.12, 0.0, 0.0, 0.15),
                                 ("sky130_fd_pr__nfet_01v8", 0.74, 0.0, 0.0, 0.15)], "A", VDD)
    assert parts["channel"] * VDD == pytest.approx(0.719e-15 + 0.478e-15, rel=0.01)


def test_inverter_energy_edges_at_a_large_load():
    # at 68 fF the load's C V^2 (0.22 pJ) dwarfs the cell's own, so C V^2 taken off the falling edge instead
    # of the rising one would leave the rise near +0.22 pJ and the fall near -0.22 pJ
    text = built(TYPICAL)
    load = LARGE_PF * 1e-12 * VDD ** 2 * 1e12
    rise = energy(text, "INVX1", "Y", "A", "rise", FASTEST_NS, LARGE_PF)
    fall = energy(text, "INVX1", "Y", "A", "fall", FASTEST_NS, LARGE_PF)
    assert 0 < rise < 0.1 * load and abs(fall) < 0.1 * load, (
        f"rise {rise:.6f} pJ, fall {fall:.6f} pJ, C_load V^2 {load:.6f} pJ")


def test_inverter_leakage_matches_operating_point(tmp_path):
    text = built(TYPICAL)
    netlist = built(EXTRACTED)
    ports = next(line.split()[2:] for line in netlist.splitlines() if line.split()[:2] == [".subckt", "INVX1"])
    nodes = {"A": "a", "Y": "y", **SUPPLIES}
    deck = ["* INVX1 leakage at tt_025C_1v80",
            f".lib {kit_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt",
            f".include {EXTRACTED}",
            ".temp 25",
            f"vpwr vpwr 0 {VDD:g}",
            "va a 0 0",
            f"xdut {' '.join(nodes[port] for port in ports)} INVX1",
            ".control",
            "set num_threads=1"]
    states = {"low": ("!A", 0.0), "high": ("A", VDD)}
    for name, (_, volts) in states.items():
        deck += [f"alter va dc={volts:g}", "op", f"let power = {VDD:g} * -i(vpwr)", f'echo "leakage {name} $&power"']
    deck += [".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    (tmp_path / "leakage.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{result.stdout[-2000:]}"
    found = {states[match[1]][0]: float(match[2]) * 1e9
             for match in re.finditer(r"^leakage (low|high) (\S+)\s*$", result.stdout, re.M)}
    assert len(found) == 2, f"ngspice printed leakage for {sorted(found)} only:\n{result.stdout[-2000:]}"

    liberty = leakages(text, "INVX1")
    assert set(liberty) == {"!A", "A"}, f"INVX1 leakage states are {sorted(liberty)}"
    for state, value in found.items():
        assert abs(liberty[state] / value - 1) <= LEAKAGE_TOLERANCE, (
            f"leakage when {state}: {liberty[state]:.6g} nW in the Liberty against {value:.6g} nW from op")


def test_garbled_liberty_is_refused():
    good = ('cell (INVX1) {\n  pin (Y) {\n    internal_power () {\n      related_pin : "A";\n'
            '      rise_power (energy_template) {\n        index_1 ("0.0100000, 0.0230506");\n'
            '        index_2 ("0.0005000, 0.0013352");\n'
            '        values ( \\\n          "0.0080000, 0.0090000", \\\n          "0.0081000, 0.0091000");\n'
            "      }\n    }\n  }\n}\n")
    assert energy(good, "INVX1", "Y", "A", "rise", 0.0230506, 0.0013352) == 0.0091
    for garbled in (good.replace("0.0091000", "0.00x1000"),
                    good.replace('"0.0081000, 0.0091000"', '"0.0081000"'),
                    good.replace("index_2", "index_3"),
                    good[:-4]):
        with pytest.raises(LibertyError):
            energy(garbled, "INVX1", "Y", "A", "rise", 0.0230506, 0.0013352)
    with pytest.raises(LibertyError):
        energy(good, "INVX1", "Y", "A", "fall", 0.0230506, 0.0013352)
    with pytest.raises(LibertyError):
        leakages(good, "INVX1")


def test_junction_charge_against_its_integral():
    junction = KIT["sky130_fd_pr__pfet_01v8"].gate_edge
    steps = 10000
    integral = sum(junction.density * (1 + (k + 0.5) * VDD / steps / junction.potential) ** -junction.grading
                   for k in range(steps)) * VDD / steps
    assert junction_charge(junction, VDD) == pytest.approx(integral, rel=1e-6)
    assert junction_charge(Junction(1e-3, 0.0, 0.7), VDD) == pytest.approx(1e-3 * VDD)


def test_rc_pieces_of_a_net_are_one_net():
    text = """.subckt INVX1 A VGND VNB VPB VPWR Y
X0 VPWR__label1 A__label4 Y__label5xt1 VPB sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.8 as=0.3 ps=2.8 w=1.12 l=0.15
Rw2 Y Y__label5xt1 326.38
Cw1 Y__label5xt1 Y 1e-17
Cw2 A__label4 Y__label5xt1 2e-17
Cw3 Y VGND__label0 3e-17
.ends INVX1
"""
    capacitors, devices = netlist_parts(text, "INVX1", "Y", "A")
    assert capacitors == [("A", 2e-17), ("VGND", 3e-17)]
    assert devices == [("sky130_fd_pr__pfet_01v8", 1.12, 0.3, 2.8, 0.15)]
