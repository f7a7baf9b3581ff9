# =============================================================================
# readme_table.py      Copies the sign-off results table into README.md
# =============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- results table: written by scripts/readme_table.py -->"
END = "<!-- end of results table -->"


def main(argv):
    table_path = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "signoff", "safrix", "spec", "table.md")
    run_name = argv[2] if len(argv) > 2 else "signoff run signoff/safrix.toml"
    if not os.path.isfile(table_path):
        sys.exit(f"error: {table_path} is missing; run the sign-off first")
    with open(table_path, encoding="utf-8") as handle:
        table = handle.read().strip()
    if "|" not in table:
        sys.exit(f"error: {table_path} holds no table")

    readme_path = os.path.join(ROOT, "README.md")
    with open(readme_path, encoding="utf-8") as handle:
        readme = handle.read()
    if BEGIN not in readme or END not in readme:
        sys.exit("error: README.md has no results-table markers")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = f"{BEGIN}\nFrom `{run_name}`; every figure is from the schematic (nothing is drawn yet).\n\n{table}\n{END}"
    with open(readme_path, "w", encoding="utf-8") as handle:
        handle.write(head + body + tail)


if __name__ == "__main__":
    main(sys.argv)
