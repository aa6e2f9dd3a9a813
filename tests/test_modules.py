import ast
import importlib

import pytest

from benches import tools

PACKAGES = ["thermosensor", "benches"]
MODULES = sorted((package, path.stem) for package in PACKAGES for path in (tools.ROOT / package).glob("*.py")
                 if path.stem != "__init__")


def project_imports(tree, package):
    """Local name to module for every 'from . import x' and 'from <package> import x' of a project package."""
    imported = {}
    for node in ast.walk(tree):
        if not isinstance(node, ast.ImportFrom):
            continue
        if node.level == 1 and node.module is None:
            source = package
        elif node.level == 0 and node.module in PACKAGES:
            source = node.module
        else:
            continue
        for alias in node.names:
            imported[alias.asname or alias.name] = f"{source}.{alias.name}"
    return imported


@pytest.mark.parametrize("package,name", MODULES)
def test_names_taken_from_project_modules_exist(package, name):
    # A bench that runs only under signoff would otherwise meet a renamed constant in CI first
    path = tools.ROOT / package / f"{name}.py"
    tree = ast.parse(path.read_text())
    modules = {local: importlib.import_module(module) for local, module in project_imports(tree, package).items()}
    missing = sorted({f"{node.value.id}.{node.attr}" for node in ast.walk(tree)
                      if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name)
                      and node.value.id in modules and not hasattr(modules[node.value.id], node.attr)})
    assert not missing, f"{package}/{name} uses {', '.join(missing)}"


def test_product_package_stands_alone():
    # The product (reference arithmetic, count model, trim) takes nothing from the benches
    for path in (tools.ROOT / "thermosensor").glob("*.py"):
        tree = ast.parse(path.read_text())
        taken = [node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.module
                 and node.module.split(".")[0] == "benches"]
        assert not taken, f"thermosensor/{path.name} imports {taken}"
