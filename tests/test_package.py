import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "galder"
SUBPACKAGES = {"layout", "views", "block", "verify", "study"}


def part(path):
    relative = path.relative_to(PACKAGE).parts
    return relative[0] if len(relative) > 1 else path.stem


def imported_parts(path):
    """The parts of galder (a subpackage, or a module at the top) that one module imports."""
    parts = set()
    here = path.relative_to(PACKAGE).parts[:-1]
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            module = node.module or ""
            if node.level:
                base = list(here[:len(here) - node.level + 1])
            elif module.split(".")[0] == "galder":
                base, module = [], module.removeprefix("galder").lstrip(".")
            else:
                continue
            names = module.split(".") if module else []
            if base or names:
                parts.add((base + names)[0])
            else:
                parts.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            for alias in node.names:
                names = alias.name.split(".")
                if names[0] == "galder" and len(names) > 1:
                    parts.add(names[1])
    return parts


def test_layout_of_the_plan():
    found = {part(path) for path in PACKAGE.rglob("*.py")}
    assert found == SUBPACKAGES | {"__init__", "__main__", "cli", "netlist", "template"}


def test_no_subpackage_reaches_up_into_one_that_imports_it():
    uses = {}
    for path in PACKAGE.rglob("*.py"):
        uses.setdefault(part(path), set()).update(imported_parts(path) - {part(path)})
    for name in ("netlist", "template"):
        assert not uses.get(name, set()) & SUBPACKAGES, (name, uses[name])
    for name in SUBPACKAGES:
        for other in uses[name] & SUBPACKAGES:
            assert name not in uses[other], f"{name} imports {other}, which imports {name}"
    assert not any("cli" in used for name, used in uses.items() if name not in ("cli", "__main__"))
