"""The corner table that decks run outside signoff (scripts/corners.tcl) equals the locked limits'."""
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def tcl_corners():
    script = 'source scripts/corners.tcl; foreach {n c} $::corners { puts "$n [dict get $c process] [dict get $c vdd] [dict get $c temp] [dict get $c rfac] [dict get $c cfac] [dict get $c wire_c]" }'
    out = subprocess.run(["tclsh"], input=script, text=True, capture_output=True, cwd=ROOT, check=True).stdout
    table = {}
    for line in out.split("\n"):
        if line.strip():
            name, process, *numbers = line.split()
            table[name] = (process, *map(float, numbers))
    return table


def test_corners_equal_the_limits():
    limits = tomllib.loads((ROOT / "signoff/deltatile.limits.toml").read_text())
    locked = {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"]), c["params"]["rfac"], c["params"]["cfac"], c["params"]["wire_c"]) for c in limits["corner"]}
    assert tcl_corners() == locked


def test_unknown_corner_fails():
    done = subprocess.run(["tclsh", "scripts/header.tcl", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "no corner 'nokit'" in done.stderr


def test_bad_make_arguments_stop_before_any_run():
    for args in (["corner", "nokit"], ["corner", "tt", "frac", "25.5"], ["corner", "tt", "frac", "11.9"], ["corner", "tt", "frac", "sixteen"]):
        done = subprocess.run(["tclsh", "scripts/check_args.tcl", *args], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 2 and done.stderr.startswith("error:"), args
    for args in (["corner", "ss", "frac", "16.125"], ["corner", "ff", "frac", "24"], ["corner", "tt", "frac", "12"]):
        assert subprocess.run(["tclsh", "scripts/check_args.tcl", *args], cwd=ROOT).returncode == 0, args
