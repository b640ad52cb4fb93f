"""Synthetic bench tables for the post-script tests"""

import re
import subprocess
import sys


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


def assert_deck_current(deck, script, tmp_path):
    """The committed deck equals what its script types out now."""
    print("comparing", deck.name, "with a fresh run of", script.name, flush=True)
    assert deck.is_file(), f"{deck} is missing"
    fresh = tmp_path / deck.name
    subprocess.run([sys.executable, str(script), str(fresh)], check=True, cwd=tmp_path)
    assert fresh.read_text() == deck.read_text()


def stored_node_elements(text):
    """{(word, bit, node): tokens} of the element lines that name a stored node, each node at most once."""
    body = text[:text.index(".control")] if ".control" in text else text
    found = {}
    for line in body.splitlines():
        tokens = line.split()
        if not tokens or line[0] in "*.+":
            continue
        for name in tokens[1:]:
            match = re.fullmatch(r"xdut\.x(\d+)_(\d+)\.(s|sb)", name)
            if match:
                key = (int(match.group(1)), int(match.group(2)), match.group(3))
                assert key not in found, f"{name} is set twice"
                found[key] = tokens
    return found


def assert_hold_switches(text, stored_word, words=16, bits=16):
    """Every S of the array has exactly one hold switch to the rail of its bit, and no SB has one."""
    found = stored_node_elements(text)
    assert len(found) == words * bits
    assert all(kind == "s" for _, _, kind in found), "an SB node is set"
    for (word, bit, _), tokens in found.items():
        rail = "vdd" if (stored_word(word) >> bit) & 1 else "0"
        assert tokens == [f"s{word}_{bit}", f"xdut.x{word}_{bit}.s", rail, "hold", "0", "hold"]
