import re
import subprocess

import pytest

from gumwood import vbc
from gumwood.cli import render_bench

DEVICES = ("vbc_xcd_xq1", "vbc_xcd_xq2_0", "vbc_xcd_xq2_1", "vbc_xcr_xq1", "vbc_xcr_xq2_0", "vbc_xcr_xq2_1")


def write(path, scale, columns):
    names = [scale] + list(columns)
    rows = zip(*([index * 1e-9 for index in range(len(next(iter(columns.values()))))], *columns.values()))
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def flat(value, length=5):
    return [value] * length


def run(capsys, *argv):
    code = vbc.main([str(word) for word in argv])
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return code, figures, captured.out, captured.err


@pytest.fixture
def rest():
    return {name: flat(0.2) for name in DEVICES}


@pytest.mark.parametrize("first", [0.61, 0.59])
def test_the_largest_is_found_in_either_column_order(tmp_path, capsys, rest, first):
    rest["vbc_xcd_xq2_0"] = [0.2, 0.3, first, 0.3, 0.2]
    rest["vbc_xcr_xq2_1"] = [0.2, 0.2, 0.2, 1.2 - first, 0.2]
    code, figures, out, _ = run(capsys, write(tmp_path / "vbc.txt", "time", rest))
    assert code == 0
    assert figures["vbc_max_v"] == pytest.approx(0.61)
    assert figures["vbc_q2_v"] == pytest.approx(0.61)
    assert figures["vbc_q1_v"] == pytest.approx(0.2)
    device, time = ("xcd.xq2_0", "2.000 ns") if first > 0.6 else ("xcr.xq2_1", "3.000 ns")
    assert f"largest forward VBC 0.6100 V, {device} at {time}" in out


@pytest.mark.parametrize("later", [False, True])
def test_a_device_peak_is_taken_over_time_in_either_order(tmp_path, capsys, rest, later):
    values = [0.3, 0.81, 0.3, 0.79, 0.3]
    rest["vbc_xcd_xq1"] = values[::-1] if later else values
    code, figures, out, _ = run(capsys, write(tmp_path / "vbc.txt", "time", rest))
    assert code == 0
    assert figures["vbc_q1_v"] == pytest.approx(0.81)
    assert figures["vbc_xcd_xq1_v"] == pytest.approx(0.81)
    assert f"xcd.xq1: 0.8100 V at {'3.000' if later else '1.000'} ns" in out


def test_the_end_of_a_sweep_is_printed_apart(tmp_path, capsys, rest):
    rest["vbc_xcd_xq1"] = [0.27, 0.27, 0.27, 0.27, 0.31]
    rest["vbc_xcd_xq2_0"] = rest["vbc_xcd_xq2_1"] = [0.5, 0.4, 0.3, 0.1, -0.1]
    code, figures, _, _ = run(capsys, "--last", write(tmp_path / "vbc.txt", "i-sweep", rest))
    assert code == 0
    assert figures["vbc_max_v"] == pytest.approx(0.5)
    assert figures["vbc_end_q1_v"] == pytest.approx(0.31)
    assert figures["vbc_end_q2_v"] == pytest.approx(0.2)
    assert figures["vbc_end_max_v"] == pytest.approx(0.31)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no rows", "not a device", "no q2"])
def test_an_unusable_file_fails(tmp_path, capsys, rest, case):
    path = tmp_path / "vbc.txt"
    if case == "empty":
        path.write_text("\n")
    elif case == "garbled":
        write(path, "time", rest)
        path.write_text(path.read_text().replace("2.0000000000e-01", "nan", 1))
    elif case == "no rows":
        path.write_text(" time " + " ".join(DEVICES) + "\n")
    elif case == "not a device":
        write(path, "time", rest | {"v(xdut.cd)": flat(0.8)})
    elif case == "no q2":
        write(path, "time", {name: values for name, values in rest.items() if "xq2" not in name})
    code, figures, _, error = run(capsys, path)
    assert code == 2
    assert not figures
    assert error.startswith("vbc:")


@pytest.mark.parametrize("bench", ["vbc_rest", "vbc_transfer", "vbc_recovery", "vbc_tail", "vbc_lone"])
def test_every_vbc_bench_writes_a_column_for_each_device(bench):
    deck = render_bench(bench)
    written = re.search(r"^wrdata vbc\.txt (.*)$", deck, re.M)[1].split()
    assert written == list(DEVICES)
    assert all(vbc.COLUMN.fullmatch(name) for name in written)
    for name in written:
        assert re.search(rf"^let {name} = v\(\S+\) - v\(\S+\)$", deck, re.M)


@pytest.mark.parametrize("bench", ["recovery", "tail", "lone"])
def test_the_sequence_benches_write_the_same_columns_beside_out(bench):
    deck = render_bench(bench)
    assert re.search(r"^wrdata out\.txt v\(out\)$", deck, re.M)
    assert re.search(r"^wrdata vbc\.txt (.*)$", deck, re.M)[1].split() == list(DEVICES)


def test_the_rest_figures_against_the_operating_point(tmp_path, capsys):
    """vbc_rest at ss_hot against its own operating point: Q1's forward VBC is VREF less its collector CD, and Q2's
    is the common gate's Vsg, CD less its gate g, which a conducting sg13_lv_pmos holds between 0.3 and 0.8 V; a
    factor of 2 or a swapped sign in the bench's columns or in gumwood.vbc falls outside 2 mV of those."""
    from gumwood import sizing
    from test_channel import corner_deck

    bench = render_bench("vbc_rest").replace(".endc", "op\nprint v(vref) v(xdut.cd) v(xdut.xcd.g)\n.endc", 1)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {sizing.Kit().root / 'libs.tech' / 'ngspice' / 'osdi' / name}\n" for name in sizing.OSDI))
    (tmp_path / "deck.sp").write_text(corner_deck(bench, "ss_hot"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-1000:]
    node = {name: float(value) for name, value in re.findall(r"^v\(([\w.]+)\)\s*=\s*(\S+)$", done.stdout, re.M)}
    code, figures, _, _ = run(capsys, tmp_path / "vbc.txt")
    assert code == 0
    q1 = node["vref"] - node["xdut.cd"]
    vsg = node["xdut.cd"] - node["xdut.xcd.g"]
    assert 0.3 < vsg < 0.8
    assert figures["vbc_xcd_xq1_v"] == pytest.approx(q1, abs=2e-3)
    assert figures["vbc_xcd_xq2_0_v"] == pytest.approx(vsg, abs=2e-3)
    assert figures["vbc_max_v"] == pytest.approx(max(q1, vsg, figures["vbc_xcr_xq1_v"], figures["vbc_xcr_xq2_0_v"]),
                                                 abs=1e-3)
