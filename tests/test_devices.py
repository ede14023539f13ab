"""Every device in circuits/ is at the kit's gate length and carries its junction areas."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import spice  # noqa: E402

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"

FIN_PITCH = 27e-9
DIFFUSION = 34e-9
JUNCTIONS = ("asej", "adej", "psej", "pdej")


def device_lines(text):
    """Device lines of a SPICE file, continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and line[0].lower() == "n":
            lines.append(line)
    return lines


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def junction_choices(nfin):
    """(area, perimeter) of a contacted diffusion and of a device's half of a shared one."""
    width = nfin * FIN_PITCH
    return {"area": (width * DIFFUSION, width * DIFFUSION / 2),
            "perimeter": (2 * (width + DIFFUSION), width + DIFFUSION)}


def check(line):
    """Reasons why LINE breaks the geometry rule, empty when it follows it."""
    values = parameters(line)
    problems = []
    if values.get("l") != "20n":
        problems.append("gate length is not l=20n")
    if "nfin" not in values:
        return problems + ["no nfin"]
    missing = [key for key in JUNCTIONS if key not in values]
    if missing:
        return problems + [f"no {', '.join(missing)}"]
    choices = junction_choices(float(values["nfin"]))
    for key in JUNCTIONS:
        allowed = choices["area" if key.startswith("a") else "perimeter"]
        value = float(values[key])
        if not any(abs(value - choice) <= 0.002 * choice for choice in allowed):
            problems.append(f"{key}={values[key]} fits neither a contacted nor a shared diffusion")
    return problems


def all_devices():
    for path in sorted(CIRCUITS.glob("*.sp")):
        for line in device_lines(path.read_text()):
            yield path.name, line


def test_circuits_hold_devices():
    assert sum(1 for _ in all_devices()) > 500


@pytest.mark.parametrize("name", sorted(path.name for path in CIRCUITS.glob("*.sp")))
def test_every_device_follows_the_geometry_rule(name):
    bad = [f"{line}: {'; '.join(problems)}"
           for line in device_lines((CIRCUITS / name).read_text())
           if (problems := check(line))]
    assert not bad, "\n".join(bad[:10])


# The check itself

GOOD = "nm1 d g s b nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=2.84e-07 pdej=2.84e-07"


def test_rule_accepts_a_contacted_device():
    assert check(GOOD) == []


def test_rule_accepts_a_shared_diffusion():
    line = "nm1 d g s b nmos_lvt l=20n nfin=4 asej=1.836e-15 adej=3.672e-15 psej=1.42e-07 pdej=2.84e-07"
    assert check(line) == []


@pytest.mark.parametrize("line, words", [
    (GOOD.replace("l=20n", "l=40n"), "gate length"),
    (GOOD.replace(" asej=3.672e-15", ""), "no asej"),
    (GOOD.replace("pdej=2.84e-07", ""), "no pdej"),
    (GOOD.replace("adej=3.672e-15", "adej=7.344e-15"), "adej"),
    (GOOD.replace("psej=2.84e-07", "psej=1.42e-06"), "psej"),
    (GOOD.replace("nfin=4", "nfin=8"), "psej"),
])
def test_rule_rejects(line, words):
    assert any(words in problem for problem in check(line))


def test_continuation_and_comment():
    text = "* title\nnm1 d g s b nmos_lvt l=20n nfin=4 $ note l=40n\n+ asej=1 adej=1\ncw a 0 1f\n"
    lines = device_lines(text)
    assert len(lines) == 1 and "asej=1" in lines[0] and "40n" not in lines[0]


@pytest.mark.parametrize("fins", [1, 2, 3, 64])
def test_bench_devices_follow_the_rule(fins):
    line = f"nm1 d g s b nmos_lvt l=20n nfin={fins} {spice.junctions(fins)}"
    assert check(line) == []
    assert check(line.replace(f"nfin={fins}", f"nfin={2 * fins}"))
    assert check(line.replace(f"nfin={fins}", f"nfin={fins + 1}"))
