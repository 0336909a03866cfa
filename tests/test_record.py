"""The record's citations: every word in the project's files that looks like a commit hash must
name a commit on the history of HEAD.

Work counts once it is on main, and a clean clone of the repository holds main's history only,
so a figure whose source is a commit that did not land (a development branch, a local copy) has
no source that anyone can check. This test reads the files below for words that look like commit
hashes and asks `git merge-base --is-ancestor WORD HEAD` of each; it fails naming every word
(file:line) that git does not accept: one that resolves to no commit, to more than one object, or
to a commit that is not an ancestor of HEAD.

What it reads (the working tree, as it stands): signoff/pending, README.md, every .md under docs/
(the plots, .png, are not text), model/'s .py files and params_*.json, xschem/cells/*.sch,
spice/*.sp, benches/'s .tcl, .py and .sv files, every text file under flow/ and scripts/, and
rtl/'s .sv and .svh files. A file holding a NUL byte is binary and is not read; __pycache__ is
not read.

What looks like a hash: a word of 7 to 40 characters of [0-9a-f] holding at least one digit and
at least one letter, bounded by characters that are not word characters (letters, digits, _); or
a word of digits alone that the word "commit" or "commits" stands just before (an abbreviated
hash can be digits alone: "commit 4757477").
That takes every citation form the files use ("commit 1a2b3c4", "(1a2b3c4)", "on 1a2b3c4,",
"1a2b3c4 to 5d6e7f8", "1a2b3c4's", "| 09:08, 1a2b3c4 |", a full 40-digit hash) and leaves out
words with no digit ("facade", "decade"), with no letter ("1234567"), of six characters or fewer,
upper-case constants (0x9E3779B97F4A7C15: the x binds it to the word) and a number's digits:
digits ending in e before an exponent are a mantissa (5.045993517e-07's 045993517e,
1.000000e-10's 000000e, 12345678e-9).

The repository's history is needed: without git, without a repository at the project's root, or
with a shallow history, the test fails (it cannot tell a citation that landed from one that did
not).

The runs: every run name cited in signoff/pending, README.md and the .md files under docs/ (W<n>,
T<n> and CI<n>, the names that the record gives runs: a capital W or T or the letters CI, then
digits, standing as a word) is a row of the record of runs' table (docs/runs.md, "The runs by
name"), so that each cited run has its commit, date and place in the record.

The branches: a branch name cited there (a word after "branch" or "branch,", of letters and
digits joined by hyphens, as the repository's branch names are, "branch wt-trim"; not a path, not
a circuit's branch such as "branch R5") is either on
main's history, which a clean clone can tell only from the merges' messages (the name, as a word,
in the message of a merge commit on HEAD's history), or marked as not landed in the same sentence
("did not land", "not landed", "not merged", "never merged" or "not on main").
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Words of the hash form that are not commits and stand in the scanned files, each with what it
# is. None today: the mantissa guard takes every float of the parameter files and decks.
ALLOWED = {}

WORD = re.compile(r"(?<![0-9A-Za-z_])[0-9a-f]{7,40}(?![0-9A-Za-z_])")


class RecordError(Exception):
    """The record cannot be checked (no git, no repository, no history)."""


def hash_words(line):
    """The words of line that look like commit hashes, in order."""
    words = []
    for m in WORD.finditer(line):
        w = m.group(0)
        if not re.search(r"[a-f]", w):
            # digits alone are a number, unless the word commit(s) stands just before them:
            # an abbreviation of digits alone is about one hash in 27 at seven characters
            if not re.search(r"(?i)\bcommits?\s+(?:[0-9a-f]{7,40},?\s+(?:and|to)\s+)?$", line[:m.start()]):
                continue
        elif not re.search(r"[0-9]", w):
            continue
        if re.fullmatch(r"[0-9]+e", w) and re.match(r"[-+]?[0-9]", line[m.end():]):
            continue  # a mantissa before its exponent
        words.append(w)
    return words


def _text_files(folder, suffixes=None):
    for p in sorted(folder.rglob("*")):
        if not p.is_file() or "__pycache__" in p.parts:
            continue
        if suffixes is not None and p.suffix not in suffixes:
            continue
        yield p


def scanned_files(root):
    """The files whose citations are checked; fails when a scanned folder or file is missing, so
    that a renamed folder does not leave its files unread."""
    root = Path(root)
    for rel in ("signoff/pending", "README.md", "docs", "model", "xschem/cells", "spice", "benches",
                "flow", "rtl", "scripts"):
        assert (root / rel).exists(), f"{rel}: missing, its citations can't be checked"
    files = [root / "signoff" / "pending", root / "README.md"]
    files += _text_files(root / "docs", {".md"})
    files += _text_files(root / "model", {".py"})
    files += sorted((root / "model").glob("params_*.json"))
    files += sorted((root / "xschem" / "cells").glob("*.sch"))
    files += sorted((root / "spice").glob("*.sp"))
    files += _text_files(root / "benches", {".tcl", ".py", ".sv"})
    files += _text_files(root / "flow")
    files += _text_files(root / "rtl", {".sv", ".svh"})
    files += _text_files(root / "scripts")
    return files


def citations(root, files):
    """(file relative to root, line number, word) for every hash-like word of files."""
    found = []
    for path in files:
        data = Path(path).read_bytes()
        if b"\0" in data:
            continue  # binary
        for n, line in enumerate(data.decode("utf-8").splitlines(), 1):
            for w in hash_words(line):
                found.append((Path(path).relative_to(root).as_posix(), n, w))
    return found


def git(root, *args):
    try:
        env = {k: v for k, v in os.environ.items() if k not in ("GIT_DIR", "GIT_WORK_TREE")}
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                              timeout=60, env=env)
    except FileNotFoundError as e:
        raise RecordError(f"git is not on this machine ({e}): the record can't be checked")


def history(root):
    """Refuse a root that is not the top of a git repository with its whole history."""
    r = git(root, "rev-parse", "--show-toplevel")
    if r.returncode != 0:
        raise RecordError(f"{root}: no git repository ({r.stderr.strip()})")
    if Path(r.stdout.strip()).resolve() != Path(root).resolve():
        raise RecordError(f"{root}: not the top of its repository ({r.stdout.strip()})")
    r = git(root, "rev-parse", "--verify", "--quiet", "HEAD^{commit}")
    if r.returncode != 0:
        raise RecordError(f"{root}: HEAD is no commit ({r.stderr.strip()})")
    r = git(root, "rev-parse", "--is-shallow-repository")
    if r.returncode != 0 or r.stdout.strip() != "false":
        raise RecordError(f"{root}: the history is shallow or unreadable ({r.stdout.strip()} "
                          f"{r.stderr.strip()})")


def unlanded(root, files, allowed=ALLOWED):
    """'file:line: word (why)' for every cited word that git does not take as an ancestor of
    HEAD."""
    history(root)
    verdict = {}
    bad = []
    for rel, n, w in citations(root, files):
        if w in allowed:
            continue
        if w not in verdict:
            r = git(root, "rev-parse", "--verify", "--quiet", f"{w}^{{commit}}")
            if r.returncode != 0:
                verdict[w] = "no commit of that name in the repository"
            elif git(root, "merge-base", "--is-ancestor", w, "HEAD").returncode != 0:
                verdict[w] = "a commit that is not on HEAD's history"
            else:
                verdict[w] = None
        if verdict[w]:
            bad.append(f"{rel}:{n}: {w} ({verdict[w]})")
    return bad


# ----------------------------------------------------------------------------- runs and branches

RUN_NAME = re.compile(r"(?<![0-9A-Za-z_])(?:W|T|CI)\d+(?![0-9A-Za-z_])")
# A name of the record's table's form: capitals then digits (W23, CI10, R3, F3, L1, S1, M2).
ANY_NAME = r"(?<![0-9A-Za-z_])[A-Z]{1,3}\d+(?![0-9A-Za-z_])"
# The other prefixes are letters that the files also give circuit parts and states (R1 a resistor,
# C3 a capacitor and a cold start, N34 a transistor, L0 a lock point, D1 a difference), so a name
# of another prefix counts as a run's where the text cites it as one: after "run", "runs",
# "sweep" or "sweeps" ("the development run L2", "runs L2 to L4", "the sweep S1", "run R3",
# "the development run M1"), with the names listed after it ("runs L2, L3 and L4"), or just
# before "(commit" ("L1 (commit 4757477, ..."); and a lower-case run folder's name cited as a
# run's name ("the run lg1", "runs lgm and lgf"): a lower-case word there counts when it holds a
# digit (lg1, fl0) or is the name of a folder of build/ that the files cite (folders).
_SP = r"(?:[ \t]+\n?[ \t]*|\n[ \t]*)"  # a space, or one line's end (not a paragraph's)
CITED_RUN = re.compile(rf"\b(?:runs?|sweeps?){_SP}")
_TOKEN = re.compile(r"([A-Za-z][A-Za-z0-9_]*)(?![0-9A-Za-z_/.-])")
_LIST_SEP = re.compile(rf",{_SP}(?:and{_SP})?|{_SP}(?:to|and){_SP}")
CITED_BEFORE_COMMIT = re.compile(ANY_NAME + r"(?=\s+\(commit\b)")
# A run folder cited as a run's: the folder given to a bench (SIGNOFF_DIR=build/X, --out
# build/X) or standing alone in brackets, "(build/X, 2026-...)"; X is its first part.
RUN_FOLDER = re.compile(r"(?:SIGNOFF_DIR=|--out\s+|\()build/([A-Za-z0-9_-]+)")


def _is_run_word(w, folders):
    """w, standing where a run's name stands, is one: a capital name (ANY_NAME), a folder of
    folders, or lower-case letters then digits (lg1; not run1, the word run numbered)."""
    return bool(re.fullmatch(ANY_NAME, w) or w in folders
                or (re.fullmatch(r"[a-z]+\d+", w) and not re.fullmatch(r"runs?\d+", w)))


def cited_runs(text, folders=()):
    """(offset, name) for every run name of text, in order: W, T and CI names anywhere as words,
    and names of other prefixes or lower-case folder names where the text cites them as runs
    (after CITED_RUN, with the names listed after the first; CITED_BEFORE_COMMIT), across a line's
    end."""
    found = [(m.start(), m.group(0)) for m in re.finditer(RUN_NAME.pattern, text)]
    for m in CITED_RUN.finditer(text):
        at, prev, ranged = m.end(), None, False
        while True:
            t = _TOKEN.match(text, at)
            if not t or not _is_run_word(t.group(1), folders):
                break
            w = t.group(1)
            if not RUN_NAME.fullmatch(w):
                found.append((t.start(1), w))
            a, b = re.fullmatch(r"([A-Za-z]+)(\d*)", prev or "-0") or (None, None), re.fullmatch(r"([A-Za-z]+)(\d*)", w)
            if ranged and a and b and a.group(1) == b.group(1) and a.group(2) and b.group(2):
                # "runs L2 to L4": L3 among them
                found += [(t.start(1), f"{b.group(1)}{k}") for k in range(int(a.group(2)) + 1, int(b.group(2)))
                          if not RUN_NAME.fullmatch(f"{b.group(1)}{k}")]
            sep = _LIST_SEP.match(text, t.end())
            if not sep:
                break
            prev, ranged, at = w, bool(re.search(r"\bto\b", sep.group(0))), sep.end()
    found += [(m.start(), m.group(0)) for m in CITED_BEFORE_COMMIT.finditer(text)]
    return sorted(set(found))


def cited_run_names(line, folders=()):
    """The run names of line, in order (cited_runs)."""
    return [w for _, w in cited_runs(line, folders)]


BRANCH = re.compile(r"\bbranch,?\s+`?([A-Za-z0-9]+(?:-[A-Za-z0-9]+)+)(?![\w/-]|\.\w)")
NOT_LANDED = re.compile(r"did not land|not landed|not merged|never merged|not on main", re.I)


def record_files(root):
    """The files whose run and branch names are checked: signoff/pending, README.md, docs/**.md."""
    root = Path(root)
    for rel in ("signoff/pending", "README.md", "docs/runs.md"):
        assert (root / rel).exists(), f"{rel}: missing, its names can't be checked"
    return [root / "signoff" / "pending", root / "README.md"] + list(_text_files(root / "docs", {".md"}))


def record_table(runs_text):
    """{run name: its commit, or None where the cell holds no hash} from the record of runs' table
    (docs/runs.md, the section "The runs by name"); fails when there is no such table."""
    m = re.search(r"^## The runs by name\n(.*?)(?:^## |\Z)", runs_text, re.S | re.M)
    assert m, "docs/runs.md has no section 'The runs by name'"
    out = {}
    for line in m.group(1).splitlines():
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 3 or set(cells[0]) <= set("-: ") or cells[0] == "Run":
            continue
        h = re.match(r"[0-9a-f]{7,40}\b", cells[2])
        for name in re.findall(ANY_NAME + r"|(?<![0-9A-Za-z_])[a-z]+\d*(?![0-9A-Za-z_])", cells[0]):
            if name == "and":
                continue
            out.setdefault(name, h.group(0) if h else None)
    assert out, "the record of runs' table names no run"
    return out


def runs_not_in_the_record(root, files):
    """'file:line: NAME' for every run name cited in files that the record's table lacks."""
    root = Path(root)
    known = record_table((root / "docs" / "runs.md").read_text())
    folders = {f for p in files for f in RUN_FOLDER.findall(Path(p).read_text())}
    bad = []
    for path in files:
        text = Path(path).read_text()
        for at, name in cited_runs(text, folders):
            if name not in known:
                bad.append(f"{Path(path).relative_to(root).as_posix()}:{text.count(chr(10), 0, at) + 1}: {name}")
    return bad


DATE = re.compile(r"\b20\d\d-\d\d-\d\d\b")


def units(text):
    """text cut into sentences (sentences()), a table's line standing as one."""
    out = []
    prose = []
    for line in text.splitlines():
        if line.lstrip().startswith("|"):
            out.append(line)
        else:
            prose.append(line)
    return sentences("\n".join(prose)) + out


def undated_run_folders(root, files):
    """'file: build/X (its sentence)' for every run folder cited as a run's (RUN_FOLDER) whose
    sentence (or table line) neither names a run of the record's table nor gives the run's date
    and a commit: such a run has no name, date or commit that anyone can find."""
    root = Path(root)
    known = record_table((root / "docs" / "runs.md").read_text())
    bad = []
    for path in files:
        for s in units(Path(path).read_text()):
            for folder in RUN_FOLDER.findall(s):
                if any(w in known for w in RUN_NAME.findall(s) + re.findall(ANY_NAME, s)):
                    continue
                if DATE.search(s) and hash_words(s):
                    continue
                bad.append(f"{Path(path).relative_to(root).as_posix()}: build/{folder} ({s[:90]}...)")
    return bad


def sentences(text):
    """text, its whitespace made single spaces, cut after a full stop that a capital follows."""
    return re.split(r"(?<=\.)\s+(?=[A-Z])", re.sub(r"\s+", " ", text))


def branch_citations(root, files):
    """(file, branch name, its sentence) for every branch name cited in files."""
    out = []
    for path in files:
        for s in sentences(Path(path).read_text()):
            for m in BRANCH.finditer(s):
                out.append((Path(path).relative_to(root).as_posix(), m.group(1), s))
    return out


def unmarked_branches(root, files):
    """'file: NAME (why)' for every cited branch that is neither merged on HEAD's history (named in
    a merge commit's message) nor marked as not landed in its sentence."""
    history(root)
    r = git(root, "log", "--merges", "--format=%B", "HEAD")
    if r.returncode != 0:
        raise RecordError(f"{root}: the merges can't be read ({r.stderr.strip()})")
    merges = r.stdout
    bad = []
    for rel, name, s in branch_citations(root, files):
        if NOT_LANDED.search(s):
            continue
        if re.search(rf"(?<![\w/-]){re.escape(name)}(?![\w/-])", merges):
            continue
        bad.append(f"{rel}: {name} (not merged on HEAD's history, and not marked as not landed)")
    return bad


def test_every_cited_run_is_in_the_record():
    files = record_files(ROOT)
    assert sum(len(RUN_NAME.findall(Path(f).read_text())) for f in files) > 100, "too few run names: the pattern is broken"
    bad = runs_not_in_the_record(ROOT, files)
    assert not bad, "runs cited that the record of runs' table lacks:\n" + "\n".join(bad)


# A failure note is short (symptom, cause, fix, run: the working rules' 40 lines) and names its
# run: a run of the record's table, or a dated development run with its commit ("a development run
# of 2026-12-22 11:21 UTC on commit d84e1ce, logic"; the date, then within the sentence UTC, then
# the commit).
NOTE_LINES = 40
DEV_RUN = re.compile(r"\bdevelopment runs? of 20\d\d-\d\d-\d\d\b[^.]{0,80}?\bUTC\b[^.]{0,80}?\bcommits? "
                     r"[0-9a-f]{7,40}(?![0-9A-Za-z_])")


def note_faults(root):
    """'NOTE: why' for every failure note (docs/failures/*.md) over NOTE_LINES lines or naming no
    run (no run of the record's table among its run names, and no dated development run with its
    commit); fails when there are no notes."""
    root = Path(root)
    notes = sorted((root / "docs" / "failures").glob("*.md"))
    assert notes, "no failure notes under docs/failures"
    known = record_table((root / "docs" / "runs.md").read_text())
    bad = []
    for p in notes:
        text = p.read_text()
        n = len(text.splitlines())
        if n > NOTE_LINES:
            bad.append(f"{p.name}: {n} lines (at most {NOTE_LINES})")
        if not any(w in known for _, w in cited_runs(text)) and not DEV_RUN.search(re.sub(r"\s+", " ", text)):
            bad.append(f"{p.name}: names no run of the record and no dated development run with its commit")
    return bad


def test_failure_notes_are_short_and_name_their_run():
    bad = note_faults(ROOT)
    assert not bad, "failure notes:\n" + "\n".join(bad)


def test_note_faults_known_answers(tmp_path):
    (tmp_path / "docs" / "failures").mkdir(parents=True)
    (tmp_path / "docs" / "runs.md").write_text(
        "## The runs by name\n\n| Run | What | Commit |\n|---|---|---|\n| W18 | a run | c214c24 |\n| L2 | a run | 1335cc3 |\n")
    f = tmp_path / "docs" / "failures"
    (f / "a.md").write_text("# A\n\n**Run.** W18.\n")
    (f / "b.md").write_text("# B\n\n**Run.** A development run of 2026-12-22 11:21 to 11:24 UTC on\ncommit d84e1ce, logic.\n")
    (f / "c.md").write_text("# C\n\n**Run.** The bench, 2026-12-22 11:21 UTC.\n")
    (f / "d.md").write_text("# D\n\n" + "line\n" * 39 + "the run L2 (commit 1335cc3)\n")
    (f / "e.md").write_text("# E\n\nthe development run L5 and W99, a development run of 2026-12-22 on commit\n")
    (f / "g.md").write_text("# G\n\nR1 at 258 kohm (W19 is not a row) and the run of 2026-12-20 UTC on commit abcdef0\n")
    assert note_faults(tmp_path) == [
        "c.md: names no run of the record and no dated development run with its commit",
        "d.md: 42 lines (at most 40)",
        "e.md: names no run of the record and no dated development run with its commit",
        "g.md: names no run of the record and no dated development run with its commit"]


def test_cited_run_names_known_answers():
    assert cited_run_names("the run lg1, runs lgm and lgf, the development run L2, runs L2 to L4, the sweep S1",
                           {"lgm", "lgf"}) == ["lg1", "lgm", "lgf", "L2", "L2", "L3", "L4", "S1"]
    assert cited_run_names("L1 (commit 4757477, 16:49 UTC), runs R1, R2 and R3; W8 to W10") == [
        "L1", "R1", "R2", "R3", "W8", "W10"]
    # circuit parts and plain words after "run" are no run names: R1 258 kohm, C3, N34, L0, D1,
    # "run the", "runs lgm" where lgm is no cited folder, "run1" (the word run numbered)
    assert cited_run_names("R1 258 kohm, the cold start C3, N34, L0 + Tv, (D1) the edge, run the bench, "
                           "runs lgm, a run so long; run1: x") == []
    assert cited_run_names("the development run\nM2, 2026-12-20") == ["M2"]
    assert cited_run_names("the stand-alone run\n\nM2: x") == []


def test_undated_run_folders_known_answers(tmp_path):
    (tmp_path / "docs").mkdir()
    (tmp_path / "docs" / "runs.md").write_text(
        "## The runs by name\n\n| Run | What | Commit |\n|---|---|---|\n| W18 | a run | c214c24 |\n")
    doc = tmp_path / "docs" / "note.md"
    doc.write_text("The bench (`SIGNOFF_DIR=build/lg1 tclsh benches/logic.tcl`, 2026-12-22 11:26 UTC) passed. "
                   "W18's folder (build/x, its clone) held it. The model (`--out build/p_tt`, a development run "
                   "of 2026-12-22 13:32 UTC on commit 53f6110) too. A scratch run (build/c3, not kept) ended.\n")
    assert [b.split(" (")[0] for b in undated_run_folders(tmp_path, [doc])] == [
        "docs/note.md: build/lg1", "docs/note.md: build/c3"]


def test_every_cited_run_folder_is_dated():
    bad = undated_run_folders(ROOT, record_files(ROOT))
    assert not bad, "run folders cited as runs with no run of the record, date or commit:\n" + "\n".join(bad)


def test_every_cited_branch_landed_or_is_marked():
    files = record_files(ROOT)
    assert branch_citations(ROOT, files), "no branch cited: the pattern is broken"
    bad = unmarked_branches(ROOT, files)
    assert not bad, "\n".join(bad)


def test_the_generated_lines_and_the_cells_are_read():
    """The parameter files' generated lines and the xschem cells are among the scanned files, and
    the commits that the generated lines cite are among the citations checked."""
    files = scanned_files(ROOT)
    params = sorted((ROOT / "model").glob("params_*.json"))
    cells = sorted((ROOT / "xschem" / "cells").glob("*.sch"))
    assert len(params) == 3 and len(cells) >= 10, (params, cells)
    assert set(params) <= set(files) and set(cells) <= set(files)
    found = citations(ROOT, files)
    for p in params:
        words = hash_words(json.loads(p.read_text())["generated"])
        assert words, f"{p.name}: its generated line cites no commit"
        rel = p.relative_to(ROOT).as_posix()
        assert set(words) <= {w for f, _, w in found if f == rel}, (p.name, words)
    assert any(f.startswith("xschem/cells/") for f, _, _ in found), "no citation read from the cells"


def test_run_names_known_answers():
    assert RUN_NAME.findall("W18's figures, T10, T11 and T12 (CI10), W1 and W2") == [
        "W18", "T10", "T11", "T12", "CI10", "W1", "W2"]
    assert RUN_NAME.findall("ASAP7, W18x, xW18, w18, CI, T, R1, F3, L1, nW2, W_3") == []
    text = ("## The runs by name\n\n| Run | What | Commit | When | Where |\n|---|---|---|---|---|\n"
            "| W18 | a run | c214c24 | - | - |\n| T10, T11 | runs | - | - | - |\n\n## Next\n| W99 | x | abcdef0 |\n")
    assert record_table(text) == {"W18": "c214c24", "T10": None, "T11": None}
    with pytest.raises(AssertionError, match="no section"):
        record_table("## Runs\n| W18 | a run | c214c24 |\n")


def test_a_run_missing_from_the_record_fails(tmp_path):
    (tmp_path / "docs").mkdir()
    (tmp_path / "docs" / "runs.md").write_text(
        "## The runs by name\n\n| Run | What | Commit |\n|---|---|---|\n| W18 | a run | c214c24 |\n")
    doc = tmp_path / "docs" / "note.md"
    doc.write_text("From W18 and\nfrom W99 and CI7.\n")
    assert runs_not_in_the_record(tmp_path, [doc]) == ["docs/note.md:2: W99", "docs/note.md:2: CI7"]


def test_branch_citations_known_answers(repo):
    root, c = repo
    doc = root / "doc.md"
    doc.write_text("Built on branch wt-side2 (commits there).\nA fix on a development branch, wt-gone, that\n"
                   "did not land on main. The binary branches and the branch instances.\n"
                   "The cell's switched branch, xschem/cells/lpf.sch, and a branch R5 230 ohm.\n")
    assert [(n, s[:20]) for _, n, s in branch_citations(root, [doc])] == [
        ("wt-side2", "Built on branch wt-s"), ("wt-gone", "A fix on a developme")]
    assert unmarked_branches(root, [doc]) == [
        "doc.md: wt-side2 (not merged on HEAD's history, and not marked as not landed)"]
    _git(root, "branch", "wt-side2", "side")
    _git(root, "merge", "-q", "--no-ff", "-m", "Merge branch 'wt-side2'", "wt-side2")
    assert unmarked_branches(root, [doc]) == []


# ----------------------------------------------------------------------------- the record

def test_the_record_cites_commits_on_main():
    files = scanned_files(ROOT)
    assert len(files) > 100, f"only {len(files)} files scanned"
    assert len(citations(ROOT, files)) > 100, "too few citations found: the pattern is broken"
    bad = unlanded(ROOT, files)
    assert not bad, "cited commits that are not on HEAD's history:\n" + "\n".join(bad)


def test_allowed_words_are_in_use():
    words = {w for _, _, w in citations(ROOT, scanned_files(ROOT))}
    assert not set(ALLOWED) - words, f"allowed but no longer cited: {set(ALLOWED) - words}"


# ----------------------------------------------------------------------------- the scanner

def test_scanner_takes_every_citation_form():
    assert hash_words("the fix (commits 1a2b3c4 to 5d6e7f8, on 9a8b7c6)") == [
        "1a2b3c4", "5d6e7f8", "9a8b7c6"]
    assert hash_words("a clean clone of commit 1a2b3c4 (1a2b3c4), on 5d6e7f8, at 9a8b7c6's") == [
        "1a2b3c4", "1a2b3c4", "5d6e7f8", "9a8b7c6"]
    full = "1a2b3c4d5e6f708192a3b4c5d6e7f8091a2b3c4d"
    assert hash_words(f"- Run: commit {full}, changes none") == [full]
    assert hash_words("| 09:08, 0e1f2a3 |") == ["0e1f2a3"]
    assert hash_words("`5e012c5`") == ["5e012c5"]
    assert hash_words("on commit 4757477, 2026-12-21 and Commits 1234567 to 7654321") == [
        "4757477", "1234567", "7654321"]


def test_scanner_leaves_other_words():
    assert hash_words("a facade, a decade, 1234567 and 7654321") == []
    assert hash_words("abc123 and 12ab34 (six digits)") == []
    assert hash_words(f"{'1a2b3c4d5e' * 4}f (41 digits)") == []
    assert hash_words("0x9E3779B97F4A7C15 and A1B2C3D and 1a2b3c4x and x_1a2b3c4") == []
    assert hash_words('"lock_s": 6.349471323e-10, 5.045993517e-07,') == []
    assert hash_words('set line ".tran 1p 1.000000e-10 0 $step"') == []
    assert hash_words("12345678e-9 but 1234567e at the end") == ["1234567e"]


# ----------------------------------------------------------------------------- the check

def _git(repo, *args):
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@example.invalid",
               GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@example.invalid",
               GIT_CONFIG_GLOBAL=os.devnull, GIT_CONFIG_NOSYSTEM="1")
    r = subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True, env=env,
                       check=True)
    return r.stdout.strip()


def short(full, n):
    """The shortest abbreviation of a hash, of at least n characters, that the scanner takes as one:
    a throwaway repository's hashes change with the clock, and an abbreviation of digits alone
    (about one in 27 at seven characters) or of letters alone is not a commit word to the scanner."""
    for k in range(n, len(full) + 1):
        w = full[:k]
        if re.search(r"[0-9]", w) and re.search(r"[a-f]", w):
            return w
    raise AssertionError(f"no abbreviation of {full} holds a digit and a letter")



@pytest.fixture
def repo(tmp_path):
    """A repository with main (two commits) and a branch side off the first, checked out at main."""
    root = tmp_path / "repo"
    root.mkdir()
    _git(root, "init", "-q", "-b", "main")
    (root / "a").write_text("one\n")
    _git(root, "add", "a")
    _git(root, "commit", "-q", "-m", "one")
    first = _git(root, "rev-parse", "HEAD")
    _git(root, "checkout", "-q", "-b", "side")
    (root / "b").write_text("side\n")
    _git(root, "add", "b")
    _git(root, "commit", "-q", "-m", "side")
    side = _git(root, "rev-parse", "HEAD")
    _git(root, "checkout", "-q", "main")
    (root / "a").write_text("two\n")
    _git(root, "commit", "-q", "-am", "two")
    second = _git(root, "rev-parse", "HEAD")
    tree = _git(root, "rev-parse", "HEAD^{tree}")
    return root, {"first": first, "second": second, "side": side, "tree": tree}


def test_a_commit_off_head_is_reported(repo):
    root, c = repo
    doc = root / "doc.md"
    doc.write_text(f"figures of commit {short(c['first'], 7)}\n"
                   f"and ({short(c['side'], 7)}), then {short(c['second'], 9)} to {c['side']}\n")
    bad = unlanded(root, [doc])
    assert bad == [f"doc.md:2: {short(c['side'], 7)} (a commit that is not on HEAD's history)",
                   f"doc.md:2: {c['side']} (a commit that is not on HEAD's history)"]
    _git(root, "merge", "-q", "--no-edit", "side")
    assert unlanded(root, [doc]) == []


def test_a_word_that_names_no_commit_is_reported(repo):
    root, c = repo
    doc = root / "doc.md"
    doc.write_text(f"commit abcdef0 and the tree {short(c['tree'], 12)}\n")
    bad = unlanded(root, [doc])
    assert bad == ["doc.md:1: abcdef0 (no commit of that name in the repository)",
                   f"doc.md:1: {short(c['tree'], 12)} (no commit of that name in the repository)"]
    assert unlanded(root, [doc], allowed={"abcdef0": "made up", short(c['tree'], 12): "a tree"}) == []


def test_no_repository_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("commit abcdef0\n")
    with pytest.raises(RecordError, match="no git repository"):
        unlanded(tmp_path, [doc])


def test_garbled_repository_fails(repo):
    root, c = repo
    doc = root / "doc.md"
    doc.write_text(f"commit {short(c['first'], 7)}\n")
    shutil.rmtree(root / ".git")
    (root / ".git").write_text("gitdir: /nonexistent/worktrees/gone\n")
    with pytest.raises(RecordError):
        unlanded(root, [doc])


def test_a_folder_inside_another_repository_fails(repo):
    root, c = repo
    sub = root / "sub"
    sub.mkdir()
    (sub / "doc.md").write_text(f"commit {short(c['first'], 7)}\n")
    with pytest.raises(RecordError, match="not the top"):
        unlanded(sub, [sub / "doc.md"])


def test_a_shallow_history_fails(repo, tmp_path):
    root, c = repo
    clone = tmp_path / "shallow"
    _git(tmp_path, "clone", "-q", "--depth", "1", f"file://{root}", str(clone))
    (clone / "doc.md").write_text(f"commit {short(c['second'], 7)}\n")
    with pytest.raises(RecordError, match="shallow"):
        unlanded(clone, [clone / "doc.md"])


def test_no_git_fails(repo, monkeypatch, tmp_path):
    root, c = repo
    doc = root / "doc.md"
    doc.write_text(f"commit {short(c['first'], 7)}\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(RecordError, match="git is not on this machine"):
        unlanded(root, [doc])


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        scanned_files(tmp_path)
