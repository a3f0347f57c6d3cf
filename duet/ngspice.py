# ----------------------------------------------------------------------------
# ngspice.py  ngspice in pipe mode, and the LNA's bench decks
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    """ngspice stopped, or reported an error."""


class Ngspice:
    """One ngspice process that keeps its mismatch draw across analyses."""

    def __init__(self, deck, workdir):
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=workdir, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0
        self.run(f"source {deck}")

    def run(self, *commands):
        self.marks += 1
        mark = f"@@end{self.marks}"
        self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            if line.strip() == mark:
                errors = [text for text in output if re.search(r"\berror\b", text, re.I)]
                if errors:
                    raise SimulationError("".join(errors[:5]))
                return output
            output.append(line)
        raise SimulationError("ngspice ended: " + "".join(output[-10:]))

    def values(self, *commands):
        return parse_values(self.run(*commands))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait()


def parse_values(lines):
    """Numbers of the one printed line that starts with 'values'."""
    found = [line.split()[1:] for line in lines if line.startswith("values ")]
    if len(found) != 1:
        raise SimulationError("no line of values printed:\n" + "".join(lines))
    try:
        values = [float(value) for value in found[0]]
    except ValueError as error:
        raise SimulationError(f"unreadable values {found[0]}") from error
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"values not finite: {found[0]}")
    return values


def write_spiceinit(workdir):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI_MODELS:
        if not (osdi / name).is_file():
            raise SimulationError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_header(header, vdd=None, temp=None):
    """Text of signoff's corner header, optionally at another supply or temperature."""
    text = Path(header).read_text()
    for pattern, line, value in ((r"^\.temp\s.*$", ".temp {}", temp),
                                 (r"^\.param\s+vdd\s*=.*$", ".param vdd={}", vdd)):
        if not re.search(pattern, text, re.M):
            raise SimulationError(f"{header}: no line matching {pattern}")
        if value is not None:
            text = re.sub(pattern, line.format(value), text, flags=re.M)
    return text


def pin_drive(header_text):
    """Line that states the header's control-pin drive again, or nothing."""
    found = re.findall(r"^\.param\s+rpin\s*=\s*(\S+)\s*$", header_text, re.M)
    if len(found) > 1:
        raise SimulationError(f"header sets rpin {len(found)} times")
    return f".param rpin={found[0]}\n" if found else ""


def lna_in_surroundings(header, netlist, surroundings="fixture.sp", vdd=None, temp=None):
    """Corner header, cells, top and bench surroundings, the start of every LNA deck.

    The surroundings set rpin to 1 kohm and ngspice takes the last .param of a
    name, so a control-pin drive that a row sets in the header is stated again
    after them. A plain deck cannot do this: signoff puts its header first.
    """
    text = corner_header(header, vdd, temp)
    return (text + "\n"
            f".include {netlist}\n"
            f".include {ROOT / 'circuit' / 'duet_lna.sp'}\n"
            f".include {ROOT / 'benches' / surroundings}\n"
            + pin_drive(text))


def write_lna_deck(path, header, netlist, title, vdd=None, temp=None):
    """The LNA in its bench surroundings behind a 50 ohm port, codes 8 and 8."""
    Path(path).write_text(
        f"* {title}\n" + lna_in_surroundings(header, netlist, vdd=vdd, temp=temp) +
        ".param band=1 sec=8 gs=8 en=1 gain=1\n"
        "Vin     src    0      dc 0 ac 1\n"
        "Rin     src    rf_in  50 noisy=0\n"
        ".end\n")


def write_two_port_deck(path, header, netlist, title):
    """The LNA between two 50 ohm ports as the stability bench has them: RF_IN
    behind the pad, RF_OUT through a DC block with the mixer load in place."""
    Path(path).write_text(
        f"* {title}\n" + lna_in_surroundings(header, netlist) +
        ".param band=1 sec=8 gs=8 en=1 gain=1\n"
        "Vp1     rf_in  0      dc 0 ac 1 portnum 1 z0 50\n"
        "Vp2     p2     0      dc 0 ac 1 portnum 2 z0 50\n"
        "Cblock  p2     rf_out 10n\n"
        ".end\n")


def set_codes(sim, vdd, band_state, sec, gs):
    """Drive the band pin and both banks' bits of a deck built on the fixture."""
    commands = [f"alter vband dc={vdd * band_state}"]
    for bit in range(4):
        commands.append(f"alter vsec{bit} dc={vdd * (sec >> bit & 1)}")
        commands.append(f"alter vgs{bit} dc={vdd * (gs >> bit & 1)}")
    sim.run(*commands)


def netlist_kind(netlist):
    """'schematic' or 'extracted layout', told apart by how M1's drain is spelt."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+cascode\s", text, re.M | re.I):
        return "schematic"
    if re.search(r"\bxamp_mid\b", text, re.I):
        return "extracted layout"
    raise SimulationError(f"{netlist}: neither a cascode subcircuit nor a net xamp_mid")
