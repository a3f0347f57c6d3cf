# ----------------------------------------------------------------------------
# simlog.py  figures that signoff sim prints for one bench and corner
# ----------------------------------------------------------------------------

import re

PRINTED = re.compile(r"^(\w+)=(\S+)$")          # signoff sim's list: name=value, ...
LOGGED = re.compile(r"^(\w+) = (\S+)$")         # a command bench's own line: name = value
CUT = re.compile(r" and (\d+) more$")


class FigureError(Exception):
    pass


def bench_figures(text, run_folder):
    """{name: value as printed} of the text after "BENCH CORNER: ".

    signoff sim cuts a long list short with "and N more". A command bench
    prints every figure on a line of its own in run_folder/command.log, which
    then gives the whole list, at its own precision; it must hold the printed
    names and N more.
    A list that is not name=value pairs is given back as the error.
    """
    cut = CUT.search(text)
    shown = text[:cut.start()] if cut else text
    pairs = [PRINTED.match(item) for item in shown.split(", ")]
    if not all(pairs):
        raise FigureError(text)
    figures = {pair.group(1): pair.group(2) for pair in pairs}
    if not cut:
        return figures

    log = run_folder / "command.log"
    if not log.is_file():
        raise FigureError(f"figures cut short and no {log}")
    logged = {}
    for line in log.read_text().splitlines():
        match = LOGGED.match(line)
        if match:
            logged[match.group(1)] = match.group(2)
    expected = len(figures) + int(cut.group(1))
    if len(logged) != expected or not figures.keys() <= logged.keys():
        raise FigureError(f"{log} holds {len(logged)} figures, not the {expected} "
                          f"that signoff printed or counted")
    return logged
