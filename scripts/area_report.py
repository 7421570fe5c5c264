"""Writes reports/area.md (`make area`): each library cell's width in sites beside the kit cell of
the same function and drive, and the domino ORs beside OR8/OR16 built from kit gates.
Input: the placement report of `make cells` (build/gds/csr_cells.tsv) and the kit LEF.
tests/test_figure_runs.py regenerates the text (render()) and compares it with reports/area.md."""
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from checks import figures, kit  # noqa: E402

SITE = 0.48

# Our cell -> (kit reference, list of kit cells whose widths add up to the reference)
STATIC = {"nor4_1": ["sg13g2_nor4_1"], "nand4_1": ["sg13g2_nand4_1"], "or4_1": ["sg13g2_or4_1"],
          "a21oi_1": ["sg13g2_a21oi_1"], "a21oi_2": ["sg13g2_a21oi_2"], "a22oi_1": ["sg13g2_a22oi_1"],
          "a221oi_1": ["sg13g2_a221oi_1"], "o21ai_1": ["sg13g2_o21ai_1"],
          "nor8_1": ["sg13g2_nor4_1", "sg13g2_nor4_1", "sg13g2_nand2_1", "sg13g2_inv_1"]}
DOMINO_REF = {4: ["sg13g2_or4_1"], 8: ["sg13g2_nor4_1", "sg13g2_nor4_1", "sg13g2_nand2_1"],
              16: ["sg13g2_nor4_1"] * 4 + ["sg13g2_nand4_1"]}


def kit_sites() -> dict:
    """{kit cell: width in sites} from the kit's LEF (KLayout's LEF reader: the OUTLINE of each
    MACRO is its SIZE)."""
    ly = figures.read_lef(kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
    return {c.name: figures._sites(ly, c.name) for c in ly.each_cell() if c.name.startswith("sg13g2_")}


def render(tsv: Path) -> str:
    """The text of reports/area.md from the placement report tsv."""
    kit = kit_sites()
    ours = {}
    for line in tsv.read_text().splitlines():
        if line.startswith("#"):
            continue
        f = line.split("\t")
        ours[f[0]] = int(f[1])
    rows = ["| cell | sites | kit reference | kit sites | ratio |", "|---|---:|---|---:|---:|"]
    for name, sites in sorted(ours.items()):
        short = name[len("csr_"):]
        m = re.match(r"dor(\d+)_", short)
        ref = DOMINO_REF[int(m.group(1))] if m else STATIC.get(short)
        if not ref or any(r not in kit for r in ref):
            rows.append(f"| {name} | {sites} | (no kit cell of this function) | | |")
            continue
        ks = sum(kit[r] for r in ref)
        label = " + ".join(ref) if len(set(ref)) > 1 or len(ref) == 1 else f"{len(ref)} x {ref[0]}"
        rows.append(f"| {name} | {sites} | {label} | {ks} | {sites / ks:.2f} |")
    missing = sorted(set(f"csr_{k}" for k in STATIC) - set(ours))
    text = ("# Cell area against the kit\n\nMade by `make area` (`scripts/area_report.py`, from "
            "build/gds/csr_cells.tsv of `make cells` and the kit's LEF); `tests/test_figure_runs.py` "
            "regenerates it and compares it with this file.\n\n"
            "Width in 0.48 um sites; all cells are 3.78 um tall. Domino ORs are compared with an OR of "
            "the same width built from kit gates (OR4: sg13g2_or4_1).\n\n" + "\n".join(rows) + "\n")
    if missing:
        text += "\nNot built yet (the router does not complete them): " + ", ".join(missing) + ".\n"
    return text


def main(tsv: Path, out: Path):
    out.write_text(render(tsv))


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else REPO / "build/gds/csr_cells.tsv",
         Path(sys.argv[2]) if len(sys.argv) > 2 else REPO / "reports/area.md")
