import re
import sys
from pathlib import Path

CORNER = "ss_cold"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
# bench, its log, the figures that the record needs from it
RUNS = [
    ("rc_rail", "command.log", [f"bit{bit}_weight_lsb" for bit in range(5)] + ["rail_rise_mv", "rail_high_mv"]),
    ("tail_dac_step", "run.log", ["settle_ns_0_31", "settle_ns_15_16", "unit_step_lsb"]),
    ("sparams", "command.log", ["s21_state0_db", "stage_balun_db", "stage_vm_db", "stage_vga_db"]),
]


class RecordError(Exception):
    pass


def figures_of(log_path, needed):
    """The named figures that one run printed; a missing log or figure fails."""
    if not Path(log_path).is_file():
        raise RecordError(f"{log_path}: no such file")
    found = {}
    for line in Path(log_path).read_text().splitlines():
        if match := FIGURE.match(line.strip()):
            found[match[1]] = float(match[2])
    missing = [name for name in needed if name not in found]
    if missing:
        raise RecordError(f"{log_path} lacks {', '.join(missing)}")
    return {name: found[name] for name in needed}


def case_figures(folder):
    """Every figure of one case (rc or c), by name."""
    figures = {}
    for bench, log, needed in RUNS:
        figures.update(figures_of(Path(folder) / "spec" / bench / CORNER / log, needed))
    return figures


def units_of(path):
    """Bit, x in um (None for a unit whose drain net has no coordinates) and source voltage in mV."""
    if not Path(path).is_file():
        raise RecordError(f"{path}: no such file")
    units = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3:
            raise RecordError(f"{path}:{number}: unreadable row '{line.strip()}'")
        bit, x, millivolts = words
        units.append((int(bit), None if x == "-" else float(x), float(millivolts)))
    if not units:
        raise RecordError(f"{path} holds no unit")
    return units


def rise_by_bit(units):
    """Highest and lowest source voltage of each bit's units, in mV."""
    found = {}
    for bit, _, millivolts in units:
        low, high = found.get(bit, (millivolts, millivolts))
        found[bit] = (min(low, millivolts), max(high, millivolts))
    return found


def write(runs, target):
    rc = case_figures(Path(runs) / "rc")
    plain = case_figures(Path(runs) / "c")
    units = units_of(Path(runs) / "rc/spec/rc_rail" / CORNER / "rc_rail_units.txt")
    located = [(x, millivolts) for _, x, millivolts in units if x is not None]
    west = min(located)[1] if located else float("nan")
    east = max(located)[1] if located else float("nan")

    rows = [
        ("source rail rise along the I row", "rail_rise_mv", "mV", 2),
        ("highest unit source above the vss pins", "rail_high_mv", "mV", 2),
        *[(f"bit {bit} weight", f"bit{bit}_weight_lsb", "LSB", 4) for bit in range(5)],
        ("settling 0 to 31 (1 %)", "settle_ns_0_31", "ns", 3),
        ("settling 15 to 16 (1 %)", "settle_ns_15_16", "ns", 3),
        ("15 to 16 step", "unit_step_lsb", "LSB", 4),
        ("S21 of state 0 at maximum gain", "s21_state0_db", "dB", 3),
        ("balun stage gain", "stage_balun_db", "dB", 3),
        ("VM stage gain", "stage_vm_db", "dB", 3),
        ("VGA stage gain", "stage_vga_db", "dB", 3),
    ]
    lines = [
        "# Core with wire resistance",
        "",
        "Written by doc/rc_check_record.py from `make rc-check`, which extracts the drawn core once with wire",
        f"resistance and once with capacitance alone and runs rc_rail, tail_dac_step and sparams on each at {CORNER}.",
        "Because a chain point takes minutes with wire resistance, sparams runs only state 0 at the nominal",
        f"skew code and maximum gain. Runs are in {runs}/rc and {runs}/c. Every figure is from the extracted core.",
        "",
        "| Figure | Capacitance only | With wire resistance | Unit |",
        "|---|---|---|---|",
    ]
    for text, name, unit, digits in rows:
        lines.append(f"| {text} | {plain[name]:.{digits}f} | {rc[name]:.{digits}f} | {unit} |")
    lines += [
        "",
        "The rail figures are the source nodes of the I row's legs and bit diodes at code 31, from one",
        f"operating point. The westmost located unit sits at {west:.2f} mV and the eastmost at {east:.2f} mV.",
        "",
        "| Bit | Lowest source | Highest source | Unit |",
        "|---|---|---|---|",
    ]
    for bit, (low, high) in sorted(rise_by_bit(units).items()):
        lines.append(f"| {bit} | {low:.2f} | {high:.2f} | mV |")
    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rc_check_record.py RUNS TARGET")
    try:
        write(sys.argv[1], sys.argv[2])
    except RecordError as error:
        sys.exit(f"rc_check_record: {error}")
