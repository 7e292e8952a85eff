"""The Verilog stubs of the front end and the channel against their subcircuits, as Yosys reads them."""

import json
import subprocess

import pytest

DIRECTIONS = {
    "frontend": {"VDD": "inout", "VSS": "inout", "IN": "input", "IBIAS": "input", "OUTP": "output", "OUTN": "output"},
    "channel": {"VDDH": "inout", "VSS": "inout", "VREF": "input", "EN": "input", "IN": "input", "IBIAS": "input",
                "OUTP": "output", "OUTN": "output"},
}


class StubError(Exception):
    pass


def read(path, folder, name="frontend"):
    output = folder / "stub.json"
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {path}; write_json {output}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise StubError(f"yosys cannot read {path}: {result.stdout}{result.stderr}")
    modules = json.loads(output.read_text())["modules"]
    if name not in modules:
        raise StubError(f"{path} has no module {name}")
    return modules[name]


def subcircuit_ports(name):
    with open(f"circuits/{name}.sp") as deck:
        for line in deck:
            words = line.split()
            if [word.lower() for word in words[:2]] == [".subckt", name]:
                return words[2:]
    raise AssertionError(f"no .subckt {name} in circuits/{name}.sp")


@pytest.mark.parametrize("name", ["frontend", "channel"])
def test_stub_ports_follow_the_subcircuit(tmp_path, name):
    module = read(f"views/{name}.v", tmp_path, name)
    ports = [(port, fields["direction"]) for port, fields in module["ports"].items()]
    assert sorted(subcircuit_ports(name)) == sorted(DIRECTIONS[name])
    assert ports == [(port, DIRECTIONS[name][port]) for port in subcircuit_ports(name)]


def test_garbled_stub_fails(tmp_path):
    with pytest.raises(StubError):
        read("tests/cases/frontend_garbled.v", tmp_path)
