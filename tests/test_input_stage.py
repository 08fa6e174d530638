import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_generator_output(tmp_path):
    written = tmp_path / "input_stage.sp"
    subprocess.run([sys.executable, str(ROOT / "tools" / "write_input_stage.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "circuits" / "input_stage.sp").read_text()


def test_matched_groups_carry_their_mismatch_area():
    for line in (ROOT / "circuits" / "input_stage.sp").read_text().splitlines():
        if " m=" in line:
            multiplier = line.split(" m=")[1].split()[0]
            assert f"mult={multiplier} " in line, line
