import json

import pytest

import bench

GOOD = {"result": "built, 13 sites", "work": {"states": 51, "choices": 1, "covers": 4, "arrangements": 4,
                                              "routes": 1, "visits": 20289}}


def test_good_line_is_read():
    found = bench.parse("OR_A11", 0, json.dumps(GOOD) + "\n", "", 1.25)
    assert found == {"name": "OR_A11", "seconds": 1.25, "result": "built, 13 sites", "work": GOOD["work"]}
    assert bench.row(found).startswith("OR_A11           1.2        51")


@pytest.mark.parametrize("returncode, stdout, stderr, message", [
    (1, "", "Traceback\nKeyError: 'x'\n", "exit 1: KeyError: 'x'"),
    (-9, "", "", "exit -9: no message"),
    (0, "", "", "printed 0 lines"),
    (0, json.dumps(GOOD) + "\n" + json.dumps(GOOD), "", "printed 2 lines"),
    (0, "{not json", "", "not read"),
    (0, json.dumps({"result": "built"}), "", "no result and work counts"),
    (0, json.dumps(["built", {}]), "", "no result and work counts"),
    (0, json.dumps({"result": "built", "work": dict(GOOD["work"], visits=None)}), "", "no count of visits"),
    (0, json.dumps({"result": "built", "work": dict(GOOD["work"], routes=True)}), "", "no count of routes"),
])
def test_failed_or_garbled_build_stops_the_bench(returncode, stdout, stderr, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse("CASE", returncode, stdout, stderr, 1.0)


def test_missing_source_fails(tmp_path, capsys):
    assert bench.main([str(tmp_path / "NONE.toml")]) == 1
    assert "no such cell source" in capsys.readouterr().err


def test_one_real_case_gives_every_count(capsys):
    assert bench.main([str(bench.CASES / "OR_A11.toml")]) == 0
    line = capsys.readouterr().out.splitlines()[1]
    assert line.startswith("OR_A11 ") and line.endswith("built, 13 sites")
