from types import SimpleNamespace

import pytest

from cierzo import logic_bench
from cierzo.logic_bench import BenchError

IDEAL = SimpleNamespace(i_osc=20e-9, charge=2e-13, c_vc=200e-15, c_diff=0.0, t_fixed=0.0, offset=0.0,
                        dac_levels=[code * 0.05e-9 for code in range(-31, 32)])

LOG = """case 0 0 1.0e-10
release 100
state 150000 1 0 0 0
fout 200001
finish checks 1 failures 0
"""


@pytest.mark.parametrize("offset, code", [(0.73e-9, -15), (-0.73e-9, 15), (1.6e-9, -31), (-1.6e-9, 31), (0.0, 0), (0.3e-9, -6)])
def test_search_finds_the_nearest_code(offset, code):
    assert logic_bench.ideal_search(IDEAL, offset, window=4096) == code


def test_search_rounds_at_half_an_lsb():
    assert logic_bench.ideal_search(IDEAL, 0.52e-9, window=4096) == -10
    assert logic_bench.ideal_search(IDEAL, 0.53e-9, window=4096) == -11


def test_trim_and_code():
    assert logic_bench.trim_of(-15) == 0b101111
    assert logic_bench.trim_of(15) == 0b001111
    assert all(logic_bench.code_of(logic_bench.trim_of(code)) == code for code in range(-31, 32))


def test_half_clock_count():
    assert logic_bench.half_clock_count(1, 100_001) == 2
    assert logic_bench.half_clock_count(49_999, 50_001) == 1


def test_log_parses():
    records, checks, failures = logic_bench.parse_log(LOG)
    assert checks == 1 and failures == []
    assert records[0].releases == [100] and records[0].edges == [200001]
    assert records[0].states == [(150000, 1, 0, 0, 0)]


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("finish checks 1 failures 0\n", ""),
    LOG.replace("fout 200001", "fout 2000x1"),
    LOG.replace("state 150000 1 0 0 0", "state 150000 1 0 0"),
    LOG + "something else\n",
    LOG.replace("failures 0", "failures 2"),
])
def test_broken_log_raises(text):
    with pytest.raises(BenchError):
        logic_bench.parse_log(text)


def test_reset_log():
    assert logic_bench.parse_reset_log("samples = 10\ncalibrations = 2\nx_after_reset = 3\n") == 3


@pytest.mark.parametrize("text", ["", "samples = 10\ncalibrations = 2\n", "samples = 10\ncalibrations = 1\nx_after_reset = 0\n",
                                  "samples = 0\ncalibrations = 2\nx_after_reset = 0\n", "samples = 10\ncalibrations = 2\nx_after_reset = none\n"])
def test_broken_reset_log_raises(text):
    with pytest.raises(BenchError):
        logic_bench.parse_reset_log(text)


def test_compile_error_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; logic a = ; endmodule\n")
    with pytest.raises(BenchError):
        logic_bench.simulate(tmp_path, "broken", [source])
