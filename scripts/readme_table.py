# =============================================================================
# readme_table.py      Copies the sign-off results tables into README.md
# =============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BEGIN = "<!-- results table: written by scripts/readme_table.py -->"
END = "<!-- end of results table -->"
CONFIGS = [
    ("safrix", "Slice (signoff/safrix.toml). The conveyor and row mux are simulated from their "
               "extracted layout (capacitance only) in every slice bench, the rest from the schematic. "
               "signoff's status reads \"on the schematic\" because these rows are not bound to one "
               "drawn cell. The model row compares the real-number model, fitted at each corner, "
               "with that transistor slice, and the full-scale row is the model's own; the sequencer "
               "and flow rows come from the logic benches and the OpenROAD flow."),
    ("conveyor", "Drawn conveyor and row mux (signoff/conveyor.toml), extracted."),
]


def read_table(name):
    path = os.path.join(ROOT, "build", "signoff", name, "spec", "table.md")
    if not os.path.isfile(path):
        sys.exit(f"error: {path} is missing; run the sign-off of signoff/{name}.toml first")
    with open(path, encoding="utf-8") as handle:
        table = handle.read().strip()
    if "|" not in table:
        sys.exit(f"error: {path} holds no table")
    return table


def main(argv):
    run_name = argv[1] if len(argv) > 1 else "signoff run on each configuration in signoff/"
    parts = [f"{BEGIN}\nFrom `{run_name}`.\n"]
    for name, words in CONFIGS:
        parts.append(f"{words}\n\n{read_table(name)}\n")
    body = "\n".join(parts) + END

    readme_path = os.path.join(ROOT, "README.md")
    with open(readme_path, encoding="utf-8") as handle:
        readme = handle.read()
    if BEGIN not in readme or END not in readme:
        sys.exit("error: README.md has no results-table markers")
    head, rest = readme.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(readme_path, "w", encoding="utf-8") as handle:
        handle.write(head + body + tail)


if __name__ == "__main__":
    main(sys.argv)
