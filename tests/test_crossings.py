import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "studies" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
sys.modules["crossings"] = crossings
SPEC.loader.exec_module(crossings)

BOTH = ["ff_lowv_hot_typ", "ss_bcs_hot"]
ROWS = crossings.rows_by_figure(crossings.load(crossings.CONFIG))


def lay_out(out, bench):
    """The case's files where signoff sim and the study leave them."""
    folder = out / bench
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / f"{bench}.values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / f"{bench}.signoff.out", folder / crossings.PRINTED)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def columns(text):
    """The plain table as {bench: {crossing: cell}}."""
    lines = [line.split("  ") for line in text.splitlines()]
    lines = [[word.strip() for word in line if word.strip()] for line in lines]
    header = lines[0][1:]
    return {line[0]: dict(zip(header, line[1:])) for line in lines[1:]}


# configuration

def test_rows_follow_the_included_files():
    assert ROWS["alt125.delay_ps"] == "delay_alternating"
    assert ROWS["recovery.missed"] == "recovery_missed"
    assert "recovery.delay_ps" not in ROWS
    assert "threshold.error_ua" not in ROWS


def test_the_six_crossings_are_in_the_study_configuration():
    names = [corner["name"] for corner in crossings.load(crossings.CONFIG)["corner"]]
    assert set(crossings.CROSSINGS) <= set(names)


# reading

def test_values_land_in_their_own_cells(tmp_path):
    alt125 = crossings.read_bench(lay_out(tmp_path, "alt125"), "alt125", BOTH, ROWS)
    recovery = crossings.read_bench(lay_out(tmp_path, "recovery"), "recovery", BOTH, ROWS)
    assert alt125["ff_lowv_hot_typ"].values == {"missed": 0, "extra": 8, "delay_ps": 412.5}
    assert alt125["ss_bcs_hot"].values == {"missed": 1, "extra": 0, "delay_ps": 575.3}
    assert recovery["ff_lowv_hot_typ"].values == {"missed": 3, "extra": 4, "delay_ps": 794.5}
    assert recovery["ss_bcs_hot"].values == {"missed": 0, "extra": 2, "delay_ps": 688.2}
    assert not crossings.failures({"alt125": alt125, "recovery": recovery})


@pytest.mark.parametrize("order", [BOTH, BOTH[::-1]])
def test_the_table_follows_the_crossings_in_either_order(tmp_path, order):
    results = {bench: crossings.read_bench(lay_out(tmp_path, bench), bench, order, ROWS)
               for bench in ("recovery", "alt125")}
    found = columns(crossings.table(results, order))
    assert list(found) == ["recovery", "alt125"]
    assert found["alt125"] == {"ff_lowv_hot_typ": "0 / 8 / 412.5", "ss_bcs_hot": "1 / 0 / 575.3"}
    assert found["recovery"] == {"ff_lowv_hot_typ": "3 / 4 / 794.5", "ss_bcs_hot": "0 / 2 / 688.2"}

    rst = crossings.table(results, order, rst=True).splitlines()
    assert rst[:3] == [".. list-table::", "   :header-rows: 1", ""]
    assert rst[3:6] == ["   * - bench", f"     - {order[0]}", f"     - {order[1]}"]
    cells = {"ff_lowv_hot_typ": "0 / 8 / 412.5", "ss_bcs_hot": "1 / 0 / 575.3"}
    assert rst[9:12] == ["   * - alt125", f"     - {cells[order[0]]}", f"     - {cells[order[1]]}"]


def test_a_missing_values_file_fails_every_crossing(tmp_path):
    folder = lay_out(tmp_path, "alt125")
    (folder / "spec" / "values.csv").unlink()
    found = crossings.read_bench(folder, "alt125", BOTH, ROWS)
    assert all(entry.failed and "values.csv is missing" in entry.reasons[0] for entry in found.values())
    assert columns(crossings.table({"alt125": found}, BOTH))["alt125"] == dict.fromkeys(BOTH, "failed")


@pytest.mark.parametrize("old, new, reason", [
    ("row,where,value,unit,netlist", "row,where,value", "does not start with"),
    ("count_alternating,ss_bcs_hot,1.0,pulses,schematic", "count_alternating,ss_bcs_hot,1.0", "has 3 fields"),
    ("delay_alternating,ss_bcs_hot,575.3", "delay_alternating,ss_bcs_hot,", "is not a number"),
    ("delay_alternating,ss_bcs_hot,575.3", "delay_alternating,ss_bcs_hot,nan", "is not a number"),
    ("delay_alternating,ss_bcs_hot", "delay_alternating,ff_lowv_hot_typ", "given twice"),
])
def test_a_garbled_values_file_fails_every_crossing(tmp_path, old, new, reason):
    folder = lay_out(tmp_path, "alt125")
    edit(folder / "spec" / "values.csv", old, new)
    found = crossings.read_bench(folder, "alt125", BOTH, ROWS)
    assert all(entry.failed and reason in entry.reasons[0] for entry in found.values())


def test_an_empty_values_file_fails(tmp_path):
    folder = lay_out(tmp_path, "alt125")
    (folder / "spec" / "values.csv").write_text("")
    assert all(entry.failed for entry in crossings.read_bench(folder, "alt125", BOTH, ROWS).values())


def without(path, word):
    text = Path(path).read_text().splitlines()
    Path(path).write_text("\n".join(line for line in text if word not in line) + "\n")


def test_a_row_that_signoff_left_unwritten_takes_the_run_s_printed_figure(tmp_path):
    # signoff writes no value of a row that some run did not measure; each run's printed figures still stand
    folder = lay_out(tmp_path, "alt125")
    without(folder / "spec" / "values.csv", "delay_alternating")
    found = crossings.read_bench(folder, "alt125", BOTH, ROWS)
    assert found["ss_bcs_hot"].values == {"missed": 1, "extra": 0, "delay_ps": 575.3}
    assert not crossings.failures({"alt125": found})


def test_a_corner_missing_from_values_and_the_printed_runs_fails_that_crossing_only(tmp_path):
    folder = lay_out(tmp_path, "alt125")
    without(folder / "spec" / "values.csv", "ss_bcs_hot")
    without(folder / crossings.PRINTED, "alt125 ss_bcs_hot:")
    found = crossings.read_bench(folder, "alt125", BOTH, ROWS)
    assert not found["ff_lowv_hot_typ"].failed
    assert found["ss_bcs_hot"].values == dict.fromkeys(crossings.FIGURES)
    assert "values.csv has no count_alternating at ss_bcs_hot" in found["ss_bcs_hot"].reasons
    assert columns(crossings.table({"alt125": found}, BOTH))["alt125"]["ss_bcs_hot"] == "failed"


def test_a_crossing_that_was_never_run_fails(tmp_path):
    found = crossings.read_bench(lay_out(tmp_path, "recovery"), "recovery", BOTH + ["ff_wcs_hot"], ROWS)
    assert not found["ss_bcs_hot"].failed
    assert found["ff_wcs_hot"].failed
    assert "signoff printed no such run" in found["ff_wcs_hot"].reasons


def test_a_failed_run_fails_the_figures_no_row_carries(tmp_path):
    folder = lay_out(tmp_path, "recovery")
    edit(folder / crossings.PRINTED,
         "recovery ss_bcs_hot: missed=0, extra=2, quiet_counts=0, delay_ps=688.2, weak_counts=0, counts=22",
         "recovery ss_bcs_hot: the post of bench recovery exited with 2: counting: waveform out.txt is empty")
    edit(folder / "spec" / "values.csv", "recovery_missed,ss_bcs_hot,0.0,pulses,schematic\n", "")
    edit(folder / "spec" / "values.csv", "recovery_extra,ss_bcs_hot,2.0,counts,schematic\n", "")
    found = crossings.read_bench(folder, "recovery", BOTH, ROWS)
    assert found["ss_bcs_hot"].values == dict.fromkeys(crossings.FIGURES)
    assert "waveform out.txt is empty" in found["ss_bcs_hot"].reasons[0]
    assert not found["ff_lowv_hot_typ"].failed


def test_a_figure_the_run_left_out_fails(tmp_path):
    folder = lay_out(tmp_path, "recovery")
    edit(folder / crossings.PRINTED, "missed=0, extra=2, quiet_counts=0, delay_ps=688.2",
         "missed=0, extra=2, quiet_counts=0")
    found = crossings.read_bench(folder, "recovery", BOTH, ROWS)
    assert found["ss_bcs_hot"].values == {"missed": 0, "extra": 2, "delay_ps": None}
    assert found["ss_bcs_hot"].reasons == ["the run printed no delay_ps"]
    assert columns(crossings.table({"recovery": found}, BOTH))["recovery"]["ss_bcs_hot"] == "0 / 2 / failed"


@pytest.mark.parametrize("missed, text, failed", [
    (16, "16 / 4 / no count", False),
    (1, "1 / 4 / no count", False),
    (0, "0 / 4 / failed", True),
])
def test_no_delay_is_no_count_only_with_a_pulse_missed(tmp_path, missed, text, failed):
    folder = lay_out(tmp_path, "recovery")
    edit(folder / crossings.PRINTED, "missed=3, extra=4, quiet_counts=0, delay_ps=794.5",
         f"missed={missed}, extra=4, quiet_counts=0")
    edit(folder / "spec" / "values.csv", "recovery_missed,ff_lowv_hot_typ,3.0", f"recovery_missed,ff_lowv_hot_typ,{missed}")
    found = crossings.read_bench(folder, "recovery", BOTH, ROWS)
    assert found["ff_lowv_hot_typ"].failed == failed
    assert columns(crossings.table({"recovery": found}, BOTH))["recovery"]["ff_lowv_hot_typ"] == text


def test_a_missing_printed_output_or_exit_status_fails(tmp_path):
    folder = lay_out(tmp_path, "recovery")
    edit(folder / crossings.PRINTED, "exit 1\n", "")
    assert all(entry.failed for entry in crossings.read_bench(folder, "recovery", BOTH, ROWS).values())
    (folder / crossings.PRINTED).unlink()
    assert all(entry.failed for entry in crossings.read_bench(folder, "recovery", BOTH, ROWS).values())


@pytest.mark.parametrize("status, failed", [(0, False), (1, False), (2, True), (127, True)])
def test_the_exit_status_of_signoff_sim(tmp_path, status, failed):
    folder = lay_out(tmp_path, "alt125")
    edit(folder / crossings.PRINTED, "exit 1\n", f"exit {status}\n")
    found = crossings.read_bench(folder, "alt125", BOTH, ROWS)
    assert [entry.failed for entry in found.values()] == [failed, failed]


def test_a_run_printed_twice_fails(tmp_path):
    folder = lay_out(tmp_path, "recovery")
    line = "recovery ss_bcs_hot: missed=0, extra=2, quiet_counts=0, delay_ps=688.2, weak_counts=0, counts=22\n"
    edit(folder / crossings.PRINTED, line, line + line)
    assert all(entry.failed for entry in crossings.read_bench(folder, "recovery", BOTH, ROWS).values())


# command

def test_the_command_passes_with_every_value(tmp_path, capsys):
    for bench in ("alt125", "recovery"):
        lay_out(tmp_path, bench)
    rst = tmp_path / "table.rst"
    assert crossings.main(["--no-run", "--out", str(tmp_path), "--benches", "alt125,recovery",
                           "--crossings", ",".join(BOTH), "--rst", str(rst)]) == 0
    printed = capsys.readouterr().out
    assert "0 / 8 / 412.5" in printed and "failed" not in printed
    assert "     - 3 / 4 / 794.5" in rst.read_text()


def test_the_command_fails_after_printing_every_bench(tmp_path, capsys):
    lay_out(tmp_path, "recovery")
    assert crossings.main(["--no-run", "--out", str(tmp_path), "--benches", "alt125,recovery",
                           "--crossings", ",".join(BOTH)]) == 1
    printed = capsys.readouterr().out
    assert "3 / 4 / 794.5" in printed
    assert "failed: alt125 at ff_lowv_hot_typ:" in printed and "failed: alt125 at ss_bcs_hot:" in printed


def test_lone_is_left_out_only_when_not_asked_for(tmp_path, capsys):
    config = tmp_path / "nolone.toml"
    config.write_text('include = "signoff/channel.limits.toml"\n' + "".join(
        f'[[bench]]\nname = "{bench}"\ndeck = "build/benches/{bench}.sp"\n'
        for bench in ("pulse5u", "alt125", "alt1m25", "recovery", "tail")))
    out = tmp_path / "runs"
    assert crossings.main(["--config", str(config), "--no-run", "--out", str(out), "--crossings", "tt"]) == 1
    printed = capsys.readouterr().out
    assert "lone: left out" in printed
    assert printed.count("failed:") == 5

    assert crossings.main(["--config", str(config), "--no-run", "--out", str(out), "--benches", "lone"]) == 2
    assert "has no bench lone" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--crossings", "nokit_hot"], ["--crossings", ","], ["--benches", "pulse5u,nobench"]])
def test_an_unknown_name_stops_before_any_run(tmp_path, option, capsys):
    assert crossings.main(["--out", str(tmp_path), *option]) == 2
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("figure", ["delay_ps=.", "delay_ps=1.2.3", "delay_ps=nan", "delay_ps=", "delay_ps 688.2"])
def test_a_garbled_figure_makes_the_line_a_failure(tmp_path, figure):
    folder = lay_out(tmp_path, "recovery")
    edit(folder / crossings.PRINTED, "delay_ps=688.2", figure)
    found = crossings.read_bench(folder, "recovery", BOTH, ROWS)
    assert found["ss_bcs_hot"].values == {"missed": 0, "extra": 2, "delay_ps": None}
    assert not found["ff_lowv_hot_typ"].failed


# runs

def fake_signoff(folder, script):
    folder.mkdir()
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def test_a_run_records_the_printed_lines_and_the_exit_status(tmp_path, monkeypatch):
    fake_signoff(tmp_path / "bin", 'echo "$@"\necho "pulse5u tt: missed=0"\necho "a warning" >&2\nexit 1\n')
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    folder = tmp_path / "runs" / "pulse5u"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    crossings.simulate(crossings.CONFIG, "pulse5u", BOTH, folder, 2)
    lines = (folder / crossings.PRINTED).read_text().splitlines()
    assert lines[0] == ("sim studies/decision.toml pulse5u --corner ff_lowv_hot_typ,ss_bcs_hot --schematic "
                        f"--out {folder} -j 2")
    assert lines[1:] == ["pulse5u tt: missed=0", "a warning", "exit 1"]
    assert not (folder / "spec").exists()


def test_a_missing_signoff_is_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    folder = tmp_path / "runs" / "pulse5u"
    crossings.simulate(crossings.CONFIG, "pulse5u", BOTH, folder, 2)
    assert (folder / crossings.PRINTED).read_text().splitlines()[-1] == "exit 127"
    assert all(entry.failed for entry in crossings.read_bench(folder, "pulse5u", BOTH, ROWS).values())
