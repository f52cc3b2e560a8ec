"""Tests of the power-up figures on traces and files with known answers."""

import math

import numpy as np
import pytest

from tulpix import powerup
from tulpix.injector import Result
from tulpix.measure import MeasurementError

US = 1e-6
TAU = 300 * US

SCHEMATIC_CSA = """.subckt csa in out vref rst ibias vdda vssa
x1 vref in out ibias vdda vssa csa_ota
.ends
.subckt csa_ota inp inn out ibias vdda vssa
XM19 ibias vssa bias_filtered vdda sky130_fd_pr__pfet_01v8 L=15 W=0.42
.ends
"""
EXTRACTED_CSA = """.subckt csa_ota inp inn out ibias vdda vssa
X46 ibias vssa bias_filtered vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15
.ends
.subckt csa in out vref rst ibias vdda vssa
X62 ibias vssa x1_bias_filtered vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15
.ends
"""


def decay(start_level, final, stop=3000 * US):
    """A node let go at 10 us from `start_level`, settling to `final` with TAU."""
    time = np.arange(0.0, stop, 1 * US)
    values = final + (start_level - final) * np.exp(-np.clip(time - 10 * US, 0, None) / TAU)
    return time, values


@pytest.mark.parametrize("start_level", [1.56, 0.2])
def test_settle_time_of_an_exponential_from_either_side(start_level):
    time, values = decay(start_level, 0.843)
    expected = 10 * US + TAU * math.log(abs(start_level - 0.843) / 5e-3)
    assert powerup.settle_time(time, values, 0.843, 5e-3, 0.0) == \
        pytest.approx(expected, abs=1.5 * US)


def test_settle_time_counts_from_the_ramp_and_takes_the_last_excursion():
    time, values = decay(1.56, 0.843)
    values[(time > 2000 * US) & (time < 2100 * US)] += 0.02
    assert powerup.settle_time(time, values, 0.843, 5e-3, 10e-6) == \
        pytest.approx(2100 * US - 10e-6, abs=1.5 * US)


def test_settle_time_of_a_settled_trace_is_zero():
    time = np.arange(0.0, 100 * US, 1 * US)
    assert powerup.settle_time(time, np.full_like(time, 0.6), 0.6, 1e-3, 0.0) == 0.0


def test_settle_time_refuses_a_trace_that_never_settles():
    time, values = decay(1.56, 0.843, stop=1000 * US)
    with pytest.raises(MeasurementError, match="still"):
        powerup.settle_time(time, values, 0.843, 5e-3, 0.0)


@pytest.mark.parametrize("final, tolerance", [(float("nan"), 5e-3), (0.843, 0.0)])
def test_settle_time_refuses_a_bad_level_or_tolerance(final, tolerance):
    time, values = decay(1.56, 0.843)
    with pytest.raises(MeasurementError):
        powerup.settle_time(time, values, final, tolerance, 0.0)


def test_settle_time_refuses_unequal_lengths():
    time, values = decay(1.56, 0.843)
    with pytest.raises(MeasurementError):
        powerup.settle_time(time, values[:-1], 0.843, 5e-3, 0.0)


def test_filter_net_of_each_netlist():
    assert powerup.filter_net(SCHEMATIC_CSA) == "xanalog.xcsa.x1.bias_filtered"
    assert powerup.filter_net(EXTRACTED_CSA) == "xanalog.xcsa.x1_bias_filtered"


@pytest.mark.parametrize("text", [
    ".subckt csa_ota inp inn out ibias vdda vssa\n.ends\n",
    ".subckt csa in out vref rst ibias vdda vssa\nX1 in out vref vssa nfet\n.ends\n",
    ".subckt csa in out vref rst ibias vdda vssa\nx1 vref in out ibias vdda vssa csa_ota\n"
    "X2 a b x1_bias_filtered c pfet\n.ends\n",
])
def test_filter_net_refuses_a_netlist_without_one_clear_node(text):
    with pytest.raises(MeasurementError):
        powerup.filter_net(text)


def test_read_point(tmp_path):
    path = tmp_path / "op.data"
    path.write_text(" 0.000000e+00  8.4289e-01  0.000000e+00  6.0017e-01\n")
    assert powerup.read_point(path, ["filter", "out"]) == {"filter": 0.84289, "out": 0.60017}


@pytest.mark.parametrize("text", [
    "",
    " 0 8.4e-01 0 6.0e-01\n 1 8.4e-01 1 6.0e-01\n",
    " 0 8.4e-01\n",
    " 0 nan 0 6.0e-01\n",
    "Error: no such vector\n",
])
def test_read_point_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "op.data"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        powerup.read_point(path, ["filter", "out"])


def test_read_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        powerup.read_point(tmp_path / "op.data", ["filter"])


def result(step_gain, step_pump):
    return Result(gain=105e-15, package=20e-15, injector_charge=7e-15, step_gain=step_gain,
                  step_pump=step_pump)


def test_calibration_shift_of_the_package_and_the_gain():
    settled = result(0.0700, 0.0400)
    # a 1% larger gain step is a 1% smaller gain; the package ratio 2 - 0.04/0.0707
    package, gain, shift = powerup.calibration_shift(settled, result(0.0707, 0.0400))
    assert gain == pytest.approx(-100 * (1 - 1 / 1.01), rel=1e-9)
    assert package == pytest.approx(100 * ((2 - 0.04 / 0.0707) / (2 - 0.04 / 0.07) - 1),
                                    rel=1e-9)
    assert shift == pytest.approx(max(abs(package), abs(gain)), rel=1e-12)


@pytest.mark.parametrize("held", [result(0.0700, 0.0414), result(0.0707, 0.0400)])
def test_calibration_shift_takes_the_larger_change_in_either_order(held):
    package, gain, shift = powerup.calibration_shift(result(0.0700, 0.0400), held)
    assert shift == max(abs(package), abs(gain))
    assert shift > 0.5


def test_calibration_shift_has_the_sign_of_the_change():
    package, gain, _ = powerup.calibration_shift(result(0.0700, 0.0400), result(0.0700, 0.0396))
    assert package > 0 and gain == 0.0
    package, _, _ = powerup.calibration_shift(result(0.0700, 0.0396), result(0.0700, 0.0400))
    assert package < 0


def test_ramped_sources_start_from_zero_and_keep_the_rest():
    text = ("vdda_source vdda_s 0 {vdd}\nrdda vdda_s vdda 5\niref_source vdda iref 5u\n"
            "rref_source vdda iref 100meg\n* a comment\n")
    assert powerup.ramped(text, 10e-9) == [
        "vdda_source vdda_s 0 pwl(0 0 1.0000e-08 {vdd})", "rdda vdda_s vdda 5",
        "iref_source vdda iref pwl(0 0 1.0000e-08 5u)", "rref_source vdda iref 100meg",
        "* a comment"]


def test_ramped_leaves_a_shaped_source_alone_and_refuses_a_file_without_sources():
    assert powerup.ramped("vclk_source clk_s 0 pulse(0 1 1n)\nvref_source vref_s 0 0.6\n",
                          1e-9)[0] == "vclk_source clk_s 0 pulse(0 1 1n)"
    with pytest.raises(MeasurementError):
        powerup.ramped("rdda vdda_s vdda 5\ncsensor in 0 200f\n", 10e-9)


def test_supplies_ramp_every_source_of_the_channel_benches():
    lines = powerup.supplies(10e-9)
    sources = [line for line in lines
               if line and line[0] in "vi" and line.split()[0].endswith("_source")]
    assert len(sources) == 9
    assert all("pwl(0 0 1.0000e-08" in line for line in sources)
    assert "rrst vddd rst 1k" in lines and "rdda vdda_s vdda 5" in lines
