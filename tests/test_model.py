"""DATOR real-number model, on parameter files with known answers."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
UNEQUAL = CASES / "model_unequal.txt"
SWAPPED = CASES / "model_swapped.txt"
GARBLED = CASES / "model_garbled.txt"

# The unequal case's stages rise in 170 ps and fall in 133.03 ps, except that stage 5 rises in 190 ps and
# stage 6 in 150 ps. Closes take 400 ps rising and 410 ps falling, except tap 20 rising (430 ps), and the
# open delay is 250 ps.
MEAN_STAGE = (170.0 + 133.03) / 2


def hand_width(code):
    """W(c) of the unequal case, worked out from its delays rather than by walking the ring."""
    width = MEAN_STAGE * code + (150.0 if code % 2 == 0 else 141.515)
    if 6 <= code < 38 or 72 <= code < 104:
        width -= 20.0
    if code in (20, 86):
        width += 30.0
    return width


@pytest.fixture(scope="module")
def unequal():
    return model.read_parameters(UNEQUAL)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("image"))


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    print("sweeping the unequal case in Icarus")
    return model.run_model(UNEQUAL, tmp_path_factory.mktemp("model"))


# parameter file

def test_unequal_case_reads(unequal):
    assert unequal.period_ps == 9999.99
    assert unequal.stage_delay(5, "rise") == 190.0
    assert unequal.stage_delay(5, "fall") == 133.03
    assert unequal.close_delay(20, "rise") == 430.0
    assert unequal.close_delay(20, "fall") == 410.0
    assert (unequal.open_ps, unequal.clock_ps) == (250.0, 120.0)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(model.ModelError, match="model_garbled.txt:21"):
        model.read_parameters(GARBLED)
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_parameters(tmp_path / "absent.txt")


BROKEN = [
    (lambda lines: [line for line in lines if line != "stage 3 rise 170.00"], "no stage 3 rise"),
    (lambda lines: [line for line in lines if line != "close 32 fall 410.00"], "no close 32 fall"),
    (lambda lines: [line for line in lines if not line.startswith("clock")], "no clock"),
    (lambda lines: lines + ["close 7 rise 400.00"], "given twice"),
    (lambda lines: lines + ["open 250.00"], "given twice"),
    (lambda lines: lines + ["offset 10"], "unknown entry"),
    (lambda lines: lines + ["stage 33 rise 10"], "K from 0 to 32"),
    (lambda lines: lines + ["period_ps"], "expected 'period_ps VALUE'"),
    (lambda lines: [line.replace("stage 4 fall 133.03", "stage 4 fall 134.53") for line in lines], "add up to"),
    (lambda lines: [line.replace("open 250.00", "open -250") for line in lines], "positive"),
]


def write_broken(folder, change):
    broken = folder / "broken.txt"
    broken.write_text("\n".join(change(UNEQUAL.read_text().splitlines())) + "\n")
    return broken


@pytest.mark.parametrize("change, message", BROKEN)
def test_broken_entry_fails(tmp_path, change, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(write_broken(tmp_path, change))


@pytest.mark.parametrize("change, message", BROKEN)
def test_model_reader_fails_alike(tmp_path, image, change, message):
    run = subprocess.run(["vvp", "-n", str(image), f"+params={write_broken(tmp_path, change)}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


# equation

def test_widths_follow_the_hand_equation(unequal):
    widths = model.analytic_widths(unequal)
    assert widths[0] == pytest.approx(400.0 - 250.0)
    assert widths[1] == pytest.approx(133.03 + 410.0 - 250.0)
    assert widths[6] == pytest.approx(3 * 133.03 + 2 * 170.0 + 150.0 + 400.0 - 250.0)
    for code in range(model.CODES):
        assert widths[code] == pytest.approx(hand_width(code), abs=1e-6), code


def test_figures_of_the_unequal_case(unequal):
    result = model.figures(model.analytic_widths(unequal), unequal)

    # Endpoint line from 150 to 19383.92 ps; code 7 sits 8.485 + 20 ps under the line less its slope error
    endpoint_lsb = (19383.92 - 150.0) / 127
    assert result["inl_lsb"] == pytest.approx((28.485 - 7 * (MEAN_STAGE - endpoint_lsb)) / endpoint_lsb, abs=1e-6)
    assert result["inl_code"] == 7

    # Even steps 170 - 10 ps, odd steps 133.03 + 10 ps; tap 20 adds 2 x 30 to the even and takes it from the odd
    even_mean = (63 * 160.0 + 60.0) / 63
    odd_mean = (64 * 143.03 - 60.0) / 64
    assert result["odd_even_ps"] == pytest.approx((even_mean - odd_mean) / 2, abs=1e-6)
    hand_slope = np.polyfit(np.arange(128), [hand_width(code) for code in range(128)], 1)[0]
    assert result["lsb_ps"] == pytest.approx(hand_slope, abs=1e-6)
    assert result["odd_even_lsb"] == pytest.approx((even_mean - odd_mean) / 2 / hand_slope, abs=1e-6)

    # Step to code 33: stage 0 falling, tap 0 falling against tap 32 rising
    assert result["step33_ps"] == pytest.approx(143.03)
    assert result["step33_stage_ps"] == pytest.approx(133.03)
    assert result["step33_close_ps"] == pytest.approx(10.0)
    assert result["step33_rest_ps"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_rise_and_fall_change_the_answer(unequal):
    swapped = model.read_parameters(SWAPPED)
    widths = model.analytic_widths(swapped)
    assert widths[1] == pytest.approx(170.0 + 410.0 - 250.0)
    assert widths[1] != pytest.approx(model.analytic_widths(unequal)[1])

    # Even steps 133.03 - 10 ps, odd steps 170 + 10 ps, so the odd-even term turns negative
    result = model.figures(widths, swapped)
    even_mean = (63 * 123.03 + 60.0) / 63
    odd_mean = (64 * 180.0 - 60.0) / 64
    assert result["odd_even_ps"] == pytest.approx((even_mean - odd_mean) / 2, abs=1e-6)
    assert result["step33_stage_ps"] == pytest.approx(170.0)

    # Odd codes now sit above the line, worst at code 5, which also takes stage 5's slow fall
    endpoint_lsb = (widths[127] - widths[0]) / 127
    width_5 = 3 * 170.0 + 20.0 + 2 * 133.03 + 410.0 - 250.0
    assert widths[127] == pytest.approx(64 * 170.0 + 63 * 133.03 + 410.0 - 250.0)
    assert result["inl_lsb"] == pytest.approx((width_5 - 150.0 - 5 * endpoint_lsb) / endpoint_lsb, abs=1e-6)
    assert result["inl_code"] == 5


# Icarus run

def test_icarus_widths_equal_the_equation(unequal, swept):
    reference = model.analytic_widths(unequal)
    assert sorted(swept) == list(range(model.CODES))
    assert model.largest_difference(swept, reference) <= model.AGREEMENT_PS


def test_icarus_run_on_a_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="vvp exited"):
        model.run_model(GARBLED, tmp_path / "garbled")
    with pytest.raises(model.ModelError, match="vvp exited"):
        model.run_model(tmp_path / "absent.txt", tmp_path / "absent")


def test_failed_compile_fails(tmp_path):
    with pytest.raises(model.ModelError, match="iverilog failed"):
        model.run_model(UNEQUAL, tmp_path / "run", root=tmp_path)


def sweep_text(codes, end=True):
    lines = [f"width {code} {150.0 + 151.5 * code:.4f}" for code in codes]
    return "\n".join(lines + (["sweep: done, 128 codes"] if end else [])) + "\n"


def test_sweep_output_is_read_strictly():
    assert len(model.parse_sweep(sweep_text(range(128)))) == 128
    with pytest.raises(model.ModelError, match="codes \\[5\\]"):
        model.parse_sweep(sweep_text([code for code in range(128) if code != 5]))
    with pytest.raises(model.ModelError, match="before its last frame"):
        model.parse_sweep(sweep_text(range(60), end=False))
    with pytest.raises(model.ModelError, match="unknown pulse"):
        model.parse_sweep("FATAL: sweep: unknown pulse at 300.000 ns\n" + sweep_text(range(128)))
    with pytest.raises(model.ModelError, match="twice"):
        model.parse_sweep(sweep_text(list(range(128)) + [3]))
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse_sweep(sweep_text(range(128)).replace("width 9 ", "width 9 x"))
