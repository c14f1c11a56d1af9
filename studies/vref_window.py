"""The fold route's sink margin at rest and forward VBC at 1.25 mA against VREF's offset above Vbe."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import link  # noqa: E402

OFFSETS = (0.23, 0.25, 0.27, 0.29, 0.31)


def main():
    route = link.ROUTES["fold"]
    corners = link.corners()
    print("Sink margin at rest in mV (drain-source voltage above the model's saturation voltage) and forward VBC of "
          "Q1 at 1.25 mA in V, with VREF = Vbe(npn13G2 Nx=4 at 100 uA) + offset.")
    print()
    print("| offset | " + " | ".join(f"{corner['name']} margin | {corner['name']} VBC" for corner in corners) + " |")
    print("|---" * (2 * len(corners) + 1) + "|")
    vbe = {corner["name"]: link.need(link.run(link.vbe_deck(corner, route.vref.nx, route.vref.current)), "vbe")[0]
           for corner in corners}
    for offset in OFFSETS:
        cells = []
        for corner in corners:
            result = link.run(link.operating_deck(route, corner, vbe[corner["name"]] + offset))
            margin, vbc = link.need(result, "margin_mv_rest", "vbc_full")
            cells.append(f"{margin:+.0f} | {vbc:.3f}")
        print(f"| {offset:.2f} V | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
