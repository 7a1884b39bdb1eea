"""Tests of the trim record that corners with the same trim decks share"""

import threading
import time

import pytest

from loop import dc
from measure import MeasureError

HEADER = "* ss_hot\n.lib models.lib mos_ss\n.temp 85\n.param vdd=1.08\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_trim_key_ignores_title_and_temperature(tmp_path):
    print("checking that ss_hot and ss_cold headers give one trim key")
    netlist = write(tmp_path, "cells.spice", ".subckt a\n.ends\n")
    hot = write(tmp_path, "hot.spice", HEADER)
    cold = write(tmp_path, "cold.spice", HEADER.replace("ss_hot", "ss_cold").replace("85", "0"))
    assert dc.trim_key(hot, netlist, 1.2, 27, 0.9) == dc.trim_key(cold, netlist, 1.2, 27, 0.9)


@pytest.mark.parametrize("change", ["models", "netlist", "trim", "reference"])
def test_trim_key_follows_what_the_trim_depends_on(tmp_path, change):
    print(f"checking that a change of {change} gives another trim key")
    netlist = write(tmp_path, "cells.spice", ".subckt a\n.ends\n")
    header = write(tmp_path, "hot.spice", HEADER)
    base = dc.trim_key(header, netlist, 1.2, 27, 0.9)
    if change == "models":
        header = write(tmp_path, "other.spice", HEADER.replace("mos_ss", "mos_ff"))
    if change == "netlist":
        netlist = write(tmp_path, "other_cells.spice", ".subckt b\n.ends\n")
    supply, temperature, reference = (1.08 if change == "trim" else 1.2), 27, (0.8 if change == "reference" else 0.9)
    assert dc.trim_key(header, netlist, supply, temperature, reference) != base


def test_held_lock_serialises(tmp_path):
    print("checking that two holders of the lock never overlap")
    inside, overlaps = [], []

    def hold():
        with dc.held(tmp_path / "trim.lock"):
            if inside:
                overlaps.append(True)
            inside.append(True)
            time.sleep(0.05)
            inside.pop()

    threads = [threading.Thread(target=hold) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not overlaps


@pytest.mark.parametrize("text", ["", "{\"corner\": ", "not json"])
def test_garbled_record_fails(tmp_path, text):
    print(f"checking that the record {text!r} fails")
    with pytest.raises(MeasureError):
        dc.read_record(write(tmp_path, "trim.json", text))


def test_missing_record_fails(tmp_path):
    print("checking that a missing record fails")
    with pytest.raises(MeasureError):
        dc.read_record(tmp_path / "trim.json")
