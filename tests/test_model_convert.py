import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import convert_bench  # noqa: E402
from model_analysis import AnalysisError  # noqa: E402

OUTPUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vdd                                        1.8
top_p_min           =  -7.882300e-02 at=  3.158932e-06
top_min_v = -0.086088
supply_avg          =  1.066000e-04 from=  2.582426e-06 to=  1.458241e-05
power_uw = 119.819
Note: Simulation executed from .control section
"""


def test_deck_figures_keep_names_values_and_order():
    assert convert_bench.deck_figures(OUTPUT) == [
        ("top_p_min", "-7.882300e-02"),
        ("top_min_v", "-0.086088"),
        ("supply_avg", "1.066000e-04"),
        ("power_uw", "119.819"),
    ]


def test_deck_with_no_figure_gives_none():
    assert convert_bench.deck_figures("vdd 1.8\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_model_difference_in_either_order(order):
    model = [24, 1000, 180, 860][::order]
    transistors = [25, 1000, 177, 860][::order]
    assert convert_bench.model_difference(model, transistors) == 3


def test_model_difference_is_unsigned():
    assert convert_bench.model_difference([510], [512]) == 2
    assert convert_bench.model_difference([514], [512]) == 2


@pytest.mark.parametrize("model, transistors", [([24, 1000], [24]), ([], [])])
def test_missing_codes_raise(model, transistors):
    with pytest.raises(AnalysisError):
        convert_bench.model_difference(model, transistors)
