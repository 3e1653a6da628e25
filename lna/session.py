# Interactive ngspice session

import re
import subprocess
import time
from pathlib import Path

import numpy as np

ERROR_MARKS = ("error", "timestep too small", "singular matrix", "no convergence", "failed",
               "iteration limit", "unknown parameter")


# KLU warns of internal device nodes before gmin stepping converges, and a failed
# operating point still prints its own error
BENIGN = re.compile(r"^warning: singular matrix:\s+check node \S+\s*$", re.I)


class SessionError(RuntimeError):
    pass


class Session:
    """One ngspice process fed command by command, so that a mismatch draw lasts the whole run."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.log_path = self.folder / (Path(deck).stem + ".log")
        self.log = open(self.log_path, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", Path(deck).name], cwd=self.folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run([])

    def run(self, commands):
        """Send commands and return what ngspice printed, raising on any error it reports."""
        self.count += 1
        start = time.monotonic()
        mark = f"__end_of_step_{self.count}__"
        text = "\n".join(list(commands) + [f"echo {mark}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SessionError(f"ngspice ended early; see {self.log_path}") from None

        # Read up to the mark, keeping the output in the log
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SessionError(f"ngspice ended early; see {self.log_path}")
            self.log.write(line)
            if mark in line and not line.lstrip().startswith("ngspice"):
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(f"* step {self.count} took {time.monotonic() - start:.2f} s\n")
        for line in lines:
            lowered = line.lower()
            if BENIGN.search(line.strip()):
                continue
            if any(word in lowered for word in ERROR_MARKS) and "echo" not in lowered:
                self.log.flush()
                raise SessionError(f"ngspice reported {line.strip()!r}; see {self.log_path}")
        return output

    def table(self, analysis, vectors, name):
        """Run an analysis and return the listed vectors as columns (complex for .ac)."""
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        # Drop the plot once written, since ngspice keeps every node of every analysis
        self.run([analysis, f"wrdata {path.name} " + " ".join(vectors), "destroy all"])
        if not path.is_file():
            raise SessionError(f"ngspice wrote no {path.name}")
        data = np.loadtxt(path, ndmin=2)
        complex_values = analysis.lstrip().lower().startswith("ac")
        width = 3 if complex_values else 2
        if data.shape[1] != width * len(vectors) or not np.all(np.isfinite(data)):
            raise SessionError(f"{path.name}: {data.shape[1]} columns or non-finite values "
                               f"for {len(vectors)} vectors")
        columns = {}
        for index, vector in enumerate(vectors):
            base = width * index
            if complex_values:
                columns[vector] = data[:, base + 1] + 1j * data[:, base + 2]
            else:
                columns[vector] = data[:, base + 1]
        columns["scale"] = data[:, 0]
        return columns

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
