"""Synthetic bench tables for the post-script tests"""

import re


def run_post(main, folder, capsys):
    """Return (status, printed figures, captured output) of one post script on a run folder."""
    progress = capsys.readouterr().out
    status = main([str(folder)])
    captured = capsys.readouterr()

    # Print the progress again after the script's own output is taken, so that a failure still shows it
    print(progress, end="")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.MULTILINE))
    return status, printed, captured


def assert_no_figure(status, printed, captured):
    assert status == 1
    assert printed == {} and captured.out == ""
    assert captured.err.strip()


def damage(lines, kind):
    """A table's lines after one kind of damage, or None for a missing file."""
    middle = len(lines) // 2
    tokens = lines[middle].split()
    if kind == "missing":
        return None
    if kind == "empty":
        return []
    if kind == "one row":
        return lines[:2]
    if kind in ("not a number", "nan", "inf"):
        tokens[1] = {"not a number": "1.0x0e+00", "nan": "nan", "inf": "inf"}[kind]
        return lines[:middle] + [" ".join(tokens)] + lines[middle + 1:]
    if kind == "short row":
        return lines[:middle] + [" ".join(tokens[:-1])] + lines[middle + 1:]
    if kind == "wrong header":
        header = lines[0].split()
        header[1] += "x"
        return [" ".join(header)] + lines[1:]
    if kind == "column missing":
        return [" ".join(line.split()[:-1]) for line in lines]
    raise ValueError(kind)


DAMAGES = ["missing", "empty", "one row", "not a number", "nan", "inf", "short row", "wrong header",
           "column missing"]


def damage_file(path, kind):
    """Damage one table of a run folder in place, or delete it for a missing file."""
    lines = damage(path.read_text().splitlines(), kind)
    if lines is None:
        path.unlink()
    else:
        path.write_text("".join(line + "\n" for line in lines))
