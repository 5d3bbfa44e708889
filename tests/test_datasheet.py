# ------------------------------------------------------------------------------------------
# test_datasheet.py   noise conversion and the datasheet's sources
# ------------------------------------------------------------------------------------------
import math
import re
import shutil
from pathlib import Path

import pytest

from pertherm import datasheet, noise, sweep
from pertherm.datasheet import DatasheetError
from pertherm.model_fit import read_params, temp_ring
from pertherm.noise import NoiseError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SHAPE = read_params(CASES / "model_params.par")
README_CASE = CASES / "datasheet_readme.md"
CONSTANTS = {"SETTLE_CYCLES": 128, "WIN_SHORT": 256, "WIN_LONG": 4096, "RING_OFF_MIN": 128,
             "TIMEOUT_CYCLES": 1024, "WAKE_CYCLES": 64, "FRAME_BITS": 36}
# No unstarved part: the starve current sets the whole period.
STARVED = dict(SHAPE, t0_s=0.0)


# ---- Noise: known answers ----

def test_noise_figures_are_read_from_the_log():
    figures = noise.read_figures(CASES / "noise_run.log")
    assert figures["inoise_lo_ppm"] == 500
    assert figures["istarve_hi_ua"] == 12.0
    assert figures["band_hi_hz"] == pytest.approx(1 / (2 * 81.92e-6), rel=1e-5)


def test_a_fully_starved_ring_carries_the_whole_current_noise():
    assert noise.current_share(STARVED, 1.2, 27.0, False) == pytest.approx(1.0, abs=1e-6)
    out = noise.conversion_noise(STARVED, 1.2, 27.0, False, 500e-6)
    count = float(temp_ring(STARVED, 1.2, 27.0, False)) * 4096 * 20e-9
    assert out["count"] == pytest.approx(count, rel=1e-12)
    assert out["count_noise_lsb"] == pytest.approx(count * 500e-6, rel=1e-6)


def test_temperature_noise_at_a_held_supply_is_the_noise_over_the_rings_slope():
    slope = (math.log(temp_ring(STARVED, 1.2, 28.0, False))
             - math.log(temp_ring(STARVED, 1.2, 26.0, False))) / 2.0
    out = noise.conversion_noise(STARVED, 1.2, 27.0, False, 500e-6)
    assert out["temp_noise_held_vdd_c"] == pytest.approx(500e-6 / slope, rel=1e-3)


def test_an_unstarved_part_lowers_the_share_and_the_noise():
    share = noise.current_share(SHAPE, 1.2, 27.0, True)
    assert 0.5 < share < 1.0
    out = noise.conversion_noise(SHAPE, 1.2, 27.0, True, 500e-6)
    assert out["count_noise_lsb"] == pytest.approx(out["count"] * share * 500e-6, rel=1e-9)


def test_bench_noise_gives_both_ranges():
    out = noise.bench_noise(noise.read_figures(CASES / "noise_run.log"), STARVED, 1.2, 27.0)
    assert set(out) == set(noise.POST_FIGURES)
    assert out["count_noise_hi_lsb"] == pytest.approx(out["count_hi"] * 250e-6, rel=1e-5)


# ---- Noise: missing or garbled inputs fail ----

def test_garbled_noise_figure_fails():
    with pytest.raises(NoiseError, match="inoise_hi_na is not a number"):
        noise.read_figures(CASES / "noise_run_garbled.log")


def test_missing_noise_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in (CASES / "noise_run.log").read_text()
                           .splitlines(True) if not line.startswith("istarve_lo_ua")))
    with pytest.raises(NoiseError, match="istarve_lo_ua printed 0 times"):
        noise.read_figures(log)


def test_noise_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "noise_run.log").read_text() + "inoise_lo_ppm = 480\n")
    with pytest.raises(NoiseError, match="printed 2 times"):
        noise.read_figures(log)


def test_missing_noise_log_fails(tmp_path):
    with pytest.raises(NoiseError, match="no such log"):
        noise.read_figures(tmp_path / "run.log")


def test_post_fails_without_the_corners_parameters(tmp_path, capsys):
    rc = noise.main([str(CASES / "noise_run.log"), "--corner", "typical", "--vdd", "1.2",
                     "--temp", "27", "--params-dir", str(tmp_path)])
    assert rc == 1
    assert "no parameter file" in capsys.readouterr().err


def test_post_prints_its_figures(tmp_path, capsys):
    shutil.copy(CASES / "model_params.par", tmp_path / "typical.par")
    rc = noise.main([str(CASES / "noise_run.log"), "--corner", "typical", "--vdd", "1.2",
                     "--temp", "27", "--params-dir", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert rc == 0
    assert set(printed) == set(noise.POST_FIGURES)


# ---- The datasheet's sources ----

def test_the_readme_results_table_is_read_with_its_run():
    prose, header, rows = datasheet.transistor_results((ROOT / "README.md").read_text())
    assert header == ["row", "limit", "figure", "netlist", "bench"]
    assert "signoff run" in prose
    assert any(row[0] == "sensitivity" for row in rows)
    assert not any(row[2].startswith("not built") for row in rows)


def test_the_layout_areas_are_read_with_their_run():
    areas, run = datasheet.layout_areas((ROOT / "README.md").read_text())
    assert [cell for cell, _ in areas] == ["pt_bias", "pt_mirror", "pt_tring"]
    assert "pertherm_core.toml" in run


def test_the_pin_tables_hold_every_port():
    ports = (datasheet.analog_ports((ROOT / "spice/pt_analog.spice").read_text())
             + datasheet.logic_ports())
    assert "TCLK" in ports and "scan_in" in ports and "scan_next" in ports and "done" in ports
    datasheet.check_pins((ROOT / "doc/datasheet.md.in").read_text(), ports)


def test_conversion_time_of_the_long_window():
    text = datasheet.conversion_times({"RING_OFF_MIN": 128, "SETTLE_CYCLES": 256,
                                       "WIN_SHORT": 256, "WIN_LONG": 4096, "WAKE_CYCLES": 64})
    # wait + 1 + 256 + 4096 + (8 to 13) + 2 cycles: the wait is 64 + 2 from power-down,
    # 128 + 2 in the ring-off time and 2 with the bias held
    assert ("| long (4096 cycles) | from power-down | 4429 to 4434 | 88.58 to 88.68 | "
            "44.29 to 44.34 |") in text
    assert ("| long (4096 cycles) | as the previous one ends | 4493 to 4498 | 89.86 to 89.96 | "
            "44.93 to 44.98 |") in text
    assert "| long (4096 cycles) | bias held | 4365 to 4370 | 87.30 to 87.40 | 43.65 to 43.70 |" in text


def test_conversion_time_follows_the_wake():
    constants = dict(CONSTANTS, WAKE_CYCLES=200)
    text = datasheet.conversion_times(constants)
    # 202 + 1 + 128 + 256 + (8 to 13) + 2 cycles
    assert "| short (256 cycles) | from power-down | 597 to 602 |" in text
    assert "| short (256 cycles) | as the previous one ends | 525 to 530 |" in text
    assert "| short (256 cycles) | bias held | 397 to 402 |" in text


def test_agreement_reads_the_sweeps_points(tmp_path):
    run = tmp_path / "run"
    for corner in sweep.CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "sweep_model_command.log", run / "spec" / "model" / corner /
                    "command.log")
    points = tmp_path / "sweep_points.csv"
    sweep.write_csv(points, "Generated by pertherm/sweep.py (make sweep) from the model bench's "
                    "unseeded runs, a run folder of the tests: model minus transistor",
                    sweep.POINT_COLUMNS, sweep.point_rows(sweep.transistor_points(run)))
    source, text = datasheet.agreement(points)
    assert source == "the model bench's unseeded runs, a run folder of the tests"
    assert "| typical | -3.250 | low | 125 C, 1.14 V |" in text


# ---- The datasheet's sources: missing or garbled inputs fail ----

def test_missing_port_in_the_pin_tables_fails():
    text = (ROOT / "doc/datasheet.md.in").read_text().replace("| scan_in |", "| scan_inp |")
    ports = (datasheet.analog_ports((ROOT / "spice/pt_analog.spice").read_text())
             + datasheet.logic_ports())
    with pytest.raises(DatasheetError, match="scan_in"):
        datasheet.check_pins(text, ports)


def test_garbled_results_table_fails():
    # the supply row loses its last cell, whatever its figure
    readme = re.sub(r"^(\| idd_sampling_high \|.*\|) supply \|$", r"\1",
                    (ROOT / "README.md").read_text(), count=1, flags=re.M)
    assert "| supply |" not in readme.split("| idd_sampling_high |")[1].splitlines()[0]
    with pytest.raises(DatasheetError, match="table row of 4 cells"):
        datasheet.transistor_results(readme)


def test_missing_results_section_fails():
    readme = (ROOT / "README.md").read_text().replace("## Results", "## Figures")
    with pytest.raises(DatasheetError, match="no section 'Results'"):
        datasheet.transistor_results(readme)


def test_unfilled_template_field_fails():
    with pytest.raises(DatasheetError, match="NOISE_TABLE"):
        datasheet.fill("@A@ and @NOISE_TABLE@", {"A": "a"})


def test_missing_sweep_points_fail(tmp_path):
    with pytest.raises(DatasheetError, match="make sweep"):
        datasheet.agreement(tmp_path / "sweep_points.csv")


def test_garbled_sweep_points_fail(tmp_path):
    path = tmp_path / "sweep_points.csv"
    path.write_text("# Generated by pertherm/sweep.py (make sweep) from the model bench's "
                    "unseeded runs, a run: model minus transistor\n"
                    + ",".join(sweep.POINT_COLUMNS) + "\ntypical,27,1.20,+0.1,x,+0.2\n")
    with pytest.raises(DatasheetError, match="unparsed row"):
        datasheet.agreement(path)


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(NoiseError):
        datasheet.noise_figures(tmp_path)


# ---- The chain record ----

def test_the_chain_record_is_read_with_its_run():
    prose, caption = datasheet.chain()
    assert "make chain" in prose and "signoff sim" in caption
    assert "| head | temperature (C) | count_t error (LSB) |" in prose
    assert "| 1 |" in prose and "| 0 |" in prose


def test_a_chain_record_without_its_generator_fails(tmp_path):
    record = tmp_path / "chain.md"
    record.write_text((ROOT / "doc" / "chain.md").read_text().split("\n", 1)[1])
    with pytest.raises(DatasheetError, match="no generator line"):
        datasheet.chain(record)


def test_a_chain_record_naming_no_run_fails(tmp_path):
    record = tmp_path / "chain.md"
    record.write_text(re.sub(r"scan_out\s+by", "scan_out from",
                             (ROOT / "doc" / "chain.md").read_text()))
    with pytest.raises(DatasheetError):
        datasheet.chain(record)


def test_a_chain_record_without_its_errors_fails(tmp_path):
    record = tmp_path / "chain.md"
    record.write_text(re.sub(r"The\s+worst\s+count", "The count",
                             (ROOT / "doc" / "chain.md").read_text()))
    with pytest.raises(DatasheetError, match="no count errors"):
        datasheet.chain(record)


# ---- Energy per conversion ----

def test_energy_of_a_short_conversion_from_power_down():
    # bias up, rings stopped: 64 + 2 + 128 = 194 cycles at 40 uA
    # rings running: 1 + 128 + 256 + 13 + 2 = 400 cycles at 80 uA
    # 1.2 V x (40 uA x 194 + 80 uA x 400) x 10 ns = 477.12 pJ
    assert datasheet.bias_phases(CONSTANTS, 256, False) == (194, 400)
    energy = datasheet.conversion_energy(CONSTANTS, 256, False, 40.0, 80.0, 100.0, 1.2)
    assert energy == pytest.approx(0.47712, rel=1e-12)


def test_energy_of_conversions_back_to_back():
    # ring-off gap 128 + 2 = 130 cycles at 40 uA, 400 cycles at 80 uA: 446.4 pJ at 100 MHz
    assert datasheet.bias_phases(CONSTANTS, 256, True) == (130, 400)
    energy = datasheet.conversion_energy(CONSTANTS, 256, True, 40.0, 80.0, 100.0, 1.2)
    assert energy == pytest.approx(0.4464, rel=1e-12)


def test_energy_counts_each_phase_once():
    energy = lambda window, bias_on, mhz: datasheet.conversion_energy(
        CONSTANTS, window, bias_on, 40.0, 80.0, mhz, 1.2)
    # the window once: 1.2 V x 80 uA x (4096 - 256) x 10 ns
    assert energy(4096, False, 100.0) - energy(256, False, 100.0) == pytest.approx(3.6864)
    # the wake once: 1.2 V x 40 uA x 64 x 10 ns
    assert energy(256, False, 100.0) - energy(256, True, 100.0) == pytest.approx(0.03072)
    # one clk period a cycle
    assert energy(256, False, 50.0) == pytest.approx(2 * energy(256, False, 100.0))


def test_energy_table_of_the_readme_currents():
    readme = README_CASE.read_text()
    currents = datasheet.energy_inputs(readme)
    assert currents == {"bias_ua": 40.0, "sampling_ua": 80.0}
    text = datasheet.energy_table(CONSTANTS, currents["bias_ua"], currents["sampling_ua"], 1.2)
    assert "| short (256 cycles) | low, from power-down | 194 | 400 | 0.954 | 0.477 |" in text
    # 1.2 V x (40 uA x 194 + 80 uA x 4240) x 10 ns = 4.16352 nJ
    assert "| long (4096 cycles) | low, from power-down | 194 | 4240 | 8.33 | 4.16 |" in text
    assert "| long (4096 cycles) | high, back to back | 130 | 4240 | 8.27 | 4.13 |" in text


def test_the_project_readme_gives_the_energys_currents():
    currents = datasheet.energy_inputs((ROOT / "README.md").read_text())
    assert currents["bias_ua"] > 0 and currents["sampling_ua"] > 0


# ---- The Results table's rows ----

def test_a_rows_first_figure_is_read_with_its_unit():
    readme = README_CASE.read_text()
    assert datasheet.results_figure(readme, "idle_ua", "uA") == pytest.approx(0.005)
    assert datasheet.results_run(readme) == "CI on a clean clone of commit 0123abc"
    table = datasheet.power_table(readme)
    assert "| wake | wake (project row) | <= 64 clk cycles (WAKE_CYCLES) | 30.0 at" in table
    assert "| idle current | idle_ua (project row) |" in table


def test_a_missing_row_fails():
    readme = README_CASE.read_text().replace("| idd_bias (printed, no row) |", "| idd_hold |")
    with pytest.raises(DatasheetError, match="0 rows named idd_bias"):
        datasheet.energy_inputs(readme)


def test_a_row_not_built_is_missing():
    with pytest.raises(DatasheetError, match="0 rows named stretch_row"):
        datasheet.results_figure(README_CASE.read_text(), "stretch_row", "uA")


@pytest.mark.parametrize("figure", ["80.0 mA", "eighty uA", "8O.0 uA", "80,0 uA", "80.0uA"])
def test_a_garbled_figure_fails(figure):
    readme = README_CASE.read_text().replace("| 80.0 uA |", f"| {figure} |")
    with pytest.raises(DatasheetError, match="idd_sampling_high"):
        datasheet.energy_inputs(readme)


def test_a_zero_current_fails():
    readme = README_CASE.read_text().replace("| 40.0 uA at typical,", "| 0 uA at typical,")
    with pytest.raises(DatasheetError, match="positive current"):
        datasheet.energy_inputs(readme)


def test_a_results_paragraph_naming_no_run_fails():
    readme = README_CASE.read_text().replace("comes from one run,", "comes from")
    with pytest.raises(DatasheetError, match="names no run"):
        datasheet.results_run(readme)
