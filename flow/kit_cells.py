#!/usr/bin/env python3
import sys

from ctrl_netlist import LIBRARY, fail, kit_spice, read_subckts, with_junctions


def main():
    if len(sys.argv) < 3:
        fail("usage: kit_cells.py OUTPUT CELL [CELL ...]")
    output, names = sys.argv[1], sys.argv[2:]
    cells = read_subckts(kit_spice())
    texts = [f"* {LIBRARY} cells for the benches, copied by flow/kit_cells.py from the kit's SPICE"]
    for name in names:
        full = f"{LIBRARY}__{name}"
        if full not in cells:
            fail(f"the kit has no cell {full}")
        texts.append(with_junctions(cells[full][1], cells[full][0]))
    with open(output, "w") as out:
        out.write("\n".join(texts) + "\n")


if __name__ == "__main__":
    main()
