import math
import re

import numpy
import pytest

from gumwood import noise, stimulus
from gumwood.noise import NoiseError
from gumwood.stimulus import Train
from gumwood.wrdata import WaveformError, read_table

BOLTZMANN = 1.380649e-23
ROOM = 300.15
SWEEP = [10 ** (exponent / 20) for exponent in range(120, 201)]


def write_table(path, names, rows):
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# densities

def test_a_flat_density_integrates_to_its_level_times_the_root_of_the_band():
    frequencies = [1e6, 1e7, 1e8, 1e9, 1e10]
    assert noise.integrated(frequencies, [2e-9] * 5) == pytest.approx(2e-9 * math.sqrt(1e10 - 1e6), rel=1e-9)


def test_power_laws_integrate_as_worked_by_hand():
    """A density of sqrt(f) has a power of f, whose integral is (f2^2 - f1^2) / 2; one of 1 / sqrt(f) has 1 / f, whose
    integral is ln(f2 / f1)."""
    assert noise.integrated(SWEEP, [math.sqrt(f) for f in SWEEP]) == pytest.approx(
        math.sqrt((SWEEP[-1] ** 2 - SWEEP[0] ** 2) / 2), rel=1e-9)
    assert noise.integrated(SWEEP, [1 / math.sqrt(f) for f in SWEEP]) == pytest.approx(
        math.sqrt(math.log(SWEEP[-1] / SWEEP[0])), rel=1e-9)


def test_densities_that_cannot_be_integrated_fail():
    with pytest.raises(NoiseError, match="two or more"):
        noise.integrated([1e6], [1e-9])
    with pytest.raises(NoiseError, match="two or more"):
        noise.integrated([1e6, 1e7], [1e-9])
    with pytest.raises(NoiseError, match="at or below zero"):
        noise.integrated([1e6, 1e7], [1e-9, 0.0])
    with pytest.raises(NoiseError, match="not ascending"):
        noise.integrated([1e7, 1e6], [1e-9, 1e-9])


def test_a_density_is_read_between_points_on_log_scales_and_not_beyond_the_ends():
    frequencies, density = [1e6, 1e8], [1e-11, 1e-10]
    assert noise.interpolated(frequencies, density, 1e7)[0] == pytest.approx(10 ** -10.5, rel=1e-9)
    assert noise.interpolated(frequencies, density, [1e6, 1e8]) == pytest.approx(density, rel=1e-12)
    with pytest.raises(NoiseError, match="not at 999999.999 Hz"):
        noise.interpolated(frequencies, density, 1e6 * (1 - 1e-9))
    with pytest.raises(NoiseError, match="not at 100000000.1 Hz"):
        noise.interpolated(frequencies, density, [1e7, 1e8 * (1 + 1e-9)])


# the added current

def test_the_tones_run_from_the_record_s_own_spacing_up_to_the_band():
    """1000 samples 10 ps apart repeat every 10 ns, so the tones are 100 MHz apart."""
    assert noise.tones(1000, band=4e9) == pytest.approx([100e6 * index for index in range(1, 41)])
    assert len(noise.tones(1000, band=4e9 * (1 - 1e-6))) == 39
    assert len(noise.tones(1000, band=100e6)) == 1
    with pytest.raises(NoiseError, match="no tone"):
        noise.tones(1000, band=100e6 * (1 - 1e-6))


def test_a_band_must_stay_below_half_the_sample_rate():
    assert noise.tones(1000, band=49.9e9)[-1] == pytest.approx(49.9e9)
    with pytest.raises(NoiseError, match="half the rate"):
        noise.tones(1000, band=50e9)


def test_a_flat_density_gives_its_level_times_the_root_of_the_band_in_rms():
    """10 pA/rtHz to 1 GHz is 316 nA rms; 2^17 samples give 1310 tones, so one draw lands within a few percent."""
    frequencies, density = [1e5, 1e10], [10e-12, 10e-12]
    samples = noise.synthesised(frequencies, density, 2 ** 17, seed=1, band=1e9)
    hand = 10e-12 * math.sqrt(1e9)
    assert math.sqrt(numpy.mean(samples ** 2)) == pytest.approx(hand, rel=0.05)
    assert noise.tone_rms(frequencies, density, 2 ** 17, band=1e9) == pytest.approx(hand, rel=1e-3)
    assert abs(numpy.mean(samples)) < 1e-6 * hand


def test_the_spectrum_of_the_added_current_follows_the_density():
    """30 pA/rtHz above 1 GHz against 10 pA below is nine times the power per tone, and nothing lies above the band."""
    frequencies, density = [1e5, 1e9, 1.001e9, 1e10], [10e-12, 10e-12, 30e-12, 30e-12]
    count = 2 ** 16
    samples = noise.synthesised(frequencies, density, count, seed=3, band=3e9)
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    spectrum = numpy.fft.rfftfreq(count, noise.STEP)
    low = power[(spectrum > 0.1e9) & (spectrum < 0.9e9)].mean()
    high = power[(spectrum > 1.1e9) & (spectrum < 2.9e9)].mean()
    assert high / low == pytest.approx(9, rel=0.15)
    assert power[spectrum > 3e9 + 1e6].max() < 1e-20 * power.max()
    assert power[0] < 1e-20 * power.max()


def test_a_seed_gives_the_same_current_every_time_and_another_seed_another():
    frequencies, density = [1e5, 1e10], [10e-12, 10e-12]
    one = noise.synthesised(frequencies, density, 4096, seed=1)
    assert numpy.array_equal(one, noise.synthesised(frequencies, density, 4096, seed=1))
    assert not numpy.allclose(one, noise.synthesised(frequencies, density, 4096, seed=2))


def test_a_density_that_does_not_reach_the_lowest_tone_fails():
    with pytest.raises(NoiseError, match="given from"):
        noise.synthesised([1e6, 1e10], [1e-11, 1e-11], 2 ** 17, seed=1)


def test_the_added_current_fades_in_and_is_whole_after_it():
    samples = noise.faded(numpy.ones(301), step=10e-12, fade=1e-9)
    assert samples[0] == 0
    assert samples[50] == pytest.approx(0.5)
    assert samples[99] < 1
    assert list(samples[100:]) == pytest.approx([1.0] * 201, rel=1e-12)


def test_the_source_holds_every_sample_at_its_time():
    text = noise.source([1e-6, -2e-6, 3e-7], step=10e-12)
    assert text.startswith("Inoise in 0 PWL(")
    words = [float(word) for word in re.findall(r"-?[\d.]+(?:e[-+]?\d+)?", text.split("PWL(")[1])]
    assert words == pytest.approx([0, 1e-6, 10e-12, -2e-6, 20e-12, 3e-7])


# the switching point

def test_the_switching_point_is_the_first_rise_through_half_the_supply():
    currents = [index * 1e-6 for index in range(8)]
    out = [0.0, 0.1, 0.9, 1.2, 0.0, 1.2, 1.2, 1.2]
    assert noise.switching(currents, out, 1.2) == pytest.approx(1.625e-6)
    assert noise.switching(currents, [0, 0, 0.6, 1.2, 1.2, 1.2, 1.2, 1.2], 1.2) == pytest.approx(2e-6)
    with pytest.raises(NoiseError, match="never rises"):
        noise.switching(currents, [0, 0, 0.59, 0.59, 0, 0, 0, 0], 1.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_transimpedance_is_the_slope_either_side_of_the_switching_point_in_either_sense(sign):
    currents = [index * 20e-9 for index in range(5)]
    difference = [0.03 + sign * 11.6e3 * current for current in currents]
    difference[4] += 1.0
    assert noise.transimpedance(currents, difference, 30e-9) == pytest.approx(11.6e3, rel=1e-9)
    assert noise.transimpedance(currents, difference, 80e-9) == pytest.approx(1 / 20e-9 + sign * 11.6e3, rel=1e-9)


def test_a_switching_point_outside_the_sweep_or_a_flat_difference_fails():
    currents = [index * 20e-9 for index in range(5)]
    difference = [index * 1e-4 for index in range(5)]
    assert noise.transimpedance(currents, difference, 1e-12) == pytest.approx(5e3)
    with pytest.raises(NoiseError, match="not within"):
        noise.transimpedance(currents, difference, 0.0)
    with pytest.raises(NoiseError, match="not within"):
        noise.transimpedance(currents, difference, 80e-9 * (1 + 1e-9))
    with pytest.raises(NoiseError, match="does not move"):
        noise.transimpedance(currents, [0.03] * 5, 30e-9)


# files

def test_a_missing_garbled_or_wrong_spectrum_fails(tmp_path):
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    with pytest.raises(WaveformError, match="missing"):
        noise.read_spectrum(tmp_path / "noise.txt")
    path = write_table(tmp_path / "noise.txt", names, [(1e6, 1e-7, 1e-11), (1e7, 1e-7, 1e-11)])
    assert noise.read_spectrum(path)[2] == [1e-11, 1e-11]
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum inoise_spectrum\n 1e6 1e-7 1e-11\n 1e7 nan 1e-11\n")
    with pytest.raises(WaveformError, match="not 3 numbers"):
        noise.read_spectrum(path)
    write_table(path, names, [(1e6, 1e-7, 1e-11), (1e7, 1e-7, 0.0)])
    with pytest.raises(NoiseError, match="inoise_spectrum at or below zero"):
        noise.read_spectrum(path)
    write_table(path, names, [(1e6, 1e-7, 1e-11)])
    with pytest.raises(NoiseError, match="single frequency"):
        noise.read_spectrum(path)
    write_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum"], [(1e6, 1e-7, 1e-11), (1e7, 1e-7, 1e-11)])
    with pytest.raises(NoiseError, match="not frequency"):
        noise.read_spectrum(path)


def test_the_quiet_rms_of_a_sine_at_any_step_is_its_amplitude_over_root_two():
    times = sorted({index * 1e-12 for index in range(0, 20000, 3)} | {index * 1e-12 for index in range(0, 20000, 7)})
    values = [0.029 + 2e-3 * math.sin(2 * math.pi * 1e9 * time) for time in times]
    assert noise.window_rms(times, values, 2e-9, 18e-9) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-3)


def test_a_sample_at_the_start_of_the_window_counts_and_one_just_before_does_not():
    times = [index * 1e-12 for index in range(3001)]
    for spike, counted in ((1000, True), (999, False)):
        values = [1.0 if index == spike else 0.0 for index in range(len(times))]
        assert (noise.window_rms(times, values, times[1000], times[-1]) > 0) is counted
    with pytest.raises(NoiseError, match="fewer than two"):
        noise.window_rms(times, [0.0] * len(times), 1000.5e-12, 1001.5e-12)
    assert noise.window_rms(times, [0.0] * len(times), times[1000], times[1001]) == 0


@pytest.mark.parametrize("value, seed", [("1", 1), ("0", 0), ("12", 12)])
def test_a_noise_seed_is_a_whole_number(monkeypatch, value, seed):
    monkeypatch.setenv("SIGNOFF_NOISE_SEED", value)
    assert noise.seed_setting() == seed


@pytest.mark.parametrize("value, message", [("x", "whole number"), ("1.5", "whole number"), ("-1", "below zero")])
def test_a_garbled_or_negative_noise_seed_fails(monkeypatch, value, message):
    monkeypatch.setenv("SIGNOFF_NOISE_SEED", value)
    with pytest.raises(NoiseError, match=message):
        noise.seed_setting()
    monkeypatch.delenv("SIGNOFF_NOISE_SEED")
    with pytest.raises(NoiseError, match="not set"):
        noise.seed_setting()


def test_the_stimulus_list_must_be_the_train_s_own(tmp_path):
    path = stimulus.pulse5u_48.write(tmp_path)
    train, listed = noise.listed_train(path)
    assert train is stimulus.pulse5u_48 and len(listed) == 48
    stimulus.pulse5u.write(tmp_path).rename(path)
    with pytest.raises(NoiseError, match="does not hold the pulses"):
        noise.listed_train(path)
    moved = Train("pulse5u_48", (5e-6,) * 48, quiet=20.001e-9).write(tmp_path / "moved")
    with pytest.raises(NoiseError, match="does not hold the pulses"):
        noise.listed_train(moved)
    with pytest.raises(NoiseError, match="names no stimulus"):
        noise.listed_train(Train("other", (5e-6,)).write(tmp_path))


def test_the_long_train_holds_48_pulses_of_5_ua_after_20_ns_of_quiet():
    pulses = stimulus.pulse5u_48.pulses()
    assert len(pulses) == 48 and {pulse.amplitude for pulse in pulses} == {5e-6}
    assert pulses[0].peak == pytest.approx(21e-9)
    assert all(later.peak - earlier.peak == pytest.approx(2e-9) for earlier, later in zip(pulses, pulses[1:]))
    assert stimulus.STIMULI["pulse5u_48"] is stimulus.pulse5u_48


def test_the_decks_sit_on_the_channel_s_fixture():
    text = noise.deck("noise: title", "header.spice", "cells.spice", "Iin in 0 dc 2.5e-06 ac 1",
                      noise.noise_control())
    assert text.startswith("noise: title\n.include header.spice\n.include cells.spice\n")
    for line in ("XDUT vdd 0 in iref vref ibias out gw_channel", "Cin in 0 0.3p", "Iref iref 0 2.5u",
                 "Iin in 0 dc 2.5e-06 ac 1", "noise v(xdut.dd, xdut.dr) iin dec 20 1e6 1e10"):
        assert f"\n{line}\n" in text
    control = noise.train_control(stimulus.pulse5u_48)
    assert "tran 10p 1.17e-07 0 2p" in control


# ngspice on a channel of known noise

# IN sees 1 kohm, whose noise is sqrt(4 k T / R) referred to IN, DD follows IN through a noiseless source, DR is
# held at zero, and OUT switches at 2.5 uA
TOY = """toy channel of known transimpedance and noise
Vdd vdd 0 1.2
{source}
XDUT in out toy
.subckt toy in out
Rin in 0 1k
Edd dd 0 in 0 1
Vdr dr 0 0
Bout out 0 V = 0.6 * (1 + tanh((-v(in) - 2.5m) / 0.05m))
.ends toy
"""


def toy(source, control):
    return TOY.format(source=source) + "\n".join(control) + "\n.end\n"


def test_the_sweep_and_the_noise_controls_give_the_hand_calculated_figures(tmp_path):
    noise.simulate(tmp_path, "sweep", toy("Iin in 0 dc 0", noise.sweep_control()), ["sweep.txt"])
    currents, out, difference = noise.read_sweep(tmp_path / "sweep.txt")
    current = noise.switching(currents, out, 1.2)
    assert current == pytest.approx(2.5e-6, rel=1e-6)
    assert noise.transimpedance(currents, difference, current) == pytest.approx(1e3, rel=1e-6)

    noise.simulate(tmp_path, "noise", toy(f"Iin in 0 dc {current:.6e} ac 1", noise.noise_control()), ["noise.txt"])
    frequencies, output, referred = noise.read_spectrum(tmp_path / "noise.txt")
    assert frequencies[0] == pytest.approx(1e6) and frequencies[-1] == pytest.approx(1e10)
    assert noise.interpolated(frequencies, referred, 1e9)[0] == pytest.approx(math.sqrt(4 * BOLTZMANN * ROOM / 1e3),
                                                                              rel=1e-3)
    assert noise.integrated(frequencies, output) == pytest.approx(math.sqrt(4 * BOLTZMANN * ROOM * 1e3 * (1e10 - 1e6)),
                                                                  rel=1e-3)


def test_the_train_control_writes_out_and_the_difference(tmp_path):
    train = Train("short", (5e-6,), quiet=2e-9)
    (tmp_path / "added.spice").write_text(noise.source(noise.faded(numpy.full(600, 1e-6))))
    text = toy(train.pwl("in") + f".include {tmp_path / 'added.spice'}", noise.train_control(train))
    noise.simulate(tmp_path, "train", text, ["out.txt", "difference.txt"])
    table = read_table(tmp_path / "difference.txt")
    assert list(table)[1:] == ["difference"]
    times, values = table["time"], table["difference"]
    assert values[0] == pytest.approx(0, abs=1e-12)
    assert values[times.index(min(times, key=lambda time: abs(time - 1.5e-9)))] == pytest.approx(-1e-3, rel=1e-3)
    assert list(read_table(tmp_path / "out.txt"))[1:] == ["v(out)"]


def test_a_run_that_writes_nothing_leaves_no_earlier_file_to_read(tmp_path):
    (tmp_path / "noise.txt").write_text(" frequency onoise_spectrum inoise_spectrum\n 1e6 1e-7 1e-11\n 1e7 1e-7 1e-11\n")
    noise.simulate(tmp_path, "noise", toy("Iin in 0 dc 0 ac 1", [".control", "op", ".endc"]), ["noise.txt"])
    with pytest.raises(WaveformError, match="missing"):
        noise.read_spectrum(tmp_path / "noise.txt")


def test_a_deck_ngspice_cannot_read_fails(tmp_path):
    with pytest.raises(NoiseError, match="ngspice exited"):
        noise.simulate(tmp_path, "noise", "broken\nQ1 a b\n.end\n", ["noise.txt"])


# the train command on canned runs

VDD = 1.14
LATE = 900e-12


def canned(folder, name, missed, late, sweep=True):
    """Writes what each run of the train command would: a switch at 2.3 uA through 10 kohm, flat densities of
    100 nV/rtHz and 10 pA/rtHz, OUT counting each pulse 500 ps after its peak (LATE after it for pulse late, none
    for pulse missed) and DD - DR a 1 GHz sine."""
    if name == "sweep" and sweep:
        rows = [(index * 20e-9, 0.57 * (1 + math.tanh((index * 20e-9 - 2.3e-6) / 20e-9)), 0.029 - 1e4 * index * 20e-9)
                for index in range(601)]
        write_table(folder / "sweep.txt", ["i-sweep", "v(out)", "difference"], rows)
    if name == "noise":
        write_table(folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                    [(frequency, 1e-7, 1e-11) for frequency in SWEEP])
    if name == "train":
        peaks = [pulse.peak for pulse in stimulus.pulse5u_48.pulses()]
        counts = [peak + (LATE if index == late else 500e-12) for index, peak in enumerate(peaks) if index != missed]
        times = [index * 10e-12 for index in range(11701)]
        out = [VDD if any(0 <= time - count < 500e-12 for count in counts) else 0.0 for time in times]
        write_table(folder / "out.txt", ["time", "v(out)"], zip(times, out))
        amplitude = 1e-7 * math.sqrt(2 * len(noise.tones(11701)) / (11701 * noise.STEP))
        write_table(folder / "difference.txt", ["time", "difference"],
                    [(time, 0.029 + amplitude * math.sin(2 * math.pi * 1e9 * time)) for time in times])


def run(capsys, monkeypatch, tmp_path, missed=4, late=0, **options):
    monkeypatch.setattr(noise, "simulate", lambda folder, name, text, outputs: canned(tmp_path, name, missed, late,
                                                                                      **options))
    for name, value in (("dir", tmp_path), ("header", tmp_path / "header.spice"),
                        ("netlist", tmp_path / "cells.spice"), ("vdd", VDD), ("noise_seed", 1)):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    code = noise.main(["train", str(stimulus.pulse5u_48.write(tmp_path))])
    captured = capsys.readouterr()
    return code, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}, captured


@pytest.mark.parametrize("late", [0, 47])
def test_the_train_command_counts_and_checks_the_added_current(capsys, monkeypatch, tmp_path, late):
    code, figures, captured = run(capsys, monkeypatch, tmp_path, late=late)
    assert code == 0, captured.err
    assert (figures["missed"], figures["extra"], figures["quiet_counts"]) == (1, 0, 0)
    assert figures["delay_ps"] == pytest.approx(LATE * 1e12, abs=15)
    assert "pulse 5 of 48, 5 uA: peak 29.000 ns, no count" in captured.out
    assert figures["switch_ua"] == pytest.approx(2.3, rel=1e-3)
    assert figures["transimpedance_kohm"] == pytest.approx(10, rel=1e-6)
    assert figures["dd_dr_rms_mv"] == pytest.approx(1e-7 * math.sqrt(1e10 - 1e6) * 1e3, rel=1e-6)
    assert figures["input_rms_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["density_1ghz_pa"] == pytest.approx(10)
    assert figures["noise_ratio"] == pytest.approx(1, rel=0.02)
    assert figures["injected_rms_ua"] == pytest.approx(1e-11 * math.sqrt(4e9) * 1e6, rel=0.1)


def test_the_density_command_prints_the_noise_figures_alone(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(noise, "simulate", lambda folder, name, text, outputs: canned(tmp_path, name, 4, 0))
    for name, value in (("dir", tmp_path), ("header", "h"), ("netlist", "n"), ("vdd", VDD)):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    assert noise.main(["density"]) == 0
    names = re.findall(r"^(\w+) = \S+$", capsys.readouterr().out, re.M)
    assert names == ["switch_ua", "transimpedance_kohm", "dd_dr_rms_mv", *noise.SPOTS, "input_rms_ua"]


def test_a_run_that_fails_midway_prints_no_figure(capsys, monkeypatch, tmp_path):
    code, figures, captured = run(capsys, monkeypatch, tmp_path, sweep=False)
    assert code == 2 and figures == {}
    assert "sweep.txt is missing" in captured.err


def test_a_garbled_waveform_prints_no_figure(capsys, monkeypatch, tmp_path):
    def garbled(folder, name, text, outputs):
        canned(tmp_path, name, 4, 0)
        if name == "train":
            (tmp_path / "out.txt").write_text(" time v(out)\n 0 0\n 1e-9 x\n")
    monkeypatch.setattr(noise, "simulate", garbled)
    for name, value in (("dir", tmp_path), ("header", "h"), ("netlist", "n"), ("vdd", VDD), ("noise_seed", 1)):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    assert noise.main(["train", str(stimulus.pulse5u_48.write(tmp_path))]) == 2
    captured = capsys.readouterr()
    assert " = " not in captured.out and "not 2 numbers" in captured.err


def test_a_command_without_its_settings_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main(["density"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
