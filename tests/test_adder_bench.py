import pytest

from ubmorph.study import adder
from ubmorph.study.adder import BenchError, Figures, figures, ratios, read_waves, report

VDD = 1.8
NS = 1e-9


def wave(points, times):
    """A piecewise-linear wave through (time, value) points, sampled at times."""
    values = []
    for t in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(points[-1][1] if t > points[-1][0] else points[0][1])
    return values


def step(level_before, level_after, at, ramp=0.1 * NS):
    return [(0.0, level_before), (at, level_before), (at + ramp, level_after), (100 * NS, level_after)]


def waves_for(states, edges, tag="cx", period=2 * NS, current=-1e-6):
    """Waves of one adder over a short state list: inputs step at the start of each period plus 0.05 ns and
    cross 50% 0.05 ns later; edges maps (transition index, output) to its own list of (time, value) points."""
    times = [k * 0.01 * NS for k in range(int(len(states) * period / (0.01 * NS)) + 1)]
    waves = {"time": times}
    for name in adder.INPUTS:
        points = [(0.0, VDD * adder.bits(states[0])[name])]
        for index in range(1, len(states)):
            before, after = (VDD * adder.bits(states[k])[name] for k in (index - 1, index))
            if before != after:
                at = index * period + 0.05 * NS
                points += [(at, before), (at + 0.1 * NS, after)]
        points.append((times[-1] + NS, points[-1][1]))
        waves[f"v({name.lower()}_{tag})"] = wave(points, times)
    for name in adder.OUTPUTS:
        points = edges.get(name) or [(0.0, VDD * adder.expected(states[0])[name]), (times[-1] + NS, VDD * adder.expected(states[0])[name])]
        waves[f"v({name.lower()}_{tag})"] = wave(points, times)
    waves[f"i(vdut_{tag})"] = [current] * len(times)
    waves[f"i(vbuf_{tag})"] = [0.0] * len(times)
    return waves


# states 0 -> 1 -> 3: CIN rises (SUM rises), then B rises (SUM falls, COUT rises)
STATES = [0, 1, 3]


def edges(sum_rise_delay, sum_fall_delay, cout_delay):
    """Outputs of STATES with the given delays from the last input's 50% crossing (0.1 ns into each period)."""
    t1, t2 = 2 * NS + 0.1 * NS, 4 * NS + 0.1 * NS
    rise = t1 + sum_rise_delay - 0.05 * NS
    fall = t2 + sum_fall_delay - 0.05 * NS
    return {"SUM": [(0.0, 0.0), (rise, 0.0), (rise + 0.1 * NS, VDD), (fall, VDD), (fall + 0.1 * NS, 0.0),
                    (7 * NS, 0.0)],
            "COUT": step(0.0, VDD, t2 + cout_delay - 0.05 * NS)}


def test_a_delay_against_its_hand_reading():
    # B crosses 50% at 4.10 ns and SUM, on its way down, at 4.10 + 0.30 ns, read off the ramps: 300 ps
    result = figures(waves_for(STATES, edges(0.2 * NS, 0.3 * NS, 0.25 * NS)), "cx", VDD, STATES, 2 * NS)
    assert abs(result.delay - 300e-12) <= 1e-12
    assert result.delay_at == "001->011 SUM"


@pytest.mark.parametrize("first, second, worst, where", [
    (0.2 * NS, 0.4 * NS, 400e-12, "001->011 SUM"),
    (0.4 * NS, 0.2 * NS, 400e-12, "000->001 SUM"),
])
def test_unequal_delays_in_both_orders(first, second, worst, where):
    result = figures(waves_for(STATES, edges(first, second, 0.1 * NS)), "cx", VDD, STATES, 2 * NS)
    assert abs(result.delay - worst) <= 1e-12
    assert result.delay_at == where


def test_steady_output_gives_no_delay():
    # in 000 -> 001 COUT stays low; a slow COUT would set the worst delay if it counted there
    result = figures(waves_for(STATES, edges(0.2 * NS, 0.2 * NS, 0.1 * NS)), "cx", VDD, STATES, 2 * NS)
    assert result.delay_at.endswith("SUM")


def test_pulse_on_a_steady_output_sets_the_settling_time():
    # 0 -> 4 -> 5: A rises (SUM rises), then CIN rises (SUM falls, COUT rises). In the first transition a
    # COUT pulse to 1.2 V falls back through 0.9 V at 0.45 + 0.1 * 0.3 / 1.2 = 0.475 ns after the input,
    # after SUM's edge at 0.2 ns
    states = [0, 4, 5]
    t1, t2 = 2.1 * NS, 4.1 * NS
    waves = waves_for(states, {
        "SUM": [(0.0, 0.0), (t1 + 0.15 * NS, 0.0), (t1 + 0.25 * NS, VDD), (t2 + 0.15 * NS, VDD),
                (t2 + 0.25 * NS, 0.0), (7 * NS, 0.0)],
        "COUT": [(0.0, 0.0), (t1 + 0.1 * NS, 0.0), (t1 + 0.2 * NS, 1.2), (t1 + 0.45 * NS, 1.2),
                 (t1 + 0.55 * NS, 0.0), (t2 + 0.15 * NS, 0.0), (t2 + 0.25 * NS, VDD), (7 * NS, VDD)]}, )
    result = figures(waves, "cx", VDD, states, 2 * NS)
    assert abs(result.delay - 200e-12) <= 1e-12
    assert abs(result.settle - 475e-12) <= 1e-12 and result.settle_at == "000->100 COUT"
    assert abs(result.pulse - 1.2) <= 1e-9
    # past 0.9 V from 0.1 + 0.1 * 0.9 / 1.2 = 0.175 ns to 0.475 ns after the input
    assert abs(result.pulse_width - 300e-12) <= 1e-12


def adder_figures(delay=600e-12, power=40e-6, pulse=1.0):
    return Figures(delay, "", delay, "", power, pulse, 100e-12, "", 0)


@pytest.mark.parametrize("ours, kit, expected", [
    (1.068, 1.117, "0.9561"),      # 1.068 / 1.117 = 0.95613, under the kit's: the stretch row holds
    (1.117, 1.068, "1.0459"),      # the same two the other way round
])
def test_pulse_ratio_in_both_orders(ours, kit, expected):
    lines = ratios(adder_figures(pulse=ours), adder_figures(pulse=kit))
    assert f"pulse_ratio = {expected}" in lines


def test_ratios_against_hand_figures():
    # 445 ps and 40.8 uW against 635.4 ps and 29.16 uW: delay 0.7003, power 1.3992, PDP 0.9799
    lines = ratios(adder_figures(445e-12, 40.8e-6), adder_figures(635.4e-12, 29.16e-6))
    assert {"delay_ratio = 0.7003", "power_ratio = 1.3992", "pdp_ratio = 0.9799"} <= set(lines)


def test_kit_without_a_pulse_fails():
    with pytest.raises(BenchError, match="pulse ratio is undefined"):
        ratios(adder_figures(), adder_figures(pulse=0.0))


def test_wrong_settled_output_is_counted():
    waves = waves_for(STATES, {"SUM": step(0.0, VDD, 2.3 * NS), "COUT": step(0.0, VDD, 4.3 * NS)})
    assert figures(waves, "cx", VDD, STATES, 2 * NS).wrong == 1      # SUM stays high in 011


def test_power_against_the_integral_of_the_supply_current():
    # 10 uA for 1 ns in each 2 ns period on top of 1 uA, from 2 ns to 6 ns: a mean of 6 uA, 10.8 uW at 1.8 V
    states = STATES
    waves = waves_for(states, edges(0.2 * NS, 0.2 * NS, 0.2 * NS))
    times = waves["time"]
    waves["i(vdut_cx)"] = [-(1e-6 + (10e-6 if (t % (2 * NS)) < 1 * NS else 0.0)) for t in times]
    power = figures(waves, "cx", VDD, states, 2 * NS).power
    assert abs(power - 10.8e-6) <= 0.01 * 10.8e-6


def test_missing_wave_fails():
    waves = waves_for(STATES, edges(0.2 * NS, 0.2 * NS, 0.2 * NS))
    del waves["v(cout_cx)"]
    with pytest.raises(BenchError, match=r"lack v\(cout_cx\)"):
        figures(waves, "cx", VDD, STATES, 2 * NS)


def test_short_waves_fail():
    waves = waves_for(STATES, edges(0.2 * NS, 0.2 * NS, 0.2 * NS))
    with pytest.raises(BenchError, match="before the last state ends"):
        figures(waves, "cx", VDD, STATES + [7], 2 * NS)


@pytest.mark.parametrize("text, message", [
    (None, "no waveforms"),
    ("", "does not name the columns"),
    ("time v(a_cx)\n0 1\n1e-9\n", "has 1 values for 2 columns"),
    ("time v(a_cx)\n0 1\n1e-9 x\n", "does not read as numbers"),
    ("time v(a_cx)\n0 1\n", "fewer than two time points"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / adder.WAVES
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_waves(path)


def test_analyse_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert adder.main(["analyse", str(tmp_path)]) == 1
    assert "no waveforms" in capsys.readouterr().err


def test_sequence_holds_every_ordered_transition_once():
    states = adder.sequence()
    assert len(states) == 57
    pairs = list(zip(states, states[1:]))
    assert len(set(pairs)) == 56 and all(a != b for a, b in pairs)


def test_deck_matches_its_generator():
    from pathlib import Path
    committed = Path(__file__).parent.parent / "benches" / "adder56_sh.sp"
    assert committed.read_text() == adder.deck("sh")
