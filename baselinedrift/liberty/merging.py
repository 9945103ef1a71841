"""Merge of written Liberty files into one library."""

from __future__ import annotations

import re
from pathlib import Path

from .errors import LibertyError
from .reader import _group_spans, cell_text, header_text
from .syntax import parse, read_text
from .writer import _check_name, _write


_LIBRARY_NAME = re.compile(r"\blibrary\s*\(\s*\"?[^\s\")]*\"?\s*\)")


def merge(paths: list[Path], out: Path, name: str, edit=None) -> None:
    """Merges per-cell libraries with one header; `edit(path, text)` may change a file's text first."""
    _check_name("library", name)
    if not paths:
        raise LibertyError(f"{out}: nothing to merge")

    common = None
    common_path = None
    templates: dict[str, tuple[str, Path]] = {}
    cells: dict[str, tuple[str, Path]] = {}
    for path in paths:
        text = read_text(path)
        if edit is not None:
            text = edit(path, text)
        library = parse(text, str(path))
        head = header_text(text)

        # templates
        spans = _group_spans(head, "lu_table_template")
        if not spans:
            raise LibertyError(f"{path}: no lu_table_template")
        for template, start, end in spans:
            span = head[start:end]
            if template in templates and templates[template][0] != span:
                raise LibertyError(f"template {template} differs between {templates[template][1]} and {path}")
            templates.setdefault(template, (span, path))

        # header without name and templates
        before, count = _LIBRARY_NAME.subn(f"library ({name})", head[:spans[0][1]].rstrip(" "), count=1)
        if count != 1:
            raise LibertyError(f"{path}: no library group ahead of the templates")
        gaps = [head[end:start] for (_, _, end), (_, start, _) in zip(spans, spans[1:])]
        after = "".join(f"  {gap.strip()}\n" for gap in gaps if gap.strip()) + head[spans[-1][2]:].lstrip("\n")
        if common is None:
            common, common_path = (before, after), path
        elif (before, after) != common:
            raise LibertyError(f"headers of {common_path} and {path} differ")

        # cells
        for group in library.all("cell"):
            cell_name = group.args[0] if group.args else ""
            if cell_name in cells:
                raise LibertyError(f"cell {cell_name} is in both {cells[cell_name][1]} and {path}")
            span = cell_text(text, cell_name)
            if span is None:
                raise LibertyError(f"{path}: cannot cut out cell {cell_name}")
            cells[cell_name] = ("  " + span, path)

    before, after = common
    template_text = "".join(f"  {span}\n" for span, _ in templates.values())
    head = before + template_text + after
    body = head.rstrip()[:-1].rstrip() + "\n" + "\n".join(span for span, _ in cells.values()) + "\n}\n"

    merged = parse(body, str(out))
    found = [group.args[0] for group in merged.all("cell")]
    if found != list(cells):
        raise LibertyError(f"{out}: merged library holds cells {found}, expected {list(cells)}")
    _write(out, body)
