import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_conversion_control_in_icarus(tmp_path):
    compiled = tmp_path / "conversion_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled),
                    os.path.join(ROOT, "tests", "rtl", "conversion_tb.sv"),
                    os.path.join(ROOT, "rtl", "conversion.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    assert "conversion: 1 passed, 0 failed" in run.stdout, run.stdout


def test_cosim_wrapper_compiles(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "conversion.vvp"),
                    os.path.join(ROOT, "rtl", "conversion_cosim.sv"),
                    os.path.join(ROOT, "rtl", "conversion.sv")], check=True)
