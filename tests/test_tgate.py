import pytest

from moonlit.primitives.tgate import tgate

SIZES = dict(wn=2.5, wp=2.5, l=0.15, fingers_n=2, fingers_p=2)


@pytest.mark.parametrize("arguments, named", [
    (dict(inverter="yes"), "inverter"),
    (dict(wn=0.415), "w"),
    (dict(l=0.145), "l"),
    (dict(fingers_p=0), "fingers"),
    (dict(inverter=True, inverter_wn=0.415), "w"),
    (dict(kit="nokit"), "kit"),
])
def test_bad_arguments_are_refused(arguments, named):
    with pytest.raises(ValueError, match=named):
        tgate(**{**SIZES, **arguments})


def test_ports_and_devices(tmp_path):
    plain = tgate(**SIZES)
    assert [port.name for port in plain.ports] == ["in", "out", "en", "en_b", "VDD", "VSS"]
    assert len(plain.devices) == 4
    with_inverter = tgate(**SIZES, inverter=True)
    assert [port.name for port in with_inverter.ports] == ["in", "out", "en", "VDD", "VSS"]
    nets = {device[0]: device[1] for device in with_inverter.devices}
    assert nets["XMNI"] == ("en_b", "en", "VSS", "VSS")
    assert nets["XMPI"] == ("en_b", "en", "VDD", "VDD")
