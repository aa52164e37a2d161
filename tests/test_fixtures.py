import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
REFERENCE = FIXTURES / "filter-design-text-sections-8.4-8.5.txt"
COMMAND = "python3 tests/fixtures/extract.py"
TABLES = ["approximation_examples.txt", "approximation_table_8.4-1a.txt", "approximation_table_8.4-1b.txt",
          "table_8_5_1.txt"]


def extract(*arguments):
    return subprocess.run([sys.executable, "tests/fixtures/extract.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def committed_tables(folder):
    folder.mkdir()
    for name in TABLES:
        shutil.copy(FIXTURES / name, folder / name)
    return folder


# Committed tables against the command
def test_committed_tables_are_the_command_output(tmp_path):
    done = extract("--output", tmp_path)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(TABLES)
    for name in TABLES:
        assert (tmp_path / name).read_bytes() == (FIXTURES / name).read_bytes(), name


@pytest.mark.parametrize("name", TABLES)
def test_table_names_its_command(name):
    first = (FIXTURES / name).read_text().splitlines()[0]
    assert first.startswith("# Generated from the filter reference text, ")
    assert first.endswith(f", by {COMMAND}")
    assert (ROOT / COMMAND.split()[1]).is_file()


def test_command_runs_from_another_folder(tmp_path):
    done = subprocess.run([sys.executable, str(FIXTURES / "extract.py"), "--output", str(tmp_path)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "table_8_5_1.txt").read_bytes() == (FIXTURES / "table_8_5_1.txt").read_bytes()


# Missing or garbled reference copy
def test_missing_reference_fails(tmp_path):
    output = committed_tables(tmp_path / "out")
    done = extract("--reference", tmp_path / "missing.txt", "--output", output)
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and "missing.txt" in done.stderr
    for name in TABLES:
        assert (output / name).read_bytes() == (FIXTURES / name).read_bytes()


def test_missing_output_folder_fails(tmp_path):
    done = extract("--output", tmp_path / "missing")
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1 and "missing" in done.stderr


@pytest.mark.parametrize("content", [b"", b"\xff\xfe not text\n"], ids=["empty", "not-utf8"])
def test_unreadable_reference_fails(tmp_path, content):
    reference = tmp_path / "reference.txt"
    reference.write_bytes(content)
    done = extract("--reference", reference, "--output", committed_tables(tmp_path / "out"))
    assert done.returncode == 1
    assert done.stderr.count("\n") == 1


GARBLED = [
    ("5\t3.236068\t5.236068\t", "5\t3.236068\t5.23x068\t", "Table 8.4-1a: line 51: '5.23x068' is not a table entry"),
    ("2\t1.414214\t\t\t\t", "2\t1.414214\t1.0\t\t\t", "Table 8.4-1a: line 48: a coefficient past b1 for n = 2"),
    ("7\t4.493959\t10.097835\t14.591794\t\t\n", "", "Table 8.4-1a: orders 2 3 4 5 6 8 9 10"),
    ("$n$\t$b_1$\t$b_2$", "$n$\t$b_1$ $b_2$", "Table 8.4-1a: line 47: not the header row"),
    (" $-0.80902 \\pm j0.58779$", "", "Table 8.4-1b: line 68: 1 pole pairs and 2 factors"),
    ("0.61804 1.61804", "0.61804 1.618O4", "Table 8.4-1b: line 68: '0.61804 1.618O4' is not a table entry"),
    ("**TABLE 8.4-1b**", "TABLE 8.4-1b", "Table 8.4-1b: 0 captions"),
    ("0.25\t11.07%\t$45^\\circ$", "0.25\t11.07%\t45°", "Table 8.5-1: line 527: '45°' is not a table entry"),
    ("0.35\t23.41%", "0.36\t23.41%", "Table 8.5-1: f/fc column"),
    ("0.50\t57.08%\t$90^\\circ$\n", "0.50\t57.08%\n", "Table 8.5-1: line 532: 2 columns, expected 3"),
    ("$n = 4$  for the Chebyshev", "four for the Chebyshev", "Example 8.4-2: 0 readings of the Chebyshev order"),
    ("Repeat the preceding example", "Take the preceding example",
     "Example 8.4-2: does not repeat the specification"),
    ("other than  $-3$  dB", "other than 3 dB", "Example 8.4-3: 0 readings of A_PB"),
    ("$A_{PB} = 3$  dB", "$A_{PB} = 3$  dB,  $A_{PB} = 1$  dB", "Example 8.4-1: 2 readings of A_PB"),
    ("**Solution.** From Fig. 8.4-9", "From Fig. 8.4-9", "Example 8.4-2: no solution after its statement"),
]


@pytest.mark.parametrize("old, new, message", GARBLED, ids=[row[2].split(":")[0] + f"-{k}"
                                                             for k, row in enumerate(GARBLED)])
def test_garbled_reference_fails(tmp_path, old, new, message):
    text = REFERENCE.read_text()
    assert text.count(old) == 1
    reference = tmp_path / "reference.txt"
    reference.write_text(text.replace(old, new))
    output = committed_tables(tmp_path / "out")
    done = extract("--reference", reference, "--output", output)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stderr.count("\n") == 1
    for name in TABLES:
        assert (output / name).read_bytes() == (FIXTURES / name).read_bytes()


# goplas orders --example keeps its own copy of the readings
def test_package_examples_agree_with_the_extracted_readings():
    from goplas.approximation import EXAMPLES

    rows = [line.split() for line in (FIXTURES / "approximation_examples.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    extracted = {}
    for example, a_pb, a_stop, omega, response, order in rows:
        entry = extracted.setdefault(example, {"a_pb_db": float(a_pb), "a_stop_db": float(a_stop),
                                               "omega_ratio": float(omega), "readings": {}})
        assert (entry["a_pb_db"], entry["a_stop_db"], entry["omega_ratio"]) == (float(a_pb), float(a_stop),
                                                                                float(omega))
        entry["readings"][response] = int(order)
    assert extracted == {name: {key: EXAMPLES[name][key] for key in ("a_pb_db", "a_stop_db", "omega_ratio",
                                                                      "readings")}
                         for name in EXAMPLES}
