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


# ----------------------------------------------------------------------------
# Calibrations on tabulated currents
# ----------------------------------------------------------------------------

NANO = 1e-9
LINEAR_COARSE = [16 * NANO * code for code in range(128)]
LINEAR_FINE = [0.5 * NANO * (code - 8) for code in range(128)]


def linear_answer(target):
    """Codes for a linear chain, 16 nA a coarse code and 0.5 nA a fine code,
    by hand: the last coarse code below the target with the fine code at 8,
    then the nearest fine code."""
    coarse = max([code for code in range(128) if 16 * NANO * code < target], default=0)
    fine = min(127, max(0, round((target - 16 * NANO * coarse) / (0.5 * NANO) + 8)))
    return coarse, fine, int(coarse in (0, 127) or fine in (0, 127))


def test_linear_table_known_answer(tmp_path):
    # 100.3 nA is 4.3 nA above coarse 6, so 8.6 fine codes above the hold
    found = logic.rtl_calibrations(tmp_path, [LINEAR_COARSE], [LINEAR_FINE], 100.3 * NANO, 100.3 * NANO)
    assert found == [(6, 17, 0)]


def test_each_window_takes_its_own_threshold(tmp_path):
    found = logic.rtl_calibrations(tmp_path, [LINEAR_COARSE] * 2, [LINEAR_FINE] * 2,
                                   [100.3 * NANO, 113.0 * NANO], [101.3 * NANO, 100.3 * NANO])
    assert found == [(6, 19, 0), (7, 0, 1)]


def test_tables_differ_by_offset(tmp_path):
    shifted = [current + 3 * NANO for current in LINEAR_COARSE]
    found = logic.rtl_calibrations(tmp_path, [LINEAR_COARSE, shifted], [LINEAR_FINE] * 2, 100.3 * NANO,
                                   100.3 * NANO)
    assert found == [(6, 17, 0), (6, 11, 0)]


def test_many_offsets_in_one_run(tmp_path):
    targets = [(-5 + 2100 * index / 800 + 0.013) * NANO for index in range(801)]
    found = logic.rtl_calibrations(tmp_path, [LINEAR_COARSE] * 801, [LINEAR_FINE] * 801, targets, targets)
    assert found == [linear_answer(target) for target in targets]
    assert found[0] == (0, 0, 1) and found[-1] == (127, 127, 1)


@pytest.mark.parametrize("coarse, fine", [
    ([LINEAR_COARSE[:127]], [LINEAR_FINE]),
    ([LINEAR_COARSE], [LINEAR_FINE + [0.0]]),
    ([LINEAR_COARSE], [LINEAR_FINE[:64] + [float("nan")] + LINEAR_FINE[65:]]),
    ([LINEAR_COARSE] * 2, [LINEAR_FINE]),
    ([], []),
])
def test_missing_or_garbled_table_fails(tmp_path, coarse, fine):
    with pytest.raises(logic.LogicError):
        logic.rtl_calibrations(tmp_path, coarse, fine, 100.3 * NANO, 100.3 * NANO)


def test_threshold_list_of_the_wrong_length_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="threshold_fine"):
        logic.rtl_calibrations(tmp_path, [LINEAR_COARSE] * 2, [LINEAR_FINE] * 2, 100.3 * NANO, [100.3 * NANO])


def table_run(tmp_path, text):
    tables = tmp_path / "tables.txt"
    tables.write_text(text)
    sources = [logic.DESIGN, logic.BENCH / "table_readout.sv"]
    return logic.simulate("table_readout", sources, tmp_path, [logic.RTL_FOLDER], arguments=[f"+tables={tables}"])


def test_garbled_table_file_stops_the_bench(tmp_path):
    lines = logic.table_lines([LINEAR_COARSE], [LINEAR_FINE], 100.3 * NANO, 100.3 * NANO)
    assert logic.read_calibrations(table_run(tmp_path, "\n".join(lines) + "\n"), 1) == [(6, 17, 0)]
    values = lines[1].split()
    for text in ("2\n" + lines[1] + "\n",
                 "1\n" + " ".join(values[:-1]) + "\n",
                 "1\n" + " ".join(values[:40] + ["many"] + values[41:]) + "\n",
                 "1\n" + lines[1] + " 1.0\n",
                 ""):
        with pytest.raises(logic.LogicError, match="vvp failed"):
            table_run(tmp_path, text)


def test_missing_table_file_stops_the_bench(tmp_path):
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate("table_readout", [logic.DESIGN, logic.BENCH / "table_readout.sv"], tmp_path,
                       [logic.RTL_FOLDER], arguments=[f"+tables={tmp_path / 'none.txt'}"])


def test_calibration_lines_missing_or_out_of_order_fail():
    with pytest.raises(logic.LogicError):
        logic.read_calibrations("calibration 0 6 17 0\ncalibrations = 2\n", 2)
    with pytest.raises(logic.LogicError):
        logic.read_calibrations("calibration 1 6 17 0\ncalibration 0 6 17 0\ncalibrations = 2\n", 2)
    with pytest.raises(logic.LogicError):
        logic.read_calibrations("calibration 0 6 17 0\n", 1)
