import numpy as np
import pytest

from bench import loop
from model import behavioural, measure, spice, waves

VDD = 1.8
F0 = 2.43e9
KVCO = 60e6
V0 = 0.9
RELEASE = 60e-9
RAMP = 100e-12
LAUNCH = 2.5

# the release is taken at the middle of the restart ramp
START = RELEASE + RAMP / 2


@pytest.fixture(scope="module")
def model():
    behavioural.build()
    return behavioural.VCODIV_OBJECT


def word_sources(words, edges):
    """p3 to p0 as sources: words[0] until LAUNCH VCO periods after edges[0], then each next word."""
    lines = []
    for bit in (3, 2, 1, 0):
        levels = [VDD * ((word >> bit) & 1) for word in words]
        if len(words) == 1:
            lines.append(f"vp{bit} p{bit} 0 {levels[0]}")
            continue
        points = [f"0 {levels[0]}"]
        for edge, before, after in zip(edges, levels[:-1], levels[1:]):
            change = edge + LAUNCH / F0
            points.append(f"{change:.15e} {before} {change + 50e-12:.15e} {after}")
        lines.append(f"vp{bit} p{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def run(folder, model, words, vctrl=V0, cycles=200, edges=None, osdi=None):
    """The model alone with an ideal vctrl; returns the divider edges, div's rising and falling crossings and the vectors."""
    if edges is None:
        edges = ideal_edges(words, cycles)
    stop = edges[cycles - 1] + 5 / F0 if len(words) > 1 else START + (31 + 32 * cycles) / F0
    deck = "\n".join([
        "vcodiv alone",
        f"vvctrl vctrl 0 {vctrl}",
        f"vrestart restart 0 pwl(0 {VDD} {RELEASE} {VDD} {RELEASE + RAMP} 0)",
        word_sources(words, edges),
        "ndivider vctrl restart p3 p2 p1 p0 div modulus phase vcodiv",
        f".model vcodiv vcodiv f0={F0} kvco={KVCO} v0={V0} vdd={VDD}",
        "cdiv div 0 20f",
        ".options method=trap",
        f".tran 10p {stop} 0 1n",
        ".control",
        f"pre_osdi {osdi or model}",
        "set filetype=binary",
        "run",
        "write vcodiv.raw",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, folder, "vcodiv")
    wave = spice.read_raw(folder / "vcodiv.raw")
    div = measure.phase_edges(wave["time"], wave["v(phase)"], loop.PHASE_SPAN)
    crossings = (waves.crossings(wave["time"], wave["v(div)"], VDD / 2, "rise"),
                 waves.crossings(wave["time"], wave["v(div)"], VDD / 2, "fall"))
    return div, crossings, wave


def ideal_edges(words, cycles, frequency=F0):
    """div edges after release: 31 VCO periods, then 16 + each word in turn."""
    moduli = 16 + np.resize(np.asarray(words), cycles - 1)
    return START + (31 + np.concatenate(([0], np.cumsum(moduli)))) / frequency


def test_fixed_word_gives_edges_every_modulus(tmp_path, model):
    div, _, _ = run(tmp_path, model, [8])
    assert div.size >= 201
    edges = div[:201]
    expected = edges[0] + 24 * np.arange(201) / F0
    assert np.max(np.abs(edges - expected)) < 0.05e-12
    assert np.diff(edges) == pytest.approx(24 / F0, abs=0.05e-12)


def test_word_pattern_places_each_edge_at_the_running_sum(tmp_path, model):
    # 20 after 28 and 28 after 20, with runs and small steps between
    pattern = [8, 4, 12, 4, 12, 12, 4, 4, 8, 11, 5, 7, 9, 6, 10]
    words = [pattern[k % len(pattern)] for k in range(201)]
    edges = ideal_edges(words, 200)
    div, _, wave = run(tmp_path, model, words, edges=edges)
    assert div.size >= 200
    assert np.max(np.abs((div[:200] - div[0]) - (edges - edges[0]))) < 0.05e-12
    assert div[0] - edges[0] == pytest.approx(0, abs=0.001 / F0)
    counts = loop.model_counts(wave["time"], wave["v(modulus)"], div[:200])
    assert np.array_equal(counts, 16 + np.asarray(words[:199]))


def test_control_voltage_moves_the_frequency_by_kvco(tmp_path, model):
    for offset in (0.25, -0.4):
        div, _, _ = run(tmp_path / f"{offset}", model, [8], vctrl=V0 + offset, cycles=50)
        frequency = 24 / np.mean(np.diff(div[:50]))
        assert frequency == pytest.approx(F0 + KVCO * offset, rel=1e-9)


def test_first_cycle_after_restart_counts_31(tmp_path, model):
    for word in (4, 12):
        div, _, _ = run(tmp_path / f"{word}", model, [word], cycles=3)
        assert (div[0] - START) * F0 == pytest.approx(31, abs=0.001)
        assert (div[1] - div[0]) * F0 == pytest.approx(16 + word, abs=1e-4)


def test_div_is_high_for_one_vco_cycle_from_each_edge(tmp_path, model):
    div, (rises, falls), _ = run(tmp_path, model, [8], cycles=20)
    assert rises.size == falls.size == div.size
    assert (rises - div) * F0 == pytest.approx(np.zeros(div.size), abs=0.02)
    assert (falls - div) * F0 == pytest.approx(np.ones(div.size), abs=0.02)


def test_missing_model_fails(tmp_path, model):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, model, [8], cycles=5, osdi=tmp_path / "missing.osdi")


@pytest.mark.parametrize("word", [3, 13])
def test_word_outside_the_modulator_range_fails(tmp_path, model, word):
    div, _, wave = run(tmp_path, model, [word], cycles=5)
    with pytest.raises(loop.LoopError):
        loop.model_counts(wave["time"], wave["v(modulus)"], div[:5])


def test_reference_edges_fall_on_their_grid(tmp_path, model):
    delay, trise = 12.3e-9, 200e-12
    deck = "\n".join([
        "reference alone",
        "nreference out refclock",
        f".model refclock reference period=10n delay={delay} trise={trise} vdd={VDD}",
        "rload out 0 1meg",
        ".options method=trap",
        ".tran 10p 200n 0 1n",
        ".control",
        f"pre_osdi {model}",
        "set filetype=binary",
        "run",
        "write reference.raw",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, tmp_path, "reference")
    wave = spice.read_raw(tmp_path / "reference.raw")
    time, out = wave["time"], wave["v(out)"]
    rises = waves.crossings(time, out, VDD / 2, "rise")
    falls = waves.crossings(time, out, VDD / 2, "fall")
    assert rises == pytest.approx(delay + 10e-9 * np.arange(rises.size), abs=0.05e-12)
    assert falls == pytest.approx(delay + 5e-9 + 10e-9 * np.arange(falls.size), abs=0.05e-12)
    assert rises.size == 19
    assert np.all(out[time < delay - 1e-9] < 1e-9)

    # 10-90% time of the first edge, against 0.8 trise for a ramp
    low = waves.crossings(time, out, 0.1 * VDD, "rise")[0]
    high = waves.crossings(time, out, 0.9 * VDD, "rise")[0]
    assert high - low == pytest.approx(0.8 * trise, rel=0.02)
