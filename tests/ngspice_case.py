"""Running a test deck of tests/cases in ngspice and reading what it printed."""

import re
import subprocess


def simulate(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not any(line.lstrip().lower().startswith("error") for line in output.splitlines()), output
    return output


def printed(output, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, f"no {name} in the output"
    return float(match.group(1))
