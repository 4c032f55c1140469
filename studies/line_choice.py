#!/usr/bin/env python3
"""The lines that the synthesis chooses for a core under each line choice, with the linear model at tt.

Each choice sizes the core with railda size's own function and builds it in WORK/NAME. The
table gives the spirals, each section's image impedance and cutoff, and the linear model's
figures at tt. Run from the project's root:
    python3 studies/line_choice.py WORK [CORE]
CORE is complementary (the 12 + 24 cell coupled by 1.1 pF, the default) or plain (today's).
"""

import sys
from pathlib import Path

from railda import design, synthesis
from railda.tables import rst_table

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cell_forms import complementary  # noqa: E402

CHOICES = [("least_capacitance", 1.0), ("highest_cutoff", 1.0), ("least_capacitance", 0.9),
           ("highest_cutoff", 0.9), ("highest_cutoff", 0.8)]


def main():
    work = Path(sys.argv[1])
    core = design.PLAIN_CORE if sys.argv[2:] == ["plain"] else complementary(12, 1.1, 0.60)
    body = []
    for rule, share in CHOICES:
        folder = work / f"{rule}_{share:g}"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            sized = design.size("designs/da.yaml", folder / "da.sized.yaml", work=folder / "size", core=core,
                                choice=synthesis.LineChoice(rule, share))
            built = design.build(folder / "da.sized.yaml", folder / "build")
        except ValueError as error:
            body.append((rule, f"{share:g}", f"refused: {error}", "", "", "", "", ""))
            continue
        spirals = " / ".join(", ".join(name.replace("spiral_", "") for name in sized[line])
                             for line in ("gate_spirals", "drain_spirals"))
        figures = built["figures"]
        body.append((rule, f"{share:g}", spirals,
                     ", ".join(f"{section.impedance_ohm:.1f}" for section in built["gate"]),
                     f"{min(section.cutoff_hz for section in built['drain']) / 1e9:.2f}",
                     f"{figures['s21_min_db']:.2f}", f"{figures['s11_max_db']:.1f}", f"{figures['s22_max_db']:.1f}"))
    print("\n".join(rst_table(("Rule", "Least share of Z0", "Gate / drain spirals", "Gate sections (ohm)",
                               "Lowest drain cutoff (GHz)", "Lowest S21 (dB)", "S11 (dB)", "S22 (dB)"), body)))


if __name__ == "__main__":
    main()
