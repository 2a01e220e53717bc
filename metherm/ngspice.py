import math
import os
import re
import subprocess
from pathlib import Path

from . import kit, stopping

MARK = "@@metherm-done"
# An interrupted transient (SIGINT reaches ngspice with a Ctrl-C) pauses with a partial waveform, on which the measures
# still print values; it is an error of the session, never a trial's verdict.
ERRORS = re.compile(r"Timestep too small|simulation\(s\) aborted|simulation interrupted|pause requested|no such command|"
                    r"^\s*Error(?!: measure)|^\s*Fatal|Unable to open|is not a valid .* line|^Undefined parameter|"
                    r"Too (few|many) parameters|singular matrix", re.I)
FAILED = re.compile(r"^\s*(?:Error: measure\s+(\w+)\b|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!)", re.I)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class SimulationError(Exception):
    pass


def spiceinit(folder):
    Path(folder, ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit.path(kit.OSDI)}\n")


def measures(lines, names):
    """{name: value} for each requested measure; nan where ngspice says it failed.

    A requested name that is missing, printed twice, or printed with a value that is no number is an error.
    """
    wanted = {name.lower() for name in names}
    found = {}
    for line in lines:
        failed = FAILED.match(line)
        if failed:
            name = (failed[1] or failed[2]).lower()
            if name in wanted:
                found.setdefault(name, math.nan)
            continue
        match = VALUE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"measure {name}: cannot read {match[2]!r} in line {line.strip()!r}") from None
        if name in found and not (math.isnan(found[name]) and math.isnan(value)):
            raise SimulationError(f"measure {name} is printed twice")
        found[name] = value
    missing = sorted(wanted - found.keys())
    if missing:
        raise SimulationError(f"ngspice printed no result for {', '.join(missing)}")
    return found


class Session:
    """One ngspice process, in pipe mode, on one deck. Commands go in blocks; each block's output is read back whole."""

    def __init__(self, folder, deck_text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder)
        self.deck = self.folder / "deck.sp"
        self.deck.write_text(deck_text)
        self.log = open(self.folder / "session.log", "w")
        self.replay = open(self.folder / "commands.ctl", "w")
        self.transients = 0
        environment = dict(os.environ, HOME=str(self.folder))
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "deck.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, preexec_fn=stopping.session)
        self.send([])

    def send(self, commands):
        """Run commands; returns the lines that ngspice printed. Any ngspice error raises SimulationError."""
        text = "".join(command + "\n" for command in commands)
        self.transients += sum(1 for command in commands if command.startswith("tran "))
        self.replay.write(text)
        try:
            self.process.stdin.write(text + f"echo {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice has exited; see {self.folder / 'session.log'}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise SimulationError(f"ngspice exited in the middle of a block; see {self.folder / 'session.log'}")
            if line.strip() == MARK:
                break
            lines.append(line)
        self.log.write("".join(lines))
        self.log.flush()
        bad = [line.strip() for line in lines if ERRORS.search(line) and not FAILED.match(line)]
        if bad:
            raise SimulationError(f"ngspice: {bad[0]} (deck {self.deck}, log {self.folder / 'session.log'})")
        return [line.rstrip("\n") for line in lines]

    def peak_kilobytes(self):
        """The ngspice process's peak resident memory (VmHWM)."""
        status = Path(f"/proc/{self.process.pid}/status").read_text()
        return int(re.search(r"VmHWM:\s*(\d+)", status)[1])

    def cpu_seconds(self):
        """User and system time of the ngspice process so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
        self.replay.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()
