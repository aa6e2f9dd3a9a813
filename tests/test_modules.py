import ast
import importlib

import pytest

from thermosensor import tools

MODULES = sorted(path.stem for path in (tools.ROOT / "thermosensor").glob("*.py") if path.stem != "__init__")


@pytest.mark.parametrize("name", MODULES)
def test_names_taken_from_project_modules_exist(name):
    # A bench that runs only under signoff would otherwise meet a renamed constant in CI first
    path = tools.ROOT / "thermosensor" / f"{name}.py"
    tree = ast.parse(path.read_text())
    imported = {alias.asname or alias.name: alias.name for node in ast.walk(tree)
                if isinstance(node, ast.ImportFrom) and node.level == 1 and node.module is None
                for alias in node.names}
    modules = {local: importlib.import_module(f"thermosensor.{module}") for local, module in imported.items()}
    missing = sorted({f"{node.value.id}.{node.attr}" for node in ast.walk(tree)
                      if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name)
                      and node.value.id in modules and not hasattr(modules[node.value.id], node.attr)})
    assert not missing, f"{name} uses {', '.join(missing)}"
