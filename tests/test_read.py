import pytest

from galder.netlist import SynthError, read

NFET = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"


def inverter(nfet=NFET, ports="A Y VGND VPWR VNB VPB", ends=".ends\n"):
    return ("* inverter\n"
            f".subckt inv {ports}\n"
            "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
            f"{nfet}\n"
            f"{ends}")


def write(tmp_path, text):
    path = tmp_path / "inv.spice"
    path.write_text(text)
    return path


def assert_error(tmp_path, text, line, words):
    path = write(tmp_path, text)
    with pytest.raises(SynthError) as caught:
        read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert words in message


def nfet_of(tmp_path, text):
    circuit = read(write(tmp_path, text))
    return [device for device in circuit.devices if device.kind == "n"]


@pytest.mark.parametrize("line, words", [
    ("%% not a netlist line", "cannot read"),
    ("X0 Y A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "needs drain, gate, source, bulk"),
    ("X0 Y A", "needs drain, gate, source, bulk"),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=", "unreadable value"),
])
def test_garbled_line(tmp_path, line, words):
    assert_error(tmp_path, inverter(nfet=line), 4, words)


def test_unknown_device(tmp_path):
    line = "X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5"
    assert_error(tmp_path, inverter(nfet=line), 4, "unknown device sky130_fd_pr__nfet_g5v0d10v5")


def test_width_under_floor(tmp_path):
    assert_error(tmp_path, inverter(nfet=NFET.replace("w=0.42", "w=0.41")), 4, "W 0.41 um")


def test_width_at_floor(tmp_path):
    assert nfet_of(tmp_path, inverter())[0].width == 420


def test_length_under_floor(tmp_path):
    assert_error(tmp_path, inverter(nfet=NFET.replace("l=0.15", "l=0.14")), 4, "L 0.14 um")


def test_length_at_floor(tmp_path):
    assert nfet_of(tmp_path, inverter())[0].length == 150


@pytest.mark.parametrize("key", ["nf", "mult"])
def test_split_device_refused(tmp_path, key):
    assert_error(tmp_path, inverter(nfet=f"{NFET} {key}=2"), 4, f"{key}=2")


@pytest.mark.parametrize("key", ["nf", "mult"])
def test_single_device_accepted(tmp_path, key):
    assert len(nfet_of(tmp_path, inverter(nfet=f"{NFET} {key}=1"))) == 1


def test_floating_gate(tmp_path):
    line = NFET.replace(" A ", " B ")
    assert_error(tmp_path, inverter(nfet=line), 4, "gate of X0 (B) floats")


def test_gate_on_internal_drain(tmp_path):
    text = inverter(nfet=f"{NFET}\nX2 Z Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                         "X3 W Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    assert len(nfet_of(tmp_path, text)) == 3


def test_port_without_device(tmp_path):
    assert_error(tmp_path, inverter(ports="A B Y VGND VPWR VNB VPB"), 2, "port B of inv reaches no device")


RING = ("* ring of three inverters with no ports\n"
        ".subckt RING3\n"
        + "".join(f"XN{i} n{(i + 1) % 3} n{i} VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                  f"XP{i} n{(i + 1) % 3} n{i} VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n" for i in range(3))
        + ".ends\n")


def test_subckt_without_ports_is_refused(tmp_path):
    assert_error(tmp_path, RING, 2, ".subckt RING3 has no ports")


def test_subckt_without_a_name_is_refused(tmp_path):
    assert_error(tmp_path, inverter().replace(".subckt inv A Y VGND VPWR VNB VPB", ".subckt"), 2,
                 ".subckt without a name")


def test_missing_ends(tmp_path):
    assert_error(tmp_path, inverter(ends=""), 2, "has no .ends")


def test_suffixed_sizes(tmp_path):
    nfet = nfet_of(tmp_path, inverter(nfet=NFET.replace("w=0.42 l=0.15", "w=420n l=0.15u")))[0]
    assert (nfet.width, nfet.length) == (420, 150)


def test_multiplier_copies_device(tmp_path):
    copies = nfet_of(tmp_path, inverter(nfet=f"{NFET} m=2"))
    assert len(copies) == 2
    assert len({device.name for device in copies}) == 2
    assert all(device.width == 420 and device.line == 4 for device in copies)


def test_missing_file(tmp_path):
    with pytest.raises(SynthError, match="no such netlist"):
        read(tmp_path / "absent.spice")


@pytest.mark.parametrize("length, refused", [("0.345", True), ("0.35", False)])
def test_lvt_pfet_length_floor(tmp_path, length, refused):
    line = f"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l={length}"
    if refused:
        assert_error(tmp_path, inverter(nfet=line), 5, "floor of 0.35 um for sky130_fd_pr__pfet_01v8_lvt")
    else:
        assert len(read(write(tmp_path, inverter(nfet=line))).devices) == 3


def test_nets_differing_in_case_are_one_net(tmp_path):
    text = inverter(nfet="X0 y a vgnd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    nfet = nfet_of(tmp_path, text)[0]
    assert (nfet.drain, nfet.gate, nfet.source) == ("Y", "A", "VGND")


def test_inner_net_takes_the_spelling_of_a_port(tmp_path):
    text = inverter(nfet="X0 Y A f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                         "X2 F A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", ports="A F Y VGND VPWR VNB VPB")
    assert {device.source for device in nfet_of(tmp_path, text)} == {"F", "VGND"}


def test_device_names_differing_in_case_clash(tmp_path):
    text = inverter(nfet=f"{NFET}\nx0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    assert_error(tmp_path, text, 5, "the device name x0 is used twice")


@pytest.mark.parametrize("model, width, refused", [
    ("sky130_fd_pr__nfet_01v8_lvt", "0.685", False), ("sky130_fd_pr__nfet_01v8_lvt", "0.69", True),
    ("sky130_fd_pr__nfet_01v8_lvt", "0.835", True), ("sky130_fd_pr__nfet_01v8_lvt", "0.84", False),
    ("sky130_fd_pr__nfet_01v8", "0.74", False), ("sky130_fd_pr__nfet_01v8", "0.745", True),
    ("sky130_fd_pr__nfet_01v8", "0.835", True), ("sky130_fd_pr__nfet_01v8", "0.84", False)])
def test_width_that_folds_into_no_fingers(tmp_path, model, width, refused):
    line = f"X0 Y A VGND VNB {model} w={width} l=0.15"
    if not refused:
        assert len(nfet_of(tmp_path, inverter(nfet=line))) == 1
        return
    limit = "0.685" if model.endswith("_lvt") else "0.74"
    assert_error(tmp_path, inverter(nfet=line), 4, f"X0 ({model}) has W {width} um, which folds into no legal "
                                                   f"fingers: its fingers are 0.42 to {limit} um")
    assert_error(tmp_path, inverter(nfet=line), 4, f"so W must be 0.42 to {limit} um or 0.84 um or more")


def test_refused_lvt_width_names_the_implant_rules(tmp_path):
    line = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15"
    for rule in ("lvtn.2", "lvtn.4b", "licon.14"):
        assert_error(tmp_path, inverter(nfet=line), 4, rule)


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"])
def test_every_pfet_width_folds(tmp_path, model):
    for width in ("1.12", "1.125", "1.5", "2.25"):
        line = f"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX2 Y A VPWR VPB {model} w={width} l=0.15"
        assert len(read(write(tmp_path, inverter(nfet=line))).devices) == 3


def test_supplies_take_the_kit_spelling(tmp_path):
    circuit = read(write(tmp_path, inverter(nfet="X0 Y A vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                                            ports="A Y vgnd Vpwr VNB vpb")))
    assert circuit.ports == ["A", "Y", "VGND", "VPWR", "VNB", "VPB"]
    assert {(device.source, device.bulk) for device in circuit.devices} == {("VGND", "VNB"), ("VPWR", "VPB")}


@pytest.mark.parametrize("ground, supply, rail", [("gnd", "VPWR", "VGND"), ("VGND", "vdd", "VPWR")])
def test_cell_without_a_rail_is_refused(tmp_path, ground, supply, rail):
    text = (f".subckt inv A Y {ground} {supply} VNB VPB\n"
            f"X1 Y A {supply} VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
            f"X0 Y A {ground} VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert_error(tmp_path, text, 1, f".subckt inv has no {rail} port")


INVH = (".subckt INVH A Y VGND VPWR VNB VPB\n"
        "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        ".ends\n")


@pytest.mark.parametrize("first, second, line", [("inv", "INVH", 6), ("INVH", "inv", 5)])
def test_second_subckt_is_refused(tmp_path, first, second, line):
    text = inverter() + INVH if first == "inv" else INVH + inverter().removeprefix("* inverter\n")
    assert_error(tmp_path, text, line, f".subckt {second} follows .subckt {first}, but galder reads one "
                                       f"subcircuit per file")


@pytest.mark.parametrize("instance", ["XI1 A Y VGND VPWR VNB VPB INVH", "XI1 Y A VGND VNB INVH w=0.42 l=0.15"])
def test_instance_of_a_subcircuit_is_refused(tmp_path, instance):
    assert_error(tmp_path, inverter(nfet=instance), 4,
                 "hierarchical netlists are not read: flatten XI1, an instance of INVH, into the transistors")


@pytest.mark.parametrize("line", [NFET, NFET.replace("X0", "M0"), NFET.upper()])
def test_kit_device_is_read(tmp_path, line):
    nfet = nfet_of(tmp_path, inverter(nfet=line))[0]
    assert (nfet.model, nfet.drain, nfet.gate, nfet.source, nfet.bulk) == ("sky130_fd_pr__nfet_01v8", "Y", "A",
                                                                           "VGND", "VNB")


@pytest.mark.parametrize("control", [".param size=0.42", ".include models.spice"])
def test_control_line_inside_subckt_is_refused(tmp_path, control):
    assert_error(tmp_path, inverter(nfet=f"{control}\n{NFET}"), 4,
                 f"{control.split()[0]} inside .subckt inv is not supported")


def test_end_after_ends_is_read(tmp_path):
    circuit = read(write(tmp_path, inverter(ends=".ends\n.end\n")))
    assert circuit.name == "inv" and len(circuit.devices) == 2
