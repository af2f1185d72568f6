# ============================================================================
# build.py: draw cells and write their views (klayout -zz)
# ============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())

import klayout.db as db  # noqa: E402

from goose_bias import cells, kit, views  # noqa: E402


def build(path, output):
    params = cells.load(path)
    generator = cells.generator(params)
    layout = db.Layout()
    layout.technology_name = kit.TECHNOLOGY
    canvas = generator.build(layout, params)
    views.write_views(canvas, generator.schematic(params), generator.cdl(params),
                      os.path.join(output, params.name))
    print(f"built {params.name}: {len(canvas.devices)} units, "
          f"{canvas.cell.dbbox().width():.2f} x {canvas.cell.dbbox().height():.2f} um")


def main():
    paths = globals().get("params", "").split()
    output = globals().get("out", "build")
    if not paths:
        print("build.py: give the parameter modules with -rd params='params/NAME.py ...'")
        sys.exit(2)
    try:
        for path in paths:
            build(path, output)
    except cells.ParameterError as error:
        print(f"build.py: {error}")
        sys.exit(1)


main()
