"""Threshold, linearity and VBC of the fold route with the detector's Q2 whole and at half its area."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import link  # noqa: E402

HALF = "XQ2D_1 "
FULL_INPUT = "1.25m"


def halved(text):
    """The deck without one of the detector's two Q2 instances."""
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(HALF)]
    if len(kept) != len(lines) - 1:
        raise link.StudyError(f"the deck has no single {HALF.strip()} to remove")
    return "\n".join(kept) + "\n"


def transfer_deck(route, corner, vref, half):
    text = link.render(route, corner, vref)
    text = halved(text) if half else text
    # a zero-volt source in Q1's collector reads its current
    text = text.replace("XQ1D cd ", "XQ1D cdq ") + "Vq1 cd cdq 0\n"
    return (link.header(corner, f"q2 area: transfer, {corner['name']}") + text + link.supplies(corner, vref)
            + link.input_source()
            + link.control(f"dc Iin 0 {FULL_INPUT} 25u", "let collector = i(Vq1)",
                           "let first = collector[0]", "let last = collector[length(collector) - 1]",
                           "let line = first + (last - first) * vector(length(collector)) / (length(collector) - 1)",
                           "let nonlinearity_pct = 100 * vecmax(abs(collector - line)) / abs(last - first)",
                           "let vbc = v(vref) - v(cd)", "let vbc_full = vbc[length(vbc) - 1]",
                           "print nonlinearity_pct vbc_full"))


def main():
    route = link.ROUTES["fold"]
    print("| corner | threshold | threshold, Q2 halved | nonlinearity | nonlinearity, Q2 halved | VBC at 1.25 mA "
          "| VBC, Q2 halved |")
    print("|---" * 7 + "|")
    for corner in link.corners():
        vbe = link.need(link.run(link.vbe_deck(corner, route.vref.nx, route.vref.current)), "vbe")[0]
        vref = vbe + route.vref.offset
        figures = []
        for half in (False, True):
            deck = link.threshold_deck(route, corner, vref)
            threshold = link.threshold(link.run(halved(deck) if half else deck, ("sweep",)))
            if threshold is None:
                raise link.StudyError(f"no threshold at {corner['name']}")
            figures.append((threshold, *link.need(link.run(transfer_deck(route, corner, vref, half)),
                                                  "nonlinearity_pct", "vbc_full")))
        (clean, clean_linearity, clean_vbc), (patched, patched_linearity, patched_vbc) = figures
        print(f"| {corner['name']} | {clean:.3f} uA | {patched:.3f} uA | {clean_linearity:.3f} % "
              f"| {patched_linearity:.3f} % | {clean_vbc:.3f} V | {patched_vbc:.3f} V |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
