import re
import subprocess

FIGURE = re.compile(r"(?m)^(\w+) = (-?[\d.eE+-]+)\s*$")


def run_deck(folder, name, title, head, body, timeout=60):
    """Write a bench deck with head's lines after its title into folder, run ngspice on it, and return the
    figures that it printed and the finished process."""
    (folder / name).write_text("\n".join([title, *head]) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return {key: float(value) for key, value in FIGURE.findall(done.stdout)}, done
