import shutil
import subprocess
from pathlib import Path

import numpy as np

from mootrim.calib import code_events, decode_code
from mootrim.edges import crossings
from mootrim.waves import read_table

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build/cosim/mootrim_cal_cosim.so"
DECK = ROOT / "tests/cases/cosim_smoke.sp"
VDD = 1.8
NS = 1e-9


def run_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, run make all"

    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text(DECK.read_text().replace("COSIM_LIB", str(LIBRARY)))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_table(tmp_path / "cosim_smoke.txt")


def test_search_and_tracking_in_cosimulation(tmp_path):
    table = run_deck(tmp_path)
    t = table["time"]
    code_bits = [table[f"v(dac{bit})"] for bit in range(6)]
    fine_bits = [table[f"v(fine{bit})"] for bit in range(4)]

    # Code 32 from reset, the search from the second edge, one move up at edge 17
    times, values = code_events(t, decode_code(code_bits, VDD))
    np.testing.assert_array_equal(values, [32, 48, 40, 44, 46, 45, 46])
    np.testing.assert_allclose(times / NS, [0, 36, 52, 68, 84, 100, 292], atol=0.5)

    # Sub-step 4 at the last search step, counted up to 14, moved from 15 to 7
    # with the code, counted down by the reversal and up again
    times, values = code_events(t, decode_code(fine_bits, VDD))
    np.testing.assert_array_equal(values, [0, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 7, 6, 7, 8])
    np.testing.assert_allclose(times / NS, [0, 116, 132, 148, 164, 180, 196, 212, 228, 244, 260, 276, 292, 308, 324, 340], atol=0.5)

    locked = crossings(t, table["v(locked)"], VDD / 2, "rise")
    np.testing.assert_allclose(locked / NS, [132], atol=0.5)
    assert crossings(t, table["v(locked)"], VDD / 2, "fall").size == 0

    track = crossings(t, table["v(track)"], VDD / 2, "rise")
    np.testing.assert_allclose(track / NS, [308], atol=0.5)
    assert crossings(t, table["v(track)"], VDD / 2, "fall").size == 0
