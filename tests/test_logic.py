# ------------------------------------------------------------------------------------------
# test_logic.py   the logic bench's command script
# ------------------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "logic" / "run_logic.py"

_spec = importlib.util.spec_from_file_location("run_logic", SCRIPT)
run_logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_logic)

RESET_OK = """module tb_pt_ctrl_reset;
  initial begin
    $display("logic: reset_unknown_outputs = 0");
    $finish;
  end
endmodule
"""


def stand_in(folder, bench_body, reset_text=RESET_OK):
    """A bench folder whose tb_pt_ctrl runs bench_body for each chain length (N_HEADS) and whose
    reset test is reset_text."""
    folder.mkdir()
    (folder / "tb_pt_ctrl.sv").write_text(
        "module tb_pt_ctrl #(parameter N_HEADS = 1);\n  initial begin\n" + bench_body
        + "    $finish;\n  end\nendmodule\n")
    (folder / "tb_pt_ctrl_reset.sv").write_text(reset_text)
    return folder


def run_main(tmp_path, monkeypatch, bench_body, reset_text=RESET_OK):
    monkeypatch.setattr(run_logic, "BENCH", stand_in(tmp_path / "bench", bench_body, reset_text))
    params = tmp_path / "typ.par"
    params.write_text("")
    return run_logic.main(["--work", str(tmp_path / "work"), "--params", str(params)])


# ---- Summary lines ----
def test_summary_read():
    out = "frame 1: count_t=31\nlogic: failures = 2 checks = 40\n"
    m = run_logic.summary(out, run_logic.BENCH_SUMMARY)
    assert (m.group(1), m.group(2)) == ("2", "40")


@pytest.mark.parametrize("out", [
    "frame 1: count_t=31\n",
    "logic: failures = x checks = 40\n",
    "logic: failures = 0 checks = 40\nlogic: failures = 0 checks = 40\n",
])
def test_summary_missing_unparsed_or_twice(out):
    with pytest.raises(run_logic.LogicError):
        run_logic.summary(out, run_logic.BENCH_SUMMARY)


# ---- Whole script ----
def test_figures_printed(tmp_path, monkeypatch, capsys):
    body = '    $display("logic: failures = 3 checks = 40");\n'
    assert run_main(tmp_path, monkeypatch, body) == 0
    assert capsys.readouterr().out == "failures = 6\nreset_unknown_outputs = 0\n"


def test_failures_summed_over_chains(tmp_path, monkeypatch, capsys):
    body = '    $display("logic: failures = %0d checks = 40", N_HEADS);\n'
    assert run_main(tmp_path, monkeypatch, body) == 0
    assert capsys.readouterr().out == "failures = 5\nreset_unknown_outputs = 0\n"


def test_one_chain_without_summary_fails(tmp_path, monkeypatch, capsys):
    body = '    if (N_HEADS == 1) $display("logic: failures = 0 checks = 40");\n'
    assert run_main(tmp_path, monkeypatch, body) == 1
    assert capsys.readouterr().out == ""


def test_one_chain_without_checks_fails(tmp_path, monkeypatch, capsys):
    body = '    $display("logic: failures = 0 checks = %0d", N_HEADS == 4 ? 0 : 40);\n'
    assert run_main(tmp_path, monkeypatch, body) == 1
    assert capsys.readouterr().out == ""


def test_reset_test_without_summary_fails(tmp_path, monkeypatch, capsys):
    body = '    $display("logic: failures = 0 checks = 40");\n'
    reset = "module tb_pt_ctrl_reset;\n  initial $finish;\nendmodule\n"
    assert run_main(tmp_path, monkeypatch, body, reset) == 1
    assert capsys.readouterr().out == ""


def test_missing_summary_fails(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, '    $display("frame 1");\n') == 1
    assert capsys.readouterr().out == ""


def test_compile_error_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, "    not verilog;\n") == 1


def test_run_error_fails(tmp_path, monkeypatch):
    assert run_main(tmp_path, monkeypatch, '    $fatal(1, "no parameter file");\n') == 1


def test_fail_lines_with_zero_count_fail(tmp_path, monkeypatch):
    body = '    $display("FAIL t=1: count_t = 0");\n    $display("logic: failures = 0 checks = 4");\n'
    assert run_main(tmp_path, monkeypatch, body) == 1


def test_missing_parameter_file_fails(tmp_path):
    assert run_logic.main(["--work", str(tmp_path), "--params", str(tmp_path / "none.par")]) == 1


# ---- Ports bridged by d_cosim ----
PROBE_PORTS = ["clk", "rst_n", "start", "win_long", "range_hi", "bias_on", "tclk", "rclk",
               "ring_en", "bias_en", "range", "busy", "scan_out", "scan_en", "scan_in"]
CHAIN_PORTS = ["clk", "rst_n", "start", "win_long", "range_hi", "bias_on", "tclk0", "rclk0",
               "tclk1", "rclk1", "ring_en", "bias_en", "range", "busy", "scan_out", "scan_en",
               "scan_in"]


def module_ports(path: Path, name: str) -> list[tuple[str, str]]:
    match = re.search(rf"module\s+{name}\s*\((.*?)\);", path.read_text(), re.S)
    assert match, f"no module {name} in {path}"
    return re.findall(r"(input|output)\s+logic\s+(\w+)", match.group(1))


def cosim_ports(deck: Path, model: str) -> tuple[list[str], list[str]]:
    """The input and output nodes of the deck's d_cosim instance, without their d_ prefix."""
    text = re.sub(r"\n\+", " ", deck.read_text())
    match = re.search(rf"^adut\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+{model}\s*$", text, re.M)
    assert match, f"no d_cosim instance of {model} in {deck}"
    return tuple([node.removeprefix("d_") for node in group.split()] for group in match.groups())


@pytest.mark.parametrize("source, module, ports, deck, model", [
    ("rtl/pt_probe.sv", "pt_probe", PROBE_PORTS, "bench/probe_host.spice", "ptprobe"),
    ("bench/chain_logic.sv", "chain_logic", CHAIN_PORTS, "bench/chain.sp", "ptchain"),
])
def test_cosim_bridges_the_ports_in_module_order(source, module, ports, deck, model):
    found = module_ports(ROOT / source, module)
    assert [name for _, name in found] == ports
    inputs, outputs = cosim_ports(ROOT / deck, model)
    assert inputs == [name for way, name in found if way == "input"]
    assert outputs == [name for way, name in found if way == "output"]
