# ============================================================================
# test_build.py: the klayout build step and its views
# ============================================================================

import os
import subprocess

import pytest

from goose_bias import cells, kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "params")
CELLS = sorted(name[:-3] for name in os.listdir(os.path.join(ROOT, "params")) if name.endswith(".py"))


def run_build(paths, output):
    scratch = os.path.join(output, "tmp")
    os.makedirs(scratch)
    environment = dict(os.environ, KLAYOUT_PATH=kit.klayout_path(), TMPDIR=scratch)
    command = ["klayout", "-zz", "-r", "goose_bias/build.py", "-rd", f"params={' '.join(paths)}",
               "-rd", f"out={output}"]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def test_builds_every_view(tmp_path):
    path = os.path.join(ROOT, "params", "guard_ring_nwell.py")
    result = run_build([path], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = tmp_path / "guard_ring_nwell"
    assert sorted(os.listdir(folder)) == [f"guard_ring_nwell.{view}" for view in ("cdl", "gds", "lef", "pins", "spice")]
    params = cells.load(path)
    spice = (folder / "guard_ring_nwell.spice").read_text()
    assert spice.endswith(cells.generator(params).schematic(params))
    cdl = (folder / "guard_ring_nwell.cdl").read_text()
    assert cdl.endswith(cells.generator(params).cdl(params))
    pins = (folder / "guard_ring_nwell.pins").read_text().splitlines()[1:]
    assert [line.split()[0] for line in pins] == ["VDD", "S", "D", "G", "VSS"]
    assert all(line.split()[2] == "Metal1" for line in pins)


@pytest.mark.parametrize("name", CELLS)
def test_built_views_come_from_the_parameters(name):
    params = cells.load(os.path.join(ROOT, "params", f"{name}.py"))
    generator = cells.generator(params)
    folder = os.path.join(ROOT, "build", name)
    with open(os.path.join(folder, f"{name}.spice")) as stream:
        assert stream.read().endswith(generator.schematic(params))
    with open(os.path.join(folder, f"{name}.cdl")) as stream:
        assert stream.read().endswith(generator.cdl(params))
    with open(os.path.join(folder, f"{name}.pins")) as stream:
        pins = [line.split()[0] for line in stream.read().splitlines()[1:]]
    assert sorted(pins) == sorted(params.ports)


def test_cell_sits_at_the_origin(tmp_path):
    import klayout.db as db

    result = run_build([os.path.join(ROOT, "params", "mirror_n3_r1.py")], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "mirror_n3_r1" / "mirror_n3_r1.gds"))
    box = layout.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0)
    lef = (tmp_path / "mirror_n3_r1" / "mirror_n3_r1.lef").read_text()
    assert f"SIZE {box.width():.3f} BY {box.height():.3f} ;" in lef


def test_garbled_module_stops_the_build(tmp_path):
    result = run_build([os.path.join(CASES, "garbled_syntax.py")], tmp_path)
    assert result.returncode == 1
    assert "garbled_syntax.py: cannot be read (SyntaxError" in result.stdout
    assert os.listdir(tmp_path) == ["tmp"]


def test_build_without_modules_fails(tmp_path):
    result = run_build([], tmp_path)
    assert result.returncode == 2
    assert "give the parameter modules" in result.stdout
