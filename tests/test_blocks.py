import pytest

from bench import blocks, cp, lf, vco


def stand_in(monkeypatch, calls):
    def pump(folder, curve=True):
        calls.append(curve)
        return {"cp_ripple_uv": 1.0}

    monkeypatch.setattr(cp, "measure", pump)
    monkeypatch.setattr(vco, "measure", lambda folder: {"kvco_max_mhz_per_v": 60.0})
    monkeypatch.setattr(lf, "measure", lambda folder: {})


def test_loop_subset_skips_the_curve(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)
    figures = blocks.measure(tmp_path, (vco, cp, lf))
    assert calls == [False]
    assert "reference_spur_dbc" in figures


def test_subset_without_the_pump_measures_no_spur(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)
    figures = blocks.measure(tmp_path, (vco, lf))
    assert calls == []
    assert "reference_spur_dbc" not in figures


def test_failed_block_fails_the_bench(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)

    def broken(folder):
        raise ValueError("no raw file")

    monkeypatch.setattr(lf, "measure", broken)
    with pytest.raises(blocks.BlockError, match="lf bench"):
        blocks.measure(tmp_path, (vco, cp, lf))
