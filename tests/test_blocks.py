import pytest

from bench import bias, blocks, cp, lf, vco
from model import loopgain


def stand_in(monkeypatch, calls):
    def pump(folder, curve=True, ripple=True):
        calls.append(("cp", curve, ripple))
        return {"cp_ripple_uv": 1.0} if ripple else {}

    def oscillator(folder, references=True):
        calls.append(("vco", references))
        return {"kvco_max_mhz_per_v": 60.0}

    def currents(folder, code=None):
        calls.append(("cp currents", code))
        return {"cp_current_code5_ua": 32.0}

    def values(folder, sequence=True):
        calls.append(("lf", sequence))
        return {"lf_c1_pf": 180.0}

    def reference(folder):
        calls.append(("bias reference",))
        return {"bias_ibias_cp_ua": 10.0}

    monkeypatch.setattr(cp, "measure", pump)
    monkeypatch.setattr(cp, "normal_currents", currents)
    monkeypatch.setattr(vco, "measure", oscillator)
    monkeypatch.setattr(lf, "measure", values)
    monkeypatch.setattr(bias, "measure", lambda folder: {"bias_ibias_cp_ua": 10.0})
    monkeypatch.setattr(bias, "pump_reference", reference)


def test_subset_runs_only_what_the_loop_model_reads(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)
    figures = blocks.measure(tmp_path, (vco, cp, lf))
    assert calls == [("vco", False), ("cp currents", None), ("lf", False)]
    assert "reference_spur_dbc" not in figures
    assert figures["lf_c1_pf"] == 180.0


def test_subset_without_the_pump_measures_no_spur(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)
    figures = blocks.measure(tmp_path, (vco, lf))
    assert calls == [("vco", False), ("lf", False)]
    assert "reference_spur_dbc" not in figures


def test_failed_block_fails_the_bench(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)

    def broken(folder, sequence=True):
        raise ValueError("no raw file")

    monkeypatch.setattr(lf, "measure", broken)
    with pytest.raises(blocks.BlockError, match="lf bench"):
        blocks.measure(tmp_path, (vco, cp, lf))


def test_loop_gain_bench_runs_four_benches_and_the_loop(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)
    seen = {}

    def loop(table, figures, codes, vdd):
        seen.update(figures)
        return {"peaking_db": 1.25}

    monkeypatch.setattr(blocks, "loop_inputs", lambda folder: (1.8, {}, [5] * 16))
    monkeypatch.setattr(loopgain, "figures", loop)
    figures = blocks.measure_loop_gain(tmp_path)
    assert calls == [("vco", False), ("cp currents", None), ("lf", False), ("bias reference",)]
    assert seen["bias_ibias_cp_ua"] == 10.0 and seen["lf_c1_pf"] == 180.0
    assert figures["peaking_db"] == 1.25
    assert "reference_spur_dbc" not in figures


def test_loop_gain_bench_fails_on_a_garbled_model_input(monkeypatch, tmp_path):
    calls = []
    stand_in(monkeypatch, calls)
    monkeypatch.setattr(blocks, "loop_inputs", lambda folder: (1.8, {}, [5] * 16))

    def garbled(table, figures, codes, vdd):
        raise loopgain.LoopGainError("the pump bench gave no current for code 3")

    monkeypatch.setattr(loopgain, "figures", garbled)
    with pytest.raises(blocks.BlockError, match="loop model"):
        blocks.measure_loop_gain(tmp_path)


def test_loop_inputs_without_a_table_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(blocks, "supply", lambda: 1.8)
    with pytest.raises(blocks.BlockError, match="loop model"):
        blocks.loop_inputs(tmp_path)
