from isofeed import cell as cells


def edited_library(names=None, **edits):
    """The library of the named cells, all by default, with descriptions edited by (old, new) pairs."""
    library = []
    for cell in cells.library():
        if names is not None and cell.name not in names:
            continue
        text = (cell.folder / "cell.toml").read_text()
        for old, new in edits.get(cell.name, []):
            assert text.count(old) == 1
            text = text.replace(old, new)
        library.append(cells.parse(cell.name, text, cell.folder))
    return tuple(library)


def describe(monkeypatch, names=None, **edits):
    """Puts the edited library in place of the described one for the rest of the test."""
    library = edited_library(names, **edits)
    monkeypatch.setattr(cells, "library", lambda root=cells.ROOT: library)
    return library


def unreadable(root=cells.ROOT):
    """Stands in for the library of a tree whose description of ms_reg2 is not TOML."""
    raise cells.DescriptionError(f"{root / 'cells' / 'ms_reg2' / 'cell.toml'}: not TOML")
