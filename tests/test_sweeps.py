import pytest

from measure.sweeps import parse_run


def test_plain_figures():
    figures, problems = parse_run("pd tt temp=85: i_vdda_ua=0.0129, i_vddd_ua=3.12\nrow pd_current, met\n", "pd")
    assert problems == []
    assert figures == {"i_vdda_ua": [0.0129], "i_vddd_ua": [3.12]}


def test_mismatch_spread_keeps_order():
    figures, problems = parse_run("offset tt mismatch: vos_mv=-3.44..4.01(sigma 1.93), vocm_error_mv=-103.6..78.4(sigma 56.2)\n",
                                  "offset")
    assert problems == []
    assert figures["vos_mv"] == [-3.44, 4.01, 1.93]
    assert figures["vocm_error_mv"] == [-103.6, 78.4, 56.2]


def test_other_bench_is_ignored():
    figures, problems = parse_run("wake tt: t_wake_ns=115\n", "pd")
    assert figures == {}
    assert problems == ["no figures of pd"]


def test_garbled_value_is_a_problem():
    figures, problems = parse_run("pd tt: i_vdda_ua=nan-ish, i_vddd_ua=1\n", "pd")
    assert problems == ["i_vdda_ua=nan-ish"]
    assert figures == {"i_vddd_ua": [1.0]}


@pytest.mark.parametrize("text", ["", "garbage\n"])
def test_missing_output_is_a_problem(text):
    assert parse_run(text, "pd")[1] == ["no figures of pd"]
