# ============================================================================
# checks: the project's own layout and netlist checks
# ============================================================================


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def arguments(description, argv, params=False):
    """Cell names and the build folder (and the parameter folder) of a check's command line."""
    import argparse

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    if params:
        parser.add_argument("--params", default="params")
    return parser.parse_args(argv)


def report_cells(check, cells, report, errors):
    """Print each cell's report line, or FAIL and the reason; 1 when any cell failed."""
    failed = 0
    for cell in cells:
        try:
            print(report(cell))
        except errors as error:
            print(f"{check} {cell}: FAIL: {error}")
            failed += 1
    return 1 if failed else 0
