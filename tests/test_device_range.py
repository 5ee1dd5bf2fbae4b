import pathlib

import pytest

from analysis import device_range

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def netlists():
    """Every netlist the filter is simulated from, built ones included."""
    paths = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    paths += sorted((ROOT / "netlist").glob("*.spice"))
    paths += sorted((ROOT / "benches").glob("*.sp"))
    paths += sorted((ROOT / "benches").glob("*.inc"))
    paths += sorted((ROOT / "build" / "extracted").glob("*.spice"))
    return paths


def test_values_with_suffixes():
    assert device_range.value("0.15u") == pytest.approx(0.15e-6)
    assert device_range.value("1.5e-07") == pytest.approx(1.5e-7)
    assert device_range.value("10U") == pytest.approx(10e-6)
    assert device_range.value("2meg") == pytest.approx(2e6)
    with pytest.raises(device_range.RangeError):
        device_range.value("u1")


def test_known_devices_in_and_out():
    found = device_range.devices((CASES / "range_mixed.spice").read_text())
    names = [name for name, _, _, _ in found]
    assert names == ["XM1", "XM2", "XM3", "XM4", "XM5", "XM6"]
    assert found[4][2] == pytest.approx(5e-6)
    bad = device_range.outside(found)
    assert bad == [
        "XM3 sg13_lv_nmos: L 80 um",
        "XM4 sg13_lv_pmos: W 12 um",
        "XM6 sg13_lv_nmos: W 0.14 um",
    ]


def test_edges_of_the_range_pass():
    text = "XA a b c VSS sg13_lv_nmos w=0.15u l=0.13u\nXB a b c VSS sg13_lv_pmos w=10u l=10u\n"
    assert device_range.outside(device_range.devices(text)) == []


def test_just_outside_each_edge_fails():
    text = "\n".join([
        "XA a b c VSS sg13_lv_nmos w=0.149u l=1u",
        "XB a b c VSS sg13_lv_nmos w=10.01u l=1u",
        "XC a b c VSS sg13_lv_nmos w=1u l=0.129u",
        "XD a b c VSS sg13_lv_nmos w=1u l=10.01u",
    ])
    assert len(device_range.outside(device_range.devices(text))) == 4


def test_missing_length_fails():
    with pytest.raises(device_range.RangeError):
        device_range.devices((CASES / "range_no_length.spice").read_text())


def test_garbled_width_fails():
    with pytest.raises(device_range.RangeError):
        device_range.devices((CASES / "range_garbled.spice").read_text())


def test_command_fails_on_a_device_out_of_range(capsys):
    assert device_range.main([str(CASES / "range_mixed.spice")]) == 1
    assert device_range.main([str(CASES / "range_garbled.spice")]) == 2
    assert device_range.main([str(CASES / "no_such_netlist.spice")]) == 2


def test_every_netlist_of_the_filter_is_in_range():
    paths = netlists()
    built = [path for path in paths if path.parent.name == "xschem"]
    assert built, "no xschem netlists under build/xschem: run make netlists first"
    counted = 0
    bad = []
    for path in paths:
        found = device_range.devices(path.read_text())
        counted += len(found)
        bad += [f"{path.relative_to(ROOT)}: {line}" for line in device_range.outside(found)]
    assert counted > 0
    assert bad == [], "\n".join(bad)
