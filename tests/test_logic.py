"""Control logic tests"""

import re
import subprocess

from conftest import ROOT
from maazo import weights

SOURCES = [ROOT / "logic" / "maazo_weights.sv", ROOT / "logic" / "maazo_control.sv"]


def test_weights_package_is_generated_from_the_model():
    assert (ROOT / "logic" / "maazo_weights.sv").read_text() == weights.systemverilog()


def test_control_converts_with_an_ideal_array(tmp_path):
    print("compiling the control bench in Icarus")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "maazo_control_tb", *map(str, SOURCES),
                    str(ROOT / "tests" / "logic" / "maazo_control_tb.sv")], check=True)
    print("running it")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0
    match = re.search(r"^(\d+) failures$", result.stdout, re.M)
    assert match, "the bench printed no failure count"
    assert int(match.group(1)) == 0
    assert len(re.findall(r"^input ", result.stdout, re.M)) == 6
