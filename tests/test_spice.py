import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from model import spice


def raw_file(path, names, table, binary=True):
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = [f"{row}\t" + "\n\t".join(f"{value:.17e}" for value in values) for row, values in enumerate(table)]
        path.write_text("\n".join(header + ["Values:"] + rows) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_columns_keep_their_names(tmp_path, binary):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 1.75, -3.0]])
    raw_file(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], table, binary)
    vectors = spice.read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert vectors["v(a)"] == pytest.approx([1.0, 1.5, 1.75])
    assert vectors["v(b)"] == pytest.approx([-2.0, -2.5, -3.0])


def test_short_raw_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 2.0]])
    raw_file(tmp_path / "a.raw", ["time", "v(a)"], table)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "a.raw")


def test_text_that_is_no_raw_fails(tmp_path):
    (tmp_path / "a.raw").write_text("nothing here\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "a.raw")


def test_figures_take_the_last_value_and_skip_words():
    printed = "fmin_ghz = 2.31\nnote = none\nfmin_ghz = 2.3e0 at=1n\nkvco =  -4.5e+07\n"
    assert spice.figures(printed) == {"fmin_ghz": 2.3, "kvco": -4.5e7}


def test_compose_puts_title_first_and_parameters_last(tmp_path):
    text = spice.compose("my bench\nr1 a 0 1k\n.end\n", params={"vdd": 1.71}, header=tmp_path / "h.spice",
                         netlist=tmp_path / "n.spice")
    lines = text.strip().split("\n")
    assert lines[0] == "my bench"
    assert lines[1] == f".include {tmp_path / 'h.spice'}" and lines[2] == f".include {tmp_path / 'n.spice'}"
    assert lines[-2] == ".param vdd=1.71" and lines[-1] == ".end"


def test_compose_without_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.compose("my bench\n")


def test_failed_measure_raises(tmp_path):
    deck = "failing measure\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n" \
           ".control\ntran 0.1n 20n\nmeas tran never when v(a)=5 rise=1\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "fail")


def test_good_run_gives_its_figures(tmp_path):
    deck = "passing measure\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n" \
           ".control\ntran 0.1n 20n\nmeas tran edge when v(a)=0.5 rise=1\n.endc\n.end\n"
    assert spice.figures(spice.run(deck, tmp_path, "pass"))["edge"] == pytest.approx(1.5e-9, rel=1e-3)


def cpu_seconds(log):
    found = re.fullmatch(r"ngspice cpu seconds: (\d+\.\d\d)", log.read_text().splitlines()[-1])
    assert found, "the log does not end with the deck's CPU time"
    return float(found.group(1))


def test_log_keeps_the_output_and_ends_with_the_cpu_time(tmp_path):
    deck = "passing measure\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n" \
           ".control\ntran 0.1n 20n\nmeas tran edge when v(a)=0.5 rise=1\n.endc\n.end\n"
    printed = spice.run(deck, tmp_path, "pass")
    assert (tmp_path / "pass.log").read_text().startswith(printed)
    assert 0 <= cpu_seconds(tmp_path / "pass.log") < 5


def test_decks_run_at_once_each_keep_their_own_cpu_time(tmp_path):
    long = "long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 0.3u 0 1p\n.endc\n.end\n"
    short = "short run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda deck: spice.run(deck[1], tmp_path / deck[0], deck[0]), [("long", long), ("short", short)]))
    assert cpu_seconds(tmp_path / "long" / "long.log") > 0.2
    assert cpu_seconds(tmp_path / "short" / "short.log") < 0.5 * cpu_seconds(tmp_path / "long" / "long.log")
