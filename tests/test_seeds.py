import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from decks import SimulationError
from trim_mismatch import run_seeds, seed_report

COLUMNS = ["Seed", "Code", "Result"]
HEADER = "* run at tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.include models.spice\n"


def row(outcome):
    return [str(outcome["code"]), "missed" if outcome["missed"] else "met"]


def test_seed_report_writes_and_prints_the_table(tmp_path, capsys):
    outcomes = {101: {"code": 14, "missed": False}, 102: SimulationError("ngspice failed"),
                103: {"code": 31, "missed": True}}
    done = seed_report("bench", outcomes, COLUMNS, row, tmp_path)

    table = ["| Seed | Code | Result |", "|---|---|---|", "| 101 | 14 | met |", "| 102 | | failed: ngspice failed |",
             "| 103 | 31 | missed |"]
    assert (tmp_path / "bench.md").read_text() == "\n".join(table) + "\n"
    printed = capsys.readouterr()
    assert printed.out.splitlines() == table + ["seeds = 3", "seeds_failed = 1", "seeds_missed = 2"]
    assert printed.err == "bench: seed 102: ngspice failed\n"
    assert done == [outcomes[101], outcomes[103]]


def test_seed_report_refuses_a_row_that_does_not_fit(tmp_path):
    with pytest.raises(ValueError, match="2 columns"):
        seed_report("bench", {101: {"code": 14, "missed": False}}, COLUMNS, lambda outcome: ["14"], tmp_path)


def test_seed_report_needs_each_outcome_to_say_if_it_missed(tmp_path):
    with pytest.raises(KeyError):
        seed_report("bench", {101: {"code": 14}}, COLUMNS, lambda outcome: ["14", "met"], tmp_path)


def test_run_seeds_give_each_seed_its_folder_and_mismatch_header(tmp_path):
    def runner(header, netlist, run, pool, source):
        assert header == run / "header.spice" and netlist == "netlist.spice" and source == "frozen"
        return {"folder": run.name, "header": header.read_text(), "pool": pool.submit(len, "ab").result()}

    outcomes = run_seeds((101, 102), runner, HEADER, "netlist.spice", tmp_path, "frozen", 2)
    assert list(outcomes) == [101, 102]
    assert outcomes[102]["folder"] == "seed102"
    assert outcomes[102]["header"] == "* run at tt\n.param MC_MM_SWITCH=1\n.option seed=102\n.include models.spice\n"
    assert outcomes[101]["pool"] == 2


def test_run_seeds_keep_the_error_of_a_seed_that_fails(tmp_path):
    def runner(header, netlist, run, pool, source):
        if run.name == "seed102":
            raise SimulationError("ngspice failed")
        return {"code": 16}

    outcomes = run_seeds((101, 102), runner, HEADER, "netlist.spice", tmp_path, "frozen", 2)
    assert outcomes[101] == {"code": 16}
    assert isinstance(outcomes[102], SimulationError)


def test_run_seeds_refuse_a_header_without_the_mismatch_switch(tmp_path):
    outcomes = run_seeds((101,), lambda *arguments: {}, HEADER.replace("MC_MM_SWITCH", "MC_PR_SWITCH"),
                         "netlist.spice", tmp_path, "frozen", 1)
    assert isinstance(outcomes[101], SimulationError)
    assert "MC_MM_SWITCH" in str(outcomes[101])
