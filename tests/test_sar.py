import re
import shutil
import subprocess

import pytest

LSB_NA = 23.4
ROOT = __import__("pathlib").Path(__file__).parent.parent


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    image = tmp_path_factory.mktemp("sar") / "sar.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", image, ROOT / "rtl/cal_sar.sv", ROOT / "tests/cases/sar_residue_tb.sv"], check=True)
    return image


def trim(bench, offset_na):
    done = subprocess.run(["vvp", "-n", bench, f"+offset_na={offset_na}"], capture_output=True, text=True, check=True)
    found = re.search(r"code=(\d+) residue_na=(\S+) cycles=(\d+) half=(\d)", done.stdout)
    assert found, done.stdout + done.stderr
    return int(found[1]), float(found[2]), int(found[3]), int(found[4])


# Offsets just inside both ends of one LSB step, where a fixed half-LSB offset would leave a full
# LSB, and the two ends of the trim range.
@pytest.mark.parametrize("offset_na", [
    0.0, 11.69, -11.69, 11.71, -11.71, 23.39, -23.39,
    419.1, -419.1, 2900.0, -2950.0, 128 * LSB_NA + 11.6, -127 * LSB_NA - 11.6,
])
def test_residue_is_centred(bench, offset_na):
    code, residue, cycles, half = trim(bench, offset_na)
    assert abs(residue) <= LSB_NA / 2 + 1e-6, f"code {code} leaves {residue} nA"
    assert half == 0
    assert cycles <= 400


def test_both_residue_extremes_are_reached(bench):
    residues = [trim(bench, offset)[1] for offset in (11.69, -11.69)]
    assert min(residues) < -LSB_NA / 2 + 0.1
    assert max(residues) > LSB_NA / 2 - 0.1


def test_done_after_330_cycles(bench):
    assert trim(bench, 100.0)[2] == 330
