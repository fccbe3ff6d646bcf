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
