import pytest

from snostep import logicbench


def test_reads_checks_and_failures():
    log = "table: att=000001 dir=0 en=1 gives 0, expected 1\nchecks = 268\nfailures = 3\n"
    assert logicbench.figures(log) == (268, 3)


@pytest.mark.parametrize("log", [
    "checks = 268\n",
    "checks = 268\nfailures = 0\nfailures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 268\nfailures = \n",
    "",
])
def test_a_missing_repeated_or_empty_count_fails(log):
    with pytest.raises(logicbench.BenchError):
        logicbench.figures(log)
