# ------------------------------------------------------------------------------
# test_datasheet.py: datasheet readers on small tables
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from krihad import datasheet, taps
from krihad.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
GOOD_TRIM = [CASES / f"datasheet_trim_{corner}.csv" for corner in ("ff_hot", "tt", "ss_cold")]

VDD    = 1.8
PERIOD = 20e-9
STEP   = 0.1e-9
EDGE   = 0.2e-9
TAU    = {"out0": 1e-9, "out1": 2e-9}
FINALS = {"out0": [0.9, 1.4, 0.4, 0.9, 1.3, 1.1],
          "out1": [0.9, 0.6, 1.2, 0.9, 0.5, 1.0]}


# ------------------------------------------------------------------------------
# Trim tables
# ------------------------------------------------------------------------------

def test_good_trim_tables_in_corner_order():
    tables = datasheet.read_trim_tables(GOOD_TRIM)
    assert list(tables) == ["tt", "ss_cold", "ff_hot"]
    assert list(tables["tt"]) == list(range(8))
    assert tables["tt"][4] == (0.2118, 0.7972)
    assert tables["ss_cold"][0] == (2.418, 0.583)
    assert tables["ff_hot"][7] == (0.319, 1.034)


@pytest.mark.parametrize("name, message", [
    ("datasheet_trim_garbled.csv", "not a number"),
    ("datasheet_trim_missing_code.csv", "lacks code 5"),
    ("datasheet_trim_absent.csv", "no such trim table"),
])
def test_bad_trim_table_fails(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_trim_table(CASES / name)


def test_repeated_corner_fails():
    paths = [CASES / "datasheet_trim_tt.csv", CASES / "datasheet_trim_ss_cold.csv",
             CASES / "datasheet_trim_tt_rerun.csv"]
    with pytest.raises(DatasheetError, match="corner tt in both"):
        datasheet.read_trim_tables(paths)


def test_missing_corner_fails():
    with pytest.raises(DatasheetError, match="missing ff_hot"):
        datasheet.read_trim_tables(GOOD_TRIM[1:])


def test_main_reports_a_bad_table(tmp_path, capsys):
    status = datasheet.main(["--trim", str(CASES / "datasheet_trim_garbled.csv"),
                             "--taps", str(CASES / "datasheet_taps_no_a_period.txt"),
                             "--out", str(tmp_path)])
    assert status == 1
    assert capsys.readouterr().err.startswith("datasheet: ")
    assert not list(tmp_path.iterdir())


# ------------------------------------------------------------------------------
# Output settling
# ------------------------------------------------------------------------------

def settling_table():
    """Twelve CLK periods, A periods at even periods from the first.

    Period p has CLK high from p*PERIOD + 10 ns to (p + 1)*PERIOD, with
    0.4 ns linear edges centred on those instants. FRAME changes in the
    middle of CLK low. In the CLK-high half of the n-th A period each output
    settles from FINALS[n - 1] to FINALS[n] with its own time constant, and
    it holds FINALS[n] from the CLK fall to the next A period.
    """
    time = np.arange(round(12.5 * PERIOD / STEP) + 1) * STEP
    rises = np.arange(12) * PERIOD + PERIOD / 2
    falls = rises + PERIOD / 2
    corners = np.sort(np.concatenate([rises - EDGE, rises + EDGE, falls - EDGE, falls + EDGE]))
    levels = np.tile([0.0, VDD, VDD, 0.0], 12)
    clk = np.interp(time, corners, levels)
    frame = np.where(np.floor((time - PERIOD / 4) / PERIOD) % 2 == 0, 0.0, VDD)

    table = {"time": time, "v(clk)": clk, "v(frame)": frame,
             "v(xdut.phold)": np.zeros_like(time), "v(vin)": np.full_like(time, 0.9),
             "v(vcm)": np.full_like(time, 0.9), "i(vdd)": np.full_like(time, -1e-3)}
    for name, finals in FINALS.items():
        trace = np.full_like(time, finals[0])
        for ordinal in range(1, len(finals)):
            rise, fall = rises[2 * ordinal], falls[2 * ordinal]
            high = (time > rise) & (time <= fall)
            start, final = finals[ordinal - 1], finals[ordinal]
            trace[high] = final + (start - final) * np.exp(-(time[high] - rise) / TAU[name])
            trace[time > fall] = final
        table[f"v({name})"] = trace
    return table


def test_settling_picks_the_largest_step_after_start_up():
    # The steps between A periods are 0.5, 1.0, 0.5, 0.4 and 0.2 V. The 1.0 V
    # one ends in A period 2, a start-up frame, so A period 3 is taken: CLK
    # period 6, rise at 130 ns, fall at 140 ns, read at 139.5 ns.
    result = datasheet.settling(settling_table())
    assert result.ordinal == 3
    assert result.rise == pytest.approx(130e-9, abs=1e-15)
    assert result.fall == pytest.approx(140e-9, abs=1e-15)
    assert result.read == pytest.approx(139.5e-9, abs=1e-15)
    # read values 0.4 + 1.0 exp(-9.5) and 0.9 - 0.5 exp(-9.5), exp(-9.5) = 7.485e-5
    assert result.step["h0"] == pytest.approx(0.5 - 1.5 * 7.4852e-5, abs=1e-8)


def test_error_against_the_read_edge():
    # error(t) = (previous - final) (exp(-t/tau) - exp(-9.5 ns/tau))
    # OUT0, 0.4 V to 0.9 V, tau 1 ns:
    #   at the CLK rise  -0.5 (1 - 7.485e-5)              = -499.963 mV
    #   within 0.5 mV    t = -ln(1e-3 + 7.485e-5) ns       = 6.836 ns
    #   last 5 ns        0.5 (exp(-4.5) - exp(-9.5))       = 5.517 mV
    # OUT1, 1.2 V to 0.9 V, tau 2 ns:
    #   at the CLK rise  0.3 (1 - 8.652e-3)                = 297.404 mV
    #   within 0.5 mV    t = -2 ln(0.5e-3/0.3 + 8.652e-3)  = 9.148 ns
    #   last 5 ns        0.3 (exp(-2.25) - exp(-4.75))     = 29.024 mV
    result = datasheet.settling(settling_table())
    assert result.time[0] == pytest.approx(0.0, abs=1e-15)
    assert result.error["h0"][0] == pytest.approx(-0.4999626, abs=1e-6)
    assert result.error["h1"][0] == pytest.approx(0.2974045, abs=1e-6)
    at_read = np.argmin(np.abs(result.time - 9.5e-9))
    for band in ("h0", "h1"):
        assert abs(result.error[band][at_read]) < 1e-9
    assert result.settled["h0"] == pytest.approx(6.836e-9, abs=0.01e-9)
    assert result.settled["h1"] == pytest.approx(9.148e-9, abs=0.01e-9)
    assert result.tail["h0"] == pytest.approx(5.517e-3, rel=2e-3)
    assert result.tail["h1"] == pytest.approx(29.024e-3, rel=2e-3)


def test_taps_table_without_a_period_fails():
    table = datasheet.read_taps(CASES / "datasheet_taps_no_a_period.txt")
    with pytest.raises(DatasheetError, match="no A period"):
        datasheet.settling(table)


def test_absent_taps_table_fails():
    with pytest.raises(DatasheetError, match="no such waveform file"):
        datasheet.read_taps(CASES / "datasheet_taps_absent.txt")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_main_writes_both_plots(tmp_path):
    from PIL import Image as image
    table = settling_table()
    taps_path = tmp_path / "taps.txt"
    np.savetxt(taps_path, np.column_stack([table[name] for name in taps.COLUMNS]),
               header=" ".join(taps.COLUMNS), comments="")

    out = tmp_path / "doc"
    assert datasheet.main(["--trim", *map(str, GOOD_TRIM), "--taps", str(taps_path), "--out", str(out)]) == 0
    for name in (datasheet.TAP_ERROR_PNG, datasheet.SETTLING_PNG):
        path = out / name
        assert path.stat().st_size < 100_000
        with image.open(path) as png:
            assert png.size == (600, 350)
            assert png.info["Description"].startswith("Generated by python3 -m krihad.datasheet from ")
