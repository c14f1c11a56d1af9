import math
import re

import pytest

from gumwood import held

STEP = 10e-12


def write(path, out, g, stop=20e-9):
    count = round(stop / STEP) + 1
    times = [index * STEP for index in range(count)]
    lines = [" time v(out) v(xdut.xcd.g)"]
    lines += [f" {time:.6e} {out(time):.6e} {g(time):.6e}" for time in times]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, path, vdd=1.2):
    code = held.main([str(path), "--vdd", str(vdd)])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return code, figures, captured.err


def step(at, high=1.2):
    return lambda time: high if time >= at else 0.0


def test_a_settled_run_gives_one_rise_and_the_swing_of_the_window(tmp_path, capsys):
    """A 1 GHz ripple of 2 mV amplitude on g from 12 ns on is 4 mV peak to peak, whatever came before."""
    def g(time):
        if time < 12e-9:
            return 0.3 + 0.2 * math.sin(2 * math.pi * 1e9 * time)
        return 0.3 + 2e-3 * math.sin(2 * math.pi * 1e9 * time + 0.3)
    code, figures, _ = run(capsys, write(tmp_path / "held.txt", step(2.5e-9), g))
    assert code == 0
    assert figures["g_swing_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["out_edges"] == 0


def test_a_swing_just_inside_the_window_counts_and_one_just_before_does_not(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path / "held.txt", step(2.5e-9),
                                         lambda time: 0.5 if abs(time - 12.01e-9) < 1e-12 else 0.3))
    assert code == 0 and figures["g_swing_mv"] == pytest.approx(200)
    code, figures, _ = run(capsys, write(tmp_path / "held.txt", step(2.5e-9),
                                         lambda time: 0.5 if abs(time - 11.99e-9) < 1e-12 else 0.3))
    assert code == 0 and figures["g_swing_mv"] == pytest.approx(0)


@pytest.mark.parametrize("pattern, edges", [
    ([(2.5e-9, 1.2)], 0),
    ([(2.5e-9, 1.2), (5e-9, 0.0)], 1),
    ([(2.5e-9, 1.2), (5e-9, 0.0), (6e-9, 1.2)], 2),
    ([(2.5e-9, 1.2), (5e-9, 0.59), (6e-9, 1.2)], 0),
    ([(2.5e-9, 1.2), (5e-9, 0.58), (6e-9, 1.2)], 2),
])
def test_later_edges_through_half_the_supply(tmp_path, capsys, pattern, edges):
    def out(time):
        level = 0.0
        for at, value in pattern:
            if time >= at:
                level = value
        return level
    code, figures, _ = run(capsys, write(tmp_path / "held.txt", out, lambda time: 0.3), vdd=1.18)
    assert code == 0
    assert figures["out_edges"] == edges


def test_a_fall_before_the_first_rise_is_not_counted(tmp_path, capsys):
    code, figures, _ = run(capsys, write(tmp_path / "held.txt", lambda time: 1.2 if time < 1e-9 or time >= 3e-9
                                         else 0.0, lambda time: 0.3))
    assert code == 0 and figures["out_edges"] == 0


def test_an_output_that_never_rises_fails(tmp_path, capsys):
    code, _, err = run(capsys, write(tmp_path / "held.txt", lambda time: 0.0, lambda time: 0.3))
    assert code == 2 and "never rises" in err


def test_a_run_shorter_than_the_window_fails(tmp_path, capsys):
    code, _, err = run(capsys, write(tmp_path / "held.txt", step(1e-9), lambda time: 0.3, stop=7e-9))
    assert code == 2 and "window" in err


def test_a_missing_garbled_or_incomplete_waveform_fails(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "none.txt")
    assert code == 2 and "missing" in err
    (tmp_path / "held.txt").write_text(" time v(out) v(xdut.xcd.g)\n 0 0 0.3\n 1e-9 x 0.3\n")
    code, _, err = run(capsys, tmp_path / "held.txt")
    assert code == 2 and "not 3 numbers" in err
    (tmp_path / "held.txt").write_text(" time v(out)\n 0 0\n 1e-9 1.2\n")
    code, _, err = run(capsys, tmp_path / "held.txt")
    assert code == 2 and "v(xdut.xcd.g)" in err
