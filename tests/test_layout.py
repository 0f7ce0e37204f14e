import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "efset"
STEPS = ("extract", "spice", "tables", "solver", "strike", "qcrit", "timing", "report")
# the top-level modules that drive the steps, which no step may import
DRIVERS = ("efset.cli", "efset.inputs", "efset.listing")


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def is_package(path):
    return path.name == "__init__.py"


def step(name):
    """The step of a module of the package as a number, 0 for the top level."""
    parts = name.split(".")
    return STEPS.index(parts[1]) + 1 if len(parts) > 1 and parts[1] in STEPS else 0


def imported(name, package, tree):
    """(line, module) of every module of the package that the tree imports, lazy imports included."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names if alias.name.split(".")[0] == "efset"]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = (name if package else name.rpartition(".")[0]).split(".")
                base = base[:len(base) - node.level + 1]
                origin = ".".join(base + ([node.module] if node.module else []))
            else:
                origin = node.module or ""
            if origin.split(".")[0] != "efset":
                continue
            for alias in node.names:
                inner = f"{origin}.{alias.name}"
                as_module = (PACKAGE.parent / inner.replace(".", "/")).with_suffix(".py").is_file() \
                    or (PACKAGE.parent / inner.replace(".", "/") / "__init__.py").is_file()
                found.append((node.lineno, inner if as_module else origin))
    return found


def climbs(name, package, text):
    """Each import of the module that reaches a later step, or a step imported by a top-level module other than
    the drivers, or a driver imported by a step: 'module line N imports other (why)'."""
    own = step(name)
    wrong = []
    for line, other in imported(name, package, ast.parse(text)):
        theirs = step(other)
        if own and other in DRIVERS:
            why = "a driver of the steps"
        elif own and theirs > own:
            why = f"step {STEPS[theirs - 1]} comes after {STEPS[own - 1]}"
        elif not own and theirs and name not in DRIVERS:
            why = f"a top-level module other than {', '.join(DRIVERS)} imports no step"
        else:
            continue
        wrong.append(f"{name} line {line} imports {other} ({why})")
    return wrong


def test_every_step_has_its_modules():
    found = {step(module_name(path)) for path in PACKAGE.rglob("*.py") if not is_package(path)}
    assert found == set(range(len(STEPS) + 1))


def test_no_module_imports_a_later_step():
    modules = sorted(PACKAGE.rglob("*.py"))
    assert len(modules) > 40
    wrong = [line for path in modules for line in climbs(module_name(path), is_package(path), path.read_text())]
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("name, text, allowed", [
    ("efset.strike.waves", "from ..tables.interp import Table\n", True),
    ("efset.strike.waves", "from ..strike import pulse\n", True),
    ("efset.strike.waves", "from ..qcrit import critical\n", False),
    ("efset.strike.waves", "def later():\n    from ..qcrit.critical import read_results\n", False),
    ("efset.strike.waves", "import efset.report.plot\n", False),
    ("efset.extract.nodes", "from ..spice import bench\n", False),
    ("efset.extract.nodes", "from .. import cells, inputs\n", False),
    ("efset.files", "from .extract import netlist\n", False),
    ("efset.files", "from . import stop\n", True),
    ("efset.inputs", "from .report import plot\n", True),
])
def test_an_import_of_a_later_step_is_named(name, text, allowed):
    wrong = climbs(name, False, text)
    assert (not wrong) == allowed, wrong
    if not allowed:
        assert wrong[0].startswith(f"{name} line ")
