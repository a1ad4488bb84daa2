"""Results tables rendered from signoff's own tables."""

import importlib.util
import pathlib
import shutil

import pytest

CASE = pathlib.Path(__file__).parent / "cases" / "results_run"
spec = importlib.util.spec_from_file_location("results", pathlib.Path(__file__).parents[1] / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_reads_signoff_table():
    rows = results.read_table(CASE / "spec" / "table.md")
    print(f"read {len(rows)} rows")
    assert [row["Worst"] for row in rows] == ["0.9214", "967.44"]
    assert rows[0]["Where"] == "slow_cold temp=70" and rows[0]["Status"] == "met"


def test_run_names_its_extracted_cells():
    data, extracted, rows = results.read_run(CASE)
    print(f"verdict {data['verdict']}, extracted {extracted}")
    assert data["verdict"] == "PASS" and extracted == ["preamp"] and len(rows) == 2


def test_render_keeps_worst_and_corner():
    block = results.render({"preamp": results.read_run(CASE)})
    print(block)
    assert block.startswith(results.BEGIN) and block.endswith(results.END)
    assert "`signoff run signoff/preamp.toml`, verdict PASS, cells extracted: preamp." in block
    assert "| at most 1 | 0.9214 ns | slow_cold temp=70 | met |" in block


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n|---|---|\n| a | b |\n",
                                  "\n".join(["| " + " | ".join(results.HEADER) + " |", "|---|", "| a | b | c |"])])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    print(f"reading garbled table {text[:30]!r}")
    with pytest.raises(ValueError):
        results.read_table(path)


def test_missing_run_fails(tmp_path):
    print("reading a folder without report.json")
    with pytest.raises(ValueError):
        results.read_run(tmp_path)


@pytest.mark.parametrize("document", ["no markers", f"{results.END}\n{results.BEGIN}",
                                      f"{results.BEGIN}{results.BEGIN}{results.END}"])
def test_block_needs_its_markers_once(document):
    print(f"replacing in {document[:20]!r}")
    with pytest.raises(ValueError):
        results.replace_block(document, "new")


def test_block_replaces_only_between_markers():
    document = f"before\n{results.BEGIN}\nold\n{results.END}\nafter\n"
    assert results.replace_block(document, "new") == "before\nnew\nafter\n"
