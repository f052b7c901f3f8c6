"""Model bench outputs: tables, noise summary, decks and failures"""

import numpy as np
import pytest

from benches import model as bench
from benches.simulate import ngspice

TEMPS = bench.TEMPS


def write_table(path, columns, rows=None):
    """A wrdata table as the bench's sweeps write it, from the high end down: each column as a pair
    of sweep value and vector value."""
    rows = TEMPS if rows is None else rows
    lines = [" ".join(f"{temp:.10e} {column[k]:.10e}" for column in columns) for k, temp in enumerate(rows)]
    path.write_text("\n".join(lines[::-1]) + "\n")


def running():
    kelvin = TEMPS + 273.15
    return {"vbe": 1.2 - 1.66e-3 * kelvin, "dvbe": 1.7e-4 * kelvin, "vg": 1.2 - 1.66e-3 * kelvin + 1e-3,
            "v1": np.full(TEMPS.size, 0.5), "iptat": 1.7e-4 * kelvin / 1e5, "iadc": 1.7e-4 * kelvin / 1e5,
            "ictat": np.full(TEMPS.size, 2.4e-7)}


def test_table_reads_back(tmp_path):
    values = running()
    write_table(tmp_path / "sweep.txt", [values[name] for name in bench.SWEEP])
    table = bench.read_table(tmp_path / "sweep.txt", bench.SWEEP, TEMPS)
    assert table["dvbe"] == pytest.approx(values["dvbe"])
    assert table["ictat"] == pytest.approx(values["ictat"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.read_table(tmp_path / "sweep.txt", bench.SWEEP, TEMPS)


def test_garbled_table_fails(tmp_path):
    values = running()
    write_table(tmp_path / "sweep.txt", [values[name] for name in bench.SWEEP])
    text = (tmp_path / "sweep.txt").read_text().splitlines()
    text[4] = text[4].replace("e-01", "e-O1", 1)
    (tmp_path / "sweep.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit):
        bench.read_table(tmp_path / "sweep.txt", bench.SWEEP, TEMPS)


def test_short_sweep_fails(tmp_path):
    values = running()
    write_table(tmp_path / "sweep.txt", [values[name][:-3] for name in bench.SWEEP], TEMPS[:-3])
    with pytest.raises(SystemExit):
        bench.read_table(tmp_path / "sweep.txt", bench.SWEEP, TEMPS)


def test_a_column_missing_fails(tmp_path):
    values = running()
    write_table(tmp_path / "sweep.txt", [values[name] for name in list(bench.SWEEP)[:-1]])
    with pytest.raises(SystemExit):
        bench.read_table(tmp_path / "sweep.txt", bench.SWEEP, TEMPS)


def test_running_front_end_passes():
    bench.check_running(running(), 1.8)


@pytest.mark.parametrize("fault", ["no current", "int1 off", "jump"])
def test_broken_front_end_fails(fault):
    values = running()
    if fault == "no current":
        values["dvbe"][0] = 2e-3
    elif fault == "int1 off":
        values["vg"][-1] = values["vbe"][-1] + 0.1
    else:
        values["vg"][16] += 0.8e-3
    with pytest.raises(SystemExit):
        bench.check_running(values, 1.8)


SUMMARY = """inoise_total = 4.4e-10
onoise_total = 1.0e-05
onoise_total_n.xint1.xr2[5].nr1 = 4.8e-07
onoise_total_n.xint1.xr2[5].nr1_body 1/f noise = 1.0e-08
onoise_total_n.xint1.xr2[5].nr1_body thermal noise = 4.8e-07
onoise_total_n.xint1.xmn1.nsg13_hv_nmos = 6.0e-06
onoise_total_n.xint1.xmn1.nsg13_hv_nmos_flicker = 5.9e-06
onoise_total_q.xcore.x73.qnpn13g2 = 1.7e-07
onoise_total_q.xcore.x73.qnpn13g2_ic = 1.6e-07
"""


def test_noise_summary_keeps_devices(tmp_path):
    (tmp_path / "summary.txt").write_text(SUMMARY)
    total, devices = bench.contributions(tmp_path / "summary.txt")
    assert total == 1.0e-5
    assert devices == {"n.xint1.xr2[5].nr1": 4.8e-7, "n.xint1.xmn1.nsg13_hv_nmos": 6.0e-6,
                       "q.xcore.x73.qnpn13g2": 1.7e-7}


@pytest.mark.parametrize("text", ["", SUMMARY.replace("onoise_total = 1.0e-05\n", ""),
                                  SUMMARY.replace("= 6.0e-06", "= 6.0e-O6")])
def test_bad_noise_summary_fails(tmp_path, text):
    (tmp_path / "summary.txt").write_text(text)
    with pytest.raises(SystemExit):
        bench.contributions(tmp_path / "summary.txt")


def test_missing_noise_summary_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.contributions(tmp_path / "summary.txt")


NETLIST = """.subckt core VDD VSS E1 R1N
X5 e1 r1_1 VSS rhigh l=36u w=2u b=0
X2 VSS VSS VSS rhigh l=36u w=2u b=0
X6 r1_1 R1N VSS rhigh l=36u w=2u b=0
.ends
.subckt int1 VG VSS
XR2[1] VG R2_[1] VSS rhigh w=2e-6 l=36e-6 m=1 b=0
XR2[0] R2_[1] VSS VSS rhigh w=2e-6 l=36e-6 m=1 b=0
.ends
.subckt bias_amp VDD
.ends
.subckt startup VDD
.ends
.subckt dac VDD
.ends
.subckt vbe_tap NB TVBE
XRI[0] NB TAP VSS rhigh w=0.5e-6 l=36e-6 m=1 b=0
.ends
"""


def test_rhigh_paths_skip_shorted_dummies():
    assert bench.rhigh_paths(NETLIST) == ["n.xcore.x5.nr1", "n.xcore.x6.nr1", "n.xint1.xr2[1].nr1",
                                          "n.xint1.xr2[0].nr1", "n.xtap.xri[0].nr1"]


def test_rhigh_paths_need_every_block():
    with pytest.raises(SystemExit):
        bench.rhigh_paths(NETLIST.replace(".subckt dac VDD\n.ends\n", ""))


HEADER = """* slow sample 3
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerMOShv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerCAP.lib cap_wcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_wcs_mismatch
.include /kit/models/sg13g2_bondpad.lib
.option seed=3 reltol=1e-4 method=gear
.temp -40
"""


def test_pairing_header_swaps_the_sections():
    lines = bench.paired_header(HEADER, "bcs", "typ")
    assert ".lib /kit/models/cornerRES.lib res_bcs" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_typ" in lines
    assert ".option seed=3 reltol=1e-4 method=gear" in lines and ".temp -40" in lines
    assert not any("MOS" in line or "CAP" in line or "bondpad" in line for line in lines)


def test_pairing_header_without_hbt_section_fails():
    with pytest.raises(SystemExit):
        bench.paired_header(HEADER.replace(".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch\n", ""), "bcs", "typ")


def test_units_deck_sets_the_shares():
    deck = "\n".join(bench.unit_deck(HEADER, "typ", "wcs", TEMPS, 1.7e-4 * (TEMPS + 273.15)))
    assert "fqb 0 qb_c vseg 0.5\n" in deck and "fqa 0 qa_c vseg 0.0714285714286\n" in deck
    assert "pwl(temper, -40, 0.009908875," in deck


def test_ngspice_error_stops_the_bench(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrdata out.txt v(nosuch)\n.endc\n.end\n")
    with pytest.raises(SystemExit):
        ngspice(deck, tmp_path, "model")


TAP_GRID = np.linspace(27, 125, bench.TAP_STEPS + 1)


def test_tap_drop_at_27_c(tmp_path):
    nb = 0.6287435 - 1.8e-3 * (TAP_GRID - 27)
    write_table(tmp_path / "tap.txt", [nb, nb - 1.478e-4 - 1e-6 * (TAP_GRID - 27)], TAP_GRID)
    assert bench.tap_drop(tmp_path / "tap.txt") == pytest.approx(1.478e-4, rel=1e-6)


def test_tap_drop_missing_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.tap_drop(tmp_path / "tap.txt")


@pytest.mark.parametrize("port", [0.6287435 + 1e-5, 0.6287435 - 2e-3])
def test_tap_drop_negative_or_too_large_fails(tmp_path, port):
    write_table(tmp_path / "tap.txt", [np.full(TAP_GRID.size, 0.6287435), np.full(TAP_GRID.size, port)], TAP_GRID)
    with pytest.raises(SystemExit):
        bench.tap_drop(tmp_path / "tap.txt")


def test_tap_drop_garbled_fails(tmp_path):
    write_table(tmp_path / "tap.txt", [np.full(TAP_GRID.size, 0.63), np.full(TAP_GRID.size, 0.6298)], TAP_GRID)
    text = (tmp_path / "tap.txt").read_text().replace("6.2980000000e-01", "nan-ish", 1)
    (tmp_path / "tap.txt").write_text(text)
    with pytest.raises(SystemExit):
        bench.tap_drop(tmp_path / "tap.txt")


def test_tap_drop_from_a_sweep_up_to_27_c(tmp_path):
    grid = np.linspace(-40, 27, bench.TAP_STEPS + 1)
    nb = 0.6287435 - 1.8e-3 * (grid - 27)
    rows = [f"{temp:.10e} {a:.10e} {temp:.10e} {b:.10e}" for temp, a, b in zip(grid, nb, nb - 1.5e-4 + 1e-6 * (grid - 27))]
    (tmp_path / "tap.txt").write_text("\n".join(rows) + "\n")
    assert bench.tap_drop(tmp_path / "tap.txt") == pytest.approx(1.5e-4, rel=1e-6)


def test_table_of_a_sweep_up_reads_back(tmp_path):
    values = running()
    columns = [values[name] for name in bench.SWEEP]
    rows = [" ".join(f"{temp:.10e} {column[k]:.10e}" for column in columns) for k, temp in enumerate(TEMPS)]
    (tmp_path / "sweep.txt").write_text("\n".join(rows) + "\n")
    table = bench.read_table(tmp_path / "sweep.txt", bench.SWEEP, TEMPS)
    assert table["vbe"] == pytest.approx(values["vbe"])
    assert table["iadc"] == pytest.approx(values["iadc"])
