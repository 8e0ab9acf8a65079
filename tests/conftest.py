import pytest


@pytest.fixture
def write_sizes(tmp_path):
    """Writes widths keyed "table.size" as a sizes file in the test's own folder."""

    def write(widths, name="sizes.toml"):
        tables = {}
        for key, value in widths.items():
            table, size = key.split(".")
            tables.setdefault(table, []).append(f"{size} = {value!r}")
        path = tmp_path / name
        path.write_text("\n\n".join(f"[{table}]\n" + "\n".join(lines) for table, lines in tables.items()) + "\n")
        return path

    return write
