import numpy as np
import pytest

from model import linear, loopgain, pumptable

VDD = 1.8
STEP = 25e6


def sloped_table(top=2.6e9, scale=1.0):
    """Band b gains 70 - 2 b MHz/V, as the oscillator's gain falls with the bank, times scale."""
    vctrl = np.linspace(0.3, VDD - 0.3, 13)
    table = {}
    for band in range(16):
        gain = scale * (70e6 - 2e6 * band)
        table[band] = (vctrl.copy(), top - band * STEP + gain * (vctrl - 0.9))
    return table


def corner(name="tt", scale=1.0, **changes):
    figures = {f"cp_current_code{code}_ua": 20 * 4 ** (code / 15) for code in range(16)}
    figures |= {"lf_r1_kohm": 19.5, "lf_r3_kohm": 35.0, "bias_ibias_cp_ua": 10.0} | changes
    return pumptable.Corner(sloped_table(scale=scale), figures, VDD, name)


def test_the_committed_table_reads():
    codes = pumptable.read()
    assert len(codes) == 16 and all(0 <= code <= 15 for code in codes)


def test_written_table_reads_back(tmp_path):
    codes = [15, 0, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 1, 2]
    path = tmp_path / "pump_table.svh"
    path.write_text(pumptable.text(codes, "a test"))
    assert pumptable.read(path) == codes


@pytest.mark.parametrize("text", [
    "",
    "localparam logic [3:0] PUMP_TABLE [16] = '{" + ", ".join(["4'd5"] * 15) + "};\n",
    "localparam logic [3:0] PUMP_TABLE [16] = '{" + ", ".join(["4'd5"] * 15 + ["4'd16"]) + "};\n",
    "localparam logic [3:0] PUMP_TABLE [16] = '{" + ", ".join(["4'd5"] * 15 + ["4'hA"]) + "};\n",
    "localparam logic [3:0] PUMP_TABLE [16] = '{" + ", ".join(["4'd5"] * 16) + "}\n",
    2 * ("localparam logic [3:0] PUMP_TABLE [16] = '{" + ", ".join(["4'd5"] * 16) + "};\n"),
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "pump_table.svh"
    path.write_text(text)
    with pytest.raises(pumptable.PumpTableError):
        pumptable.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(pumptable.PumpTableError):
        pumptable.read(tmp_path / "pump_table.svh")


def test_centred_codes_put_the_loop_gain_nearest_nominal_mid_capture():
    typical = corner()
    chosen = pumptable.centred(typical)
    for band, code in enumerate(chosen):
        _, middle, _ = loopgain.capture_points(typical.table, band, VDD)
        gain, frequency = loopgain.gain_at(typical.table, band, middle)
        assert code == linear.pump_code(linear.NOMINAL_LOOP_GAIN, gain, 19.5e3, frequency / 100e6)
    assert chosen[0] < chosen[15]


def test_centred_table_stands_when_every_corner_keeps_its_window():
    typical = corner()
    chosen, how = pumptable.choose([typical, corner("ff", scale=1.1)])
    assert chosen == pumptable.centred(typical)
    assert how == "centred at the typical corner"


def test_corner_outside_the_window_moves_to_the_largest_least_margin():
    typical, slow = corner(), corner("ss", scale=0.6)
    centred = pumptable.centred(typical)
    margin, name, _ = pumptable.worst_margin([typical, slow], centred)
    assert margin < 1 and name == "ss"

    chosen, how = pumptable.choose([typical, slow])
    assert "ss" in how and chosen != centred
    assert pumptable.worst_margin([typical, slow], chosen)[0] > margin
    for band in (0, 9, 15):
        least = np.minimum(typical.margins(band), slow.margins(band))
        assert least[chosen[band]] == pytest.approx(least.max())


def test_a_run_without_its_files_fails(tmp_path):
    with pytest.raises(pumptable.PumpTableError):
        pumptable.Corner.from_run(tmp_path)


def test_missing_pump_current_fails():
    broken = corner()
    del broken.figures["cp_current_code9_ua"]
    with pytest.raises(loopgain.LoopGainError):
        pumptable.centred(broken)


@pytest.mark.parametrize("peaking, margin", [(1.0, 2.0), (4.0, 0.5), (2.0, 1.0)])
def test_peaking_margin_of_known_peaking(peaking, margin):
    assert pumptable.peaking_margin(peaking) == pytest.approx(margin)


def test_a_loop_with_no_peaking_has_no_peaking_limit():
    assert pumptable.peaking_margin(0.0) == np.inf


@pytest.mark.parametrize("peaking", [-0.5, np.nan, np.inf])
def test_garbled_peaking_fails(peaking):
    with pytest.raises(pumptable.PumpTableError):
        pumptable.peaking_margin(peaking)


def test_corner_over_the_peaking_limit_inside_the_window_moves_the_table():
    # a third less c1 at one corner keeps its bandwidth inside the window and peaks at 2.2 dB
    typical, peaked = corner(), corner("ff", lf_c1_pf=100, lf_c2_pf=6, lf_c3_pf=1.5)
    centred = pumptable.centred(typical)
    points = loopgain.points(peaked.table, peaked.figures, centred, VDD)
    assert all(0.28e6 < point.loop.bandwidth() < 0.56e6 for point in points)
    assert max(point.loop.peaking_db() for point in points) > 2
    margin, name, _ = pumptable.worst_margin([typical, peaked], centred)
    assert margin < 1 and name == "ff"

    chosen, how = pumptable.choose([typical, peaked])
    assert "ff" in how and pumptable.worst_margin([typical, peaked], chosen)[0] > margin
