import pathlib
import re

import pytest

from gelres import logicdelay

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def finger_widths(text):
    """(instance, width per finger in um) of every sg13_lv MOS in a netlist."""
    widths = []
    for line in text.splitlines():
        if "sg13_lv_" not in line or line.startswith("*"):
            continue
        name = line.split()[0]
        width = re.search(r"\bw=([0-9.eE+-]+?)([munp]?)(?=\s|$)", line)
        fingers = re.search(r"\bng=([0-9]+)", line)
        if not width:
            raise ValueError(f"{name}: no width")
        microns = float(width.group(1)) * SCALE[width.group(2)]
        widths.append((name, microns / (int(fingers.group(1)) if fingers else 1)))
    return widths


def leaf_netlists():
    schematics = sorted((ROOT / "xschem").glob("*.sch"))
    assert schematics, "no leaf schematics"
    return [ROOT / "build" / "netlist" / f"{sch.stem}.spice" for sch in schematics]


def test_finger_widths_known_netlist():
    text = "XM1 d g s b sg13_lv_nmos w=12u l=0.13u ng=1 m=1\nXM2 d g s b sg13_lv_pmos w=72u l=0.13u ng=8 m=1\n"
    assert finger_widths(text) == [("XM1", 12.0), ("XM2", 9.0)]
    with pytest.raises(ValueError):
        finger_widths("XM3 d g s b sg13_lv_nmos l=0.13u ng=1\n")


@pytest.mark.parametrize("netlist", leaf_netlists(), ids=lambda path: path.stem)
def test_every_finger_within_the_model_range(netlist):
    # make netlist writes these; a missing one fails rather than passing unread
    assert netlist.exists(), f"{netlist} missing, run make netlist"
    wide = [(name, width) for name, width in finger_widths(netlist.read_text()) if width > 10.0 + 1e-9]
    assert not wide, f"fingers over 10 um: {wide}"


def test_bridges_touch_only_standard_cells():
    text = (ROOT / "spice" / "conversion_control.spice").read_text().replace("\n+", " ")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    bridge = next(line for line in lines if line.startswith("aoutputs"))
    outputs = re.findall(r"\[([^\]]*)\]", bridge)[1].split()
    readers = re.findall(r"\[([^\]]*)\]", next(line for line in lines if line.startswith("ainputs")))[0].split()
    for node in outputs:
        users = [line.split() for line in lines if node in line.split() and not line.startswith("aoutputs")]
        assert users, f"{node} drives nothing"
        for fields in users:
            assert fields[-1].startswith("sg13g2_") and fields[2] == node, f"{node} reaches {fields[0]}"
    for node in readers:
        drivers = [line.split() for line in lines if node in line.split() and not line.startswith("ainputs")]
        assert len(drivers) == 1 and drivers[0][-1].startswith("sg13g2_") and drivers[0][1] == node


LOG = """
and2_rise           =  9.979236e-11 targ=  1.184855e-09 trig=  1.085063e-09
bridge_rise_ps      =  {rise}
bridge_fall_ps      =  {fall}
"""


def test_logic_delay_reads_its_figures():
    assert logicdelay.read_log(LOG.format(rise="3.35597e+01", fall="1.49215e+01")) == {
        "bridge_rise_ps": 33.5597,
        "bridge_fall_ps": 14.9215,
    }


@pytest.mark.parametrize("text", [LOG.format(rise="failed", fall="1.0"), "bridge_rise_ps = 1.0\n", ""])
def test_logic_delay_rejects_a_garbled_log(text):
    with pytest.raises(logicdelay.LogError):
        logicdelay.read_log(text)


def test_logic_delay_table_puts_each_corner_in_its_slot():
    corners = {
        "typ": {"bridge_rise_ps": 30.0, "bridge_fall_ps": 10.0},
        "slow": {"bridge_rise_ps": 50.0, "bridge_fall_ps": 20.0},
        "fast": {"bridge_rise_ps": 20.0, "bridge_fall_ps": 5.0},
    }
    text = logicdelay.table(corners)
    assert ".param logic_rise={vdd < 1.17 ? 50.0p : (vdd > 1.23 ? 20.0p : 30.0p)}" in text
    assert ".param logic_fall={vdd < 1.17 ? 20.0p : (vdd > 1.23 ? 5.0p : 10.0p)}" in text
