import argparse
import bisect
import re
from pathlib import Path

from gumwood.stimulus import read_list
from gumwood.wrdata import read_table

HERE = Path(__file__).parent
PULSES = 2
START = 19.5e-9
STEP = 5e-12
RUN_FIGURES = ("rin_vt_ohm", "rin_ac_ohm", "cin_ff", "input_pole_op_ps")
POST_FIGURES = ("input_pole_ps", "collector_peak_ua", "delay_total_ps")


def resample(times, values, at):
    found = []
    for time in at:
        index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
        share = (time - times[index - 1]) / (times[index] - times[index - 1])
        found.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return found


def figures(text, names):
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M) for name in names}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise SystemExit(f"the run printed no {', '.join(missing)}")
    return [f"{name} = {float(match[1]):.6g}" for name, match in found.items()]


def main():
    parser = argparse.ArgumentParser(description="The input pole case from a run of the delay bench.")
    parser.add_argument("run", type=Path, help="the run's folder, holding run.log, post.log and path.txt")
    parser.add_argument("--stimulus", type=Path, default=Path("build/benches/pulse5u.stimulus.csv"))
    parser.add_argument("--command", required=True, help="the signoff sim command that made the run")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args()

    rows = args.stimulus.read_text().splitlines()[:PULSES + 1]
    (HERE / "pulses.csv").write_text("\n".join(rows) + "\n")

    # the case ends where the pulse after the last one kept begins, as the delay script's window does
    table = read_table(args.run / "path.txt")
    end = read_list(args.stimulus)[PULSES][0].start()
    at = [START + index * STEP for index in range(round((end - START) / STEP) + 1)]
    columns = {"time": at} | {name: resample(table["time"], table[name], at) for name in ("input", "collector")}
    lines = [" time              input             collector"]
    lines += [" ".join(f"{columns[name][row]: .9e}" for name in columns) for row in range(len(at))]
    (HERE / "path.txt").write_text("\n".join(lines) + "\n")

    text = [f"written by tests/cases/pole_ss_hot/make.py from {args.run} at {args.commit}",
            f"run: {args.command}",
            f"pulses.csv holds the first {PULSES} pulses of the train and path.txt its input and collector currents "
            f"from {START * 1e9:g} ns, every {STEP * 1e12:g} ps",
            *figures((args.run / "run.log").read_text(errors="replace"), RUN_FIGURES),
            *figures((args.run / "post.log").read_text(errors="replace"), POST_FIGURES)]
    (HERE / "figures.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
