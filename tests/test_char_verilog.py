import re
import shutil
import subprocess
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from char import verilog
from char.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "verilog_typ.lib"
MODELS = ROOT / "cells"

# middle entries of the case: base + 0.022 for 5x5 tables, base + 0.011 for 3x3 and the larger of rise and fall
FLOP = [
    "(posedge CLK => (Q : D)) = (0.322, 0.422);",
    "(negedge RESET_B => (Q : 1'b0)) = 0.722;",
    "(posedge CLK => (Q_N : D)) = (0.522, 0.622);",
    "(negedge RESET_B => (Q_N : 1'b1)) = 0.822;",
    "$setuphold(posedge CLK, D, 0.211, -0.039);",
    "$recrem(posedge RESET_B, posedge CLK, 0.131, 0.101);",
    "$width(posedge CLK, 0.425);",
    "$width(negedge CLK, 0.525);",
    "$width(negedge RESET_B, 0.345);",
]
HEADER = ["(SLEEP => SLEEPOUT) = (0.922, 1.122);"]


def generate(tmp_path, text=None, **options):
    liberty = CASE
    if text is not None:
        liberty = tmp_path / "case.lib"
        liberty.write_text(text)
    options.setdefault("models", MODELS)
    return verilog.write(liberty, out=tmp_path / "out", **options)


def model(tmp_path, cell):
    return tmp_path / "out" / cell / f"{cell}.v"


def specify(path):
    lines = path.read_text().splitlines()
    return [line.strip() for line in lines[lines.index("  specify") + 1:lines.index("  endspecify")]]


def swap(text, first, second):
    """Exchanges two numbers of the case, each matched whole."""
    pattern = re.compile("|".join(rf"(?<![\d.]){re.escape(value)}(?![\d])" for value in (first, second)))
    return pattern.sub(lambda match: second if match.group(0) == first else first, text)


def without_arc_tables(text, cell, names):
    head, body = text.split(f"cell ({cell})")
    return head + f"cell ({cell})" + re.sub(rf"\n\s*({names}) \(\w+\) \{{[^}}]*\}}", "", body)


# values

def test_specify_takes_the_middle_entries(tmp_path):
    written, unmodelled = generate(tmp_path)
    assert written == [model(tmp_path, "ug_dfrbp_1"), model(tmp_path, "ug_hdr_x4")]
    assert unmodelled == []
    assert specify(model(tmp_path, "ug_dfrbp_1")) == FLOP
    assert specify(model(tmp_path, "ug_hdr_x4")) == HEADER


@pytest.mark.parametrize("first, second", [("0.1610", "0.2110"), ("-0.0390", "-0.0690")])
def test_larger_limit_in_either_order(tmp_path, first, second):
    generate(tmp_path, swap(CASE.read_text(), first, second))
    assert specify(model(tmp_path, "ug_dfrbp_1")) == FLOP


@pytest.mark.parametrize("kind, sense, line", [
    ("clear", "positive_unate", "(negedge RESET_B => (Q : 1'b0)) = 0.722;"),
    ("clear", "negative_unate", "(posedge RESET_B => (Q : 1'b0)) = 0.722;"),
    ("clear", "non_unate", "(RESET_B => Q) = 0.722;"),
    ("preset", "negative_unate", "(negedge RESET_B => (Q_N : 1'b1)) = 0.822;"),
    ("preset", "positive_unate", "(posedge RESET_B => (Q_N : 1'b1)) = 0.822;"),
])
def test_asynchronous_edge_follows_the_sense(tmp_path, kind, sense, line):
    text = re.sub(rf"(timing_type : {kind};\s*timing_sense : )\w+;", rf"\g<1>{sense};", CASE.read_text())
    generate(tmp_path, text)
    assert line in specify(model(tmp_path, "ug_dfrbp_1"))


@pytest.mark.parametrize("found, lines", [
    ({"setup": (Decimal("0.2"), "")}, ["$setup(D, posedge CLK, 0.2);"]),
    ({"hold": (Decimal("0.1"), "")}, ["$hold(posedge CLK, D, 0.1);"]),
    ({"setup": (Decimal("0.2"), ""), "hold": (Decimal("0.1"), "negedge")},
     ["$setup(D, posedge CLK, 0.2);", "$hold(posedge CLK, negedge D, 0.1);"]),
    ({"recovery": (Decimal("0.3"), "posedge")}, ["$recovery(posedge D, posedge CLK, 0.3);"]),
    ({"removal": (Decimal("0.4"), "posedge")}, ["$removal(posedge D, posedge CLK, 0.4);"]),
    ({"recovery": (Decimal("0.3"), "posedge"), "removal": (Decimal("0.4"), "")},
     ["$recovery(posedge D, posedge CLK, 0.3);", "$removal(D, posedge CLK, 0.4);"]),
])
def test_unpaired_checks(found, lines):
    assert verilog.check_lines("D", "CLK", "posedge", found) == lines


@pytest.mark.parametrize("old, new, lines", [
    ("setup_rising;", "setup_falling;", ["$setup(D, negedge CLK, 0.211);", "$hold(posedge CLK, D, -0.039);"]),
    ("hold_rising;", "hold_falling;", ["$setup(D, posedge CLK, 0.211);", "$hold(negedge CLK, D, -0.039);"]),
    ("fall_constraint (constraint_3x3) {\n          values (\"0.2000", "fall_constraint_unread (constraint_3x3) {\n"
     "          values (\"0.2000", ["$setup(posedge D, posedge CLK, 0.161);", "$hold(posedge CLK, D, -0.039);"]),
])
def test_checks_follow_the_clock_and_data_edges(tmp_path, old, new, lines):
    text = CASE.read_text()
    assert text.count(old) == 1
    generate(tmp_path, text.replace(old, new))
    assert specify(model(tmp_path, "ug_dfrbp_1"))[4:6] == lines


def test_asynchronous_arc_with_both_edges_is_a_plain_path():
    delays = {"rise": Decimal("0.1"), "fall": Decimal("0.2")}
    assert verilog.path("clear", "positive_unate", "R", "Q", delays, None, "case") == "(R => Q) = (0.1, 0.2);"


TWO_STAGES = """cell (case) {
  pin (D) { direction : input; }
  ff (IQ1, IQ1N) { clocked_on : "CLK"; next_state : "%s"; }
  ff (IQ2, IQ2N) { clocked_on : "CLK"; next_state : "%s"; }
}"""


@pytest.mark.parametrize("first, second, function, source", [
    ("D", "IQ1", "IQ2", "D"),
    ("D", "IQ1N", "IQ2", "D"),
    ("1", "IQ1", "IQ2", "1'b1"),
    ("1", "IQ1", "IQ2N", "1'b0"),
    ("1", "IQ1", "!IQ2", "1'b0"),
    ("!1", "IQ1N", "IQ2", "1'b1"),
    ("0", "IQ1", "IQ2", "1'b0"),
])
def test_data_source_through_two_stages(first, second, function, source):
    cell = parse_liberty(TWO_STAGES % (first, second))
    assert verilog.data_source(cell, {"D"}, function, "case") == source


@pytest.mark.parametrize("first, second, message", [
    ("IQ2", "IQ1", "no input or constant feeds"),
    ("D & CLK", "IQ1", "D & CLK is not a single pin"),
    ("E", "IQ1", "no input or constant feeds"),
])
def test_data_source_that_cannot_be_named_fails(first, second, message):
    cell = parse_liberty(TWO_STAGES % (first, second))
    with pytest.raises(VerilogError, match=message):
        verilog.data_source(cell, {"D"}, "IQ2", "case")


@pytest.mark.parametrize("unit, value", [("1ps", "0.000322"), ("100ps", "0.0322"), ("1ns", "0.322"), ("1us", "322")])
def test_time_unit_is_turned_into_ns(tmp_path, unit, value):
    generate(tmp_path, CASE.read_text().replace('time_unit : "1ns"', f'time_unit : "{unit}"'))
    assert specify(model(tmp_path, "ug_dfrbp_1"))[0].startswith(f"(posedge CLK => (Q : D)) = ({value}, ")


@pytest.mark.parametrize("line", ['time_unit : "1000ps";', 'time_unit : "1fs";', ""])
def test_time_unit_out_of_range_or_missing_fails(tmp_path, line):
    with pytest.raises(VerilogError, match="time_unit"):
        generate(tmp_path, CASE.read_text().replace('time_unit : "1ns";', line))


def table_entry(index, values):
    templates = {"t": parse_liberty(f'lu_table_template (t) {{ index_1 ("{index}"); }}')}
    table = parse_liberty(f"cell_rise (t) {{ values ({values}); }}")
    return verilog.entry(table, templates, Decimal(1), "case")


@pytest.mark.parametrize("count, chosen", [(1, "1"), (2, "1"), (3, "2"), (4, "2"), (5, "3")])
def test_middle_or_lower_middle_entry(count, chosen):
    index = ", ".join(str(number) for number in range(1, count + 1))
    assert table_entry(index, f'"{index}"') == Decimal(chosen)


def test_scalar_table():
    table = parse_liberty('cell_rise (scalar) { values ("0.25"); }')
    assert verilog.entry(table, {}, Decimal(1), "case") == Decimal("0.25")


@pytest.mark.parametrize("values, message", [
    ('"1, 2, 3, 4"', r"values are 1x4, the index 1x3"),
    ('"1, 2"', r"values are 1x2, the index 1x3"),
    ('"1, 2, 3", "4, 5, 6"', r"values are 2x3, the index 1x3"),
    ('"1, 2, x"', r"values are not all numbers"),
    ('"1, 2, NaN"', r"not all finite"),
    ('"1, 2, "', r"values are not all numbers"),
])
def test_garbled_table_fails(values, message):
    with pytest.raises(VerilogError, match=message):
        table_entry("1, 2, 3", values)


# generated file

def test_first_line_names_generator_and_liberty(tmp_path):
    generate(tmp_path)
    template = MODELS / "ug_dfrbp_1" / "ug_dfrbp_1.v.in"
    lines = model(tmp_path, "ug_dfrbp_1").read_text().splitlines()
    assert lines[0] == (f"// generated by char/verilog.py from {CASE.as_posix()}, do not edit: "
                        f"change {template.as_posix()} and run it again")
    assert lines[1] == "`timescale 1ns / 1ps"


def functional_body(text):
    """A model less its generated line, timescale and specify block."""
    lines = text.splitlines()
    if lines[0].startswith("// generated by char/verilog.py from "):
        lines = lines[1:]
    assert lines[:2] == ["`timescale 1ns / 1ps", ""]
    lines = lines[2:]
    if "  specify" in lines:
        start = lines.index("  specify") - 2
        assert lines[start:start + 2] == ["", "  // ns, the middle entry of each table"]
        lines = lines[:start] + lines[lines.index("  endspecify") + 1:]
    return lines


@pytest.mark.parametrize("cell", ["ug_dfrbp_1", "ug_hdr_x4"])
def test_functional_body_is_the_template(tmp_path, cell):
    generate(tmp_path)
    template = (MODELS / cell / f"{cell}.v.in").read_text().splitlines()
    assert functional_body(model(tmp_path, cell).read_text()) == template


def library_cells():
    with open(ROOT / "signoff" / "ughvsync.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


@pytest.mark.parametrize("cell", library_cells())
def test_committed_model_matches_its_template(cell):
    template = MODELS / cell / f"{cell}.v.in"
    committed = MODELS / cell / f"{cell}.v"
    assert template.is_file() and committed.is_file()
    assert functional_body(committed.read_text()) == template.read_text().splitlines()


def test_simulated_delays(tmp_path):
    """Icarus with specify paths on: each output moves by its own rise or fall delay."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    generate(tmp_path)
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
  reg CLK = 0, D = 1, RESET_B = 1, SLEEP = 0;
  wire Q, Q_N, SLEEPOUT;
  ug_dfrbp_1 flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
  ug_hdr_x4 header (.SLEEP(SLEEP), .SLEEPOUT(SLEEPOUT));
  always @(Q) $display("Q %b %0.3f", Q, $realtime);
  always @(Q_N) $display("Q_N %b %0.3f", Q_N, $realtime);
  always @(SLEEPOUT) $display("SLEEPOUT %b %0.3f", SLEEPOUT, $realtime);
  initial begin
    #10 CLK = 1;
    #10 RESET_B = 0;
    #10 SLEEP = 1;
    #10 SLEEP = 0;
    #10 $finish;
  end
endmodule
""")
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(compiled), str(bench), str(model(tmp_path, "ug_dfrbp_1")),
                    str(model(tmp_path, "ug_hdr_x4"))], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    events = [line.split() for line in result.stdout.splitlines() if line.startswith(("Q", "SLEEPOUT"))]
    late = [(name, level, time) for name, level, time in events if float(time) > 5]
    assert late == [
        ("Q", "1", "10.322"), ("Q_N", "0", "10.622"),
        ("Q", "0", "20.722"), ("Q_N", "1", "20.822"),
        ("SLEEPOUT", "1", "30.922"), ("SLEEPOUT", "0", "41.122"),
    ]


def test_yosys_reads_the_models(tmp_path):
    assert shutil.which("yosys"), "yosys is not installed"
    generate(tmp_path)
    for cell in ("ug_dfrbp_1", "ug_hdr_x4"):
        result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {model(tmp_path, cell)}"],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


# failures

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="none.lib: cannot be read"):
        verilog.write(tmp_path / "none.lib", out=tmp_path / "out", models=MODELS)


def test_truncated_liberty_fails(tmp_path):
    text = CASE.read_text()
    with pytest.raises(VerilogError, match="liberty-parser refused it"):
        generate(tmp_path, text[:len(text)//2])


def test_delay_arc_with_no_table_fails_and_writes_nothing(tmp_path):
    text = without_arc_tables(CASE.read_text(), "ug_hdr_x4", "cell_rise|cell_fall")
    assert "SLEEP" in text and text.count("cell_rise") == 3
    with pytest.raises(VerilogError, match="ug_hdr_x4/SLEEPOUT combinational arc from SLEEP: "
                                           "no cell_rise or cell_fall table"):
        generate(tmp_path, text)
    assert not (tmp_path / "out").exists()


def test_constraint_arc_with_no_table_fails(tmp_path):
    head, tail = CASE.read_text().split("timing_type : setup_rising;")
    tail = re.sub(r"\n\s*(rise|fall)_constraint \(\w+\) \{[^}]*\}", "", tail, count=2)
    with pytest.raises(VerilogError, match="ug_dfrbp_1/D setup_rising arc from CLK: "
                                           "no rise_constraint or fall_constraint table"):
        generate(tmp_path, head + "timing_type : setup_rising;" + tail)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : combinational;", "timing_type : three_state_enable;", "three_state_enable is not supported"),
    ("timing_type : combinational;", 'timing_type : combinational;\n        when : "SLEEP";', "conditional arcs"),
    ('"0.9200, 0.9210, 0.9220', '"0.9200, 0.9210, -0.9220', "a negative delay"),
    ('related_pin : "SLEEP";', "", "no related_pin"),
    ('function : "IQ";', 'function : "IQ & D";', "IQ & D is not a single pin"),
    ("min_pulse_width_low : 0.345;", 'min_pulse_width_low : "0.3, 0.4";', "min_pulse_width_low is not one number"),
    ("min_pulse_width_low : 0.345;", "min_pulse_width_low : short;", "min_pulse_width_low are not all numbers"),
    ("timing_type : removal_rising;", "timing_type : recovery_rising;", "a second recovery_rising arc from CLK"),
])
def test_arcs_that_cannot_be_written_fail(tmp_path, old, new, message):
    text = CASE.read_text()
    assert text.count(old) == 1
    with pytest.raises(VerilogError, match=message):
        generate(tmp_path, text.replace(old, new))


def test_cells_outside_the_liberty_or_with_no_template_fail(tmp_path):
    with pytest.raises(VerilogError, match="no cell ug_none"):
        generate(tmp_path, cells=["ug_dfrbp_1", "ug_none"])
    text = CASE.read_text().replace("cell (ug_hdr_x4)", "cell (ug_unmodelled)")
    with pytest.raises(VerilogError, match="no template .*ug_unmodelled.v.in"):
        generate(tmp_path, text, cells=["ug_unmodelled"])


def test_cell_with_no_template_is_listed_and_not_written(tmp_path):
    text = CASE.read_text().replace("cell (ug_hdr_x4)", "cell (ug_unmodelled)")
    written, unmodelled = generate(tmp_path, text)
    assert written == [model(tmp_path, "ug_dfrbp_1")]
    assert unmodelled == ["ug_unmodelled"]


@pytest.mark.parametrize("source, message", [
    ("`timescale 1ns / 1ps\nmodule ug_hdr_x4 (SLEEP, SLEEPOUT);\nendmodule\n", "holds `timescale"),
    ("module ug_hdr_x4 (SLEEP, SLEEPOUT);\n  specify\n  endspecify\nendmodule\n", "holds specify"),
    ("module ug_hdr_x4 (SLEEP, SLEEPOUT);\nendmodule\n// after\n", "endmodule on its last line"),
    ("module ug_other (SLEEP, SLEEPOUT);\nendmodule\n", "must hold module ug_hdr_x4"),
])
def test_bad_template_fails(tmp_path, source, message):
    models = tmp_path / "models"
    (models / "ug_hdr_x4").mkdir(parents=True)
    (models / "ug_hdr_x4" / "ug_hdr_x4.v.in").write_text(source)
    with pytest.raises(VerilogError, match=message):
        generate(tmp_path, cells=["ug_hdr_x4"], models=models)


def test_command_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert verilog.main([str(tmp_path / "none.lib"), "--out", str(tmp_path / "out")]) == 1
    assert "char.verilog: " in capsys.readouterr().err
    assert not (tmp_path / "out").exists()

    assert verilog.main([str(CASE), "--cells", "ug_hdr_x4", "--out", str(tmp_path / "out")]) == 0
    assert capsys.readouterr().out.split() == [str(model(tmp_path, "ug_hdr_x4"))]
    assert specify(model(tmp_path, "ug_hdr_x4")) == HEADER
