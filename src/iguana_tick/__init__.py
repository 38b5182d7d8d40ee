import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def read_toml(path, error, what):
    """The tables of a TOML file, or error with what names the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{what} {path} not found") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None


def kit_folder(error, *parts):
    """A folder of the kit under $PDK_ROOT/ihp-sg13g2, or error when it is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = Path(root, "ihp-sg13g2", *parts)
    if not folder.is_dir():
        raise error(f"no folder {folder} in the kit")
    return folder


def markdown_table(header, rows):
    """A Markdown table of header and rows, each cell written as str() gives it."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def shown(path):
    """A path relative to the repository where it lies inside it."""
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def netlists(names, error, directory):
    """The netlists of the named cells from directory, with chain_inverter's where rc_osc instantiates
    it, or error naming the first one missing."""
    directory = Path(directory)
    wanted = list(names)
    texts = {}
    for name in wanted:
        path = directory / f"{name}.spice"
        try:
            texts[name] = path.read_text()
        except FileNotFoundError:
            raise error(f"no netlist {shown(path)}") from None
    if "rc_osc" in texts:
        body = "\n".join(line for line in texts["rc_osc"].splitlines() if not line.startswith("*"))
        if re.search(r"\bchain_inverter\b", body, re.I) and "chain_inverter" not in texts:
            path = directory / "chain_inverter.spice"
            if not path.exists():
                raise error(f"rc_osc instantiates chain_inverter, and {shown(directory)} holds no chain_inverter.spice")
            texts["chain_inverter"] = path.read_text()
            wanted.append("chain_inverter")
    return "".join(texts[name].rstrip("\n") + "\n" for name in wanted)
