"""Icp of the bias cell's mismatch draws against its nominal copy, for the model bench.

Each draw is an operating point of the front of benches/bias.sp with the kit's mismatch on and `.option seed=k`,
k = 1 to 16: the draws of that bench's 16 samples at the same corner. The factor Icp / Icp nominal scales the pump
currents, so Icp x R1 with R1 at its nominal value.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/bias.sp"
FRONT = ("* ---- front ----", "* ---- end of front ----")
SEEDS = range(1, 17)


class DrawError(Exception):
    pass


def front(path=BENCH):
    """The lines between the bench's front markers."""
    lines = Path(path).read_text().splitlines()
    try:
        start, end = lines.index(FRONT[0]), lines.index(FRONT[1])
    except ValueError:
        raise DrawError(f"{path} lacks the front markers {FRONT[0]!r} and {FRONT[1]!r}") from None
    if end <= start:
        raise DrawError(f"{path}: the front's end comes before its start")
    return lines[start + 1:end]


def draw_deck(runner, seed, lines):
    """One draw: the bench's deck order (header, vdd, cells, front), then the operating point."""
    header, netlist = runner.mismatch_includes(seed)
    return "\n".join([
        f"* bias cell, mismatch draw {seed}",
        header,
        f".param vdd={runner.vdd:g}",
        netlist,
        *lines,
        f".param vdd={runner.vdd:g}",
        ".param MC_MM_SWITCH=1",
        ".control",
        "op",
        "let icp = i(vicp)",
        "let icp_nom = i(vnicp)",
        "let vbg = v(xdut.vbg)",
        "let vbg_nom = v(xnom.x0.vbg)",
        'echo "draw icp = $&icp"',
        'echo "draw icp_nom = $&icp_nom"',
        'echo "draw vbg = $&vbg"',
        'echo "draw vbg_nom = $&vbg_nom"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def draws(runner, seeds=SEEDS):
    """Per seed: (Icp / Icp nominal, vbg, vbg nominal). Any missing or non-positive figure fails."""
    lines = front()
    found = {}
    for seed in seeds:
        name = f"biasdraw_{seed}"
        runner.run(name, draw_deck(runner, seed, lines))
        values = runner.echoed(name, "draw")
        missing = [key for key in ("icp", "icp_nom", "vbg", "vbg_nom") if key not in values]
        if missing:
            raise DrawError(f"{name}.log has no {', '.join(missing)}")
        if values["icp"] <= 0 or values["icp_nom"] <= 0:
            raise DrawError(f"{name}: icp {values['icp']:g} A, nominal {values['icp_nom']:g} A")
        found[seed] = (values["icp"] / values["icp_nom"], values["vbg"], values["vbg_nom"])
    return found


def icp_factors(runner, seeds=SEEDS):
    """Icp x R1 of each draw against nominal, R1 at its nominal value."""
    return [factor for factor, _, _ in draws(runner, seeds).values()]
