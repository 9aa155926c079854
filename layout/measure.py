import argparse
import re
import sys

from layout.rules import RuleError, read_cell


def size(path, cell_name=None):
    """The cell's name, and the width and height in um of its bounding box over all layers and subcells."""
    layout, cell = read_cell(path, cell_name)
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RuleError(f"cell {cell.name} in {path} holds no shape with an area")
    return cell.name, box.width(), box.height()


def defines(path, cell_name):
    """Whether a SPICE netlist holds .subckt cell_name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read netlist {path}: {error.strerror}") from error
    return re.search(rf"(?im)^\.subckt\s+{re.escape(cell_name)}(\s|$)", text) is not None


def aspect(width, height):
    return max(width, height) / min(width, height)


def main(argv=None):
    # width_um, height_um and aspect of the top cell's bounding box; exit 2 on what cannot be read
    parser = argparse.ArgumentParser(prog="python -m layout.measure",
                                     description="size and aspect of a drawn cell's bounding box")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    # the bench's $SIGNOFF_NETLIST, so that the figures belong to the circuit under judgement
    parser.add_argument("--netlist", help="netlist that must define the cell")
    args = parser.parse_args(argv)
    try:
        name, width, height = size(args.gds, args.cell)
        if args.netlist and not defines(args.netlist, name):
            raise RuleError(f"{args.netlist} defines no subcircuit {name}")
    except RuleError as error:
        print(f"layout.measure: error: {error}", file=sys.stderr)
        return 2
    print(f"width_um = {width:.3f}")
    print(f"height_um = {height:.3f}")
    print(f"aspect = {aspect(width, height):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
