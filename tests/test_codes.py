import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = "temperature_c,ctrl,sel,mv"


# MODEL
# Same model as test_trim.py: ctrl 13, sel 19, residual -0.953125 mV at 250 mV.
def vbuf(temperature, ctrl, sel):
    vcore = 360.0 + 1.5 * ctrl + 0.1 * (ctrl - 13.3) * (temperature - 25.0)
    return vcore * (65 + sel) / 128


def model_lines(skip=()):
    lines = []
    for temperature in (25, 65):
        for ctrl in range(32):
            for sel in range(64):
                if (temperature, ctrl, sel) not in skip:
                    lines.append(f"{temperature},{ctrl},{sel},{vbuf(temperature, ctrl, sel):.6f}")
    return lines


def write(path, lines, header=HEADER, newline="\n"):
    path.write_text(newline.join([header] + lines) + newline, encoding="utf-8")
    return path


def codes(csv_path, *extra):
    return subprocess.run(
        [sys.executable, "-m", "terpico.codes", "--csv", str(csv_path), *extra],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def assert_fails(run, *words):
    assert run.returncode != 0
    assert run.stdout == ""
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1, run.stderr
    for word in words:
        assert word in lines[0], lines[0]


# KNOWN ANSWERS
def test_model_answer(tmp_path):
    run = codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "250")
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    assert run.stdout.splitlines() == [
        "ctrl_code = 13",
        "sel_code = 19",
        "residual_mv = -0.953",
        "tc_mv = -0.909",
    ]


def test_default_target_is_250(tmp_path):
    path = write(tmp_path / "sweep.csv", model_lines())
    assert codes(path).stdout == codes(path, "--target-mv", "250").stdout


def test_other_target(tmp_path):
    run = codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "200")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:3] == ["ctrl_code = 13", "sel_code = 2", "residual_mv = -1.355"]


def test_swapped_temperature_column(tmp_path):
    lines = []
    for line in model_lines():
        temperature, rest = line.split(",", 1)
        lines.append(f"{90 - int(temperature)},{rest}")
    run = codes(write(tmp_path / "swapped.csv", lines))
    assert run.stdout.splitlines() == [
        "ctrl_code = 13",
        "sel_code = 20",
        "residual_mv = 1.215",
        "tc_mv = 0.909",
    ]


def test_layout_variants_are_read(tmp_path):
    lines = list(reversed(model_lines()))
    lines.insert(5, "")
    lines[10] = " " + lines[10].replace(",", " , ")
    path = tmp_path / "variants.csv"
    path.write_bytes(("\ufeff" + "\r\n".join([HEADER.upper()] + lines) + "\r\n\r\n").encode("utf-8"))
    run = codes(path)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:2] == ["ctrl_code = 13", "sel_code = 19"]


def test_ctrl_tie_through_csv(tmp_path):
    # Codes 13 and 18 both drift 0.5 mV, 18 is nearer 16
    lines = []
    for ctrl in range(32):
        drift = {13: 0.5, 18: -0.5}.get(ctrl, 3.0 + ctrl)
        lines += [f"25,{ctrl},32,284.5", f"65,{ctrl},32,{284.5 + drift:.1f}"]
    lines += [f"25,18,{sel},{250 + 3.0 * (sel - 21) + 1.5:.1f}" for sel in range(64) if sel != 32]
    run = codes(write(tmp_path / "tie.csv", lines))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:3] == ["ctrl_code = 18", "sel_code = 20", "residual_mv = -1.500"]


# GARBLED FILES
@pytest.mark.parametrize("name, words", [
    ("header_wrong.csv", ["line 1", "header"]),
    ("header_missing.csv", ["line 1", "header"]),
    ("header_order.csv", ["line 1", "header"]),
    ("header_only.csv", ["no readings"]),
    ("empty.csv", ["empty"]),
    ("field_non_numeric.csv", ["line 3", "mv"]),
    ("field_nan.csv", ["line 2", "not finite"]),
    ("ctrl_non_integer.csv", ["line 3", "ctrl"]),
    ("fields_short.csv", ["line 2", "3 fields"]),
    ("fields_long.csv", ["line 2", "5 fields"]),
    ("ctrl_out_of_range.csv", ["ctrl code 32"]),
    ("ctrl_negative.csv", ["ctrl code -1"]),
    ("sel_out_of_range.csv", ["sel code 64"]),
    ("temperature_other.csv", ["temperature 45"]),
    ("duplicate_conflict.csv", ["twice"]),
])
def test_garbled_file(name, words):
    assert_fails(codes(CASES / name), name, *words)


def test_missing_file(tmp_path):
    assert_fails(codes(tmp_path / "absent.csv"), "cannot read")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.csv"
    path.write_bytes(b"\xff\xfe\x00\x01garbage\x00")
    assert_fails(codes(path))


def test_bad_target(tmp_path):
    assert_fails(codes(write(tmp_path / "sweep.csv", model_lines()), "--target-mv", "nan"), "target")


def test_bad_row_in_full_table(tmp_path):
    lines = model_lines()
    lines[100] = lines[100].replace(",", ";")
    assert_fails(codes(write(tmp_path / "sweep.csv", lines)), "line 102", "1 fields")


# INCOMPLETE FILES
@pytest.mark.parametrize("temperature", [25, 65])
@pytest.mark.parametrize("ctrl", [0, 13, 31])
def test_missing_ctrl_reading(tmp_path, temperature, ctrl):
    path = write(tmp_path / "sweep.csv", model_lines(skip={(temperature, ctrl, 32)}))
    assert_fails(codes(path), f"no reading at {temperature} C for ctrl {ctrl} ")


@pytest.mark.parametrize("sel", [19, 20])
def test_missing_sel_reading(tmp_path, sel):
    path = write(tmp_path / "sweep.csv", model_lines(skip={(25, 13, sel)}))
    assert_fails(codes(path), f"ctrl 13, sel {sel}, which the sel search needs")


def test_missing_unneeded_sel_reading_is_fine(tmp_path):
    skip = {(25, 13, sel) for sel in (0, 5, 40, 63)} | {(65, 13, sel) for sel in range(64) if sel != 32}
    run = codes(write(tmp_path / "sweep.csv", model_lines(skip=skip)))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[:2] == ["ctrl_code = 13", "sel_code = 19"]
