"""The Verilog stub of the front end against its subcircuit, as Yosys reads it."""

import json
import subprocess

import pytest

DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IN": "input", "IBIAS": "input", "OUTP": "output", "OUTN": "output"}


class StubError(Exception):
    pass


def read(path, folder):
    output = folder / "stub.json"
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {path}; write_json {output}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise StubError(f"yosys cannot read {path}: {result.stdout}{result.stderr}")
    return json.loads(output.read_text())["modules"]["frontend"]


def subcircuit_ports():
    with open("circuits/frontend.sp") as deck:
        for line in deck:
            words = line.split()
            if [word.lower() for word in words[:2]] == [".subckt", "frontend"]:
                return words[2:]
    raise AssertionError("no .subckt frontend in circuits/frontend.sp")


def test_stub_ports_follow_the_subcircuit(tmp_path):
    module = read("views/frontend.v", tmp_path)
    ports = [(name, port["direction"]) for name, port in module["ports"].items()]
    assert sorted(subcircuit_ports()) == sorted(DIRECTIONS)
    assert ports == [(name, DIRECTIONS[name]) for name in subcircuit_ports()]


def test_garbled_stub_fails(tmp_path):
    with pytest.raises(StubError):
        read("tests/cases/frontend_garbled.v", tmp_path)
