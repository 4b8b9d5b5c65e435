# ============================================================================
# test_logic.py
# Counts and runs of the logic bench
# ============================================================================

from pathlib import Path

import pytest

from rembric import logic

CASES = Path(__file__).resolve().parent / "cases"

# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------


def test_counts_known_answer():
    text = "calibrations and measurements = 40\nfailures = 3\nchecks = 1207\n"
    assert logic.counts(text, ["failures", "checks"]) == {"failures": 3, "checks": 1207}


def test_missing_count_fails():
    with pytest.raises(logic.LogicError):
        logic.counts("checks = 1207\n", ["failures", "checks"])


@pytest.mark.parametrize("value", ["3.0", "x", "-1", "", "3 of 7"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.LogicError):
        logic.counts(f"failures = {value}\nchecks = 1207\n", ["failures", "checks"])


def test_count_printed_twice_fails():
    # A bench that restarts prints its counts again, and neither is taken.
    with pytest.raises(logic.LogicError):
        logic.counts("failures = 0\nchecks = 10\nfailures = 4\nchecks = 20\n", ["failures", "checks"])


def test_nothing_checked_fails():
    with pytest.raises(logic.LogicError):
        logic.counts("failures = 0\nchecks = 0\n", ["failures", "checks"])
    with pytest.raises(logic.LogicError):
        logic.counts("unknown_outputs = 0\nreset_samples = 0\n", ["unknown_outputs", "reset_samples"])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------


def test_clean_run_is_read(tmp_path):
    text = logic.simulate("logic_pass", [CASES / "logic_pass.sv"], tmp_path)
    assert logic.counts(text, ["failures", "checks"]) == {"failures": 0, "checks": 12}


def test_stop_after_the_counts_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate("logic_fatal", [CASES / "logic_fatal.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate("logic_broken", [CASES / "logic_broken.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.simulate("logic_pass", [CASES / "logic_pass.sv", CASES / "no_such_file.sv"], tmp_path)


def test_include_folder_and_defines_reach_the_compiler(tmp_path):
    folder = tmp_path / "headers"
    folder.mkdir()
    (folder / "count.svh").write_text("localparam int COUNT = 12;\n")
    source = tmp_path / "logic_include.sv"
    source.write_text('module logic_include;\n  `include "count.svh"\n  initial begin\n'
                      '    $display("failures = %0d", `FAILED);\n    $display("checks = %0d", COUNT);\n'
                      '  end\nendmodule\n')
    text = logic.simulate("logic_include", [source], tmp_path, include=[folder], defines=["FAILED=4"], label="run")
    assert logic.counts(text, ["failures", "checks"]) == {"failures": 4, "checks": 12}
    assert (tmp_path / "run.log").is_file()


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def test_registers_known_answer():
    text = ("  sky130_fd_sc_hd__dfrtp_1 _512_ (\n    .CLK(clk),\n"
            "  sky130_fd_sc_hd__dfstp_2 _513_ (\n"
            "  sky130_fd_sc_hd__dfrtn_1 _514_ (\n"
            "  sky130_fd_sc_hd__nand2_1 _515_ (\n"
            "  sky130_fd_sc_hd__mux2_1 _516_ (\n")
    assert logic.registers(text) == 3


def test_synthesis_without_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(logic.LogicError, match="FLOW_HOME"):
        logic.synthesise(tmp_path)


def test_cell_models_without_the_kit_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.LogicError, match="PDK_ROOT"):
        logic.cell_models()


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

BENCH_LOG = ("failures = 2\nchecks = 100\ncalibration_cycles = 196\ngain_trim_cycles = 84\n"
             "recovered_fine_decisions = 40\n")
RTL_LOG = "unknown_outputs = 0\nreset_samples = 50\nfailures = 1\nchecks = 10\n"
GATES_LOG = "unknown_outputs = 7\nreset_samples = 50\nfailures = 0\nchecks = 10\n"


def fake_runs(monkeypatch, tmp_path, logs, netlist_text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    netlist = tmp_path / "netlist.v"
    netlist.write_text(netlist_text)
    found = iter(logs)
    monkeypatch.setattr(logic, "simulate", lambda *arguments, **options: next(found))
    monkeypatch.setattr(logic, "synthesise", lambda folder: netlist)


def test_main_adds_the_rtl_and_gate_runs(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, tmp_path, [BENCH_LOG, RTL_LOG, GATES_LOG], "  sky130_fd_sc_hd__dfrtp_1 _1_ (\n")
    assert logic.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["failures"] == "3"
    assert figures["unknown_outputs"] == "7"
    assert (figures["unknown_outputs_rtl"], figures["unknown_outputs_gates"]) == ("0", "7")
    assert (figures["calibration_cycles"], figures["gain_trim_cycles"]) == ("196", "84")
    assert figures["netlist_registers"] == "1"


def test_unknowns_of_the_rtl_alone_are_counted(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, tmp_path, [BENCH_LOG, GATES_LOG, RTL_LOG], "  sky130_fd_sc_hd__dfrtp_1 _1_ (\n")
    assert logic.main() == 0
    assert "unknown_outputs = 7\n" in capsys.readouterr().out


def test_netlist_without_registers_fails(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, tmp_path, [BENCH_LOG, RTL_LOG, GATES_LOG], "  sky130_fd_sc_hd__nand2_1 _1_ (\n")
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_main_fails_on_a_stop(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = iter([BENCH_LOG])
    original = logic.simulate

    def simulate(top, sources, folder, *arguments, **options):
        for text in runs:
            return text
        return original("logic_fatal", [CASES / "logic_fatal.sv"], folder)

    monkeypatch.setattr(logic, "simulate", simulate)
    assert logic.main() == 1
    assert "failures" not in capsys.readouterr().out
