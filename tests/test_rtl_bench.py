import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rtl)

RUN = """fast range at 27 C, 1.8 V: search ends at 31
FAIL at 5892000: walk up: 3 moves up, 0 down (dac=33 fine=9 locked=1 track=1)
208 checks
failures = 12
tb_model_cal.sv:598: $finish called at 123227000 (1ps)
"""


# PARSING

def test_count_is_read():
    assert rtl.read_count(RUN, "failures") == 12
    assert rtl.read_count("unknowns = 0\n", "unknowns") == 0
    assert rtl.read_count("unknowns = 4\nfailures = 0\n", "unknowns") == 4


@pytest.mark.parametrize("text", [
    "208 checks\n",
    "",
    "failures = \n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 1e3\n",
    "failures = 0\nfailures = 0\n",
    "# failures = 0\n",
])
def test_missing_garbled_or_repeated_count_fails(text):
    with pytest.raises(rtl.BenchError):
        rtl.read_count(text, "failures")


# SIMULATION

def test_bench_reads_zero_from_the_logic(capsys):
    assert rtl.main([]) == 0
    printed = capsys.readouterr().out
    assert rtl.read_count(printed, "failures") == 0
    assert rtl.read_count(printed, "unknowns") == 0


def test_reset_test_counts_registers_left_without_reset(tmp_path):
    source = (ROOT / rtl.CAL).read_text()
    for line, count in (("            fine     <= 4'd0;\n", 4), ("            track    <= 1'b0;\n", 1)):
        assert source.count(line) == 1
        copy = tmp_path / f"cal_{count}.sv"
        copy.write_text(source.replace(line, ""))
        assert rtl.reset_test(copy, tmp_path) == count


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text((ROOT / rtl.CAL).read_text().replace("endmodule", ""))
    assert rtl.main(["--cal", str(broken)]) != 0
    assert rtl.main(["--cal", str(tmp_path / "missing.sv")]) != 0
    assert rtl.main(["--model", str(tmp_path / "missing.sv")]) != 0
