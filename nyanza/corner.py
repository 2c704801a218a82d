"""Where a bench's decks run at one corner: signoff's header and netlist, or the project's own."""

import os
import pathlib
import resource

from nyanza import sim

ROOT = sim.ROOT


class RunError(RuntimeError):
    pass


class Corner:
    """Where and how this corner's decks run: signoff's header and netlist, or our own."""

    def __init__(self, name, header, cells, folder):
        self.name = name
        self.header = header
        self.cells = cells
        self.folder = pathlib.Path(folder)
        self.vcc = float(_param(header, "vcc"))
        self.vdd = float(_param(header, "vdd"))
        self.temp = _temperature(header)

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not os.environ.get(key)]
        if missing:
            raise RunError(f"not run by signoff: {', '.join(missing)} unset (use --corner)")
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return cls(os.environ["SIGNOFF_CORNER"], header, cells, os.environ["SIGNOFF_DIR"])

    @classmethod
    def standalone(cls, name, folder):
        """The project's own header and netlist, with the runs in folder."""
        return cls(name, sim.header(name), sim.leaf_netlist(), folder)

    def deck(self, bench, name, files=None, params=None):
        """Run a bench deck (from benches/ unless a path is given) in its own folder,
        with extra include files written beside it and its .param lines set from params."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        path = bench if isinstance(bench, pathlib.Path) else ROOT / "benches" / bench
        text = set_params(path.read_text(), params or {})
        log, held = sim.run_bench(text, folder, name, self.name, self.header, self.cells)
        if held is not None:
            print(f"{name}_bias_held = {int(held)}")
        return folder, log


def set_params(text, params):
    """The deck with each named .param line's value replaced; every name must have its line."""
    lines = text.splitlines()
    for name, value in params.items():
        found = [index for index, line in enumerate(lines)
                 if line.replace("=", " ").split()[:2] == [".param", name]]
        if len(found) != 1:
            raise RunError(f"the deck has {len(found)} '.param {name}' lines, not one")
        lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def _param(header, name):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == name:
            return words[2]
    raise RunError(f"the corner header sets no {name}")


def _temperature(header):
    for line in header.splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) >= 2 and words[0] == ".temp":
            return float(words[1])
        if words and words[0] in (".option", ".options") and "temp" in words[1:-1]:
            return float(words[words.index("temp", 1) + 1])
    raise RunError("the corner header sets no temperature")


def figures(log, names):
    values = sim.parse_figures(log)
    missing = [name for name in names if name not in values]
    if missing:
        title = next((line.partition(":")[2].strip() for line in log.splitlines()
                      if line.startswith("Circuit:")), "unnamed")
        raise RunError(f"block run '{title}' printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


class CpuTimer:
    """CPU seconds of this process and its children, a step at a time."""

    def __init__(self):
        self.last = self.now()
        self.steps = {}

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.now()
        self.steps[name] = now - self.last
        self.last = now
