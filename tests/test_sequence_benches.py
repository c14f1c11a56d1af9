import re
import tomllib
from pathlib import Path

import pytest
from jinja2.exceptions import UndefinedError

from gumwood import cli, stimulus
from gumwood.cli import render_bench


def tran(deck):
    return re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", deck, re.M).groups()


def benches_of(path):
    return {bench["name"]: bench for bench in tomllib.loads(Path(path).read_text()).get("bench", [])}


# decks

def test_the_lone_deck_runs_its_sequence_on_the_channel():
    deck = render_bench("lone")
    assert deck.startswith("* lone: ")
    assert re.search(r"^XDUT vdd 0 in iref vref ibias out gw_channel$", deck, re.M)
    _, stop, _, cap = tran(deck)
    assert cap == "2p"
    assert float(stop) == pytest.approx(stimulus.lone.stop(), rel=1e-3)
    assert "wrdata out.txt v(out)" in deck


def test_the_lone_deck_carries_the_undershoot():
    deck = render_bench("lone")
    currents = [float(word) for word in re.findall(r"\S+ (-\S+)", deck[deck.index("PWL("):])]
    assert min(currents) == pytest.approx(-0.1 * 1.25e-3, rel=1e-3)


@pytest.mark.parametrize("seed", stimulus.RANDOM_SEEDS)
def test_each_random_deck_runs_the_train_of_its_seed(seed):
    deck = render_bench("random", seed=seed)
    assert deck.startswith(f"* random_{seed}: ")
    assert stimulus.STIMULI[f"random_{seed}"].pwl("in") in deck
    _, stop, _, cap = tran(deck)
    assert cap == "2p"
    assert float(stop) == pytest.approx(stimulus.STIMULI[f"random_{seed}"].stop(), rel=1e-3)


@pytest.mark.parametrize("context, message", [({}, "seed"), ({"seed": 6}, "random_6")])
def test_the_random_deck_needs_the_seed_of_a_train(context, message):
    with pytest.raises(UndefinedError, match=message):
        render_bench("random", **context)


def test_benches_writes_a_random_deck_for_each_seed_and_no_random_deck(tmp_path):
    assert cli.main(["--build", str(tmp_path), "benches"]) == 0
    written = {path.name for path in (tmp_path / "benches").iterdir()}
    assert {f"random_{seed}.sp" for seed in stimulus.RANDOM_SEEDS} <= written
    assert {f"random_{seed}.stimulus.csv" for seed in stimulus.RANDOM_SEEDS} <= written
    assert {"lone.sp", "lone.stimulus.csv"} <= written
    assert "random.sp" not in written


# configurations

def test_the_lone_bench_and_its_rows_in_the_channel_configuration():
    text = Path("signoff/channel.toml").read_text()
    bench = benches_of("signoff/channel_benches.toml")["lone"]
    assert bench["deck"] == "build/benches/lone.sp"
    assert "gumwood.counting build/benches/lone.stimulus.csv $SIGNOFF_DIR/out.txt" in bench["post"]
    rows = {row["name"]: row for row in tomllib.loads(text)["spec"]}
    assert (rows["lone_missed"]["figure"], rows["lone_missed"]["max"]) == ("lone.missed", 0)
    assert (rows["lone_extra"]["figure"], rows["lone_extra"]["max"]) == ("lone.extra", 0)
    assert not any(name.startswith("random") for name in benches_of("signoff/channel_benches.toml"))


def test_the_random_benches_are_study_benches():
    benches = benches_of("studies/decision.toml")
    for seed in stimulus.RANDOM_SEEDS:
        bench = benches[f"random_{seed}"]
        assert bench["deck"] == f"build/benches/random_{seed}.sp"
        assert f"gumwood.counting build/benches/random_{seed}.stimulus.csv $SIGNOFF_DIR/out.txt" in bench["post"]
