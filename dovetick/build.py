"""Build every cell from its sources: GDS from the sticks, SPICE and CDL from the Hdl21 netlist,
a PNG to look at.  python -m dovetick.build [CELL...]   (all cells by default, in parallel)."""
import glob
import os
import sys
from concurrent.futures import ProcessPoolExecutor

from . import tech
from .sticks import SticksError

BUILD = "build"


def cell_names():
    return sorted(os.path.basename(d) for d in glob.glob("cells/*") if os.path.isfile(f"{d}/netlist.py"))


def built_cells():
    """The cells (cells/<name>/netlist.py) whose GDS is in build/gds."""
    return [c for c in cell_names() if os.path.isfile(f"{BUILD}/gds/{c}.gds")]


def build_cell(name, out=BUILD):
    """Compile one cell; returns (name, info dict) or (name, error text)."""
    from .compile import compile_file
    from .netlist import WRITER, load_cell
    from .render import render
    try:
        res = compile_file(f"cells/{name}/{name}.sticks", f"{out}/gds")
    except SticksError as e:
        return name, f"error: {e}"
    cell = load_cell(f"cells/{name}")
    for kind, text in (("cdl", cell.cdl()), ("spice", cell.spice())):
        os.makedirs(f"{out}/{kind}", exist_ok=True)
        with open(f"{out}/{kind}/{name}.{'cdl' if kind == 'cdl' else 'spice'}", "w") as f:
            f.write(text)
    os.makedirs(f"{out}/png", exist_ok=True)
    render(f"{out}/gds/{name}.gds", f"{out}/png/{name}.png")
    return name, {"width_nm": res.width, "transistors": len(res.devices), "writer": WRITER}


# the whole library in one file each (views/orfs/dovetick.mk), beside the per-cell folders
LIBRARY_GDS = f"{BUILD}/library/dovetick.gds"
LIBRARY_CDL = f"{BUILD}/library/dovetick.cdl"
LIBRARY_CDL_WITH_KIT = f"{BUILD}/library/dovetick_with_kit.cdl"   # the kit's CDL, then ours (ORFS CDL_FILE takes one)


def write_library_files(names):
    """One GDS and one CDL of the whole library (and the kit's CDL with ours) from the built cells."""
    import klayout.db as db
    lib = db.Layout()
    lib.dbu = 0.001
    for name in names:
        one = db.Layout()
        one.read(f"{BUILD}/gds/{name}.gds")
        lib.create_cell(name).copy_tree(one.cell(name))
    os.makedirs(os.path.dirname(LIBRARY_GDS), exist_ok=True)
    lib.write(LIBRARY_GDS)
    ours = "".join(open(f"{BUILD}/cdl/{n}.cdl").read().rstrip() + "\n\n" for n in names)
    with open(LIBRARY_CDL, "w") as f:
        f.write(ours)
    with open(LIBRARY_CDL_WITH_KIT, "w") as f:
        f.write(open(tech.KIT_CDL).read().rstrip() + "\n\n" + ours)


def main(argv):
    names = argv or cell_names()
    failed = 0
    with ProcessPoolExecutor(max_workers=tech.cores()) as pool:
        for name, info in pool.map(build_cell, names):
            if isinstance(info, str):
                print(f"{name}: {info}", file=sys.stderr)
                failed += 1
            else:
                print(f"{name}: {info['width_nm'] / 1000:.2f} um, {info['transistors']} devices in the layout "
                      f"(netlist by {info['writer']})")
    if failed:
        return 1
    if not argv:
        write_library_files(names)
        print(f"{LIBRARY_GDS}, {LIBRARY_CDL}, {LIBRARY_CDL_WITH_KIT}: {len(names)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
