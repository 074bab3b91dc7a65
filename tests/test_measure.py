import math

import pytest

from wurx import measure

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t_up                =  8.395054e-03
offset_mv = 2.500000e-02
delay_us = 5.5734
"""


def test_figures_are_read():
    values = measure.figures(LOG, ["offset_mv", "delay_us"])
    assert values == {"t_up": 8.395054e-03, "offset_mv": 0.025, "delay_us": 5.5734}


def test_missing_figure_fails():
    with pytest.raises(measure.MeasureError, match="no figure hysteresis_mv"):
        measure.figures(LOG, ["offset_mv", "hysteresis_mv"])


@pytest.mark.parametrize("line", ["offset_mv = 2.5.0", "offset_mv = nan", "offset_mv = inf", "offset_mv = failed"])
def test_garbled_figure_fails(line):
    with pytest.raises(measure.MeasureError):
        measure.figures(LOG + line + "\n")


@pytest.mark.parametrize("line", [
    "Error: measure  t_fall  when(WHEN) : out of interval",
    " meas tran t_fall when v(out)=vexprint1 fall=1 failed!",
    "Warning from checkvalid: vector t_fall is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
])
def test_error_line_fails(line):
    with pytest.raises(measure.MeasureError):
        measure.figures(LOG + line + "\n", ["offset_mv"])


def test_empty_log_fails():
    with pytest.raises(measure.MeasureError):
        measure.figures("", ["offset_mv"])


def test_log_without_figures_fails():
    with pytest.raises(measure.MeasureError, match="no line"):
        measure.figures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


@pytest.mark.parametrize("first, second, tolerance, expected", [
    (0.20, 0.69, 0.5, True), (0.20, 0.71, 0.5, False), (0.71, 0.20, 0.5, False), (-0.3, 0.19, 0.5, True), (-0.3, 0.21, 0.5, False),
])
def test_agree_just_inside_and_past(first, second, tolerance, expected):
    assert measure.agree(first, second, tolerance) is expected


@pytest.mark.parametrize("value, expected", [(-23.4, True), (-23.2, False), (-43.3, True), (-43.5, False)])
def test_agree_fraction_just_inside_and_past(value, expected):
    assert measure.agree_fraction(value, -33.4, 0.30) is expected


@pytest.mark.parametrize("arguments", [(1.0, 1.0, -0.1), (math.nan, 1.0, 0.5), (1.0, 1.0, math.inf)])
def test_agree_refuses_bad_arguments(arguments):
    with pytest.raises(measure.MeasureError):
        measure.agree(*arguments)


@pytest.mark.parametrize("arguments", [(1.0, 0.0, 0.3), (1.0, 2.0, -0.1), (math.nan, 2.0, 0.3)])
def test_agree_fraction_refuses_bad_arguments(arguments):
    with pytest.raises(measure.MeasureError):
        measure.agree_fraction(*arguments)


def test_thermal_voltage_at_room_temperature():
    assert measure.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
