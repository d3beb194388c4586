import pytest

from reecap.codes import ideal_code
from reecap.tran import CODES_HEADER
from reecap.tran_report import ReportError, format_table, main, read_codes_table, report

INPUTS = [-0.9, 0.9, -0.64286, 0.64286, -0.38571, 0.38571, -0.12857, 0.12857]


def log_text(codes, header=CODES_HEADER):
    """A command.log as the tran bench writes it: ngspice lines, the codes table, the model's table."""
    ideal = ideal_code(INPUTS)
    difference = [code - target for code, target in zip(codes, ideal)]
    mean = sum(difference) / len(difference)
    lines = ["Circuit: tran", "Note: made up ngspice lines", header]
    lines += [f"{value:+.5f}  {code:5d}  {target:5d}  {d - mean:+9.2f}  {code + 3:5d}"
              for value, code, target, d in zip(INPUTS, codes, ideal, difference)]
    lines += ["code_err_lsb = 0.5", "input_v   transistor  model", "+0.12857           577    577"]
    return "\n".join(lines) + "\n"


def run_folder(out, corner, text):
    folder = out / "spec" / "tran" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_table_reads_codes_and_ideal():
    codes = list(ideal_code(INPUTS))
    codes[3] += 2
    rows = read_codes_table(log_text(codes))
    assert [row[1] for row in rows] == codes
    assert [row[2] for row in rows] == list(ideal_code(INPUTS))
    assert rows[3][0] == pytest.approx(0.64286)
    # mean of the difference is 0.25 LSB: the error at the high code is 1.75, elsewhere -0.25
    assert rows[3][3] == pytest.approx(1.75) and rows[0][3] == pytest.approx(-0.25)


@pytest.mark.parametrize("index", [0, 7])
def test_largest_error_found_at_either_end(index):
    codes = list(ideal_code(INPUTS))
    codes[index] -= 3
    text = "\n".join(format_table(read_codes_table(log_text(codes))))
    assert f"largest error after offset removal: 2.62 LSB, at {INPUTS[index]:+.5f} V" in text
    line = text.splitlines()[1 + index]
    assert line.split()[3] == "-3"


def test_printed_lines_carry_code_and_ideal(tmp_path):
    codes = list(ideal_code(INPUTS))
    run_folder(tmp_path, "tt", log_text(codes))
    lines, errors = report(tmp_path)
    assert errors == []
    assert lines[1].startswith("tran at tt: the eight dc inputs against the ideal code")
    assert lines[1].endswith("spec/tran/tt/command.log")
    assert [line.split()[1:3] for line in lines[3:11]] == [[str(c), str(c)] for c in codes]


def test_every_run_folder_is_printed(tmp_path, capsys):
    codes = list(ideal_code(INPUTS))
    run_folder(tmp_path, "tt", log_text(codes))
    run_folder(tmp_path, "ss_cold", log_text(codes))
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.index("tran at ss_cold") < out.index("tran at tt")


def test_no_run_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "holds no run folder" in capsys.readouterr().err


def test_missing_log_fails_but_others_print(tmp_path, capsys):
    (tmp_path / "spec" / "tran" / "ff_hot").mkdir(parents=True)
    run_folder(tmp_path, "tt", log_text(list(ideal_code(INPUTS))))
    assert main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "tran at tt" in captured.out
    assert "ff_hot/command.log is missing" in captured.err


def test_log_without_table_fails():
    with pytest.raises(ReportError, match="no codes table"):
        read_codes_table("Circuit: tran\nError: made up\n")


def test_truncated_table_fails():
    text = log_text(list(ideal_code(INPUTS)))
    lines = text.splitlines()
    cut = lines.index(CODES_HEADER) + 6
    with pytest.raises(ReportError, match="line"):
        read_codes_table("\n".join(lines[:cut]) + "\n")
    with pytest.raises(ReportError, match="5 lines, not 8"):
        read_codes_table("\n".join(lines[:cut]))


def test_garbled_line_fails():
    text = log_text(list(ideal_code(INPUTS))).replace("+0.64286", "+0.6x286")
    with pytest.raises(ReportError, match="not a line of the codes table"):
        read_codes_table(text)


def test_error_column_that_does_not_match_the_codes_fails():
    codes = list(ideal_code(INPUTS))
    text = log_text(codes)
    line = next(line for line in text.splitlines() if line.startswith("+0.64286"))
    swapped = line.replace("    +0.00", "    +2.00")
    with pytest.raises(ReportError, match="is not code - ideal - mean"):
        read_codes_table(text.replace(line, swapped))


def test_two_tables_fail():
    text = log_text(list(ideal_code(INPUTS)))
    with pytest.raises(ReportError, match="2 codes tables"):
        read_codes_table(text + text)
