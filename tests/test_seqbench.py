import pytest

from sunwake import seqbench


def test_figures_read_each_count():
    text = "FAIL step 3 at 10 ns\nchecks = 768\nfailures = 2\n"
    assert seqbench.figures(text, ["checks", "failures"]) == {"checks": 768, "failures": 2}


def test_figures_keep_names_apart():
    text = "unknown_outputs = 3\nwrong_outputs = 0\n"
    assert seqbench.figures(text, ["wrong_outputs", "unknown_outputs"]) == {"wrong_outputs": 0, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "checks = 768\n",                       # missing
    "checks = 768\nfailures = x\n",         # garbled
    "checks = 768\nfailures = -1\n",        # not a count
    "checks = 5\nfailures = 0\nfailures = 1\n",  # twice
    "",
])
def test_figures_fail_on_bad_output(text):
    with pytest.raises(seqbench.BenchError):
        seqbench.figures(text, ["checks", "failures"])


def test_reset_bench_runs(tmp_path):
    values = seqbench.run("reset", tmp_path)
    assert values == {"unknown_outputs": 0, "wrong_outputs": 0}
