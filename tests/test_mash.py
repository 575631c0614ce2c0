import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import cosim, mash, spice, waves

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "mash"
CYCLES = 2**16

NEAR_INTEGER = 2**4
HALF_PLUS_LSB = 2**23 + 1
NEAR_ONE = 2**24 - 1
CASES = [(23, mash.frac_word(0.4)), (23, mash.frac_word(0.3)), (23, HALF_PLUS_LSB),
         (23, NEAR_INTEGER), (23, NEAR_ONE),
         (24, 0), (24, mash.frac_word(0.3)), (24, HALF_PLUS_LSB), (24, NEAR_INTEGER),
         (24, mash.frac_word(0.6)), (24, NEAR_ONE)]
SHAPED = [(24, mash.frac_word(0.3)), (24, HALF_PLUS_LSB), (24, NEAR_INTEGER), (24, NEAR_ONE)]


def case_id(case):
    return f"{case[0]}-{case[1]}"


def period(values, longest):
    for length in range(1, longest + 1):
        if np.array_equal(values[length:], values[:-length]):
            return length
    return None


# rtl in icarus

@pytest.fixture(scope="module")
def testbench():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "mash_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "mash_tb", "-o", str(image),
                    str(ROOT / "tests" / "cases" / "mash_tb.sv"), str(ROOT / "rtl" / "mash.sv")],
                   check=True)
    return image


def simulate(testbench, nint, frac, cycles, restart=0):
    """Words that the RTL's p holds: one in reset, then one after each clock edge."""
    record = BUILD / f"p_{nint}_{frac}_{cycles}_{restart}.txt"
    subprocess.run(["vvp", "-n", str(testbench), f"+nint={nint}", f"+frac={frac}",
                    f"+cycles={cycles}", f"+restart={restart}", f"+out={record}"],
                   check=True, capture_output=True)
    text = record.read_text().split()
    if len(text) != 1 + cycles + (1 + restart if restart else 0):
        raise AssertionError(f"the testbench wrote {len(text)} words")
    return np.array([int(word, 16) for word in text])


@pytest.fixture(scope="module")
def runs(testbench):
    return {case: simulate(testbench, *case, CYCLES) for case in CASES}


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_rtl_matches_model(runs, case):
    words = runs[case]
    assert words[0] == mash.RESET_P
    expected = mash.sequence(*case, CYCLES).p
    mismatch = np.flatnonzero(words[1:] != expected)
    assert mismatch.size == 0, f"first mismatch at cycle {mismatch[:1]}"


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_word_range(runs, case):
    nint, _ = case
    p = runs[case][1:]
    y = p + 16 - nint
    assert 4 <= p.min() and p.max() <= 12
    assert -3 <= y.min() and y.max() <= 4


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_mean_ratio(runs, case):
    # The sum of n words of y holds the first n - 3 carries of stage 1, and
    # stages 2 and 3 add at most two counts to it.
    nint, frac = case
    y = runs[case][1:] + 16 - nint
    drift = y.sum() - (CYCLES - 3) * (mash.ratio(nint, frac) - nint)
    assert abs(drift) <= 2


@pytest.mark.parametrize("case", SHAPED, ids=case_id)
def test_noise_shaping(runs, case):
    nint, _ = case
    fit = mash.shaping(runs[case][1:] + 16 - nint)
    assert fit["slope_db_per_decade"] == pytest.approx(40, abs=3)
    assert np.all(np.abs(fit["deviations_db"]) <= 2), fit["deviations_db"]


def test_reset_restarts_sequence(testbench):
    nint, frac = 24, mash.frac_word(0.3)
    words = simulate(testbench, nint, frac, 300, restart=200)
    expected = mash.sequence(nint, frac, 300).p
    assert words[301] == mash.RESET_P
    assert np.array_equal(words[302:], expected[:200])


def test_synthesis_has_no_latches(tmp_path):
    done = subprocess.run(["yosys", "-p", "read_slang rtl/mash.sv; synth -top mash; check -assert; "
                           "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_*"],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, TMPDIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert "Build succeeded: 0 errors, 0 warnings" in done.stdout


# faults the checks must catch

def test_shaping_check_rejects_stages_adding_input(tmp_path):
    copy = tmp_path / "model"
    copy.mkdir()
    shutil.copy(ROOT / "model" / "mash.py", copy / "mash.py")
    patch = ROOT / "tests" / "faults" / "mash_stages_add_input.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("mash_with_fault", copy / "mash.py")
    faulty = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(faulty)

    y = faulty.sequence(24, faulty.frac_word(0.3), CYCLES).y
    assert not np.array_equal(y, mash.sequence(24, mash.frac_word(0.3), CYCLES).y)
    fit = mash.shaping(y)
    assert abs(fit["slope_db_per_decade"] - 40) > 3 or abs(fit["deviation_db"]) > 2


def test_shaping_check_rejects_factor_of_two():
    y = mash.sequence(24, mash.frac_word(0.3), CYCLES).y
    assert mash.shaping(2 * y)["deviation_db"] == pytest.approx(6.0, abs=1.0)


@pytest.mark.parametrize("frac", [2**23, 2**22, 3 * 2**21])
def test_held_bit_cleared_gives_short_cycle(frac):
    cleared = mash.sequence(24, frac, 4096, held_bit=False).y[16:]
    held = mash.sequence(24, frac, 4096).y[16:]
    assert period(cleared, 16) is not None
    assert period(held, 2048) is None


@pytest.mark.parametrize("frac", [2**23, 2**22])
def test_held_bit_cleared_gives_spur(frac):
    # share of the phase error's power in its strongest line
    def strongest(held_bit):
        y = mash.sequence(24, frac, 2**13 + 64, held_bit=held_bit).y[64:]
        phase = mash.phase_error(y)
        power = np.abs(np.fft.rfft(phase - phase.mean()))[1:] ** 2
        return power.max() / power.sum()

    assert strongest(False) > 0.5
    assert strongest(True) < 0.02


# model and measurement

def test_noise_psd_known_values():
    # 2 sin(pi f / fref) is 1 at fref/6
    assert mash.noise_psd(mash.FREF / 6) == pytest.approx((2 * np.pi) ** 2 / (12 * mash.FREF), rel=1e-12)
    assert mash.noise_psd(1e6) / mash.noise_psd(1e5) == pytest.approx(1e4, rel=1e-3)
    assert mash.noise_psd(1e6, stages=2) / mash.noise_psd(1e5, stages=2) == pytest.approx(1e2, rel=1e-3)


def shaped_noise(order, count=CYCLES, seed=1):
    y = np.random.default_rng(seed).random(count + order)
    for _ in range(order):
        y = np.diff(y)
    return y


def test_shaping_known_answers():
    third = mash.shaping(shaped_noise(3))
    assert third["slope_db_per_decade"] == pytest.approx(40, abs=2)
    assert abs(third["deviation_db"]) < 0.7
    assert mash.shaping(2 * shaped_noise(3))["deviation_db"] == pytest.approx(6.0, abs=0.7)
    assert mash.shaping(shaped_noise(2))["slope_db_per_decade"] == pytest.approx(20, abs=2)


def test_shaping_rejects_bad_input():
    y = shaped_noise(3)
    with pytest.raises(ValueError):
        mash.shaping(y[:1000])
    garbled = y.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        mash.shaping(garbled)
    with pytest.raises(ValueError):
        mash.shaping(y, decade=(1e7, 1e8))
    with pytest.raises(ValueError):
        mash.shaping(np.zeros(CYCLES))


def test_worst_deviation_keeps_sign_in_either_order():
    assert mash.worst_deviation([-3.0, 1.0]) == -3.0
    assert mash.worst_deviation([1.0, -3.0]) == -3.0
    assert mash.worst_deviation([3.0, -1.0]) == 3.0
    assert mash.worst_deviation([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        mash.worst_deviation([])
    with pytest.raises(ValueError):
        mash.worst_deviation([1.0, np.nan])


def test_model_arguments():
    assert mash.ratio(24, 2**23) == 24.5 + 2**-25
    assert mash.ratio(24, 2**23, held_bit=False) == 24.5
    assert mash.frac_word(0.3) == 5033165
    assert mash.frac_word(0.99999999) == 2**24 - 1
    for nint, frac in ((32, 0), (24, 2**24), (-1, 0), (24, 0.5)):
        with pytest.raises(ValueError):
            mash.sequence(nint, frac, 10)
    with pytest.raises(ValueError):
        mash.frac_word(1.0)


# co-simulation in ngspice

def test_mash_lines_arguments(monkeypatch, tmp_path):
    cosim.build()
    outputs = ["p3", "p2", "p1", "p0"]
    text = cosim.mash_lines("mod", 24, 5033166, "divclk", "rst_n", outputs)
    assert "delay=4e-10" in text and "rise_delay=1e-12" in text and "t_rise=5e-11" in text
    assert "$ROOT/build/cosim/mash_cosim.so" in text
    with pytest.raises(ValueError):
        cosim.mash_lines("mod", 24, 5033166, "divclk", "rst_n", outputs[:3])
    with pytest.raises(ValueError):
        cosim.mash_lines("mod", 24, 2**24, "divclk", "rst_n", outputs)
    with pytest.raises(ValueError):
        cosim.mash_lines("mod x", 24, 0, "divclk", "rst_n", outputs)
    with pytest.raises(ValueError):
        cosim.mash_lines("mod", 24, 0, "divclk", "rst_n", outputs, delay=0)
    monkeypatch.setattr(cosim, "OBJECT", tmp_path / "mash_cosim.so")
    with pytest.raises(FileNotFoundError):
        cosim.mash_lines("mod", 24, 0, "divclk", "rst_n", outputs)


def test_library_exports_only_setup():
    # another Verilator model in the same deck must not bind to this library
    cosim.build()
    done = subprocess.run(["nm", "-D", "--defined-only", str(cosim.OBJECT)],
                          capture_output=True, text=True, check=True)
    symbols = [line.split()[-1] for line in done.stdout.splitlines() if line.split()[1] != "A"]
    assert symbols == ["Cosim_setup"]


def test_cosim_matches_model():
    nint, frac, cycles = 24, mash.frac_word(0.3) + 1, 250
    cosim.build()
    body = "\n".join([
        "modulator in ngspice through d_cosim",
        ".param vdd=1.8",
        "vclock source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)",
        "rclock source divclk 50",
        "cclock divclk 0 20f",
        "vreset rst_n 0 pwl(0 0 22n 0 22.05n {vdd})",
        cosim.mash_lines("mod", nint, frac, "divclk", "rst_n", ["p3", "p2", "p1", "p0"]),
        "cp3 p3 0 5f",
        "cp2 p2 0 5f",
        "cp1 p1 0 5f",
        "cp0 p0 0 5f",
        ".options method=trap",
        ".control",
        f"tran 20p {10 * cycles + 30}n 0 20p",
        "write mash.raw v(divclk) v(p3) v(p2) v(p1) v(p0)",
        ".endc",
        ".end",
    ])
    folder = ROOT / "build" / "cosim_test"
    spice.run(body.replace("$ROOT", str(ROOT)), folder, "mash")
    wave = spice.read_raw(folder / "mash.raw")
    time = wave["time"]

    # words at mid-cycle after each clock edge that follows reset release
    clock = waves.crossings(time, wave["v(divclk)"], 0.9, "rise")
    edges = clock[(clock > 22e-9) & (clock + 5e-9 < time[-1])]
    words = sum((np.interp(edges + 5e-9, time, wave[f"v(p{bit})"]) > 0.9).astype(int) << bit
                for bit in range(4))
    assert words.size >= 200
    assert np.array_equal(words, cosim.expected_moduli(nint, frac, words.size) - 16)

    # every bit changes one launch delay plus half an edge after the clock
    # The adc_bridge senses the clock up to one time step (20 ps) late.
    for bit in range(4):
        changes = waves.crossings(time, wave[f"v(p{bit})"], 0.9, "both")
        changes = changes[changes > edges[0]]
        assert changes.size > 10
        late = changes - clock[np.searchsorted(clock, changes) - 1] - cosim.LAUNCH_DELAY - 25e-12
        assert np.all((late > -5e-12) & (late < 25e-12)), late
