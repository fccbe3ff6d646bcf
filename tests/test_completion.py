import shutil
import subprocess
from pathlib import Path

import pytest

from galder.block import completion
from galder.block.completion import ReadError, check, read_lef, read_netlist

ROOT = Path(__file__).resolve().parent.parent
LEF = sorted(str(path) for path in (ROOT / "lef").glob("*.lef"))
KS4 = ROOT / "block" / "ks4" / "ks4.v"
FAULT = ROOT / "tests" / "faults" / "ks4_completion_fanin.patch"

# one dual-rail output pair from two domino gates, with the valid of a, b and y joined into done
PAIR = """\
module pair (a_t, a_f, b_t, b_f, req, reset_b, y_t, y_f, done);
  input a_t, a_f, b_t, b_f, req, reset_b;
  output y_t, y_f, done;
  wire va_n, va, vb_n, vb, vy_n, vy, d_in, d;

  DAND2X1 u_t (.CLK(req), .A(a_t), .B(b_t), .X(y_t));
  DAND2X1 u_f (.CLK(req), .A(a_f), .B(b_f), .X(y_f));

  INCL1W11OF2X2 u_van (.A(a_t), .B(a_f), .Q(va_n));
  INVX1 u_va (.A(va_n), .Y(va));
  INCL1W11OF2X2 u_vbn (.A(b_t), .B(b_f), .Q(vb_n));
  INVX1 u_vb (.A(vb_n), .Y(vb));
  INCL1W11OF2X2 u_vyn (.A(y_t), .B(y_f), .Q(vy_n));
  INVX1 u_vy (.A(vy_n), .Y(vy));
  RNCL2W11OF2X1 u_din (.A(va), .B(vb), .RESET_B(reset_b), .Q(d_in));
  RNCL2W11OF2X1 u_d (.A(d_in), .B(vy), .RESET_B(reset_b), .Q(d));
  BUFX2 u_done (.A(d), .X(done));
endmodule
"""
VALID_B = "INCL1W11OF2X2 u_vbn (.A(b_t), .B(b_f), .Q(vb_n));"
VALID_Y = "INCL1W11OF2X2 u_vyn (.A(y_t), .B(y_f), .Q(vy_n));"


def run(tmp_path, capsys, text, *options):
    path = tmp_path / "pair.v"
    path.write_text(text)
    code = completion.main([str(path), "--lef", *LEF, *options])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def missing(lines):
    return [line for line in lines if "is not observed" in line]


def test_ks4_passes(capsys):
    code = completion.main([str(KS4), "--lef", *LEF])
    out, _ = capsys.readouterr()
    assert code == 0
    assert out == ("completion: 26 of 26 required nets observed by the 40 instances of the tree of done; 0 missing\n"
                   "completion: longest path from an input to done: 18 cells\n")

    # the unloaded HI of the tie cell keeps it in the tree
    result = check(read_netlist(KS4, read_lef(LEF)))
    assert {"u_tie", "u_droot", "u_done"} <= result.tree
    assert "u_st0" not in result.tree


def fault_text():
    lines = FAULT.read_text().splitlines()
    old = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    new = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert lines[0].startswith("Deliberate test bug") and len(old) == len(new) == 1
    text = KS4.read_text()
    assert text.count(old[0] + "\n") == 1
    return text.replace(old[0] + "\n", new[0] + "\n")


def test_fault_names_b_t3_alone(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, fault_text())
    assert code == 1
    assert missing(lines) == [
        "completion: b_t[3] drives u_g3/B and u_pft3/B but is not observed by the completion tree of done"]


def test_fault_patch_applies(tmp_path):
    shutil.copytree(KS4.parent, tmp_path / "block" / "ks4")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path, check=True)
    assert (tmp_path / "block" / "ks4" / "ks4.v").read_text() == fault_text()


def test_pair_passes(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, PAIR)
    assert code == 0
    assert lines == ["completion: 6 of 6 required nets observed by the 9 instances of the tree of done; 0 missing",
                     "completion: longest path from an input to done: 5 cells"]


def test_output_left_out(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, PAIR.replace(VALID_Y, "INVX1 u_vyn (.A(y_t), .Y(vy_n));"))
    assert code == 1
    assert missing(lines) == ["completion: y_f is an output but is not observed by the completion tree of done"]


def test_domino_input_left_out(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, PAIR.replace(VALID_B, "INVX1 u_vbn (.A(b_f), .Y(vb_n));"))
    assert code == 1
    assert missing(lines) == ["completion: b_t drives u_t/B but is not observed by the completion tree of done"]


def test_two_missing_in_order(tmp_path, capsys):
    text = PAIR.replace(VALID_Y, "INVX1 u_vyn (.A(y_t), .Y(vy_n));")
    text = text.replace(VALID_B, "INVX1 u_vbn (.A(b_f), .Y(vb_n));")
    code, lines, _ = run(tmp_path, capsys, text)
    assert code == 1
    assert [line.split()[1] for line in missing(lines)] == ["b_t", "y_f"]
    assert lines[-2].endswith("; 2 missing")


def test_shared_instance_leaves_the_tree(tmp_path, capsys):
    # va_n also feeds an inverter outside the tree, so u_van is no part of it
    text = PAIR.replace("wire va_n,", "wire spare, va_n,")
    text = text.replace("  BUFX2 u_done", "  INVX1 u_spare (.A(va_n), .Y(spare));\n  BUFX2 u_done")
    code, lines, _ = run(tmp_path, capsys, text)
    assert code == 1
    assert [line.split()[1] for line in missing(lines)] == ["a_f", "a_t"]


def test_output_reaching_a_port_leaves_the_tree(tmp_path, capsys):
    # va is an output as well, so u_va and u_van leave the tree and only va itself is observed
    text = PAIR.replace("y_f, done);", "y_f, done, va);").replace("output y_t,", "output va, y_t,")
    text = text.replace(" va_n, va,", " va_n,")
    code, lines, _ = run(tmp_path, capsys, text)
    assert code == 1
    assert [line.split()[1] for line in missing(lines)] == ["a_f", "a_t"]


def test_missing_netlist(tmp_path, capsys):
    assert completion.main([str(tmp_path / "none.v"), "--lef", *LEF]) == 1
    _, err = capsys.readouterr()
    assert err.startswith("galder: ") and "none.v" in err


@pytest.mark.parametrize("old, new, message", [
    (VALID_B, "assign vb_n = b_t;", "pair.v:12: cannot read 'assign' statements"),
    (VALID_B, "INCL1W11OF2X2 u_vbn (.A(b_t), .B(b_f) .Q(vb_n));", "pair.v:12: expected ')'"),
    (VALID_B, "INCL1W11OF2X2 u_vbn (.A(b_t), .B(b_f), .Q(vb_n))", "pair.v:12: expected ';'"),
    (VALID_B, "OR2X1 u_vbn (.A(b_t), .B(b_f), .Q(vb_n));", "pair.v:12: unknown master OR2X1"),
    (VALID_B, "INCL1W11OF2X2 u_vbn (.A(b_t), .B(b_f), .Y(vb_n));", "pair.v:12: u_vbn: INCL1W11OF2X2 has no pin Y"),
    (VALID_B, "INCL1W11OF2X2 u_vbn (.A(b_t), .B(b_x), .Q(vb_n));", "pair.v:12: b_x is neither a port nor"),
    (VALID_B, "INCL1W11OF2X2 u_vbn (b_t, b_f, vb_n);", "pair.v:12: u_vbn: positional connection"),
    (VALID_B, "INCL1W11OF2X2 u_vbn (.A(b_t), .Q(vb_n));", "pair.v:12: u_vbn: input B of INCL1W11OF2X2"),
    (VALID_B, "INCL1W11OF2X2 u_vbn (.A(b_t[0]), .B(b_f), .Q(vb_n));", "pair.v:12: b_t is not a bus"),
    ("endmodule\n", "", "pair.v:18: no endmodule in pair"),
    ("// the valid", "/* the valid", "pair.v:4: comment never closed"),
])
def test_unreadable_netlist(tmp_path, old, new, message):
    path = tmp_path / "pair.v"
    text = PAIR.replace("  wire va_n", "  // the valid of a, b and y\n  wire va_n", 1)
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ReadError) as error:
        read_netlist(path, read_lef(LEF))
    assert str(error.value).startswith(f"{path}:"), error.value
    assert str(error.value)[len(str(tmp_path)) + 1:].startswith(message), error.value


def test_bus_bits(tmp_path):
    text = PAIR.replace("wire va_n, va,", "wire [1:0] va_n;\n  wire va,")
    text = text.replace(".Q(va_n)", ".Q(va_n[1])").replace(".A(va_n)", ".A(va_n[1])")
    path = tmp_path / "pair.v"
    path.write_text(text)
    netlist = read_netlist(path, read_lef(LEF))
    assert netlist.instances["u_va"].inputs == {"A": "va_n[1]"}
    path.write_text(text.replace(".A(va_n[1])", ".A(va_n[2])"))
    with pytest.raises(ReadError, match="va_n.2. is outside the range"):
        read_netlist(path, read_lef(LEF))
    path.write_text(text.replace(".A(va_n[1])", ".A(va_n)"))
    with pytest.raises(ReadError, match="va_n is a bus of 2 bits"):
        read_netlist(path, read_lef(LEF))


def test_done_missing(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, PAIR, "--done", "ready")
    assert code == 1
    assert lines == ["completion: ready is not an output port of pair"]


def test_done_undriven(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, PAIR.replace("  BUFX2 u_done (.A(d), .X(done));\n", ""))
    assert code == 1
    assert lines == ["completion: done has no driver"]


def test_two_drivers(tmp_path, capsys):
    code, lines, _ = run(tmp_path, capsys, PAIR.replace("INVX1 u_vb (.A(vb_n), .Y(vb));",
                                                        "INVX1 u_vb (.A(vb_n), .Y(vy));"))
    assert code == 1
    assert lines == ["completion: vy has 2 drivers, u_vb/Y and u_vy/Y"]


def test_lef_pin_without_direction(tmp_path, capsys):
    lef = tmp_path / "BROKEN.lef"
    lef.write_text("MACRO BROKEN\n  PIN A\n    USE SIGNAL ;\n  END A\nEND BROKEN\nEND LIBRARY\n")
    code, _, err = run(tmp_path, capsys, PAIR, str(lef))
    assert code == 1
    assert err == f"galder: {lef}:2: pin A of BROKEN has no DIRECTION\n"


def test_depth_of_the_pair(tmp_path):
    path = tmp_path / "pair.v"
    path.write_text(PAIR)
    # a_t, u_t, u_vyn, u_vy, u_d, u_done
    assert check(read_netlist(path, read_lef(LEF))).depth == 5


def test_depth_through_a_loop(tmp_path):
    path = tmp_path / "pair.v"
    path.write_text(PAIR.replace(".A(d_in), .B(vy)", ".A(d_in), .B(d)"))
    assert check(read_netlist(path, read_lef(LEF))).depth is None
