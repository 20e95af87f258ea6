import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))
import synth  # noqa: E402

PLANTED = """
module planted (input logic clk, input logic rst_n, input logic enable, input logic d,
                output logic falling, output logic held);
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) falling <= 1'b0;
    else        falling <= d;

  always_latch
    if (enable) held = d;
endmodule
"""


def test_the_logic_maps_to_the_kit_cells_alone(tmp_path, capsys):
    result = synth.synthesise(tmp_path / "addax_logic")
    with capsys.disabled():
        print(f"\nsynthesis of {synth.TOP}: cells = {result['cells']}, flops = {result['flops']}")
    assert result["problems"] == []
    assert result["flops"] > 0
    assert result["cells"] > result["flops"]
    assert all(name in synth.liberty_cells(synth.liberty_path())[0] for name in result["by_type"])


def test_a_falling_edge_flop_and_a_latch_are_reported(tmp_path):
    source = tmp_path / "planted.sv"
    source.write_text(PLANTED)
    result = synth.synthesise(tmp_path / "planted", sources=[source], top="planted")
    found = " ".join(result["problems"])
    assert "falling-edge flops" in found
    assert "latches" in found


def test_a_missing_liberty_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        synth.synthesise(tmp_path / "run")
    except synth.SynthesisError as error:
        assert "liberty" in str(error)
    else:
        raise AssertionError("synthesis ran without a liberty file")


def test_a_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    try:
        synth.synthesise(tmp_path / "run")
    except synth.SynthesisError as error:
        assert "yosys" in str(error)
    else:
        raise AssertionError("synthesis ran without yosys")


def test_an_unparsed_report_fails(tmp_path):
    report = tmp_path / "stat.json"
    for text in ("stat printed nothing useful\n", '{"modules": {}}'):
        report.write_text(text)
        try:
            synth.cell_counts(report, synth.TOP)
        except synth.SynthesisError:
            continue
        raise AssertionError(f"a report reading {text!r} was accepted")
