import pytest

from measure.model_params import NAMES, instance_line, read_params, write_params
from measure.waves import MeasureError

TYPICAL = {"a0": 2000, "vos": -2e-6, "gm": 1.2e-3, "fp2": 1e9, "cin": 3e-13, "cout": 4e-13, "islew": 9e-5,
           "swing": 0.3, "soft": 0.03, "tau_wake": 1.5e-8}


def test_round_trip(tmp_path):
    path = tmp_path / "bitco_ota.params"
    write_params(path, TYPICAL, "fit at tt")
    assert read_params(path) == pytest.approx(TYPICAL, rel=1e-6)
    assert path.read_text().startswith("# fit at tt\n")


def test_instance_line_names_every_parameter():
    text = instance_line("namp", ["a", "b", "c", "d", "vcm", "pd"], "amp", TYPICAL)
    assert text.splitlines()[1] == "namp a b c d vcm pd amp"
    assert "gm=0.0012" in text and "tau_wake=1.5e-08" in text
    assert all(f"{name}=" in text for name in NAMES)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gm = 0.0012\n", ""),
    lambda text: text + "gm = 0.0013\n",
    lambda text: text.replace("gm = 0.0012", "gm = 1.2 mS"),
    lambda text: text.replace("gm = 0.0012", "gm = -0.0012"),
    lambda text: text + "gain = 3\n",
    lambda text: text.replace("gm = 0.0012", "gm 0.0012"),
    lambda text: text.replace("vos = -2e-06", "vos = nan"),
])
def test_garbled_file_fails(tmp_path, change):
    path = tmp_path / "bitco_ota.params"
    write_params(path, TYPICAL, "fit")
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError):
        read_params(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_params(tmp_path / "absent.params")


def test_offset_may_be_negative_and_others_may_not(tmp_path):
    path = tmp_path / "bitco_ota.params"
    write_params(path, TYPICAL, "fit")
    assert read_params(path)["vos"] == pytest.approx(-2e-6)
    path.write_text(path.read_text().replace("a0 = 2000", "a0 = -2000"))
    with pytest.raises(MeasureError):
        read_params(path)


def test_amp_subckt_has_bitco_amp_ports_around_the_model():
    from measure.model_params import amp_subckt
    lines = amp_subckt(TYPICAL).splitlines()
    assert lines[0] == ".subckt bitco_amp vdda vss iref vcm ginp ginn outp outn cmsp cmsn pd"
    assert lines[2] == "namp ginp ginn outp outn vcm pd bitco_ota_model"
    assert lines[-1] == ".ends bitco_amp"
