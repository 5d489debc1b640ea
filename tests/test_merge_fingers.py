import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

FET = "sky130_fd_pr__nfet_01v8"


def test_parallel_fingers_become_one_instance_in_either_orientation():
    lines = [
        ".subckt pair a b s vss",
        f"X1 a b s vss {FET} ad=1 pd=4 as=3 ps=8 w=4.25 l=0.35",
        f"X2 s b a vss {FET} ad=5 pd=10 as=1 ps=4 w=4.25 l=0.35",
        f"X3 a b s vss {FET} ad=1 pd=4 as=2 ps=6 w=4.25 l=0.35",
        "C1 a vss 1e-15",
        ".ends pair",
    ]
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if line.startswith("X")]
    assert devices == [f"X1 a b s vss {FET} w=4.25 l=0.35 ad=1 as=3.33333 pd=4 ps=8 m=3 mult=3"]
    assert merged[0] == lines[0] and merged[-2:] == lines[-2:]


def test_devices_that_differ_stay_apart():
    lines = [
        f"X1 a g s vss {FET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
        f"X2 a h s vss {FET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
        f"X3 a g s vss {FET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
        f"X4 a g t vss {FET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
        f"X5 a g s vss sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
    ]
    devices = [line for line in merge_fingers.merge(lines) if line.startswith("X")]
    assert len(devices) == 5
    assert all(line.endswith("m=1 mult=1") for line in devices)


def test_shorted_dummy_is_dropped():
    lines = [f"X7 vss vss vss vss {FET} ad=2 pd=9 as=0 ps=0 w=4.25 l=0.35",
             f"X8 a g vss vss {FET} ad=2 pd=9 as=0 ps=0 w=4.25 l=0.35"]
    devices = merge_fingers.merge(lines)
    assert len(devices) == 1 and devices[0].startswith("X8 a g vss vss")


def test_scale_suffixes_are_read():
    lines = [f"X1 a g s vss {FET} ad=2 pd=1.5k as=250m ps=4 w=1 l=0.15",
             f"X2 a g s vss {FET} ad=4 pd=500 as=0.75 ps=2 w=1 l=0.15"]
    devices = merge_fingers.merge(lines)
    assert devices == [f"X1 a g s vss {FET} w=1 l=0.15 ad=3 as=0.5 pd=1000 ps=3 m=2 mult=2"]
    assert merge_fingers.number("2meg", "w=2meg") == 2e6


@pytest.mark.parametrize("line", [
    f"X1 a g s vss {FET} ad=1 w=1",
    f"X1 a g s vss {FET} ad=x w=1 l=1",
    f"X1 a g s vss {FET} ad=1.2x w=1 l=1",
    f"X1 a g s vss {FET} ad=1k5 w=1 l=1",
    f"X1 a g s vss {FET} w=1 l=1 m=2",
    f"X1 a g s vss {FET} w=1 l=1 junk",
])
def test_garbled_device_raises(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line])


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main(["merge", str(empty), str(tmp_path / "out.spice")]) == 1
