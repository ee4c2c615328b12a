"""Print the rows of a `make crossings` run as an RST list-table: one row a specification row, one column a crossing."""

import csv
import sys
from pathlib import Path

CROSSINGS = ["ss_hot_low", "ff_hot_low", "ff_cold_low", "ss_cold_low_rc", "ff_hot_high_rc"]


def rows(folder):
    """{row: {crossing: (value, unit)}} from every values.csv below the run folder."""
    found = {}
    for table in sorted(Path(folder).glob("*/*/spec/values.csv")):
        with open(table, newline="") as handle:
            for line in csv.DictReader(handle):
                crossing = line["where"].split(" ")[0]
                if crossing in CROSSINGS:
                    found.setdefault(line["row"], {})[crossing] = (float(line["value"]), line["unit"])
    return found


def main(folder, wanted):
    found = rows(folder)
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n" + "".join(f"     - {crossing}\n" for crossing in CROSSINGS), end="")
    for name in wanted:
        if name not in found:
            sys.exit(f"no row {name} in {folder}")
        cells = [found[name].get(crossing) for crossing in CROSSINGS]
        print(f"   * - {name}\n" + "".join(f"     - {cell[0]:.4g} {cell[1]}\n" if cell else "     - not run\n"
                                            for cell in cells), end="")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
